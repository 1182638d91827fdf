"""Gate sequences, decks and measurements for the Isalt command benches."""
import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# gate timing from RST rising, in ns
PERIOD = 510.0
EDGE = 0.2
INH_FALL = 0.5
RST_FALL = 2.5
STROBE = 10.0
CLK_FALL = 15.0
INH_RISE = 16.0

# deck timing, in ns
RSTN_FALL = 1.0
RSTN_RISE = 2.0
LOAD_CLOCK = RSTN_FALL
LOAD_CLOCK_FALL = 4.0
# The first gate comes an off period after the load clock falls, as a gate after a load on a CLK edge
# in use does, because VBN and the DA clamp take hundreds of ns to settle after the code changes.
FIRST_GATE = 500.0
TIME_STEP = 5.0
MAXIMUM_STEP = 20.0
COUNTER_HALF_PERIOD = 5.0
WAVE_EDGE = 1.0
READ_AFTER_GATE = 30.0
DECISION_WINDOW = 1.5
HOLD_READ = 505.0

# AVDD steps inside a gate, in ns: a 1 ns edge at the board supply, and a slow return in the off period
AVDD_STEP_EDGE = 1.0
AVDD_RETURN = 100.0
AVDD_RETURN_EDGE = 20.0

# Trapezoidal integration follows the counter bank's ring on the bond wires with fewer iterations than gear.
# A gmin of 1e-11 S, ten times the default, let the first decks that stopped on a too small time step run
# through before AVDD had its damped decoupling. It stays until whole sign-off runs show no retry.
# The charge tolerance is 1e-13 C, ten times the default, which takes 40 to 48% off a gate's CPU time.
# Trip levels at codes 0, 16 and 31 searched to 0.25 mV came out the same at tt and ff_hot and within
# 0.25 mV at ss_cold, and the peak bounce of 20 gates at ff_hot moved from 171.0 to 170.6 mV.
# The operating point gets ten times ngspice's Newton iterations (itl1, and itl2 for each gmin or source
# step). At 85 C some mismatch samples' decks failed their operating point with every integration method
# and the default limits. A deck whose first Newton attempt converges is not changed.
OPERATING_POINT = "itl1=1000 itl2=1000"
INTEGRATION = f".option method=trap gmin=1e-11 chgtol=1e-13 {OPERATING_POINT}"

# A run that still stops is run again with the other integration method, then with the tighter tolerance
# that the kit's notes advise, which costs 2.4 times the time.
RETRIES = (f".option method=gear gmin=1e-11 {OPERATING_POINT}",
           f".option method=gear gmin=1e-11 reltol=1e-4 {OPERATING_POINT}")

BREAKDOWN = 18.94
MIDSCALE = 0b10000
THRESHOLD = 0.25


class BenchError(Exception):
    """A simulation or a measurement that cannot give a figure."""


@dataclasses.dataclass
class Gate:
    avalanche: float | None = None
    expected: int | None = None
    code: int | None = None
    test: float | None = None
    avdd_step: tuple | None = None


@dataclasses.dataclass
class Sequence:
    gates: list
    avdd: float
    dvdd: float
    cathode: float
    test: float = 0.0
    calibrate: bool = False
    load_code: int | None = None
    phase_offset: float = 0.0
    phase_step: float = 0.5
    dvdd_wave: float = 0.0
    hold_read: bool = True
    delay_gates: tuple = ()
    waveforms: str | None = None
    avalanche_end: float = STROBE
    out_load: float | None = None

    def gate_start(self, index):
        return FIRST_GATE + index * PERIOD

    def phase(self, index):
        return (self.phase_offset + index * self.phase_step) % (2 * COUNTER_HALF_PERIOD)

    @property
    def loads(self):
        return self.load_code is not None or any(gate.code is not None for gate in self.gates)

    def code_of(self, index):
        code = self.gates[index].code
        return self.load_code if code is None else code

    def test_of(self, index):
        test = self.gates[index].test
        return self.test if test is None else test

    def setup_time(self, index):
        """When the TEST level and the CODE_IN bits for a gate are applied.

        TEST moves in the off period before its gate. CODE_IN for gate k must be there when gate k-1's
        CLK falls, since LOAD stays high, so it moves in the off period before gate k-1, or with the first
        gate's RST edge for gate 1.
        """
        if index == 0:
            return 0.0, 0.0
        test_time = self.gate_start(index - 1) + 100.0
        code_time = FIRST_GATE if index == 1 else self.gate_start(index - 2) + 100.0
        return test_time, code_time

    def read_time(self, index):
        if self.hold_read and index + 1 < len(self.gates):
            return self.gate_start(index) + HOLD_READ
        return self.gate_start(index) + READ_AFTER_GATE

    @property
    def stop(self):
        return self.gate_start(len(self.gates) - 1) + READ_AFTER_GATE + 5.0


class Waveform:
    """A piecewise-linear level that moves with a fixed edge time."""

    def __init__(self, level, edge=EDGE):
        self.points = [(0.0, level)]
        self.edge = edge

    @property
    def level(self):
        return self.points[-1][1]

    def set(self, time, level, edge=None):
        if level == self.level:
            return
        if time < self.points[-1][0]:
            raise BenchError(f"edge at {time} ns comes before {self.points[-1][0]} ns")
        self.points.append((time, self.level))
        self.points.append((time + (self.edge if edge is None else edge), level))

    def settle(self, time, level):
        """Move to a level at a time, or as soon as an edge still in progress ends."""
        self.set(max(time, self.points[-1][0]), level)

    def pwl(self):
        return " ".join(f"{time:.4f}n {level:.6g}" for time, level in self.points)


def stimulus(sequence):
    """Board waveforms of every driven pin for a sequence."""
    high = sequence.dvdd
    rst = Waveform(0.0)
    inh = Waveform(high)
    clk = Waveform(0.0)
    load = Waveform(0.0)
    counter = Waveform(0.0)
    wave = Waveform(0.0, edge=WAVE_EDGE)
    trigger = Waveform(0.0, edge=0.05)
    avdd = Waveform(sequence.avdd, edge=AVDD_STEP_EDGE)

    # RSTN starts inactive and is pulsed, because a reset asserted from time 0 gives the co-simulated logic
    # no edge. A search then shows that it ignores a loaded code. A loaded code for a measurement stays on
    # LOAD, so every falling CLK edge, the first one before any gate, loads the same code again.
    # The load clock rises with the reset pulse and the search's LOAD falls with the first RST edge, because
    # each separate edge costs about a hundred time points.
    rstn = Waveform(high)
    rstn.set(RSTN_FALL, 0.0)
    rstn.set(RSTN_RISE, high)
    if sequence.calibrate:
        if sequence.load_code is not None:
            load.set(LOAD_CLOCK, high)
            load.set(FIRST_GATE, 0.0)
    elif sequence.loads:
        load = Waveform(high)
    # The reset leaves 10000, so a measurement whose first gate takes that code needs no load clock.
    if sequence.loads and (sequence.calibrate or sequence.code_of(0) != MIDSCALE):
        clk.set(LOAD_CLOCK, high)
        clk.set(LOAD_CLOCK_FALL, 0.0)

    for index, gate in enumerate(sequence.gates):
        start = sequence.gate_start(index)
        rst.set(start, high)
        inh.set(start + INH_FALL, 0.0)
        rst.set(start + RST_FALL, 0.0)
        clk.set(start + STROBE, high)
        clk.set(start + CLK_FALL, 0.0)
        inh.set(start + INH_RISE, high)

        # counter clock and DVDD wave run from RST rising to INH rising
        edge = start + sequence.phase(index)
        level = 1
        while edge < start + INH_RISE:
            counter.set(edge, high * level)
            if sequence.dvdd_wave:
                wave.set(edge, sequence.dvdd_wave * (level - 0.5))
            level ^= 1
            edge += COUNTER_HALF_PERIOD
        counter.settle(start + INH_RISE, 0.0)
        if sequence.dvdd_wave:
            wave.settle(start + INH_RISE, 0.0)

        if gate.avalanche is not None:
            if not 0.0 <= gate.avalanche < sequence.avalanche_end:
                raise BenchError(f"avalanche at {gate.avalanche} ns lies outside the gate")
            trigger.set(start + gate.avalanche, 1.0)
            trigger.set(start + gate.avalanche + 0.1, 0.0)

        if gate.avdd_step is not None:
            begin, change = gate.avdd_step
            if not 0.0 <= begin <= STROBE - AVDD_STEP_EDGE:
                raise BenchError(f"an AVDD step at {begin} ns does not end before the strobe")
            avdd.set(start + begin, sequence.avdd + change)
            avdd.set(start + AVDD_RETURN, sequence.avdd, edge=AVDD_RETURN_EDGE)

    return {"rst": rst, "inh": inh, "clk": clk, "load": load, "rstn": rstn,
            "counter": counter, "wave": wave, "trigger": trigger, "avdd": avdd}


def stepped(levels, times, edge=EDGE):
    """A waveform holding levels[k] from times[k] on."""
    waveform = Waveform(levels[0], edge)
    for level, time in zip(levels[1:], times[1:]):
        waveform.set(time, level)
    return waveform


def code_bits(code):
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} is not a 5-bit code")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


# views of the trim logic; the function bench keeps every cell as transistors
LOGIC_VIEWS = {
    "transistors": ROOT / "build" / "logic" / "trim_sar.spice",
    "cosim": ROOT / "build" / "logic" / "trim_sar_cosim.spice",
}
COSIM_PROGRAM = ROOT / "build" / "logic" / "trim_sar.vvp"

# XSPICE devices make ngspice cut trtol from 7 to 1, which doubles the time points of a macro deck.
COSIM_OPTIONS = ".option xtrtol=7"

# inner node of the co-simulated logic that reads high once no output is unknown
KNOWN = "v(xboard.xdut.xsearch.known)"

# the SR latch that holds OUT
OUTPUT_LATCH = "xboard.xdut.xshift_out"

# CODE and DONE are read this long before the first gate
READY_CHECK = 5.0


def out_load_parameter(sequence):
    """OUT's load on the board, in fF, where a sequence sets one other than the board's 20 fF."""
    if sequence.out_load is None:
        return ""
    if not sequence.out_load > 0:
        raise BenchError(f"an OUT load of {sequence.out_load} fF")
    return f" out_load={sequence.out_load:g}f"


def deck(sequence, header, netlist, title, logic="transistors"):
    """The text of one ngspice deck for a gate sequence."""
    if logic not in LOGIC_VIEWS:
        raise BenchError(f"no logic view {logic}")
    waves = stimulus(sequence)
    high = sequence.dvdd
    count = len(sequence.gates)
    test_times = [sequence.setup_time(index)[0] for index in range(count)]
    code_times = [sequence.setup_time(index)[1] for index in range(count)]
    codes = [MIDSCALE if sequence.code_of(index) is None else sequence.code_of(index) for index in range(count)]
    tests = [sequence.test_of(index) for index in range(count)]
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {LOGIC_VIEWS[logic]}",
        f".include {ROOT / 'benches' / 'board.spice'}",
        INTEGRATION,
    ]
    if logic == "cosim":
        lines.append(COSIM_OPTIONS)
    lines += [
        "",
        "* supplies",
    ]
    if len(waves["avdd"].points) > 1:
        lines.append(f"vavdd avdd_supply 0 pwl({waves['avdd'].pwl()})")
    else:
        lines.append(f"vavdd avdd_supply 0 {sequence.avdd}")
    if sequence.dvdd_wave:
        lines.append(f"vdvdd dvdd_supply dvdd_wave {high}")
        lines.append(f"vwave dvdd_wave 0 pwl({waves['wave'].pwl()})")
    else:
        lines.append(f"vdvdd dvdd_supply 0 {high}")
    if len(set(tests)) == 1:
        lines.append(f"vtest test_supply 0 {tests[0]}")
    else:
        lines.append(f"vtest test_supply 0 pwl({stepped(tests, test_times).pwl()})")
    lines += [
        f"vcathode cathode_supply 0 {sequence.cathode}",
        f"vvref vref_supply 0 {THRESHOLD}",
        "",
        "* logic drivers",
        f"vrst rst_drive 0 pwl({waves['rst'].pwl()})",
        f"vinh inh_drive 0 pwl({waves['inh'].pwl()})",
        f"vclk clk_drive 0 pwl({waves['clk'].pwl()})",
        f"vcal cal_drive 0 {high if sequence.calibrate else 0}",
        f"vload load_drive 0 pwl({waves['load'].pwl()})",
        f"vrstn rstn_drive 0 pwl({waves['rstn'].pwl()})",
    ]
    for position, bit in enumerate((4, 3, 2, 1, 0)):
        levels = [high * code_bits(code)[position] for code in codes]
        if len(set(levels)) == 1:
            lines.append(f"vcode_in{bit} code_in{bit}_drive 0 {levels[0]}")
        else:
            lines.append(f"vcode_in{bit} code_in{bit}_drive 0 pwl({stepped(levels, code_times).pwl()})")
    lines += [
        f"vcounter counter_clock_drive 0 pwl({waves['counter'].pwl()})",
        f"vtrigger trigger 0 pwl({waves['trigger'].pwl()})",
        "",
        "xboard avdd_supply dvdd_supply test_supply cathode_supply vref_supply",
        "+ rst_drive inh_drive clk_drive cal_drive load_drive rstn_drive",
        "+ code_in4_drive code_in3_drive code_in2_drive code_in1_drive code_in0_drive",
        f"+ counter_clock_drive trigger out code4 code3 code2 code1 code0 done isalt_board"
        f" cathode_bias={sequence.cathode}" + out_load_parameter(sequence),
        "",
        "* OUT starts low, as after a dark gate. The operating point leaves the SR latch of level_down in",
        "* either state, and the first decision of a deck moves by up to 2 mV with the state it flips from.",
        f".ic v({OUTPUT_LATCH}.q)=0 v({OUTPUT_LATCH}.q_b)={high}",
        f".tran {TIME_STEP:g}n {sequence.stop:.3f}n 0 {MAXIMUM_STEP:g}n",
        ".control",
    ]
    saved = ["v(out)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(done)",
             "v(xboard.anode)", "v(xboard.vss)", "v(xboard.test)", "v(xboard.clk)"]
    drawn = ["v(xboard.anode)", "v(xboard.vref)", "v(xboard.xdut.outp)", "v(xboard.xdut.outn)", "v(out)",
             "v(xboard.clk)"]
    if logic == "cosim":
        saved.append(KNOWN)
    if sequence.waveforms:
        saved += [node for node in drawn if node not in saved]
    lines += [f"save {' '.join(saved)}", "run", "rusage time tranpoints traniter",
              "let bounce = v(xboard.vss) - v(xboard.test)"]
    if sequence.waveforms:
        lines.append(f"wrdata {sequence.waveforms} {' '.join(drawn)}")
    measures = []
    for index, _ in enumerate(sequence.gates):
        measures.append((f"bit{index}", f"find v(out) at={sequence.read_time(index):.3f}n"))
        start = sequence.gate_start(index)
        measures.append((f"bounce_high{index}",
                         f"max bounce from={start:.3f}n to={start + STROBE:.3f}n"))
        measures.append((f"bounce_low{index}",
                         f"min bounce from={start:.3f}n to={start + STROBE:.3f}n"))
        window = f"from={start + STROBE:.3f}n to={start + STROBE + DECISION_WINDOW:.3f}n"
        measures.append((f"decision_vss_high{index}", f"max v(xboard.vss) {window}"))
        measures.append((f"decision_vss_low{index}", f"min v(xboard.vss) {window}"))
        if index in sequence.delay_gates:
            measures.append((f"strobe{index}",
                             f"when v(xboard.clk)={high / 2} rise=1 from={start + STROBE - 1:.3f}n"))
            measures.append((f"out_rise{index}",
                             f"when v(out)={high / 2} rise=1 from={start + STROBE - 1:.3f}n"))
    ready = sequence.gate_start(0) - READY_CHECK
    for bit in (4, 3, 2, 1, 0):
        measures.append((f"ready_code{bit}", f"find v(code{bit}) at={ready:.3f}n"))
    measures.append(("ready_done", f"find v(done) at={ready:.3f}n"))
    if logic == "cosim":
        measures.append(("ready_known", f"find {KNOWN} at={ready:.3f}n"))
    if sequence.calibrate and len(sequence.gates) > 1:
        for bit in (4, 3, 2, 1, 0):
            measures.append((f"start_code{bit}", f"find v(code{bit}) at={sequence.gate_start(1) - 5.0:.3f}n"))
    end = sequence.stop - 1.0
    for bit in (4, 3, 2, 1, 0):
        measures.append((f"code{bit}", f"find v(code{bit}) at={end:.3f}n"))
    measures.append(("done", f"find v(done) at={end:.3f}n"))
    measures.append(("anode_max", "max v(xboard.anode)"))
    measures.append(("anode_min", "min v(xboard.anode)"))
    for name, expression in measures:
        lines.append(f"meas tran {name} {expression}")
    for name, _ in measures:
        lines.append(f'echo "result {name} $&{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


RESULT = re.compile(r"^result (\w+) (.*)$")
FAILURES = ("timestep too small", "simulation(s) aborted", "fatal error", "error on line",
            "could not find", "no such vector", "unknown subckt")
SINGULAR = "singular matrix"
# ngspice's notes when gmin or source stepping has found the operating point
OPERATING_POINT_FOUND = ("gmin stepping completed", "source stepping completed")


class StepTooSmall(BenchError):
    """ngspice gave up on a time step."""


def parse_results(text):
    """Values echoed by a deck as 'result NAME VALUE'; an empty or garbled value stays None."""
    results = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = None
        results[name] = number if number is not None and math.isfinite(number) else None
    return results


def check_log(text):
    lowered = text.lower()
    for failure in FAILURES:
        if failure in lowered:
            kind = StepTooSmall if failure == "timestep too small" else BenchError
            raise kind(f"ngspice reported '{failure}'")

    # A singular matrix at the operating point that ngspice then gets past by gmin or source stepping is
    # only its first Newton step failing. Any other singular matrix fails the run.
    pieces = lowered.split(SINGULAR)
    for following in pieces[1:]:
        if not any(note in following for note in OPERATING_POINT_FOUND):
            raise BenchError(f"ngspice reported '{SINGULAR}'")


def require(results, name):
    value = results.get(name)
    if value is None:
        raise BenchError(f"the deck gave no value for {name}")
    return value


def logic_level(value, supply):
    """A DVDD-level output read as a bit; a level between the thresholds fails."""
    if value < 0.3 * supply:
        return 0
    if value > 0.7 * supply:
        return 1
    raise BenchError(f"output at {value:.3f} V is neither 0 nor 1 on a {supply} V supply")


def read_bits(results, count, supply):
    return [logic_level(require(results, f"bit{index}"), supply) for index in range(count)]


def read_code(results, supply, prefix="code"):
    code = 0
    for bit in (4, 3, 2, 1, 0):
        code = (code << 1) | logic_level(require(results, f"{prefix}{bit}"), supply)
    return code


def wrong_bits(expected, measured):
    if len(expected) != len(measured):
        raise BenchError(f"{len(measured)} bits read for {len(expected)} gates")
    return sum(1 for want, got in zip(expected, measured) if want != got)


def peak_bounce(results, count):
    """Largest VSS-to-TEST excursion, either sign, over the gates of a run."""
    peaks = []
    for index in range(count):
        peaks.append(abs(require(results, f"bounce_high{index}")))
        peaks.append(abs(require(results, f"bounce_low{index}")))
    return max(peaks)


def check_ready(results, sequence, logic):
    """CODE and DONE at valid levels before the first gate, DONE low and any loaded code in place."""
    if logic == "cosim" and logic_level(require(results, "ready_known"), sequence.dvdd) != 1:
        raise BenchError("the co-simulated logic has an unknown output before the first gate")
    code = read_code(results, sequence.dvdd, prefix="ready_code")
    if logic_level(require(results, "ready_done"), sequence.dvdd) != 0:
        raise BenchError("DONE is high before the first gate")
    if sequence.loads and code != sequence.code_of(0):
        raise BenchError(f"the code before the first gate is {code:05b}, not the loaded {sequence.code_of(0):05b}")


def header_at(header, folder, temperature):
    """A copy of a run's header at another temperature, so that the mismatch draw stays the same."""
    text = Path(header).read_text()
    lines = [line for line in text.splitlines() if line.strip().lower().startswith(".temp")]
    if len(lines) != 1:
        raise BenchError(f"the header has {len(lines)} .temp lines, not one")
    path = Path(folder) / f"header_{temperature:g}C.spice"
    path.write_text(text.replace(lines[0], f".temp {temperature}"))
    return path


def kit():
    """The IHP SG13G2 kit's folder under PDK_ROOT."""
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def write_spiceinit(folder):
    """ngspice's start-up file in a run folder: one thread and the kit's OSDI models."""
    osdi = kit() / "libs.tech" / "ngspice" / "osdi"
    models = sorted(osdi.glob("*.osdi"))
    if not models:
        raise BenchError(f"no OSDI models in {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {model}" for model in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, stem, text):
    """Write a deck into a run folder, run ngspice on it there, keep its log, and return the log."""
    folder = Path(folder)
    (folder / f"{stem}.sp").write_text(text)
    completed = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True)
    log = completed.stdout + completed.stderr
    (folder / f"{stem}.log").write_text(log)
    check_log(log)
    if completed.returncode != 0:
        raise BenchError(f"ngspice exited with {completed.returncode} on {stem}.sp")
    return log


def run_with_retries(folder, stem, text):
    """run_deck, and where ngspice gives up on a time step, the same deck again with each of the RETRIES."""
    try:
        return run_deck(folder, stem, text)
    except StepTooSmall:
        for attempt, option in enumerate(RETRIES, start=1):
            print(f"note: {stem}.sp stopped on a too small time step; run again with '{option}'", flush=True)
            try:
                return run_deck(folder, f"{stem}_retry{attempt}", text.replace(INTEGRATION, option, 1))
            except StepTooSmall:
                continue
        raise


class Simulator:
    """Writes decks into one run folder and runs ngspice on them, one thread each."""

    def __init__(self, folder, header, netlist, temperature, logic="transistors"):
        if logic not in LOGIC_VIEWS:
            raise BenchError(f"no logic view {logic}")
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.temperature = temperature
        self.logic = logic
        self.count = 0
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)
        if logic == "cosim":
            if not COSIM_PROGRAM.is_file():
                raise BenchError(f"no compiled logic at {COSIM_PROGRAM}")
            shutil.copy(COSIM_PROGRAM, self.folder / COSIM_PROGRAM.name)

    def header_at(self, temperature):
        return header_at(self.header, self.folder, temperature)

    def run(self, sequence, name, temperature=None):
        temperature = self.temperature if temperature is None else temperature
        self.count += 1
        stem = f"{self.count:02d}_{name}"
        header = self.header_at(temperature)
        text = deck(sequence, header, self.netlist, f"{name} at {temperature} C", self.logic)
        results = parse_results(run_with_retries(self.folder, stem, text))
        check_ready(results, sequence, self.logic)
        return results


# loaded before every search, which must still start from 10000
PRELOAD = 0b01111


def trim(simulator, avdd, dvdd, phase_offset=0.0):
    """The search at 27 C with the cathode 1 V below breakdown and TEST at the threshold."""
    sequence = Sequence(gates=[Gate() for _ in range(6)], avdd=avdd, dvdd=dvdd,
                        cathode=BREAKDOWN - 1.0, test=THRESHOLD, calibrate=True, load_code=PRELOAD,
                        phase_offset=phase_offset, hold_read=False)
    results = simulator.run(sequence, "trim", temperature=27)
    start = read_code(results, dvdd, prefix="start_code")
    if start != MIDSCALE:
        raise BenchError(f"the search started from {start:05b} after a load of {PRELOAD:05b}, not from 10000")
    if logic_level(require(results, "done"), dvdd) != 1:
        raise BenchError("the trim search did not raise DONE")
    low, high = decision_bounce(results, len(sequence.gates))
    print(f"trim search: VSS while deciding {low:.1f} to {high:.1f} mV", flush=True)
    return read_code(results, dvdd), results


class TripSearch:
    """Trip level by bisection from the expected level.

    The window around the expected level is taken as bracketing the trip, so its ends cost no gate. Where
    the bisection lands on an end, that end is tested, and if the trip lies beyond it the search steps out
    at doubling distances until the bit changes, then bisects again. A trip beyond the limit fails.

    A search that expects trips far from its centre tests the end on the trip's side right after the
    first gate (bracket_first), and may stop at a coarser resolution far out, a fraction (relative) of the
    distance from the centre.
    """

    def __init__(self, center, half_width=0.008, limit=0.256, resolution=0.001, relative=0.0,
                 bracket_first=False):
        self.center = center
        self.half_width = half_width
        self.limit = limit
        self.resolution = resolution
        self.relative = relative
        self.bracket_first = bracket_first
        self.low, self.high = center - half_width, center + half_width
        self.tested = {"low": False, "high": False}
        self.outward = None
        self.result = None

    def next_levels(self):
        if self.result is not None:
            return []
        if self.outward is not None:
            return [self.outward]
        if self.bracket_first and self.tested["low"] != self.tested["high"]:
            return [self.high if self.tested["low"] else self.low]
        if not self._narrow():
            return [(self.low + self.high) / 2]
        if not self.tested["high"]:
            return [self.high]
        return [self.low]

    def _narrow(self):
        distance = abs((self.low + self.high) / 2 - self.center)
        return self.high - self.low <= max(self.resolution, self.relative * distance) * 1.000001

    def _end_test(self):
        return self.bracket_first or self._narrow()

    def _settle(self):
        if self.outward is None and self._narrow() and all(self.tested.values()):
            self.result = (self.low + self.high) / 2

    def _step_out(self, level, upward):
        distance = 2 * abs(level - self.center)
        if distance > self.limit * 1.000001:
            raise BenchError(f"no trip point within {self.limit * 1000:.0f} mV of {self.center * 1000:.1f} mV")
        self.outward = self.center + distance if upward else self.center - distance

    def record(self, level, bit):
        if bit not in (0, 1):
            raise BenchError(f"bit {bit} is neither 0 nor 1")
        if self.result is not None:
            raise BenchError("the search has already ended")
        self._record(level, bit)
        self._settle()

    def _record(self, level, bit):
        if self.outward is not None:
            if level != self.outward:
                raise BenchError(f"level {level} was not asked for")
            upward = self.outward > self.center
            if upward and not bit:
                self.low = level
                self._step_out(level, upward)
            elif not upward and bit:
                self.high = level
                self._step_out(level, upward)
            else:
                self.outward = None
                if bit:
                    self.high = level
                else:
                    self.low = level
                self.tested = {"low": True, "high": True}
            return
        if level == self.high and not self.tested["high"] and self._end_test():
            self.tested["high"] = True
            if not bit:
                self.low = level
                self.tested["low"] = True
                self._step_out(level, upward=True)
            return
        if level == self.low and not self.tested["low"] and self._end_test():
            self.tested["low"] = True
            if bit:
                self.high = level
                self.tested["high"] = True
                self._step_out(level, upward=False)
            return
        if not self.low < level < self.high:
            raise BenchError(f"level {level} lies outside the search interval")
        if bit:
            self.high = level
            self.tested["high"] = True
        else:
            self.low = level
            self.tested["low"] = True


def find_trip(decide, center, **settings):
    search = TripSearch(center, **settings)
    while search.result is None:
        for level in search.next_levels():
            search.record(level, decide(level))
    return search.result


def trip_levels(simulator, targets, avdd, dvdd, temperature=None, phase_offset=5.25, resolution=0.001,
                **settings):
    """Trip levels of the anode, one search per (code, expected level), run side by side.

    Each round is one transient: a load, then one gate for each level that a search asks for, with
    TEST at that level and the gate's own code. The cathode stays 1 V below breakdown. A target may
    carry a third item, an AVDD step (start in ns, change in V) inside each of its gates. Other settings
    go to each TripSearch.
    """
    for target in targets:
        if len(target) not in (2, 3):
            raise BenchError(f"a target is (code, level) or (code, level, AVDD step), not {target}")
    codes = [target[0] for target in targets]
    steps = [target[2] if len(target) == 3 else None for target in targets]
    searches = [TripSearch(target[1], resolution=resolution, **settings) for target in targets]
    gates_run = 0
    rounds = 0
    while any(search.result is None for search in searches):
        wanted = [(index, level) for index, search in enumerate(searches) for level in search.next_levels()]
        if not wanted:
            raise BenchError("an unfinished trip search asked for no gate")
        gates = [Gate(code=codes[index], test=level, avdd_step=steps[index]) for index, level in wanted]
        sequence = Sequence(gates=gates, avdd=avdd, dvdd=dvdd, cathode=BREAKDOWN - 1.0,
                            phase_offset=phase_offset + 0.5 * gates_run, hold_read=False)
        rounds += 1
        results = simulator.run(sequence, f"trip_round{rounds}", temperature)
        bits = read_bits(results, len(gates), dvdd)
        low, high = decision_bounce(results, len(gates))
        print(f"trip round {rounds}: VSS while deciding {low:.1f} to {high:.1f} mV", flush=True)
        for (index, level), bit in zip(wanted, bits):
            searches[index].record(level, bit)
        gates_run += len(gates)
    return [search.result for search in searches]


def decision_bounce(results, count):
    """Lowest and highest VSS against board ground while the latch decides, over the gates, in mV."""
    lows = [require(results, f"decision_vss_low{index}") * 1000 for index in range(count)]
    highs = [require(results, f"decision_vss_high{index}") * 1000 for index in range(count)]
    return min(lows), max(highs)


def worst_shift(reference, levels):
    """Largest distance of any level from the reference, either sign."""
    if not levels:
        raise BenchError("no level to compare")
    return max((level - reference for level in levels), key=abs)
