#!/usr/bin/env python3
"""Draw doc/function_tt.png from the waveforms that the function bench writes at tt."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from gated import FIRST_GATE, PERIOD as PERIOD_NS  # noqa: E402

# the function bench's deck timing, in s
GATE_START = FIRST_GATE * 1e-9
PERIOD = PERIOD_NS * 1e-9


def main(arguments):
    source = Path(arguments[0]) if arguments else ROOT / "build/signoff/isalt/spec/function/tt/function_0.5V.data"
    target = ROOT / "doc" / "function_tt.png"
    if not source.exists():
        sys.exit(f"plot_function: no waveforms in {source}; run the function bench at tt first")
    data = numpy.loadtxt(source)
    if data.ndim != 2 or data.shape[1] != 12:
        sys.exit(f"plot_function: {source} does not hold the six waveforms the bench writes")
    time = data[:, 0]
    anode, vref, outp, outn, out, clk = (data[:, column] for column in (1, 3, 5, 7, 9, 11))

    figure, axes = plt.subplots(2, 2, figsize=(8, 4.5), sharex="col", dpi=80)
    for column, (gate, title) in enumerate([(0, "avalanche 4 ns after RST"), (1, "dark gate")]):
        start = GATE_START + gate * PERIOD
        window = (time >= start - 1e-9) & (time <= start + 25e-9)
        moment = (time[window] - start) * 1e9
        top, bottom = axes[0][column], axes[1][column]
        top.plot(moment, anode[window], label="ANODE")
        top.plot(moment, vref[window], label="VREF")
        top.set_ylim(-0.1, 1.0)
        top.set_title(title)
        bottom.plot(moment, clk[window], label="CLK")
        bottom.plot(moment, outp[window], label="OUTP")
        bottom.plot(moment, outn[window], label="OUTN")
        bottom.plot(moment, out[window], label="OUT")
        bottom.set_xlabel("time from RST rising (ns)")
    axes[0][0].set_ylabel("V")
    axes[1][0].set_ylabel("V")
    axes[0][0].legend(loc="upper right", fontsize=8)
    axes[1][0].legend(loc="upper left", fontsize=8)
    figure.suptitle("Isalt at tt, 0.5 V overvoltage, extracted core (function bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
