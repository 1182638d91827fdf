#!/usr/bin/env python3
"""Icarus benches of the trim search, run by the sign-off tool once with no corner."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import isalt_model  # noqa: E402
from cpu_time import print_children_time  # noqa: E402

CODES = 32
THRESHOLD_UV = 250000

# what the bench must cover: offsets past both ends of the trim range, in fine steps, the searches
# after CAL fell and after RSTN at every gate of a search, and gates with CAL low after every search
# of the sweep, enough of them for DECISION to take both levels
SWEEP_MARGIN_UV = 2000
SWEEP_STEP_UV = 250
ABORTED_SEARCHES = 5
RESET_SEARCHES = 7
IDLE_GATES = 2

SWEEP_LINE = re.compile(r"^sweep: (\d+) searches, offsets (-?\d+) to (-?\d+) uV in (\d+) uV steps$")
ABORTED_LINE = re.compile(r"^aborted: (\d+) searches after CAL fell$")
RESET_LINE = re.compile(r"^reset: (\d+) searches after RSTN$")
IDLE_LINE = re.compile(r"^idle: (\d+) searches, each followed by (\d+) gates with CAL and LOAD low$")

TABLE = "trip_table.txt"
NETLIST = ROOT / "build" / "logic" / "trim_sar.v"


class BenchError(Exception):
    """A bench that could not run or whose output can't be read."""


# Trip table

def design_trip(code):
    return isalt_model.trip_point(code, isalt_model.DESIGN)


def trip_table(trip_at=design_trip):
    """Trip point of each code in integer microvolts, code 0 first, from trip_at(code) in volts."""
    table = [round(trip_at(code) * 1e6) for code in range(CODES)]
    for code in range(1, CODES):
        if table[code] >= table[code - 1]:
            raise BenchError(f"the model's trip point at code {code} ({table[code]} uV) is not below "
                             f"that at code {code - 1} ({table[code - 1]} uV)")
    return table


def write_table(path, table):
    Path(path).write_text("".join(f"{value}\n" for value in table))


# Output of the simulations

def summary(text, name):
    """The count on the last line, which must read 'name = N' and be the only such line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    mentions = [line for line in lines if line.startswith(name)]
    if not mentions:
        raise BenchError(f"no '{name} = N' line in the output")
    if len(mentions) > 1:
        raise BenchError(f"{len(mentions)} lines start with '{name}', not one")
    found = re.fullmatch(rf"{re.escape(name)} = (\d+)", mentions[0])
    if not found:
        raise BenchError(f"garbled summary line: {mentions[0]!r}")
    if lines[-1] != mentions[0]:
        raise BenchError(f"the output goes on after the summary line, with {lines[-1]!r}")
    return int(found.group(1))


def single_match(pattern, text, what):
    found = [pattern.fullmatch(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines report {what}, not one")
    return [int(group) for group in found[0].groups()]


def check_coverage(text, table):
    """Raise unless the bench ran every search that it should, over offsets past both ends of the range."""
    count, first, last, step = single_match(SWEEP_LINE, text, "the offset sweep")
    lowest = THRESHOLD_UV - table[0] - SWEEP_MARGIN_UV
    highest = THRESHOLD_UV - table[-1] + SWEEP_MARGIN_UV
    if first > lowest or last < highest:
        raise BenchError(f"the sweep ran from {first} to {last} uV, short of {lowest} to {highest} uV")
    if not 0 < step <= SWEEP_STEP_UV:
        raise BenchError(f"the sweep's step of {step} uV is not within 1 to {SWEEP_STEP_UV} uV")
    if count != (last - first) // step + 1:
        raise BenchError(f"the sweep from {first} to {last} uV in {step} uV steps ran {count} searches")
    aborted, = single_match(ABORTED_LINE, text, "the searches after CAL fell")
    if aborted < ABORTED_SEARCHES:
        raise BenchError(f"{aborted} searches after CAL fell, fewer than {ABORTED_SEARCHES}")
    reset, = single_match(RESET_LINE, text, "the searches after RSTN")
    if reset < RESET_SEARCHES:
        raise BenchError(f"{reset} searches after RSTN, fewer than {RESET_SEARCHES}")
    idle, gates = single_match(IDLE_LINE, text, "the gates with CAL low after a search")
    if idle < count:
        raise BenchError(f"{idle} searches were followed by gates with CAL low, fewer than the sweep's {count}")
    if gates < IDLE_GATES:
        raise BenchError(f"{gates} gates with CAL low after each search, fewer than {IDLE_GATES}")


# Tools

def run(command, log):
    """Run a tool, keeping its output in log; raise if it fails."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"can't run {command[0]}: {error}")
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise BenchError(f"{' '.join(str(part) for part in command)} exited with {result.returncode} "
                         f"(log {log}):\n{tail}")
    return result.stdout


def compile_and_run(folder, name, sources, top, options=(), arguments=()):
    program = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", *options, "-s", top, "-o", str(program), *map(str, sources)],
        folder / f"{name}.iverilog.log")
    return run(["vvp", "-n", str(program), *arguments], folder / f"{name}.log")


def cell_models():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    folder = kit / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"no cell model {model}")
    return models


# Benches

def bench(folder):
    table = trip_table()
    write_table(folder / TABLE, table)
    sources = [ROOT / "logic" / "sar_bench.sv", ROOT / "rtl" / "trim_sar.sv"]
    output = compile_and_run(folder, "sar_bench", sources, "sar_bench", arguments=[f"+table={folder / TABLE}"])
    failures = summary(output, "failures")
    check_coverage(output, table)
    for line in output.splitlines():
        if line.strip() and not line.startswith("failures"):
            print(line)
    print(f"failures = {failures}", flush=True)


def reset(folder):
    # make rebuilds the netlist only where the RTL or the script is newer
    run(["make", "build/logic/trim_sar.v"], folder / "make.log")
    if not NETLIST.is_file():
        raise BenchError(f"make left no {NETLIST}")
    # the cell models' specify blocks hold only zero delays, and Icarus can't read them
    views = {
        "RTL": ([ROOT / "rtl" / "trim_sar.sv"], []),
        "gate netlist": ([NETLIST, *cell_models()], ["-gno-specify"]),
    }
    total = 0
    for view, (sources, options) in views.items():
        name = "sar_reset_" + view.split()[0].lower()
        output = compile_and_run(folder, name, [ROOT / "logic" / "sar_reset.sv", *sources], "sar_reset", options)
        count = summary(output, "unknown_outputs")
        for line in output.splitlines():
            if line.strip() and not line.startswith("unknown_outputs"):
                print(f"{view}, {line}")
        print(f"{view}: {count} unknown outputs")
        total += count
    print(f"unknown_outputs = {total}", flush=True)


BENCHES = {"bench": bench, "reset": reset}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: sar_logic.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        BENCHES[arguments[0]](Path(folder).resolve())
    except BenchError as error:
        print(f"sar_logic {arguments[0]}: {error}", file=sys.stderr)
        return 1
    finally:
        print_children_time()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
