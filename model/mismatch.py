"""Local mismatch of the matched devices, from the kit's mismatch parameters and the drawn areas."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MOS_MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
RESISTOR_MODEL = "rhigh"
MOS_TERMS = ("delvto", "factuo", "dw", "dl")

# nets, as named in the cells
OPAMP_INPUTS = ("inn", "inp")
COMPARATOR_INPUTS = ("inp", "inn")
ARRAY_INPUT = "iin"
SUPPLY_LOW = "vss"

# gain copy, (gate, drain) of each group: the IBIAS mirror's input and output,
# then the PMOS reference and the one-unit copy
GAIN_COPY_GROUPS = (("dp", "dp"), ("dp", "ng"), ("vbpg", "pg"), ("gate", "pc"))


class MismatchError(ValueError):
    pass


# numbers

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


def spice_number(text):
    """A SPICE value with an optional scale suffix, as a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MismatchError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return value


# kit parameters

@dataclass(frozen=True)
class Kit:
    delvto: dict            # Vth sigma times sqrt(area in um2), V, by polarity
    factuo: dict            # current-factor sigma times sqrt(area in um2), by polarity
    dw: dict                # width sigma of one instance (m), by polarity
    dl: dict                # length sigma of one instance (m), by polarity
    rhigh_smm: float        # sheet sigma times sqrt(area in um2), percent
    rhigh_width_cut: float  # drawn width less the width the resistor model sees (m)


def models_folder(header):
    """The kit's ngspice model folder, from the corner library the header loads."""
    match = re.search(r"^\s*\.lib\s+(\S*cornerMOShv\.lib)\s", header, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MismatchError("the header loads no cornerMOShv.lib")
    return Path(match.group(1)).parent


def read_parameter(text, name, source):
    match = re.search(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)", text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MismatchError(f"{name} not found in {source}")
    return positive(spice_number(match.group(1)), name)


def positive(value, name):
    if not math.isfinite(value) or value <= 0:
        raise MismatchError(f"{name} must be a positive number, got {value}")
    return value


def block(text, start, continues):
    """The first line that matches start, and the lines after it while they match continues."""
    lines = text.splitlines()
    for first, line in enumerate(lines):
        if re.match(start, line, re.IGNORECASE):
            for last in range(first + 1, len(lines)):
                if not re.match(continues, lines[last], re.IGNORECASE):
                    return "\n".join(lines[first:last])
            return "\n".join(lines[first:])
    return None


def read_kit(folder):
    folder = Path(folder)
    mos_file = folder / "sg13g2_moshv_mismatch.lib"
    resistor_file = folder / "resistors_mod_mismatch.lib"
    for path in (mos_file, resistor_file):
        if not path.is_file():
            raise MismatchError(f"{path} is missing")

    mos = mos_file.read_text(errors="replace")
    terms = {term: {} for term in MOS_TERMS}
    for polarity in ("nmos", "pmos"):
        for term in MOS_TERMS:
            terms[term][polarity] = read_parameter(mos, f"sg13g2_hv_{polarity}_{term}_mm", mos_file)

    resistors = resistor_file.read_text(errors="replace")
    card = block(resistors, r"\s*\.model\s+rmod_rhigh\s+r3_cmc\b", r"\s*\+")
    if card is None:
        raise MismatchError(f"model rmod_rhigh not found in {resistor_file}")
    smm = re.search(r"\bsmm_rsh\s*=\s*(\S+)", card, re.IGNORECASE)
    if not smm:
        raise MismatchError(f"smm_rsh not found in rmod_rhigh of {resistor_file}")

    # The subcircuit hands the model W = w less a fixed cut, and r3_cmc scales
    # its sheet mismatch with that width.
    subckt = block(resistors, r"\s*\.subckt\s+rhigh\b", r"(?!\s*\.ends)")
    cut = re.search(r"\bweff\s*=\s*w\s*-\s*(\S+)", subckt or "", re.IGNORECASE)
    if not cut:
        raise MismatchError(f"the width rhigh hands its model was not found in {resistor_file}")
    return Kit(delvto=terms["delvto"], factuo=terms["factuo"], dw=terms["dw"], dl=terms["dl"],
               rhigh_smm=positive(spice_number(smm.group(1)), "smm_rsh"),
               rhigh_width_cut=positive(spice_number(cut.group(1)), "rhigh width cut"))


# netlist

@dataclass(frozen=True)
class Device:
    path: str           # instance path inside its cell (x23, xamp.xm1)
    model: str
    nodes: tuple
    w: float            # m
    l: float            # m
    m: float = 1.0

    @property
    def polarity(self):
        return MOS_MODELS.get(self.model)

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def channel(self):
        """Drain and source of a MOS, or the two ends of a resistor, in netlist order."""
        if self.polarity:
            return (self.nodes[0], self.nodes[2])
        return (self.nodes[0], self.nodes[1])


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_cells(text):
    """Each subcircuit's ports and instances (name, nodes, model, parameters)."""
    cells, current = {}, None
    for line in logical_lines(text):
        tokens = line.replace(" = ", "=").split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise MismatchError(f"unnamed subcircuit: {line}")
            current = tokens[1]
            cells[current] = ([t for t in tokens[2:] if "=" not in t], [])
        elif tokens[0] == ".ends":
            current = None
        elif current and tokens[0].startswith("x"):
            positional = [t for t in tokens if "=" not in t]
            parameters = dict(t.split("=", 1) for t in tokens if "=" in t)
            if len(positional) < 3:
                raise MismatchError(f"instance without nodes: {line}")
            cells[current][1].append((positional[0], tuple(positional[1:-1]), positional[-1], parameters))
    return cells


def flatten(cells, name, prefix="", mapping=None):
    """Every MOS and rhigh of a cell, with nodes and paths of nested cells expanded."""
    if name not in cells:
        raise MismatchError(f"cell {name} is not in the netlist")
    ports, instances = cells[name]
    mapping = mapping or {port: port for port in ports}

    def node(n):
        if n in mapping or n == "0":
            return mapping.get(n, n)
        return prefix + n

    devices = []
    for instance, nodes, model, parameters in instances:
        nodes = tuple(node(n) for n in nodes)
        path = prefix + instance
        if model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(nodes):
                raise MismatchError(f"{path} has {len(nodes)} nodes for {model}'s {len(inner_ports)} ports")
            devices += flatten(cells, model, path + ".", dict(zip(inner_ports, nodes)))
        elif model in MOS_MODELS or model == RESISTOR_MODEL:
            try:
                size = [spice_number(parameters[key]) for key in ("w", "l")]
                count = spice_number(parameters.get("m", "1"))
            except KeyError as missing:
                raise MismatchError(f"{path} has no {missing.args[0]}") from None
            devices.append(Device(path, model, nodes, size[0], size[1], count))
    return devices


# device sigmas

def area_um2(device):
    return device.m * device.w * device.l * 1e12


def threshold_sigma(kit, device):
    """delvto sigma = delvto_mm / sqrt(m w l)."""
    return kit.delvto[device.polarity] / math.sqrt(area_um2(device))


def beta_sigma(kit, device):
    """Current-factor sigma: factuo_mm / sqrt(m w l), with dw / w and dl / l of the instance."""
    polarity = device.polarity
    return math.sqrt((kit.factuo[polarity] ** 2 / area_um2(device))
                     + (kit.dw[polarity] / device.w) ** 2 + (kit.dl[polarity] / device.l) ** 2)


def resistor_sigma(kit, device):
    """Sheet sigma = smm_rsh / sqrt(m (w - cut) l), as r3_cmc draws it, as a fraction.

    The kit draws this term with a mean of one sigma, so only equal units cancel it;
    we give the spread about that mean. The width and length terms (0.04 % against
    0.30 % on a 2 x 141 um unit) are left out.
    """
    width = device.w - kit.rhigh_width_cut
    if width <= 0:
        raise MismatchError(f"{device.path} is narrower than the kit's width cut")
    return kit.rhigh_smm / 100 / math.sqrt(device.m * width * device.l * 1e12)


def current_sigma(kit, devices, gm, ids):
    """Sigma of the summed current of parallel devices (A): each adds gm sigma(Vth) and I sigma(beta)."""
    variance = sum((g * threshold_sigma(kit, d)) ** 2 + (i * beta_sigma(kit, d)) ** 2
                   for d, g, i in zip(devices, gm, ids))
    return math.sqrt(variance)


def group_sigma(kit, devices, gm_over_i):
    """Relative current sigma of parallel devices at one current density."""
    if not devices:
        raise MismatchError("an empty device group")
    shares = np.array([d.m * d.w / d.l for d in devices])
    shares = shares / shares.sum()
    return current_sigma(kit, devices, gm_over_i * shares, shares)


def chain_sigma(kit, stages):
    """Relative sigma of a mirror chain's output, from (devices, gm/I) of each input and output group.

    Every group's current error passes to the output at full weight, so the variances add.
    """
    if not stages:
        raise MismatchError("a mirror chain needs its groups")
    return math.sqrt(sum(group_sigma(kit, devices, ratio) ** 2 for devices, ratio in stages))


# resistor networks

def network_resistors(devices, start, end):
    """The rhigh devices reached from end without passing through start."""
    resistors = [d for d in devices if d.model == RESISTOR_MODEL]
    found, nodes, frontier = [], {end}, [end]
    while frontier:
        here = frontier.pop()
        for resistor in resistors:
            if here in resistor.channel and resistor not in found:
                found.append(resistor)
                for other in resistor.channel:
                    if other != start and other not in nodes:
                        nodes.add(other)
                        frontier.append(other)
    if not any(start in r.channel for r in found):
        raise MismatchError(f"no resistor path from {start} to {end}")
    return found


def network_shares(kit, resistors, start, end):
    """Sensitivity of the network's resistance to each resistor, d ln R / d ln R_i.

    R_i is taken as its squares, l / (w - cut). The shares add to one, and a
    network of N equal units gives 1/N each, in any series-parallel form.
    """
    nodes = sorted({n for r in resistors for n in r.channel} - {start, end})
    index = {n: k for k, n in enumerate(nodes)}
    squares = np.array([r.l / (r.w - kit.rhigh_width_cut) / r.m for r in resistors])
    conductance = 1 / squares

    # nodal analysis with start at 1 V and end at 0 V
    matrix = np.zeros((len(nodes), len(nodes)))
    drive = np.zeros(len(nodes))
    for g, r in zip(conductance, resistors):
        a, b = r.channel
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += g
                if there in index:
                    matrix[index[here], index[there]] -= g
                elif there == start:
                    drive[index[here]] += g
    voltage = np.linalg.solve(matrix, drive) if nodes else np.zeros(0)

    def level(n):
        return 1.0 if n == start else 0.0 if n == end else voltage[index[n]]

    currents = np.array([g * (level(r.channel[0]) - level(r.channel[1]))
                         for g, r in zip(conductance, resistors)])
    total = sum(c if r.channel[0] == start else -c
                for c, r in zip(currents, resistors) if start in r.channel)
    return currents ** 2 * squares / total


def network_sigma(kit, resistors, start, end):
    """Relative sigma of a network of independent resistors: shares times each one's sigma."""
    shares = network_shares(kit, resistors, start, end)
    sigmas = np.array([resistor_sigma(kit, r) for r in resistors])
    return float(np.sqrt(np.sum((shares * sigmas) ** 2)))


# matched groups

@dataclass
class InputStage:
    pair: tuple         # devices of each side
    mirror: tuple       # load devices of each side
    drains: tuple       # pair drain of each side
    sources: tuple      # pair source of each side


def mos_devices(devices):
    return [d for d in devices if d.polarity]


def input_stage(devices, inputs):
    """Pair gated by the two inputs, and the mirror load on its drains, side by side."""
    mos = mos_devices(devices)
    pair = tuple([d for d in mos if d.gate == gate] for gate in inputs)
    if not all(pair):
        raise MismatchError(f"no input pair on {inputs[0]} and {inputs[1]}")
    if len({d.polarity for d in pair[0] + pair[1]}) != 1:
        raise MismatchError("the input pair mixes polarities")

    pair_nodes = {n for side in pair for d in side for n in d.channel}
    load = [d for d in mos if d not in pair[0] + pair[1]
            and d.gate in pair_nodes and pair_nodes & set(d.channel)]
    if not load:
        raise MismatchError("no mirror load on the pair's drains")
    drains, sources, mirror = [], [], []
    for side in pair:
        side_nodes = {n for d in side for n in d.channel}
        drain = {n for d in load for n in d.channel} & side_nodes
        if len(drain) != 1 or len(side_nodes) != 2:
            raise MismatchError(f"the side on {side[0].gate} has no single drain and source")
        drains.append(drain.pop())
        sources.append((side_nodes - {drains[-1]}).pop())
        mirror.append([d for d in load if drains[-1] in d.channel])
    if not all(mirror):
        raise MismatchError("no mirror load on the pair's drains")
    return InputStage(pair, tuple(mirror), tuple(drains), tuple(sources))


def degeneration(devices, stage):
    """Resistors of each side between the pair's source and a common tail."""
    sides, tails = [], set()
    for source in stage.sources:
        side = [r for r in devices if r.model == RESISTOR_MODEL and source in r.channel]
        if not side:
            raise MismatchError(f"no degeneration resistor on {source}")
        tails |= {n for r in side for n in r.channel} - {source}
        sides.append(side)
    if len(tails) != 1:
        raise MismatchError("the degeneration resistors meet no single tail")
    return tuple(sides), tails.pop()


def dac_units(devices, stage):
    """Sources that the trim DAC's switches steer into the pair's drains, on their common gate.

    A unit whose node can also be dumped to the low supply (the half-step element) is
    left out, since it is dumped at mid-code.
    """
    mos = mos_devices(devices)
    matched = stage.pair[0] + stage.pair[1] + stage.mirror[0] + stage.mirror[1]
    drains = set(stage.drains)
    switches = [d for d in mos if d not in matched and drains & set(d.channel)]
    nodes = {n for d in switches for n in d.channel} - drains
    nodes -= {n for d in mos if d not in switches and SUPPLY_LOW in d.channel for n in d.channel}
    units = [d for d in mos if d not in switches and d not in matched and nodes & set(d.channel)]
    if not units:
        raise MismatchError("no DAC units steered into the pair's drains")
    if len({d.gate for d in units}) != 1:
        raise MismatchError("the DAC units share no single gate")
    return units


def gain_copy_groups(devices):
    """Input and output groups of the gain copy's two mirrors, by gate and drain node."""
    mos = mos_devices(devices)
    groups = []
    for gate, drain in GAIN_COPY_GROUPS:
        group = [d for d in mos if d.gate == gate and drain in d.channel]
        if not group:
            raise MismatchError(f"no device of the gain copy with gate {gate} on {drain}")
        groups.append(group)
    return groups


# offsets

@dataclass
class OperatingPoint:
    gm: dict            # by device path (S)
    gmb: dict
    ids: dict           # (A)

    def total(self, quantity, devices):
        values = [abs(getattr(self, quantity)[d.path]) for d in devices]
        return float(sum(values))

    def each(self, quantity, devices):
        return [abs(getattr(self, quantity)[d.path]) for d in devices]


def stage_current_sigma(kit, devices, op):
    return current_sigma(kit, devices, op.each("gm", devices), op.each("ids", devices))


def input_offset(kit, stage, op, degeneration=None, drops=(0.0, 0.0), units=()):
    """Input offset sigma (V) of a mirror-loaded pair, by term and in total.

    A side's pair error acts at its gate as sigma(I)/gm. Its degeneration Rs adds
    (1 + gmb/gm) V_Rs sigma(Rs), since the source and the well move together. The
    mirror's and the DAC's current errors are referred through the degenerated
    transconductance gm / (1 + (gm + gmb) Rs).
    """
    pair = degenerated = 0.0
    transconductance = []
    for side in range(2):
        devices = stage.pair[side]
        gm, gmb, current = (op.total(q, devices) for q in ("gm", "gmb", "ids"))
        if gm <= 0 or current <= 0:
            raise MismatchError(f"the pair side on {devices[0].gate} carries no current")
        pair += (stage_current_sigma(kit, devices, op) / gm) ** 2
        resistance = 0.0
        if degeneration is not None:
            resistors, tail = degeneration
            drop = abs(drops[side])
            resistance = drop / current
            sigma = network_sigma(kit, resistors[side], stage.sources[side], tail)
            degenerated += ((1 + gmb / gm) * drop * sigma) ** 2
        transconductance.append(gm / (1 + (gm + gmb) * resistance))

    referred = float(np.mean(transconductance))
    mirror = sum(stage_current_sigma(kit, side, op) ** 2 for side in stage.mirror) / referred ** 2
    dac = (stage_current_sigma(kit, units, op) / referred) ** 2 if units else 0.0
    terms = {"pair": pair, "degeneration": degenerated, "mirror": mirror, "dac": dac}
    terms = {name: math.sqrt(value) for name, value in terms.items()}
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


# the macro's matched groups

@dataclass
class Matched:
    opamp: InputStage
    degeneration: tuple     # resistors of each side, and the tail
    units: list             # DAC units steered at mid-code
    comparator: InputStage
    copy: list              # gain copy's mirror groups
    ranges: list            # resistors of each range, IIN to REk


def find_matched(cells):
    core = flatten(cells, "core")
    opamp = input_stage(core, OPAMP_INPUTS)
    comparator = input_stage(flatten(cells, "lsdown"), COMPARATOR_INPUTS)
    array = flatten(cells, "fbarray")
    ranges = [network_resistors(array, ARRAY_INPUT, f"re{k}") for k in range(8)]
    return Matched(opamp, degeneration(core, opamp), dac_units(core, opamp), comparator,
                   gain_copy_groups(flatten(cells, "gaincal")), ranges)


def range_sigmas(kit, matched):
    return np.array([network_sigma(kit, resistors, ARRAY_INPUT, f"re{k}")
                     for k, resistors in enumerate(matched.ranges)])


def array_unit_sigma(kit, matched):
    """Sheet sigma of the array's unit, as the RMS over every range's resistors."""
    resistors = [r for resistors in matched.ranges for r in resistors]
    return math.sqrt(np.mean([resistor_sigma(kit, r) ** 2 for r in resistors]))


def unit_sigma(kit, units, op):
    """Relative current sigma of one DAC unit, taken on the smallest device.

    The extracted DAC has one device a unit, while a schematic draws each bit as one.
    """
    unit = min(units, key=area_um2)
    gm_over_i = op.total("gm", [unit]) / op.total("ids", [unit])
    return math.hypot(gm_over_i * threshold_sigma(kit, unit), beta_sigma(kit, unit))


def copy_sigma(kit, groups, op):
    stages = [(group, op.total("gm", group) / op.total("ids", group)) for group in groups]
    return chain_sigma(kit, stages)
