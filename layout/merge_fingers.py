#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted netlist into one device each."""

import os
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def value(text, line_number):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"line {line_number}: cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def spice_number(number):
    return f"{number:.6g}"


def join_continuations(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def parse_mos(words, line_number):
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"line {line_number}: MOS parameter without a value: {word!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {line_number}: MOS {name} has no {key}")
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model,
            "params": params, "line": line_number}


def merge(text):
    """Return the netlist text with parallel MOS fingers merged and shorted dummies dropped, and the
    device counts before and after."""
    out = []
    groups = {}
    order = []
    inside = False
    before = 0

    for line_number, line in join_continuations(text):
        words = line.split()
        if not words:
            out.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise NetlistError(f"line {line_number}: nested .subckt")
            inside = True
            out.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(f"line {line_number}: .ends with no .subckt")
            for key in order:
                out.append(merged_line(groups[key]))
            groups.clear()
            order.clear()
            inside = False
            out.append(line)
            continue
        if head.startswith("x") and len(words) >= 6 and words[5] in MOS_MODELS:
            if not inside:
                raise NetlistError(f"line {line_number}: MOS outside a subcircuit")
            before += 1
            device = parse_mos(words, line_number)

            # Shorted dummies carry nothing. Merged but kept, they stalled the cal bench's
            # transient at the slow corner, where Magic's own netlist ran.
            if len({device["d"], device["g"], device["s"], device["b"]}) == 1:
                continue

            # The kit draws a device's mismatch over its whole area (m w l), so one device of
            # summed width keeps the spread of its fingers together.
            rest = tuple(sorted((k, v) for k, v in device["params"].items()
                                if k not in SUMMED and k != "ng"))
            key = (device["model"], device["g"], device["b"],
                   frozenset((device["d"], device["s"])), rest)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(device)
            continue
        if head.startswith("x") and len(words) >= 6 and any(m in words for m in MOS_MODELS):
            raise NetlistError(f"line {line_number}: MOS line not in the form d g s b model: {line!r}")
        out.append(line)

    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    if before == 0:
        raise NetlistError("no MOS device found")
    after = sum(1 for line in out if line.split() and line.split()[0].lower().startswith("x")
                and len(line.split()) >= 6 and line.split()[5] in MOS_MODELS)
    return "\n".join(out) + "\n", before, after


def merged_line(devices):
    first = devices[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    fingers = 0
    present = set()
    for device in devices:
        flipped = device["d"] != first["d"]
        for key in SUMMED:
            if key not in device["params"]:
                continue
            target = SWAPPED.get(key, key) if flipped else key
            totals[target] += value(device["params"][key], device["line"])
            present.add(target)
        fingers += int(round(value(device["params"].get("ng", "1"), device["line"])))
    if present & set(SWAPPED) and not set(SWAPPED) <= present:
        raise NetlistError(f"line {first['line']}: {first['name']} has only some junction areas")

    words = [first["name"], first["d"], first["g"], first["s"], first["b"], first["model"]]
    for key, text in first["params"].items():
        if key in SUMMED:
            words.append(f"{key}={spice_number(totals[key])}")
        elif key == "ng":
            continue
        else:
            words.append(f"{key}={text}")
    words.append(f"ng={fingers}")
    return " ".join(words)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            text, before, after = merge(source.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(argv[2]) or ".", exist_ok=True)
    with open(argv[2], "w") as target:
        target.write(f"* Parallel MOS fingers merged by layout/merge_fingers.py from {argv[1]}\n")
        target.write(text)
    print(f"{argv[1]}: {before} MOS merged into {after}, shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
