#!/usr/bin/env python3
"""make run: the macro at tt, trimmed at 27 C, then one short gate sequence at each overvoltage."""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from command import bits_of, function_gates  # noqa: E402
from gated import ROOT, BREAKDOWN, BenchError, Sequence, Simulator, kit, trim, wrong_bits  # noqa: E402

FOLDER = ROOT / "build" / "run"
LOGIC = "cosim"
AVDD, DVDD, TEMPERATURE = 3.3, 1.2, 27

# typical models, as the sign-off's tt corner
MODELS = ROOT / "build" / "run" / "header.spice"
CORNER_LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                    ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]

# every block from its extracted layout
CELL_NETLISTS = ["build/merged/quench.spice", "build/merged/comparator.spice", "build/merged/trim_dac.spice",
                 "build/merged/level_up.spice", "build/merged/level_down.spice"]

GATES = function_gates()


def write_header(path):
    models = kit() / "libs.tech" / "ngspice" / "models"
    bondpad = models / "sg13g2_bondpad.lib"
    for model in [models / library for library, _ in CORNER_LIBRARIES] + [bondpad]:
        if not model.is_file():
            raise BenchError(f"missing model file {model}")
    lines = ["* tt"] + [f".lib {models / library} {section}" for library, section in CORNER_LIBRARIES]
    lines += [f".include {bondpad}", f".temp {TEMPERATURE}", f".param vdd={AVDD}", f".param dvdd={DVDD}"]
    path.write_text("\n".join(lines) + "\n")


def write_netlist(path):
    parts = []
    for name in CELL_NETLISTS:
        netlist = ROOT / name
        if not netlist.is_file():
            raise BenchError(f"missing {name}; make all builds it")
        parts.append(netlist.read_text())
    path.write_text("\n".join(parts))


def say(start, text):
    print(f"{time.time() - start:5.0f} s  {text}", flush=True)


def gate_sequence(code, overvoltage, start):
    simulator = Simulator(FOLDER / f"function_{overvoltage:g}V", MODELS, FOLDER / "cells.spice", TEMPERATURE,
                          LOGIC)
    sequence = Sequence(gates=GATES, avdd=AVDD, dvdd=DVDD, cathode=BREAKDOWN + overvoltage, load_code=code)
    bits = bits_of(simulator.run(sequence, "gates"), len(GATES), DVDD)
    wrong = wrong_bits([gate.expected for gate in GATES], bits)
    say(start, f"gates at {overvoltage:g} V overvoltage (avalanche at 4 ns, dark, avalanche at 9 ns, dark): "
               f"bits {bits}, {wrong} wrong")
    return wrong


def main():
    start = time.time()
    try:
        FOLDER.mkdir(parents=True, exist_ok=True)
        write_header(MODELS)
        write_netlist(FOLDER / "cells.spice")
        print(f"Isalt at tt (AVDD {AVDD} V, DVDD {DVDD} V, {TEMPERATURE} C), trim logic co-simulated in Icarus "
              f"behind kit cells at its pins, runs in {FOLDER.relative_to(ROOT)}", flush=True)
        code, _ = trim(Simulator(FOLDER / "trim", MODELS, FOLDER / "cells.spice", TEMPERATURE, LOGIC), AVDD, DVDD)
        say(start, f"trim search at 27 C, TEST at 0.25 V, 6 gates: code {code:05b}")
        with ThreadPoolExecutor(max_workers=2) as pool:
            wrong = sum(pool.map(lambda overvoltage: gate_sequence(code, overvoltage, start), (0.5, 1.5)))
    except BenchError as error:
        print(f"run: {error}", file=sys.stderr)
        return 1
    print(f"code {code:05b}, {wrong} wrong bits of {2 * len(GATES)}", flush=True)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
