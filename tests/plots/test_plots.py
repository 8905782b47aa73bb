"""Readers and picks of scripts/plots.py and scripts/characterise.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import characterise  # noqa: E402
import plots  # noqa: E402

RANGE_CURRENTS = [(7, 0.1, 1), (6, 1, 1.25), (5, 1.25, 1.6667), (4, 1.6667, 2.5), (3, 2.5, 5), (2, 5, 10), (1, 10, 20), (0, 20, 100)]


def read_log(tmp_path, errors=None, extra=""):
    lines = ["some ngspice banner", "leak_pa = 0.1"]
    for n, (index, low, high) in enumerate(RANGE_CURRENTS):
        for k, current in enumerate((low, high)):
            error = errors[2 * n + k] if errors else -0.01 * (2 * n + k + 1)
            lines.append(f"reading: range {index} current_ua {current} error_pct {error} kick_mv 3.5")
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_readings_known_values(tmp_path):
    found = plots.readings(read_log(tmp_path))
    assert len(found) == 16
    assert found[0] == (7, 0.1, -0.01)
    assert found[-1] == (0, 100.0, -0.16)


def test_readings_sign_kept(tmp_path):
    errors = [0.5] + [-0.02] * 15
    assert plots.readings(read_log(tmp_path, errors))[0][2] == 0.5


def test_readings_garbled_line_fails(tmp_path):
    with pytest.raises(plots.Failed, match="unreadable"):
        plots.readings(read_log(tmp_path, extra="reading: range 3 current_ua oops\n"))


def test_readings_missing_range_fails(tmp_path):
    path = read_log(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "range 4 " not in line))
    with pytest.raises(plots.Failed, match="two readings"):
        plots.readings(path)


def test_readings_missing_file_fails(tmp_path):
    with pytest.raises(plots.Failed):
        plots.readings(tmp_path / "absent.log")


def loop_log(tmp_path, margins, tail=""):
    lines = []
    for index in range(8):
        for end in (0, 1):
            current = 0 if end == 0 else 100 / [1, 5, 10, 20, 40, 60, 80, 100][index]
            lines.append(f"loop: range {index} at {current:.4g} uA, IIN -0.504 mV from VREF, OUT 1.4995 V")
            margin = margins.get((index, end), 70.0)
            if isinstance(margin, str):
                lines += [f"loop: {margin}", "pm_deg = 0"]
            else:
                lines += [f"pm_deg = {margin:.2f}", "ugf_hz = 1.2e+06", "dc_gain_db = 95.00"]
    path = tmp_path / "command.log"
    path.write_text("\n".join(lines) + "\n" + tail)
    return path


def test_loop_cases_known_values(tmp_path):
    cases = plots.loop_cases(loop_log(tmp_path, {(3, 1): 55.5, (0, 0): 81.0}))
    assert len(cases) == 16
    assert cases[(3, 1)] == (55.5, None)
    assert cases[(0, 0)] == (81.0, None)


def test_loop_cases_keep_reason(tmp_path):
    cases = plots.loop_cases(loop_log(tmp_path, {(5, 0): "DC loop gain 20 dB, under 60 dB"}))
    assert cases[(5, 0)] == (0.0, "DC loop gain 20 dB, under 60 dB")


def test_loop_cases_bench_complaint_fails(tmp_path):
    path = loop_log(tmp_path, {})
    path.write_text("loop: operating.txt holds 15 cases, expected 16\n" + path.read_text())
    with pytest.raises(plots.Failed, match="operating.txt holds 15"):
        plots.loop_cases(path)


def test_loop_cases_incomplete_data_fails(tmp_path):
    with pytest.raises(plots.Failed, match="outside any case"):
        plots.loop_cases(loop_log(tmp_path, {}, tail="pm_deg = 0\n"))


def test_loop_cases_missing_case_fails(tmp_path):
    path = loop_log(tmp_path, {})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-4]) + "\n")
    with pytest.raises(plots.Failed, match="15 cases"):
        plots.loop_cases(path)


def test_loop_cases_garbled_margin_fails(tmp_path):
    path = loop_log(tmp_path, {})
    path.write_text(path.read_text().replace("pm_deg = 70.00", "pm_deg = nan", 1))
    with pytest.raises(plots.Failed, match="not finite"):
        plots.loop_cases(path)


@pytest.mark.parametrize("first, second", [(52.0, 71.0), (71.0, 52.0)])
def test_worst_case_either_order(tmp_path, first, second):
    cases = plots.loop_cases(loop_log(tmp_path, {(1, 0): first, (6, 1): second}))
    (index, end), (margin, _) = plots.worst_case(cases)
    assert margin == 52.0
    assert (index, end) == ((1, 0) if first < second else (6, 1))


def test_worst_case_takes_no_margin(tmp_path):
    cases = plots.loop_cases(loop_log(tmp_path, {(2, 1): "IIN 40 mV from VREF, not the closed loop's operating point"}))
    assert plots.worst_case(cases)[0] == (2, 1)


def test_offsets_known_values(tmp_path):
    for sample in range(1, 31):
        folder = tmp_path / f"tt_vdd_3.0_sample_{sample}"
        folder.mkdir()
        (folder / "run.log").write_text(f"vin = 1e-3\nvos_mv = {sample - 15.5:.1f}\n")
    values = plots.offsets(tmp_path)
    assert sum(values) == pytest.approx(0.0)
    assert max(values) == 14.5 and min(values) == -14.5


def test_offsets_missing_sample_fails(tmp_path):
    for sample in range(1, 30):
        folder = tmp_path / f"tt_vdd_3.0_sample_{sample}"
        folder.mkdir()
        (folder / "run.log").write_text("vos_mv = 1.0\n")
    with pytest.raises(plots.Failed, match="29 sample runs"):
        plots.offsets(tmp_path)


def test_offsets_missing_value_fails(tmp_path):
    for sample in range(1, 31):
        folder = tmp_path / f"tt_vdd_3.0_sample_{sample}"
        folder.mkdir()
        (folder / "run.log").write_text("vos_mv = 1.0\n" if sample != 7 else "vos_mv = failed\n")
    with pytest.raises(plots.Failed):
        plots.offsets(tmp_path)


def test_reset_release():
    lines = ["* deck", "vrst rst_src 0 pwl(0 0 20u 0 20.005u {vddd})", "tran 100n 121u"]
    assert plots.reset_release(lines) == pytest.approx(20e-6)


def test_reset_release_missing_fails():
    with pytest.raises(plots.Failed, match="0 RST_N"):
        plots.reset_release(["* deck", "tran 100n 121u"])


def test_spice_number():
    assert plots.spice_number("1meg", "x") == 1e6
    assert plots.spice_number("20.005u", "x") == pytest.approx(20.005e-6)
    with pytest.raises(plots.Failed):
        plots.spice_number("abc", "x")


def test_figures_once_each():
    text = "cal_window_us = 6.2e+01\nvref_charge_pc = -3.5e+00\n"
    assert characterise.figures(text, ["cal_window_us", "vref_charge_pc"], "log") == {
        "cal_window_us": 62.0, "vref_charge_pc": -3.5}
    with pytest.raises(plots.Failed, match="0 lines"):
        characterise.figures(text, ["supply_cal_ua"], "log")
    with pytest.raises(plots.Failed, match="2 lines"):
        characterise.figures(text + "cal_window_us = 1\n", ["cal_window_us"], "log")


def test_with_lines_places_saves_and_measures():
    deck = ["* title", "vgc gc_src 0 dc 0", ".control", "save v(a)", "tran 100n 121u", "print x", ".endc"]
    lines = characterise.with_lines(deck, "* copy", ["save v(b)"], ["meas tran m avg v(b)"],
                                    [(r"^vgc\s", "GAIN_CAL source", "vgc gc_src 0 dc 1")])
    assert lines == ["* title", "* copy", "vgc gc_src 0 dc 1", ".control", "save v(a)", "save v(b)",
                     "tran 100n 121u", "meas tran m avg v(b)", "print x", ".endc"]
    with pytest.raises(plots.Failed, match="0 tran"):
        characterise.with_lines(deck[:4], "* copy", [], [])


def sweep(margins, reason=None):
    steps = [{"cap": cap, "margin": margin, "range": 0, "end": 0, "reason": None}
             for cap, margin in zip(characterise.SENSOR_STEPS, margins)]
    if reason:
        steps[-1]["reason"], steps[-1]["margin"] = reason, 0.0
    return steps


@pytest.mark.parametrize("slow, fast, lowest, failing", [
    ([77, 70, 65, 55, 47], [58, 52, 48], 1, "fast"),
    ([77, 70, 48], [58, 52, 51, 50.5, 45], 1, "slow"),
])
def test_largest_held_either_order(slow, fast, lowest, failing):
    sweeps = {"tt": sweep([72, 66, 60, 53, 42]), "slow": sweep(slow), "fast": sweep(fast)}
    assert characterise.largest_held(sweeps) == (lowest, failing)


def test_largest_held_none_and_no_margin():
    sweeps = {"tt": sweep([72, 66, 60, 53, 42]), "slow": sweep([49]), "fast": sweep([58, 0], reason="DC loop gain 20 dB")}
    assert characterise.largest_held(sweeps) == (-1, "slow")
    sweeps["slow"] = sweep([77, 70, 65])
    assert characterise.largest_held(sweeps) == (0, "fast")


def test_largest_held_ties_name_both():
    sweeps = {"tt": sweep([72, 66, 60, 53, 42]), "slow": sweep([77, 49]), "fast": sweep([58, 48])}
    assert characterise.largest_held(sweeps) == (0, "slow and fast")


def test_farads():
    assert characterise.farads("150p") == "150 pF"
    assert characterise.farads("2n") == "2 nF"
