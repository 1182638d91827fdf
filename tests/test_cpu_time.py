import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cpu_time  # noqa: E402
from cpu_time import ReportError  # noqa: E402


def write_run(root, bench, run, name, text):
    folder = root / bench / run
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_command_and_deck_runs_are_summed(tmp_path):
    write_run(tmp_path, "trim", "tt_1", "command.log", "code = 17\ncpu: 120.0 s of simulation\n")
    write_run(tmp_path, "trim", "tt_2", "command.log", "cpu: 60.5 s of simulation\n")
    write_run(tmp_path, "power", "tt", "run.log",
              "total_uw = 62\nTotal analysis time (seconds) = 30\nTotal analysis time (seconds) = 1.5e1\n")
    totals = cpu_time.bench_seconds(tmp_path)
    assert totals == {"trim": (2, pytest.approx(180.5)), "power": (1, pytest.approx(45.0))}


def test_table_puts_the_costliest_first_either_order(tmp_path):
    first = cpu_time.table({"gates": (3, 600.0), "delay": (3, 120.0)})
    second = cpu_time.table({"delay": (3, 120.0), "gates": (3, 600.0)})
    assert first == second
    rows = first.splitlines()
    assert rows[2] == "| gates | 3 | 10.0 |" and rows[3] == "| delay | 3 | 2.0 |"
    assert rows[-1] == "| all | 6 | 12.0 |"


def test_runs_are_found_at_any_depth(tmp_path):
    write_run(tmp_path, "trim", "tt/sample_3/temp_85", "command.log", "cpu: 12 s of simulation\n")
    write_run(tmp_path, "trim", "tt/sample_4/temp_85", "command.log", "cpu: 30 s of simulation\n")
    assert cpu_time.bench_seconds(tmp_path) == {"trim": (2, pytest.approx(42.0))}


@pytest.mark.parametrize("name, text", [("command.log", "code = 17\n"),
                                        ("command.log", "cpu: 1 s of simulation\ncpu: 2 s of simulation\n"),
                                        ("command.log", "cpu: many s of simulation\n"),
                                        ("run.log", "total_uw = 62\n"),
                                        ("other.log", "cpu: 1 s of simulation\n")])
def test_run_without_a_cpu_time_fails(tmp_path, name, text):
    write_run(tmp_path, "trim", "tt", name, text)
    with pytest.raises(ReportError):
        cpu_time.bench_seconds(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(ReportError):
        cpu_time.bench_seconds(tmp_path / "absent")
    with pytest.raises(ReportError):
        cpu_time.bench_seconds(tmp_path)
    (tmp_path / "trim").mkdir()
    with pytest.raises(ReportError):
        cpu_time.bench_seconds(tmp_path)
    assert cpu_time.main([str(tmp_path)]) == 1


def test_the_line_a_command_bench_prints_is_read_back(tmp_path, capsys):
    cpu_time.print_children_time()
    write_run(tmp_path, "model", "tt", "command.log", capsys.readouterr().out)
    runs, seconds = cpu_time.bench_seconds(tmp_path)["model"]
    assert runs == 1 and seconds >= 0.0
