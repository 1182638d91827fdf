import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pins  # noqa: E402
from gated import EDGE, BenchError, Gate, Sequence  # noqa: E402
from sar_flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DVDD = 1.2


# first stages behind a pin

def stages_of_case():
    subcircuits = pins.read_subcircuits([CASES / "pins_stages.spice"])
    top = subcircuits["top"]
    devices, instances = pins.flatten(subcircuits, "top", "xtop", {port: port for port in top.ports})
    supplies = {"dvdd", "avdd", "vss", "0"}
    return {pin: pins.first_stages(devices, pin, supplies) for pin in ("a", "b", "c", "d")}, instances


def test_first_stages_of_an_inverter_and_both_stacks():
    stages, _ = stages_of_case()
    assert stages["a"] == ["out2", "out3", "xtop.xshift.in_b"]
    assert stages["b"] == ["out2"]
    assert stages["c"] == ["out3"]


def test_a_pull_down_on_a_latch_and_a_pass_gate_are_no_stages():
    stages, _ = stages_of_case()
    assert "xtop.xshift.a" not in stages["a"]
    assert stages["d"] == []


def test_instances_keep_their_port_nets():
    _, instances = stages_of_case()
    assert instances["xtop.xnand"] == ("nand2", {"y": "out3", "a": "c", "b": "a", "vdd": "dvdd", "vss": "vss"})
    assert instances["xtop.xshift"][1]["in"] == "a"


def test_wrong_port_count_fails(tmp_path):
    text = (CASES / "pins_stages.spice").read_text().replace("xnor OUT2 A B DVDD VSS nor2", "xnor OUT2 A DVDD VSS nor2")
    (tmp_path / "stages.spice").write_text(text)
    (tmp_path / "pins_cells.spice").write_text((CASES / "pins_cells.spice").read_text())
    subcircuits = pins.read_subcircuits([tmp_path / "stages.spice"])
    with pytest.raises(BenchError):
        pins.flatten(subcircuits, "top", "xtop", {})


@pytest.mark.parametrize("text", [".subckt a X\n.subckt b Y\n.ends\n.ends\n", ".subckt a X\nx1 X Y b\n",
                                  ".ends\n", ".subckt a X\n.ends\n.subckt a X\n.ends\n", "+ X Y\n"])
def test_garbled_netlist_fails(tmp_path, text):
    (tmp_path / "bad.spice").write_text(text)
    with pytest.raises(BenchError):
        pins.read_subcircuits([tmp_path / "bad.spice"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        pins.read_subcircuits([tmp_path / "none.spice"])


def test_macro_without_a_pin_fails(tmp_path):
    (tmp_path / "macro.spice").write_text(".subckt isalt_top RST INH CLK AVDD DVDD VSS\n.ends\n")
    with pytest.raises(BenchError):
        pins.macro_devices(pins.read_subcircuits([tmp_path / "macro.spice"]))


def test_unknown_subcircuit_fails():
    subcircuits = pins.read_subcircuits([CASES / "pins_stages.spice"])
    with pytest.raises(BenchError):
        pins.flatten(subcircuits, "nokit", "x", {})


# slots and waveforms

def test_slots_follow_each_other():
    slots = pins.slots()
    assert [slot.pin for slot in slots] == list(pins.PINS)
    for slot, following in zip(slots, slots[1:]):
        assert slot.end <= following.start
        assert slot.start < slot.ramps[0][0] < slot.ramps[1][0] < slot.pulse[0] < slot.end


def test_code_inputs_see_load_high_and_rstn_sees_ones():
    slot = {slot.pin: slot for slot in pins.slots()}
    assert pins.levels_during(slot["code_in2"])["load"] == 1
    assert pins.levels_during(slot["cal"])["load"] == 0
    assert pins.levels_during(slot["rstn"])["code_in0"] == 1
    assert pins.levels_during(slot["rst"])["inh"] == 1


def level_at(wave, moment):
    if moment >= wave.points[-1][0]:
        return wave.level
    time = [point[0] for point in wave.points]
    return pins.value_at(time, [point[1] for point in wave.points], moment)


@pytest.mark.parametrize("pin", ["rst", "inh", "code_in3", "rstn"])
def test_charge_window_starts_on_the_rising_edge(pin):
    slot = next(slot for slot in pins.slots() if slot.pin == pin)
    wave = pins.pin_waveforms(DVDD)[pin]
    start, stop = slot.charge_window
    assert level_at(wave, start) == pytest.approx(0.0)
    assert level_at(wave, start + EDGE) == pytest.approx(DVDD)
    assert level_at(wave, stop) == pytest.approx(DVDD)


@pytest.mark.parametrize("pin", ["clk", "inh"])
def test_ramps_leave_the_resting_level_slowly_and_return(pin):
    slot = next(slot for slot in pins.slots() if slot.pin == pin)
    wave = pins.pin_waveforms(DVDD)[pin]
    rest = DVDD * pins.REST.get(pin, 0)
    (away, away_end), (back, back_end) = slot.ramps
    assert level_at(wave, away) == pytest.approx(rest)
    assert level_at(wave, (away + away_end) / 2) == pytest.approx(DVDD / 2)
    assert level_at(wave, away_end) == pytest.approx(DVDD - rest)
    assert level_at(wave, back_end) == pytest.approx(rest)


def test_deck_drives_and_integrates_every_input():
    ports = list(pins.PINS + pins.ANALOG_PINS + pins.SUPPLIES)
    text = pins.pin_deck("h.spice", "n.spice", 3.3, DVDD, ports, {pin: [f"s_{pin}"] for pin in pins.PINS}, "p.data")
    assert text.startswith("* ")
    assert f"xdut {' '.join(ports)} isalt_top\n" in text
    for pin in pins.PINS:
        assert f"r{pin} {pin}_drive {pin} 50\n" in text
        assert f"f{pin}_charge {pin}_charge 0 v{pin} 1\n" in text
    assert "vvref vref_supply 0 dc 0.25 ac 0\n" in text
    assert text.index("alter @vvref[acmag] = 1") < text.index("alter @vtest[acmag] = 1") < text.index("tran ")


# measurements on waveforms we know

def linear_capacitor_table(capacitance, thresholds, lag=0.0):
    """Every pin loaded by a plain capacitor, and each first stage an inverter with a known threshold that
    lags the pin by lag volts."""
    waves = pins.pin_waveforms(DVDD)
    moments = sorted({point[0] for wave in waves.values() for point in wave.points} |
                     {step * 0.5 for step in range(int(pins.slots()[-1].end * 2) + 1)})
    table = {"time": [moment * 1e-9 for moment in moments]}
    for pin in pins.PINS:
        voltage = [level_at(waves[pin], moment) for moment in moments]
        lagging = [voltage[0]] + [later - lag if later > earlier else later + lag if later < earlier else later
                                  for earlier, later in zip(voltage, voltage[1:])]
        table[f"v({pin})"] = voltage
        table[f"v({pin}_charge)"] = [capacitance[pin] * value / pins.INTEGRATOR for value in voltage]
        table[f"v(s_{pin})"] = [min(max(DVDD / 2 - 20 * (value - thresholds[pin]), 0.0), DVDD) for value in lagging]
    return table


def figures_of(table):
    return pins.pin_figures(table, {pin: [f"s_{pin}"] for pin in pins.PINS}, DVDD)


def test_capacitance_and_level_of_known_stages():
    capacitance = {pin: (10 + index) * 1e-15 for index, pin in enumerate(pins.PINS)}
    thresholds = {pin: 0.5 + 0.01 * index for index, pin in enumerate(pins.PINS)}
    figures = figures_of(linear_capacitor_table(capacitance, thresholds))
    for pin in pins.PINS:
        assert figures[pin].capacitance_ff == pytest.approx(capacitance[pin] * 1e15, rel=1e-6)
        assert figures[pin].levels == pytest.approx([thresholds[pin]], abs=1e-4)
        assert figures[pin].lag == pytest.approx(0.0, abs=1e-4)


def test_level_is_the_mean_of_a_lagging_stages_ramps():
    thresholds = {pin: 0.6 for pin in pins.PINS}
    figures = figures_of(linear_capacitor_table({pin: 10e-15 for pin in pins.PINS}, thresholds, lag=0.013))
    for pin in ("rst", "inh", "rstn"):
        rising, falling = figures[pin].crossings[f"s_{pin}"]
        assert (rising, falling) == pytest.approx((0.613, 0.587), abs=1e-4)
        assert figures[pin].levels == pytest.approx([0.6], abs=1e-4)
        assert figures[pin].lag == pytest.approx(0.013, abs=1e-4)


def test_stage_crossing_on_one_ramp_only_does_not_count():
    table = linear_capacitor_table({pin: 10e-15 for pin in pins.PINS}, {pin: 0.6 for pin in pins.PINS})
    slot = next(slot for slot in pins.slots() if slot.pin == "cal")
    back = slot.ramps[1]
    table["v(s_cal)"] = [0.0 if back[0] * 1e-9 <= moment else value
                         for moment, value in zip(table["time"], table["v(s_cal)"])]
    with pytest.raises(BenchError):
        figures_of(table)


def test_pin_that_gives_charge_back_on_its_edge_fails():
    capacitance = {pin: 10e-15 for pin in pins.PINS}
    capacitance["inh"] = -10e-15
    with pytest.raises(BenchError):
        figures_of(linear_capacitor_table(capacitance, {pin: 0.6 for pin in pins.PINS}))


def test_pin_without_a_crossing_fails():
    table = linear_capacitor_table({pin: 10e-15 for pin in pins.PINS}, {pin: 0.6 for pin in pins.PINS})
    table["v(s_cal)"] = [DVDD] * len(table["time"])
    with pytest.raises(BenchError):
        figures_of(table)


def test_crossing_in_either_direction():
    time = [step * 1e-9 for step in range(101)]
    rising = [step * 0.012 for step in range(101)]
    falling = rising[::-1]
    stage_of = lambda voltage: [min(max(0.6 - 20 * (value - 0.55), 0.0), DVDD) for value in voltage]  # noqa: E731
    assert pins.pin_level_at_crossing(time, rising, stage_of(rising), 0.6, 0, 100e-9) == pytest.approx(0.55)
    assert pins.pin_level_at_crossing(time, falling, stage_of(falling), 0.6, 0, 100e-9) == pytest.approx(0.55)
    # a stage that flips between two points is read at the pin level halfway
    step = [DVDD if value < 0.55 else 0.0 for value in rising]
    assert pins.pin_level_at_crossing(time, rising, step, 0.6, 0, 100e-9) == pytest.approx(0.546)
    assert pins.pin_level_at_crossing(time, rising, [DVDD] * 101, 0.6, 0, 100e-9) is None


def test_value_at_interpolates_and_stays_inside_the_run():
    assert pins.value_at([0.0, 1.0, 3.0], [0.0, 2.0, 0.0], 2.0) == pytest.approx(1.0)
    with pytest.raises(BenchError):
        pins.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


def write_table(path, rows):
    path.write_text("\n".join(rows) + "\n")
    return path


def test_table_is_read_by_name(tmp_path):
    path = write_table(tmp_path / "t.data", [" time v(a) v(b)", " 0.0 1.0 2.0", " 1.0e-9 1.5 2.5"])
    table = pins.read_table(path, ["v(a)", "v(b)"])
    assert table["v(b)"] == [2.0, 2.5] and table["time"] == [0.0, 1e-9]


@pytest.mark.parametrize("rows", [[" time v(b) v(a)", " 0 1 2", " 1 1 2"], [" time v(a) v(b)", " 0 1 2", " 1 1"],
                                  [" time v(a) v(b)", " 0 1 2", " 1 nan 2"], [" time v(a) v(b)", " 0 1 2", " 0 1 2"],
                                  [" time v(a) v(b)", " 0 1 2", " 1 1.0x 2"], []])
def test_garbled_table_fails(tmp_path, rows):
    with pytest.raises(BenchError):
        pins.read_table(write_table(tmp_path / "t.data", rows), ["v(a)", "v(b)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        pins.read_table(tmp_path / "none.data", ["v(a)"])


@pytest.mark.parametrize("conductance, susceptance, expected", [(0.0, 2 * math.pi * 1e-6, 1000.0),
                                                                 (1e-6, 2 * math.pi * 2.3e-6, 2300.0)])
def test_capacitance_from_admittance(conductance, susceptance, expected):
    assert pins.capacitance_ff(conductance, susceptance) == pytest.approx(expected)


@pytest.mark.parametrize("conductance, susceptance", [(0.0, -1e-5), (None, 1e-5), (1e-6, None)])
def test_inductive_or_missing_admittance_fails(conductance, susceptance):
    with pytest.raises(BenchError):
        pins.capacitance_ff(conductance, susceptance)


# OUT's delay from the waveforms

def test_rising_crossing_after_a_start():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [1.2, 0.0, 0.0, 1.2, 1.2]
    assert pins.rising_crossing(time, values, 0.6, 1.5) == pytest.approx(2.5)
    with pytest.raises(BenchError):
        pins.rising_crossing(time, values, 0.6, 3.5)
    with pytest.raises(BenchError):
        pins.rising_crossing(time, [1.2, 0.6, 0.0, 0.0, 0.0], 0.6, 0.0)


def test_delay_waveforms_name_their_vectors():
    sequence = Sequence(gates=[Gate(None, 0), Gate(9.0, 1)], avdd=3.3, dvdd=DVDD, cathode=19.44, load_code=17,
                        delay_gates=(1,), out_load=100.0, waveforms="d.data")
    vectors = pins.waveform_vectors(sequence, "cosim")
    assert "v(out)" in vectors and "v(xboard.clk)" in vectors


def test_pairs_are_read_per_vector(tmp_path):
    path = write_table(tmp_path / "d.data", [" 0 1 0 2", " 1e-9 3 1e-9 4"])
    time, values = pins.read_pairs(path, ["v(a)", "v(b)"])
    assert time == [0.0, 1e-9] and values["v(b)"] == [2.0, 4.0]


@pytest.mark.parametrize("rows", [[" 0 1 0 2", " 1e-9 3 2e-9 4"], [" 0 1 0 2", " 1e-9 3 1e-9"], [" 0 1 0 2"],
                                  [" 0 1 0 2", " 1e-9 x 1e-9 4"]])
def test_garbled_pairs_fail(tmp_path, rows):
    with pytest.raises(BenchError):
        pins.read_pairs(write_table(tmp_path / "d.data", rows), ["v(a)", "v(b)"])


class FakeSimulator:
    """Writes the waveforms of a delay deck whose OUT follows the strobe by a delay set by the load."""

    def __init__(self, folder, delays, echo_error=0.0):
        self.folder = folder
        self.logic = "cosim"
        self.delays = delays
        self.echo_error = echo_error

    def run(self, sequence, name, temperature=None):
        strobe = (sequence.gate_start(1) + pins.STROBE + 0.1) * 1e-9
        out = strobe + self.delays[sequence.out_load] * 1e-9
        rows = []
        for moment in (0.0, strobe - 0.1e-9, strobe + 0.1e-9, out - 0.1e-9, out + 0.1e-9, out + 1e-9):
            clk = 0.0 if moment < strobe else 1.2
            clk = 0.6 + (moment - strobe) * 3e9 if abs(moment - strobe) < 0.2e-9 else clk
            level = 0.0 if moment < out else 1.2
            level = 0.6 + (moment - out) * 3e9 if abs(moment - out) < 0.2e-9 else level
            values = {"v(out)": level, "v(xboard.clk)": clk}
            rows.append(" ".join(f"{moment:.9e} {values.get(vector, 0.0)}"
                                 for vector in pins.waveform_vectors(sequence, self.logic)))
        write_table(Path(self.folder) / sequence.waveforms, rows)
        return {"strobe1": strobe + self.echo_error, "out_rise1": out}


def test_delays_follow_the_load(tmp_path):
    delays = {20.0: 1.113, 100.0: 1.305, 200.0: 1.527}
    found = pins.out_delays(FakeSimulator(tmp_path, delays), {"avdd": 3.3, "dvdd": DVDD}, 17)
    assert found == pytest.approx(delays, abs=1e-6)


def test_delay_that_disagrees_with_the_deck_fails(tmp_path):
    with pytest.raises(BenchError):
        pins.out_delays(FakeSimulator(tmp_path, {20.0: 1.1, 100.0: 1.3, 200.0: 1.5}, echo_error=20e-12),
                        {"avdd": 3.3, "dvdd": DVDD}, 17)


# setup and hold from the routed logic

def path_block(port, corner, kind, launch, external, data_path, capture, network, library, slack=None):
    """One path as report_checks -format full -digits 4 prints it."""
    delay = pins.CHECK_DELAYS[kind]
    arrival = launch + external + data_path
    required = capture + network + library
    slack = (required - arrival if delay == "max" else arrival - required) if slack is None else slack
    group = "asynchronous" if kind in ("recovery", "removal") else "clk"
    return f"""Startpoint: {port} (input port clocked by clk)
Endpoint: step[2]$_DFFE_NN0P_ (rising edge-triggered flip-flop clocked by clk')
Path Group: {group}
Path Type: {delay}
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
   {launch:.4f}    {launch:.4f}   clock clk (fall edge)
   0.0000    {launch:.4f}   clock network delay (propagated)
  {external:.4f}   {launch + external:.4f} ^ input external delay
   0.0000   {launch + external:.4f} ^ {port} (in)
   {data_path:.4f}   {arrival:.4f} ^ step[2]$_DFFE_NN0P_/D (sg13g2_dfrbpq_1)
            {arrival:.4f}   data arrival time

  {capture:.4f}   {capture:.4f}   clock clk' (rise edge)
   {network:.4f}   {capture + network:.4f}   clock network delay (propagated)
   0.0000   {capture + network:.4f}   clock reconvergence pessimism
  {library:.4f}   {required:.4f}   library {kind} time
            {required:.4f}   data required time
-------------------------------------------------------------
            {required:.4f}   data required time
           {-arrival:.4f}   data arrival time
-------------------------------------------------------------
             {slack:.4f}   slack ({"MET" if slack >= 0 else "VIOLATED"})


"""


# Setup: the data path of 0.4 ns and the library's 0.2 ns against a clock that arrives 0.3 ns late leave
# 0.3 ns before CLK falls. Hold: 0.3 ns of clock and 0.05 ns of library time less 0.1 ns of path leave 0.25 ns.
SETUP = dict(kind="setup", launch=5.0, external=15.0, data_path=0.4, capture=25.0, network=0.3, library=-0.2)
HOLD = dict(kind="hold", launch=5.0, external=2.0, data_path=0.1, capture=5.0, network=0.3, library=0.05)


def full_report(changes=None):
    changes = changes or {}
    blocks = []
    for corner in ("slow", "fast"):
        for port in pins.TESTER_PORTS:
            kinds = (dict(SETUP, kind="recovery"), dict(HOLD, kind="removal")) if port == "rstn" else (SETUP, HOLD)
            for settings in kinds:
                settings = dict(settings, **changes.get((port, corner, settings["kind"]), {}))
                blocks.append(path_block(port, corner, **settings))
    return "".join(blocks) + "end\n"


def test_setup_and_hold_worked_by_hand():
    checks = pins.read_timing(full_report())
    setup = checks["code_in[2]", "slow", "setup"]
    hold = checks["code_in[2]", "fast", "hold"]
    assert setup.slack == pytest.approx(4.7) and setup.requirement == pytest.approx(0.3, abs=1e-4)
    assert hold.slack == pytest.approx(1.75) and hold.requirement == pytest.approx(0.25, abs=1e-4)
    assert (setup.data_path, setup.required_offset) == pytest.approx((0.4, 0.1), abs=1e-4)
    assert (hold.data_path, hold.required_offset) == pytest.approx((0.1, 0.35), abs=1e-4)
    assert checks["rstn", "slow", "recovery"].requirement == pytest.approx(0.3, abs=1e-4)
    assert checks["rstn", "fast", "removal"].requirement == pytest.approx(0.25, abs=1e-4)


def test_violated_setup_keeps_its_sign():
    report = full_report({("load", "slow", "setup"): dict(data_path=5.5)})
    check = pins.read_timing(report)["load", "slow", "setup"]
    assert check.slack == pytest.approx(-0.4) and check.requirement == pytest.approx(5.4, abs=1e-4)


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(first, second):
    report = full_report({("cal", first, "setup"): dict(data_path=0.9), ("cal", second, "hold"): dict(data_path=0.0)})
    worst = pins.worst_checks(pins.read_timing(report))
    assert worst["cal", "setup"].corner == first and worst["cal", "setup"].requirement == pytest.approx(0.8, abs=1e-4)
    assert worst["cal", "hold"].corner == second and worst["cal", "hold"].requirement == pytest.approx(0.35, abs=1e-4)


def test_real_path_of_the_flow():
    check = pins.read_check((CASES / "pins_sta_setup.rpt").read_text())
    assert (check.port, check.corner, check.kind) == ("code_in[3]", "slow", "setup")
    assert check.requirement == pytest.approx(20 - 15 - 4.6742, abs=1e-4)
    assert check.data_path == pytest.approx(0.4295, abs=1e-4)


@pytest.mark.parametrize("old, new", [
    ("end\n", ""),
    ("4.7000   slack (MET)", "4.8000   slack (MET)"),
    ("library setup time", "library sample time"),
    ("Path Type: min", "Path Type: max"),
    ("Corner: fast", "Corner: typ"),
    ("Startpoint: cal (input", "Startpoint: decision (input"),
    ("^ input external delay", "^ input delay"),
    ("clock clk' (rise edge)", "clock clk'"),
])
def test_garbled_timing_report_fails(old, new):
    with pytest.raises(FlowError):
        pins.read_timing(full_report().replace(old, new, 1))


@pytest.mark.parametrize("port, kind", [("code_in[0]", "hold"), ("rstn", "recovery")])
def test_missing_path_fails(port, kind):
    blocks = full_report().split("Startpoint: ")
    kept = [block for block in blocks if not (block.startswith(f"{port} ") and f"library {kind} time" in block)]
    assert len(kept) == len(blocks) - 2
    with pytest.raises(FlowError):
        pins.read_timing("Startpoint: ".join(kept))


def test_duplicate_path_fails():
    report = full_report()
    block = path_block("cal", "slow", **SETUP)
    with pytest.raises(FlowError):
        pins.read_timing(block + report)


def test_usage(capsys):
    assert pins.main([]) == 2
    assert pins.main(["timing"]) == 2


def test_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert pins.main(["bench"]) == 1
