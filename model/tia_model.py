"""Read error and yield of the auto-ranging TIA, from block parameters at one corner."""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy import stats

# ranges
NOMINAL_OHMS = np.array([10e3, 50e3, 100e3, 200e3, 400e3, 600e3, 800e3, 1e6])
BAND_LOW = np.array([20e-6, 10e-6, 5e-6, 2.5e-6, 1.6667e-6, 1.25e-6, 1e-6, 0.1e-6])
BAND_HIGH = np.array([100e-6, 20e-6, 10e-6, 5e-6, 2.5e-6, 1.6667e-6, 1.25e-6, 1e-6])

CODES = 64
MID_CODE = 32
BITS = 6

# Resistances are measured with this drop across them, as the read bench does.
REFERENCE_DROP = 0.1

# gain calibration: the copy of IBIAS/5, read on 1 MOhm
CAL_CURRENT = 1e-6
CAL_RANGE = 7


@dataclass
class Mismatch:
    """One sigma of each random term, as fractions or volts."""

    opamp_offset: float            # op-amp input offset at mid-code (V)
    trim_unit: float               # one DAC unit's current
    comparator_offset: float       # lsdown's input offset (V)
    resistor_range: np.ndarray     # each range's resistance
    copy: float = 0.0              # gain-calibration copy's current

    def __post_init__(self):
        self.resistor_range = np.broadcast_to(np.asarray(self.resistor_range, dtype=float), (8,))
        values = np.concatenate([[self.opamp_offset, self.trim_unit, self.comparator_offset, self.copy],
                                 self.resistor_range])
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise ValueError("a mismatch sigma is negative or not a number")

    @classmethod
    def none(cls):
        return cls(0.0, 0.0, 0.0, np.zeros(8), 0.0)


@dataclass
class CornerParameters:
    vos_trim: np.ndarray           # follower offset at each code, half-step off (V)
    half_step: float               # offset added by the calibration-only element (V)
    comparator_offset: float       # lsdown trip, OUT - VREF (V)
    compare_gain: float            # OUT movement over one compare clock per volt at the input
    compare_shift: float           # input offset the follower and tie switches add in the compare clock (V)
    opamp_gain: np.ndarray         # DC gain with each range closed, zero to full scale
    resistance: np.ndarray         # each range at REFERENCE_DROP (Ohm)
    resistance_full: np.ndarray    # each range at full_drop (Ohm)
    full_drop: float               # drop of resistance_full (V)
    leakage_drop: np.ndarray       # drop of OUT and VOUT below VREF (V)
    leakage_current: np.ndarray    # into IIN from all eight ranges' open gates (A)
    noise_rms: float = 0.0         # input noise on 1 MOhm, 0.1 Hz to 1 kHz, estimated by .noise (A)
    copy_ratio: float = 1.0        # gain-calibration copy over CAL_CURRENT
    mismatch: Mismatch = field(default_factory=Mismatch.none)

    def __post_init__(self):
        self.vos_trim = np.asarray(self.vos_trim, dtype=float)
        self.opamp_gain = np.asarray(self.opamp_gain, dtype=float)
        self.resistance = np.asarray(self.resistance, dtype=float)
        self.resistance_full = np.asarray(self.resistance_full, dtype=float)
        self.leakage_drop = np.asarray(self.leakage_drop, dtype=float)
        self.leakage_current = np.asarray(self.leakage_current, dtype=float)
        if self.vos_trim.shape != (CODES,):
            raise ValueError(f"trim curve needs {CODES} codes, got {self.vos_trim.shape}")
        for name in ("opamp_gain", "resistance", "resistance_full"):
            if getattr(self, name).shape != (8,):
                raise ValueError(f"{name} needs eight ranges")
        if self.leakage_drop.shape != self.leakage_current.shape or self.leakage_drop.size < 2:
            raise ValueError("leakage needs matching drop and current points, two at least")
        if np.any(np.diff(self.leakage_drop) <= 0):
            raise ValueError("leakage drops must rise")
        values = np.concatenate([self.vos_trim, self.opamp_gain, self.resistance,
                                 self.resistance_full, self.leakage_current,
                                 [self.half_step, self.comparator_offset, self.compare_gain,
                                  self.compare_shift, self.full_drop, self.noise_rms,
                                  self.copy_ratio]])
        if not np.all(np.isfinite(values)):
            raise ValueError("a corner parameter is not a number")
        if (np.any(self.opamp_gain <= 0) or np.any(self.resistance <= 0) or self.compare_gain <= 0
                or self.copy_ratio <= 0):
            raise ValueError("gain, resistance and copy ratio must be positive")


# trim curve

def trim_step(vos_trim):
    """Mean step around mid-code, positive when a higher code lowers the offset."""
    return (vos_trim[MID_CODE - 1] - vos_trim[MID_CODE + 1]) / 2


def trim_reach(vos_trim):
    """Reach of the trim on its weaker side of mid-code."""
    up = vos_trim[0] - vos_trim[MID_CODE]
    down = vos_trim[MID_CODE] - vos_trim[CODES - 1]
    return min(up, down)


def midcode_error(vos_trim):
    """Difference of the two steps around mid-code, in steps."""
    below = vos_trim[MID_CODE - 1] - vos_trim[MID_CODE]
    above = vos_trim[MID_CODE] - vos_trim[MID_CODE + 1]
    return (below - above) / (2 * trim_step(vos_trim))


def code_bits(code):
    return np.array([(code >> k) & 1 for k in range(BITS)])


def bit_weights(vos_trim):
    """Least-squares offset change of each bit (V), LSB first, and the fit residue."""
    codes = np.arange(CODES)
    design = np.column_stack([np.ones(CODES)] + [(codes >> k) & 1 for k in range(BITS)])
    solution, *_ = np.linalg.lstsq(design, vos_trim, rcond=None)
    residue = vos_trim - design @ solution
    return solution[1:], residue


# resistor array

def ratio_sigma(resistor_range):
    """Sigma of the 1 MOhm over 10 kOhm ratio, from the two ranges' own sigmas."""
    return float(np.hypot(resistor_range[0], resistor_range[7]))


def resistor_spread(resistance):
    """Largest deviation of a range's unit value from the mean unit, signed, as a fraction.

    Every range is built from the same unit, so a range drawn with a wrong unit
    count shows here even though each read is taken against its own resistance.
    """
    unit = np.asarray(resistance, dtype=float) / (NOMINAL_OHMS / NOMINAL_OHMS[2])
    deviation = unit / unit.mean() - 1
    return float(deviation[np.argmax(np.abs(deviation))])


# calibration

def decision_threshold(comparator_offset, compare_gain, compare_shift):
    """Follower offset at which a compare clock just reaches lsdown's threshold.

    Over the compare clock OUT - VREF = G (Vos + shift), where the shift is the
    charge the opening follower and closing tie switches leave on the inputs.
    """
    return comparator_offset / compare_gain - compare_shift


def successive_approximation(vos_of_code, half_step, threshold):
    """Final code of the logic's search, and the trial codes with their decisions.

    A trial code keeps its bit when the compare clock drives OUT above lsdown's
    threshold, which needs Vos(code) + half step above the decision threshold.
    """
    code = 0
    trials = []
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        keep = vos_of_code[trial] + half_step > threshold
        trials.append((trial, bool(keep)))
        if keep:
            code = trial
    return code, trials


def calibrate(params):
    """Final code and residual offset (V) after the search, half-step element off."""
    threshold = decision_threshold(params.comparator_offset, params.compare_gain,
                                   params.compare_shift)
    code, _ = successive_approximation(params.vos_trim, params.half_step, threshold)
    return code, params.vos_trim[code]


# reading

def select_range(current):
    """Range the host reads a current on: the highest resistance whose band holds it."""
    for k in range(7, -1, -1):
        if current <= BAND_HIGH[k] * (1 + 1e-9):
            return k
    raise ValueError(f"{current} A is above full scale")


def leakage_into_input(params, drop):
    """Off-gate current into IIN with OUT and VOUT at drop below VREF.

    The leakage points are measured with all eight ranges open; seven stay open
    while one is read.
    """
    return 7 / 8 * np.interp(drop, params.leakage_drop, params.leakage_current)


def resistance_at(params, k, drop):
    slope = (params.resistance_full[k] - params.resistance[k]) / (params.full_drop - REFERENCE_DROP)
    return params.resistance[k] + slope * (drop - REFERENCE_DROP)


def output_drop(params, current, k, residual, resistance_scale=1.0):
    """VREF - VOUT with current into IIN on range k.

    VOUT = VREF - (I + I_leak) R + V_in, with the input V_in = residual + (I R)/A.
    """
    nominal_drop = current * params.resistance[k]
    resistance = resistance_at(params, k, nominal_drop) * resistance_scale
    leakage = leakage_into_input(params, nominal_drop)
    input_voltage = residual + current * resistance / params.opamp_gain[k]
    return (current + leakage) * resistance - input_voltage


def read_error(params, current, k, residual, resistance_scale=1.0, gain=None):
    """Read error as a fraction, against the corner's resistance at REFERENCE_DROP or,
    given the host's gain factor, against gain times the range's nominal value."""
    if current <= 0:
        raise ValueError("current must be positive")
    if gain is None:
        reference = params.resistance[k]
    else:
        reference = gain * NOMINAL_OHMS[k]
    drop = output_drop(params, current, k, residual, resistance_scale)
    return drop / (current * reference) - 1


def gain_factor(params, residual, resistance_scale=1.0, copy_ratio=None, sensor=0.0):
    """The host's one gain factor: the drop on 1 MOhm with the copy on, less the drop
    with it off, over CAL_CURRENT times 1 MOhm. The difference takes out the residual,
    VREF and a steady sensor current.
    """
    if copy_ratio is None:
        copy_ratio = params.copy_ratio
    if copy_ratio <= 0 or sensor < 0:
        raise ValueError("the copy must source current and the sensor cannot be negative")
    on = output_drop(params, sensor + CAL_CURRENT * copy_ratio, CAL_RANGE, residual, resistance_scale)
    off = output_drop(params, sensor, CAL_RANGE, residual, resistance_scale)
    return (on - off) / (CAL_CURRENT * NOMINAL_OHMS[CAL_RANGE])


def full_scale_errors(params, residual, gain, resistance_scale=np.ones(8)):
    """Each range's full-scale transimpedance against gain times nominal, as fractions.

    The host takes each reading as a difference from the range's zero-current
    reading, so the residual drops out.
    """
    errors = np.empty(8)
    for k in range(8):
        span = (output_drop(params, BAND_HIGH[k], k, residual, resistance_scale[k])
                - output_drop(params, 0.0, k, residual, resistance_scale[k]))
        errors[k] = span / (gain * NOMINAL_OHMS[k] * BAND_HIGH[k]) - 1
    return errors


def read_points():
    """Currents over 0.1 to 100 uA: every band end and a few points inside each band."""
    points = []
    for k in range(8):
        points.extend(np.geomspace(BAND_LOW[k], BAND_HIGH[k], 4))
    return np.array(sorted(points))


def worst_read_error(params, residual, resistance_scale=np.ones(8), noise_sigmas=3.0, gain=None):
    """Largest |error| over 0.1 to 100 uA with auto-ranging, and where it falls.

    With a gain factor the error is taken against gain times nominal, as the host
    reads after the one-point calibration.

    Noise adds noise_sigmas times its rms over the current read. The rms comes from
    .noise of the closed loop, so for a clocked part it is an estimate. The 1 MOhm
    figure stands for every range: a lower Rf adds current noise as 1/sqrt(Rf),
    while its band's currents rise as 1/Rf.
    """
    worst, where = -1.0, None
    for current in read_points():
        k = select_range(current)
        error = read_error(params, current, k, residual, resistance_scale[k], gain)
        error = abs(error) + noise_sigmas * params.noise_rms / current
        if error > worst:
            worst, where = error, (current, k)
    return worst, where


# yield

def yield_estimate(params, samples=2000, seed=1, limit=0.01, calibrated=False):
    """Share of parts whose worst read error stays within the limit, and each part's worst error.

    Calibrated, each part is read against the absolute nominal values after its own
    one-point gain calibration on 1 MOhm. Both ways draw the same parts for a seed.
    """
    rng = np.random.default_rng(seed)
    mismatch = params.mismatch
    weights, _ = bit_weights(params.vos_trim)
    bits = np.array([code_bits(c) for c in range(CODES)])
    units_per_bit = 2.0 ** np.arange(BITS)

    worst = np.empty(samples)
    for n in range(samples):
        offset = rng.normal(0, mismatch.opamp_offset)
        bit_error = rng.normal(0, mismatch.trim_unit / np.sqrt(units_per_bit))
        half_error = rng.normal(0, mismatch.trim_unit)
        comparator = params.comparator_offset + rng.normal(0, mismatch.comparator_offset)
        resistor = 1 + rng.normal(0, mismatch.resistor_range)
        copy = params.copy_ratio * (1 + rng.normal(0, mismatch.copy))

        vos = params.vos_trim + offset + bits @ (weights * bit_error)
        half_step = params.half_step * (1 + half_error)
        threshold = decision_threshold(comparator, params.compare_gain, params.compare_shift)
        code, _ = successive_approximation(vos, half_step, threshold)
        sample = replace(params, vos_trim=vos)
        gain = None
        if calibrated:
            gain = gain_factor(sample, vos[code], resistor[CAL_RANGE], copy)
        worst[n], _ = worst_read_error(sample, vos[code], resistor, gain=gain)
    return np.mean(worst <= limit), worst


def yield_lower_bound(passed, samples, confidence=0.95):
    """One-sided Clopper-Pearson lower bound of a yield from passed of samples."""
    if not 0 <= passed <= samples or samples < 1:
        raise ValueError("passed must lie between 0 and samples")
    if passed == 0:
        return 0.0
    return float(stats.beta.ppf(1 - confidence, passed, samples - passed + 1))
