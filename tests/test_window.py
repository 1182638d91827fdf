import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import gated  # noqa: E402
import window  # noqa: E402
from gated import BenchError, Gate, Sequence  # noqa: E402


def reads_one_from(edge):
    return lambda time: int(time >= edge)


def reads_one_until(edge):
    return lambda time: int(time < edge)


def counted(decide):
    times = []

    def run(time):
        times.append(time)
        return decide(time)
    return run, times


# bisection

@pytest.mark.parametrize("edge, found", [(1.234, 1.25), (0.61, 0.65), (0.02, 0.05), (2.47, 2.5)])
def test_earliest_is_the_first_arrival_that_reads_one(edge, found):
    assert window.find_edge(reads_one_from(edge), 0.0, 2.5, rising=True) == pytest.approx(found)


@pytest.mark.parametrize("edge, found", [(10.61, 10.6), (9.32, 9.3), (8.03, 8.0), (11.98, 11.95)])
def test_latest_is_the_last_arrival_that_reads_one(edge, found):
    assert window.find_edge(reads_one_until(edge), 8.0, 12.0, rising=False) == pytest.approx(found)


def test_inside_the_bracket_costs_one_gate_a_halving():
    for edge, bracket, rising, gates in ((1.234, (0.0, 2.5), True, 6), (10.61, (8.0, 12.0), False, 7)):
        decide, times = counted(reads_one_from(edge) if rising else reads_one_until(edge))
        window.find_edge(decide, *bracket, rising=rising)
        assert len(times) <= gates
        assert times[0] == pytest.approx(sum(bracket) / 2, abs=0.05)


def test_edge_next_to_a_bracket_end_tests_that_end():
    decide, times = counted(reads_one_from(0.02))
    window.find_edge(decide, 0.0, 2.5, rising=True)
    assert times[-1] == pytest.approx(0.0)
    decide, times = counted(reads_one_until(11.98))
    window.find_edge(decide, 8.0, 12.0, rising=False)
    assert times[-1] == pytest.approx(12.0)


@pytest.mark.parametrize("bit", [0, 1])
def test_bracket_without_a_change_fails(bit):
    with pytest.raises(BenchError, match="does not change"):
        window.find_edge(lambda time: bit, 0.0, 2.5, rising=True)
    with pytest.raises(BenchError, match="does not change"):
        window.find_edge(lambda time: bit, 8.0, 12.0, rising=False)


def test_edge_of_the_other_sense_fails():
    with pytest.raises(BenchError):
        window.find_edge(reads_one_until(1.234), 0.0, 2.5, rising=True)
    with pytest.raises(BenchError):
        window.find_edge(reads_one_from(10.61), 8.0, 12.0, rising=False)


def test_bad_bits_and_arrivals_fail():
    search = window.EdgeSearch(0.0, 2.5, rising=True)
    with pytest.raises(BenchError):
        search.record(1.25, None)
    with pytest.raises(BenchError):
        search.record(1.27, 1)
    with pytest.raises(BenchError):
        search.record(3.0, 1)
    with pytest.raises(BenchError):
        window.EdgeSearch(0.0, 2.52, rising=True)


# runs of the bench

class FakeSimulator:
    """Reads 1 where the trigger lies inside the window of the run's overvoltage."""

    def __init__(self, windows, dvdd=1.2):
        self.windows = windows
        self.dvdd = dvdd
        self.sequences = []

    def run(self, sequence, name, temperature=None):
        gated.stimulus(sequence)
        self.sequences.append(sequence)
        earliest, latest = self.windows[round(sequence.cathode - gated.BREAKDOWN, 3)]
        results = {}
        for index, gate in enumerate(sequence.gates):
            inside = earliest <= gate.avalanche < latest
            results[f"bit{index}"] = self.dvdd if inside else 0.0
            results[f"decision_vss_low{index}"] = -0.002
            results[f"decision_vss_high{index}"] = 0.003
        return results


def test_window_at_both_overvoltages():
    simulator = FakeSimulator({0.5: (0.83, 10.41), 1.5: (0.46, 10.77)})
    edges = window.detection_window(simulator, 17, 3.3, 1.2)
    assert edges[0.5, "earliest"] == pytest.approx(0.85)
    assert edges[0.5, "latest"] == pytest.approx(10.4)
    assert edges[1.5, "earliest"] == pytest.approx(0.5)
    assert edges[1.5, "latest"] == pytest.approx(10.75)
    # two runs a round, one for each overvoltage, each with one gate for each search
    first, second = simulator.sequences[:2]
    assert [first.cathode, second.cathode] == pytest.approx([gated.BREAKDOWN + 0.5, gated.BREAKDOWN + 1.5])
    assert [gate.avalanche for gate in first.gates] == pytest.approx([1.25, 10.0])
    assert all(sequence.load_code == 17 for sequence in simulator.sequences)
    assert len(simulator.sequences) <= 2 * 7
    assert all(1 <= len(sequence.gates) <= 2 for sequence in simulator.sequences)


def test_window_overvoltages_are_not_swapped():
    simulator = FakeSimulator({0.5: (0.46, 10.77), 1.5: (0.83, 10.41)})
    edges = window.detection_window(simulator, 17, 3.3, 1.2)
    assert edges[0.5, "earliest"] == pytest.approx(0.5)
    assert edges[1.5, "latest"] == pytest.approx(10.4)


def test_window_counter_phase_moves_with_every_gate():
    simulator = FakeSimulator({0.5: (0.83, 10.41), 1.5: (0.46, 10.77)})
    window.detection_window(simulator, 17, 3.3, 1.2)
    offsets = [sequence.phase_offset for sequence in simulator.sequences[:3]]
    assert offsets == pytest.approx([0.0, 1.0, 2.0])


def test_window_without_an_edge_fails():
    simulator = FakeSimulator({0.5: (0.83, 13.0), 1.5: (0.46, 10.77)})
    with pytest.raises(BenchError, match="does not change"):
        window.detection_window(simulator, 17, 3.3, 1.2)


def test_undecided_output_fails():
    class Undecided(FakeSimulator):
        def run(self, sequence, name, temperature=None):
            results = super().run(sequence, name, temperature)
            results["bit1"] = 0.6
            return results

    with pytest.raises(BenchError, match="neither"):
        window.detection_window(Undecided({0.5: (0.83, 10.41), 1.5: (0.46, 10.77)}), 17, 3.3, 1.2)


# triggers after the strobe

def test_late_trigger_only_when_asked():
    late = [Gate(11.0, 0)]
    with pytest.raises(BenchError):
        gated.stimulus(Sequence(gates=late, avdd=3.3, dvdd=1.2, cathode=19.44))
    waves = gated.stimulus(Sequence(gates=late, avdd=3.3, dvdd=1.2, cathode=19.44,
                                    avalanche_end=window.TRIGGER_END))
    rises = [time for (time, level), (_, before) in zip(waves["trigger"].points[1:], waves["trigger"].points)
             if level == 1.0 and before == 0.0]
    assert rises == pytest.approx([gated.FIRST_GATE + 11.05])
