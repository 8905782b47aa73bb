"""Tests of benches/loop_margin.py, the phase-margin extraction of the loop bench.

The first test runs ngspice on tests/cases/loop_two_pole.sp, an ideal two-pole loop behind the
same Tian probe as the loop bench, whose margin (51.83 degrees at 786.15 kHz) is worked out by
hand in the deck's comments. The tolerances catch a sign slip (the margin moves by 180 degrees)
and a factor of 2 in the loop gain (the crossing moves to 1.27 MHz and the margin to 38 degrees).
The rest write loop gains at test time and check that a point which is not the closed loop's,
a phase past -180 degrees, and missing or garbled data all give a failing figure, for the range
cases and for the both-gates cases, and that the gate sweep is read and interpolated as meant.
"""

import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import loop_margin  # noqa: E402

SCRIPT = ROOT / "benches" / "loop_margin.py"
CASE = ROOT / "tests" / "cases" / "loop_two_pole.sp"
HEADER = "range end current_a iin_offset_mv out_v\n"


def frequencies(points_per_decade=20, start=1.0, decades=8):
    return [start * 10 ** (n / points_per_decade) for n in range(points_per_decade * decades + 1)]


def poles(a0, *corners):
    """Loop gain a0 / prod(1 + jf/fp) at the bench's frequencies."""
    points = []
    for f in frequencies():
        gain = complex(a0)
        for corner in corners:
            gain /= complex(1, f / corner)
        points.append((f, gain))
    return points


def write_case(folder, points, offset_mv=0.0, range_index=0, end=0, header=HEADER):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "operating.txt").write_text(header + f"{range_index} {end} 1e-5 {offset_mv} 0.65\n")
    rows = "".join(f" {f:.8e} {g.real:.8e} {g.imag:.8e}\n" for f, g in points)
    (folder / f"loop-{range_index}-{end}.txt").write_text(rows)


def run(folder, cases=1, both=0):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--cases", str(cases),
                             "--both-cases", str(both)], capture_output=True, text=True)
    return result.returncode, result.stdout


def figures(stdout, name):
    return [float(line.split("=")[1]) for line in stdout.splitlines() if line.startswith(name + " =")]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="never skipped in CI: .ci/run installs ngspice")
def test_two_pole_loop_through_ngspice(tmp_path):
    simulation = subprocess.run(["ngspice", "-b", str(CASE)], cwd=tmp_path, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout[-2000:]
    code, stdout = run(tmp_path)
    assert code == 0, stdout
    assert figures(stdout, "pm_deg") == [pytest.approx(51.83, abs=0.3)]
    assert figures(stdout, "ugf_hz") == [pytest.approx(786.15e3, rel=0.01)]
    assert figures(stdout, "dc_gain_db") == [pytest.approx(80.0, abs=0.05)]


def test_two_pole_loop_written_here(tmp_path):
    write_case(tmp_path, poles(1e4, 100, 1e6))
    code, stdout = run(tmp_path)
    assert code == 0
    assert figures(stdout, "pm_deg") == [pytest.approx(51.83, abs=0.3)]


def test_factor_of_two_is_seen(tmp_path):
    write_case(tmp_path, poles(2e4, 100, 1e6))
    _, stdout = run(tmp_path)
    pm = figures(stdout, "pm_deg")[0]
    assert abs(pm - 51.83) > 5


def test_sign_slip_gives_failing_margin(tmp_path):
    write_case(tmp_path, [(f, -g) for f, g in poles(1e4, 100, 1e6)])
    code, stdout = run(tmp_path)
    assert code == 0
    assert figures(stdout, "pm_deg") == [0.0]
    assert "positive feedback" in stdout


def test_phase_past_minus_180_is_negative_not_wrapped():
    # three poles: the phase passes -180 degrees before the gain reaches unity
    points = poles(1e4, 100, 1e5, 1e5)
    pm, ugf, dc, first_phase = loop_margin.margin(points)
    assert pm < 0
    assert -180 < first_phase <= 180
    # the crossing by bisection on the loop gain's own formula
    gain = lambda f: 1e4 / (complex(1, f / 100) * complex(1, f / 1e5) ** 2)
    low, high = 1e3, 1e6
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    exact = 180 + math.degrees(cmath.phase(gain(low))) - 360
    assert ugf == pytest.approx(low, rel=0.02)
    assert pm == pytest.approx(exact, abs=0.5)


def test_phase_range_is_half_open():
    assert loop_margin.phase_deg(complex(-1, 0)) == pytest.approx(180)
    assert loop_margin.phase_deg(complex(-1, -0.0)) == pytest.approx(180)
    assert loop_margin.phase_deg(complex(-1, -1e-9)) == pytest.approx(-180)
    assert loop_margin.phase_deg(complex(-1, 1e-12)) == pytest.approx(180)
    assert loop_margin.phase_deg(complex(0, -1)) == pytest.approx(-90)


def test_input_off_vref_gives_failing_margin(tmp_path):
    write_case(tmp_path, poles(1e4, 100, 1e6), offset_mv=20.0)
    code, stdout = run(tmp_path)
    assert code == 0
    assert figures(stdout, "pm_deg") == [0.0]
    assert "not the closed loop's" in stdout


def test_low_dc_gain_gives_failing_margin(tmp_path):
    # the false point of the review: 5 dB of loop gain, crossing far below the real loop's
    write_case(tmp_path, poles(1.8, 1e4, 1e6))
    code, stdout = run(tmp_path)
    assert code == 0
    assert figures(stdout, "pm_deg") == [0.0]
    assert "under 60 dB" in stdout


def test_no_crossing_gives_failing_margin(tmp_path):
    write_case(tmp_path, poles(1e8, 1e3))
    _, stdout = run(tmp_path)
    assert figures(stdout, "pm_deg") == [0.0]
    assert "stays above unity" in stdout


def test_missing_loop_file_fails(tmp_path):
    write_case(tmp_path, poles(1e4, 100, 1e6))
    (tmp_path / "loop-0-0.txt").unlink()
    code, stdout = run(tmp_path)
    assert code == 1
    assert 0.0 in figures(stdout, "pm_deg")


def test_missing_operating_file_fails(tmp_path):
    code, stdout = run(tmp_path)
    assert code == 1
    assert figures(stdout, "pm_deg") == [0.0]


def test_garbled_loop_file_fails(tmp_path):
    write_case(tmp_path, poles(1e4, 100, 1e6))
    path = tmp_path / "loop-0-0.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, stdout = run(tmp_path)
    assert code == 1
    assert 0.0 in figures(stdout, "pm_deg")


def test_garbled_operating_header_fails(tmp_path):
    write_case(tmp_path, poles(1e4, 100, 1e6), header="range end current offset\n")
    code, stdout = run(tmp_path)
    assert code == 1


def test_missing_case_fails(tmp_path):
    write_case(tmp_path, poles(1e4, 100, 1e6))
    code, stdout = run(tmp_path, cases=16)
    assert code == 1
    assert 0.0 in figures(stdout, "pm_deg")


# both gates on

BOTH_HEADER = "ratio end current_a gate_v iin_offset_mv out_v gate_drop_v gate_ids_a gate_gds_s r0_ohm\n"


def both_line(ratio, end, ron_ratio=None, r0=6551.0, offset_mv=-0.5):
    """A both.txt line whose gate has Ron of ron_ratio R0: by its drop and drain current at full
    scale, by its gds at zero current."""
    ron = r0 * (ratio if ron_ratio is None else ron_ratio)
    if end:
        ids = 14e-6
        return f"{ratio} 1 2e-05 2.39 {offset_mv} 1.61 {ron * ids:.6g} {ids:.6g} 3.7e-05 {r0:g}\n"
    return f"{ratio} 0 0 2.56 {offset_mv} 1.80 -1.7e-09 2.7e-13 {1 / ron:.6g} {r0:g}\n"


def write_both(folder, cases, header=BOTH_HEADER):
    """cases: [(ratio, end, points, line or None)]"""
    folder.mkdir(parents=True, exist_ok=True)
    write_case(folder, poles(1e4, 100, 1e6))
    lines = header
    for ratio, end, points, line in cases:
        lines += line if line is not None else both_line(ratio, end)
        rows = "".join(f" {f:.8e} {g.real:.8e} {g.imag:.8e}\n" for f, g in points)
        (folder / f"loop-both-{ratio}-{end}.txt").write_text(rows)
    (folder / "both.txt").write_text(lines)


def test_both_gates_worst_case(tmp_path):
    write_both(tmp_path, [(1, 0, poles(1e4, 100, 1e6), None), (1, 1, poles(2e4, 100, 1e6), None),
                          (2, 0, poles(1e4, 100, 1e6), None), (2, 1, poles(1e4, 100, 1e6), None)])
    code, stdout = run(tmp_path, both=4)
    assert code == 0, stdout
    worst = loop_margin.margin(poles(2e4, 100, 1e6))[0]
    assert figures(stdout, "pm_both_deg") == [pytest.approx(worst, abs=0.01)]
    assert figures(stdout, "pm_deg") == [pytest.approx(51.83, abs=0.3)]
    assert "R0 6.551 kOhm, Ron 1.000 R0" in stdout and "R0 6.551 kOhm, Ron 2.000 R0" in stdout
    # scripts/plots.py reads every 'loop: ' and 'pm_deg' line as part of a range case
    both_lines = [line for line in stdout.splitlines() if "Ron" in line or line.startswith("pm_both")]
    assert len(both_lines) == 5
    assert not any(line.startswith(("loop: ", "pm_deg")) for line in both_lines)


def test_both_gates_missing_file_fails(tmp_path):
    write_case(tmp_path, poles(1e4, 100, 1e6))
    code, stdout = run(tmp_path, both=4)
    assert code == 1
    assert figures(stdout, "pm_both_deg") == [0.0]
    assert figures(stdout, "pm_deg") == [pytest.approx(51.83, abs=0.3)]


def test_both_gates_garbled_line_fails(tmp_path):
    write_both(tmp_path, [(1, 1, poles(1e4, 100, 1e6), both_line(1, 1).replace("2.39", "2.3x"))])
    code, stdout = run(tmp_path, both=1)
    assert code == 1
    assert figures(stdout, "pm_both_deg") == [0.0]


def test_both_gates_short_line_fails(tmp_path):
    write_both(tmp_path, [(1, 1, poles(1e4, 100, 1e6), both_line(1, 1).rsplit(" ", 1)[0] + "\n")])
    code, stdout = run(tmp_path, both=1)
    assert code == 1
    assert figures(stdout, "pm_both_deg") == [0.0]


def test_both_gates_garbled_header_fails(tmp_path):
    write_both(tmp_path, [(1, 1, poles(1e4, 100, 1e6), None)], header="ratio end current_a\n")
    code, stdout = run(tmp_path, both=1)
    assert code == 1
    assert figures(stdout, "pm_both_deg") == [0.0]


def test_both_gates_missing_loop_file_fails(tmp_path):
    write_both(tmp_path, [(1, 0, poles(1e4, 100, 1e6), None), (1, 1, poles(1e4, 100, 1e6), None)])
    (tmp_path / "loop-both-1-1.txt").unlink()
    code, stdout = run(tmp_path, both=2)
    assert code == 1
    assert figures(stdout, "pm_both_deg") == [0.0]


def test_both_gates_garbled_loop_file_fails(tmp_path):
    write_both(tmp_path, [(2, 1, poles(1e4, 100, 1e6), None)])
    path = tmp_path / "loop-both-2-1.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, stdout = run(tmp_path, both=1)
    assert code == 1
    assert figures(stdout, "pm_both_deg") == [0.0]


def test_both_gates_missing_case_fails(tmp_path):
    write_both(tmp_path, [(1, 0, poles(1e4, 100, 1e6), None), (1, 1, poles(1e4, 100, 1e6), None)])
    code, stdout = run(tmp_path, both=4)
    assert code == 1
    assert figures(stdout, "pm_both_deg") == [0.0]


def test_both_gates_off_ratio_gives_failing_margin(tmp_path):
    write_both(tmp_path, [(1, 1, poles(1e4, 100, 1e6), both_line(1, 1, ron_ratio=1.3)),
                          (2, 0, poles(1e4, 100, 1e6), both_line(2, 0, ron_ratio=1.6))])
    code, stdout = run(tmp_path, both=2)
    assert code == 0
    assert figures(stdout, "pm_both_deg") == [0.0]
    assert "Ron 1.3 R0 at the case's point, not 1 R0" in stdout
    assert "Ron 1.6 R0 at the case's point, not 2 R0" in stdout


def test_both_gates_input_off_vref_gives_failing_margin(tmp_path):
    write_both(tmp_path, [(1, 1, poles(1e4, 100, 1e6), both_line(1, 1, offset_mv=20.0))])
    code, stdout = run(tmp_path, both=1)
    assert code == 0
    assert figures(stdout, "pm_both_deg") == [0.0]
    assert "not the closed loop's" in stdout


def test_on_resistance():
    assert loop_margin.on_resistance(1, 0.1, 1e-5, 1e-3) == pytest.approx(1e4)
    assert loop_margin.on_resistance(0, 1e-9, 1e-13, 1e-4) == pytest.approx(1e4)
    assert loop_margin.on_resistance(1, 0.1, 0.0, 1e-3) == math.inf
    assert loop_margin.on_resistance(0, 0.0, 0.0, 0.0) == math.inf


# the gate sweep

GATE_IDS = "i(@n.xtia.xsel.xf0.nsg13_hv_nmos[ids])"
GATE_GDS = "@n.xtia.xsel.xf0.nsg13_hv_nmos[gds]"


def write_raw(path, columns, points=None):
    """An ngspice ASCII raw file of a DC sweep: columns [(name, kind, values)]."""
    points = len(columns[0][2]) if points is None else points
    lines = ["Title: * test", "Date: today", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(columns)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{n}\t{name}\t{kind}" for n, (name, kind, _) in enumerate(columns)]
    lines.append("Values:")
    for point in range(len(columns[0][2])):
        for n, (_, _, values) in enumerate(columns):
            lines.append((f" {point}" if n == 0 else "") + f"\t{values[point]:.15e}")
    path.write_text("\n".join(lines) + "\n")


def sweep_columns(gate, ron, end, r0=6551.0):
    """A gate sweep whose gate has the given Ron at each gate voltage."""
    ids = [14e-6 if end else 2.7e-13 for _ in gate]
    drop = [r * i if end else 1e-9 for r, i in zip(ron, ids)]
    return [("v(v-sweep)", "voltage", gate),
            ("v(xtia.g0)", "voltage", gate),
            (GATE_GDS, "admittance", [1 / r for r in ron]),
            (GATE_IDS, "current", ids),
            ("i(vrx0)", "current", [0.1 / r0 for _ in gate]),
            ("v(iin)", "voltage", [1.8 for _ in gate]),
            ("v(outl)", "voltage", [1.6 for _ in gate]),
            ("v(xtia.re0)", "voltage", [1.6 + d for d in drop]),
            ("v(xtia.xcore.n#dummy)", "voltage", [0.0 for _ in gate])]


@pytest.mark.parametrize("end", [0, 1])
def test_gate_sweep_and_crossing(tmp_path, end):
    # Ron falls by a decade for every 0.1 V on the gate, from 100 R0 at 2.2 V
    gate = [2.0 + 0.01 * n for n in range(61)]
    ron = [6551.0 * 10 ** (2 - (v - 2.2) / 0.1) for v in gate]
    write_raw(tmp_path / "gate.raw", sweep_columns(gate, ron, end))
    voltages, ratios, nodes, rows = loop.gate_sweep(tmp_path / "gate.raw", end)
    assert voltages == pytest.approx(gate)
    assert ratios[20] == pytest.approx(100, rel=1e-6)
    assert nodes == ["v(iin)", "v(outl)", "v(xtia.re0)"]
    assert len(rows[0]) == len(nodes)
    for target, expected in ((1, 2.4), (2, 2.4 - 0.1 * math.log10(2))):
        gate_v, n, share = loop.crossing(voltages, ratios, target)
        assert gate_v == pytest.approx(expected, abs=1e-6)
        assert voltages[n - 1] < gate_v <= voltages[n]
        assert voltages[n - 1] + share * (voltages[n] - voltages[n - 1]) == pytest.approx(gate_v)


def test_crossing_failures():
    gate = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(loop_margin.BadData, match="stays above"):
        loop.crossing(gate, [100.0, 50.0, 20.0, 10.0], 2)
    with pytest.raises(loop_margin.BadData, match="not above"):
        loop.crossing(gate, [1.5, 1.0, 0.5, 0.2], 2)
    with pytest.raises(loop_margin.BadData, match="not above"):
        loop.crossing(gate, [100.0, math.nan, 0.5, 0.2], 2)
    with pytest.raises(loop_margin.BadData):
        loop.crossing(gate, [100.0, 10.0, -1.0, 0.2], 2)
    # an open gate before the crossing takes the point after
    assert loop.crossing(gate, [math.inf, math.inf, 1.0, 0.2], 2)[0] == pytest.approx(2.0)


def test_gate_sweep_missing_file_fails(tmp_path):
    with pytest.raises(loop_margin.BadData):
        loop.gate_sweep(tmp_path / "gate-1.raw", 1)


def test_gate_sweep_garbled_value_fails(tmp_path):
    gate = [2.0 + 0.01 * n for n in range(11)]
    write_raw(tmp_path / "gate.raw", sweep_columns(gate, [1e4] * 11, 1))
    text = (tmp_path / "gate.raw").read_text().replace("e+00", "x+00", 1)
    (tmp_path / "gate.raw").write_text(text)
    with pytest.raises(loop_margin.BadData, match="not a number"):
        loop.gate_sweep(tmp_path / "gate.raw", 1)


def test_gate_sweep_short_file_fails(tmp_path):
    gate = [2.0 + 0.01 * n for n in range(11)]
    write_raw(tmp_path / "gate.raw", sweep_columns(gate, [1e4] * 11, 1), points=12)
    with pytest.raises(loop_margin.BadData, match="values, not"):
        loop.gate_sweep(tmp_path / "gate.raw", 1)


def test_gate_sweep_missing_vector_fails(tmp_path):
    gate = [2.0 + 0.01 * n for n in range(11)]
    columns = [column for column in sweep_columns(gate, [1e4] * 11, 0) if column[0] != GATE_GDS]
    write_raw(tmp_path / "gate.raw", columns)
    with pytest.raises(loop_margin.BadData, match="no vector"):
        loop.gate_sweep(tmp_path / "gate.raw", 0)
