#!/usr/bin/env python3
"""Layout of the core (op-amp, trim DAC, calibration switches) from the kit's PCells."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import Canvas  # noqa: E402

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal4.label": (50, 25), "Metal4.pin": (50, 2), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
}

PORTS = ("VDDA VSS IIN VREF OUT VBP VBPC T5 T4 T3 T2 T1 T0 T5_B T4_B T3_B T2_B T1_B T0_B "
         "CALH CALH_B ISO PARK TIE FOL FOL_B").split()

# Control lines swing the full supply at every step of the calibration, and a few fF from one
# onto D1, D2 or OUT moves the open-loop comparison. Tracks and spines are therefore grouped
# with the quiet nets between the controls and the amplifier's own nodes.
CONTROLS = {"ISO", "PARK", "TIE", "FOL", "FOL_B", "CALH", "CALH_B"} | {f"T{bit}{side}" for bit in range(6) for side in ("", "_B")}
QUIET = {"VDDA", "VSS", "VREF", "VBP", "VBPC", "bank", "nref", "tail1", "out1", "ref1"}


def shielded(nets):
    """Amplifier nodes first, then the quiet nets, then the controls."""
    return sorted(nets, key=lambda net: (net in QUIET) + 2 * (net in CONTROLS))


# plan pitches, um
TRACK_PITCH = 0.9
SPINE_PITCH = 0.8
STUB_SPACE = 0.6
DEVICE_GAP = 1.2
RING_WIDTH = 1.0
RING_BOTTOM = -3.0  # ring's lower edge below the device actives
RING_TOP_GAP = 1.3  # drain bars to the upper ring strip
SOURCE_BAR = (-0.7, -0.4)
GATE_BAR = (-1.4, -1.1)
LINE_GAP = 2.7  # finger top to the next line's baseline: drain bar, space, gate bar


class Core(Canvas):
    def __init__(self):
        super().__init__("core", LAYERS)
        self.tracks = []  # (net, y, x_min, x_max)

    def landing(self, x, y):
        """Metal3 and Metal4 of a stacked via, grown to their minimum area."""
        for layer in ("Metal3", "Metal4"):
            self.box(layer, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


class Mos:
    """A kit MOS with its sources joined below, drains above and gates on a poly bar under the sources."""

    def __init__(self, kind, w, l, ng, drain, gate, source, slot=None):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.slot = slot  # stubs moved along the bars, for devices stacked in one column
        self.nets = {"d": drain, "g": gate, "s": source}
        self.pitch = l + 0.38
        self.finger = w / ng
        self.width = ng * self.pitch + 0.3
        self.extend = max(0.0, 0.75 - self.width / 2)
        self.height = self.finger

    def span(self):
        return -self.extend, self.width + self.extend

    def draw(self, core, x, y):
        core.pcell("pmosHV" if self.kind == "p" else "nmosHV", x, y,
                   w=f"{self.w:g}u", l=f"{self.l:g}u", ng=str(self.ng))
        strips = [x + i * self.pitch + 0.15 for i in range(self.ng + 1)]
        gates = [x + i * self.pitch + 0.34 for i in range(self.ng)]
        top = y + self.finger

        # sources down, drains up
        for i, strip in enumerate(strips):
            if i % 2 == 0:
                core.box("Metal1", strip - 0.08, y + SOURCE_BAR[0], strip + 0.08, y)
            else:
                core.box("Metal1", strip - 0.08, top, strip + 0.08, top + 0.4)
        core.box("Metal1", x + 0.07 - self.extend, y + SOURCE_BAR[0], x + self.width - 0.07, y + SOURCE_BAR[1])
        core.box("Metal1", x + 0.07, top + 0.4, x + self.width - 0.07 + self.extend, top + 0.7)

        # gate poly bar with a contact row on every finger
        bar = y + sum(GATE_BAR) / 2
        for gate in gates:
            core.box("GatPoly", gate, bar, gate + self.l, y)
            core.via("GatPoly", "Metal1", gate + self.l / 2, bar, columns=max(1, min(8, int((self.l - 0.14) / 0.34))))
        core.box("GatPoly", gates[0], y + GATE_BAR[0], gates[-1] + self.l, y + GATE_BAR[1])
        core.box("Metal1", gates[0], y + GATE_BAR[0], gates[-1] + self.l, y + GATE_BAR[1])

        if self.kind == "p":
            core.box("pSD", x - 0.18, y + GATE_BAR[0] - 0.2, x + self.width + 0.18, top + 0.4)

        if self.slot is not None:
            step = x + 0.3 + 3 * STUB_SPACE * self.slot
            return [(self.nets["s"], step, y + sum(SOURCE_BAR) / 2),
                    (self.nets["g"], step + STUB_SPACE, bar),
                    (self.nets["d"], step + 2 * STUB_SPACE, top + 0.55)]
        gate_x = gates[0] + self.l / 2
        drain_x = strips[1] + self.extend if self.ng == 1 else strips[1]
        if self.ng > 1 and abs(gate_x - drain_x) < STUB_SPACE:
            gate_x = gates[-1] + self.l / 2
        return [(self.nets["s"], strips[0] - self.extend, y + sum(SOURCE_BAR) / 2),
                (self.nets["g"], gate_x, bar),
                (self.nets["d"], drain_x, top + 0.55)]


class Resistor:
    """A kit rhigh lying across, its heads at the left and right ends."""

    def __init__(self, w, l, left, right):
        self.w, self.l = w, l
        self.nets = (left, right)
        self.height = w

    def span(self):
        return -0.7, self.l + 0.7

    def draw(self, core, x, y):
        core.pcell("rhigh", x + self.l, y, rotation=1, w=f"{self.w:g}u", l=f"{self.l:g}u", b="0")
        return [(self.nets[0], x - 0.28, y + 0.4), (self.nets[1], x + self.l + 0.28, y + 0.4)]


class Capacitor:
    """A kit cmim. The bottom plate leaves by a Metal5 tab, the top plate by TopMetal1 to a Metal5 island."""

    def __init__(self, w, l, top_plate, bottom_plate, overhang=False):
        self.w, self.l = w, l
        self.nets = (top_plate, bottom_plate)
        self.height = l
        self.overhang = overhang  # may rise past its line where the lines above stop short of it

    def span(self):
        return -0.6, self.w + 5.0

    def draw(self, core, x, y):
        core.pcell("cmim", x, y, w=f"{self.w:g}u", l=f"{self.l:g}u")
        tab = x + self.w / 2
        core.box("Metal5", tab - 0.5, y - 2.4, tab + 0.5, y - 0.6)
        core.via("Metal2", "Metal5", tab, y - 2.0)
        core.landing(tab, y - 2.0)
        island = x + self.w + 4.0
        middle = y + self.l / 2
        core.box("TopMetal1", x + self.w - 1.5, middle - 1.0, island + 0.82, middle + 1.0)
        core.via("Metal5", "TopMetal1", island, middle)
        core.box("Metal5", island - 0.31, y - 2.4, island + 0.31, middle + 0.31)
        core.via("Metal2", "Metal5", island, y - 2.0)
        core.landing(island, y - 2.0)
        return [(self.nets[1], tab, y - 2.0, "Metal2"), (self.nets[0], island, y - 2.0, "Metal2")]


class Row:
    """Lines of devices side by side, a tie ring round them and a channel of Metal3 tracks below."""

    def __init__(self, tie=None, well=None, oxide=True, indent=0.0):
        self.lines = [[]]
        self.indents = [indent]
        self.tie = tie  # (kind, net)
        self.well = well
        self.oxide = oxide

    @property
    def devices(self):
        return [device for line in self.lines for device in line]

    def add(self, device):
        self.lines[-1].append(device)
        return self

    def line(self, indent=0.0):
        """Further devices go on a new line above, inside the same ring."""
        self.lines.append([])
        self.indents.append(indent)
        return self

    def nets(self):
        names = [self.tie[1]] if self.tie else []
        for device in self.devices:
            for net in (device.nets.values() if isinstance(device.nets, dict) else device.nets):
                if net not in names:
                    names.append(net)
        return names

    def channel_height(self):
        return max(len(self.nets()) * TRACK_PITCH + 0.9, 4.2)

    def draw(self, core, y):
        left = 0.0
        right = left
        terminals = []
        base = reach = y
        for line, indent in zip(self.lines, self.indents):
            x = left + RING_WIDTH + DEVICE_GAP + indent
            for device in line:
                low, high = device.span()
                x -= low
                terminals += device.draw(core, x, base)
                x += high + DEVICE_GAP
            right = max(right, x + RING_WIDTH)
            reach = max(reach, base + max(device.height for device in line))
            base += max(device.height for device in line if not getattr(device, "overhang", False)) + LINE_GAP
        bottom = y + RING_BOTTOM
        top = reach + RING_TOP_GAP + RING_WIDTH

        if self.tie:
            kind, net = self.tie
            core.ring(kind, left, bottom, right, top, RING_WIDTH)
            terminals.append((net, left + RING_WIDTH / 2, bottom + RING_WIDTH / 2))
        if self.well:
            core.box("NWell", left - 0.7, bottom - 0.7, right + 0.7, top + 0.7)
        if self.oxide:
            core.box("ThickGateOx", left - 0.5, bottom - 0.5, right + 0.5, top + 0.5)

        # stubs down to the tracks
        stubs = sorted(terminal[1] for terminal in terminals)
        for first, second in zip(stubs, stubs[1:]):
            if second - first < STUB_SPACE - 1e-6:
                raise SystemExit(f"stubs at {first:.2f} and {second:.2f} um are too close")
        track_y = {net: bottom - 0.9 - i * TRACK_PITCH for i, net in enumerate(shielded(self.nets()))}
        for net, stub_x, stub_y, *layer in terminals:
            if not layer:
                core.via("Metal1", "Metal2", stub_x, stub_y)
            core.box("Metal2", stub_x - 0.145, track_y[net], stub_x + 0.145, stub_y)
            core.via("Metal2", "Metal3", stub_x, track_y[net])
        for net, ty in track_y.items():
            xs = [terminal[1] for terminal in terminals if terminal[0] == net]
            core.tracks.append((net, ty, min(xs), max(xs)))
        return top


def pair_rows():
    """Input pair, ten single-finger units a side, cross-coupled in two rows with a dummy at each end."""
    units = {"A": ("D1", "INN", "source1"), "B": ("D2", "INP", "source2"), "X": ("TAIL", "TAIL", "TAIL")}
    rows = []
    for pattern in ("XABABABABABX", "XBABABABABAX"):
        row = Row(tie=("n", "TAIL"), well=True)
        for letter in pattern:
            row.add(Mos("p", 10, 4, 1, *units[letter]))
        rows.append(row)
    return rows


def dac_rows(columns=4, lines=10):
    """Bank diode and binary units, 1.2u/48u each, spread in point-symmetric pairs over the array."""
    counts = {"u5": 32, "u4": 16, "u3": 8, "u2": 4, "u1": 2, "bank": 132}
    slots = (sum(counts.values()) + 6) // 2
    rows_total = 2 * ((slots + columns - 1) // columns)
    grid = [[None] * columns for _ in range(rows_total)]

    # the odd units and their dummies hold the centre
    half = rows_total // 2
    middle = columns // 2
    centre = [("u0", "dummy"), ("uf", "dummy"), ("uh", "dummy")]
    for k, (first, second) in enumerate(centre):
        column = middle - 2 + k
        grid[half - 1][column] = first
        grid[half][columns - 1 - column] = second

    # pairs spread by largest deficit, so that every bit samples the whole array
    order = [(r, c) for r in range(half) for c in range(columns) if grid[r][c] is None]
    pairs = sum(counts.values()) // 2
    assigned = {net: 0 for net in counts}
    for k, (r, c) in enumerate(order):
        if k < pairs:
            net = max(counts, key=lambda n: counts[n] / 2 * (k + 1) / pairs - assigned[n])
            assigned[net] += 1
        else:
            net = "dummy"
        grid[r][c] = net
        grid[rows_total - 1 - r][columns - 1 - c] = net

    # Ten lines share a ring and a channel, each line with its stubs further along the bars.
    rows = []
    for first in range(0, rows_total, lines):
        row = Row(tie=("n", "VDDA"), well=True)
        for slot, names in enumerate(grid[first:first + lines]):
            if slot:
                row.line()
            for net in names:
                if net == "dummy":
                    row.add(Mos("p", 1.2, 48, 1, "VDDA", "VDDA", "VDDA", slot=slot))
                else:
                    row.add(Mos("p", 1.2, 48, 1, net, "bank", "VDDA", slot=slot))
        rows.append(row)
    return rows


def plan():
    rows = []

    # mirror in common centroid, second stage, DAC turn-around, then the calibration switches
    # with the tie pair and the follower gate mirrored about the centre
    rows.append(Row(tie=("p", "VSS"))
                .add(Mos("n", 8, 16, 1, "VSS", "VSS", "VSS"))
                .add(Mos("n", 8, 16, 1, "D1", "D1", "VSS"))
                .add(Mos("n", 8, 16, 1, "D2", "D1", "VSS"))
                .add(Mos("n", 8, 16, 1, "D2", "D1", "VSS"))
                .add(Mos("n", 8, 16, 1, "D1", "D1", "VSS"))
                .add(Mos("n", 8, 16, 1, "VSS", "VSS", "VSS"))
                .add(Mos("n", 600, 0.5, 30, "OUT", "D2", "VSS"))
                .add(Mos("n", 4, 8, 1, "nref", "nref", "VSS"))
                .add(Mos("n", 4, 8, 1, "bank", "nref", "VSS"))
                .add(Mos("n", 4, 0.5, 1, "INN", "ISO", "IIN"))
                .add(Mos("n", 2, 0.5, 1, "VREF", "PARK", "IIN"))
                .add(Mos("n", 4, 0.5, 1, "fmid", "FOL", "OUT"))
                .add(Mos("n", 1, 0.5, 1, "VREF", "FOL_B", "fmid"))
                .add(Mos("n", 8, 0.5, 1, "INN", "FOL", "fmid"))
                .add(Mos("n", 2, 0.5, 1, "VREF", "TIE", "INN"))
                .add(Mos("n", 2, 0.5, 1, "VREF", "VDDA", "INP"))
                .add(Mos("n", 8, 0.5, 1, "VSS", "VSS", "VSS")))

    # tail, second-stage load, DAC reference, follower PMOS and DAC steering
    pmos = Row(tie=("n", "VDDA"), well=True)
    pmos.add(Mos("p", 20, 2, 2, "tail1", "VBP", "VDDA"))
    pmos.add(Mos("p", 20, 1, 2, "TAIL", "VBPC", "tail1"))
    pmos.add(Mos("p", 180, 2, 18, "out1", "VBP", "VDDA"))
    pmos.add(Mos("p", 180, 1, 18, "OUT", "VBPC", "out1"))
    pmos.add(Mos("p", 2, 2, 1, "ref1", "VBP", "VDDA"))
    pmos.add(Mos("p", 2, 1, 1, "nref", "VBPC", "ref1"))
    pmos.add(Mos("p", 8, 0.5, 1, "fmid", "FOL_B", "OUT"))
    pmos.add(Mos("p", 2, 0.5, 1, "VREF", "FOL", "fmid"))
    for bit in range(5, -1, -1):
        pmos.add(Mos("p", 1, 0.5, 1, "D2", f"T{bit}_B", f"u{bit}"))
        pmos.add(Mos("p", 1, 0.5, 1, "D1", f"T{bit}", f"u{bit}"))
    pmos.add(Mos("p", 1, 0.5, 1, "D1", "VSS", "uf"))
    pmos.add(Mos("p", 1, 0.5, 1, "D1", "CALH_B", "uh"))
    pmos.add(Mos("p", 1, 0.5, 1, "VSS", "CALH", "uh"))
    rows.append(pmos)

    rows += pair_rows()

    # Degeneration halves interleaved one above the other, each line offset by a stub pitch
    # so that the heads' stubs pass beside those below. The Miller capacitor stands beside
    # the stack, clear of the lines above its own.
    passives = Row(oxide=False, indent=3 * STUB_SPACE)
    capacitor = Capacitor(37, 37, "D2", "cz", overhang=True)
    for k, side in enumerate("ABBA"):
        if k:
            passives.line(indent=(3 - k) * STUB_SPACE)
        passives.add(Resistor(5, 80, "TAIL", "source1" if side == "A" else "source2"))
        if not k:
            passives.add(Resistor(1, 28, "OUT", "cz"))
            passives.add(capacitor)
    rows.append(passives)

    rows += dac_rows()
    return rows


def build(path):
    core = Core()
    rows = plan()
    y = 0.0
    for row in rows:
        y += row.channel_height() - RING_BOTTOM
        y = row.draw(core, y)

    # Metal4 spines on the left join a net's tracks across rows and carry the ports
    counts = {}
    for net, *_ in core.tracks:
        counts[net] = counts.get(net, 0) + 1
    spines = shielded([net for net in PORTS if net in counts] + sorted(n for n in counts if counts[n] > 1 and n not in PORTS))
    missing = [net for net in PORTS if net not in counts]
    if missing:
        raise SystemExit(f"ports without a track: {missing}")
    spine_x = {net: -2.0 - i * SPINE_PITCH for i, net in enumerate(spines)}
    for net, ty, x_min, x_max in core.tracks:
        if net in spine_x:
            x_min = spine_x[net]
            core.via("Metal3", "Metal4", x_min, ty)
        core.box("Metal3", x_min - 0.3, ty - 0.15, x_max + 0.3, ty + 0.15)
    for net, sx in spine_x.items():
        ys = [ty for name, ty, *_ in core.tracks if name == net]
        top_y = max(ys) + 0.3
        core.box("Metal4", sx - 0.18, min(ys) - 0.3, sx + 0.18, top_y)
        if net in PORTS:
            core.box("Metal4.pin", sx - 0.18, top_y - 0.6, sx + 0.18, top_y)
            core.text("Metal4.label", net, sx, top_y - 0.3)

    box = core.write(path, "Metal4.label")
    print(f"core: {box.width():.1f} x {box.height():.1f} um, {len(rows)} rows, {len(spines)} spines")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: core.py OUT.gds")
    build(sys.argv[1])
