import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sar_logic  # noqa: E402
from sar_logic import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BENCH_SOURCES = [ROOT / "logic" / "sar_bench.sv", ROOT / "rtl" / "trim_sar.sv"]

# the plan's straight line, VREF less 2.5 mV for each code above 15.5
PLAN_TABLE = [round(250000 - (code - 15.5) * 2500) for code in range(32)]


def plan_trip(code):
    return 0.25 - (code - 15.5) * 2.5e-3


# trip table

def test_table_is_in_microvolts_with_code_0_first():
    table = sar_logic.trip_table(plan_trip)
    assert len(table) == 32
    assert all(isinstance(value, int) for value in table)
    assert table[0] == 288750
    assert table[16] == 248750
    assert table[31] == 211250


def test_table_is_rounded_not_truncated():
    assert sar_logic.trip_table(lambda code: 0.3 - code * 1e-3 - 0.9e-6)[:2] == [299999, 298999]


def test_table_rising_with_the_code_is_refused():
    with pytest.raises(BenchError):
        sar_logic.trip_table(lambda code: plan_trip(31 - code))


def test_table_of_the_design_falls_by_about_one_lsb_a_code():
    table = sar_logic.trip_table()
    for code in (0, 16, 31):
        assert table[code] == pytest.approx(PLAN_TABLE[code], abs=2500)
    steps = [table[code] - table[code + 1] for code in range(31)]
    assert min(steps) > 1250 and max(steps) < 5000


def test_table_file_has_code_0_on_its_first_line(tmp_path):
    path = tmp_path / "trip_table.txt"
    sar_logic.write_table(path, sar_logic.trip_table(plan_trip))
    lines = path.read_text().splitlines()
    assert lines[0] == "288750"
    assert lines[31] == "211250"
    assert len(lines) == 32


# summary lines

def test_summary_of_a_clean_run():
    assert sar_logic.summary((CASES / "sar_bench_clean.log").read_text(), "failures") == 0


def test_summary_of_a_failing_run():
    assert sar_logic.summary((CASES / "sar_bench_lsb_skipped.log").read_text(), "failures") == 215


def test_summary_of_the_reset_test():
    assert sar_logic.summary("after reset, 20 samples: code 1000x, done 0\nunknown_outputs = 1\n",
                             "unknown_outputs") == 1


@pytest.mark.parametrize("text", [
    "sweep: 3 searches\n",
    "",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2 of 40\n",
    "failures: 2\n",
    "failures = 0\nfailures = 0\n",
    "failures = 0\nFAIL at 10.0 ns, offset 0 uV: DONE is 1 after gate 2 of the search\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(BenchError):
        sar_logic.summary(text, "failures")


# coverage of the bench

def clean_output():
    return (CASES / "sar_bench_clean.log").read_text()


def test_coverage_of_a_clean_run():
    sar_logic.check_coverage(clean_output(), PLAN_TABLE)


@pytest.mark.parametrize("old, new", [
    ("offsets -43796 to 43704", "offsets -43796 to 30004"),
    ("offsets -43796 to 43704", "offsets -30046 to 43704"),
    ("351 searches, offsets -43796 to 43704 uV in 250 uV", "176 searches, offsets -43796 to 43704 uV in 500 uV"),
    ("351 searches", "350 searches"),
    ("aborted: 15", "aborted: 4"),
    ("reset: 30", "reset: 6"),
    ("reset: 30 searches after RSTN\n", ""),
    ("sweep: 351", "sweep 351"),
    ("idle: 396 searches", "idle: 350 searches"),
    ("followed by 4 gates", "followed by 1 gates"),
    ("idle: 396 searches, each followed by 4 gates", "idle: 4 searches, each followed by 396 gates"),
    ("idle: 396 searches, each followed by 4 gates with CAL and LOAD low\n", ""),
    ("idle: 396", "idle: x"),
    ("idle: 396 searches, each", "idle: 396 searches each"),
    ("reset: 30 searches after RSTN\n", "reset: 30 searches after RSTN\n"
                                        "idle: 396 searches, each followed by 4 gates with CAL and LOAD low\n"),
])
def test_short_or_garbled_coverage_fails(old, new):
    text = clean_output()
    assert old in text
    with pytest.raises(BenchError):
        sar_logic.check_coverage(text.replace(old, new), PLAN_TABLE)


def test_coverage_with_the_fewest_idle_gates():
    text = clean_output().replace("idle: 396 searches, each followed by 4 gates",
                                  "idle: 351 searches, each followed by 2 gates")
    sar_logic.check_coverage(text, PLAN_TABLE)


# the bench itself in Icarus

def test_bench_fails_on_a_short_table(tmp_path):
    table = tmp_path / "short.txt"
    sar_logic.write_table(table, PLAN_TABLE[:31])
    with pytest.raises(BenchError):
        sar_logic.compile_and_run(tmp_path, "sar_bench", BENCH_SOURCES, "sar_bench", arguments=[f"+table={table}"])


def test_bench_passes_on_the_rtl(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sar_logic.main(["bench"]) == 0
    assert "failures = 0" in capsys.readouterr().out.splitlines()


# edits of the branch with CAL low, each of which the bench must see in the gates after a search
CAL_LOW_BRANCH = """        end else if (!cal) begin
            step <= READY;
        end"""

CAL_LOW_EDITS = {
    "code cleared": """        end else if (!cal) begin
            code <= MIDSCALE;
            step <= READY;
        end""",
    "DONE dropped": """        end else if (!cal) begin
            step <= READY;
            done <= 1'b0;
        end""",
    "code moved by DECISION": """        end else if (!cal) begin
            if (decision)
                code <= code - 5'd1;
            step <= READY;
        end""",
}


@pytest.mark.parametrize("edit", CAL_LOW_EDITS)
def test_bench_counts_an_output_moved_with_cal_low(tmp_path, edit):
    rtl = (ROOT / "rtl" / "trim_sar.sv").read_text()
    assert rtl.count(CAL_LOW_BRANCH) == 1
    (tmp_path / "trim_sar.sv").write_text(rtl.replace(CAL_LOW_BRANCH, CAL_LOW_EDITS[edit]))
    table = tmp_path / "table.txt"
    sar_logic.write_table(table, PLAN_TABLE)
    sources = [ROOT / "logic" / "sar_bench.sv", tmp_path / "trim_sar.sv"]
    output = sar_logic.compile_and_run(tmp_path, "sar_bench", sources, "sar_bench", arguments=[f"+table={table}"])
    assert sar_logic.summary(output, "failures") > 100
    assert "with CAL low moved the code" in output


def test_reset_test_counts_an_output_left_unreset(tmp_path):
    rtl = (ROOT / "rtl" / "trim_sar.sv").read_text()
    unreset = rtl.replace("done <= 1'b0;", "", 1)
    assert unreset != rtl
    (tmp_path / "trim_sar.sv").write_text(unreset)
    sources = [ROOT / "logic" / "sar_reset.sv", tmp_path / "trim_sar.sv"]
    output = sar_logic.compile_and_run(tmp_path, "sar_reset", sources, "sar_reset")
    assert sar_logic.summary(output, "unknown_outputs") == 1


def test_run_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sar_logic.main(["bench"]) == 1
    assert sar_logic.main(["gates"]) == 2


def test_reset_test_counts_a_step_left_unreset_in_the_gate_netlist(tmp_path):
    rtl = (ROOT / "rtl" / "trim_sar.sv").read_text()
    unreset = rtl.replace("            step <= READY;\n            done <= 1'b0;\n        end else if (load)",
                          "            done <= 1'b0;\n        end else if (load)", 1)
    assert unreset != rtl
    (tmp_path / "rtl").mkdir()
    (tmp_path / "logic").mkdir()
    (tmp_path / "rtl" / "trim_sar.sv").write_text(unreset)
    (tmp_path / "logic" / "synth.tcl").write_text((ROOT / "logic" / "synth.tcl").read_text())
    subprocess.run(["make", "-s", "-f", ROOT / "Makefile", "build/logic/trim_sar.v"], cwd=tmp_path,
                   capture_output=True, check=True)
    test = ROOT / "logic" / "sar_reset.sv"
    rtl_output = sar_logic.compile_and_run(tmp_path, "rtl", [test, tmp_path / "rtl" / "trim_sar.sv"], "sar_reset")
    gate_output = sar_logic.compile_and_run(
        tmp_path, "gate", [test, tmp_path / "build" / "logic" / "trim_sar.v", *sar_logic.cell_models()],
        "sar_reset", ["-gno-specify"])
    assert sar_logic.summary(rtl_output, "unknown_outputs") == 0
    assert sar_logic.summary(gate_output, "unknown_outputs") == 6
