#!/usr/bin/env python3
"""Model bench: block runs at the corner, one transistor read at 0.1 uA on 1 MOhm, then the model.

With the argument array it runs the array block alone and prints the unit spread that the model reads."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import mismatch as mm  # noqa: E402
import tia_model as tm  # noqa: E402
from spice_output import SpiceOutputError, read_figures, read_series  # noqa: E402

ROOT = Path.cwd()
CORE_PINS = ("t5 t4 t3 t2 t1 t0 t5_b t4_b t3_b t2_b t1_b t0_b "
             "calh calh_b iso park tie fol fol_b")
TRIM_PINS = set(CORE_PINS.split()[:14])
LEAKAGE_DROPS = [0.02, 0.1, 0.2, 0.4, 0.7, 1.0, 1.4]
FULL_DROP = 1.0
READ_CURRENT = 0.1e-6
RANGE_NAMES = ["10k", "50k", "100k", "200k", "400k", "600k", "800k", "1m"]
YIELD_SAMPLES = 2000
YIELD_SEED = 1


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("model: not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def preamble(env, title):
    return (f"{title}\n"
            f".include {env['SIGNOFF_HEADER']}\n"
            f".include {env['SIGNOFF_NETLIST']}\n")


FAILURES = re.compile(r"^\s*Error|simulation\(s\) aborted|Timestep too small|op failed"
                      r"|could not be simulated|DC solution failed|no such vector", re.MULTILINE)


def ngspice_failed(output):
    """True when a log shows a failed analysis or a control line that could not run."""
    return FAILURES.search(output) is not None


def run_deck(folder, name, text, bench="model"):
    """Run one deck in batch mode and return its output; any ngspice error stops the bench."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"
    deck.write_text(text)

    # Notes on stderr would split printed lines, so the two streams are kept apart.
    with open(log, "w") as out, open(errors, "w") as err:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SystemExit(f"{bench}: ngspice failed on {deck} (exit {result.returncode})")
    if ngspice_failed(output) or ngspice_failed(errors.read_text(errors="replace")):
        raise SystemExit(f"{bench}: ngspice reported an error in {log} or {errors}")
    return output


def levels(vdd, code, calh, iso, park, tie, fol):
    """Complementary VDDA-level controls of the core, as the shifters give them."""
    bits = [(code >> k) & 1 for k in range(5, -1, -1)]
    trim = [vdd * b for b in bits] + [vdd * (1 - b) for b in bits]

    # the switches on IIN and in- are NMOS only and take no complement
    modes = [calh, 1 - calh, iso, park, tie, fol, 1 - fol]
    return trim + [vdd * b for b in modes]


def control_sources(vdd, code, calh, iso, park, tie, fol):
    lines = []
    for pin, value in zip(CORE_PINS.split(), levels(vdd, code, calh, iso, park, tie, fol)):
        lines.append(f"v{pin} {pin} 0 dc {value:g}")
    return "\n".join(lines) + "\n"


def alter_sources(vdd, code, calh, iso=0, park=1, tie=0, fol=1):
    lines = []
    for pin, value in zip(CORE_PINS.split(), levels(vdd, code, calh, iso, park, tie, fol)):
        if pin in TRIM_PINS:
            lines.append(f"alter v{pin} dc = {value:g}")
    return "\n".join(lines) + "\n"


BIAS = """vdda vdda 0 dc {vdd}
vref vref 0 dc {vdd/2}
ibias vdda ibias dc 5u
xbias vdda 0 ibias vbp vbpc vbn vbnc bias
"""


# trim curve and half-step element

def trim_circuit(env, vdd, title):
    text = preamble(env, title)
    text += BIAS
    text += "xcore vdda 0 iin vref out vbp vbpc " + CORE_PINS + " core\n"
    text += "cload out 0 0.2p\n"
    text += control_sources(vdd, 32, 0, iso=0, park=1, tie=0, fol=1)
    return text


def trim_start_deck(env, vdd):
    """One op at mid-code, whose node voltages start every op of the trim deck."""
    text = trim_circuit(env, vdd, "Follower at mid-code, the starting point of the trim curve")
    return text + ".control\nop\nwrnodev trim-start.txt\n.endc\n.end\n"


def node_sets(path):
    """wrnodev's .ic lines as node sets on every node."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith(".ic v(")]
    if not lines:
        raise SystemExit(f"model: {path} holds no node voltages")
    return "".join(".nodeset" + line[3:] + "\n" for line in lines)


def trim_deck(env, vdd, start=""):
    """Every code from the mid-code point (start: node sets), so that each op converges in a few
    Newton steps; from nothing, each needs dynamic gmin stepping and a hundred times the steps."""
    text = trim_circuit(env, vdd, "Follower offset of the core at every trim code, half-step element off and on")
    text += start
    text += ".control\n"
    for calh in (0, 1):
        for code in range(tm.CODES):
            text += alter_sources(vdd, code, calh)
            text += "op\n"
            text += f"let vos{'_half' if calh else ''}{code} = v(out) - v(vref)\n"
            text += f"print vos{'_half' if calh else ''}{code}\n"
    text += ".endc\n.end\n"
    return text


# comparator threshold and compare-phase gain

def compare_deck(env, vdd, vddd, codes):
    step = 5e-5
    text = preamble(env, "lsdown threshold, and the op-amp's gain over one compare clock")
    text += BIAS
    text += f"vddd vddd 0 dc {vddd:g}\n"
    text += "vinp inp 0 dc {vdd/2}\n"
    text += "ven en 0 dc {vdd}\nvenb enb 0 dc 0\n"
    text += "xlsd vdda vddd 0 inp vref vbn en enb cmp_a lsdown\n"
    text += "xbcmp cmp cmp_a vddd 0 sg13g2_buf_2\n"
    text += "ccmp cmp 0 5f\n"

    # follower 8 us from the operating point, then one compare clock of 4 us
    text += "xcore vdda 0 iin vref out vbp vbpc " + CORE_PINS + " core\n"
    text += "cload out 0 0.2p\n"
    sources = control_sources(vdd, codes[0], 1, iso=0, park=1, tie=0, fol=1).splitlines()
    for line in sources:
        pin = line.split()[1]
        if pin == "fol":
            line = f"vfol fol 0 pwl(0 {vdd:g} 8u {vdd:g} 8.005u 0)"
        elif pin == "fol_b":
            line = f"vfol_b fol_b 0 pwl(0 0 8u 0 8.005u {vdd:g})"
        elif pin == "tie":
            line = f"vtie tie 0 pwl(0 0 8.01u 0 8.015u {vdd:g})"
        elif pin == "tie_b":
            line = f"vtie_b tie_b 0 pwl(0 {vdd:g} 8.01u {vdd:g} 8.015u 0)"
        text += line + "\n"

    low, high = vdd / 2 - 0.02, vdd / 2 + 0.02
    text += ".control\n"
    text += f"dc vinp {low:.6f} {high:.6f} {step:g}\n"
    text += f"meas dc vtrip when v(cmp)={vddd / 2:g} cross=1\n"
    text += f"let comparator_offset = vtrip - {vdd / 2:.6f}\n"
    text += "print comparator_offset\n"
    for n, code in enumerate(codes):
        if n:
            text += alter_sources(vdd, code, 1)
        text += "tran 10n 12u\n"
        text += "let vdiff = v(out) - v(vref)\n"
        text += f"meas tran start{n} find vdiff at=7.9u\n"
        text += f"meas tran end{n} find vdiff at=12u\n"
        text += f"let follower{n} = start{n}\nlet compared{n} = end{n}\n"
        text += f"print follower{n} compared{n}\n"
    text += ".endc\n.end\n"
    return text


# closed loop: gain on every range, noise on 1 MOhm

def loop_deck(env, vdd):
    text = preamble(env, "Closed loop on every range: input error against output, and noise on 1 MOhm")
    # ngspice runs .noise only with its Sparse solver, not with KLU
    text += ".options sparse\n"
    text += BIAS
    text += "isens 0 iin dc 0 ac 1\n"
    text += "ciin iin 0 100p\n"
    text += "xcore vdda 0 iin vref out vbp vbpc " + CORE_PINS + " core\n"
    text += control_sources(vdd, 32, 0, iso=1, park=0, tie=0, fol=0)
    text += "xfb iin re0 re1 re2 re3 re4 re5 re6 re7 0 fbarray\n"
    force = " ".join(f"f{k}" for k in range(8)) + " " + " ".join(f"f{k}_b" for k in range(8))
    sense = " ".join(f"s{k}" for k in range(8)) + " " + " ".join(f"s{k}_b" for k in range(8))
    text += (f"xsel vdda 0 vref out vout re0 re1 re2 re3 re4 re5 re6 re7 {force} {sense} rangesel\n")
    text += "cvout vout 0 2p\n"
    text += ".nodeset v(iin)={vdd/2} v(out)={vdd/2} v(vout)={vdd/2} " + " ".join(
        f"v(re{k})={{vdd/2}}" for k in range(8)) + "\n"
    for k in range(8):
        for kind in "fs":
            text += f"v{kind}{k} {kind}{k} 0 dc 0\nv{kind}{k}_b {kind}{k}_b 0 dc {vdd:g}\n"
    text += ".control\n"
    for k in range(8):
        on = [f"alter v{kind}{k} dc = {vdd:g}\nalter v{kind}{k}_b dc = 0\n" for kind in "fs"]
        off = [f"alter v{kind}{k} dc = 0\nalter v{kind}{k}_b dc = {vdd:g}\n" for kind in "fs"]
        full = 1 / tm.NOMINAL_OHMS[k]
        text += "".join(on)
        text += f"dc isens 0 {full:.6e} {full:.6e}\n"
        text += "let vin = v(iin) - v(vref)\n"
        text += f"let gain{k} = (v(out)[0] - v(out)[1]) / (vin[1] - vin[0])\n"
        text += f"print gain{k}\n"
        if k < 7:
            text += "".join(off)
    # ngspice has no periodic noise, so this is the loop's noise without the clock
    text += "op\n"
    text += "noise v(vout) isens dec 20 0.1 1k\n"
    text += "let noise_rms = inoise_total\n"
    text += "print noise_rms\n"
    text += ".endc\n.end\n"
    return text


# resistor values and off-gate leakage

def array_deck(env, vdd):
    text = preamble(env, "Each range's resistance, and the leakage of the open range gates")
    text += "vdda vdda 0 dc {vdd}\n"
    text += "viin iin 0 dc {vdd/2}\n"
    text += "xfb iin rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 0 fbarray\n"
    for k in range(8):
        text += f"vr{k} rx{k} low 0\n"
    text += "vlow low 0 dc {vdd/2-0.1}\n"

    # every gate open, resistor ends at VREF, OUT and VOUT swept below it
    text += "vlx lx 0 dc {vdd/2}\n"
    text += "vox ox 0 dc {vdd/2-0.1}\n"
    text += ("xsel vdda 0 lx ox ox lx0 lx1 lx2 lx3 lx4 lx5 lx6 lx7 "
             + "0 " * 8 + "vdda " * 8 + "0 " * 8 + "vdda " * 8 + "rangesel\n")
    for k in range(8):
        text += f"vl{k} lx{k} lx 0\n"
    text += ".control\n"
    text += f"dc vlow {vdd / 2 - tm.REFERENCE_DROP:.6f} {vdd / 2 - FULL_DROP:.6f} {tm.REFERENCE_DROP - FULL_DROP:.6f}\n"
    for k in range(8):
        text += f"let r_ref{k} = {tm.REFERENCE_DROP:g} / i(vr{k})[0]\n"
        text += f"let r_full{k} = {FULL_DROP:g} / i(vr{k})[1]\n"
        text += f"print r_ref{k} r_full{k}\n"
    for n, drop in enumerate(LEAKAGE_DROPS):
        text += f"alter vox dc = {max(vdd / 2 - drop, 0.0):.6f}\n"
        text += "op\n"
        text += ("let leakage" + str(n) + " = "
                 + " + ".join(f"i(vl{k})" for k in range(8)) + "\n")
        text += f"print leakage{n}\n"
    text += ".endc\n.end\n"
    return text


# operating point of the matched devices

OP_QUANTITIES = ("gm", "gmb", "ids")


def probes(instance, devices):
    """ngspice names of each device's gm, gmb and ids inside a subcircuit instance."""
    return {device.path: {q: f"@n.{instance}.{device.path}.n{device.model}[{q}]" for q in OP_QUANTITIES}
            for device in devices}


def match_deck(env, vdd, vddd, matched):
    """One op with the trim at mid-code, lsdown enabled and the gain copy on into VREF."""
    text = preamble(env, "Operating point of the matched devices, trim at mid-code, gain copy on")
    text += "vdda vdda 0 dc {vdd}\nvref vref 0 dc {vdd/2}\n"
    text += "ibias vdda ibias dc 5u\n"
    text += "xgcal vdda 0 ibias feed copy vref gcal gcal_b gaincal\n"
    text += "vcopy copy 0 dc {vdd/2}\n"
    text += "vgcal gcal 0 dc {vdd}\nvgcal_b gcal_b 0 dc 0\n"
    text += "xbias vdda 0 feed vbp vbpc vbn vbnc bias\n"
    text += "xcore vdda 0 iin vref out vbp vbpc " + CORE_PINS + " core\n"
    text += control_sources(vdd, tm.MID_CODE, 0, iso=0, park=1, tie=0, fol=1)
    text += f"vddd vddd 0 dc {vddd:g}\n"
    text += "vinp inp 0 dc {vdd/2}\nven en 0 dc {vdd}\nvenb enb 0 dc 0\n"
    text += "xlsd vdda vddd 0 inp vref vbn en enb cmp_a lsdown\n"

    text += ".control\nop\n"
    names = []
    for instance, devices in match_groups(matched).items():
        for n, (path, quantities) in enumerate(probes(instance, devices).items()):
            for q, probe in quantities.items():
                name = f"{instance}_{n}_{q}"
                text += f"let {name} = {probe}\n"
                names.append(name)
    for side, source in enumerate(matched.opamp.sources):
        text += f"let drop{side} = v(xcore.{matched.degeneration[1]}) - v(xcore.{source})\n"
        names.append(f"drop{side}")
    text += "let copy_current = i(vcopy)\n"
    names.append("copy_current")
    for start in range(0, len(names), 10):
        text += "print " + " ".join(names[start:start + 10]) + "\n"
    text += ".endc\n.end\n"
    return text


def match_groups(matched):
    """Devices probed in each instance of the match deck, each once."""
    core = matched.opamp.pair + matched.opamp.mirror + (matched.units,)
    comparator = matched.comparator.pair + matched.comparator.mirror
    groups = {"xcore": core, "xlsd": comparator, "xgcal": tuple(matched.copy)}
    return {instance: list({d.path: d for group in lists for d in group}.values())
            for instance, lists in groups.items()}


def read_match(output, matched):
    """Operating point of each instance, the degeneration drops and the copy's current."""
    points = {}
    for instance, devices in match_groups(matched).items():
        names = [f"{instance}_{n}_{q}" for n in range(len(devices)) for q in OP_QUANTITIES]
        found = read_figures(output, names)
        values = {q: {d.path: found[f"{instance}_{n}_{q}"] for n, d in enumerate(devices)}
                  for q in OP_QUANTITIES}
        points[instance] = mm.OperatingPoint(**values)
    found = read_figures(output, ["drop0", "drop1", "copy_current"])
    return points, (found["drop0"], found["drop1"]), found["copy_current"]


def kit_mismatch(matched, kit, points, drops, copy_current):
    """Each drawn sigma at this corner, and the copy's ratio to CAL_CURRENT."""
    if copy_current <= 0:
        raise mm.MismatchError(f"the gain copy sinks current ({copy_current:g} A)")
    opamp = mm.input_offset(kit, matched.opamp, points["xcore"], matched.degeneration, drops,
                            matched.units)
    comparator = mm.input_offset(kit, matched.comparator, points["xlsd"])
    mismatch = tm.Mismatch(
        opamp_offset=opamp["total"],
        trim_unit=mm.unit_sigma(kit, matched.units, points["xcore"]),
        comparator_offset=comparator["total"],
        resistor_range=mm.range_sigmas(kit, matched),
        copy=mm.copy_sigma(kit, matched.copy, points["xgcal"]))
    return mismatch, opamp, copy_current / tm.CAL_CURRENT


# transistor read with the logic

def top_netlist():
    """The analog top, less its includes: the cells come from the sign-off netlist."""
    lines = (ROOT / "circuits" / "tia.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def read_deck(env, folder, vddd):
    vvp = ROOT / "build" / "rtl" / "tia_ctrl.vvp"
    if not vvp.exists():
        raise SystemExit(f"model: {vvp} is missing (make rtl)")
    link = folder / "tia_ctrl.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)

    pins = (ROOT / "benches" / "pins.inc").read_text()
    control = (ROOT / "benches" / "ctrl.inc").read_text()
    control = control.replace("$ROOT/build/rtl/tia_ctrl.vvp", "./tia_ctrl.vvp")
    if "./tia_ctrl.vvp" not in control:
        raise SystemExit("model: the logic's d_cosim line was not found")

    text = preamble(env, "Calibration from power-up, then 0.1 uA on 1 MOhm")
    # KLU runs this transient about a fifth faster than Sparse, with the same results
    text += ".options klu\n"
    text += top_netlist() + pins + control
    text += f"""
* reset released at 20 us, RANGE held at 111; CAL_DONE rises at 82 us, and 0.1 uA flows from 90 us
vrst rst_src 0 pwl(0 0 20u 0 20.005u {{vddd}})
vr2 r2_src 0 pwl(0 0 10u {{vddd}})
vr1 r1_src 0 pwl(0 0 10u {{vddd}})
vr0 r0_src 0 pwl(0 0 10u {{vddd}})
vgc gc_src 0 dc 0
isens 0 iin pwl(0 0 90u 0 91u {READ_CURRENT:g})

* 1 MOhm at this corner, 0.1 V across it with its sensor end at VREF
vrx iinx 0 dc {{vdd/2}}
xfbx iinx rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 0 fbarray
vrx7 rx7 0 dc {{vdd/2-0.1}}

.control
save v(iin) v(vref) v(vout) v(cal_done) i(vrx7) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* the cal bench's time-step control (trtol 7 with the bridges in) and 100 ns print step
set xtrtol=7
tran 100n 151u
meas tran current7 find i(vrx7) at=110u
let vdiff = v(iin) - v(vref)
let drops = v(vref) - v(vout)
meas tran vres avg vdiff from=88u to=89u
meas tran drop avg drops from=148u to=150u
let transistor_residual_mv = vres*1000
let transistor_error_pct = (drop/({READ_CURRENT:g}*0.1/current7) - 1)*100
let transistor_code = 0
let weight = 32
foreach bit trim5 trim4 trim3 trim2 trim1 trim0
  meas tran level find v($bit) at=89u
  if level > {vddd / 2:g}
    let transistor_code = transistor_code + weight
  end
  let weight = weight/2
end
print transistor_residual_mv transistor_error_pct transistor_code
.endc
.end
"""
    return text


def array_main():
    """The model's reading of the array alone: the unit value that each range implies."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    output = run_deck(folder, "array", array_deck(env, float(env["SIGNOFF_VDD"])), bench="array")
    try:
        resistance = np.array(read_series(output, "r_ref", 8))
    except SpiceOutputError as error:
        raise SystemExit(f"array: {error}") from None
    print(f"resistor_spread_pct = {100 * tm.resistor_spread(resistance):.6g}")
    for name, value in zip(RANGE_NAMES, resistance):
        print(f"resistance_{name}_ohm = {value:.6g}")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    vddd = float(env["SIGNOFF_VDDD"])
    started = time.time()

    # kit mismatch on the drawn devices
    try:
        kit = mm.read_kit(mm.models_folder(Path(env["SIGNOFF_HEADER"]).read_text()))
        matched = mm.find_matched(mm.read_cells(Path(env["SIGNOFF_NETLIST"]).read_text()))
        output = run_deck(folder, "match", match_deck(env, vdd, vddd, matched))
        mismatch, opamp_terms, copy_ratio = kit_mismatch(matched, kit, *read_match(output, matched))
    except (mm.MismatchError, SpiceOutputError) as error:
        raise SystemExit(f"model: {error}") from None
    match_done = time.time()

    run_deck(folder, "trim-start", trim_start_deck(env, vdd))
    output = run_deck(folder, "trim", trim_deck(env, vdd, node_sets(folder / "trim-start.txt")))
    vos = np.array(read_series(output, "vos", tm.CODES))
    vos_half = np.array(read_series(output, "vos_half", tm.CODES))
    half_step = float(np.mean(vos_half - vos))

    # The compare gain is taken across the zero crossing of the search's own curve.
    above = np.nonzero(vos + half_step > 0)[0]
    if above.size == 0 or above[-1] == tm.CODES - 1:
        raise SystemExit("model: the trim curve does not cross zero")
    crossing = int(above[-1])
    output = run_deck(folder, "compare", compare_deck(env, vdd, vddd, [crossing, crossing + 1]))
    found = read_figures(output, ["comparator_offset", "follower0", "compared0",
                                  "follower1", "compared1"])
    compare_gain = ((found["compared0"] - found["compared1"])
                    / (found["follower0"] - found["follower1"]))
    compare_shift = found["compared0"] / compare_gain - found["follower0"]

    output = run_deck(folder, "loop", loop_deck(env, vdd))
    gain = np.array(read_series(output, "gain", 8))
    noise = read_figures(output, ["noise_rms"])["noise_rms"]

    output = run_deck(folder, "array", array_deck(env, vdd))
    resistance = np.array(read_series(output, "r_ref", 8))
    resistance_full = np.array(read_series(output, "r_full", 8))
    leakage = np.array(read_series(output, "leakage", len(LEAKAGE_DROPS)))
    blocks_done = time.time()

    params = tm.CornerParameters(
        vos_trim=vos, half_step=half_step, comparator_offset=found["comparator_offset"],
        compare_gain=compare_gain, compare_shift=compare_shift, opamp_gain=gain, resistance=resistance,
        resistance_full=resistance_full, full_drop=FULL_DROP,
        leakage_drop=np.array(LEAKAGE_DROPS), leakage_current=leakage, noise_rms=noise,
        copy_ratio=copy_ratio, mismatch=mismatch)

    output = run_deck(folder, "read", read_deck(env, folder, vddd))
    transistor = read_figures(output, ["transistor_residual_mv", "transistor_error_pct",
                                       "transistor_code"])
    read_done = time.time()

    code, residual = tm.calibrate(params)
    model_error = 100 * tm.read_error(params, READ_CURRENT, 7, residual)
    worst, (worst_current, worst_range) = tm.worst_read_error(params, residual)
    fraction, part_errors = tm.yield_estimate(params, samples=YIELD_SAMPLES, seed=YIELD_SEED)
    passed = int(round(fraction * YIELD_SAMPLES))

    host_gain = tm.gain_factor(params, residual)
    cal_worst, (cal_current, cal_range) = tm.worst_read_error(params, residual, gain=host_gain)
    full_scale = tm.full_scale_errors(params, residual, host_gain)
    cal_fraction, cal_errors = tm.yield_estimate(params, samples=YIELD_SAMPLES, seed=YIELD_SEED,
                                                 calibrated=True)
    cal_passed = int(round(cal_fraction * YIELD_SAMPLES))
    model_done = time.time()

    agreement = abs(model_error - transistor["transistor_error_pct"])
    figures = [
        ("agreement_pp", agreement),
        ("yield_pct", 100 * fraction),
        ("yield_low_pct", 100 * tm.yield_lower_bound(passed, YIELD_SAMPLES)),
        ("yield_cal_pct", 100 * cal_fraction),
        ("yield_cal_low_pct", 100 * tm.yield_lower_bound(cal_passed, YIELD_SAMPLES)),
        ("model_error_pct", model_error),
        ("transistor_error_pct", transistor["transistor_error_pct"]),
        ("code", code),
        ("transistor_code", transistor["transistor_code"]),
        ("model_residual_mv", 1e3 * residual),
        ("transistor_residual_mv", transistor["transistor_residual_mv"]),
        ("model_worst_pct", 100 * worst),
        ("part_p99_worst_pct", 100 * np.percentile(part_errors, 99)),
        ("model_worst_ua", 1e6 * worst_current),
        ("model_worst_range", worst_range),
        ("resistor_spread_pct", 100 * tm.resistor_spread(resistance)),
        ("trim_step_mv", 1e3 * tm.trim_step(vos)),
        ("trim_reach_mv", 1e3 * tm.trim_reach(vos)),
        ("midcode_error_steps", tm.midcode_error(vos)),
        ("half_step_mv", 1e3 * half_step),
        ("comparator_offset_mv", 1e3 * found["comparator_offset"]),
        ("compare_gain", compare_gain),
        ("compare_shift_mv", 1e3 * compare_shift),
        ("gain_1m_db", 20 * np.log10(gain[7])),
        ("gain_10k_db", 20 * np.log10(gain[0])),
        ("leakage_read_pa", 1e12 * tm.leakage_into_input(params, READ_CURRENT * resistance[7])),
        ("noise_rms_pa", 1e12 * noise),
        ("offset_sigma_mv", 1e3 * opamp_terms["total"]),
        ("offset_pair_mv", 1e3 * opamp_terms["pair"]),
        ("offset_degeneration_mv", 1e3 * opamp_terms["degeneration"]),
        ("offset_mirror_mv", 1e3 * opamp_terms["mirror"]),
        ("offset_dac_mv", 1e3 * opamp_terms["dac"]),
        ("trim_unit_sigma_pct", 100 * mismatch.trim_unit),
        ("comparator_sigma_mv", 1e3 * mismatch.comparator_offset),
        ("resistor_unit_sigma_pct", 100 * mm.array_unit_sigma(kit, matched)),
        ("ratio_sigma_pct", 100 * tm.ratio_sigma(mismatch.resistor_range)),
        ("copy_sigma_pct", 100 * mismatch.copy),
        ("copy_error_pct", 100 * (copy_ratio - 1)),
        ("gain_factor", host_gain),
        ("cal_worst_pct", 100 * cal_worst),
        ("cal_worst_ua", 1e6 * cal_current),
        ("cal_worst_range", cal_range),
        ("cal_p99_worst_pct", 100 * np.percentile(cal_errors, 99)),
    ] + [(f"cal_error_{RANGE_NAMES[k]}_pct", 100 * full_scale[k]) for k in range(8)] + [
        ("match_seconds", match_done - started),
        ("block_seconds", blocks_done - match_done),
        ("read_seconds", read_done - blocks_done),
        ("model_seconds", model_done - read_done),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if sys.argv[1:] == ["array"]:
        array_main()
    elif sys.argv[1:]:
        raise SystemExit("usage: run_model.py [array]")
    else:
        main()
