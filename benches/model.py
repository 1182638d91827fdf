#!/usr/bin/env python3
"""Isalt model against the transistors; run by the sign-off tool once per corner."""
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent / "model"))

import isalt_model as model  # noqa: E402
from cpu_time import print_children_time  # noqa: E402
from command import AVDD_RANGE, environment, report  # noqa: E402
from gated import (BREAKDOWN, BenchError, Simulator, header_at, kit, run_deck, trim, trip_levels,  # noqa: E402
                   worst_shift, write_spiceinit)

CORE_DECK = BENCHES / "model_core.spice"
STANDARD_CELLS = kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# the model is compared with the transistors at these codes
CODES = (0, 15, 31)

# The transistors' trip points are searched to 0.5 mV within 10 mV of the model. Beyond it the row fails
# anyway, so a far trip point, as with a planted pair fault, is bracketed first and found to 5% of its
# distance from the model, which takes about 10 gates instead of 17.
TRIP_RESOLUTION = 0.0005
FAR_RESOLUTION = 0.05

# gate timing of the block runs, in ns
GATE_START = 1.0
STROBE = 10.0

# latch outputs in the strobe runs, shorted, and in the pair's ac runs, open
LATCH_SHORT = 1.0
LATCH_OPEN = 1e12

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def code_bits(code):
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} is not a 5-bit code")
    return {f"code_bit{bit}": (code >> bit) & 1 for bit in range(5)}


def parse_figures(text, names):
    """The named 'name = number' lines of a block run; a missing or garbled one fails."""
    found = {}
    for name, value in FIGURE.findall(text):
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the block run printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


STROBE_FIGURES = ("sink_a", "sink_b", "anode_level", "vref_level", "integration_ns")
PAIR_FIGURES = ("pair_gm", "tail_current", "stepped_tail_current")

# the supply row's step, inside AVDD's range
SUPPLY_STEP = 0.3


def strobe_control(levels, avdd):
    """Control lines of one transient per (code, TEST level)."""
    lines = []
    for code, level in levels:
        for name, value in code_bits(code).items():
            lines.append(f"alterparam {name} = {value}")
        lines += [
            f"alterparam test_level = {level:.6f}",
            "reset",
            f"tran 5p {GATE_START + STROBE + 2.5:g}n 0 20p",
            "let common = (v(outp) + v(outn)) / 2",
            f"meas tran release when v(clk_h) = {avdd / 2:g} rise=1 from={GATE_START + STROBE:g}n",
            "set release = $&release",
            "meas tran regenerate when common = 0.5 rise=1 from=$release",
            "set regenerate = $&regenerate",
            "meas tran sink_a avg i(vsplit_da) from=$release to=$regenerate",
            "meas tran sink_b avg i(vsplit_db) from=$release to=$regenerate",
            "meas tran anode_level avg v(anode) from=$release to=$regenerate",
            "meas tran vref_level avg v(vref) from=$release to=$regenerate",
            "let integration_ns = (regenerate - release) * 1e9",
            f"echo \"code {code}\"",
            "print sink_a sink_b anode_level vref_level integration_ns",
            "rusage time",
        ]
    return lines


def supply_step(avdd):
    """300 mV up, or down where up would leave the range."""
    return SUPPLY_STEP if avdd + SUPPLY_STEP <= AVDD_RANGE[1] + 1e-6 else -SUPPLY_STEP


def pair_control(avdd):
    """Transconductance of the pair at the track state, from two ac runs at the latch outputs.

    With the latch in reset, the output difference carries the drain current difference through the
    reset switches. An input on the anode side and a current drawn from drain A give it in the same
    ratio as the pair's transconductance, whatever the switches' resistance.
    """
    return [
        "alterparam track = 1",
        "reset",
        "op",
        "let tail_current = i(vsense_tail)",
        "set tail_current = $&tail_current",
        "alter @vinput[acmag] = 1",
        "ac lin 1 1meg 1meg",
        "let input_gain = real(v(outn) - v(outp))",
        "set input_gain = $&input_gain",
        "alter @vinput[acmag] = 0",
        "alter @iprobe_da[acmag] = 1",
        "ac lin 1 1meg 1meg",
        "let sink_gain = real(v(outn) - v(outp))",
        "alter @iprobe_da[acmag] = 0",
        "let pair_gm = $input_gain / sink_gain",
        "let tail_current = $tail_current",
        "print pair_gm tail_current",
        f"alter vavdd = {avdd + supply_step(avdd):g}",
        "op",
        "let stepped_tail_current = i(vsense_tail)",
        "print stepped_tail_current",
        "rusage time",
    ]


class BlockRuns:
    """Block simulations of the analog core that give the model's parameters at one corner."""

    def __init__(self, folder, header, netlist, temperature=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)
        self.header = Path(header) if temperature is None else header_at(header, self.folder, temperature)
        self.netlist = Path(netlist)
        self.count = 0

    def deck(self, control, avdd, dvdd, cathode, latch_short=LATCH_OPEN):
        template = CORE_DECK.read_text().splitlines()
        parameters = {"test_level": model.THRESHOLD, "cathode": cathode, "t_start": f"{GATE_START}n",
                      "track": 0, "latch_short": latch_short, **code_bits(model.MIDSCALE)}
        lines = [template[0], f".include {self.header}", f".include {self.netlist}", f".include {STANDARD_CELLS}",
                 f".param vdd = {avdd}", f".param dvdd = {dvdd}"]
        lines += [f".param {name} = {value}" for name, value in parameters.items()]
        lines += template[1:]
        lines += [".control", "set num_threads=1"] + control + [".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, name, control, avdd, dvdd, cathode, latch_short=LATCH_OPEN):
        self.count += 1
        deck = self.deck(control, avdd, dvdd, cathode, latch_short)
        return run_deck(self.folder, f"block{self.count:02d}_{name}", deck)

    def pair(self, avdd, dvdd, cathode):
        log = self.run("pair", pair_control(avdd), avdd, dvdd, cathode)
        return parse_figures(log, PAIR_FIGURES)

    def strobe(self, levels, avdd, dvdd, cathode):
        """{code: model.Strobe} for each (code, TEST level)."""
        log = self.run("strobe", strobe_control(levels, avdd), avdd, dvdd, cathode, LATCH_SHORT)
        return strobe_figures(log, levels)


def strobe_figures(log, levels):
    """{code: model.Strobe} from a strobe run's log, each code's figures after its 'code N' line."""
    sections = re.split(r"^code (\d+)\s*$", log, flags=re.M)
    found = {}
    for index in range(1, len(sections), 2):
        found[int(sections[index])] = parse_figures(sections[index + 1], STROBE_FIGURES)
    strobe = {}
    for code, level in levels:
        if code not in found:
            raise BenchError(f"the block run gave no figures for code {code}")
        figures = found[code]
        strobe[code] = model.Strobe(figures["sink_a"], figures["sink_b"], figures["anode_level"] - level,
                                    figures["vref_level"] - model.THRESHOLD)
    return strobe


def block_parameters(blocks, codes, avdd, dvdd, cathode=BREAKDOWN - 1.0):
    """The model's parameters at the trim bias, and the bias branch's supply slope (per V) from the tail
    current at the stepped AVDD.

    Each code's block run sits at the design point's trip level with the latch outputs shorted, so its
    currents do not depend on where the transistors or the model put the trip.
    """
    pair = blocks.pair(avdd, dvdd, cathode)
    levels = {code: model.trip_point(code, model.DESIGN) for code in codes}
    strobe = blocks.strobe(sorted(levels.items()), avdd, dvdd, cathode)
    parameters = model.Parameters(pair["pair_gm"], pair["tail_current"], strobe)
    for code in codes:
        print(f"code {code}: block run at {levels[code] * 1e3:.2f} mV, model "
              f"{model.trip_point(code, parameters) * 1e3:.2f} mV", flush=True)
    slope = (pair["stepped_tail_current"] / pair["tail_current"] - 1) / supply_step(avdd)
    return parameters, slope


# the noise bench's bandwidth, half the inverse of the 1.5 ns integration, and the VREF filter
NOISE_BANDWIDTH = 330e6
REFERENCE_CAPACITANCE = 2.3e-12


def anode_capacitance(cathode=BREAKDOWN - 1.0, wiring=17e-15, quench=39e-15):
    """The SPAD junction at the trim bias (benches/spad.spice), the wiring and the quench."""
    return 1.465e-12 / math.sqrt(1 + cathode / 0.99) + wiring + quench


def agreement(setting):
    blocks = BlockRuns(Path(setting["folder"]) / "blocks", setting["header"], setting["netlist"])
    parameters, bias_slope = block_parameters(blocks, CODES, setting["avdd"], setting["dvdd"])
    report("pair_gm_us", parameters.pair_gm * 1e6)
    report("tail_ua", parameters.tail_current * 1e6)
    report("bias_slope_pct_per_v", bias_slope * 100)
    step = supply_step(setting["avdd"])
    report("model_supply_shift_mv", model.supply_coupling(15, parameters, bias_slope, step) * 1e3)
    sink_gm = 2 * (parameters.at(15).sink_a + parameters.at(15).sink_b) / UNIT_OVERDRIVE
    report("model_noise_uv", model.input_noise(parameters, setting["temperature"], NOISE_BANDWIDTH,
                                               anode_capacitance(), REFERENCE_CAPACITANCE, sink_gm) * 1e6)
    predicted = {code: model.trip_point(code, parameters) for code in CODES}
    for code in CODES:
        strobe = parameters.at(code)
        report(f"sink_difference{code}_ua", model.sink_difference(code, parameters) * 1e6)
        report(f"anode_error{code}_mv", strobe.anode_error * 1e3)
        report(f"vref_kick{code}_mv", strobe.vref_kick * 1e3)
        report(f"model_trip{code}_mv", predicted[code] * 1e3)

    measured = transistor_trips(setting, [(code, predicted[code]) for code in CODES])
    errors = []
    for code, level in zip(CODES, measured):
        report(f"transistor_trip{code}_mv", level * 1e3)
        errors.append(predicted[code] - level)
    report("trip_error_mv", worst_shift(0.0, errors) * 1e3)


def transistor_trips(setting, targets, resolution=TRIP_RESOLUTION):
    """Trip points of the macro, one search for each (code, expected level).

    The searches run side by side, each in its own folder and its own ngspice runs, one gate a round, so
    that a planted fault that moves every trip point far from the model costs wall time once, not three times.
    """
    def search(code, center):
        simulator = Simulator(Path(setting["folder"]) / f"search_code{code}", setting["header"],
                              setting["netlist"], setting["temperature"], "cosim")
        [level] = trip_levels(simulator, [(code, center)], setting["avdd"], setting["dvdd"],
                              resolution=resolution, relative=FAR_RESOLUTION, bracket_first=True)
        print(f"code {code}: trip point found in {simulator.count} rounds", flush=True)
        return level

    with ThreadPoolExecutor(max_workers=len(targets)) as pool:
        searches = [pool.submit(search, code, center) for code, center in targets]
        return [result.result() for result in searches]


# Records outside CI, each at the corner that the sign-off tool gives

def codes_record(setting):
    """The model's trip point and step at every code."""
    blocks = BlockRuns(Path(setting["folder"]) / "blocks", setting["header"], setting["netlist"])
    parameters, _ = block_parameters(blocks, model.CODES, setting["avdd"], setting["dvdd"])
    report("pair_gm_us", parameters.pair_gm * 1e6)
    report("tail_ua", parameters.tail_current * 1e6)
    for code in model.CODES:
        report(f"trip{code}_mv", model.trip_point(code, parameters) * 1e3)
    steps = [model.lsb(code, parameters) * 1e3 for code in range(31)]
    for code, step in enumerate(steps):
        report(f"step{code}_mv", step)
    report("least_step_mv", min(steps))
    report("largest_step_mv", max(steps))
    terms = model.systematic_offset(model.MIDSCALE, parameters)
    for name, value in terms.items():
        report(f"midscale_{name}_mv", value * 1e3)


# temperatures of the residual line; the search runs at the first
TRIM_TEMPERATURE = 27
LINE_TEMPERATURES = (27, -20, 0, 50, 85)
ENDS = (-20, 85)
TRANSISTOR_TEMPERATURES = (-20, 27, 85)
SAMPLES = 1000
SEED = 1
RESIDUAL_LIMIT = 0.025


def temperature_record(setting):
    """Residual after a 27 C search over temperature, its yield over mismatch, and transistor points.

    The model's search and the transistors' may end on neighbouring codes where a trip point lies within a
    mV or two of the threshold, so the model's line is given at both codes.
    """
    folder = Path(setting["folder"])
    simulator = Simulator(folder, setting["header"], setting["netlist"], setting["temperature"], "cosim")
    transistor_code, _ = trim(simulator, setting["avdd"], setting["dvdd"])

    def tables_at(temperature, codes):
        blocks = BlockRuns(folder / f"blocks_{temperature_name(temperature)}", setting["header"],
                           setting["netlist"], temperature)
        return block_parameters(blocks, codes, setting["avdd"], setting["dvdd"])[0]

    tables = {temperature: tables_at(temperature, model.CODES) for temperature in (TRIM_TEMPERATURE,) + ENDS}
    drifts = [model.correction_drift(code, tables[TRIM_TEMPERATURE], tables[temperature])
              for code in model.CODES for temperature in ENDS]
    report("correction_drift_mv", worst_shift(0.0, drifts) * 1e3)
    model_code = model.search(lambda code: model.trip_point(code, tables[TRIM_TEMPERATURE]))
    report("model_code", model_code)
    report("transistor_code", transistor_code)
    codes = sorted({model_code, transistor_code})
    for temperature in LINE_TEMPERATURES:
        parameters = tables.get(temperature) or tables_at(temperature, codes)
        for code in codes:
            report(f"model_code{code}_residual_{temperature_name(temperature)}_mv",
                   model.residual(code, parameters) * 1e3)

    for temperature in TRANSISTOR_TEMPERATURES:
        expected = model.trip_point(transistor_code, tables[temperature])
        [level] = trip_levels(simulator, [(transistor_code, expected)], setting["avdd"], setting["dvdd"],
                              temperature)
        report(f"transistor_code{transistor_code}_residual_{temperature_name(temperature)}_mv",
               (level - model.THRESHOLD) * 1e3)

    parameters = tables[TRIM_TEMPERATURE]
    devices = matched_devices(parameters)
    sigma = model.offset_sigma(devices)
    for device in devices:
        report(f"sigma_{device.name}_mv", model.offset_sigma([device]) * 1e3)
    report("offset_sigma_mv", sigma * 1e3)
    offsets = model.offset_samples(sigma, SAMPLES, SEED)
    worst = []
    for offset in offsets:
        code = model.search(lambda code: model.trip_point(code, parameters), offset=offset)
        residuals = [model.residual(code, tables[temperature], offset) for temperature in ENDS]
        worst.append(max(residuals, key=abs))
    report("samples", SAMPLES)
    report("yield_pct", 100 * sum(1 for value in worst if abs(value) <= RESIDUAL_LIMIT) / SAMPLES)
    report("worst_residual_mv", max(worst, key=abs) * 1e3)
    untrimmed = [model.trip_point(model.MIDSCALE, parameters, offset) - model.THRESHOLD for offset in offsets]
    report("untrimmed_least_mv", min(untrimmed) * 1e3)
    report("untrimmed_greatest_mv", max(untrimmed) * 1e3)
    print(f"histogram untrimmed_mv {histogram(untrimmed)}", flush=True)
    print(f"histogram residual_mv {histogram(worst)}", flush=True)


def temperature_name(temperature):
    """A temperature as a figure's name allows it: 85c, m20c."""
    return f"{'m' if temperature < 0 else ''}{abs(temperature):g}c"


def histogram(values, width=0.001):
    """Counts in bins of width, as 'lower_mv:count' pairs from the least value up."""
    counts = {}
    for value in values:
        lower = math.floor(value / width)
        counts[lower] = counts.get(lower, 0) + 1
    return " ".join(f"{lower * width * 1e3:g}:{counts[lower]}" for lower in sorted(counts))


# Pelgrom coefficients of the kit's hv devices (sg13g2_moshv_mismatch.lib), per root um2
HV_PMOS_VTH = 0.0045
HV_PMOS_BETA = 0.004
HV_NMOS_VTH = 0.007
HV_NMOS_BETA = 0.005

# overdrive of a DAC unit, from its design; the DAC's share of the spread is small
UNIT_OVERDRIVE = 0.25


def matched_devices(parameters):
    """The matched devices of the core, each with its gain to the input.

    The latch devices act once the integration has built an output difference of gm x vd x T / C, while
    the outputs rise to the nMOS threshold, about 0.5 V, with half the tail less the sinks. Their offset
    reaches the input divided by that gain.
    """
    strobe = parameters.at(model.MIDSCALE)
    common = parameters.tail_current / 2 - (strobe.sink_a + strobe.sink_b) / 2
    latch_gain = common / (0.5 * parameters.pair_gm)
    units = 31
    units_gain = units * model.unit_current(parameters) * 2 / UNIT_OVERDRIVE / parameters.pair_gm
    return [
        model.Device("pair", 12, 0.5, 1, 1.0, HV_PMOS_VTH, HV_PMOS_BETA, model.overdrive(parameters) / 2),
        model.Device("pair_other", 12, 0.5, 1, 1.0, HV_PMOS_VTH, HV_PMOS_BETA, model.overdrive(parameters) / 2),
        model.Device("latch_n", 1, 0.45, 1, latch_gain, HV_NMOS_VTH, 0.0, 0.0),
        model.Device("latch_n_other", 1, 0.45, 1, latch_gain, HV_NMOS_VTH, 0.0, 0.0),
        model.Device("latch_p", 4, 0.4, 1, latch_gain, HV_PMOS_VTH, 0.0, 0.0),
        model.Device("latch_p_other", 4, 0.4, 1, latch_gain, HV_PMOS_VTH, 0.0, 0.0),
        model.Device("dac_units", 1.25, 4, units, units_gain, HV_NMOS_VTH, 0.0, 0.0),
    ]


COMMANDS = {"agreement": agreement, "codes": codes_record, "temperature": temperature_record}


def main(arguments):
    if len(arguments) > 1 or (arguments and arguments[0] not in COMMANDS):
        print(f"usage: model.py [{'|'.join(COMMANDS)}]", file=sys.stderr)
        return 2
    command = COMMANDS[arguments[0] if arguments else "agreement"]
    try:
        command(environment())
    except (BenchError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        print_children_time()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
