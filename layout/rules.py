#!/usr/bin/env python3
"""Our own count of LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS file.

With --netlist, it also counts the ports of the top cell's subcircuit in that SPICE netlist that
have no text on a metal label layer of the top cell, placed on a shape of that metal.
"""

import math
import os
import sys

import klayout.db as db

# GDS layers of the kit's layer map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LAYER_NAMES = {
    ACTIV: "Activ",
    NSD_BLOCK: "nSD.block",
    METAL1: "Metal1",
    METAL2: "Metal2",
    PSD: "pSD",
    IND: "IND",
    METAL3: "Metal3",
    NWELL: "NWell",
    PWELL_BLOCK: "PWell.block",
    METAL4: "Metal4",
    DIGISUB: "DigiSub",
    METAL5: "Metal5",
    TOPMETAL2: "TopMetal2",
}

# Layers that carry a rule. A file with none of them is not a layout we can judge.
RULE_LAYERS = [ACTIV, PSD, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2]

# LU.b
TIE_DISTANCE = 20.0
CIRCLE_VERTICES = 512

# Wide-line spacing: (rule, space, width above, parallel run above), in um
METAL1_WIDE = ("M1.e", 0.22, 0.3, 1.0)
METALN_WIDE = ("Mn.e", 0.24, 0.39, 1.0)
METAL_10UM = ("M1.f/Mn.f", 0.6, 10.0, 10.0)
TOPMETAL2_WIDE = ("TM2.bR", 5.0, 5.0, 50.0)

NOTES_PER_RULE = 10

# Metal label layers (text) and the drawing layers that a label must sit on
LABEL_LAYERS = {(8, 25): METAL1, (10, 25): METAL2, (30, 25): METAL3, (50, 25): METAL4,
                (67, 25): METAL5, (126, 25): (126, 0), (134, 25): TOPMETAL2}


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path}: no cell named {top_name}")
        return layout, top

    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = " ".join(cell.name for cell in tops)
        raise LayoutError(f"{path}: several top cells ({names}), name one")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius):
    # Circumscribed and half a grid step larger, so that a point exactly at the
    # radius stays covered after the vertices are rounded to the grid.
    outer = (radius + 0.5) / math.cos(math.pi / CIRCLE_VERTICES)
    points = []
    for k in range(CIRCLE_VERTICES):
        angle = 2 * math.pi * k / CIRCLE_VERTICES
        points.append(db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return db.Polygon(points)


def where(box, dbu):
    center = box.center()
    return f"x {center.x * dbu:.3f} um, y {center.y * dbu:.3f} um"


def latchup(layers, chip, dbu):
    # Derivations as the kit's deck states them (common derivations, table 7.2)
    activ = layers[ACTIV]
    digisub = layers[DIGISUB]
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = chip - layers[PWELL_BLOCK] - layers[NWELL] - digisub_gap
    nactiv = activ - (layers[PSD] + layers[NSD_BLOCK])
    pactiv = activ & layers[PSD]
    ptap = pactiv & pwell
    nact_fet = nactiv & pwell

    # LU.b: any portion of N+Activ in PWell within 20 um of a pSD-PWell tie.
    # The kit's deck flags an N+ shape only when no part of it is in reach, so a
    # long N+ shape with one end near a tie passes there and fails here.
    reach = ptap.minkowski_sum(circle(TIE_DISTANCE / dbu)).merged()
    far = (nact_fet - reach).merged()

    notes = []
    for polygon in list(far.each())[:NOTES_PER_RULE]:
        notes.append(f"note: LU.b N+ area {polygon.area() * dbu * dbu:.3f} um2 beyond {TIE_DISTANCE:g} um "
                     f"of a substrate tie near {where(polygon.bbox(), dbu)}")
    return far.count(), notes


def wide_space(metal, wide_source, rule, dbu, layer_name):
    name, space, width, run = rule

    # Lines wider than the limit: an opening by half of it, as in the kit's deck
    half = round(width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)

    # Run above the limit, on the grid. Shielding is off because the wide part's
    # own edges, lying on the line's edges, hide a gap between two wide lines
    # from a shielded check (the kit's deck misses such gaps). No line fits in a
    # gap under these limits, except one of 0.16 um in Metal1's 0.6 um gap, which
    # is then too close itself.
    pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Metrics.Euclidian,
                                   min_projection=round(run / dbu) + 1, shielded=False)

    # A gap between two wide lines is found from both sides
    markers = pairs.polygons().merged()

    notes = []
    for pair in list(pairs.each())[:NOTES_PER_RULE]:
        notes.append(f"note: {name} {layer_name} space {pair.distance() * dbu:.3f} um "
                     f"beside a line wider than {width:g} um near {where(pair.bbox(), dbu)}")
    return markers.count(), notes


def measure(path, top_name):
    layout, top = load(path, top_name)
    dbu = layout.dbu

    layers = {layer: flat_region(layout, top, layer) for layer in LAYER_NAMES}
    if all(layers[layer].is_empty() for layer in RULE_LAYERS):
        names = ", ".join(f"{LAYER_NAMES[layer]} {layer[0]}/{layer[1]}" for layer in RULE_LAYERS)
        raise LayoutError(f"{path}: cell {top.name} has no shapes on {names}")

    notes = []
    for layer in RULE_LAYERS:
        if layers[layer].is_empty():
            notes.append(f"note: {LAYER_NAMES[layer]} {layer[0]}/{layer[1]} is empty in {top.name}")

    chip = db.Region(top.bbox())
    figures = {}

    count, found = latchup(layers, chip, dbu)
    figures["lu_b_violations"] = count
    notes += found

    metal1 = layers[METAL1]
    count, found = wide_space(metal1, metal1, METAL1_WIDE, dbu, "Metal1")
    figures["wide_space_metal1_violations"] = count
    notes += found

    total = 0
    for layer in (METAL2, METAL3, METAL4, METAL5):
        count, found = wide_space(layers[layer], layers[layer], METALN_WIDE, dbu, LAYER_NAMES[layer])
        total += count
        notes += found
    figures["wide_space_metal2_5_violations"] = total

    total = 0
    for layer in (METAL1, METAL2, METAL3, METAL4, METAL5):
        count, found = wide_space(layers[layer], layers[layer], METAL_10UM, dbu, LAYER_NAMES[layer])
        total += count
        notes += found
    figures["wide_space_10um_violations"] = total

    # TM2.bR leaves inductors out of the wide lines only
    topmetal2 = layers[TOPMETAL2]
    count, found = wide_space(topmetal2, topmetal2 - layers[IND], TOPMETAL2_WIDE, dbu, "TopMetal2")
    figures["wide_space_topmetal2_violations"] = count
    notes += found

    return figures, notes


def subcircuit_ports(netlist, name):
    """Ports of .subckt NAME in a SPICE netlist, continuation lines joined, parameters left out."""
    try:
        text = open(netlist).read()
    except OSError as error:
        raise LayoutError(f"{netlist}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise LayoutError(f"{netlist}: .subckt {name} has no ports")
            return ports
    raise LayoutError(f"{netlist}: no .subckt {name}")


def unlabelled_ports(path, top_name, netlist):
    """Ports with no label on metal in the top cell itself, and a note for each."""
    layout, top = load(path, top_name)
    ports = subcircuit_ports(netlist, top.name)
    labelled = set()
    for label_layer, metal in LABEL_LAYERS.items():
        label_index = layout.find_layer(*label_layer)
        if label_index is None:
            continue
        metal_region = flat_region(layout, top, metal)
        for shape in top.shapes(label_index).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            if metal_region.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty():
                continue
            labelled.add(shape.text.string.lower())
    missing = [port for port in ports if port.lower() not in labelled]
    return len(missing), [f"note: port {port} has no label on metal in {top.name}" for port in missing]


def main(arguments):
    netlist = None
    if "--netlist" in arguments:
        at = arguments.index("--netlist")
        if at + 1 >= len(arguments):
            print("usage: rules.py GDS [TOPCELL] [--netlist SPICE]", file=sys.stderr)
            return 2
        netlist = arguments[at + 1]
        arguments = arguments[:at] + arguments[at + 2:]
    if len(arguments) not in (1, 2):
        print("usage: rules.py GDS [TOPCELL] [--netlist SPICE]", file=sys.stderr)
        return 2

    path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else None
    try:
        figures, notes = measure(path, top_name)
        if netlist is not None:
            count, found = unlabelled_ports(path, top_name, netlist)
            figures["unlabelled_ports"] = count
            notes += found
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
