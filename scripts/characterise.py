#!/usr/bin/env python3
"""Datasheet figures that no sign-off row holds, from a fresh run, into doc/characterisation.md."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plots import (CORNERS, RANGES, ROOT, Failed, commit, corner_conditions, deck_lines, gather,  # noqa: E402
                   loop_cases, number, one_line, only_folder, read_text, run_copy, simulate, worst_case)

OUT = ROOT / "build" / "characterise"
REPORT = ROOT / "doc" / "characterisation.md"
SENSOR_STEPS = ["100p", "150p", "200p", "300p", "500p", "1n", "2n"]
MIN_MARGIN_DEG = 50

# Measures added to copies of the cal bench's run deck. Windows run from the reset release
# to the rise of CAL_DONE, both found on the waveform.
VREF_SAVES = ["save v(vref_src) v(rst_n)"]
VREF_MEASURES = """meas tran reset_at when v(rst_n)=0.6 rise=1
meas tran done_at when v(cal_done)=0.6 rise=1
let vref_pin = (v(vref_src) - v(vref))/1k
let vref_size = abs(vref_pin)
meas tran vref_charge integ vref_pin from=$&reset_at to=$&done_at
meas tran vref_moved integ vref_size from=$&reset_at to=$&done_at
meas tran vref_peak max vref_size from=$&reset_at to=$&done_at
meas tran supply_cal avg i(vdda) from=$&reset_at to=$&done_at
let cal_window_us = (done_at - reset_at)*1e6
let vref_charge_pc = vref_charge*1e12
let vref_moved_pc = vref_moved*1e12
let vref_peak_ua = vref_peak*1e6
let supply_cal_ua = -supply_cal*1e6
print cal_window_us vref_charge_pc vref_moved_pc vref_peak_ua supply_cal_ua""".splitlines()
VREF_FIGURES = ["cal_window_us", "vref_charge_pc", "vref_moved_pc", "vref_peak_ua", "supply_cal_ua"]

# GAIN_CAL low through calibration and raised at 100 us, well after CAL_DONE (about 82 us at
# every corner), and the run taken on to 260 us, where the source has long settled
GAIN_SOURCE = "vgc gc_src 0 pwl(0 0 100u 0 100.005u {vddd})"
GAIN_TRAN = "tran 100n 260u"
GAIN_SAVES = ["save v(gain_cal) v(gain_cal_on)"]
GAIN_MEASURES = """meas tran gc_done when v(cal_done)=0.6 rise=1
meas tran gc_pin when v(gain_cal)=0.6 rise=1
meas tran gc_on when v(gain_cal_on)=0.6 rise=1
let gc_drop = v(vref) - v(vout)
meas tran gc_final avg gc_drop from=240u to=260u
meas tran gc_early avg gc_drop from=220u to=240u
let gc_band = abs(gc_drop - gc_final)/abs(gc_final)
meas tran gc_settled when gc_band=1e-3 cross=last from=$&gc_pin
let gain_done_us = gc_done*1e6
let gain_pin_us = gc_pin*1e6
let gain_on_us = (gc_on - gc_pin)*1e6
let gain_settle_us = (gc_settled - gc_pin)*1e6
let gain_final_mv = gc_final*1e3
let gain_creep_ppm = (gc_final - gc_early)/gc_final*1e6
print gain_done_us gain_pin_us gain_on_us gain_settle_us gain_final_mv gain_creep_ppm""".splitlines()
GAIN_FIGURES = ["gain_done_us", "gain_pin_us", "gain_on_us", "gain_settle_us", "gain_final_mv", "gain_creep_ppm"]
MAX_CREEP_PPM = 100


def figures(text, names, where):
    """{name: value} of lines 'name = number', each printed exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise Failed(f"{where}: {len(values)} lines '{name} = number', expected one")
        found[name] = number(values[0], where)
    return found


def sensor_sweep(corner, conditions):
    """Worst margin of the 16 loop cases at each sensor capacitance, up to the first step under the minimum."""
    steps = []
    for cap in SENSOR_STEPS:
        spec = simulate("loop", corner, OUT / f"loop-{corner}-{cap}", 1, at=[("vdd", conditions[0]), ("temp", conditions[1])],
                        env={"TIA_SENSOR_CAP": cap})
        folder = only_folder(spec, f"loop at {corner}")
        if f"csens={cap}" not in read_text(folder / "case-0-0.sp"):
            raise Failed(f"{folder / 'case-0-0.sp'} does not set csens={cap}, so TIA_SENSOR_CAP did not reach the bench")
        cases = loop_cases(folder / "command.log")
        (index, end), (margin, reason) = worst_case(cases)
        steps.append({"cap": cap, "margin": margin, "range": index, "end": end, "reason": reason})
        print(f"loop at {corner}, {cap}: worst {margin:.2f} deg on {RANGES[index]}", flush=True)
        if reason or margin < MIN_MARGIN_DEG:
            break
    return steps


def with_lines(lines, title, saves, measures, changes=()):
    """A copy of a run deck with a comment under its title, saves before its tran and measures after."""
    lines = list(lines)
    for pattern, what, replacement in changes:
        lines[one_line(lines, pattern, what)] = replacement
    tran = one_line(lines, r"^tran\s", "tran")
    return [lines[0], title] + lines[1:tran] + saves + [lines[tran]] + measures + lines[tran + 1:]


def vref_load(folder):
    lines = with_lines(deck_lines(folder), "* A copy of the cal bench's run deck, with lines added that measure "
                       "the VREF pin and VDDA from reset release to CAL_DONE", VREF_SAVES, VREF_MEASURES)
    text = run_copy(folder, "vref", lines, folder.parents[2] / "spice")
    return figures(text, VREF_FIGURES, folder / "vref.log")


def gain_settling(folder):
    changes = [(r"^vgc\s", "GAIN_CAL source", GAIN_SOURCE), (r"^tran\s", "tran", GAIN_TRAN)]
    lines = with_lines(deck_lines(folder), "* A copy of the cal bench's run deck, GAIN_CAL held low through "
                       "calibration and raised at 100 us, the run taken to 260 us, and lines added that "
                       "measure the settling", GAIN_SAVES, GAIN_MEASURES, changes)
    text = run_copy(folder, "gainsettle", lines, folder.parents[2] / "spice")
    found = figures(text, GAIN_FIGURES, folder / "gainsettle.log")
    if found["gain_done_us"] >= found["gain_pin_us"]:
        raise Failed(f"{folder / 'gainsettle.log'}: CAL_DONE rose at {found['gain_done_us']:.1f} us, "
                     f"after GAIN_CAL at {found['gain_pin_us']:.1f} us")
    if found["gain_final_mv"] < 500:
        raise Failed(f"{folder / 'gainsettle.log'}: VREF - VOUT ends at {found['gain_final_mv']:.1f} mV, so the source never turned on")
    if abs(found["gain_creep_ppm"]) > MAX_CREEP_PPM:
        raise Failed(f"{folder / 'gainsettle.log'}: VREF - VOUT moves {found['gain_creep_ppm']:.0f} ppm "
                     "between the last two 20 us windows, so it has not settled by 260 us")
    return found


def figure(value):
    return f"{value:.4g}"


def farads(cap):
    """500p as 500 pF."""
    return f"{cap[:-1]} {cap[-1]}F"


def largest_held(sweeps):
    """Index in SENSOR_STEPS of the largest step that held at every corner (-1 for none), and the
    corners that fail the step after it."""
    held = {}
    for corner in CORNERS:
        passed = [step["cap"] for step in sweeps[corner] if not step["reason"] and step["margin"] >= MIN_MARGIN_DEG]
        held[corner] = SENSOR_STEPS.index(passed[-1]) if passed else -1
    lowest = min(held.values())
    return lowest, " and ".join(corner for corner in CORNERS if held[corner] == lowest)


def report(revision, conditions, sweeps, loads, gain):
    lines = [
        "# Characterisation",
        "",
        f"Generated by scripts/characterise.py (`make characterise`) from a run of the benches on commit {revision}. "
        "Do not edit by hand.",
        "",
        "These are datasheet figures that no sign-off row holds. Every one comes from `signoff sim` runs of the "
        "macro's benches on signoff/tia.toml, or from copies of their run decks with lines added, with the core "
        "(opamp, trimdac and calsw) and the feedback array simulated from their extracted layouts "
        "(build/gds/core.gds, build/gds/fbarray.gds) and bias, rangesel, gatedrive, lsup, lsdown and gaincal on "
        "their schematics. No mismatch samples were run. "
        "The corners are those of the sign-off:",
        "",
        "| Corner | Process | VDDA (V) | Temperature (C) |",
        "|---|---|---|---|",
    ]
    for corner, process in zip(CORNERS, ("tt", "ss, resistors and capacitors wcs", "ff, resistors and capacitors bcs")):
        lines.append(f"| {corner} | {process} | {conditions[corner][0]} | {conditions[corner][1]} |")

    lines += ["", "## Sensor capacitance", "",
              "The loop bench ran with the sensor capacitance of benches/pins.inc replaced by each value below "
              "(TIA_SENSOR_CAP), at every corner, and stopped at a corner on the first value where a case fell "
              f"under {MIN_MARGIN_DEG} degrees. Each cell is the worst closed-loop phase margin of the 16 cases "
              "(eight ranges at zero and full-scale current), with the range and end where it falls "
              "(extracted core).", "",
              "| Sensor capacitance | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for cap in SENSOR_STEPS:
        cells = []
        for corner in CORNERS:
            step = next((step for step in sweeps[corner] if step["cap"] == cap), None)
            if step is None:
                cells.append("not run")
                continue
            end = "zero" if step["end"] == 0 else "full scale"
            text = f"{step['margin']:.1f} deg ({RANGES[step['range']]}, {end})"
            cells.append(text + (f", no margin: {step['reason']}" if step["reason"] else ""))
        lines.append(f"| {farads(cap)} | " + " | ".join(cells) + " |")
    lowest, failing = largest_held(sweeps)
    lines.append("")
    if lowest < 0:
        lines.append(f"At {failing} a case is under {MIN_MARGIN_DEG} degrees already at "
                     f"{farads(SENSOR_STEPS[0])}, so no step of the sweep holds at every corner (extracted core).")
    elif lowest == len(SENSOR_STEPS) - 1:
        lines.append(f"Every range keeps {MIN_MARGIN_DEG} degrees at every corner up to the last step, "
                     f"{farads(SENSOR_STEPS[-1])}, so the limit lies above it (extracted core, tt, slow and fast).")
    else:
        lines.append(f"Every range keeps {MIN_MARGIN_DEG} degrees at every corner up to {farads(SENSOR_STEPS[lowest])}, "
                     f"the largest step that held at tt, slow and fast (extracted core). The next step, "
                     f"{farads(SENSOR_STEPS[lowest + 1])}, fails at {failing}.")

    lines += ["", "## Calibration load on VREF and VDDA", "",
              "A copy of the cal bench's run deck at each corner integrates the current into the VREF pin from the "
              "reset release to the rise of CAL_DONE. The bench drives VREF from VDDA/2 through 1 kOhm, so the "
              "current in that resistor is the pin current, positive into the macro. The VDDA current is averaged "
              "over the same window. It includes the 5 uA of the IBIAS reference, which the bench draws from VDDA "
              "as the cal bench's supply-current row does (extracted core).", "",
              "| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    names = [("cal_window_us", "Reset release to CAL_DONE (us)"),
             ("vref_charge_pc", "Net charge into VREF (pC)"),
             ("vref_moved_pc", "Charge moved through VREF either way (pC)"),
             ("vref_peak_ua", "Peak VREF pin current (uA)"),
             ("supply_cal_ua", "Average VDDA current during calibration (uA)")]
    for name, label in names:
        lines.append(f"| {label} | " + " | ".join(figure(loads[corner][name]) for corner in CORNERS) + " |")

    error_pct = (gain["gain_final_mv"] / 1000 - 1) * 100
    lines += ["", "## Gain-calibration source settling", "",
              f"A copy of the cal bench's run deck at tt holds GAIN_CAL low through calibration and raises it at "
              f"{gain['gain_pin_us']:.1f} us, after CAL_DONE at {gain['gain_done_us']:.1f} us, on 1 MOhm with zero "
              "sensor current. The settling time runs from the GAIN_CAL rise at the pin until VREF - VOUT stays "
              "within 0.1 % of its final value, the average from 240 to 260 us. It includes the "
              "logic's synchroniser, which turns the source on some clock periods after the pin (extracted core, tt).", "",
              "| Figure | tt |", "|---|---|",
              f"| GAIN_CAL rise to the source's enable (us) | {figure(gain['gain_on_us'])} |",
              f"| GAIN_CAL rise to VREF - VOUT within 0.1 % (us) | {figure(gain['gain_settle_us'])} |",
              f"| Final VREF - VOUT (mV) | {figure(gain['gain_final_mv'])} |",
              f"| Final VREF - VOUT against 1 V (%) | {figure(error_pct)} |",
              f"| Change of VREF - VOUT between the last two 20 us windows (ppm) | {figure(gain['gain_creep_ppm'])} |"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at once")
    args = parser.parse_args()

    try:
        conditions = corner_conditions()
        revision = commit()
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / "revision.txt").unlink(missing_ok=True)

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            def calibration(corner):
                folder = simulate("cal", corner, OUT / f"cal-{corner}", 1) / corner
                follow = {"load": pool.submit(vref_load, folder)}
                if corner == "tt":
                    follow["gain"] = pool.submit(gain_settling, folder)
                return follow

            cals = {corner: pool.submit(calibration, corner) for corner in CORNERS}
            sweeps = {corner: pool.submit(sensor_sweep, corner, conditions[corner]) for corner in CORNERS}
            follows = gather(pool, cals)
            loads = gather(pool, {corner: follow["load"] for corner, follow in follows.items()})
            gain = gather(pool, {"tt": follows["tt"]["gain"]})["tt"]
            sweeps = gather(pool, sweeps)
    except Failed as error:
        sys.exit(f"characterise: {error}")

    REPORT.write_text(report(revision, conditions, sweeps, loads, gain))
    print(f"wrote {REPORT.relative_to(ROOT)}")
    (OUT / "revision.txt").write_text(revision + "\n")
    print(f"commit: {revision}")


if __name__ == "__main__":
    main()
