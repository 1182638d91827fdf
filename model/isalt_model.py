"""Isalt model of the threshold, its trim, supply coupling, noise and dark counts."""
import dataclasses
import math
import random

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

THRESHOLD = 0.25
CODES = range(32)
MIDSCALE = 16


class ModelError(Exception):
    """Parameters that the model cannot use."""


@dataclasses.dataclass(frozen=True)
class Strobe:
    """What the comparator sees at one code, averaged over its integration time after the strobe."""
    sink_a: float       # DAC current drawn from pair drain A
    sink_b: float       # pedestal current drawn from pair drain B
    anode_error: float  # anode less TEST, left by the reset switch's injection
    vref_kick: float    # VREF less its board level, left by the window's opening


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, in SI units."""
    pair_gm: float
    tail_current: float
    strobe: dict
    vref: float = THRESHOLD

    def at(self, code):
        if code not in self.strobe:
            raise ModelError(f"no block figures for code {code}")
        return self.strobe[code]


def design_parameters(unit=0.625e-6, pair_gm=250e-6, tail_current=100e-6):
    """The plan's design point: ideal binary sinks, 15.5 units of pedestal, no injection or kick."""
    strobe = {code: Strobe(code * unit, 15.5 * unit, 0.0, 0.0) for code in CODES}
    return Parameters(pair_gm, tail_current, strobe)


DESIGN = design_parameters()


# pair

def overdrive(p):
    """Square-law overdrive of each pair device at balance."""
    return p.tail_current / p.pair_gm


def pair_current_difference(vd, p):
    """I_A - I_B of the pair for an input difference vd = VREF - ANODE."""
    share = vd / (2 * overdrive(p))
    if abs(share) >= 1:
        return math.copysign(p.tail_current, vd)
    return p.pair_gm * vd * math.sqrt(1 - share ** 2)


def pair_input(difference, p):
    """The input difference vd at which the pair's currents differ by difference."""
    if abs(difference) >= p.tail_current:
        raise ModelError(f"{difference * 1e6:.1f} uA is more than the pair's {p.tail_current * 1e6:.1f} uA")
    low, high = -2 * overdrive(p), 2 * overdrive(p)
    for _ in range(60):
        middle = (low + high) / 2
        if pair_current_difference(middle, p) < difference:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# threshold

def sink_difference(code, p):
    """Current drawn from drain A less that from drain B."""
    strobe = p.at(code)
    return strobe.sink_a - strobe.sink_b


def trip_point(code, p, offset=0.0):
    """TEST level above which the comparator decides 1, at a trim code.

    The latch decides on the balance of the drain currents: I_A - I_B of the pair must equal the sink
    difference. The pair sees VREF with its kick against the anode, which sits anode_error off TEST.
    """
    strobe = p.at(code)
    return p.vref + strobe.vref_kick + offset - strobe.anode_error - pair_input(sink_difference(code, p), p)


def lsb(code, p):
    """Trip step from code to code + 1."""
    return trip_point(code, p) - trip_point(code + 1, p)


def systematic_offset(code, p):
    """Terms of the trip point less VREF at a code, each in V."""
    strobe = p.at(code)
    balanced = pair_input(sink_difference(code, p), p)
    ideal = pair_input((code - 15.5) * unit_current(p), p)
    return {
        "vref_kick": strobe.vref_kick,
        "reset_injection": -strobe.anode_error,
        "ideal_correction": -ideal,
        "sink_error": ideal - balanced,
    }


def unit_current(p):
    """One DAC unit, from the full-scale and zero codes."""
    return (p.at(31).sink_a - p.at(0).sink_a) / 31


# trim

def search(trip_at, level=THRESHOLD, offset=0.0):
    """The code that the successive-approximation search ends on, TEST at level.

    A decision of 1 (TEST above the trip point) clears the bit under trial, 0 keeps it.
    """
    code = MIDSCALE
    for bit in (4, 3, 2, 1, 0):
        if level > trip_at(code) + offset:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code


def residual(found_code, p, offset=0.0):
    """Trip point less the threshold at a found code."""
    return trip_point(found_code, p, offset) - THRESHOLD


def correction_drift(code, trimmed, other):
    """How far the correction of a code against mid-scale moves from the trim temperature to another.

    A part trimmed to code c carries trip(c) - trip(MIDSCALE) of correction, and the steps that make it
    drift with temperature, so its residual moves by the change of that difference.
    """
    correction = trip_point(code, trimmed) - trip_point(MIDSCALE, trimmed)
    return trip_point(code, other) - trip_point(MIDSCALE, other) - correction


# random offset

@dataclasses.dataclass(frozen=True)
class Device:
    """A matched device: its width and length in um, count, and its current gain to the input."""
    name: str
    width: float
    length: float
    count: int
    gain: float      # input-referred volts per volt of threshold shift
    vth_area: float  # threshold mismatch times root area, V um
    beta_area: float  # current factor mismatch times root area, um
    beta_gain: float  # input-referred volts per unit of relative current factor


def offset_sigma(devices):
    """Input-referred offset sigma of independent devices, each by Pelgrom's law."""
    total = 0.0
    for device in devices:
        root_area = math.sqrt(device.width * device.length * device.count)
        total += (device.gain * device.vth_area / root_area) ** 2
        total += (device.beta_gain * device.beta_area / root_area) ** 2
    return math.sqrt(total)


def offset_samples(sigma, count, seed):
    """Random offsets, with a fixed seed."""
    generator = random.Random(seed)
    return [generator.gauss(0.0, sigma) for _ in range(count)]


# supply

def scaled(p, factor):
    """Parameters with the bias current scaled: sinks and tail follow it, and the square-law pair's gm its
    root. The anode error and the VREF kick stay."""
    strobe = {code: dataclasses.replace(figures, sink_a=figures.sink_a * factor, sink_b=figures.sink_b * factor)
              for code, figures in p.strobe.items()}
    return Parameters(p.pair_gm * math.sqrt(factor), p.tail_current * factor, strobe, p.vref)


def supply_coupling(code, p, bias_slope, step):
    """Trip movement at a code for an AVDD step, from the bias branch's supply slope (per V)."""
    return trip_point(code, scaled(p, 1 + bias_slope * step)) - trip_point(code, p)


# noise

def input_noise(p, temperature, bandwidth, anode_capacitance, reference_capacitance, sink_gm, gamma=2 / 3):
    """Input-referred rms noise: channel noise of the pair and of the sinks over the bandwidth, and kT/C of
    the anode and of VREF's filter. Flicker noise is left out."""
    kelvin = temperature + CELSIUS
    channel = 4 * BOLTZMANN * kelvin * gamma * bandwidth
    pair = channel * 2 / p.pair_gm
    sinks = channel * sink_gm / p.pair_gm ** 2
    sampled = BOLTZMANN * kelvin * (1 / anode_capacitance + 1 / reference_capacitance)
    return math.sqrt(pair + sinks + sampled)


# dark counts

def dark_count_probability(dark_count_rate, gate_length):
    """Probability that a dark gate holds at least one count: 1 - exp(-DCR x gate length)."""
    if dark_count_rate < 0 or gate_length < 0:
        raise ModelError("dark count rate and gate length must not be negative")
    return -math.expm1(-dark_count_rate * gate_length)


def gates_per_dark_count(dark_count_rate, gate_length):
    return 1 / dark_count_probability(dark_count_rate, gate_length)
