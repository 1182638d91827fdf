import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import plot_datasheet  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402


def test_record_figures_and_histograms():
    text = "code = 17\nmodel_residual_m20c_mv = -3.5\nhistogram residual_mv -2:3 0:5 1:1\nnoise line\n"
    assert plot_datasheet.record_figures(text) == {"code": 17.0, "model_residual_m20c_mv": -3.5}
    assert plot_datasheet.record_histograms(text) == {"residual_mv": [(-2.0, 3), (0.0, 5), (1.0, 1)]}


def test_residual_points_sort_by_temperature_with_their_signs():
    figures = {"model_code15_residual_85c_mv": 2.0, "model_code15_residual_m20c_mv": -3.5,
               "model_code17_residual_27c_mv": 0.5, "transistor_code17_residual_m20c_mv": -4.0}
    assert plot_datasheet.residual_points(figures, "model") == {15: [(-20.0, -3.5), (85.0, 2.0)],
                                                                17: [(27.0, 0.5)]}
    assert plot_datasheet.residual_points(figures, "transistor") == {17: [(-20.0, -4.0)]}


def test_corner_sections_split_a_record():
    text = "# head\n## tt\ntrip0_mv = 326\n## ff_hot\ntrip0_mv = 341\n"
    sections = plot_datasheet.corner_sections(text)
    assert list(sections) == ["tt", "ff_hot"]
    assert plot_datasheet.record_figures(sections["ff_hot"]) == {"trip0_mv": 341.0}


def test_sign_off_values_read_the_place_of_each_value(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "residual_offset,tt temp=-20 sample 6,6.5,mV,schematic\n"
                    "residual_offset,tt temp=85 sample 12,-6.5,mV,schematic\n"
                    "strobe_delay,ss_cold,1.134,ns,schematic\n")
    assert plot_datasheet.sign_off_values(path, "residual_offset") == [("tt", -20.0, 6, 6.5),
                                                                      ("tt", 85.0, 12, -6.5)]
    assert plot_datasheet.sign_off_values(path, "strobe_delay") == [("ss_cold", None, None, 1.134)]
    with pytest.raises(PlotError):
        plot_datasheet.sign_off_values(path, "power")


def test_an_unread_place_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nstrobe_delay,ss cold?,1.1,ns,schematic\n")
    with pytest.raises(PlotError):
        plot_datasheet.sign_off_values(path, "strobe_delay")


def test_a_record_without_the_model_line_fails(tmp_path):
    with pytest.raises(PlotError):
        plot_datasheet.trip_temperature("transistor_code17_residual_27c_mv = 1.0\n", tmp_path / "plot.png")
