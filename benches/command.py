#!/usr/bin/env python3
"""Isalt benches that trim at 27 C first; run by the sign-off tool once per corner and sample."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from gated import (AVDD_STEP_EDGE, BREAKDOWN, MIDSCALE, RST_FALL, STROBE, THRESHOLD,  # noqa: E402
                   BenchError, Gate, Sequence, Simulator, logic_level, peak_bounce, require, trim, trip_levels, wrong_bits, worst_shift)
from window import OVERVOLTAGES, detection_window  # noqa: E402
from cpu_time import print_children_time  # noqa: E402

# expected LSB at the input, which centres the untrimmed search
LSB = 0.0025

# Gates bench: two avalanches inside the reset pulse, the rest spread to 1 ns before the strobe
GATE_AVALANCHES = [1.0, 2.0] + [2.5 + step * 6.5 / 17 for step in range(18)]

# Bounce bench: the VSS-to-TEST excursion that the counter bank must at least produce, in mV
MINIMUM_BOUNCE_MV = 20.0

AVDD_RANGE = (3.0, 3.6)


def function_gates():
    """The short function sequence: an avalanche at 4 ns, a dark gate, one at 9 ns, a dark gate."""
    return [Gate(4.0, 1), Gate(None, 0), Gate(9.0, 1), Gate(None, 0)]

# Supply bench: 300 mV AVDD steps, static and inside the gate, where the range allows them
AVDD_STEP = 0.3
IN_GATE_STEPS = {"at RST falling": RST_FALL, "ending 2 ns before the strobe": STROBE - 2.0 - AVDD_STEP_EDGE}


def allowed_steps(avdd):
    """AVDD changes of one step that stay inside the supply range, downward first."""
    return [change for change in (-AVDD_STEP, AVDD_STEP)
            if AVDD_RANGE[0] - 1e-6 <= avdd + change <= AVDD_RANGE[1] + 1e-6]


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DVDD",
             "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {
        "folder": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "corner": os.environ["SIGNOFF_CORNER"],
        "avdd": float(os.environ["SIGNOFF_VDD"]),
        "dvdd": float(os.environ["SIGNOFF_DVDD"]),
        "temperature": float(os.environ["SIGNOFF_TEMP"]),
    }


def bits_of(results, count, supply):
    """Each gate's bit, None where the output is neither level."""
    bits = []
    for index in range(count):
        try:
            bits.append(logic_level(require(results, f"bit{index}"), supply))
        except BenchError as error:
            if "neither" not in str(error):
                raise
            bits.append(None)
    return bits


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def function(simulator, setting):
    code, trim_results = trim(simulator, setting["avdd"], setting["dvdd"])
    report("code", code)
    anode = [require(trim_results, "anode_max"), require(trim_results, "anode_min")]
    wrong = 0
    for overvoltage in (0.5, 1.5):
        gates = function_gates()
        sequence = Sequence(gates=gates, avdd=setting["avdd"], dvdd=setting["dvdd"],
                            cathode=BREAKDOWN + overvoltage, load_code=code,
                            waveforms=f"function_{overvoltage:g}V.data")
        results = simulator.run(sequence, f"function_{overvoltage:g}V")
        bits = bits_of(results, len(gates), setting["dvdd"])
        print(f"bits at {overvoltage:g} V overvoltage: {bits}", flush=True)
        wrong += wrong_bits([gate.expected for gate in gates], bits)
        anode += [require(results, "anode_max"), require(results, "anode_min")]
    report("wrong_bits", wrong)
    report("anode_max_v", max(anode))
    report("anode_min_v", min(anode))


def gates(simulator, setting):
    code, _ = trim(simulator, setting["avdd"], setting["dvdd"])
    report("code", code)
    sequence_gates = []
    for avalanche in GATE_AVALANCHES:
        sequence_gates += [Gate(avalanche, 1), Gate(None, 0)]
    sequence = Sequence(gates=sequence_gates, avdd=setting["avdd"], dvdd=setting["dvdd"],
                        cathode=BREAKDOWN + 0.5, load_code=code)
    results = simulator.run(sequence, "gates")
    bits = bits_of(results, len(sequence_gates), setting["dvdd"])
    print(f"bits: {bits}", flush=True)
    report("ones_of_20_avalanches", sum(1 for gate, bit in zip(sequence_gates, bits)
                                        if gate.expected == 1 and bit == 1))
    report("zeros_of_20_dark", sum(1 for gate, bit in zip(sequence_gates, bits)
                                   if gate.expected == 0 and bit == 0))


def delay(simulator, setting):
    code, _ = trim(simulator, setting["avdd"], setting["dvdd"])
    report("code", code)
    sequence = Sequence(gates=[Gate(None, 0), Gate(9.0, 1)], avdd=setting["avdd"], dvdd=setting["dvdd"],
                        cathode=BREAKDOWN + 0.5, load_code=code, delay_gates=(1,))
    results = simulator.run(sequence, "delay")
    strobe, out = require(results, "strobe1"), require(results, "out_rise1")
    if out <= strobe:
        raise BenchError("OUT rose before the strobe")
    report("strobe_to_out_ns", (out - strobe) * 1e9)


def trim_bench(simulator, setting):
    code, _ = trim(simulator, setting["avdd"], setting["dvdd"])
    report("code", code)
    # the midscale search goes first, so that its rounds start from the reset code without a load clock
    targets = [(MIDSCALE, THRESHOLD + (code - MIDSCALE) * LSB), (code, THRESHOLD)]
    untrimmed, trimmed = trip_levels(simulator, targets, setting["avdd"], setting["dvdd"])
    report("residual_mv", (trimmed - THRESHOLD) * 1000)
    report("untrimmed_mv", (untrimmed - THRESHOLD) * 1000)


def supply(simulator, setting):
    avdd, dvdd = setting["avdd"], setting["dvdd"]
    code, _ = trim(simulator, avdd, dvdd)
    report("code", code)
    changes = allowed_steps(avdd)
    if not changes:
        raise BenchError(f"no 300 mV step from {avdd} V stays inside the AVDD range")

    # the reference and the steps inside the gate are searched side by side
    cases = [(f"{change:+.1f} V {name}", (begin, change)) for change in changes
             for name, begin in IN_GATE_STEPS.items()]
    levels = trip_levels(simulator, [(code, THRESHOLD)] + [(code, THRESHOLD, step) for _, step in cases],
                         avdd, dvdd)
    reference, in_gate = levels[0], levels[1:]
    for (label, _), level in zip(cases, in_gate):
        print(f"trip with a {label}: {level * 1000:.2f} mV, {(level - reference) * 1000:+.2f} mV", flush=True)

    static = []
    for change in changes:
        [level] = trip_levels(simulator, [(code, reference)], avdd + change, dvdd)
        print(f"trip at {avdd + change:.2f} V: {level * 1000:.2f} mV, {(level - reference) * 1000:+.2f} mV",
              flush=True)
        static.append(level)
    report("trip_mv", reference * 1000)
    report("static_shift_mv", abs(worst_shift(reference, static)) * 1000)
    report("in_gate_shift_mv", abs(worst_shift(reference, in_gate)) * 1000)
    report("trip_shift_mv", abs(worst_shift(reference, static + in_gate)) * 1000)


def bounce(simulator, setting):
    code, _ = trim(simulator, setting["avdd"], setting["dvdd"])
    report("code", code)
    sequence_gates = [Gate(None, 0) for _ in range(20)]
    sequence = Sequence(gates=sequence_gates, avdd=setting["avdd"], dvdd=setting["dvdd"],
                        cathode=BREAKDOWN + 0.5, load_code=code, dvdd_wave=0.1)
    results = simulator.run(sequence, "bounce")
    bits = bits_of(results, len(sequence_gates), setting["dvdd"])
    print(f"bits: {bits}", flush=True)
    vss_bounce = peak_bounce(results, len(sequence_gates)) * 1000
    report("vss_bounce_mv", vss_bounce)
    report("false_ones", sum(1 for bit in bits if bit != 0))
    if vss_bounce < MINIMUM_BOUNCE_MV:
        raise BenchError(f"the counter bank moved VSS by {vss_bounce:.1f} mV, less than {MINIMUM_BOUNCE_MV} mV")


# the views must agree on the code and the bits, and on the trip level within this, in V
VIEW_TRIP_TOLERANCE = 0.001
VIEW_RESOLUTION = 0.00025


def logic_views(simulator, setting):
    """The trim code, a short gate sequence and the trip level, with the logic in both views."""
    found = {}
    for logic in ("transistors", "cosim"):
        view = Simulator(os.path.join(setting["folder"], logic), setting["header"], setting["netlist"],
                         setting["temperature"], logic)
        code, _ = trim(view, setting["avdd"], setting["dvdd"])
        sequence_gates = function_gates()
        sequence = Sequence(gates=sequence_gates, avdd=setting["avdd"], dvdd=setting["dvdd"],
                            cathode=BREAKDOWN + 0.5, load_code=code)
        bits = bits_of(view.run(sequence, "gates"), len(sequence_gates), setting["dvdd"])
        [level] = trip_levels(view, [(code, THRESHOLD)], setting["avdd"], setting["dvdd"],
                              resolution=VIEW_RESOLUTION)
        print(f"{logic}: code {code:05b}, bits {bits}, trip {level * 1000:.3f} mV", flush=True)
        found[logic] = (code, bits, level)
    differences = view_differences(found["transistors"], found["cosim"])
    for name, value in differences.items():
        report(name, value)
    if differences["code_difference"] or differences["bit_differences"] or \
            differences["trip_difference_mv"] > VIEW_TRIP_TOLERANCE * 1000 + 1e-6:
        raise BenchError("the co-simulated logic and the transistors disagree")


def view_differences(one, other):
    """Code, bit and trip differences of two (code, bits, trip level) results."""
    (code, bits, level), (other_code, other_bits, other_level) = one, other
    if len(bits) != len(other_bits) or None in bits or None in other_bits:
        raise BenchError("the views read different numbers of gates or an undecided bit")
    return {"code_difference": abs(code - other_code),
            "bit_differences": sum(1 for bit, other_bit in zip(bits, other_bits) if bit != other_bit),
            "trip_difference_mv": abs(level - other_level) * 1000}


def window(simulator, setting):
    code, _ = trim(simulator, setting["avdd"], setting["dvdd"])
    report("code", code)
    edges = detection_window(simulator, code, setting["avdd"], setting["dvdd"])
    for overvoltage in OVERVOLTAGES:
        label = f"{overvoltage:g}".replace(".", "v")
        report(f"earliest_{label}_ns", edges[overvoltage, "earliest"])
        report(f"latest_{label}_ns", edges[overvoltage, "latest"])


BENCHES = {"function": function, "gates": gates, "delay": delay, "trim": trim_bench,
           "supply": supply, "bounce": bounce, "logic_views": logic_views, "window": window}

# The function bench keeps every cell as transistors at tt, where function_typical reads it. Elsewhere it
# co-simulates the trim logic, as the other benches do, because make logic-views shows the two views
# giving the same code, bits and trip level at each corner, and a transistor gate costs five times as much.
TRANSISTOR_RUNS = {("function", "tt")}


def logic_view(bench, corner):
    return "transistors" if (bench, corner) in TRANSISTOR_RUNS else "cosim"


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: command.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        return run_bench(arguments[0])
    finally:
        print_children_time()


def run_bench(name):
    try:
        setting = environment()
        logic = logic_view(name, setting["corner"])
        print(f"trim logic: {logic}", flush=True)
        simulator = Simulator(setting["folder"], setting["header"], setting["netlist"], setting["temperature"],
                              logic)
        BENCHES[name](simulator, setting)
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
