"""Tests of the TIA model, its ngspice parsing and its deck writer."""

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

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


def test_yield_of_a_perfect_part_is_whole():
    still = tm.Mismatch(opamp_offset=0.0, trim_unit=0.0, comparator_offset=0.0, resistor_unit=0.0)
    fraction, worst = tm.yield_estimate(ideal(mismatch=still), samples=20)
    assert fraction == 1.0
    assert np.all(worst <= STEP / 2 / 0.1 + 1e-12)


def test_yield_falls_beyond_the_trim_reach():
    wide = tm.Mismatch(opamp_offset=30e-3, trim_unit=0.0, comparator_offset=0.0, resistor_unit=0.0)
    fraction, _ = tm.yield_estimate(ideal(mismatch=wide), samples=200)
    # |offset| under about 16 mV is trimmed: P(|N(0, 30 mV)| < 16 mV) is near 0.41
    assert 0.3 < fraction < 0.52


def test_yield_repeats_with_its_seed():
    first = tm.yield_estimate(ideal(), samples=50, seed=7)[1]
    second = tm.yield_estimate(ideal(), samples=50, seed=7)[1]
    other = tm.yield_estimate(ideal(), samples=50, seed=8)[1]
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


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
