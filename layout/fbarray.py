#!/usr/bin/env python3
"""Layout of the feedback array (58 rhigh units under 17 MIM plates) from the kit's PCells."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import Canvas  # noqa: E402

LAYERS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.label": (30, 25),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}

# units and strings of each range, as in the schematic
UNITS = {0: 10, 1: 8, 2: 4, 3: 8, 4: 4, 5: 6, 6: 8, 7: 10}
STRING = {0: 1, 1: 2, 2: 2, 3: 4, 4: 4, 5: 6, 6: 8, 7: 10}

# MIM plates (side in um), bottom row first; each range's plates stand together
PLATES = {0: [69.85] * 6, 1: [66.6] * 3, 2: [68.25] * 2, 3: [57.7] * 2, 4: [69.25], 5: [62.65], 6: [58.25], 7: [55.3]}
ROWS = [[3, 5, None, 6, 7], [1, 2, 4], [0]]  # None leaves room for the IIN drop

UNIT_W = 2.0
UNIT_L = 141.0
PITCH = 4.0
DUMMIES = 2
RING_WIDTH = 1.0
RING_GAP = 1.6  # rhigh's implant and EXTBlock edge to the tie's diffusion
PLATE_GAP = 3.0
ROW_GAP = 4.0
IIN_ROOM = 40.0
TRACK_GAP = 0.6
LINK_WIDTH = 0.5
# The 10 kOhm range's 100 uA runs along IIN and RE0, whose few ohms add to that range alone.
BUS_WIDTH = {"IIN": 4.0, "RE0": 4.0}
OTHER_BUS_WIDTH = 1.0
STUB_WIDTH = 0.4
SIDE_WIDTH = 6.0
INNER_WIDTH = 4.0
DROP_WIDTH = 1.0


def inner_node(rng, string, k):
    """The schematic's name of the k-th inner node of a string."""
    if rng == 1:
        return f"R1_{string + 1}"
    if rng == 2:
        return f"R2_{'AB'[string]}"
    if rng == 3:
        return f"R3_{'AB'[string]}{k}"
    return f"R{rng}_{k}"


def mirror_order():
    """Range of each of the 58 units, left to right: one half spread by largest deficit, then mirrored."""
    half = {rng: count // 2 for rng, count in UNITS.items()}
    slots = sum(half.values())
    assigned = {rng: 0 for rng in half}
    order = []
    for k in range(slots):
        rng = max(half, key=lambda r: (half[r] * (k + 1) / slots - assigned[r], -r))
        assigned[rng] += 1
        order.append(rng)
    return order + order[::-1]


def strings(order):
    """Bottom and top net of every unit: each range's units chained left to right into its strings."""
    ends = [None] * len(order)
    for rng in UNITS:
        places = [i for i, r in enumerate(order) if r == rng]
        length = STRING[rng]
        for string in range(len(places) // length):
            chain = places[string * length:(string + 1) * length]
            nodes = ["IIN"] + [inner_node(rng, string, k) for k in range(1, length)] + [f"RE{rng}"]
            for k, place in enumerate(chain):
                first, second = nodes[k], nodes[k + 1]
                ends[place] = (first, second) if k % 2 == 0 else (second, first)
    return ends


class Array(Canvas):
    def __init__(self):
        super().__init__("fbarray", LAYERS)
        self.verticals = []  # Metal4 lines: (x, width, name)

    def label(self, name, x, y, pin=False):
        if pin:
            self.box("Metal3.pin", x - 0.5, y - 0.2, x + 0.5, y + 0.2)
        self.text("Metal3.label", name, x, y)

    def vertical(self, name, x, width, y1, y2):
        """A Metal4 line between two via centres, with room past each."""
        y1, y2 = min(y1, y2) - 0.6, max(y1, y2) + 0.6
        for other, other_width, other_name in self.verticals:
            if abs(other - x) < (width + other_width) / 2 + 1.0:
                raise SystemExit(f"Metal4 lines {name} and {other_name} at {x:.2f} and {other:.2f} um collide")
        self.verticals.append((x, width, name))
        self.box("Metal4", x - width / 2, y1, x + width / 2, y2)


def field_rows():
    """Width of each row of plates (the IIN room counted), the field's width and its height."""
    widths = [sum(sum(PLATES[r]) + PLATE_GAP * (len(PLATES[r]) - 1) if r is not None else IIN_ROOM for r in row)
              + PLATE_GAP * (len(row) - 1) for row in ROWS]
    height = sum(max(max(PLATES[r]) for r in row if r is not None) for row in ROWS) + ROW_GAP * (len(ROWS) - 1)
    return widths, max(widths), height


def row_origin(count):
    """Width of a row of count strips, and its left edge with the row centred under the field."""
    _, field_width, _ = field_rows()
    row_width = count * PITCH - (PITCH - UNIT_W)
    return row_width, (field_width - row_width) / 2


def strips():
    """Left edge of every strip's body, with its bottom and top net (None for a dummy), left to right."""
    ends = [None] * DUMMIES + strings(mirror_order()) + [None] * DUMMIES
    _, x0 = row_origin(len(ends))
    return [(round(x0 + i * PITCH, 3), pair) for i, pair in enumerate(ends)]


def assign_tracks(links, buses, start, step):
    """Track centre of each net: links packed nearest the strips, then the buses, stepping away."""
    rows = []  # per link track, the intervals on it
    placed = {}
    for net, (low, high) in sorted(links.items(), key=lambda item: item[1]):
        for index, intervals in enumerate(rows):
            if all(high + 1.5 < other_low or low > other_high + 1.5 for other_low, other_high in intervals):
                intervals.append((low, high))
                placed[net] = index
                break
        else:
            rows.append([(low, high)])
            placed[net] = len(rows) - 1

    centre = {}
    edge = start
    for index in range(len(rows)):
        middle = edge + step * (TRACK_GAP + LINK_WIDTH / 2)
        for net, row in placed.items():
            if row == index:
                centre[net] = middle
        edge = middle + step * LINK_WIDTH / 2
    for net in buses:
        width = BUS_WIDTH.get(net, OTHER_BUS_WIDTH)
        centre[net] = edge + step * (TRACK_GAP + width / 2)
        edge = centre[net] + step * width / 2
    return centre, edge


def width_of(net, buses):
    return BUS_WIDTH.get(net, OTHER_BUS_WIDTH) if net in buses else LINK_WIDTH


def build(path):
    array = Array()
    order = mirror_order()
    ends = strings(order)
    units = [None] * DUMMIES + order + [None] * DUMMIES
    nets = [None] * DUMMIES + ends + [None] * DUMMIES

    # MIM field: rows of plates, bottom row first, centred on the widest row
    widths, field_width, field_height = field_rows()

    # resistor row centred under the field
    row_width, x0 = row_origin(len(units))
    centres = [x0 + i * PITCH + UNIT_W / 2 for i in range(len(units))]
    for i in range(len(units)):
        array.pcell("rhigh", x0 + i * PITCH, 0.0, w=f"{UNIT_W:g}u", l=f"{UNIT_L:g}u", b="0")

    # substrate tie ring round the row, on VSS; dummies join it on Metal1
    ring_x1 = x0 - 0.2 - RING_GAP - RING_WIDTH
    ring_x2 = x0 + row_width + 0.2 + RING_GAP + RING_WIDTH
    ring_y1 = -0.61 - RING_GAP - RING_WIDTH
    ring_y2 = UNIT_L + 0.61 + RING_GAP + RING_WIDTH
    array.ring("p", ring_x1, ring_y1, ring_x2, ring_y2, RING_WIDTH)
    for i, unit in enumerate(units):
        if unit is None:
            array.box("Metal1", centres[i] - 0.5, ring_y1 + 0.5, centres[i] + 0.5, -0.2)
            array.box("Metal1", centres[i] - 0.5, UNIT_L + 0.2, centres[i] + 0.5, ring_y2 - 0.5)

    # stubs of each channel: (net, x, head y)
    bottom = [(pair[0], centres[i], -0.205) for i, pair in enumerate(nets) if pair]
    top = [(pair[1], centres[i], UNIT_L + 0.205) for i, pair in enumerate(nets) if pair]

    def spans(stubs):
        result = {}
        for net, x, _ in stubs:
            low, high = result.get(net, (x, x))
            result[net] = (min(low, x), max(high, x))
        return result

    bottom_spans = spans(bottom)
    top_spans = spans(top)
    bottom_buses = ["RE7", "RE6", "RE5", "RE4", "RE3", "RE2", "RE1", "RE0", "IIN"]
    top_buses = ["RE0"]
    bottom_links = {net: span for net, span in bottom_spans.items() if net not in bottom_buses}
    top_links = {net: span for net, span in top_spans.items() if net not in top_buses}
    for net in list(bottom_links) + list(top_links):
        if net == "IIN" or net.startswith("RE"):
            raise SystemExit(f"{net} has no bus in its channel")
    low_y, bottom_edge = assign_tracks(bottom_links, bottom_buses, ring_y1, -1)
    high_y, top_edge = assign_tracks(top_links, top_buses, ring_y2, 1)

    # Metal3 tracks: (net, y) to the x span of their stubs
    tracks = {}
    for stubs, track_y in ((bottom, low_y), (top, high_y)):
        for net, x, head in stubs:
            y = track_y[net]
            array.via("Metal1", "Metal2", x, head, columns=2)
            array.box("Metal2", x - STUB_WIDTH / 2, min(head, y), x + STUB_WIDTH / 2, max(head, y))
            array.via("Metal2", "Metal3", x, y, columns=2)
            key = (net, y)
            low, high = tracks.get(key, (x, x))
            tracks[key] = (min(low, x), max(high, x))

    def reach(net, y, x):
        low, high = tracks.get((net, y), (x, x))
        tracks[(net, y)] = (min(low, x), max(high, x))

    # the 10 kOhm range's top bus joins its bottom bus down both sides of the ring and twice across the row
    joins = [("left", ring_x1 - 2.5 - SIDE_WIDTH / 2, SIDE_WIDTH), ("right", ring_x2 + 2.5 + SIDE_WIDTH / 2, SIDE_WIDTH),
             ("inner left", x0 + row_width / 4, INNER_WIDTH), ("inner right", x0 + 3 * row_width / 4, INNER_WIDTH)]
    for side, x, width in joins:
        array.vertical(f"RE0 {side}", x, width, low_y["RE0"], high_y["RE0"])
        for y in (low_y["RE0"], high_y["RE0"]):
            array.via("Metal3", "Metal4", x, y, columns=int(width / 0.5), rows=5)
            reach("RE0", y, x)

    # plates, with their field centred on the row and its channels
    field_y0 = (bottom_edge + top_edge) / 2 - field_height / 2
    plates = []  # (range, x, y, side, row)
    y = field_y0
    for number, (row, width) in enumerate(zip(ROWS, widths)):
        spare = field_width - width
        x = spare / 2
        for rng in row:
            if rng is None:
                room = (x, y)
                x += IIN_ROOM + PLATE_GAP
                continue
            for side in PLATES[rng]:
                plates.append((rng, x, y, side, number))
                array.pcell("cmim", x, y, w=f"{side:g}u", l=f"{side:g}u")
                x += side + PLATE_GAP
        y += max(max(PLATES[r]) for r in row if r is not None) + ROW_GAP

    # bottom plates of a range joined on Metal5, every top plate joined on TopMetal1
    for (rng, x, y, side, row), (other, next_x, next_y, next_side, next_row) in zip(plates, plates[1:]):
        if next_row != row:
            continue
        middle = y + min(side, next_side) / 2
        if other == rng:
            array.box("Metal5", x + side, middle - 5.0, next_x, middle + 5.0)
        array.box("TopMetal1", x + side - 1.0, middle - 2.0, next_x + 1.0, middle + 2.0)
    for rng, x, y, side, row in plates:
        for other, ox, oy, oside, other_row in plates:
            if other_row != row + 1:
                continue
            low, high = max(x, ox), min(x + side, ox + oside)
            if high - low > 12.0:
                middle = (low + high) / 2
                array.box("TopMetal1", middle - 2.0, y + side - 1.0, middle + 2.0, oy + 1.0)

    # each range's bottom plates drop to its bus on Metal4, from a tab under its first plate
    for rng in range(8):
        first = next(p for p in plates if p[0] == rng)
        _, x, y, side, _ = first
        tab_x = x + 6.0 + 2.5 * rng
        array.box("Metal5", tab_x - 0.6, y - 2.2, tab_x + 0.6, y)
        array.via("Metal4", "Metal5", tab_x, y - 1.6)
        bus_y = low_y[f"RE{rng}"]
        array.vertical(f"RE{rng} plates", tab_x, DROP_WIDTH, bus_y, y - 1.6)
        array.via("Metal3", "Metal4", tab_x, bus_y)
        reach(f"RE{rng}", bus_y, tab_x)

    # IIN drop: from the top plates on TopMetal1 into the free room of the bottom row
    room_x, room_y = room
    drop_x = room_x + IIN_ROOM / 2
    above = next(p for p in plates if p[2] > room_y + 1 and p[1] < drop_x - 3 and p[1] + p[3] > drop_x + 3)
    pad_y = room_y + 6.0
    array.box("TopMetal1", drop_x - 2.0, pad_y - 2.0, drop_x + 2.0, above[2] + 1.0)
    array.via("Metal5", "TopMetal1", drop_x, pad_y, columns=2, rows=2)
    array.box("Metal5", drop_x - 1.0, pad_y - 1.0, drop_x + 1.0, pad_y + 1.0)
    array.via("Metal4", "Metal5", drop_x, pad_y, columns=2, rows=2)
    array.vertical("IIN", drop_x, 2.0, low_y["IIN"], pad_y)
    array.via("Metal3", "Metal4", drop_x, low_y["IIN"], columns=3, rows=3)
    reach("IIN", low_y["IIN"], drop_x)

    # Metal3 tracks, inner nodes named as in the schematic
    buses = set(bottom_buses) | set(top_buses)
    for (net, y), (low, high) in tracks.items():
        half = width_of(net, buses) / 2
        array.box("Metal3", low - 0.4, y - half, high + 0.4, y + half)
        if net not in buses:
            array.label(net, (low + high) / 2, y)

    # ports on the bottom buses, at the centre of the row, and VSS from the ring
    middle = x0 + row_width / 2
    for net in bottom_buses:
        low, high = tracks[(net, low_y[net])]
        array.label(net, min(max(middle, low + 1.0), high - 1.0), low_y[net], pin=True)
    vss_x = ring_x1 + RING_WIDTH / 2
    vss_y = ring_y1 + RING_WIDTH / 2
    array.via("Metal1", "Metal3", vss_x, vss_y)
    array.box("Metal2", vss_x - 0.6, vss_y - 0.6, vss_x + 0.6, vss_y + 0.6)
    array.box("Metal3", vss_x - 0.6, vss_y - 0.6, vss_x + 0.6, vss_y + 0.6)
    array.label("VSS", vss_x, vss_y, pin=True)

    box = array.write(path, "Metal3.label")
    print(f"fbarray: {box.width():.1f} x {box.height():.1f} um, {len(plates)} plates, "
          f"{len(units)} strips, order {''.join(str(r) for r in order)}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: fbarray.py OUT.gds")
    build(sys.argv[1])
