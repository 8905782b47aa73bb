"""Tests of the feedback array's plan in layout/fbarray.py: unit order, centroids and strings."""

import importlib.util
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

spec = importlib.util.spec_from_file_location("fbarray", ROOT / "layout" / "fbarray.py")
fbarray = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fbarray)

# resistance of each range in units, as the schematic connects them
EXPECTED = {0: 0.1, 1: 0.5, 2: 1.0, 3: 2.0, 4: 4.0, 5: 6.0, 6: 8.0, 7: 10.0}


def schematic_nets():
    text = (ROOT / "circuits" / "fbarray.spice").read_text()
    nets = set()
    for line in text.splitlines():
        if re.match(r"XR\d", line):
            nets.update(line.split()[1:3])
    return nets


def resistance(ends, rng):
    """Resistance from IIN to the range's end through its own units, in units."""
    units = [pair for pair, r in zip(ends, fbarray.mirror_order()) if r == rng]
    nodes = sorted({net for pair in units for net in pair} - {"IIN", f"RE{rng}"})
    index = {net: k for k, net in enumerate(nodes)}
    size = len(nodes) + 1  # the last node is IIN, driven with 1 A; RE is ground
    matrix = np.zeros((size, size))
    for pair in units:
        places = [size - 1 if net == "IIN" else index.get(net) for net in pair]
        for a in places:
            if a is None:
                continue
            matrix[a, a] += 1.0
        if None not in places:
            matrix[places[0], places[1]] -= 1.0
            matrix[places[1], places[0]] -= 1.0
    current = np.zeros(size)
    current[-1] = 1.0
    return np.linalg.solve(matrix, current)[-1]


def test_order_holds_every_unit_in_mirror():
    order = fbarray.mirror_order()
    assert len(order) == 58
    assert order == order[::-1]
    for rng, count in fbarray.UNITS.items():
        assert order.count(rng) == count


def test_every_range_centred():
    order = fbarray.mirror_order()
    centre = (len(order) - 1) / 2
    for rng in fbarray.UNITS:
        places = [i for i, r in enumerate(order) if r == rng]
        assert abs(np.mean(places) - centre) < 1e-9


def test_ranges_spread_along_the_row():
    """No range leaves a gap of more than twice its mean pitch between neighbouring units."""
    order = fbarray.mirror_order()
    for rng, count in fbarray.UNITS.items():
        places = [i for i, r in enumerate(order) if r == rng]
        assert places[0] < len(order) / count
        assert max(b - a for a, b in zip(places, places[1:])) <= 2 * len(order) / count


def test_strings_give_the_schematic_resistance():
    ends = fbarray.strings(fbarray.mirror_order())
    assert all(ends)
    for rng, expected in EXPECTED.items():
        assert abs(resistance(ends, rng) - expected) < 1e-9


def test_inner_nodes_carry_schematic_names():
    ends = fbarray.strings(fbarray.mirror_order())
    drawn = {net for pair in ends for net in pair}
    assert drawn == schematic_nets()
