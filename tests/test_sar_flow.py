import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sar_flow  # noqa: E402
from sar_flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VARIANT = "ihp-sg13g2/trim_sar/base"


def case(name):
    return (CASES / name).read_text()


def swap_corners(text):
    return text.replace(" slow ", " corner ").replace(" fast ", " slow ").replace(" corner ", " fast ")


def reverse_slacks(text):
    lines = text.splitlines()
    slacks = [line for line in lines if line.startswith("slack ")]
    others = [line for line in lines if not line.startswith("slack ")]
    return "\n".join(slacks[::-1] + others) + "\n"


# detailed router

def test_clean_route_counts_nothing():
    assert sar_flow.router_violations(case("sar_flow_route_clean.log"), "") == 0


def test_last_router_pass_counts():
    assert sar_flow.router_violations(case("sar_flow_route_dirty.log"), case("sar_flow_drc_dirty.rpt")) == 8


def test_log_and_drc_report_must_agree():
    with pytest.raises(FlowError):
        sar_flow.router_violations(case("sar_flow_route_clean.log"), case("sar_flow_drc_dirty.rpt"))
    with pytest.raises(FlowError):
        sar_flow.router_violations(case("sar_flow_route_dirty.log"), "")


@pytest.mark.parametrize("log", ["", "[INFO DRT-0199]   Number of violations = many.\n",
                                 "[INFO DRT-0199]   Number of violations = 0.\n"
                                 "[INFO DRT-0199]   Number of violations = -3.\n"])
def test_missing_or_garbled_route_count_fails(log):
    with pytest.raises(FlowError):
        sar_flow.router_violations(log, "")


def test_drc_entry_without_box_fails():
    report = case("sar_flow_drc_dirty.rpt").replace("\tbbox = (100.7000, 84.6950)", "\tbox (100.7000, 84.6950)")
    with pytest.raises(FlowError):
        sar_flow.router_violations(case("sar_flow_route_dirty.log"), report)


# final STA

def test_known_slacks():
    slacks, antenna = sar_flow.read_sta(case("sar_flow_sta.rpt"))
    assert antenna == 0
    assert sar_flow.worst(slacks, "setup") == (pytest.approx(1.3025), "slow", "code[1]$_DFFE_NN0P_/D")
    assert sar_flow.worst(slacks, "hold") == (pytest.approx(0.1943), "fast", "code[4]$_DFFE_NN1P_/D")


@pytest.mark.parametrize("reorder", [reverse_slacks, swap_corners, lambda text: reverse_slacks(swap_corners(text))])
def test_worst_corner_in_either_order(reorder):
    slacks, _ = sar_flow.read_sta(reorder(case("sar_flow_sta.rpt")))
    setup = sar_flow.worst(slacks, "setup")
    hold = sar_flow.worst(slacks, "hold")
    assert setup[0] == pytest.approx(1.3025) and hold[0] == pytest.approx(0.1943)
    assert setup[1] != hold[1]


def test_negative_slacks_keep_their_sign():
    slacks, antenna = sar_flow.read_sta(case("sar_flow_sta_failing.rpt"))
    assert sar_flow.worst(slacks, "setup")[:2] == (pytest.approx(-0.9538), "slow")
    assert sar_flow.worst(slacks, "hold")[:2] == (pytest.approx(-0.0312), "fast")
    assert antenna == 2


@pytest.mark.parametrize("old, new", [
    ("slack hold fast 0.1943", "slack hold fast 0.19x3"),
    ("slack setup slow 1.3025", "slack setup slow inf"),
    ("slack setup slow 1.3025", "slack setup slow 1e+30"),
    ("slack setup slow 1.3025", "slack setup typ 1.3025"),
    ("antenna_nets 0", "antenna_nets none"),
    ("check_setup clean", "check_setup"),
    ("end", ""),
    ("end", "Error: final_sta.tcl, 12\nend"),
])
def test_garbled_sta_report_fails(old, new):
    with pytest.raises(FlowError):
        sar_flow.read_sta(case("sar_flow_sta.rpt").replace(old, new))


@pytest.mark.parametrize("dropped", ["slack hold fast", "slack setup slow", "antenna_nets", "check_setup"])
def test_missing_sta_line_fails(dropped):
    text = "\n".join(line for line in case("sar_flow_sta.rpt").splitlines() if not line.startswith(dropped))
    with pytest.raises(FlowError):
        sar_flow.read_sta(text)


def test_unconstrained_paths_fail():
    with pytest.raises(FlowError):
        sar_flow.read_sta(case("sar_flow_sta.rpt").replace("check_setup clean", "check_setup warnings"))


# figures from a work folder

def work_folder(root, route_log, drc_report, sta_report):
    for kind, name, text in (("logs", "5_2_route.log", route_log), ("reports", "5_route_drc.rpt", drc_report),
                             ("reports", "final_sta.rpt", sta_report)):
        if text is not None:
            folder = root / kind / VARIANT
            folder.mkdir(parents=True, exist_ok=True)
            (folder / name).write_text(text)
    return root


def test_figures_add_antenna_nets_to_router_violations(tmp_path):
    work = work_folder(tmp_path, case("sar_flow_route_dirty.log"), case("sar_flow_drc_dirty.rpt"),
                       case("sar_flow_sta_failing.rpt"))
    result = sar_flow.figures(work)
    assert result["route_violations"] == 10
    assert result["setup"][0] == pytest.approx(-0.9538)
    assert result["hold"][0] == pytest.approx(-0.0312)


@pytest.mark.parametrize("missing", [0, 1, 2])
def test_missing_report_fails(tmp_path, missing):
    texts = [case("sar_flow_route_clean.log"), "", case("sar_flow_sta.rpt")]
    texts[missing] = None
    with pytest.raises(FlowError):
        sar_flow.figures(work_folder(tmp_path, *texts))


# the bench as signoff runs it

def fake_flow(root, recipe):
    root.mkdir()
    (root / "Makefile").write_text(f"finish run:\n\t{recipe}\n")
    return root


def run_main(monkeypatch, tmp_path, flow_home):
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    (tmp_path / "run").mkdir()
    return sar_flow.main()


def test_failing_flow_fails_the_bench(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, fake_flow(tmp_path / "orfs", "@exit 2")) != 0
    output = capsys.readouterr()
    assert "exited with 2" in output.err and " = " not in output.out


def test_flow_without_reports_fails_the_bench(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, fake_flow(tmp_path / "orfs", "@true")) != 0
    assert "missing report" in capsys.readouterr().err


def test_missing_flow_fails_the_bench(monkeypatch, tmp_path):
    assert run_main(monkeypatch, tmp_path, tmp_path / "nowhere") != 0


def test_bench_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sar_flow.main() != 0


def test_bench_prints_its_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sar_flow, "run_flow", lambda folder: sar_flow.figures(work_folder(
        tmp_path / "work", case("sar_flow_route_clean.log"), "", case("sar_flow_sta.rpt"))))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sar_flow.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in lines
    assert "setup_slack_ns = 1.3025" in lines
    assert "hold_slack_ns = 0.1943" in lines
    assert any(line.startswith("cpu: ") and line.endswith(" s of simulation") for line in lines)
