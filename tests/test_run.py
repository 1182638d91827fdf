import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import run  # noqa: E402
from gated import BenchError  # noqa: E402


def test_header_holds_the_typical_corner(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for library, _ in run.CORNER_LIBRARIES:
        (models / library).write_text("")
    (models / "sg13g2_bondpad.lib").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    run.write_header(tmp_path / "header.spice")
    text = (tmp_path / "header.spice").read_text()
    assert f".lib {models / 'cornerMOShv.lib'} mos_tt" in text
    assert f".lib {models / 'cornerRES.lib'} res_typ" in text
    assert ".temp 27\n" in text
    assert ".param vdd=3.3\n" in text and ".param dvdd=1.2\n" in text


def test_header_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError):
        run.write_header(tmp_path / "header.spice")


def test_netlist_joins_the_cells_in_order(tmp_path, monkeypatch):
    for name in ("one", "two"):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name}\n.ends\n")
    monkeypatch.setattr(run, "ROOT", tmp_path)
    monkeypatch.setattr(run, "CELL_NETLISTS", ["two.spice", "one.spice"])
    run.write_netlist(tmp_path / "cells.spice")
    text = (tmp_path / "cells.spice").read_text()
    assert text.index(".subckt two") < text.index(".subckt one")


def test_netlist_with_a_missing_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    monkeypatch.setattr(run, "CELL_NETLISTS", ["missing.spice"])
    with pytest.raises(BenchError):
        run.write_netlist(tmp_path / "cells.spice")
