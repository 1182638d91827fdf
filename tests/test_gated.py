import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import command  # noqa: E402
import gated  # noqa: E402
from gated import BenchError, Gate, Sequence  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def sequence(**changes):
    values = dict(gates=[Gate(9.0, 1), Gate(None, 0)], avdd=3.3, dvdd=1.2, cathode=19.44)
    values.update(changes)
    return Sequence(**values)


# parsing ngspice output

def test_results_are_read_by_name():
    results = gated.parse_results((CASES / "function_run.log").read_text())
    assert results["bit0"] == pytest.approx(1.19)
    assert results["bit1"] == pytest.approx(0.002)
    assert results["anode_max"] == pytest.approx(3.41)


def test_garbled_value_gives_no_figure():
    results = gated.parse_results("result bit0 $&bit0\nresult bit1 nan\nresult bit2 1.2e+00x\n")
    for name in ("bit0", "bit1", "bit2"):
        with pytest.raises(BenchError):
            gated.require(results, name)


def test_missing_value_fails():
    with pytest.raises(BenchError):
        gated.require({}, "bit0")


@pytest.mark.parametrize("text", ["doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                  "ERROR: fatal error in ngspice, exit(1)",
                                  "Error: Could not find include file board.spice"])
def test_simulator_failures_are_caught(text):
    with pytest.raises(BenchError):
        gated.check_log("Circuit: x\n" + text + "\n")


SINGULAR_AT_START = "Warning: singular matrix:  check nodes xboard.vss and a.x#branch_1_0\n\n"


@pytest.mark.parametrize("recovery", ["Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed",
                                      "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
                                      "Note: Source stepping completed"])
def test_singular_matrix_that_stepping_gets_past_is_no_failure(recovery):
    gated.check_log("result bit0 1.2\n" + SINGULAR_AT_START + recovery + "\n")


@pytest.mark.parametrize("text", [
    SINGULAR_AT_START + "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n",
    "Note: Dynamic gmin stepping completed\n" + SINGULAR_AT_START,
    SINGULAR_AT_START + "Note: Dynamic gmin stepping completed\n" + SINGULAR_AT_START,
    SINGULAR_AT_START])
def test_singular_matrix_without_stepping_after_it_fails(text):
    with pytest.raises(BenchError):
        gated.check_log(text)


# bits and codes

def test_logic_levels():
    assert gated.logic_level(0.05, 1.2) == 0
    assert gated.logic_level(1.15, 1.2) == 1
    with pytest.raises(BenchError):
        gated.logic_level(0.6, 1.2)


def test_half_supply_is_no_bit_on_either_supply():
    with pytest.raises(BenchError):
        gated.logic_level(0.54, 1.08)
    assert gated.logic_level(0.54, 2.4) == 0


def test_code_is_read_msb_first():
    results = {"done": 1.2, "code4": 1.2, "code3": 0.0, "code2": 1.19, "code1": 1.2, "code0": 0.01}
    assert gated.read_code(results, 1.2) == 0b10110


def test_wrong_bits_count_undecided_gates():
    assert gated.wrong_bits([1, 0, 1, 0], [1, 0, 0, 0]) == 1
    assert gated.wrong_bits([1, 0, 1, 0], [0, 1, 0, 1]) == 4
    assert gated.wrong_bits([1, 0], [None, 0]) == 1
    with pytest.raises(BenchError):
        gated.wrong_bits([1, 0, 1], [1, 0])


def test_code_bits_order():
    assert gated.code_bits(0b10110) == [1, 0, 1, 1, 0]
    with pytest.raises(BenchError):
        gated.code_bits(32)


# trip search

def threshold_at(level):
    return lambda value: int(value > level)


@pytest.mark.parametrize("true_level", [0.2500, 0.2537, 0.2440, 0.290, 0.180])
def test_trip_found_near_and_far(true_level):
    found = gated.find_trip(threshold_at(true_level), 0.25)
    assert found == pytest.approx(true_level, abs=0.0005 + 1e-9)


def test_far_trip_is_not_reported_at_the_interval_end():
    # every level inside 242 to 258 mV reads 0 here
    found = gated.find_trip(threshold_at(0.290), 0.25)
    assert abs(found - 0.258) > 0.03


def counted(decide):
    levels = []

    def run(level):
        levels.append(level)
        return decide(level)
    return run, levels


def test_trip_inside_the_window_takes_four_gates():
    for true_level in (0.2441, 0.2537):
        decide, levels = counted(threshold_at(true_level))
        gated.find_trip(decide, 0.25)
        assert len(levels) == 4
        assert levels[0] == pytest.approx(0.25)


@pytest.mark.parametrize("true_level, end", [(0.2575, 0.258), (0.2425, 0.242)])
def test_window_end_is_tested_when_the_search_lands_on_it(true_level, end):
    decide, levels = counted(threshold_at(true_level))
    found = gated.find_trip(decide, 0.25)
    assert found == pytest.approx(true_level, abs=0.0005 + 1e-9)
    assert levels[-1] == pytest.approx(end)
    assert len(levels) == 5


@pytest.mark.parametrize("true_level", [0.2583, 0.2417])
def test_trip_just_beyond_the_window(true_level):
    found = gated.find_trip(threshold_at(true_level), 0.25)
    assert found == pytest.approx(true_level, abs=0.0005 + 1e-9)


@pytest.mark.parametrize("true_level", [0.2537, 0.2441])
def test_bracket_first_tests_the_trips_side_then_bisects(true_level):
    decide, levels = counted(threshold_at(true_level))
    found = gated.find_trip(decide, 0.25, resolution=0.0005, bracket_first=True)
    assert found == pytest.approx(true_level, abs=0.00025 + 1e-9)
    assert levels[0] == pytest.approx(0.25)
    assert levels[1] == pytest.approx(0.258 if true_level > 0.25 else 0.242)
    assert len(levels) == 6


@pytest.mark.parametrize("true_level", [0.1437, 0.3791])
def test_far_trip_in_few_gates_to_a_share_of_its_distance(true_level):
    decide, levels = counted(threshold_at(true_level))
    found = gated.find_trip(decide, 0.25, resolution=0.0005, relative=0.05, bracket_first=True)
    distance = abs(true_level - 0.25)
    assert abs(found - true_level) <= 0.05 * distance / 2 + 1e-9
    assert len(levels) <= 12
    exact, exact_levels = counted(threshold_at(true_level))
    assert gated.find_trip(exact, 0.25, resolution=0.0005) == pytest.approx(true_level, abs=0.00025 + 1e-9)
    assert len(exact_levels) >= len(levels) + 5


def test_relative_resolution_keeps_the_fine_one_near_the_centre():
    found = gated.find_trip(threshold_at(0.2563), 0.25, resolution=0.0005, relative=0.05, bracket_first=True)
    assert found == pytest.approx(0.2563, abs=0.00025 + 1e-9)


def test_bracket_first_fails_without_a_crossing():
    with pytest.raises(BenchError):
        gated.find_trip(lambda value: 0, 0.25, bracket_first=True, relative=0.05)
    with pytest.raises(BenchError):
        gated.find_trip(lambda value: int(value < 0.25), 0.25, bracket_first=True)


def test_bit_that_is_no_bit_fails():
    search = gated.TripSearch(0.25)
    with pytest.raises(BenchError):
        search.record(0.25, None)


def test_no_crossing_fails():
    with pytest.raises(BenchError):
        gated.find_trip(lambda value: 0, 0.25)


def test_inverted_output_fails():
    with pytest.raises(BenchError):
        gated.find_trip(lambda value: int(value < 0.25), 0.25)


class FakeSimulator:
    """Reads a gate as 1 when its TEST level is above the trip level of its code."""

    def __init__(self, trips):
        self.trips = trips
        self.sequences = []

    def run(self, sequence, name, temperature=None):
        self.sequences.append(sequence)
        results = {}
        for index, gate in enumerate(sequence.gates):
            above = sequence.test_of(index) > self.trips[sequence.code_of(index)]
            results[f"bit{index}"] = sequence.dvdd if above else 0.0
            results[f"decision_vss_low{index}"] = -0.002 * index
            results[f"decision_vss_high{index}"] = 0.003 * index
        return results


def test_side_by_side_searches_keep_their_codes():
    simulator = FakeSimulator({17: 0.2531, 16: 0.2305})
    trimmed, untrimmed = gated.trip_levels(simulator, [(17, 0.25), (16, 0.2525)], 3.3, 1.2)
    assert trimmed == pytest.approx(0.2531, abs=0.0005)
    assert untrimmed == pytest.approx(0.2305, abs=0.0005)
    first = simulator.sequences[0]
    assert [gate.code for gate in first.gates] == [17, 16]
    assert [gate.test for gate in first.gates] == pytest.approx([0.25, 0.2525])
    # the two searches share their transients
    alone = []
    for trip, center in ((0.2531, 0.25), (0.2305, 0.2525)):
        decide, levels = counted(threshold_at(trip))
        gated.find_trip(decide, center)
        alone.append(len(levels))
    assert len(simulator.sequences) == max(alone)


def test_trip_levels_swapped_targets():
    simulator = FakeSimulator({17: 0.2531, 16: 0.2305})
    untrimmed, trimmed = gated.trip_levels(simulator, [(16, 0.2525), (17, 0.25)], 3.3, 1.2)
    assert trimmed == pytest.approx(0.2531, abs=0.0005)
    assert untrimmed == pytest.approx(0.2305, abs=0.0005)


def test_code_and_test_move_between_their_gates():
    run = sequence(gates=[Gate(code=3, test=0.24), Gate(code=9, test=0.26), Gate(code=17, test=0.25)])
    for index in (1, 2):
        test_time, code_time = run.setup_time(index)
        clk_fall_before = run.gate_start(index - 1) + gated.CLK_FALL
        assert run.gate_start(index - 1) + gated.INH_RISE < test_time < run.gate_start(index)
        assert code_time < clk_fall_before
        if index >= 2:
            assert code_time > run.gate_start(index - 2) + gated.CLK_FALL
    text = gated.deck(run, Path("h.spice"), Path("n.spice"), "t")
    assert "vtest test_supply 0 pwl(0.0000n 0.24" in text
    # code 3, 9, 17: bit 4 is 0, 0, 1 and bit 0 is 1, 1, 1
    assert "vcode_in0 code_in0_drive 0 1.2" in text
    assert "vcode_in4 code_in4_drive 0 pwl(0.0000n 0 " in text


def test_worst_shift_either_order_and_sign():
    assert gated.worst_shift(0.25, [0.26, 0.23]) == pytest.approx(-0.02)
    assert gated.worst_shift(0.25, [0.23, 0.26]) == pytest.approx(-0.02)
    assert gated.worst_shift(0.25, [0.262, 0.245]) == pytest.approx(0.012)
    assert gated.worst_shift(0.25, [0.245, 0.262]) == pytest.approx(0.012)
    with pytest.raises(BenchError):
        gated.worst_shift(0.25, [])


def test_decision_bounce_in_millivolts_either_order():
    results = {"decision_vss_low0": -0.004, "decision_vss_high0": 0.012,
               "decision_vss_low1": -0.03, "decision_vss_high1": 0.002}
    assert gated.decision_bounce(results, 2) == pytest.approx((-30, 12))
    swapped = {"decision_vss_low0": -0.03, "decision_vss_high0": 0.002,
               "decision_vss_low1": -0.004, "decision_vss_high1": 0.012}
    assert gated.decision_bounce(swapped, 2) == pytest.approx((-30, 12))
    with pytest.raises(BenchError):
        gated.decision_bounce({"decision_vss_low0": -0.004, "decision_vss_high0": 0.012}, 2)


def test_peak_bounce_either_sign_and_order():
    results = {"bounce_high0": 0.010, "bounce_low0": -0.031, "bounce_high1": 0.025, "bounce_low1": -0.002}
    assert gated.peak_bounce(results, 2) == pytest.approx(0.031)
    swapped = {"bounce_high0": 0.025, "bounce_low0": -0.002, "bounce_high1": 0.010, "bounce_low1": -0.031}
    assert gated.peak_bounce(swapped, 2) == pytest.approx(0.031)
    with pytest.raises(BenchError):
        gated.peak_bounce({"bounce_high0": 0.01}, 1)


# stimulus timing

def crossings(waveform, level):
    points = waveform.points
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            times.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return times


def test_gate_edges_in_order():
    waves = gated.stimulus(sequence())
    start = gated.FIRST_GATE
    rst, inh, clk = (crossings(waves[name], 0.6) for name in ("rst", "inh", "clk"))
    assert rst[:2] == pytest.approx([start + 0.1, start + 2.6])
    assert inh[0] == pytest.approx(start + 0.6)
    assert clk[:2] == pytest.approx([start + 10.1, start + 15.1])
    assert inh[1] == pytest.approx(start + 16.1)
    assert rst[2] == pytest.approx(start + gated.PERIOD + 0.1)


def test_code_is_loaded_before_the_first_gate():
    waves = gated.stimulus(sequence(load_code=5))
    clk = crossings(waves["clk"], 0.6)
    assert clk[1] < gated.FIRST_GATE
    assert [level for _, level in waves["load"].points] == [1.2]
    assert crossings(waves["rstn"], 0.6) == pytest.approx([gated.RSTN_FALL + 0.1, gated.RSTN_RISE + 0.1])
    assert gated.RSTN_RISE < clk[1]


def test_midscale_first_gate_needs_no_load_clock():
    waves = gated.stimulus(sequence(gates=[Gate(code=16), Gate(code=17)]))
    assert crossings(waves["clk"], 0.6)[0] == pytest.approx(gated.FIRST_GATE + gated.STROBE + 0.1)
    assert [level for _, level in waves["load"].points] == [1.2]
    waves = gated.stimulus(sequence(gates=[Gate(code=17), Gate(code=16)]))
    assert crossings(waves["clk"], 0.6)[1] < gated.FIRST_GATE


def test_search_starts_from_reset():
    waves = gated.stimulus(sequence(calibrate=True))
    # inactive at time 0, then pulsed, so that the co-simulated logic sees an edge
    assert waves["rstn"].points[0] == (0.0, 1.2)
    assert crossings(waves["rstn"], 0.6) == pytest.approx([gated.RSTN_FALL + 0.1, gated.RSTN_RISE + 0.1])
    assert [level for _, level in waves["load"].points] == [0.0]
    assert crossings(waves["clk"], 0.6)[0] == pytest.approx(gated.FIRST_GATE + gated.STROBE + 0.1)


def test_counter_phase_steps_each_gate():
    waves = gated.stimulus(sequence(gates=[Gate(), Gate(), Gate()], phase_offset=5.25))
    rises = crossings(waves["counter"], 0.6)
    firsts = []
    for index in range(3):
        start = gated.FIRST_GATE + index * gated.PERIOD
        firsts.append(min(time for time in rises if time > start) - start)
    assert firsts == pytest.approx([5.35, 5.85, 6.35])


def test_counter_stops_with_inhibit():
    waves = gated.stimulus(sequence())
    start = gated.FIRST_GATE
    rises = crossings(waves["counter"], 0.6)
    assert all(start <= time <= start + gated.INH_RISE + gated.EDGE for time in rises if time < start + 100)
    assert len([time for time in rises if time < start + 100]) == 4


def test_avalanche_outside_gate_fails():
    with pytest.raises(BenchError):
        gated.stimulus(sequence(gates=[Gate(12.0, 1)]))


def test_dvdd_wave_amplitude():
    waves = gated.stimulus(sequence(dvdd_wave=0.1))
    levels = {round(level, 6) for _, level in waves["wave"].points}
    assert levels == {0.0, 0.05, -0.05}


def test_deck_loads_code_bits_in_order():
    text = gated.deck(sequence(load_code=0b10110), Path("h.spice"), Path("n.spice"), "t")
    assert "vcode_in4 code_in4_drive 0 1.2" in text
    assert "vcode_in3 code_in3_drive 0 0" in text
    assert "vcode_in0 code_in0_drive 0 0" in text
    assert "vcode_in1 code_in1_drive 0 1.2" in text
    assert ".tran 5n " in text and text.split(".tran")[1].split("\n")[0].endswith(" 0 20n")


def test_hold_read_before_next_gate():
    run = sequence(gates=[Gate(), Gate(), Gate()])
    assert run.read_time(0) == pytest.approx(gated.FIRST_GATE + 505)
    assert run.read_time(2) == pytest.approx(gated.FIRST_GATE + 2 * gated.PERIOD + 30)


# running ngspice

def fake_ngspice(folder, script):
    binary = folder / "bin"
    binary.mkdir(exist_ok=True)
    path = binary / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return binary


def simulator(tmp_path, logic="transistors"):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=3\n.temp 27\n.param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return gated.Simulator(tmp_path / "run", header, netlist, -20, logic)


def test_header_temperature_is_replaced(tmp_path):
    run = simulator(tmp_path)
    text = run.header_at(85).read_text()
    assert ".temp 85" in text and ".temp 27" not in text and ".option seed=3" in text


def test_header_without_temperature_fails(tmp_path):
    run = simulator(tmp_path)
    run.header.write_text("* tt\n.option seed=3\n")
    with pytest.raises(BenchError):
        run.header_at(27)


def test_garbled_ngspice_output_fails(tmp_path, monkeypatch):
    binary = fake_ngspice(tmp_path, "echo 'result done $&done'\necho 'result code4 1.2'\n")
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BenchError):
        gated.trim(simulator(tmp_path), 3.3, 1.2)


def test_crashed_ngspice_fails(tmp_path, monkeypatch):
    binary = fake_ngspice(tmp_path, "echo 'Circuit: x'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BenchError):
        gated.trim(simulator(tmp_path), 3.3, 1.2)


def trim_output(done=1.19, start=(1.2, 0.0, 0.0, 0.0, 0.0), ready=(0.0, 1.2, 1.2, 1.2, 1.2), ready_done=0.0,
                known=1.2):
    lines = [f"result done {done}", "result code4 0.0", "result code3 1.2", "result code2 1.2",
             "result code1 0.0", "result code0 1.18", "result anode_max 3.4", "result anode_min -0.02",
             f"result ready_done {ready_done}", f"result ready_known {known}"]
    lines += [f"result start_code{bit} {level}" for bit, level in zip((4, 3, 2, 1, 0), start)]
    lines += [f"result ready_code{bit} {level}" for bit, level in zip((4, 3, 2, 1, 0), ready)]
    lines += [f"result decision_vss_{side}{index} 0.01" for index in range(6) for side in ("low", "high")]
    return "".join(f"echo '{line}'\n" for line in lines)


def test_trim_reads_code_from_a_run(tmp_path, monkeypatch):
    binary = fake_ngspice(tmp_path, trim_output())
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    run = simulator(tmp_path)
    code, _ = gated.trim(run, 3.3, 1.2)
    assert code == 0b01101
    deck = (run.folder / "01_trim.sp").read_text()
    assert ".temp 27" in (run.folder / "header_27C.spice").read_text()
    assert "vcal cal_drive 0 1.2" in deck and f"vtest test_supply 0 {gated.THRESHOLD}" in deck
    # the search runs after a load of 01111
    assert "vcode_in4 code_in4_drive 0 0" in deck and "vcode_in0 code_in0_drive 0 1.2" in deck


def test_trim_needs_done(tmp_path, monkeypatch):
    binary = fake_ngspice(tmp_path, trim_output(done=0.0))
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BenchError):
        gated.trim(simulator(tmp_path), 3.3, 1.2)


def test_search_must_start_from_midscale(tmp_path, monkeypatch):
    binary = fake_ngspice(tmp_path, trim_output(start=(0.0, 1.2, 1.2, 1.2, 1.2)))
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BenchError):
        gated.trim(simulator(tmp_path), 3.3, 1.2)


@pytest.mark.parametrize("changes", [dict(ready=(0.0, 1.2, 1.2, 1.2, 0.6)), dict(ready_done=1.2),
                                     dict(ready=(1.2, 0.0, 0.0, 0.0, 0.0)), dict(ready=(1.2, 1.2, 1.2, 1.2, 0.0))])
def test_code_and_done_must_be_valid_before_the_first_gate(tmp_path, monkeypatch, changes):
    binary = fake_ngspice(tmp_path, trim_output(**changes))
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BenchError):
        gated.trim(simulator(tmp_path), 3.3, 1.2)


def test_unknown_cosimulated_output_fails(tmp_path, monkeypatch):
    (tmp_path / "program.vvp").write_text("")
    monkeypatch.setattr(gated, "COSIM_PROGRAM", tmp_path / "program.vvp")
    binary = fake_ngspice(tmp_path, trim_output(known=0.0))
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BenchError, match="unknown"):
        gated.trim(simulator(tmp_path, logic="cosim"), 3.3, 1.2)
    binary = fake_ngspice(tmp_path, trim_output())
    code, _ = gated.trim(simulator(tmp_path, logic="cosim"), 3.3, 1.2)
    assert code == 0b01101


def test_cosimulated_deck_includes_its_view():
    text = gated.deck(sequence(load_code=5), Path("h.spice"), Path("n.spice"), "t", logic="cosim")
    assert "trim_sar_cosim.spice" in text and gated.COSIM_OPTIONS in text and gated.KNOWN in text
    text = gated.deck(sequence(load_code=5), Path("h.spice"), Path("n.spice"), "t")
    assert "trim_sar_cosim.spice" not in text and "/trim_sar.spice" in text and gated.KNOWN not in text
    with pytest.raises(BenchError):
        gated.deck(sequence(), Path("h.spice"), Path("n.spice"), "t", logic="behavioural")


def test_missing_compiled_logic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(gated, "COSIM_PROGRAM", tmp_path / "absent.vvp")
    with pytest.raises(BenchError):
        simulator(tmp_path, logic="cosim")


def test_search_loads_then_releases_load():
    waves = gated.stimulus(sequence(calibrate=True, load_code=gated.PRELOAD))
    load, clk = crossings(waves["load"], 0.6), crossings(waves["clk"], 0.6)
    assert load[0] < clk[1] < load[1] < gated.FIRST_GATE + gated.CLK_FALL


STEP_TOO_SMALL = "echo 'doAnalyses: TRAN:  Timestep too small; time = 1.07e-06'\nexit 1\n"


def test_step_too_small_runs_again_with_gear(tmp_path, monkeypatch):
    # the first run stops, the second succeeds
    script = (f"if [ ! -f tried ]; then touch tried; {STEP_TOO_SMALL.replace(chr(10), '; ')} fi\n"
              + trim_output())
    binary = fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    run = simulator(tmp_path)
    code, _ = gated.trim(run, 3.3, 1.2)
    assert code == 0b01101
    retry = (run.folder / "01_trim_retry1.sp").read_text()
    assert ".option method=gear" in retry and ".option method=trap" not in retry
    assert ".option method=trap" in (run.folder / "01_trim.sp").read_text()


def test_step_too_small_every_time_fails(tmp_path, monkeypatch):
    binary = fake_ngspice(tmp_path, STEP_TOO_SMALL)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    run = simulator(tmp_path)
    with pytest.raises(BenchError):
        gated.trim(run, 3.3, 1.2)
    assert (run.folder / "01_trim_retry2.sp").exists()
    assert "reltol=1e-4" in (run.folder / "01_trim_retry2.sp").read_text()


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    binary = fake_ngspice(tmp_path, "echo 'Error: Could not find include file board.spice'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    run = simulator(tmp_path)
    with pytest.raises(BenchError):
        gated.trim(run, 3.3, 1.2)
    assert not (run.folder / "01_trim_retry1.sp").exists()


def test_command_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert command.main(["function"]) == 1
    assert command.main(["nonsense"]) == 2


def test_view_differences_either_order():
    transistors = (17, [1, 0, 1, 0], 0.2535)
    cosim = (16, [1, 0, 0, 0], 0.2550)
    for one, other in ((transistors, cosim), (cosim, transistors)):
        differences = command.view_differences(one, other)
        assert differences["code_difference"] == 1
        assert differences["bit_differences"] == 1
        assert differences["trip_difference_mv"] == pytest.approx(1.5)


@pytest.mark.parametrize("bits", [[1, 0, None, 0], [1, 0, 1]])
def test_view_differences_need_decided_bits(bits):
    with pytest.raises(BenchError):
        command.view_differences((17, [1, 0, 1, 0], 0.25), (17, bits, 0.25))


def test_out_starts_low_in_every_deck():
    for logic in ("transistors", "cosim"):
        text = gated.deck(sequence(load_code=5, dvdd=1.08), Path("h.spice"), Path("n.spice"), "t", logic=logic)
        assert ".ic v(xboard.xdut.xshift_out.q)=0 v(xboard.xdut.xshift_out.q_b)=1.08" in text
        assert text.index(".ic ") < text.index(".tran ")


# OUT's load

def board_line(text):
    return next(line for line in text.splitlines() if "isalt_board" in line)


def test_out_load_stays_the_boards_unless_set():
    line = board_line(gated.deck(sequence(), "h", "n", "t"))
    assert line.endswith(" cathode_bias=19.44")
    assert "out_load" not in gated.deck(sequence(), "h", "n", "t")


@pytest.mark.parametrize("load, text", [(100.0, " out_load=100f"), (200, " out_load=200f"), (20.5, " out_load=20.5f")])
def test_out_load_goes_on_the_board_in_femtofarads(load, text):
    assert board_line(gated.deck(sequence(out_load=load), "h", "n", "t")).endswith(" cathode_bias=19.44" + text)


@pytest.mark.parametrize("load", [0.0, -20.0, float("nan")])
def test_out_load_must_be_positive(load):
    with pytest.raises(BenchError):
        gated.deck(sequence(out_load=load), "h", "n", "t")



# AVDD steps inside a gate

def test_avdd_step_inside_the_gate_and_its_return():
    run = sequence(gates=[Gate(code=17, test=0.25, avdd_step=(2.5, -0.3)), Gate(code=17, test=0.25)])
    avdd = gated.stimulus(run)["avdd"]
    start = gated.FIRST_GATE
    assert avdd.points == pytest.approx([(0.0, 3.3), (start + 2.5, 3.3), (start + 3.5, 3.0),
                                         (start + gated.AVDD_RETURN, 3.0),
                                         (start + gated.AVDD_RETURN + gated.AVDD_RETURN_EDGE, 3.3)])
    assert gated.AVDD_RETURN > gated.INH_RISE
    assert f"vavdd avdd_supply 0 pwl(0.0000n 3.3 {start + 2.5:.4f}n 3.3 {start + 3.5:.4f}n 3" in \
        gated.deck(run, "h", "n", "t")


def test_avdd_is_steady_without_a_step():
    assert "vavdd avdd_supply 0 3.3\n" in gated.deck(sequence(), "h", "n", "t")


@pytest.mark.parametrize("begin", [9.5, -0.5])
def test_avdd_step_must_end_before_the_strobe(begin):
    with pytest.raises(BenchError):
        gated.stimulus(sequence(gates=[Gate(code=17, test=0.25, avdd_step=(begin, 0.3))]))


def test_trip_levels_carry_each_search_its_step():
    simulator = FakeSimulator({17: 0.2531})
    gated.trip_levels(simulator, [(17, 0.25), (17, 0.25, (7.0, 0.3))], 3.3, 1.2)
    assert [gate.avdd_step for gate in simulator.sequences[0].gates] == [None, (7.0, 0.3)]
    with pytest.raises(BenchError):
        gated.trip_levels(simulator, [(17,)], 3.3, 1.2)


class SupplySimulator(FakeSimulator):
    """Trip level of code 17 moved by static AVDD and by steps inside the gate, in V per V."""

    def __init__(self, at_reset, before_strobe, static=0.01):
        super().__init__({})
        self.coupling = {gated.RST_FALL: at_reset, gated.STROBE - 3.0: before_strobe}
        self.static = static

    def run(self, sequence, name, temperature=None):
        self.sequences.append(sequence)
        results = {}
        for index, gate in enumerate(sequence.gates):
            trip = 0.2531 + self.static * (sequence.avdd - 3.3)
            if gate.avdd_step is not None:
                begin, change = gate.avdd_step
                trip += self.coupling[begin] * change
            results[f"bit{index}"] = sequence.dvdd if gate.test > trip else 0.0
            results[f"decision_vss_low{index}"] = 0.0
            results[f"decision_vss_high{index}"] = 0.0
        return results


def supply_figures(monkeypatch, capsys, simulator, avdd):
    monkeypatch.setattr(command, "trim", lambda simulator, avdd, dvdd: (17, {}))
    command.supply(simulator, {"avdd": avdd, "dvdd": 1.2})
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


@pytest.mark.parametrize("at_reset, before_strobe, worst", [(-0.06, 0.03, 18.0), (0.03, -0.06, 18.0)])
def test_supply_takes_the_worst_step_inside_the_gate(monkeypatch, capsys, at_reset, before_strobe, worst):
    figures = supply_figures(monkeypatch, capsys, SupplySimulator(at_reset, before_strobe), 3.3)
    assert figures["trip_mv"] == pytest.approx(253.1, abs=0.5)
    assert figures["in_gate_shift_mv"] == pytest.approx(worst, abs=1.0)
    assert figures["static_shift_mv"] == pytest.approx(3.0, abs=1.0)
    assert figures["trip_shift_mv"] == pytest.approx(worst, abs=1.0)


def test_supply_takes_a_static_step_that_is_worse(monkeypatch, capsys):
    figures = supply_figures(monkeypatch, capsys, SupplySimulator(0.01, -0.01, static=0.05), 3.3)
    assert figures["trip_shift_mv"] == pytest.approx(15.0, abs=1.0)


@pytest.mark.parametrize("avdd, change", [(3.0, 0.3), (3.6, -0.3)])
def test_supply_steps_only_inside_the_range(monkeypatch, capsys, avdd, change):
    simulator = SupplySimulator(-0.06, 0.03)
    supply_figures(monkeypatch, capsys, simulator, avdd)
    steps = {gate.avdd_step for run in simulator.sequences for gate in run.gates} - {None}
    assert steps == {(gated.RST_FALL, change), (gated.STROBE - 3.0, change)}
    assert {round(run.avdd, 6) for run in simulator.sequences} == {avdd, round(avdd + change, 6)}


def test_supply_outside_the_range_fails(monkeypatch, capsys):
    with pytest.raises(BenchError):
        supply_figures(monkeypatch, capsys, SupplySimulator(0.0, 0.0), 4.0)


def test_function_keeps_transistor_logic_only_at_tt():
    assert command.logic_view("function", "tt") == "transistors"
    assert command.logic_view("function", "ss_cold") == "cosim"
    assert command.logic_view("function", "ff_hot") == "cosim"
    assert command.logic_view("gates", "tt") == "cosim"


def test_first_gate_comes_an_off_period_after_the_load_clock():
    waves = gated.stimulus(sequence(gates=[Gate(code=31, test=0.25)]))
    load_clock_fall = crossings(waves["clk"], 0.6)[1]
    assert gated.FIRST_GATE - load_clock_fall >= gated.PERIOD - gated.CLK_FALL - 1.0
