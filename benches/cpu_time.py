#!/usr/bin/env python3
"""CPU time of each bench in a sign-off run folder, from the logs that the benches write."""
import re
import resource
import sys
from pathlib import Path

# command benches print their children's CPU time, plain decks ngspice's analysis time
COMMAND_CPU = re.compile(r"^cpu: ([0-9.]+) s of simulation$", re.M)
DECK_CPU = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)$", re.M)


def print_children_time():
    """The line that a command bench ends with, read back by run_seconds."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {usage.ru_utime + usage.ru_stime:.1f} s of simulation", flush=True)


class ReportError(Exception):
    """A run whose log gives no CPU time."""


def run_seconds(folder):
    command_log = folder / "command.log"
    if command_log.is_file():
        found = COMMAND_CPU.findall(command_log.read_text())
        if len(found) != 1:
            raise ReportError(f"{command_log} gives {len(found)} CPU lines, not one")
        return float(found[0])
    run_log = folder / "run.log"
    if run_log.is_file():
        found = DECK_CPU.findall(run_log.read_text())
        if not found:
            raise ReportError(f"{run_log} gives no analysis time")
        return sum(float(value) for value in found)
    raise ReportError(f"{folder} has neither command.log nor run.log")


def run_folders(bench):
    """Folders below a bench's folder that hold a run's log, at any depth."""
    logs = sorted(bench.rglob("command.log")) + sorted(bench.rglob("run.log"))
    return sorted({log.parent for log in logs})


def bench_seconds(spec_folder):
    """{bench: (runs, seconds)} over every run folder below spec_folder/BENCH/."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise ReportError(f"no folder {spec_folder}")
    totals = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = run_folders(bench)
        if not runs:
            raise ReportError(f"{bench} holds no run")
        totals[bench.name] = (len(runs), sum(run_seconds(run) for run in runs))
    if not totals:
        raise ReportError(f"{spec_folder} holds no bench")
    return totals


def table(totals):
    lines = ["| Bench | Runs | CPU minutes |", "|---|---|---|"]
    for bench, (runs, seconds) in sorted(totals.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {seconds / 60:.1f} |")
    total = sum(seconds for _, seconds in totals.values())
    lines.append(f"| all | {sum(runs for runs, _ in totals.values())} | {total / 60:.1f} |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        print("usage: cpu_time.py SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(bench_seconds(arguments[0])))
    except ReportError as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
