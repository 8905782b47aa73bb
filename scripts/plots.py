#!/usr/bin/env python3
"""Datasheet pictures in doc/ from a fresh run of the read, loop, offset and cal benches."""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import commit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from run_model import ngspice_failed  # noqa: E402

CONFIG = "signoff/tia.toml"
OUT = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CORNERS = ["tt", "slow", "fast"]
RANGES = ["10k", "50k", "100k", "200k", "400k", "600k", "800k", "1M"]
OFFSET_SAMPLES = 30
WAVEFORMS = ["iin", "vref", "vout", "cal_done", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
COLOURS = {"tt": "#1f4e9c", "slow": "#c0392b", "fast": "#16a085"}
SIZE, DPI = (8, 5), 100

ROW = re.compile(r"^row (\S+), (not measured|measured|met|missed)( on the schematic)?:", re.MULTILINE)
READING = re.compile(r"^reading: range (\S+) current_ua (\S+) error_pct (\S+) kick_mv (\S+)$")
LOOP_CASE = re.compile(r"^loop: range (\d+) at (\S+) uA, IIN (\S+) mV from VREF, OUT (\S+) V$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class Failed(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Failed(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise Failed(f"{where}: '{text}' is not finite")
    return value


def spice_number(text, where):
    """A SPICE value such as 20.005u or 1meg."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise Failed(f"{where}: '{text}' is not a SPICE number")
    return number(match[1], where) * SUFFIX.get(match[2], 1.0)


def corner_conditions():
    """{corner: (vdd, temp)} from the configuration and the files it includes."""
    found, path = {}, ROOT / CONFIG
    while path:
        table = tomllib.loads(path.read_text())
        for corner in table.get("corner", []):
            found[corner["name"]] = (corner["vdd"], corner["temp"])
        path = ROOT / table["include"] if "include" in table else None
    if missing := [name for name in CORNERS if name not in found]:
        raise Failed(f"{CONFIG} has no corner {', '.join(missing)}")
    return found


def simulate(bench, corner, out, jobs, samples=0, at=(), env=None):
    """One `signoff sim` of one bench at one corner into its own run folder.

    A run that fails leaves its rows not measured, and that stops the script. A row that was
    measured and missed its limit is only reported, as the picture still shows the design."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
    for name, value in at:
        command += ["--at", f"{name}={value}"]
    log = out.parent / f"{out.name}.log"
    out.parent.mkdir(parents=True, exist_ok=True)
    print(" ".join(command), flush=True)
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                env=os.environ | (env or {}))
    text = log.read_text(errors="replace")
    rows = ROW.findall(text)
    if not rows:
        raise Failed(f"signoff sim {bench} at {corner} judged no row (exit {result.returncode}); see {log}")
    if unmeasured := [name for name, status, _ in rows if status == "not measured"]:
        raise Failed(f"signoff sim {bench} at {corner}: a run failed, {', '.join(unmeasured)} not measured; see {log}")
    if result.returncode != 0:
        missed = [name for name, status, _ in rows if status == "missed"]
        if not missed:
            raise Failed(f"signoff sim {bench} at {corner} failed (exit {result.returncode}); see {log}")
        print(f"note: {bench} at {corner} missed {', '.join(missed)}; see {log}", flush=True)
    return out / "spec" / bench


def only_folder(spec, what):
    """The one run folder that a bench left, for runs whose folder name carries their conditions."""
    folders = [path for path in spec.iterdir() if path.is_dir()] if spec.is_dir() else []
    if len(folders) != 1:
        raise Failed(f"{spec}: expected one run folder of {what}, found {len(folders)}")
    return folders[0]


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise Failed(f"{path}: {error.strerror}") from None


def readings(log):
    """[(range, current in uA, error in %)] from the read bench's log: two on each range."""
    found = []
    for count, line in enumerate(read_text(log).splitlines(), 1):
        if not line.startswith("reading:"):
            continue
        match = READING.match(line.strip())
        if not match:
            raise Failed(f"{log}:{count}: unreadable line '{line.strip()}'")
        where = f"{log}:{count}"
        index = number(match[1], where)
        if index not in range(len(RANGES)):
            raise Failed(f"{where}: no range {match[1]}")
        current, error = number(match[2], where), number(match[3], where)
        if current <= 0:
            raise Failed(f"{where}: sensor current {current} uA")
        found.append((int(index), current, error))
    counts = [sum(entry[0] == index for entry in found) for index in range(len(RANGES))]
    if counts != [2] * len(RANGES):
        raise Failed(f"{log}: expected two readings on each of {len(RANGES)} ranges, found {counts}")
    return found


def loop_cases(log):
    """{(range, end): (margin in degrees, reason)} from the loop bench's output, end 0 at zero
    current and 1 at full scale. A case the judge found no margin for has its reason, and 0."""
    cases, case, reason = {}, None, None
    for count, line in enumerate(read_text(log).splitlines(), 1):
        line, where = line.strip(), f"{log}:{count}"
        if match := LOOP_CASE.match(line):
            if case is not None:
                raise Failed(f"{where}: the case before has no margin")
            case, reason = (int(match[1]), int(number(match[2], where) > 0)), None
        elif line.startswith("loop: "):
            if case is None:
                raise Failed(f"{where}: {line}")
            reason = line[len("loop: "):]
        elif line.startswith("pm_deg"):
            match = re.fullmatch(r"pm_deg = (\S+)", line)
            if not match:
                raise Failed(f"{where}: unreadable line '{line}'")
            if case is None:
                raise Failed(f"{where}: a margin outside any case, so the bench's data was incomplete")
            if case in cases:
                raise Failed(f"{where}: range {case[0]} end {case[1]} appears twice")
            cases[case] = (number(match[1], where), reason)
            case = None
    if case is not None:
        raise Failed(f"{log}: the last case has no margin")
    expected = {(index, end) for index in range(len(RANGES)) for end in (0, 1)}
    if set(cases) != expected:
        raise Failed(f"{log}: {len(cases)} cases, expected zero and full scale on {len(RANGES)} ranges")
    return cases


def worst_case(cases):
    """(range, end), (margin, reason) of the case with the least margin."""
    if not cases:
        raise Failed("no loop cases")
    return min(cases.items(), key=lambda item: item[1][0])


def offsets(spec):
    """Input offset in mV of every sample, from the offset bench's logs."""
    folders = sorted(spec.glob("*_sample_*")) if spec.is_dir() else []
    if len(folders) != OFFSET_SAMPLES:
        raise Failed(f"{spec}: {len(folders)} sample runs, expected {OFFSET_SAMPLES}")
    found = []
    for folder in folders:
        values = re.findall(r"^vos_mv = (\S+)$", read_text(folder / "run.log"), re.MULTILINE)
        if len(values) != 1:
            raise Failed(f"{folder / 'run.log'}: {len(values)} lines 'vos_mv = number', expected one")
        found.append(number(values[0], folder / "run.log"))
    return found


def deck_lines(folder):
    """The run deck that signoff wrote for a plain deck bench, as lines."""
    return read_text(folder / "run.sp").splitlines()


def one_line(lines, pattern, what):
    hits = [n for n, line in enumerate(lines) if re.match(pattern, line, re.IGNORECASE)]
    if len(hits) != 1:
        raise Failed(f"the run deck has {len(hits)} {what} lines, expected one")
    return hits[0]


def run_copy(folder, name, lines, spice):
    """ngspice on a copy of a run deck, in the run's own folder with signoff's start-up file."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log, errors = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as out, open(errors, "w") as err:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err,
                                env=os.environ | {"SPICE_USERINIT_DIR": str(spice), "OPENBLAS_NUM_THREADS": "1"})
    text = read_text(log)
    if result.returncode != 0 or ngspice_failed(text) or ngspice_failed(read_text(errors)):
        raise Failed(f"ngspice failed on {deck} (exit {result.returncode}); see {log} and {errors}")
    if failed := re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\S*\s+\w+\s+(\S+).*failed!)", text):
        raise Failed(f"{log}: the measure {', '.join(a or b for a, b in failed)} found nothing")
    return text


def reset_release(lines):
    """Time of the reset release, the last point of the RST_N source at zero."""
    line = lines[one_line(lines, r"^vrst\s", "RST_N source")]
    match = re.search(r"pwl\s*\(([^)]*)\)", line, re.IGNORECASE)
    if not match:
        raise Failed(f"the RST_N source is not a PWL: '{line}'")
    words = match[1].split()
    if len(words) % 2:
        raise Failed(f"the RST_N source has an odd PWL: '{line}'")
    points = [(spice_number(words[n], "RST_N"), words[n + 1]) for n in range(0, len(words), 2)]
    low = [time for time, level in points if level == "0"]
    if not low:
        raise Failed(f"the RST_N source never holds reset: '{line}'")
    return low[-1]


def calibration(folder, spice):
    """Runs a copy of the cal bench's run deck with one wrdata line added after its transient,
    for its saved waveforms from power-up through calibration."""
    lines = deck_lines(folder)
    tran = one_line(lines, r"^tran\s", "tran")
    vectors = " ".join(f"v({name})" for name in WAVEFORMS)
    lines = ([lines[0], "* A copy of the cal bench's run deck, with one line added (wrdata after tran)"]
             + lines[1:tran + 1] + [f"wrdata calibration.txt {vectors}"] + lines[tran + 1:])
    run_copy(folder, "calibration", lines, spice)
    return waveforms(folder)


def waveforms(folder):
    """{name: values} from the copy's wrdata, a time and a value for each vector, with the time
    taken from the reset release in us."""
    release = reset_release(deck_lines(folder))
    path = folder / "calibration.txt"
    rows = []
    for count, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        values = [number(word, f"{path}:{count}") for word in line.split()]
        if len(values) != 2 * len(WAVEFORMS) or len(set(values[0::2])) != 1:
            raise Failed(f"{path}:{count}: expected {len(WAVEFORMS)} vectors on one time")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 100:
        raise Failed(f"{path}: only {len(rows)} time points")
    columns = list(zip(*rows))
    wave = dict(zip(WAVEFORMS, columns[1:]))
    wave["time_us"] = [(time - release) * 1e6 for time in columns[0]]
    return wave


def trim_code(wave):
    """The trim DAC's code at each time point, from its six bits at the logic's level."""
    bits = [f"trim{bit}" for bit in range(5, -1, -1)]
    return [sum(32 >> n for n, level in enumerate(levels) if level > 0.6) for levels in zip(*(wave[bit] for bit in bits))]


def gather(pool, futures):
    """Results by key; the first failure cancels the runs not yet started."""
    try:
        return {key: future.result() for key, future in futures.items()}
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        raise


# pictures

def pyplot():
    """matplotlib without a display, imported only for drawing, as characterise.py draws nothing."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, name):
    plt = pyplot()
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote doc/{name}", flush=True)


def draw_read(data):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(CORNERS), figsize=SIZE, sharey=True)
    cmap = plt.get_cmap("viridis")
    for axis, corner in zip(axes, CORNERS):
        for index, name in enumerate(RANGES):
            points = sorted((current, error) for rng, current, error in data[corner] if rng == index)
            axis.plot(*zip(*points), "o-", color=cmap(index / (len(RANGES) - 1)), label=name, markersize=5)
        axis.set_xscale("log")
        axis.set_xlim(0.07, 150)
        axis.axhline(0, color="#999999", linewidth=0.8)
        axis.set_xlabel("Sensor current (uA)")
        axis.set_title(corner)
        axis.grid(True, which="major", alpha=0.3)
    axes[0].set_ylabel("Read error (%)")
    axes[-1].legend(title="Range", fontsize=8, title_fontsize=8, loc="best")
    save(figure, "read_error.png")


def draw_margin(data):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    spots = range(len(RANGES))
    for shift, corner in zip((-0.2, 0, 0.2), CORNERS):
        for end, marker, fill in ((0, "o", "none"), (1, "s", COLOURS[corner])):
            margins = [data[corner][(index, end)][0] for index in spots]
            label = f"{corner}, {'zero current' if end == 0 else 'full scale'}"
            axis.plot([spot + shift for spot in spots], margins, marker, color=COLOURS[corner],
                      markerfacecolor=fill, markersize=7, label=label)
    axis.axhline(50, color="#555555", linestyle="--", linewidth=1)
    axis.text(len(RANGES) - 0.5, 50.5, "50 deg minimum", ha="right", va="bottom", fontsize=9)
    axis.set_xticks(list(spots), RANGES)
    axis.set_xlabel("Range (feedback resistance, Ohm)")
    axis.set_ylabel("Closed-loop phase margin (deg)")
    margins = [case[0] for cases in data.values() for case in cases.values()]
    axis.set_ylim(min(45, min(margins) - 5), max(90, max(margins) + 5))
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=8, ncol=3, loc="upper right")
    save(figure, "phase_margin.png")


def draw_offset(values):
    plt = pyplot()
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(values, bins=12, color="#8fb3de", edgecolor="#1f4e9c")
    axis.axvline(mean, color="#c0392b", linewidth=2, label=f"mean {mean:.2f} mV")
    for side in (-1, 1):
        axis.axvline(mean + side * sigma, color="#c0392b", linestyle="--", linewidth=1.2,
                     label=f"mean +/- sigma ({sigma:.2f} mV)" if side > 0 else None)
    axis.set_xlabel("Input offset before trim (mV)")
    axis.set_ylabel("Samples")
    axis.legend(title=f"{len(values)} mismatch samples, tt, 3.0 V", fontsize=9, title_fontsize=9)
    save(figure, "offset_histogram.png")
    return mean, sigma


def draw_calibration(wave):
    plt = pyplot()
    figure, axes = plt.subplots(4, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2, 2, 1]})
    time = wave["time_us"]
    axes[0].plot(time, wave["vout"], color="#1f4e9c", label="VOUT")
    axes[0].plot(time, wave["iin"], color="#c0392b", label="IIN")
    axes[0].plot(time, wave["vref"], color="#555555", linestyle="--", linewidth=1, label="VREF")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8, ncol=3, loc="lower right")
    axes[1].plot(time, [(a - b) * 1e3 for a, b in zip(wave["iin"], wave["vref"])], color="#c0392b", linewidth=1)
    axes[1].set_ylabel("IIN - VREF\n(mV)")
    axes[1].set_ylim(-20, 20)
    axes[2].step(time, trim_code(wave), where="post", color="#8e44ad")
    axes[2].set_ylabel("Trim code")
    axes[2].set_ylim(-2, 66)
    axes[2].set_yticks([0, 16, 32, 48, 64])
    axes[3].plot(time, wave["cal_done"], color="#16a085")
    axes[3].set_ylabel("CAL_DONE\n(V)")
    axes[3].set_xlabel("Time from reset release (us)")
    for axis in axes:
        axis.axvline(0, color="#999999", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    save(figure, "calibration.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--draw-only", action="store_true", help="redraw from the last complete run in build/plots")
    args = parser.parse_args()
    jobs = max(1, args.jobs)
    run = not args.draw_only

    def bench(name, corner, out, cores, **options):
        return simulate(name, corner, out, cores, **options) if run else out / "spec" / name

    try:
        conditions = corner_conditions()
        if run:
            revision = commit()
            OUT.mkdir(parents=True, exist_ok=True)
            (OUT / "revision.txt").unlink(missing_ok=True)
        else:
            revision = read_text(OUT / "revision.txt").strip()

        # The mismatch run alone on every core, then the single runs side by side, one core each.
        values = offsets(bench("offset", "tt", OUT / "offset-tt", jobs, samples=OFFSET_SAMPLES))

        # phase_margin_crossing would add a loop run at 3.0 V and -20 C to every corner; giving
        # the corner's own supply and temperature as conditions makes both rows share one run.
        def loop(corner):
            vdd, temp = conditions[corner]
            spec = bench("loop", corner, OUT / f"loop-{corner}", 1, at=[("vdd", vdd), ("temp", temp)])
            return loop_cases(only_folder(spec, f"loop at {corner}") / "command.log")

        def read(corner):
            return readings(bench("read", corner, OUT / f"read-{corner}", 1) / corner / "run.log")

        def cal():
            folder = bench("cal", "tt", OUT / "cal-tt", 1) / "tt"
            return calibration(folder, OUT / "cal-tt" / "spice") if run else waveforms(folder)

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            reads = {corner: pool.submit(read, corner) for corner in CORNERS}
            wave = pool.submit(cal)
            loops = {corner: pool.submit(loop, corner) for corner in CORNERS}
            reads, loops, wave = gather(pool, reads), gather(pool, loops), gather(pool, {"tt": wave})["tt"]

        for corner, cases in loops.items():
            if broken := [(key, reason) for key, (_, reason) in sorted(cases.items()) if reason]:
                (index, end), reason = broken[0]
                raise Failed(f"loop at {corner}, range {RANGES[index]} end {end}: no margin, {reason}")
    except Failed as error:
        sys.exit(f"plots: {error}")

    draw_read(reads)
    draw_margin(loops)
    mean, sigma = draw_offset(values)
    draw_calibration(wave)
    print(f"offset before trim: mean {mean:.3f} mV, sigma {sigma:.3f} mV over {len(values)} samples")
    for corner in CORNERS:
        (index, end), (margin, _) = worst_case(loops[corner])
        print(f"phase margin at {corner}: worst {margin:.2f} deg on {RANGES[index]} at "
              f"{'zero current' if end == 0 else 'full scale'}")
        print(f"read error at {corner}: worst {max(abs(entry[2]) for entry in reads[corner]):.4f} %")
    (OUT / "revision.txt").write_text(revision + "\n")
    print(f"commit: {revision}")


if __name__ == "__main__":
    main()
