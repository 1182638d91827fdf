import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import isalt_model as model  # noqa: E402
import model as bench  # noqa: E402
from gated import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# dark counts

def test_one_dark_count_in_5000_gates_at_20_khz_and_10_ns():
    assert model.gates_per_dark_count(20e3, 10e-9) == pytest.approx(5000, rel=1e-3)
    assert model.dark_count_probability(20e3, 10e-9) == pytest.approx(2e-4, rel=1e-3)


def test_dark_counts_catch_a_factor_of_2_and_a_gate_in_the_wrong_unit():
    assert model.gates_per_dark_count(40e3, 10e-9) == pytest.approx(2500, rel=1e-3)
    assert model.gates_per_dark_count(20e3, 20e-9) == pytest.approx(2500, rel=1e-3)
    assert model.dark_count_probability(20e3, 10e-6) == pytest.approx(0.1813, rel=1e-3)


def test_long_gates_saturate():
    assert model.dark_count_probability(1e6, 1e-6) == pytest.approx(1 - math.exp(-1))


def test_negative_rates_fail():
    with pytest.raises(model.ModelError):
        model.dark_count_probability(-1.0, 10e-9)


# threshold

def test_design_point_trips_half_an_lsb_either_side_of_vref():
    assert model.trip_point(15, model.DESIGN) == pytest.approx(0.25125, abs=2e-6)
    assert model.trip_point(16, model.DESIGN) == pytest.approx(0.24875, abs=2e-6)
    assert model.lsb(15, model.DESIGN) == pytest.approx(0.0025, rel=1e-3)


def test_more_sink_on_drain_a_lowers_the_trip():
    assert model.trip_point(31, model.DESIGN) < model.trip_point(0, model.DESIGN)
    assert model.trip_point(0, model.DESIGN) - 0.25 == pytest.approx(0.25 - model.trip_point(31, model.DESIGN))


def test_pair_inverse_and_compression():
    p = model.DESIGN
    for difference in (-40e-6, -1e-6, 3e-6, 60e-6):
        assert model.pair_current_difference(model.pair_input(difference, p), p) == pytest.approx(difference)
    # square law: 0.1 of the tail needs 0.125 % more input than the small-signal figure
    assert model.pair_input(10e-6, p) == pytest.approx(0.04 / math.sqrt(1 - (0.04 / 0.8) ** 2), rel=1e-4)
    with pytest.raises(model.ModelError):
        model.pair_input(100e-6, p)


def strobe_parameters(anode_error=0.0, vref_kick=0.0):
    strobe = {code: model.Strobe(code * 1e-6, 15.5e-6, anode_error, vref_kick) for code in model.CODES}
    return model.Parameters(250e-6, 100e-6, strobe)


def test_anode_error_and_vref_kick_move_the_trip_with_their_signs():
    base = model.trip_point(15, strobe_parameters())
    assert model.trip_point(15, strobe_parameters(anode_error=-0.009)) == pytest.approx(base + 0.009)
    assert model.trip_point(15, strobe_parameters(vref_kick=0.002)) == pytest.approx(base + 0.002)


def test_systematic_terms_add_up_to_the_trip():
    p = strobe_parameters(anode_error=-0.009, vref_kick=0.002)
    for code in (0, 15, 31):
        assert sum(model.systematic_offset(code, p).values()) == pytest.approx(model.trip_point(code, p) - 0.25)


def test_missing_code_fails():
    p = model.Parameters(250e-6, 100e-6, {0: model.Strobe(0.0, 1e-5, 0.0, 0.0)})
    with pytest.raises(model.ModelError):
        model.trip_point(15, p)


# trim search

def test_search_ends_on_the_code_whose_trip_brackets_the_threshold():
    trip_at = lambda code: model.trip_point(code, model.DESIGN)  # noqa: E731
    assert model.search(trip_at) == 15
    assert model.search(trip_at, offset=0.020) == 23
    assert model.search(trip_at, offset=-0.020) == 7


def test_search_saturates_at_both_ends():
    trip_at = lambda code: model.trip_point(code, model.DESIGN)  # noqa: E731
    assert model.search(trip_at, offset=-0.1) == 0
    assert model.search(trip_at, offset=0.1) == 31


# random offset

def test_correction_drift_follows_the_step_and_keeps_its_sign():
    warm = model.design_parameters(unit=0.625e-6)
    cold = model.design_parameters(unit=0.7e-6)
    assert model.correction_drift(model.MIDSCALE, warm, cold) == pytest.approx(0.0, abs=1e-12)
    high = model.correction_drift(31, warm, cold)
    low = model.correction_drift(0, warm, cold)
    # larger steps lower the trip at code 31 further and raise it at code 0 further
    expected_high = (model.trip_point(31, cold) - model.trip_point(16, cold)) - \
        (model.trip_point(31, warm) - model.trip_point(16, warm))
    assert high == pytest.approx(expected_high)
    assert high < -0.002 and low > 0.002
    assert model.correction_drift(31, cold, warm) == pytest.approx(-high, rel=0.05)


def test_offset_sigma_follows_pelgrom_and_adds_in_quadrature():
    pair = model.Device("pair", 12, 0.5, 1, 1.0, 0.0045, 0.0, 0.0)
    assert model.offset_sigma([pair]) == pytest.approx(0.0045 / math.sqrt(6))
    twice = model.Device("pair", 12, 0.5, 4, 1.0, 0.0045, 0.0, 0.0)
    assert model.offset_sigma([twice]) == pytest.approx(0.0045 / math.sqrt(24))
    assert model.offset_sigma([pair, pair]) == pytest.approx(math.sqrt(2) * 0.0045 / math.sqrt(6))


def test_offset_samples_repeat_with_their_seed():
    first = model.offset_samples(0.005, 1000, seed=1)
    assert first == model.offset_samples(0.005, 1000, seed=1)
    assert first != model.offset_samples(0.005, 1000, seed=2)
    spread = math.sqrt(sum(value ** 2 for value in first) / len(first))
    assert spread == pytest.approx(0.005, rel=0.1)


# bench measurement code

def test_strobe_figures_of_each_code_from_a_log():
    log = (CASES / "model_strobe.log").read_text()
    strobe = bench.strobe_figures(log, [(0, 0.3262), (31, 0.2100)])
    assert strobe[0].sink_a == pytest.approx(20.24955e-6)
    assert strobe[0].sink_b == pytest.approx(37.57525e-6)
    assert strobe[0].anode_error == pytest.approx(0.3176266 - 0.3262)
    assert strobe[0].vref_kick == pytest.approx(0.0018525)
    assert strobe[31].sink_a == pytest.approx(41e-6)
    assert strobe[31].anode_error == pytest.approx(0.19945 - 0.2100)


def test_strobe_figures_fail_on_a_missing_code_or_figure():
    log = (CASES / "model_strobe.log").read_text()
    with pytest.raises(BenchError):
        bench.strobe_figures(log, [(0, 0.3), (15, 0.25)])
    with pytest.raises(BenchError):
        bench.strobe_figures(log.replace("vref_level = 2.5163000000e-01", "vref_level = nan"), [(31, 0.21)])
    with pytest.raises(BenchError):
        bench.strobe_figures("", [(0, 0.3)])


def test_parse_figures_reads_only_whole_lines():
    text = "pair_gm = 2.637e-04\ntail_current = 1.24e-04\nsink_a              =  2.0e-05 from= 1e-08\n"
    assert bench.parse_figures(text, ("pair_gm", "tail_current")) == {"pair_gm": 2.637e-4,
                                                                     "tail_current": 1.24e-4}
    with pytest.raises(BenchError):
        bench.parse_figures(text, ("sink_a",))


class FakeBlocks:
    """Block runs whose sink currents follow the level of the run, as a deciding latch's would."""

    def __init__(self):
        self.levels = []

    def pair(self, avdd, dvdd, cathode):
        return {"pair_gm": 250e-6, "tail_current": 100e-6, "stepped_tail_current": 103e-6}

    def strobe(self, levels, avdd, dvdd, cathode):
        self.levels.append(dict(levels))
        unit = 0.625e-6
        return {code: model.Strobe(code * unit + (level - 0.25) * 1e-4, 15.5 * unit, 0.0, 0.0)
                for code, level in levels}


def test_block_runs_sit_at_the_design_point_in_one_pass():
    blocks = FakeBlocks()
    parameters, slope = bench.block_parameters(blocks, (0, 15, 31), 3.3, 1.2)
    assert len(blocks.levels) == 1
    for code in (0, 15, 31):
        assert blocks.levels[0][code] == pytest.approx(model.trip_point(code, model.DESIGN))
    assert parameters.at(0).sink_a == pytest.approx((model.trip_point(0, model.DESIGN) - 0.25) * 1e-4)
    assert slope == pytest.approx(0.03 / 0.3)
    slope_down = bench.block_parameters(FakeBlocks(), (15,), 3.6, 1.32)[1]
    assert slope_down == pytest.approx(0.03 / -0.3)


def test_strobe_decks_short_the_latch_and_pair_decks_do_not(tmp_path, monkeypatch):
    decks = {}

    def fake_run(folder, stem, text):
        decks[stem] = text
        return ""
    monkeypatch.setattr(bench, "run_deck", fake_run)
    monkeypatch.setattr(bench, "write_spiceinit", lambda folder: None)
    blocks = bench.BlockRuns(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    blocks.run("pair", ["op"], 3.3, 1.2, 17.94)
    blocks.run("strobe", ["op"], 3.3, 1.2, 17.94, bench.LATCH_SHORT)
    assert ".param latch_short = 1000000000000.0" in decks["block01_pair"]
    assert ".param latch_short = 1.0" in decks["block02_strobe"]
    assert "rlatch_short outp outn {latch_short}" in decks["block02_strobe"]


def test_code_bits_and_bad_codes():
    assert bench.code_bits(0b10110) == {"code_bit0": 0, "code_bit1": 1, "code_bit2": 1, "code_bit3": 0,
                                        "code_bit4": 1}
    with pytest.raises(BenchError):
        bench.code_bits(32)


def test_histogram_counts_values_in_1_mv_bins_from_the_least_up():
    values = [0.0031, -0.0004, 0.0035, -0.0021, 0.0030]
    assert bench.histogram(values) == "-3:1 -1:1 3:3"
    assert bench.histogram(list(reversed(values))) == "-3:1 -1:1 3:3"


def test_temperature_names_keep_their_sign():
    assert bench.temperature_name(-20) == "m20c"
    assert bench.temperature_name(85) == "85c"
    assert bench.temperature_name(0) == "0c"


# supply and noise

def test_a_scaled_bias_moves_the_trip_by_the_root_of_its_factor():
    p = strobe_parameters()
    vd = 0.25 - model.trip_point(31, p)
    shift = model.supply_coupling(31, p, bias_slope=0.4, step=0.3)
    assert shift == pytest.approx(-vd * (math.sqrt(1.12) - 1), rel=1e-3)
    assert model.supply_coupling(31, p, bias_slope=0.4, step=-0.3) == pytest.approx(-vd * (math.sqrt(0.88) - 1),
                                                                                    rel=1e-3)
    assert model.supply_coupling(0, p, bias_slope=0.4, step=0.3) > 0


def test_input_noise_of_the_pair_alone_and_with_kt_over_c():
    p = strobe_parameters()
    pair_only = model.input_noise(p, 27, 330e6, 1.0, 1.0, 0.0)
    assert pair_only == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * 2 / 3 * 330e6 * 2 / 250e-6), rel=1e-6)
    assert pair_only == pytest.approx(171e-6, rel=0.01)
    sampled = model.input_noise(p, 27, 0.0, 400e-15, 1e9, 0.0)
    assert sampled == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 400e-15), rel=1e-6)
    assert model.input_noise(p, 27, 330e6, 1.0, 1.0, 250e-6) == pytest.approx(pair_only * math.sqrt(1.5), rel=1e-6)


def test_supply_step_stays_in_the_range():
    assert bench.supply_step(3.0) == pytest.approx(0.3)
    assert bench.supply_step(3.3) == pytest.approx(0.3)
    assert bench.supply_step(3.6) == pytest.approx(-0.3)


def test_anode_capacitance_at_the_trim_bias():
    assert bench.anode_capacitance() == pytest.approx(1.465e-12 / math.sqrt(1 + 17.94 / 0.99) + 56e-15)
    assert 380e-15 < bench.anode_capacitance() < 400e-15
