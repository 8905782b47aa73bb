#!/usr/bin/env python3
"""Loop bench: closed-loop phase margin on every range, at zero and at full-scale sensor current.

An op from zero at full scale lands on a point with the op-amp out of its loop, or on none
(doc/failures/loop-false-operating-point.md), so each case takes the loop's own point:
  1. path.sp: on each range, a DC sweep of the sensor current from zero to full scale, its first
     point an op from a guess (IIN, OUT on VREF and the control nodes at their logic levels,
     benches/guess.inc), each later step starting from the last. Both ends' node voltages go to
     nodes-RANGE-END.inc as node sets.
  2. case-RANGE-END.sp: the same circuit with every node set to those voltages (.nodeset), its op
     written to operating.txt, and the loop gain of the Tian probe to loop-RANGE-END.txt.
benches/loop_margin.py then judges each case: an operating point with IIN off VREF or little DC
loop gain prints a failing margin, as does any missing or garbled file.

A change from 50 to 10 kOhm ramps the incoming force gate slowly, so for about a microsecond the
50 kOhm gate is fully on and the 10 kOhm gate partly on. Four more cases take that state on range 1,
at zero and at its full scale, with the 10 kOhm gate node held by a source (vgate on xtia.g0):
  3. gate-END.sp: from the path's point, a DC sweep of vgate from 0 to VDDA, written to gate-END.raw.
     Ron is the gate's drain-source drop over its drain current at full scale and 1/gds at zero,
     where both vanish; R0 is the 10 kOhm string of a second array with 0.1 V across it.
  4. both-RATIO-END.sp: the gate voltage at which Ron is 1 and 2 times R0, by interpolation in
     log(Ron) between sweep points, node sets interpolated the same way, then the case as in 2.
Their worst margin is printed as pm_both_deg, apart from pm_deg. In these cases the source holds
the gate through a 1 MH inductor, so at the loop's frequencies the gate hangs on its own
capacitances as it does behind its 30 nA drive. Held at AC ground instead it gave 18.7 degrees at
fast and 20 uA, against 30.4 with the drive's impedance (doc/failures/loop-both-gates-margin.md).

Full scale is 1 V over the range's nominal resistance. Run by signoff as a command bench, with
$SIGNOFF_HEADER (models, corner, vdd and vddd), $SIGNOFF_NETLIST (the cells, the core extracted)
and $SIGNOFF_DIR (the run folder) set. With TIA_SENSOR_CAP set (such as 500p), that value replaces
the 100 pF sensor capacitance of pins.inc, as in the sweep of scripts/characterise.py.
"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loop_margin  # noqa: E402
from run_model import run_deck, top_netlist  # noqa: E402

NOMINAL_OHM = [10e3, 50e3, 100e3, 200e3, 400e3, 600e3, 800e3, 1e6]
SWEEP_STEPS = 20

# both gates on: range 1 selected, the 10 kOhm force gate held at a swept voltage
BOTH_RANGE = 1
BOTH_RATIOS = (1, 2)
GATE_STEP_V = 0.01
GATE_NODE = "v(xtia.g0)"
GATE_DEVICE = "@n.xtia.xsel.xf0.nsg13_hv_nmos"
ARRAY_DROP_V = 0.1


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("loop: not set: " + ", ".join(missing))
    cap = os.environ.get("TIA_SENSOR_CAP", "").strip()
    if cap and not re.fullmatch(r"\d+(\.\d*)?(e[+-]?\d+)?[fpnu]?", cap, re.IGNORECASE):
        raise SystemExit(f"loop: TIA_SENSOR_CAP '{cap}' is not a capacitance such as 500p")
    return {name: os.environ[name] for name in names} | {"TIA_SENSOR_CAP": cap}


def circuit(env, title, rng, isig, extra):
    """The macro in its fixture: supplies and reference (pins.inc, ramp off), static controls
    (static.inc), the sensor current and the probe (loop.inc), then the given node sets."""
    return (f"{title}\n"
            f".include {env['SIGNOFF_HEADER']}\n"
            f".include {env['SIGNOFF_NETLIST']}\n"
            + top_netlist() +
            f".include {ROOT}/benches/pins.inc\n"
            f".include {ROOT}/benches/static.inc\n"
            f".param code=32 rng={rng} isig={isig:.6e} ramp=0"
            + (f" csens={env['TIA_SENSOR_CAP']}" if env["TIA_SENSOR_CAP"] else "") + "\n"
            f".include {ROOT}/benches/loop.inc\n"
            f"{extra}\n")


def path_deck(env):
    """A DC sweep from zero to full scale on every range, its first point an op from the guess;
    every node at every step goes to path-RANGE.raw."""
    lines = [".control", "set filetype=ascii"]
    for rng, ohm in enumerate(NOMINAL_OHM):
        full = 1.0 / ohm
        lines += [f"alterparam rng = {rng}", "reset",
                  f"dc isens 0 {full:.6e} {full / SWEEP_STEPS:.6e}", f"write path-{rng}.raw",
                  "destroy all"]
    lines += [".endc", ".end"]
    guess = (f".include {ROOT}/benches/guess.inc\n"
             ".nodeset v(iin)={vdd/2} v(outc)={vdd/2} v(outl)={vdd/2} v(vout)={vdd/2}\n" + "\n".join(lines))
    return circuit(env, "* loop bench: the path from zero to full scale on every range", 0, 0.0, guess)


def read_raw(raw):
    """(names, kinds, rows) of an ngspice ASCII raw file, one row of values for each point."""
    try:
        lines = Path(raw).read_text().splitlines()
    except OSError as error:
        raise loop_margin.BadData(f"{raw}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        variables = [line.split() for line in lines[start:start + count]]
        names, kinds = [fields[1] for fields in variables], [fields[2] for fields in variables]
        values = [line.split()[-1] for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise loop_margin.BadData(f"{raw} is not an ASCII raw file") from None
    if points < 2 or len(values) != count * points:
        raise loop_margin.BadData(f"{raw} holds {len(values)} values, not {count} for each of {points} points")
    values = [loop_margin.number(value, str(raw)) for value in values]
    return names, kinds, [values[point * count:(point + 1) * count] for point in range(points)]


def node_names(names, kinds):
    """Circuit nodes, less those inside a device (names with '#'), as ngspice's wrnodev leaves them."""
    return [name for name, kind in zip(names, kinds) if kind == "voltage" and "#" not in name]


def write_nodeset(path, names, values):
    Path(path).write_text("".join(f".nodeset {name} = {value:.15e}\n" for name, value in zip(names, values)))


def write_ends(raw, zero, full):
    """Node sets on every node at a sweep's first and last points; returns the nodes."""
    try:
        names, kinds, rows = read_raw(raw)
    except loop_margin.BadData as error:
        raise SystemExit(f"loop: {error}") from None
    nodes = node_names(names, kinds)
    for path, row in ((zero, rows[0]), (full, rows[-1])):
        values = dict(zip(names, row))
        write_nodeset(path, nodes, [values[name] for name in nodes])
    return nodes


def both_fixture(gate_v, held_at_dc_only=False):
    """The 10 kOhm gate's source and the second array, whose 10 kOhm string gives R0. In the loop
    cases the source holds the gate's DC level through a large inductor, so that at the loop's
    frequencies the gate sees its own drive, a 30 nA current source, and moves with OUT and its
    resistor end through its own capacitances as it does during a change."""
    gate = (f"vgate gate_hold 0 dc {gate_v:.6f}\nlgate gate_hold xtia.g0 1meg\n" if held_at_dc_only
            else f"vgate xtia.g0 0 dc {gate_v:.6f}\n")
    return (gate +
            "vrx iinx 0 dc {vdd/2}\n"
            "xfbx iinx rx0 iinx iinx iinx iinx iinx iinx iinx 0 fbarray\n"
            f"vrx0 rx0 0 dc {{vdd/2-{ARRAY_DROP_V:g}}}\n")


def gate_deck(env, end, nodes):
    """Range 1 at the path's end, the 10 kOhm gate swept from off to VDDA; the path's nodes, the
    gate's current and conductance, and R0's current go to gate-END.raw."""
    current = end / NOMINAL_OHM[BOTH_RANGE]
    saves = " ".join(nodes + [f"{GATE_DEVICE}[ids]", f"{GATE_DEVICE}[gds]", "i(vrx0)"])
    text = (f".include nodes-{BOTH_RANGE}-{end}.inc\n"
            + both_fixture(0.0) +
            f".dc vgate 0 {{vdd}} {GATE_STEP_V:g}\n"
            ".control\n"
            "set filetype=ascii\n"
            f"save {saves}\n"
            "run\n"
            f"write gate-{end}.raw\n"
            ".endc\n"
            ".end")
    return circuit(env, f"* loop bench: range {BOTH_RANGE}, end {end}, the 10 kOhm gate swept", BOTH_RANGE,
                   current, text)


def column(names, rows, *choices):
    """One vector of a raw file, by the first of its possible names that is there."""
    for name in choices:
        if name in names:
            index = names.index(name)
            return [row[index] for row in rows]
    raise loop_margin.BadData(f"no vector {choices[0]}")


def gate_sweep(raw, end):
    """(gate voltages, Ron over R0, node names, node rows) of a gate sweep, the gate voltage rising."""
    names, kinds, rows = read_raw(raw)
    try:
        gate = column(names, rows, GATE_NODE)
        drop = [high - low for high, low in zip(column(names, rows, "v(xtia.re0)"), column(names, rows, "v(outl)"))]
        ids = column(names, rows, f"i({GATE_DEVICE}[ids])", f"{GATE_DEVICE}[ids]")
        gds = column(names, rows, f"{GATE_DEVICE}[gds]", f"i({GATE_DEVICE}[gds])")
        array = column(names, rows, "i(vrx0)")
    except loop_margin.BadData as error:
        raise loop_margin.BadData(f"{raw}: {error}") from None
    if any(after <= before for before, after in zip(gate, gate[1:])):
        raise loop_margin.BadData(f"{raw}: the gate voltage does not rise")
    ratios = [loop_margin.on_resistance(end, *point) / (ARRAY_DROP_V / current) if current > 0 else math.nan
              for *point, current in zip(drop, ids, gds, array)]
    # the first vector is the sweep's own scale, v(v-sweep), no node
    nodes = [name for name in node_names(names[1:], kinds[1:]) if name != GATE_NODE]
    indices = [names.index(name) for name in nodes]
    return gate, ratios, nodes, [[row[index] for index in indices] for row in rows]


def crossing(gate, ratios, target):
    """(gate voltage, index of the point after, share of the step) where Ron over R0 first comes
    down to the target, by interpolation in log(Ron) between the two sweep points either side."""
    for n in range(1, len(gate)):
        before, after = ratios[n - 1], ratios[n]
        if not before > target:
            raise loop_margin.BadData(f"Ron {before:.3g} R0 with the gate at {gate[n - 1]:.3f} V, "
                                      f"not above {target:g} R0")
        if after <= target:
            if not after > 0:
                raise loop_margin.BadData(f"Ron {after:.3g} R0 with the gate at {gate[n]:.3f} V")
            share = 1.0 if math.isinf(before) else math.log(before / target) / math.log(before / after)
            return gate[n - 1] + share * (gate[n] - gate[n - 1]), n, share
    raise loop_margin.BadData(f"Ron stays above {target:g} R0 up to {gate[-1]:.3f} V on the gate")


def probe_control(record, loop_file):
    """An op, whose figures the record lines write, then the loop gain of the Tian probe."""
    return f"""
.control
op
let offset_mv = (v(iin) - v(vref))*1000
let out_v = v(outl)
{record}
ac dec 20 1 100meg
set first = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 100meg
set second = $curplot
let vx1 = {{$first}}.v(outc)
let ix1 = {{$first}}.i(vprobe)
let vx2 = {{$second}}.v(outc)
let ix2 = {{$second}}.i(vprobe)
let denom = 2*(ix1*vx2 - vx1*ix2) + vx1 + ix2
let loopgain = -1/(1 - 1/denom)
set wr_singlescale
wrdata {loop_file} loopgain
.endc
.end"""


def case_deck(env, rng, end):
    current = end / NOMINAL_OHM[rng]
    record = f'echo "{rng} {end} {current:.6e} $&offset_mv $&out_v" >> operating.txt'
    return circuit(env, f"* loop bench: range {rng}, end {end}, from the path's node voltages", rng, current,
                   f".include nodes-{rng}-{end}.inc" + probe_control(record, f"loop-{rng}-{end}.txt"))


def both_deck(env, ratio, end, gate_v):
    current = end / NOMINAL_OHM[BOTH_RANGE]
    record = (f"let gate_drop_v = v(xtia.re0) - v(outl)\n"
              f"let gate_ids_a = {GATE_DEVICE}[ids]\n"
              f"let gate_gds_s = {GATE_DEVICE}[gds]\n"
              f"let r0_ohm = {ARRAY_DROP_V:g}/i(vrx0)\n"
              f'echo "{ratio:g} {end} {current:.6e} {gate_v:.6f} $&offset_mv $&out_v $&gate_drop_v '
              '$&gate_ids_a $&gate_gds_s $&r0_ohm" >> both.txt')
    return circuit(env, f"* loop bench: range {BOTH_RANGE} and the 10 kOhm gate at Ron {ratio:g} R0, end {end}",
                   BOTH_RANGE, current, f".include nodes-both-{ratio:g}-{end}.inc\n" + both_fixture(gate_v, True)
                   + probe_control(record, f"loop-both-{ratio:g}-{end}.txt"))


def run_both(env, folder, path_nodes):
    """The gate sweeps and the both-gates cases. A sweep that cannot be read, or in which Ron never
    comes down to a ratio, leaves its cases out, so the judge fails them as missing."""
    (folder / "both.txt").write_text(" ".join(loop_margin.BOTH_HEADER) + "\n")
    for end in (0, 1):
        run_deck(folder, f"gate-{end}", gate_deck(env, end, path_nodes), "loop")
        try:
            gate, ratios, nodes, rows = gate_sweep(folder / f"gate-{end}.raw", end)
        except loop_margin.BadData as error:
            print(f"both gates: {error}")
            continue
        for ratio in BOTH_RATIOS:
            try:
                gate_v, n, share = crossing(gate, ratios, ratio)
            except loop_margin.BadData as error:
                print(f"both gates: gate-{end}.raw: {error}")
                continue
            values = [low + share * (high - low) for low, high in zip(rows[n - 1], rows[n])]
            write_nodeset(folder / f"nodes-both-{ratio:g}-{end}.inc", nodes, values)
            run_deck(folder, f"both-{ratio:g}-{end}", both_deck(env, ratio, end, gate_v), "loop")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    for old in [*folder.glob("nodes-*.inc"), *folder.glob("path-*.raw"), *folder.glob("gate-*.raw"),
                *folder.glob("loop-*.txt"), folder / "operating.txt", folder / "both.txt"]:
        old.unlink(missing_ok=True)
    run_deck(folder, "path", path_deck(env), "loop")
    path_nodes = [write_ends(folder / f"path-{rng}.raw", folder / f"nodes-{rng}-0.inc", folder / f"nodes-{rng}-1.inc")
                  for rng in range(len(NOMINAL_OHM))]
    (folder / "operating.txt").write_text(" ".join(loop_margin.OPERATING_HEADER) + "\n")
    for rng in range(len(NOMINAL_OHM)):
        for end in (0, 1):
            run_deck(folder, f"case-{rng}-{end}", case_deck(env, rng, end), "loop")
    run_both(env, folder, path_nodes[BOTH_RANGE])
    ranges = loop_margin.report(folder, 2 * len(NOMINAL_OHM))
    both = loop_margin.report_both(folder, 2 * len(BOTH_RATIOS))
    return 0 if ranges and both else 1


if __name__ == "__main__":
    sys.exit(main())
