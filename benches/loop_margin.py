#!/usr/bin/env python3
"""Phase margins of the TIA loop from the loop gains and operating points that benches/loop.py writes.

Each case (range, end) has a line in operating.txt and a loop gain in loop-RANGE-END.txt
(frequency, real, imaginary). A case whose operating point is not the closed loop's, or whose
loop has no unity crossing, prints a failing margin with its reason. Missing or garbled data
also prints a failing margin and makes the script exit 1.

The both-gates cases (range 1 on, the 10 kOhm gate at Ron of RATIO times R0) have their lines in
both.txt and their loop gains in loop-both-RATIO-END.txt, and are judged the same way, and also
fail when Ron at the case's point is more than 10 % from its ratio. Their worst margin is
pm_both_deg, printed once.
"""

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

MAX_OFFSET_MV = 5.0
MIN_DC_GAIN_DB = 60.0
FAILED_MARGIN_DEG = 0.0
OPERATING_HEADER = ["range", "end", "current_a", "iin_offset_mv", "out_v"]
BOTH_HEADER = ["ratio", "end", "current_a", "gate_v", "iin_offset_mv", "out_v", "gate_drop_v", "gate_ids_a",
               "gate_gds_s", "r0_ohm"]
RATIO_TOLERANCE = 0.1


class BadData(Exception):
    pass


class NoMargin(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BadData(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BadData(f"{where}: '{text}' is not finite")
    return value


def read_loop_gain(path):
    """(frequency, complex gain) rows, frequencies positive and rising."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BadData(f"{path}: {error.strerror}") from None
    points = []
    for count, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise BadData(f"{path}:{count}: expected frequency, real, imaginary")
        frequency, real, imaginary = (number(field, f"{path}:{count}") for field in fields)
        if frequency <= 0 or (points and frequency <= points[-1][0]):
            raise BadData(f"{path}:{count}: frequency {frequency:g} does not rise")
        points.append((frequency, complex(real, imaginary)))
    if len(points) < 2:
        raise BadData(f"{path}: fewer than two frequencies")
    if any(gain == 0 for _, gain in points):
        raise BadData(f"{path}: a zero loop gain has no phase")
    return points


def read_operating(path):
    """{(range, end): (current, IIN - VREF in mV, OUT in V)} from operating.txt."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BadData(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != OPERATING_HEADER:
        raise BadData(f"{path}: header is not '{' '.join(OPERATING_HEADER)}'")
    cases = {}
    for count, fields in enumerate(lines[1:], 2):
        if len(fields) != len(OPERATING_HEADER):
            raise BadData(f"{path}:{count}: expected {len(OPERATING_HEADER)} fields")
        values = [number(field, f"{path}:{count}") for field in fields]
        key = (round(values[0]), round(values[1]))
        if key in cases:
            raise BadData(f"{path}:{count}: range {key[0]} end {key[1]} appears twice")
        cases[key] = tuple(values[2:])
    return cases


def read_both(path):
    """{(ratio, end): {column: value}} from both.txt."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BadData(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != BOTH_HEADER:
        raise BadData(f"{path}: header is not '{' '.join(BOTH_HEADER)}'")
    cases = {}
    for count, fields in enumerate(lines[1:], 2):
        if len(fields) != len(BOTH_HEADER):
            raise BadData(f"{path}:{count}: expected {len(BOTH_HEADER)} fields")
        values = dict(zip(BOTH_HEADER, (number(field, f"{path}:{count}") for field in fields)))
        key = (values["ratio"], round(values["end"]))
        if key in cases:
            raise BadData(f"{path}:{count}: ratio {key[0]:g} end {key[1]} appears twice")
        cases[key] = values
    return cases


def on_resistance(end, drop_v, ids_a, gds_s):
    """Ron of the incoming gate: its drop over its drain current at full scale, and at zero
    current, where both vanish, their limit 1/gds. A gate carrying nothing is open."""
    if end:
        return drop_v / ids_a if ids_a > 0 else math.inf
    return 1 / gds_s if gds_s > 0 else math.inf


def phase_deg(gain):
    """Principal phase in (-180, 180]."""
    phase = math.degrees(cmath.phase(gain))
    return phase + 360 if phase <= -180 else phase


def margin(points):
    """Worst phase margin over the unity crossings, with its frequency and the DC gain.

    The phase starts from its principal value at the lowest frequency and is followed from
    point to point, so a loop that has lost more than 180 degrees at its crossing shows a
    negative margin instead of wrapping round to a large one.
    """
    dc_gain_db = 20 * math.log10(abs(points[0][1]))
    phases = [phase_deg(points[0][1])]
    for (_, before), (_, after) in zip(points, points[1:]):
        phases.append(phases[-1] + phase_deg(after / before))

    crossings = []
    for n in range(1, len(points)):
        (f0, g0), (f1, g1) = points[n - 1], points[n]
        l0, l1 = math.log10(abs(g0)), math.log10(abs(g1))
        if (l0 >= 0) == (l1 >= 0):
            continue
        share = l0 / (l0 - l1)
        frequency = f0 * (f1 / f0) ** share
        phase = phases[n - 1] + share * (phases[n] - phases[n - 1])
        crossings.append((180 + phase, frequency))
    if not crossings:
        side = "above" if dc_gain_db > 0 else "below"
        raise NoMargin(f"loop gain stays {side} unity from {points[0][0]:g} to {points[-1][0]:g} Hz")
    pm_deg, ugf_hz = min(crossings)
    return pm_deg, ugf_hz, dc_gain_db, phases[0]


def judge(operating, points):
    """Margin figures of one case, or NoMargin with the reason it is not the loop's."""
    _, offset_mv, _ = operating
    if abs(offset_mv) > MAX_OFFSET_MV:
        raise NoMargin(f"IIN {offset_mv:.3g} mV from VREF, not the closed loop's operating point")
    dc_gain_db = 20 * math.log10(abs(points[0][1]))
    if dc_gain_db < MIN_DC_GAIN_DB:
        raise NoMargin(f"DC loop gain {dc_gain_db:.3g} dB, under {MIN_DC_GAIN_DB:g} dB")
    dc_phase = phase_deg(points[0][1])
    if abs(dc_phase) >= 90:
        raise NoMargin(f"DC loop gain at {dc_phase:.4g} degrees, positive feedback")
    return margin(points)


def judge_both(case, points):
    """Margin figures of one both-gates case and its Ron over R0."""
    if not case["r0_ohm"] > 0:
        raise NoMargin(f"R0 of {case['r0_ohm']:.4g} Ohm")
    ratio = on_resistance(case["end"], case["gate_drop_v"], case["gate_ids_a"], case["gate_gds_s"]) / case["r0_ohm"]
    if abs(ratio / case["ratio"] - 1) > RATIO_TOLERANCE:
        raise NoMargin(f"Ron {ratio:.3g} R0 at the case's point, not {case['ratio']:g} R0")
    operating = (case["current_a"], case["iin_offset_mv"], case["out_v"])
    return ratio, judge(operating, points)


def report(folder, cases):
    """Prints the figures of every case; returns False when data is missing or garbled."""
    folder = Path(folder)
    try:
        operating = read_operating(folder / "operating.txt")
    except BadData as error:
        print(f"loop: {error}")
        print(f"pm_deg = {FAILED_MARGIN_DEG:g}")
        return False
    complete = len(operating) == cases
    if not complete:
        print(f"loop: operating.txt holds {len(operating)} cases, expected {cases}")
    for (range_index, end), values in sorted(operating.items()):
        current_ua = values[0] * 1e6
        print(f"loop: range {range_index} at {current_ua:.4g} uA, IIN {values[1]:+.3f} mV from VREF, OUT {values[2]:.4f} V")
        try:
            points = read_loop_gain(folder / f"loop-{range_index}-{end}.txt")
            pm_deg, ugf_hz, dc_gain_db, _ = judge(values, points)
        except BadData as error:
            print(f"loop: {error}")
            print(f"pm_deg = {FAILED_MARGIN_DEG:g}")
            complete = False
            continue
        except NoMargin as error:
            print(f"loop: {error}")
            print(f"pm_deg = {FAILED_MARGIN_DEG:g}")
            continue
        print(f"pm_deg = {pm_deg:.2f}")
        print(f"ugf_hz = {ugf_hz:.4g}")
        print(f"dc_gain_db = {dc_gain_db:.2f}")
    if not complete:
        print(f"pm_deg = {FAILED_MARGIN_DEG:g}")
    return complete


def report_both(folder, cases):
    """Prints each both-gates case and pm_both_deg, the worst; returns False when data is missing
    or garbled."""
    folder = Path(folder)
    try:
        both = read_both(folder / "both.txt")
    except BadData as error:
        print(f"both gates: {error}")
        print(f"pm_both_deg = {FAILED_MARGIN_DEG:g}")
        return False
    complete = len(both) == cases
    if not complete:
        print(f"both gates: both.txt holds {len(both)} cases, expected {cases}")
    worst = math.inf
    for (ratio, end), case in sorted(both.items()):
        where = (f"both gates: Ron {ratio:g} R0 at {case['current_a'] * 1e6:.4g} uA, "
                 f"gate {case['gate_v']:.3f} V, IIN {case['iin_offset_mv']:+.3f} mV from VREF, "
                 f"OUT {case['out_v']:.4f} V")
        try:
            points = read_loop_gain(folder / f"loop-both-{ratio:g}-{end}.txt")
            actual, (pm_deg, ugf_hz, dc_gain_db, _) = judge_both(case, points)
        except BadData as error:
            print(f"{where}: {error}")
            complete = False
            continue
        except NoMargin as error:
            print(f"{where}: {error}")
            worst = FAILED_MARGIN_DEG
            continue
        print(f"{where}: R0 {case['r0_ohm'] / 1e3:.4g} kOhm, Ron {actual:.3f} R0, margin {pm_deg:.2f} deg "
              f"at {ugf_hz / 1e3:.4g} kHz, DC gain {dc_gain_db:.2f} dB")
        worst = min(worst, pm_deg)
    if not complete or not both:
        worst = FAILED_MARGIN_DEG
    print(f"pm_both_deg = {worst:.2f}")
    return complete


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cases", type=int, default=16, help="cases the deck must have written")
    parser.add_argument("--both-cases", type=int, default=4, help="both-gates cases the decks must have written")
    arguments = parser.parse_args()
    if not arguments.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    ranges = report(arguments.folder, arguments.cases)
    both = report_both(arguments.folder, arguments.both_cases) if arguments.both_cases else True
    return 0 if ranges and both else 1


if __name__ == "__main__":
    sys.exit(main())
