"""Tests of the TIA model, its ngspice parsing and its deck writer."""

import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import mismatch as mm  # noqa: E402
import run_model  # noqa: E402
import tia_model as tm  # noqa: E402
from spice_output import SpiceOutputError, read_figures, read_series  # noqa: E402

CASES = HERE.parent / "tests" / "cases"
STEP = 0.5e-3


def linear_curve(offset, step=STEP):
    """Follower offset of an ideal trim: offset at mid-code, a higher code lowers it."""
    return offset - step * (np.arange(tm.CODES) - tm.MID_CODE)


def ideal(offset=0.0, **changes):
    params = tm.CornerParameters(
        vos_trim=linear_curve(offset), half_step=STEP / 2, comparator_offset=0.0,
        compare_gain=50.0, compare_shift=0.0, opamp_gain=np.full(8, 1e12),
        resistance=tm.NOMINAL_OHMS.copy(), resistance_full=tm.NOMINAL_OHMS.copy(),
        full_drop=1.0, leakage_drop=np.array([0.0, 1.4]), leakage_current=np.zeros(2),
        noise_rms=0.0)
    return replace(params, **changes)


# ngspice output

def test_figures_read_from_a_log():
    text = (CASES / "model_ngspice_print.log").read_text()
    found = read_figures(text, ["comparator_offset", "gain7", "noise_rms"])
    assert found["comparator_offset"] == pytest.approx(5.25e-4)
    assert found["gain7"] == pytest.approx(41056.643607)
    assert found["noise_rms"] == pytest.approx(7.8131598468e-12)
    assert read_series(text, "vos", 3) == pytest.approx([14.50012e-3, 14.034e-3, -0.361e-3])


def test_missing_figure_fails():
    text = (CASES / "model_ngspice_print.log").read_text()
    with pytest.raises(SpiceOutputError, match="vos3"):
        read_series(text, "vos", 4)
    with pytest.raises(SpiceOutputError):
        read_figures("", ["gain0"])


def test_garbled_figure_fails():
    with pytest.raises(SpiceOutputError, match="not a number"):
        read_figures("gain0 = 1.2e+0x4\n", ["gain0"])
    with pytest.raises(SpiceOutputError):
        read_figures("gain0 = nan\n", ["gain0"])
    with pytest.raises(SpiceOutputError, match="twice"):
        read_figures("gain0 = 1\ngain0 = 2\n", ["gain0"])


def test_measure_lines_with_windows_are_not_figures():
    text = "vres = 1.0e-04 from= 1.19e-04 to= 1.2e-04\n"
    with pytest.raises(SpiceOutputError):
        read_figures(text, ["vres"])


def test_failed_run_is_seen():
    assert run_model.ngspice_failed((CASES / "model_ngspice_failed.log").read_text())
    assert not run_model.ngspice_failed((CASES / "model_ngspice_print.log").read_text())
    assert run_model.ngspice_failed("doAnalyses: TRAN:  Timestep too small; time = 1e-5\n")


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        run_model.environment()


def array_output(ohms):
    return "".join(f"r_ref{k} = {value:.9g}\n" for k, value in enumerate(ohms))


def run_array(monkeypatch, tmp_path, output):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDDD"):
        monkeypatch.setenv(name, "x")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setattr(run_model, "run_deck", lambda *args, **kwargs: output)
    run_model.array_main()


def test_array_bench_prints_the_unit_spread(monkeypatch, tmp_path, capsys):
    nine_units = tm.NOMINAL_OHMS * 1.3
    nine_units[7] *= 0.9
    run_array(monkeypatch, tmp_path, array_output(nine_units))
    printed = capsys.readouterr().out
    assert "resistor_spread_pct = -8.86076\n" in printed
    assert "resistance_1m_ohm = 1.17e+06\n" in printed


def test_array_bench_fails_on_a_missing_range(monkeypatch, tmp_path):
    text = array_output(tm.NOMINAL_OHMS).replace("r_ref3 =", "r_ref3 is")
    with pytest.raises(SystemExit, match="r_ref3"):
        run_array(monkeypatch, tmp_path, text)


# decks

def test_control_levels_are_complementary_and_msb_first():
    vdd = 3.3
    values = dict(zip(run_model.CORE_PINS.split(),
                      run_model.levels(vdd, 0b100101, calh=1, iso=0, park=1, tie=0, fol=1)))
    assert [values[f"t{k}"] for k in range(5, -1, -1)] == [vdd, 0, 0, vdd, 0, vdd]
    for pin in ("t5", "t4", "t3", "t2", "t1", "t0", "calh", "fol"):
        assert values[pin] + values[pin + "_b"] == pytest.approx(vdd)
    assert not {"iso_b", "park_b", "tie_b"} & set(values)
    assert values["calh"] == vdd and values["park"] == vdd and values["fol"] == vdd
    assert values["iso"] == 0 and values["tie"] == 0


def test_top_netlist_loses_only_its_includes():
    text = run_model.top_netlist()
    assert ".include" not in text.lower()
    assert ".subckt tia_open" in text and ".subckt tia " in text


def test_trim_deck_covers_every_code_both_ways():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice"}
    text = run_model.trim_deck(env, 3.3)
    assert text.count("\nop\n") == 2 * tm.CODES
    assert "print vos63" in text and "print vos_half0" in text
    assert ".include h.spice" in text and ".include c.spice" in text


# trim curve

def test_step_reach_and_midcode_of_a_known_curve():
    curve = linear_curve(1e-3)
    assert tm.trim_step(curve) == pytest.approx(STEP)
    # 32 steps up and 31 down from mid-code
    assert tm.trim_reach(curve) == pytest.approx(31 * STEP)
    bent = curve.copy()
    bent[tm.MID_CODE] += 0.1 * STEP
    assert tm.midcode_error(bent) == pytest.approx(-0.1)


def test_reach_takes_the_weaker_side_either_way():
    curve = linear_curve(0.0)
    low_top = curve.copy()
    low_top[0] = curve[tm.MID_CODE] + 10e-3
    assert tm.trim_reach(low_top) == pytest.approx(10e-3)
    low_bottom = curve.copy()
    low_bottom[-1] = curve[tm.MID_CODE] - 9e-3
    assert tm.trim_reach(low_bottom) == pytest.approx(9e-3)


def test_bit_weights_of_a_known_dac():
    weights = -STEP * 2.0 ** np.arange(tm.BITS) * np.array([1.01, 0.99, 1.0, 1.02, 0.98, 1.0])
    curve = 3e-3 + np.array([tm.code_bits(c) @ weights for c in range(tm.CODES)])
    found, residue = tm.bit_weights(curve)
    assert found == pytest.approx(weights, rel=1e-9)
    assert np.abs(residue).max() < 1e-12


# resistor array

def test_resistor_spread_finds_the_odd_range():
    assert tm.resistor_spread(tm.NOMINAL_OHMS * 1.3) == pytest.approx(0.0)
    nine_units = tm.NOMINAL_OHMS.copy()
    nine_units[7] = 900e3
    assert tm.resistor_spread(nine_units) == pytest.approx(0.9 / (7.9 / 8) - 1)
    high_first = tm.NOMINAL_OHMS.copy()
    high_first[0] *= 1.02
    high_first[5] *= 0.99
    assert tm.resistor_spread(high_first) == pytest.approx(1.02 / (8.01 / 8) - 1)
    high_last = tm.NOMINAL_OHMS.copy()
    high_last[0] *= 0.99
    high_last[5] *= 1.02
    assert tm.resistor_spread(high_last) == pytest.approx(1.02 / (8.01 / 8) - 1)


# calibration

def test_search_centres_the_residual_with_the_half_step():
    for offset in np.linspace(-14e-3, 14e-3, 281):
        code, trials = tm.successive_approximation(linear_curve(offset), STEP / 2, 0.0)
        residual = linear_curve(offset)[code]
        assert abs(residual) <= STEP / 2 + 1e-12
        assert len(trials) == tm.BITS


def test_search_without_the_half_step_ends_on_one_side():
    for offset in np.linspace(-14e-3, 14e-3, 281):
        code, _ = tm.successive_approximation(linear_curve(offset), 0.0, 0.0)
        residual = linear_curve(offset)[code]
        assert 0 < residual <= STEP + 1e-12


def test_search_of_a_known_offset():
    # 3.1 mV needs 6.2 steps above mid-code, so code 38 leaves 0.1 mV
    code, trials = tm.successive_approximation(linear_curve(3.1e-3), STEP / 2, 0.0)
    assert code == 38
    assert trials == [(32, True), (48, False), (40, False), (36, True), (38, True), (39, False)]
    # a negative offset goes below mid-code
    code, _ = tm.successive_approximation(linear_curve(-3.1e-3), STEP / 2, 0.0)
    assert code == 26


def test_threshold_moves_the_final_code():
    curve = linear_curve(3.1e-3)
    code, _ = tm.successive_approximation(curve, STEP / 2, 0.0)
    higher, _ = tm.successive_approximation(curve, STEP / 2, 0.4e-3)
    lower, _ = tm.successive_approximation(curve, STEP / 2, -0.4e-3)
    assert (lower, code, higher) == (39, 38, 37)


def test_decision_threshold():
    assert tm.decision_threshold(1e-3, 50.0, 0.1e-3) == pytest.approx(-0.08e-3)
    assert tm.decision_threshold(-1e-3, 100.0, 0.0) == pytest.approx(-0.01e-3)


def test_calibrate_uses_threshold_and_half_step():
    code, residual = tm.calibrate(ideal(3.1e-3))
    assert code == 38 and residual == pytest.approx(0.1e-3)
    code, residual = tm.calibrate(ideal(3.1e-3, compare_shift=-0.4e-3))
    assert code == 37 and residual == pytest.approx(0.6e-3)


# reading

def test_select_range_band_ends():
    assert tm.select_range(0.1e-6) == 7
    assert tm.select_range(1e-6) == 7
    assert tm.select_range(1.1e-6) == 6
    assert tm.select_range(1.25e-6) == 6
    assert tm.select_range(20e-6) == 1
    assert tm.select_range(20.1e-6) == 0
    assert tm.select_range(100e-6) == 0
    with pytest.raises(ValueError):
        tm.select_range(101e-6)


def test_residual_reads_low_by_its_share_of_the_drop():
    params = ideal()
    assert tm.read_error(params, 0.1e-6, 7, 0.1e-3) == pytest.approx(-1e-3)
    assert tm.read_error(params, 0.1e-6, 7, -0.2e-3) == pytest.approx(2e-3)
    assert tm.read_error(params, 100e-6, 0, 0.1e-3) == pytest.approx(-1e-4)


def test_finite_gain_reads_low_by_its_inverse():
    params = ideal(opamp_gain=np.full(8, 1000.0))
    assert tm.read_error(params, 1e-6, 7, 0.0) == pytest.approx(-1e-3)


def test_leakage_into_the_input_reads_high():
    params = ideal(leakage_current=np.array([8e-12, 8e-12]))
    assert tm.leakage_into_input(params, 0.5) == pytest.approx(7e-12)
    assert tm.read_error(params, 0.1e-6, 7, 0.0) == pytest.approx(7e-5)


def test_leakage_follows_the_drop():
    params = ideal(leakage_drop=np.array([0.1, 1.1]), leakage_current=np.array([0.0, 8e-12]))
    assert tm.leakage_into_input(params, 0.6) == pytest.approx(3.5e-12)


def test_resistance_follows_the_drop_and_the_reference():
    full = tm.NOMINAL_OHMS * 1.009
    params = ideal(resistance_full=full)
    assert tm.resistance_at(params, 7, 0.55) == pytest.approx(1e6 * 1.0045)
    assert tm.read_error(params, 1e-6, 7, 0.0) == pytest.approx(0.009)
    assert tm.read_error(params, 0.1e-6, 7, 0.0) == pytest.approx(0.0, abs=1e-9)
    assert tm.read_error(ideal(), 0.5e-6, 7, 0.0, resistance_scale=0.99) == pytest.approx(-0.01)


def test_read_error_rejects_no_current():
    with pytest.raises(ValueError):
        tm.read_error(ideal(), 0.0, 7, 0.0)


def test_worst_error_is_found_at_either_end():
    # a residual hurts most at 0.1 uA on 1 MOhm
    worst, where = tm.worst_read_error(ideal(), 0.1e-3)
    assert worst == pytest.approx(1e-3)
    assert where == (pytest.approx(0.1e-6), 7)
    # a low 10 kOhm hurts most at the top
    scale = np.ones(8)
    scale[0] = 0.995
    worst, where = tm.worst_read_error(ideal(), 0.0, scale)
    assert worst == pytest.approx(5e-3)
    assert where[1] == 0
    # and 100 kOhm when it is the one off
    scale = np.ones(8)
    scale[2] = 1.004
    worst, where = tm.worst_read_error(ideal(), 0.0, scale)
    assert where[1] == 2 and worst == pytest.approx(4e-3)


def test_drop_is_current_times_resistance_less_the_input():
    params = ideal(opamp_gain=np.full(8, 1000.0))
    assert tm.output_drop(params, 1e-6, 7, 0.0) == pytest.approx(1.0 - 1e-3)
    assert tm.output_drop(params, 1e-6, 7, 2e-3) == pytest.approx(1.0 - 1e-3 - 2e-3)
    assert tm.output_drop(params, 0.0, 7, 2e-3) == pytest.approx(-2e-3)
    assert tm.output_drop(params, 100e-6, 0, 0.0) == pytest.approx(2 * tm.output_drop(params, 50e-6, 0, 0.0))


def test_gain_factor_cancels_residual_and_sensor():
    params = ideal()
    assert tm.gain_factor(params, 0.0) == pytest.approx(1.0)
    assert tm.gain_factor(params, 0.4e-3) == pytest.approx(1.0)
    assert tm.gain_factor(params, -0.4e-3, sensor=0.3e-6) == pytest.approx(1.0)
    assert tm.gain_factor(ideal(copy_ratio=1.002), 0.0) == pytest.approx(1.002)
    assert tm.gain_factor(params, 0.0, copy_ratio=2.0) == pytest.approx(2.0)
    assert tm.gain_factor(params, 0.0, resistance_scale=0.99) == pytest.approx(0.99)
    assert tm.gain_factor(ideal(opamp_gain=np.full(8, 1000.0)), 0.0) == pytest.approx(0.999)


def test_gain_factor_rejects_a_sinking_copy():
    with pytest.raises(ValueError):
        tm.gain_factor(ideal(), 0.0, copy_ratio=-1.0)
    with pytest.raises(ValueError):
        tm.gain_factor(ideal(), 0.0, sensor=-1e-6)
    with pytest.raises(ValueError, match="positive"):
        ideal(copy_ratio=0.0)


def test_calibrated_error_is_against_gain_times_nominal():
    params = ideal()
    high_reference = np.ones(8)
    high_reference[7] = 1.005
    gain = tm.gain_factor(params, 0.0, resistance_scale=high_reference[7])
    assert tm.read_error(params, 50e-6, 0, 0.0, 1.0, gain) == pytest.approx(1 / 1.005 - 1)
    assert tm.read_error(params, 0.5e-6, 7, 0.0, 1.005, gain) == pytest.approx(0.0, abs=1e-12)
    # a copy 0.2 % strong reads every range 0.2 % low
    gain = tm.gain_factor(params, 0.0, copy_ratio=1.002)
    assert tm.read_error(params, 50e-6, 0, 0.0, 1.0, gain) == pytest.approx(1 / 1.002 - 1)


def test_full_scale_errors_against_gain_times_nominal():
    params = ideal(opamp_gain=np.full(8, 1e6))
    assert tm.full_scale_errors(params, 0.3e-3, 1.0) == pytest.approx(np.full(8, -1e-6), abs=1e-12)
    assert tm.full_scale_errors(params, 0.0, 1.01) == pytest.approx(np.full(8, 1 / 1.01 - 1), rel=1e-4)
    scale = np.ones(8)
    scale[2] = 0.995
    errors = tm.full_scale_errors(ideal(), 0.0, 1.0, scale)
    assert errors[2] == pytest.approx(-0.005)
    assert np.delete(errors, 2) == pytest.approx(np.zeros(7), abs=1e-9)


def test_worst_calibrated_error_is_found_either_way():
    params = ideal()
    scale = np.ones(8)
    scale[0], scale[2] = 1.004, 0.994
    worst, where = tm.worst_read_error(params, 0.0, scale, gain=1.0)
    assert where[1] == 2 and worst == pytest.approx(0.006)
    scale[0], scale[2] = 0.994, 1.004
    worst, where = tm.worst_read_error(params, 0.0, scale, gain=1.0)
    assert where[1] == 0 and worst == pytest.approx(0.006)


def test_noise_adds_three_sigma_of_its_rms():
    worst, where = tm.worst_read_error(ideal(noise_rms=10e-12), 0.0)
    assert worst == pytest.approx(3 * 10e-12 / 0.1e-6)
    assert where[1] == 7


# parameters and yield

def test_bad_parameters_fail():
    with pytest.raises(ValueError, match="64"):
        ideal(vos_trim=np.zeros(63))
    with pytest.raises(ValueError, match="not a number"):
        ideal(half_step=math.nan)
    with pytest.raises(ValueError, match="not a number"):
        ideal(compare_shift=math.inf)
    with pytest.raises(ValueError, match="eight"):
        ideal(opamp_gain=np.ones(7))
    with pytest.raises(ValueError, match="rise"):
        ideal(leakage_drop=np.array([1.0, 0.1]))
    with pytest.raises(ValueError, match="positive"):
        ideal(compare_gain=-5.0)


def spread(opamp=0.0, trim=0.0, comparator=0.0, resistor=0.0, copy=0.0):
    return tm.Mismatch(opamp, trim, comparator, np.full(8, resistor), copy)


def test_yield_of_a_perfect_part_is_whole():
    for calibrated in (False, True):
        fraction, worst = tm.yield_estimate(ideal(mismatch=tm.Mismatch.none()), samples=20,
                                            calibrated=calibrated)
        assert fraction == 1.0
        assert np.all(worst <= STEP / 2 / 0.1 + 1e-12)


def test_yield_falls_beyond_the_trim_reach():
    fraction, _ = tm.yield_estimate(ideal(mismatch=spread(opamp=30e-3)), samples=200)
    # |offset| under about 16 mV is trimmed: P(|N(0, 30 mV)| < 16 mV) is near 0.41
    assert 0.3 < fraction < 0.52


def test_yield_repeats_with_its_seed():
    params = ideal(mismatch=spread(opamp=2e-3, trim=0.005, comparator=1e-3, resistor=0.003, copy=0.001))
    for calibrated in (False, True):
        first = tm.yield_estimate(params, samples=50, seed=7, calibrated=calibrated)[1]
        second = tm.yield_estimate(params, samples=50, seed=7, calibrated=calibrated)[1]
        other = tm.yield_estimate(params, samples=50, seed=8, calibrated=calibrated)[1]
        assert np.array_equal(first, second)
        assert not np.array_equal(first, other)


def test_copy_spread_moves_only_the_calibrated_yield():
    params = ideal(mismatch=spread(copy=0.02))
    assert tm.yield_estimate(params, samples=200)[0] == 1.0
    # every range reads off by the copy's error: P(|N(0, 2 %)| < 1 %) is near 0.38
    fraction, worst = tm.yield_estimate(params, samples=400, calibrated=True)
    assert 0.3 < fraction < 0.46


def test_calibration_takes_out_a_common_resistor_shift():
    # one sheet shift of 3 % on every range fails uncalibrated and is gone after calibration
    params = ideal(resistance=tm.NOMINAL_OHMS * 1.03, resistance_full=tm.NOMINAL_OHMS * 1.03)
    gain = tm.gain_factor(params, 0.0)
    assert gain == pytest.approx(1.03)
    worst, _ = tm.worst_read_error(params, 0.0, gain=gain)
    assert worst == pytest.approx(0.0, abs=1e-12)
    worst, _ = tm.worst_read_error(params, 0.0, gain=1.0)
    assert worst == pytest.approx(0.03)


def test_range_spread_after_calibration_is_against_1m():
    # 10 kOhm drawn 1 % sigma reads with that spread; 1 MOhm's spread moves every range
    low_only = ideal(mismatch=tm.Mismatch(0, 0, 0, np.array([0.01, 0, 0, 0, 0, 0, 0, 0]), 0))
    fraction, _ = tm.yield_estimate(low_only, samples=400, calibrated=True)
    assert 0.6 < fraction < 0.76
    reference_only = ideal(mismatch=tm.Mismatch(0, 0, 0, np.array([0, 0, 0, 0, 0, 0, 0, 0.01]), 0))
    fraction, _ = tm.yield_estimate(reference_only, samples=400, calibrated=True)
    assert 0.6 < fraction < 0.76


def test_bad_mismatch_fails():
    with pytest.raises(ValueError, match="negative"):
        spread(opamp=-1e-3)
    with pytest.raises(ValueError, match="not a number"):
        spread(copy=math.nan)
    with pytest.raises(ValueError):
        tm.Mismatch(0, 0, 0, np.zeros(7), 0)


def test_yield_bound_of_known_counts():
    # with every sample passing the bound is (1 - confidence) ** (1 / n)
    assert tm.yield_lower_bound(2000, 2000) == pytest.approx(0.05 ** (1 / 2000))
    assert tm.yield_lower_bound(0, 100) == 0.0
    assert tm.yield_lower_bound(90, 100) < 0.9 < tm.yield_lower_bound(99, 100)
    with pytest.raises(ValueError):
        tm.yield_lower_bound(101, 100)


def test_decks_print_what_the_bench_reads():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice"}
    compare = run_model.compare_deck(env, 3.3, 1.2, [31, 32])
    for name in ("comparator_offset", "follower0 compared0", "follower1 compared1"):
        assert f"print {name}\n" in compare
    loop = run_model.loop_deck(env, 3.3)
    assert all(f"print gain{k}\n" in loop for k in range(8))
    assert "print noise_rms\n" in loop
    array = run_model.array_deck(env, 3.3)
    assert all(f"print r_ref{k} r_full{k}\n" in array for k in range(8))
    assert all(f"print leakage{n}\n" in array for n in range(len(run_model.LEAKAGE_DROPS)))
    # the follower opens 5 ns before the tie closes
    assert "vfol fol 0 pwl(0 3.3 8u 3.3 8.005u 0)" in compare
    assert "vtie tie 0 pwl(0 0 8.01u 0 8.015u 3.3)" in compare


# kit mismatch

KIT = mm.Kit(delvto={"nmos": 0.007, "pmos": 0.0045}, factuo={"nmos": 0.005, "pmos": 0.004},
             dw={"nmos": 3e-9, "pmos": 3e-9}, dl={"nmos": 3e-9, "pmos": 3e-9},
             rhigh_smm=5.0, rhigh_width_cut=0.04e-6)
# threshold terms only, for answers by hand
VTH_ONLY = replace(KIT, factuo={"nmos": 0.0, "pmos": 0.0}, dw={"nmos": 0.0, "pmos": 0.0},
                   dl={"nmos": 0.0, "pmos": 0.0})

MOS_LIB = """* mismatch parameters
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_nmos_dw_mm      = 3e-9
.param sg13g2_hv_nmos_dl_mm      = 3e-9
.param sg13g2_hv_pmos_delvto_mm  = 0.0045
.param sg13g2_hv_pmos_factuo_mm  = 0.004
.param sg13g2_hv_pmos_dw_mm      = 3e-9
.param sg13g2_hv_pmos_dl_mm      = 3e-9
"""
RESISTOR_LIB = """.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6 mm_ok=1 b=0 trise=0 m=1 sw_et=0
+weff=w-0.04e-6
+leff=(b+1)*l+(2/kappa*weff+ps)*b
NR1 1 bn 2 dt rmod_rhigh L=leff W=weff m=m
.model rmod_rhigh r3_cmc
+rsh=rsh_rhigh
+smm_rsh=5  ; relative standard deviation for rsh [%]
+smm_w=0.01 ; absolute standard deviation for w [um]
.ends rhigh
"""


def device(model, nodes, w, l, m=1.0, path="x1"):
    return mm.Device(path, model, tuple(nodes.split()), w, l, m)


def write_kit(folder, mos=MOS_LIB, resistors=RESISTOR_LIB):
    (folder / "sg13g2_moshv_mismatch.lib").write_text(mos)
    (folder / "resistors_mod_mismatch.lib").write_text(resistors)
    return folder


def test_spice_numbers():
    assert mm.spice_number("10u") == pytest.approx(10e-6)
    assert mm.spice_number("2.72p") == pytest.approx(2.72e-12)
    assert mm.spice_number("1meg") == pytest.approx(1e6)
    assert mm.spice_number("1e-6") == pytest.approx(1e-6)
    assert mm.spice_number("5") == 5.0
    for garbled in ("1.2.3u", "u", "10x", "", "1e"):
        with pytest.raises(mm.MismatchError):
            mm.spice_number(garbled)


def test_kit_parameters_are_read(tmp_path):
    kit = mm.read_kit(write_kit(tmp_path))
    assert kit.delvto == {"nmos": 0.007, "pmos": 0.0045}
    assert kit.factuo["pmos"] == pytest.approx(0.004)
    assert kit.dw["nmos"] == pytest.approx(3e-9)
    assert kit.rhigh_smm == pytest.approx(5.0)
    assert kit.rhigh_width_cut == pytest.approx(0.04e-6)


def test_installed_kit_is_read():
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    kit = mm.read_kit(folder)
    assert kit.delvto["pmos"] == pytest.approx(0.0045)
    assert kit.rhigh_smm == pytest.approx(5.0)


def test_missing_or_garbled_kit_parameter_fails(tmp_path):
    write_kit(tmp_path, mos=MOS_LIB.replace(".param sg13g2_hv_pmos_delvto_mm  = 0.0045\n", ""))
    with pytest.raises(mm.MismatchError, match="pmos_delvto"):
        mm.read_kit(tmp_path)
    write_kit(tmp_path, mos=MOS_LIB.replace("= 0.0045", "= 0,0045"))
    with pytest.raises(mm.MismatchError, match="not a number"):
        mm.read_kit(tmp_path)
    write_kit(tmp_path, mos=MOS_LIB.replace("= 0.0045", "= -0.0045"))
    with pytest.raises(mm.MismatchError, match="positive"):
        mm.read_kit(tmp_path)
    write_kit(tmp_path, resistors=RESISTOR_LIB.replace("+smm_rsh=5", "+smm_x=5"))
    with pytest.raises(mm.MismatchError, match="smm_rsh"):
        mm.read_kit(tmp_path)
    write_kit(tmp_path, resistors=RESISTOR_LIB.replace("+weff=w-0.04e-6\n", ""))
    with pytest.raises(mm.MismatchError, match="width"):
        mm.read_kit(tmp_path)
    (tmp_path / "resistors_mod_mismatch.lib").unlink()
    with pytest.raises(mm.MismatchError, match="missing"):
        mm.read_kit(tmp_path)


def test_models_folder_from_the_header():
    header = "* tt\n.lib /kit/models/cornerMOSlv.lib mos_tt\n.lib /kit/models/cornerMOShv.lib mos_tt\n"
    assert mm.models_folder(header) == Path("/kit/models")
    with pytest.raises(mm.MismatchError):
        mm.models_folder("* tt\n.temp 27\n")


def test_device_sigmas_follow_the_area():
    pair = device("sg13_hv_pmos", "d g s b", 10e-6, 4e-6)
    assert mm.threshold_sigma(KIT, pair) == pytest.approx(0.0045 / math.sqrt(40))
    four_times = device("sg13_hv_pmos", "d g s b", 20e-6, 8e-6)
    assert mm.threshold_sigma(KIT, four_times) == pytest.approx(mm.threshold_sigma(KIT, pair) / 2)
    assert mm.threshold_sigma(KIT, replace(pair, m=4.0)) == pytest.approx(mm.threshold_sigma(KIT, pair) / 2)
    nmos = device("sg13_hv_nmos", "d g s b", 16e-6, 16e-6)
    assert mm.threshold_sigma(KIT, nmos) == pytest.approx(0.007 / 16)
    expected = math.sqrt(0.004 ** 2 / 40 + (3e-9 / 10e-6) ** 2 + (3e-9 / 4e-6) ** 2)
    assert mm.beta_sigma(KIT, pair) == pytest.approx(expected)


def test_resistor_sigma_uses_the_model_width():
    unit = device("rhigh", "a b vss", 2e-6, 141e-6)
    assert mm.resistor_sigma(KIT, unit) == pytest.approx(0.05 / math.sqrt(1.96 * 141))
    assert mm.resistor_sigma(KIT, replace(unit, m=4.0)) == pytest.approx(mm.resistor_sigma(KIT, unit) / 2)
    with pytest.raises(mm.MismatchError):
        mm.resistor_sigma(KIT, device("rhigh", "a b vss", 0.03e-6, 141e-6))


def test_group_and_chain_sigmas():
    unit = device("sg13_hv_nmos", "d g s b", 8e-6, 80e-6)
    one = mm.group_sigma(VTH_ONLY, [unit], 3.0)
    assert one == pytest.approx(3.0 * 0.007 / math.sqrt(640))
    five = [replace(unit, path=f"x{k}") for k in range(5)]
    assert mm.group_sigma(VTH_ONLY, five, 3.0) == pytest.approx(one / math.sqrt(5))
    assert mm.group_sigma(VTH_ONLY, five, 6.0) == pytest.approx(2 * one / math.sqrt(5))
    chain = mm.chain_sigma(VTH_ONLY, [(five, 3.0), ([unit], 3.0)])
    assert chain == pytest.approx(one * math.sqrt(1 + 1 / 5))
    with pytest.raises(mm.MismatchError):
        mm.chain_sigma(VTH_ONLY, [])
    with pytest.raises(mm.MismatchError):
        mm.group_sigma(VTH_ONLY, [], 3.0)


def unit(nodes, path):
    return device("rhigh", nodes + " vss", 2e-6, 141e-6, path=path)


def test_network_shares_of_known_arrays():
    sigma = mm.resistor_sigma(KIT, unit("a b", "x"))
    series = [unit("iin m", "x1"), unit("m re", "x2")]
    assert mm.network_shares(KIT, series, "iin", "re") == pytest.approx([0.5, 0.5])
    assert mm.network_sigma(KIT, series, "iin", "re") == pytest.approx(sigma / math.sqrt(2))
    two_by_two = [unit("iin a", "x1"), unit("a re", "x2"), unit("iin b", "x3"), unit("b re", "x4")]
    assert mm.network_shares(KIT, two_by_two, "iin", "re") == pytest.approx([0.25] * 4)
    assert mm.network_sigma(KIT, two_by_two, "iin", "re") == pytest.approx(sigma / 2)
    # two of four in parallel, in series, as the 50 kOhm range
    quads = [unit("iin m", f"x{k}") for k in range(4)] + [unit("m re", f"y{k}") for k in range(4)]
    assert mm.network_sigma(KIT, quads, "iin", "re") == pytest.approx(sigma / math.sqrt(8))
    # unequal units: the longer one carries its share of the drop
    longer = [device("rhigh", "iin m vss", 2e-6, 282e-6, path="x1"), unit("m re", "x2")]
    assert mm.network_shares(KIT, longer, "iin", "re") == pytest.approx([282 / 423, 141 / 423])
    flipped = [unit("m re", "x2"), device("rhigh", "m iin vss", 2e-6, 282e-6, path="x1")]
    assert mm.network_shares(KIT, flipped, "iin", "re") == pytest.approx([141 / 423, 282 / 423])


def test_network_found_from_its_end_only():
    array = [unit("iin re0", "a"), unit("iin re0", "b"), unit("iin r1", "c"), unit("r1 re1", "d")]
    assert [r.path for r in mm.network_resistors(array, "iin", "re1")] == ["d", "c"]
    assert [r.path for r in mm.network_resistors(array, "iin", "re0")] == ["a", "b"]
    with pytest.raises(mm.MismatchError):
        mm.network_resistors(array[:3], "iin", "re1")


NETLIST = """* cells for the mismatch tests
.subckt core VDDA VSS IIN VREF OUT
* pair, one side written drain first and one source first
X1 d1 inn s1 tail sg13_hv_pmos w=10u l=4u
X2 s2 inp d2 tail sg13_hv_pmos w=10u l=4u
XR1 tail s1 VSS rhigh w=5u l=80u
XR2 s2 tail VSS rhigh w=5u l=80u
X3 d1 d1 VSS VSS sg13_hv_nmos w=16u l=16u
X4 VSS d1 d2 VSS sg13_hv_nmos
+ w=16u l=16u $ continued
X5 OUT d2 VSS VSS sg13_hv_nmos w=20u l=0.5u
XB bank bank VDDA VDDA sg13_hv_pmos w=1.2u l=48u
XU1 u1 bank VDDA VDDA sg13_hv_pmos w=1.2u l=48u
XU2 u2 bank VDDA VDDA sg13_hv_pmos w=1.2u l=48u
XUH uh bank VDDA VDDA sg13_hv_pmos w=1.2u l=48u
XS1H d2 t1b u1 VDDA sg13_hv_pmos w=1u l=0.5u
XS1L d1 t1 u1 VDDA sg13_hv_pmos w=1u l=0.5u
XSF d1 VSS u2 VDDA sg13_hv_pmos w=1u l=0.5u
XSHH d1 calb uh VDDA sg13_hv_pmos w=1u l=0.5u
XSHL VSS cal uh VDDA sg13_hv_pmos w=1u l=0.5u
.ends core
.subckt lsdown VDDA VDDD VSS INP INN VBN EN EN_B OUT
XM1 MIRROR INP TAIL VSS sg13_hv_nmos w=32u l=2u ng=4
XM2 GAIN INN TAIL VSS sg13_hv_nmos w=32u l=2u ng=4
XM3 MIRROR MIRROR VDDA VDDA sg13_hv_pmos w=2u l=2u
XM4 GAIN MIRROR VDDA VDDA sg13_hv_pmos w=2u l=2u
XT TAIL VBN VSS VSS sg13_hv_nmos w=4u l=4u
XM5 OUT GAIN VDDA VDDA sg13_hv_pmos w=4u l=1u
.ends lsdown
.subckt gaincal VDDA VSS IBIAS FEED IIN VREF EN EN_B
XDP1 dp dp VSS VSS sg13_hv_nmos w=8u l=80u
XDP2 dp dp VSS VSS sg13_hv_nmos w=8u l=80u
XNG1 ng dp VSS VSS sg13_hv_nmos w=8u l=80u
XNG2 ng dp VSS VSS sg13_hv_nmos w=8u l=80u
XNB nb dp VSS VSS sg13_hv_nmos w=8u l=80u
XPG1 pg vbpg VDDA VDDA sg13_hv_pmos w=10u l=50u
XPG2 pg vbpg VDDA VDDA sg13_hv_pmos w=10u l=50u
XPC pc gate VDDA VDDA sg13_hv_pmos w=10u l=50u
XCC IIN pc cap_cmim w=10u l=10u
.ends gaincal
.subckt unit A B
XR A B VSS rhigh w=2u l=141u b=0 m=1
.ends unit
.subckt fbarray IIN RE0 RE1 RE2 RE3 RE4 RE5 RE6 RE7 VSS
XA0 IIN RE0 unit
XB0 IIN RE0 unit
XA1 IIN R1 unit
XB1 R1 RE1 unit
XR2 IIN RE2 VSS rhigh w=2u l=141u
XR3 IIN RE3 VSS rhigh w=2u l=141u
XR4 IIN RE4 VSS rhigh w=2u l=141u
XR5 IIN RE5 VSS rhigh w=2u l=141u
XR6 IIN RE6 VSS rhigh w=2u l=141u
XA7 IIN R7 unit
XB7 R7 RE7 unit
.ends fbarray
"""


def cells():
    return mm.read_cells(NETLIST)


def test_netlist_is_read_flat_with_paths():
    found = cells()
    assert found["core"][0] == ["vdda", "vss", "iin", "vref", "out"]
    core = mm.flatten(found, "core")
    mirror = [d for d in core if d.path == "x4"][0]
    assert mirror.nodes == ("vss", "d1", "d2", "vss") and mirror.w == pytest.approx(16e-6)
    array = mm.flatten(found, "fbarray")
    nested = [d for d in array if d.path == "xb1.xr"][0]
    assert nested.channel == ("r1", "re1") and nested.l == pytest.approx(141e-6)
    # capacitors are not drawn into the mismatch
    assert all(d.model != "cap_cmim" for d in mm.flatten(found, "gaincal"))


def test_bad_netlists_fail():
    with pytest.raises(mm.MismatchError, match="bias"):
        mm.flatten(cells(), "bias")
    with pytest.raises(mm.MismatchError, match="no w"):
        mm.flatten(mm.read_cells(".subckt a x\nX1 x g s b sg13_hv_nmos l=1u\n.ends\n"), "a")
    with pytest.raises(mm.MismatchError, match="ports"):
        mm.flatten(mm.read_cells(NETLIST.replace("XA0 IIN RE0 unit", "XA0 IIN unit")), "fbarray")
    with pytest.raises(mm.MismatchError, match="not a number"):
        mm.flatten(mm.read_cells(NETLIST.replace("w=32u", "w=3x2u")), "lsdown")


def test_matched_groups_found_by_their_nodes():
    matched = mm.find_matched(cells())
    opamp = matched.opamp
    assert [[d.path for d in side] for side in opamp.pair] == [["x1"], ["x2"]]
    assert [[d.path for d in side] for side in opamp.mirror] == [["x3"], ["x4"]]
    assert opamp.drains == ("d1", "d2") and opamp.sources == ("s1", "s2")
    assert [[r.path for r in side] for side in matched.degeneration[0]] == [["xr1"], ["xr2"]]
    assert matched.degeneration[1] == "tail"
    # the half-step unit is dumped at mid-code, and the bank diode is no unit
    assert sorted(d.path for d in matched.units) == ["xu1", "xu2"]
    comparator = matched.comparator
    assert [[d.path for d in side] for side in comparator.mirror] == [["xm3"], ["xm4"]]
    assert comparator.drains == ("mirror", "gain")
    assert [[d.path for d in group] for group in matched.copy] == [
        ["xdp1", "xdp2"], ["xng1", "xng2"], ["xpg1", "xpg2"], ["xpc"]]
    assert [len(r) for r in matched.ranges] == [2, 2, 1, 1, 1, 1, 1, 2]


def test_unit_counts_set_the_range_sigmas():
    sigmas = mm.range_sigmas(KIT, mm.find_matched(cells()))
    single = mm.resistor_sigma(KIT, unit("a b", "x"))
    assert sigmas == pytest.approx([single / math.sqrt(2)] * 2 + [single] * 5 + [single / math.sqrt(2)])


def test_ratio_and_unit_sigmas():
    assert tm.ratio_sigma(np.array([0.3, 9, 9, 9, 9, 9, 9, 0.4])) == pytest.approx(0.5)
    matched = mm.find_matched(cells())
    assert mm.array_unit_sigma(KIT, matched) == pytest.approx(0.05 / math.sqrt(1.96 * 141))
    matched.ranges[2] = [replace(matched.ranges[2][0], l=4 * 141e-6)]
    expected = 0.05 / math.sqrt(1.96 * 141) * math.sqrt((10 + 1 / 4) / 11)
    assert mm.array_unit_sigma(KIT, matched) == pytest.approx(expected)


def test_missing_groups_fail():
    with pytest.raises(mm.MismatchError, match="pair"):
        mm.find_matched(mm.read_cells(NETLIST.replace(" inp ", " inq ")))
    with pytest.raises(mm.MismatchError, match="mirror"):
        mm.find_matched(mm.read_cells(NETLIST.replace("X4 VSS d1 d2", "X4 VSS bias d2")
                                      .replace("X3 d1 d1", "X3 d1 bias")))
    with pytest.raises(mm.MismatchError, match="degeneration"):
        mm.find_matched(mm.read_cells(NETLIST.replace("XR1 tail s1", "XR1 tail s9")))
    with pytest.raises(mm.MismatchError, match="gate vbpg"):
        mm.find_matched(mm.read_cells(NETLIST.replace("pg vbpg", "pg vbpx")))
    with pytest.raises(mm.MismatchError, match="re5"):
        mm.find_matched(mm.read_cells(NETLIST.replace("XR5 IIN RE5", "XR5 IIN RE6")))


def operating_point(devices, gm, ids, gmb=0.0):
    return mm.OperatingPoint(gm={d.path: gm for d in devices}, gmb={d.path: gmb for d in devices},
                             ids={d.path: ids for d in devices})


def test_offset_of_a_plain_pair_with_mirror():
    stage = mm.find_matched(cells()).comparator
    op = operating_point(stage.pair[0] + stage.pair[1], 50e-6, 2.5e-6)
    op.gm.update({"xm3": 20e-6, "xm4": 20e-6})
    op.ids.update({"xm3": 2.5e-6, "xm4": 2.5e-6})
    terms = mm.input_offset(VTH_ONLY, stage, op)
    pair = 0.007 / math.sqrt(64)
    mirror = 20e-6 * 0.0045 / 2 / 50e-6
    assert terms["pair"] == pytest.approx(math.sqrt(2) * pair)
    assert terms["mirror"] == pytest.approx(math.sqrt(2) * mirror)
    assert terms["total"] == pytest.approx(math.sqrt(2 * pair ** 2 + 2 * mirror ** 2))
    assert terms["degeneration"] == 0.0 and terms["dac"] == 0.0

    # a mirror of twice the gm adds twice the offset
    op.gm.update({"xm3": 40e-6, "xm4": 40e-6})
    assert mm.input_offset(VTH_ONLY, stage, op)["mirror"] == pytest.approx(2 * math.sqrt(2) * mirror)


def test_offset_of_the_degenerated_pair():
    matched = mm.find_matched(cells())
    stage = matched.opamp
    op = operating_point(stage.pair[0] + stage.pair[1], 50e-6, 5e-6, gmb=25e-6)
    for d in stage.mirror[0] + stage.mirror[1]:
        op.gm[d.path], op.gmb[d.path], op.ids[d.path] = 30e-6, 0.0, 5e-6
    for d in matched.units:
        op.gm[d.path], op.gmb[d.path], op.ids[d.path] = 0.1e-6, 0.0, 10e-9
    drops = (55e-3, -55e-3)
    terms = mm.input_offset(VTH_ONLY, stage, op, matched.degeneration, drops, matched.units)

    resistor = 0.05 / math.sqrt(4.96 * 80)
    assert terms["degeneration"] == pytest.approx(math.sqrt(2) * 1.5 * 55e-3 * resistor)
    # Rs = 11 kOhm, so the mirror is referred through 50 uS / (1 + 75 uS * 11 kOhm)
    referred = 50e-6 / (1 + 75e-6 * 11e3)
    assert terms["mirror"] == pytest.approx(math.sqrt(2) * 30e-6 * 0.007 / 16 / referred)
    unit_current = 0.1e-6 * 0.0045 / math.sqrt(1.2 * 48)
    assert terms["dac"] == pytest.approx(math.sqrt(2) * unit_current / referred)
    assert terms["pair"] == pytest.approx(math.sqrt(2) * 0.0045 / math.sqrt(40))

    doubled = mm.input_offset(VTH_ONLY, stage, op, matched.degeneration, (110e-3, 110e-3), matched.units)
    assert doubled["degeneration"] == pytest.approx(2 * terms["degeneration"])


def test_offset_needs_current_in_the_pair():
    stage = mm.find_matched(cells()).comparator
    op = operating_point(stage.pair[0] + stage.pair[1] + stage.mirror[0] + stage.mirror[1], 0.0, 0.0)
    with pytest.raises(mm.MismatchError, match="no current"):
        mm.input_offset(VTH_ONLY, stage, op)


def test_unit_and_copy_sigmas_from_the_operating_point():
    matched = mm.find_matched(cells())
    op = operating_point(matched.units, 0.1e-6, 10e-9)
    assert mm.unit_sigma(VTH_ONLY, matched.units, op) == pytest.approx(10 * 0.0045 / math.sqrt(57.6))
    # a bit drawn as one device of two units does not set the unit, in either order
    bit = replace(matched.units[0], w=2.4e-6)
    for units in ([bit, matched.units[1]], [matched.units[1], bit]):
        assert mm.unit_sigma(VTH_ONLY, units, op) == pytest.approx(10 * 0.0045 / math.sqrt(57.6))
    copy = [d for group in matched.copy for d in group]
    op = operating_point(copy, 3e-6, 1e-6)
    nmos = 3 * 0.007 / math.sqrt(640) / math.sqrt(2)
    pmos = 3 * 0.0045 / math.sqrt(500)
    expected = math.sqrt(2 * nmos ** 2 + pmos ** 2 / 2 + pmos ** 2)
    assert mm.copy_sigma(VTH_ONLY, matched.copy, op) == pytest.approx(expected)


# operating-point deck

ENV = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice"}


def test_match_deck_round_trip():
    matched = mm.find_matched(cells())
    deck = run_model.match_deck(ENV, 3.0, 1.2, matched)
    assert "let xcore_0_gm = @n.xcore.x1.nsg13_hv_pmos[gm]\n" in deck
    assert "let drop1 = v(xcore.tail) - v(xcore.s2)\n" in deck
    assert "xgcal vdda 0 ibias feed copy vref gcal gcal_b gaincal\n" in deck
    printed = [name for line in deck.splitlines() if line.startswith("print ") for name in line.split()[1:]]
    assert len(printed) == len(set(printed))

    values = {name: 1e-6 * (n + 1) for n, name in enumerate(printed)}
    values["copy_current"] = 1.001e-6
    output = "\n".join(f"{name} = {value:.10e}" for name, value in values.items())
    points, drops, copy = run_model.read_match(output, matched)
    assert points["xcore"].ids["x1"] == pytest.approx(values["xcore_0_ids"])
    assert points["xlsd"].gm["xm2"] == pytest.approx(values["xlsd_1_gm"])
    assert drops == (pytest.approx(values["drop0"]), pytest.approx(values["drop1"]))
    assert copy == pytest.approx(1.001e-6)

    with pytest.raises(SpiceOutputError, match="copy_current"):
        run_model.read_match(output.replace("copy_current", "copy"), matched)


def test_sinking_copy_stops_the_bench():
    matched = mm.find_matched(cells())
    with pytest.raises(mm.MismatchError, match="sinks"):
        run_model.kit_mismatch(matched, KIT, {}, (0.05, 0.05), -1e-6)


def test_kit_mismatch_gathers_every_sigma():
    matched = mm.find_matched(cells())
    devices = {instance: devices for instance, devices in run_model.match_groups(matched).items()}
    points = {instance: operating_point(found, 30e-6, 3e-6, gmb=10e-6) for instance, found in devices.items()}
    mismatch, opamp, copy_ratio = run_model.kit_mismatch(matched, VTH_ONLY, points, (0.05, 0.05), 1.003e-6)
    assert copy_ratio == pytest.approx(1.003)
    assert mismatch.opamp_offset == pytest.approx(opamp["total"])
    assert mismatch.opamp_offset == pytest.approx(mm.input_offset(
        VTH_ONLY, matched.opamp, points["xcore"], matched.degeneration, (0.05, 0.05), matched.units)["total"])
    assert mismatch.comparator_offset == pytest.approx(
        mm.input_offset(VTH_ONLY, matched.comparator, points["xlsd"])["total"])
    assert mismatch.trim_unit == pytest.approx(10 * 0.0045 / math.sqrt(57.6))
    assert mismatch.resistor_range == pytest.approx(mm.range_sigmas(VTH_ONLY, matched))
    assert mismatch.copy == pytest.approx(mm.copy_sigma(VTH_ONLY, matched.copy, points["xgcal"]))


def test_dac_units_on_two_gates_fail():
    with pytest.raises(mm.MismatchError, match="single gate"):
        mm.find_matched(mm.read_cells(NETLIST.replace("XU2 u2 bank", "XU2 u2 bank2")))


def test_bench_stops_without_the_kit(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    for name, value in [("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", 3.3), ("SIGNOFF_VDDD", 1.2)]:
        monkeypatch.setenv(name, str(value))
    with pytest.raises(SystemExit, match="cornerMOShv"):
        run_model.main()
