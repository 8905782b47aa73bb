#!/usr/bin/env python3
"""Input noise of the feedback array alone, from the per-device totals that the noise bench wrote."""

import math
import os
import re
import sys

# one vector a device: the rms input noise of each rhigh unit of the array over the band
DEVICE = re.compile(r"i\(inoise_total_n\.xtia(\.\w+)*\.xfb\.\w+\.nr1\)$")


def read_raw(path):
    with open(path) as raw:
        lines = raw.read().split("\n")
    count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables"))
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split("\t")[2] for k in range(count)]
    values_at = lines.index("Values:") + 1
    values = [float(line.split()[-1]) for line in lines[values_at:values_at + count]]
    return dict(zip(names, values))


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_totals.raw")
    if not os.path.isfile(path):
        sys.exit(f"{path}: the noise bench wrote no totals")
    totals = read_raw(path)
    units = [value for name, value in totals.items() if DEVICE.match(name)]
    if not units:
        sys.exit(f"{path}: no noise of an array unit")
    array_pa = math.sqrt(sum(value ** 2 for value in units)) * 1e12
    print(f"noise: {len(units)} array units make noise")
    print(f"array_pa = {array_pa:.4f}")


if __name__ == "__main__":
    main()
