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

Full scale is 1 V over the range's nominal resistance. Run by signoff as a command bench, with
$SIGNOFF_HEADER (models, corner, vdd and vddd), $SIGNOFF_NETLIST (the cells, the core extracted)
and $SIGNOFF_DIR (the run folder) set. With TIA_SENSOR_CAP set (such as 500p), that value replaces
the 100 pF sensor capacitance of pins.inc, as in the sweep of scripts/characterise.py.
"""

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


def write_ends(raw, zero, full):
    """Node sets on every node at a sweep's first and last points, from ngspice's ASCII raw file.
    Nodes inside a device (names with '#') are left out, as ngspice's wrnodev leaves them."""
    lines = Path(raw).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1:3] for line in lines[start:start + count]]
        values = [line.split()[-1] for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise SystemExit(f"loop: {raw} is not an ASCII raw file") from None
    if points < 2 or len(values) != count * points:
        raise SystemExit(f"loop: {raw} holds {len(values)} values, not {count} for each of {points} points")
    for path, point in ((zero, 0), (full, points - 1)):
        rows = [f".nodeset {name} = {values[point * count + n]}" for n, (name, kind) in enumerate(names)
                if kind == "voltage" and "#" not in name]
        Path(path).write_text("\n".join(rows) + "\n")


def case_deck(env, rng, end):
    current = end / NOMINAL_OHM[rng]
    control = f"""
.control
op
let offset_mv = (v(iin) - v(vref))*1000
let out_v = v(outl)
echo "{rng} {end} {current:.6e} $&offset_mv $&out_v" >> operating.txt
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
wrdata loop-{rng}-{end}.txt loopgain
.endc
.end"""
    return circuit(env, f"* loop bench: range {rng}, end {end}, from the path's node voltages", rng, current,
                   f".include nodes-{rng}-{end}.inc" + control)


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    for old in [*folder.glob("nodes-*.inc"), *folder.glob("path-*.raw"), *folder.glob("loop-*.txt"),
                folder / "operating.txt"]:
        old.unlink(missing_ok=True)
    run_deck(folder, "path", path_deck(env), "loop")
    for rng in range(len(NOMINAL_OHM)):
        write_ends(folder / f"path-{rng}.raw", folder / f"nodes-{rng}-0.inc", folder / f"nodes-{rng}-1.inc")
    (folder / "operating.txt").write_text(" ".join(loop_margin.OPERATING_HEADER) + "\n")
    for rng in range(len(NOMINAL_OHM)):
        for end in (0, 1):
            run_deck(folder, f"case-{rng}-{end}", case_deck(env, rng, end), "loop")
    return 0 if loop_margin.report(folder, 2 * len(NOMINAL_OHM)) else 1


if __name__ == "__main__":
    sys.exit(main())
