"""Tests of benches/loop_margin.py, the phase-margin extraction of the loop bench.

The first test runs ngspice on tests/cases/loop_two_pole.sp, an ideal two-pole loop behind the
same Tian probe as the loop bench, whose margin (51.83 degrees at 786.15 kHz) is worked out by
hand in the deck's comments. The tolerances catch a sign slip (the margin moves by 180 degrees)
and a factor of 2 in the loop gain (the crossing moves to 1.27 MHz and the margin to 38 degrees).
The rest write loop gains at test time and check that a point which is not the closed loop's,
a phase past -180 degrees, and missing or garbled data all give a failing figure.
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


def run(folder, cases=1):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--cases", str(cases)],
                            capture_output=True, text=True)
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
