import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_parallel  # noqa: E402
from merge_parallel import NetlistError  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "extracted_fingers.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            parameters = dict(field.split("=") for field in fields[6:] if "=" in field)
            found[fields[0]] = (fields[1:5], fields[5], parameters)
    return found


def test_fingers_in_either_orientation_become_one_instance():
    text, count, dropped = merge_parallel.merge(CASE)
    merged = devices(text)
    terminals, model, parameters = merged["X0"]
    assert terminals == ["A", "G", "VSS", "VSS"]
    assert parameters["m"] == "2"
    assert "X1" not in merged
    # X1 is drawn source first, so its ad belongs to the source side
    assert float(parameters["ad"]) == pytest.approx((0.4e-12 + 0.4e-12) / 2)
    assert float(parameters["as"]) == pytest.approx((0.2e-12 + 0.6e-12) / 2)
    assert float(parameters["pd"]) == pytest.approx((3e-6 + 3e-6) / 2)


def test_other_lengths_stay_apart_and_m_adds_up():
    text, count, dropped = merge_parallel.merge(CASE)
    merged = devices(text)
    assert merged["X2"][2]["m"] == "1"
    assert merged["X4"][2]["m"] == "3"
    assert float(merged["X4"][2]["ad"]) == pytest.approx(0.4e-12)
    assert count == 4


def test_shorted_dummy_goes_and_everything_else_stays():
    text, count, dropped = merge_parallel.merge(CASE)
    assert dropped == 1
    assert "X3" not in devices(text)
    assert "X6 A VSS B VSS rppd l=93.5u w=0.5u b=9" in text
    assert "C0 A VSS 1.5f" in text and "C1 A B 0.2f" in text
    assert text.splitlines()[-1] == ".ends block"


def test_dummy_on_one_net_keeps_only_its_own_diffusion():
    text, count, dropped = merge_parallel.merge(CASE)
    terminals, model, parameters = devices(text)["X7"]
    assert terminals == ["A", "G2", "A", "VSS"]
    assert float(parameters["as"]) == pytest.approx(0.68e-12)
    assert float(parameters["ps"]) == pytest.approx(4.68e-6)
    assert float(parameters["ad"]) == pytest.approx(0.68e-12)


def test_garbled_input_fails():
    with pytest.raises(NetlistError):
        merge_parallel.merge(CASE.replace("w=1.25u l=8u", "w=1.25u l=8x"))
    with pytest.raises(NetlistError):
        merge_parallel.merge(CASE.replace(" w=1.25u l=4u m=2", " l=4u m=2"))
    with pytest.raises(NetlistError):
        merge_parallel.merge("X0 A G VSS VSS sg13_hv_nmos w=1u l=1u\n")
    with pytest.raises(NetlistError):
        merge_parallel.merge(CASE.replace("ad=0.6p", "ad 0.6p"))


def test_command_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SystemExit) as stop:
        merge_parallel.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert "merge_parallel" in str(stop.value)
