#!/usr/bin/env python3
"""Electrical data of the macro's pins for the datasheet."""
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from command import environment, report  # noqa: E402
from cpu_time import print_children_time  # noqa: E402
from gated import (BREAKDOWN, EDGE, INTEGRATION, LOGIC_VIEWS, ROOT, STROBE, BenchError, Gate,  # noqa: E402
                   Sequence, Simulator, Waveform, deck, parse_results, require, run_with_retries, trim,
                   write_spiceinit)
import sar_flow  # noqa: E402
from sar_flow import FlowError  # noqa: E402

MACRO = ROOT / "macro" / "isalt_top.spice"
SPAD = ROOT / "benches" / "spad.spice"
STA_SCRIPT = ROOT / "benches" / "pins_sta.tcl"

PINS = ("rst", "inh", "clk", "cal", "load", "code_in4", "code_in3", "code_in2", "code_in1", "code_in0", "rstn")
CODE_INPUTS = ("code_in4", "code_in3", "code_in2", "code_in1", "code_in0")
ANALOG_PINS = ("vref", "test")
SUPPLIES = ("avdd", "dvdd", "vss")
OUTPUT_LOADS = {"out": "20f", "code4": "10f", "code3": "10f", "code2": "10f", "code1": "10f", "code0": "10f",
                "done": "10f"}

# Levels as fractions of DVDD. Each pin takes its turn with the others resting, except that the code inputs
# need LOAD high to reach a gate, and RSTN needs loaded ones to reach every flip-flop's first stage.
REST = {"inh": 1, "rstn": 1}
SIDE = {**{pin: {"load": 1} for pin in CODE_INPUTS}, "rstn": {"load": 1, **{pin: 1 for pin in CODE_INPUTS}}}

# slot timing, in ns
FIRST_SLOT = 50.0
SETTLE = 20.0
RAMP = 500.0
HOLD = 10.0
CHARGE_WINDOW = 20.0
MARGIN = 5.0
TIME_STEP = 0.05
MAXIMUM_STEP = 2.0

AC_FREQUENCY = 1e6
OUTPUT_LATCH = "xdut.xshift_out"
# integrating capacitor, in F
INTEGRATOR = 1e-12
VREF_LEVEL = 0.25
RSTN_PULSE = (1.0, 2.0)

# Netlists

MOS_KINDS = {"sg13_lv_nmos": "n", "sg13_hv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_pmos": "p"}


@dataclasses.dataclass
class Subcircuit:
    ports: list
    instances: list


@dataclasses.dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str


def spice_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined, comments dropped and includes read in place."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError(f"{path} begins with a continuation line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    lines = []
    for line in joined:
        words = line.split()
        if words[0].lower() == ".include":
            lines += spice_lines(path.parent / words[1].strip("'\""), seen)
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths):
    """{name: Subcircuit} of every .subckt in the files, names in lower case as ngspice keeps them."""
    subcircuits = {}
    current = None
    for path in paths:
        for line in spice_lines(path):
            words = re.sub(r"\s*=\s*", "=", line.lower()).split()
            if words[0] == ".subckt":
                if current is not None:
                    raise BenchError(f"subcircuit {words[1]} begins inside another")
                if words[1] in subcircuits:
                    raise BenchError(f"subcircuit {words[1]} is defined twice")
                current = Subcircuit([word for word in words[2:] if "=" not in word], [])
                subcircuits[words[1]] = current
            elif words[0] == ".ends":
                if current is None:
                    raise BenchError(".ends outside a subcircuit")
                current = None
            elif current is not None and words[0].startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                if len(positional) < 2:
                    raise BenchError(f"unreadable instance: {line}")
                current.instances.append((words[0], positional[:-1], positional[-1]))
    if current is not None:
        raise BenchError("a subcircuit has no .ends")
    return subcircuits


def flatten(subcircuits, name, prefix, nets):
    """MOS devices under one instance, and each subcircuit instance's port nets, by hierarchical name.

    nets maps the subcircuit's ports to the nets outside. Other nets become prefix.net, as ngspice
    names them.
    """
    if name not in subcircuits:
        raise BenchError(f"no subcircuit {name}")
    subcircuit = subcircuits[name]
    devices = []
    instances = {prefix: (name, dict(nets))}
    for instance, nodes, model in subcircuit.instances:
        mapped = [nets.get(node, node if node == "0" else f"{prefix}.{node}") for node in nodes]
        path = f"{prefix}.{instance}"
        if model in MOS_KINDS:
            if len(mapped) != 4:
                raise BenchError(f"{path} has {len(mapped)} terminals, not 4")
            devices.append(Device(path, MOS_KINDS[model], mapped[0], mapped[1], mapped[2]))
        elif model in subcircuits:
            ports = subcircuits[model].ports
            if len(ports) != len(mapped):
                raise BenchError(f"{path} has {len(mapped)} nodes for the {len(ports)} ports of {model}")
            inner_devices, inner_instances = flatten(subcircuits, model, path, dict(zip(ports, mapped)))
            devices += inner_devices
            instances.update(inner_instances)
    return devices, instances


def channel_group(devices, start, kind, supplies):
    """Nets reached from start through the channels of one kind of device, without crossing a supply."""
    reached = {start}
    waiting = [start]
    while waiting:
        net = waiting.pop()
        for device in devices:
            if device.kind != kind:
                continue
            for one, other in ((device.drain, device.source), (device.source, device.drain)):
                if one == net and other not in supplies and other not in reached:
                    reached.add(other)
                    waiting.append(other)
    return reached


def first_stages(devices, pin, supplies):
    """Outputs of the CMOS stages whose pull-up and pull-down each hold a transistor gated by the pin."""
    groups = {"n": set(), "p": set()}
    for device in devices:
        if device.gate != pin:
            continue
        for net in (device.drain, device.source):
            if net not in supplies:
                groups[device.kind] |= channel_group(devices, net, device.kind, supplies)
    return sorted(groups["n"] & groups["p"])


def macro_devices(subcircuits):
    """MOS devices of the macro as the pin deck places it, each port on the net of its own name."""
    macro = subcircuits.get("isalt_top")
    if macro is None:
        raise BenchError("no subcircuit isalt_top")
    devices, _ = flatten(subcircuits, "isalt_top", "xdut", {port: port for port in macro.ports})
    missing = [name for name in PINS + ANALOG_PINS + SUPPLIES if name not in macro.ports]
    if missing:
        raise BenchError(f"the macro has no port {', '.join(missing)}")
    return devices, macro.ports


# Pin deck

@dataclasses.dataclass
class Slot:
    """One input's turn: a slow ramp away from its resting level and back, then a fast pulse."""
    pin: str
    start: float

    @property
    def rest(self):
        return REST.get(self.pin, 0)

    @property
    def ramps(self):
        away = self.start + SETTLE
        back = away + RAMP + HOLD
        return (away, away + RAMP), (back, back + RAMP)

    @property
    def pulse(self):
        begin = self.ramps[1][1] + SETTLE
        return begin, begin + CHARGE_WINDOW + MARGIN

    @property
    def charge_window(self):
        rising = self.pulse[1] if self.rest else self.pulse[0]
        return rising, rising + CHARGE_WINDOW

    @property
    def end(self):
        return self.pulse[1] + CHARGE_WINDOW + MARGIN


def slots():
    found = []
    start = FIRST_SLOT
    for pin in PINS:
        found.append(Slot(pin, start))
        start = found[-1].end
    return found


def levels_during(slot):
    """Every other input's level during a slot, as a fraction of DVDD."""
    side = SIDE.get(slot.pin, {})
    return {pin: side.get(pin, REST.get(pin, 0)) for pin in PINS if pin != slot.pin}


def pin_waveforms(dvdd):
    """Each input's waveform at its driver, one slot after another."""
    waves = {pin: Waveform(dvdd * REST.get(pin, 0)) for pin in PINS}

    # flip-flops from reset
    waves["rstn"].set(RSTN_PULSE[0], 0.0)
    waves["rstn"].set(RSTN_PULSE[1], dvdd)
    for slot in slots():
        for pin, level in levels_during(slot).items():
            waves[pin].set(slot.start, dvdd * level)

        wave = waves[slot.pin]
        away, back = slot.ramps
        wave.set(away[0], dvdd * (1 - slot.rest), edge=RAMP)
        wave.set(back[0], dvdd * slot.rest, edge=RAMP)
        wave.set(slot.pulse[0], dvdd * (1 - slot.rest))
        wave.set(slot.pulse[1], dvdd * slot.rest)
    return waves


def pin_deck(header, netlist, avdd, dvdd, ports, stages, data_file):
    """The deck of the pin figures: VREF and TEST in AC, then the slots of every input in one transient."""
    waves = pin_waveforms(dvdd)
    stop = slots()[-1].end
    lines = [
        "* Isalt pins",
        f".include {header}",
        f".include {netlist}",
        f".include {LOGIC_VIEWS['transistors']}",
        f".include {SPAD}",
        f".include {MACRO}",
        INTEGRATION,
        "",
        "* supplies",
        f"vavdd avdd 0 {avdd}",
        f"vdvdd dvdd 0 {dvdd}",
        "vvss vss 0 0",
        "",
        "* analog pins, VREF through 10 kohm as on the board, and the SPAD held below breakdown",
        "vtest test 0 dc 0 ac 0",
        f"vvref vref_supply 0 dc {VREF_LEVEL} ac 0",
        "rvref vref_supply vref 10k",
        f"vcathode cathode 0 {BREAKDOWN - 1.0}",
        "vtrigger trigger 0 0",
        f"xspad anode cathode trigger spad bias={BREAKDOWN - 1.0}",
        "",
        "* logic drivers through 50 ohm",
    ]
    for pin in PINS:
        lines += [f"v{pin} {pin}_drive 0 pwl({waves[pin].pwl()})", f"r{pin} {pin}_drive {pin} 50"]
    lines += [
        "",
        "* Charge delivered by each driver, integrated by ngspice with the circuit's own method. A sum of the",
        "* source current over the output points reads low, because the steps after a breakpoint are backward",
        "* Euler ones.",
    ]
    for pin in PINS:
        lines += [f"f{pin}_charge {pin}_charge 0 v{pin} 1", f"c{pin}_charge {pin}_charge 0 {INTEGRATOR:g}",
                  f"r{pin}_charge {pin}_charge 0 1e12"]
    lines += ["", "* next stages on the outputs"]
    lines += [f"c{net} {net} vss {load}" for net, load in OUTPUT_LOADS.items()]
    lines += [
        "",
        f"xdut {' '.join(ports)} isalt_top",
        "",
        "* OUT starts low, as in the gate decks",
        f".ic v({OUTPUT_LATCH}.q)=0 v({OUTPUT_LATCH}.q_b)={dvdd}",
        ".control",
        "save v(vref) v(test) i(vvref) i(vtest)",
    ]
    for name in ANALOG_PINS:
        lines += [
            f"alter @vvref[acmag] = {int(name == 'vref')}",
            f"alter @vtest[acmag] = {int(name == 'test')}",
            f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
            f"let {name}_admittance = -i(v{name}) / v({name})",
            f"let {name}_conductance = real({name}_admittance)",
            f"let {name}_susceptance = imag({name}_admittance)",
            f'echo "result {name}_conductance $&{name}_conductance"',
            f'echo "result {name}_susceptance $&{name}_susceptance"',
        ]
    columns = transient_columns(stages)
    lines += [
        "destroy all",
        f"save {' '.join(columns)}",
        f"tran {TIME_STEP:g}n {stop:.1f}n 0 {MAXIMUM_STEP:g}n",
        "rusage time tranpoints",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} {' '.join(columns)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def transient_columns(stages):
    columns = [f"v({pin})" for pin in PINS] + [f"v({pin}_charge)" for pin in PINS]
    nets = sorted({net for pin in PINS for net in stages[pin]})
    return columns + [f"v({net})" for net in nets]


# Pin figures

def read_table(path, columns):
    """Columns of an ngspice wrdata file with one time scale and a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveforms in {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    header = lines[0].split()
    if [name.lower() for name in header] != ["time"] + [name.lower() for name in columns]:
        raise BenchError(f"{path} holds {header[:4]}..., not time and the {len(columns)} vectors asked for")
    table = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise BenchError(f"line {number} of {path} has {len(words)} values, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"unreadable value on line {number} of {path}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"a value on line {number} of {path} is not finite")
        for name, value in zip(header, values):
            table[name].append(value)
    time = table["time"]
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"the time points of {path} do not increase")
    return {name.lower(): values for name, values in table.items()}


def window_indices(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"{start:.4g} to {stop:.4g} s lies outside the run")
    return [index for index, moment in enumerate(time) if start <= moment <= stop]


def value_at(time, values, moment):
    """A waveform's value at one moment, interpolated between its points."""
    if not time[0] <= moment <= time[-1]:
        raise BenchError(f"{moment:.4g} s lies outside the run")
    later = next(index for index, point in enumerate(time) if point >= moment)
    if time[later] == moment:
        return values[later]
    share = (moment - time[later - 1]) / (time[later] - time[later - 1])
    return values[later - 1] + share * (values[later] - values[later - 1])


def pin_level_at_crossing(time, pin, stage, threshold, start, stop):
    """The pin voltage when the stage output first crosses the threshold from start to stop, or None."""
    indices = window_indices(time, start, stop)
    for earlier, later in zip(indices, indices[1:]):
        first, second = stage[earlier] - threshold, stage[later] - threshold
        if first == 0:
            return pin[earlier]
        if first * second < 0:
            share = first / (first - second)
            return pin[earlier] + share * (pin[later] - pin[earlier])
    return None


@dataclasses.dataclass
class PinFigures:
    capacitance_ff: float
    crossings: dict
    stages: int

    @property
    def levels(self):
        """Each stage's switching level, the mean of its crossings on the rising and the falling ramp."""
        return [(rising + falling) / 2 for rising, falling in self.crossings.values()]

    @property
    def lag(self):
        """Half the largest difference between a stage's crossings on the two ramps."""
        return max(abs(rising - falling) / 2 for rising, falling in self.crossings.values())


def pin_figures(table, stages, dvdd):
    """Capacitance and switching levels of each input from the transient of its slot.

    A stage counts where it crosses on both ramps. The two crossings lie apart by a lag that shrinks as the
    ramp slows and is largest at ss_cold, so the level is their mean.
    """
    time = table["time"]
    figures = {}
    for slot in slots():
        pin_voltage = table[f"v({slot.pin})"]
        integral = table[f"v({slot.pin}_charge)"]
        start, stop = (moment * 1e-9 for moment in slot.charge_window)
        charge = (value_at(time, integral, stop) - value_at(time, integral, start)) * INTEGRATOR
        if charge <= 0:
            raise BenchError(f"{slot.pin} took {charge * 1e15:.3g} fC on its rising edge")
        rising_ramp, falling_ramp = slot.ramps if slot.rest == 0 else slot.ramps[::-1]
        crossings = {}
        for net in stages[slot.pin]:
            found = [pin_level_at_crossing(time, pin_voltage, table[f"v({net})"], dvdd / 2,
                                           *(moment * 1e-9 for moment in ramp)) for ramp in (rising_ramp, falling_ramp)]
            if None not in found:
                crossings[net] = tuple(found)
        if not crossings:
            raise BenchError(f"no first stage behind {slot.pin} crossed half DVDD on both ramps")
        figures[slot.pin] = PinFigures(charge / dvdd * 1e15, crossings, len(stages[slot.pin]))
    return figures


def capacitance_ff(conductance, susceptance, frequency=AC_FREQUENCY):
    """Capacitance of an admittance's imaginary part, in fF; an inductive or missing one fails."""
    if conductance is None or susceptance is None:
        raise BenchError("the AC run gave no admittance")
    capacitance = susceptance / (2 * math.pi * frequency) * 1e15
    if capacitance <= 0:
        raise BenchError(f"an admittance of {conductance:.3g} + j{susceptance:.3g} S is not capacitive")
    return capacitance


def measure_pins(folder, header, netlist, avdd, dvdd):
    """Capacitance and switching levels of every input, and the AC capacitance of VREF and TEST."""
    subcircuits = read_subcircuits([netlist, LOGIC_VIEWS["transistors"], MACRO])
    devices, ports = macro_devices(subcircuits)
    stages = {pin: first_stages(devices, pin, set(SUPPLIES) | {"0"}) for pin in PINS}
    for pin, nets in stages.items():
        if not nets:
            raise BenchError(f"no CMOS stage is gated by {pin}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    data_file = "pins.data"
    (folder / data_file).unlink(missing_ok=True)
    log = run_with_retries(folder, "pins", pin_deck(header, netlist, avdd, dvdd, ports, stages, data_file))
    results = parse_results(log)
    analog = {name: capacitance_ff(results.get(f"{name}_conductance"), results.get(f"{name}_susceptance"))
              for name in ANALOG_PINS}
    table = read_table(folder / data_file, transient_columns(stages))
    return pin_figures(table, stages, dvdd), analog


# OUT against its load

LOADS = (20.0, 100.0, 200.0)
# half a unit in the sixth digit of an echoed time near 1 us, and a little more, in s
ECHO_RESOLUTION = 6e-12


def waveform_vectors(sequence, logic):
    """The vectors that a gate deck writes to its waveform file, in their order."""
    lines = [line for line in deck(sequence, "header", "netlist", "title", logic).splitlines()
             if line.startswith("wrdata ")]
    if len(lines) != 1:
        raise BenchError(f"the deck writes {len(lines)} waveform files, not one")
    return lines[0].split()[2:]


def read_pairs(path, vectors):
    """Time and each vector from a wrdata file that gives every vector its own time column."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveforms in {path}")
    time, values = [], {vector: [] for vector in vectors}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 2 * len(vectors):
            raise BenchError(f"line {number} of {path} has {len(words)} values, not {2 * len(vectors)}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"unreadable value on line {number} of {path}") from None
        if not all(math.isfinite(number) for number in numbers) or len(set(numbers[0::2])) != 1:
            raise BenchError(f"line {number} of {path} is not one time point")
        time.append(numbers[0])
        for vector, value in zip(vectors, numbers[1::2]):
            values[vector].append(value)
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"the time points of {path} do not increase")
    return time, values


def rising_crossing(time, values, level, start):
    """The first moment from start on at which a waveform rises through a level."""
    for earlier in range(len(time) - 1):
        later = earlier + 1
        if time[later] < start:
            continue
        if values[earlier] < level <= values[later]:
            share = (level - values[earlier]) / (values[later] - values[earlier])
            return time[earlier] + share * (time[later] - time[earlier])
    raise BenchError(f"no rise through {level} V after {start:.4g} s")


def out_delays(simulator, setting, code):
    """Strobe to OUT at half DVDD for each OUT load, avalanche 1 ns before the strobe, in ns.

    The deck's own measures are echoed to six digits, which is 10 ps at 1 us, so the delay is taken from
    its waveforms and checked against them.
    """
    delays = {}
    half = setting["dvdd"] / 2
    for load in LOADS:
        name = f"delay_{load:g}fF"
        sequence = Sequence(gates=[Gate(None, 0), Gate(9.0, 1)], avdd=setting["avdd"], dvdd=setting["dvdd"],
                            cathode=BREAKDOWN + 0.5, load_code=code, delay_gates=(1,), out_load=load,
                            waveforms=f"{name}.data")
        data = Path(simulator.folder) / sequence.waveforms
        data.unlink(missing_ok=True)
        results = simulator.run(sequence, name)
        time, values = read_pairs(data, waveform_vectors(sequence, simulator.logic))
        start = (sequence.gate_start(1) + STROBE - 1.0) * 1e-9
        strobe = rising_crossing(time, values["v(xboard.clk)"], half, start)
        out = rising_crossing(time, values["v(out)"], half, start)
        for moment, measure in ((strobe, "strobe1"), (out, "out_rise1")):
            if abs(moment - require(results, measure)) > ECHO_RESOLUTION:
                raise BenchError(f"{measure} of the {load:g} fF deck is {require(results, measure):.6g} s, "
                                 f"but its waveform crosses at {moment:.9g} s")
        if out <= strobe:
            raise BenchError(f"OUT rose before the strobe with {load:g} fF")
        delays[load] = (out - strobe) * 1e9
    return delays


# Bench

def print_pin_table(figures, analog):
    print("| Pin | Capacitance (fF) | Switching level (V) | Ramp lag (mV) | First stages that crossed |", flush=True)
    print("|---|---|---|---|---|")
    for pin in PINS:
        figure = figures[pin]
        low, high = f"{min(figure.levels):.3f}", f"{max(figure.levels):.3f}"
        print(f"| {pin.upper()} | {figure.capacitance_ff:.1f} | {low if low == high else f'{low} to {high}'} | "
              f"{figure.lag * 1000:.1f} | {len(figure.crossings)} of {figure.stages} |")
    for name in ANALOG_PINS:
        print(f"| {name.upper()} | {analog[name]:.0f} (1 MHz) | | | |")
    print(flush=True)


def bench(setting):
    print(f"Pins of the macro alone at {setting['temperature']:g} C with ideal supplies, trim logic as transistors, "
          "every input driven through 50 ohm and VREF through 10 kohm.")
    print(f"Capacitance is the charge into the pin over one {EDGE:g} ns rising edge from 0 to DVDD, "
          f"{CHARGE_WINDOW:g} ns long, divided by DVDD.")
    print(f"Switching level is the pin voltage at which a CMOS stage gated by the pin crosses DVDD/2 while the "
          f"pin ramps between 0 and DVDD in {RAMP:g} ns, the mean of the rising and the falling ramp, lowest and "
          "highest over the stages. Ramp lag is half the largest difference between the two ramps.")
    print(f"VREF and TEST give the imaginary part of their admittance at {AC_FREQUENCY / 1e6:g} MHz over 2 pi f, "
          "with INH high and CLK low.", flush=True)
    figures, analog = measure_pins(setting["folder"], setting["header"], setting["netlist"], setting["avdd"],
                                   setting["dvdd"])
    print_pin_table(figures, analog)
    for pin in PINS:
        report(f"{pin}_cap_ff", figures[pin].capacitance_ff)
        report(f"{pin}_level_low_v", min(figures[pin].levels))
        report(f"{pin}_level_high_v", max(figures[pin].levels))
    for name in ANALOG_PINS:
        report(f"{name}_cap_pf", analog[name] / 1000)

    print("OUT's delay runs from CLK at the pin to OUT at DVDD/2, avalanche 1 ns before the strobe at 0.5 V "
          "overvoltage, after a trim at 27 C, trim logic co-simulated.", flush=True)
    simulator = Simulator(setting["folder"], setting["header"], setting["netlist"], setting["temperature"],
                          "cosim")
    code, _ = trim(simulator, setting["avdd"], setting["dvdd"])
    report("code", code)
    for load, delay in out_delays(simulator, setting, code).items():
        report(f"strobe_to_out_{load:g}ff_ns", delay)


# Timing of the tester inputs

TESTER_PORTS = {"cal": "CAL", "load": "LOAD", "code_in[4]": "CODE_IN4", "code_in[3]": "CODE_IN3",
                "code_in[2]": "CODE_IN2", "code_in[1]": "CODE_IN1", "code_in[0]": "CODE_IN0", "rstn": "RSTN"}
CHECK_DELAYS = {"setup": "max", "recovery": "max", "hold": "min", "removal": "min"}
NUMBER = sar_flow.NUMBER
# the report gives four decimals, so parts of a path add up to its slack within this, in ns
ROUNDING = 0.001


@dataclasses.dataclass
class Check:
    port: str
    corner: str
    kind: str
    slack: float
    period: float
    external: float
    data_path: float
    required_offset: float
    requirement: float
    endpoint: str


def find_one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"a path gives no {what}")
    return found[0]


def read_check(text):
    """The setup, hold, recovery or removal time at the input pin from one path of report_checks -format full.

    A setup or recovery time is the span between the launching and the capturing CLK edge, less the input
    delay and the slack. A hold or removal time is the input delay less the slack and the span.
    """
    port = find_one(r"^Startpoint: (\S+) \(input port", text, "input startpoint")
    endpoint = find_one(r"^Endpoint: (\S+)", text, "endpoint")
    delay = find_one(r"^Path Type: (max|min)$", text, "path type")
    corner = find_one(r"^Corner: (\S+)$", text, "corner")
    kind = find_one(rf"^\s*{NUMBER}\s+{NUMBER}\s+library (setup|hold|recovery|removal) time$", text, "check")
    if CHECK_DELAYS[kind] != delay:
        raise FlowError(f"a {delay} path of {port} ends in a {kind} check")
    edges = [float(time) for time in
             re.findall(rf"^\s*{NUMBER}\s+({NUMBER})\s+clock \S+ \((?:rise|fall) edge\)$", text, re.M)]
    if len(edges) != 2:
        raise FlowError(f"the path of {port} gives {len(edges)} clock edges, not a launching and a capturing one")
    launch, capture = edges
    external = float(find_one(rf"^\s*({NUMBER})\s+{NUMBER}\s+[v^]\s+input external delay$", text, "input delay"))
    arrival = float(find_one(rf"^\s*({NUMBER})\s+data arrival time$", text, "arrival"))
    required = float(find_one(rf"^\s*({NUMBER})\s+data required time$", text, "required time"))
    slack = float(find_one(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)$", text, "slack"))

    period = capture - launch
    data_path = arrival - launch - external
    required_offset = required - capture
    if delay == "max":
        requirement = period - external - slack
        from_parts = data_path - required_offset
    else:
        requirement = external - period - slack
        from_parts = required_offset - data_path
    if abs(requirement - from_parts) > ROUNDING:
        raise FlowError(f"the {kind} path of {port} at {corner} does not add up: {requirement:.4f} ns from its slack, "
                        f"{from_parts:.4f} ns from its times")
    return Check(port, corner, kind, slack, period, external, data_path, required_offset, requirement, endpoint)


def read_timing(text):
    """{(port, corner, kind): Check} of every tester input, with a data or reset check of each kind."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise FlowError("the pin timing report is incomplete")
    checks = {}
    for block in text.split("Startpoint:")[1:]:
        check = read_check("Startpoint:" + block)
        if check.port not in TESTER_PORTS:
            raise FlowError(f"a path starts at {check.port}, which is no tester input")
        if check.corner not in sar_flow.CORNERS:
            raise FlowError(f"unknown corner {check.corner}")
        key = (check.port, check.corner, check.kind)
        if key in checks:
            raise FlowError(f"two {check.kind} paths of {check.port} at {check.corner}")
        checks[key] = check
    for port in TESTER_PORTS:
        for corner in sar_flow.CORNERS:
            delays = {CHECK_DELAYS[kind] for (name, place, kind) in checks if (name, place) == (port, corner)}
            if delays != {"max", "min"}:
                raise FlowError(f"{port} lacks a max or a min path at {corner}")
    return checks


def worst_checks(checks):
    """{(port, kind): (the largest requirement over the corners, its Check)}."""
    worst = {}
    for (port, _, kind), check in checks.items():
        if (port, kind) not in worst or check.requirement > worst[port, kind].requirement:
            worst[port, kind] = check
    return worst


def print_timing(checks):
    print(f"| Pin | Check | {' | '.join(f'{corner.capitalize()} (ns)' for corner in sar_flow.CORNERS)} | "
          f"Worst (ns) |")
    print("|---|---|" + "---|" * (len(sar_flow.CORNERS) + 1))
    worst = worst_checks(checks)
    for port, pin in TESTER_PORTS.items():
        for kind in CHECK_DELAYS:
            if (port, kind) not in worst:
                continue
            values = [checks[port, corner, kind].requirement for corner in sar_flow.CORNERS]
            print(f"| {pin} | {kind} | {' | '.join(f'{value:.3f}' for value in values)} | "
                  f"{worst[port, kind].requirement:.3f} |")
    print()
    for kind in CHECK_DELAYS:
        found = [check for (_, check_kind), check in worst.items() if check_kind == kind]
        if not found:
            continue
        check = max(found, key=lambda item: item.requirement)
        if CHECK_DELAYS[kind] == "max":
            slack_text = f"{check.period:g} - {check.external:g} - ({check.slack:.4f})"
            parts_text = f"{check.data_path:.4f} - ({check.required_offset:.4f})"
        else:
            slack_text = f"{check.external:g} - {check.period:g} - ({check.slack:.4f})"
            parts_text = f"{check.required_offset:.4f} - {check.data_path:.4f}"
        print(f"largest {kind}: {TESTER_PORTS[check.port]} at {check.corner} to {check.endpoint}, {slack_text} = "
              f"{check.requirement:.4f} ns, or from the data path and the required time after the capturing edge "
              f"{parts_text} ns", flush=True)


def timing(work):
    """The tester inputs' timing from the routed trim logic, flowed in the folder work if not done yet."""
    home = sar_flow.flow_home()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    sar_flow.run_make(home, work, ["finish"], work / "flow.log")
    report_path = work / "reports" / sar_flow.PLATFORM / sar_flow.DESIGN / "base" / "pins_sta.rpt"
    report_path.unlink(missing_ok=True)
    sar_flow.run_make(home, work, ["run", f"RUN_SCRIPT={STA_SCRIPT}", "RUN_LOG_NAME_STEM=pins_sta"],
                      work / "pins_sta.log")
    shown = work.relative_to(ROOT) if work.is_relative_to(ROOT) else work
    print(f"Setup, hold, recovery and removal at the pins against CLK falling, from OpenSTA on the routed trim logic "
          f"in {shown} at the flow's slow and fast corners. A setup or recovery time is the period less the input "
          "delay and the slack, a hold or removal time the input delay less the slack.")
    return read_timing(sar_flow.read_report(report_path))


def main(arguments):
    if arguments == ["bench"]:
        try:
            bench(environment())
        except BenchError as error:
            print(f"pins: {error}", file=sys.stderr)
            return 1
        finally:
            print_children_time()
        return 0
    if len(arguments) == 2 and arguments[0] == "timing":
        try:
            print_timing(timing(arguments[1]))
        except (FlowError, BenchError) as error:
            print(f"pins: {error}", file=sys.stderr)
            return 1
        return 0
    print("usage: pins.py bench | pins.py timing FLOW_FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
