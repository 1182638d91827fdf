# Isalt

Isalt is a gated SPAD readout hard macro for IHP SG13G2. It arms a SPAD for a 10 ns gate in every 510 ns
period, decides at the end of the gate with a track-and-latch comparator whether the anode rose above a
0.25 V threshold, and holds the bit on a 1.2 V pin through the off period. An avalanche of 0.5 V
overvoltage is enough, because the comparator is trimmed in place: the tester drives TEST through the real
reset switch, runs normal gates, and a successive-approximation search sets a 5-bit current DAC against a
pedestal. The macro serves a time-gated fluorescence-lifetime sensor whose counters share the die, so every
bench keeps the SPAD model, real edges, bond wires and a switching counter bank on DVDD.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). What went wrong on the way and how it was fixed is
in [doc/design_notes.rst](doc/design_notes.rst), and the review of the plan with the run that covers each
finding is in [doc/design_review.rst](doc/design_review.rst).

## Block diagram

```
             AVDD                                                DVDD
              |                                                    |
   +----------+-----------+  RST_H, INH_H, CLK_H  +----------------+--------+
   | quench               |<----------------------| level_up (x3)           |<-- RST, INH, CLK
   | reset nMOS to TEST   |                       +-------------------------+
   | dummy, inhibit pMOS  |       OUTP, OUTN      +-------------------------+
   | passive quench       |   +------------------>| level_down: hv pull-    |--> OUT
   +----------+-----------+   |                   | downs, SR latch, buffer |
 ANODE -------+------------+  |                   +-------------------------+
 (SPAD)                    |  |                                  | OUT
 VREF --10k(board)--+----->| comparator: windowed pMOS tail,    |
            Cref to TEST   | pMOS pair, latch, reset nMOS       |  +-----------------+
                           +------------------------------------+  | trim_sar        |<-- CAL, LOAD,
                              DA |          | DB     ^ VBP         | (SystemVerilog, |    CODE_IN, RSTN
                           +-----+----------+--------+----+        |  kit std cells) |--> CODE, DONE
                           | trim_dac: bias branch, 5 binary |<----+ CODE[4:0]       |
                           | sinks on DA, 15.5 LSB pedestal  |     +-----------------+
                           | and dummy on DB                 |
                           +---------------------------------+
```

| Block | File | Contents |
|---|---|---|
| quench | cells/quench.sch, layout/quench.tcl | reset hv nMOS ANODE to TEST (4 um), half-width dummy driven from RST_H on its own filtered supply, inhibit hv pMOS, passive quench of six 7.5 um segments with an enable (about 490 kohm), their gates on AVDD through a 150 ns filter to TEST |
| comparator | cells/comparator.sch, layout/comparator.tcl | 125 uA pMOS tail of 100 units that conducts only while INH_H is low, pMOS pair (12/0.5 um), cross-coupled latch, reset nMOS, 2.3 pF VREF filter MIM to TEST |
| trim_dac | cells/trim_dac.sch, layout/trim_dac.tcl | the one bias branch (rppd and a pMOS diode), 31 unit sinks of 0.625 uA on DA switched by CODE, 15.5 unit pedestal and a dummy on DB, a clamp fed from DVDD that holds DA while the window is shut, and 3.5 pF on the sinks' gate line |
| level_up | cells/level_up.sch, layout/level_up.tcl | DVDD to AVDD latch shifter whose pull-downs both hang on DVDD inverters; it powers up inhibited without DVDD on AVDD ramps from 1 us to 10 ms, and falls back to inhibited within about 2 us when DVDD goes |
| level_down | cells/level_down.sch, layout/level_down.tcl | hv pull-downs setting a DVDD SR latch, output buffer |
| isalt_top | macro/isalt_top.spice | the macro: three level_up, the analog core, level_down, the synthesised trim_sar and estimated loads of the wires between blocks |
| trim_sar | rtl/trim_sar.sv | the trim search, synthesised by Yosys to sg13g2 standard cells, simulated as transistors or co-simulated in Icarus |

## Results

Every figure below comes from one clean-clone run of `.ci/run` at commit 12bb5d4 on this machine (8 cores,
HOME empty), which ended with SIGNOFF PASS on signoff/isalt.toml and on the five drawn blocks'
configurations. Every analog block was simulated from its extracted layout in every bench, the trim logic
from its netlist of kit cells, and the wires between blocks from estimated loads. The model row compares
the Python model, whose parameters come from block runs at the same corner, with the macro's trip points at
codes 0, 15 and 31, searched to 0.5 mV. The table is spec/table.md of that run's
`signoff run signoff/isalt.toml`, as signoff wrote it. signoff says "met on the schematic" for the power
and powerup decks, which simulate kit cells (the trim logic as transistors, the INH inverter and the
counter bank) from their netlists, and "met" elsewhere. "Worst" is the figure nearest its limit, "Where" the corner, temperature and
sample that gave it. The supply row is the worst of the static 300 mV steps and of 300 mV steps with a
1 ns edge inside the gate, at RST falling and ending 2 ns before the strobe, in each direction that the
AVDD range allows. The power row is taken at code 11111, the most that a trim can leave. The DVDD-absent
rows are read 10 us after AVDD is up without DVDD, after DVDD is lost inside a gate or while RST is high, and
over three gates of RST, INH and CLK pulsed without DVDD. The same run caught the six planted faults: the
pair device at twice its width (model row, -130 to -196 mV), the search that skips its LSB decision (215
failures of the logic bench), the code cleared when CAL falls (1,556 failures), the step register left out
of the reset (6 unknown outputs in the gate netlist), the strong passive quench and the DAC contact that is
not drawn. The run before it, at 166d299, failed the residual row on four trip rounds at 85 C whose
operating point ngspice did not find (design notes, "Operating points at 85 C").

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wrong bits in the short function sequence, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met |
| Wrong bits in the short function sequence, every corner | at most 0 | 0 |  | tt | 0 | 0 | met |
| Highest anode voltage (hv rating 3.3 V + 10%) | at most 3.63 | 3.6171 | V | ff_hot | 3.0098 | 3.6171 | met |
| Lowest anode voltage | at least -0.3 | -0.026707 | V | ff_hot | -0.026707 | -0.021125 | met |
| Avalanche gates at 0.5 V overvoltage read as 1 (of 20), after trim | at least 20 | 20 |  | tt | 20 | 20 | met |
| Dark gates read as 0 (of 20), after trim | at least 20 | 20 |  | tt | 20 | 20 | met |
| CLK strobe edge to OUT, avalanche 1 ns before the strobe | at most 3 | 1.14 | ns | ss_cold | 0.81 | 1.14 | met |
| CLK strobe edge to OUT (stretch) | at most 1.5 | 1.14 | ns | ss_cold | 0.81 | 1.14 | met (stretch) |
| Trip point minus 0.25 V after the 27 C trim, -20 and 85 C, 20 mismatch samples | at least -25, at most 25 | 7.5 | mV | tt temp=85 sample 7 | -2.5 | 7.5 | met |
| Trip point minus 0.25 V at mid-scale code, before trim (reported) | no limit | -7 | mV | tt temp=-20 sample 1 | -9 | 6 | measured (stretch) |
| Trip point movement for a 300 mV AVDD step | at most 15 | 9 | mV | ff_hot | 5 | 9 | met |
| False 1s in 20 dark gates with a 100 mV, 100 MHz square wave on DVDD | at most 0 | 0 |  | tt | 0 | 0 | met |
| AVDD plus DVDD power, 10 ns gate every 510 ns | at most 200 | 95.414 | uW | tt | 95.414 | 95.414 | met on the schematic |
| Model trip point minus transistor trip point | at least -10, at most 10 | -2.75 | mV | tt | -2.75 | -2.25 | met |
| Input-referred noise, estimated from .noise | at most 1000 | 599.4 | uV | ff_hot | 514.25 | 599.4 | met (stretch) |
| Self-checking bench failures of the trim search | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 1.2996 | ns | tt | 1.2996 | 1.2996 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1977 | ns | tt | 0.1977 | 0.1977 | met |
| Largest VSS-to-TEST excursion from the counter bank up to the strobe, over the 20 gates | at least 50 | 84.169 | mV | ss_cold | 84.169 | 189.5 | met |
| Current into TEST while AVDD is up and DVDD absent, either order, DVDD lost in a gate or with RST high, pins driven | at most 1 | 0.00011356 | uA | ff_hot | 4.2454e-05 | 0.00011356 | met on the schematic |
| AVDD current while DVDD is absent, either order, DVDD lost in a gate or with RST high, pins driven | at most 20 | 14.145 | uA | ff_hot | 8.7144 | 14.145 | met on the schematic |
| Lowest anode voltage while AVDD is up and DVDD absent (inhibited), in the same cases | at least 2 | 2.9925 | V | ss_cold | 2.9925 | 3.5913 | met on the schematic |
| Time from DVDD lost inside a gate or while RST is high to the anode above 2 V | at most 10 | 2.0804 | us | ss_cold | 1.2365 | 2.0804 | met on the schematic |
| Highest RST_H and CLK_H while RST, INH and CLK pulse as in gates with DVDD absent | at most 0.1 | 0.0070037 | V | ff_hot | 0.0057437 | 0.0070037 | met on the schematic |
| Macro DVDD current while AVDD is absent, either order | at most 5 | 0.71745 | uA | ff_hot | 0.00098446 | 0.71745 | met on the schematic |
| Forward current of the SPAD junction through both supply sequences | at most 1 | 0.035787 | uA | ff_hot | 4.6173e-07 | 0.035787 | met on the schematic |
| Highest anode voltage through both supply sequences and the cathode ramps | at most 3.63 | 3.6122 | V | ff_hot | 3.0122 | 3.6122 | met on the schematic |
| Lowest anode voltage through both supply sequences and the cathode ramps | at least -0.3 | -0.026351 | V | ff_hot | -0.026351 | -0.020771 | met on the schematic |
| Reset settles ANODE from AVDD to 1 mV of TEST | at most 2 | 1.5207 | ns | ff_hot | 1.4719 | 1.5207 | met |
| Passive quench small-signal resistance | at least 300, at most 3000 | 465.03 | kohm | ss_cold | 465.03 | 525.19 | met |
| Inhibit lifts ANODE above 2 V | at most 5 | 2.81 | ns | ss_cold | 1.5569 | 2.81 | met |
| Capacitance that the quench adds to ANODE, charge 10 ns after a small step | at most 40 | 34.386 | fF | ff_hot | 33.248 | 34.386 | met |
| Quench gate filter, 63% of an AVDD step, so that a step at RST falling stays out of the hold | at least 100 | 128.81 | ns | ff_hot | 128.81 | 182.96 | met |
| Held ANODE at the strobe after a 300 mV, 1 ns AVDD step inside the gate, worst case | at most 8 | 2.2335 | mV | ff_hot | 1.9262 | 2.2335 | met |
| Tail current while enabled, at the strobe, biased by trim_dac | at least 70 | 94.278 | uA | ss_cold | 94.278 | 181.12 | met |
| Tail current in the off period, settled | at most 0.1 | 0.00045165 | uA | ff_hot | 1.3215e-06 | 0.00045165 | met |
| CLK_H to the winning output at 1.3 V, avalanche input | at most 1 | 0.59572 | ns | ss_cold | 0.37996 | 0.59572 | met |
| CLK_H to the winning output at 1.3 V, 1 mV input | at most 3 | 1.9486 | ns | ss_cold | 1.1552 | 1.9486 | met |
| LSB at the input, trip point at code 10001 minus at 10000 | at least 2 | 2.2175 | mV | ss_cold | 2.2175 | 3.1116 | met |
| LSB at the strobe against the settled LSB, code 10000 to 10001 | at most 15 | 10.05 | % | ss_cold | 6.7747 | 10.05 | met |
| VREF filter capacitance | at least 2 | 2.1083 | pF | ff_hot | 2.1083 | 2.5683 | met |
| Pair drain A capacitance of the comparator, without the DAC | at most 25 | 16.972 | fF | ff_hot | 11.155 | 16.972 | met |
| Pair drain B capacitance of the comparator, without the DAC | at most 25 | 17.175 | fF | ff_hot | 11.252 | 17.175 | met |
| OUTP capacitance of the comparator, without the level_down load | at most 25 | 6.9124 | fF | ff_hot | 4.1603 | 6.9124 | met |
| OUTN capacitance of the comparator, without the level_down load | at most 25 | 7.0464 | fF | ff_hot | 4.2193 | 7.0464 | met |
| Wrong decisions of the block bench, both signs | at most 0 | 0 |  | tt | 0 | 0 | met |
| Full-scale sink over half the tail current | at most 40 | 31.154 | % | ss_cold | 31.001 | 31.154 | met |
| Bias current change for a 300 mV AVDD step | at most 15 | 14.014 | % | ss_cold | 10.29 | 14.014 | met |
| Pedestal current within 1% of its final value after AVDD reaches its level | at most 1.5 | 0.92179 | us | ss_cold | 0.64104 | 0.92179 | met |
| Tail current mirrored from the bias | at least 70 | 96.816 | uA | ss_cold | 96.816 | 157.07 | met |
| Slowest edge of OUT_H and OUT_HB from IN | at most 0.6 | 0.48968 | ns | ss_cold | 0.29282 | 0.48968 | met |
| Idle AVDD current with the input high | at most 100 | 52.834 | nA | ff_hot | 38.443 | 52.834 | met |
| Idle AVDD current with the input low | at most 100 | 52.835 | nA | ff_hot | 38.438 | 52.835 | met |
| Highest OUT_H after AVDD rises over 1 us, 1 ms or 10 ms with DVDD absent, at the ramp's end and a ramp time later | at most 0.1 | 9.4405e-06 | V | ff_hot | 6.5579e-06 | 9.4405e-06 | met |
| Lowest OUT_HB after AVDD rises over 1 us, 1 ms or 10 ms with DVDD absent, at the ramp's end and a ramp time later | at least 2.9 | 2.9997 | V | ss_cold | 2.9997 | 3.5997 | met |
| Charge into IN over one rising edge divided by DVDD, the load on the INH inverter | at most 70 | 50.587 | fF | ff_hot | 46.885 | 50.587 | met |
| Time from DVDD lost to OUT_HB above 90% and OUT_H below 10% of AVDD, worst latch state | at most 10 | 2.0789 | us | ss_cold | 1.2427 | 2.0789 | met |
| Highest OUT_H while IN pulses to 1.2 V with DVDD absent | at most 0.1 | 7.5654e-05 | V | ff_hot | 7.296e-05 | 7.5654e-05 | met |
| Slowest edge of OUT from OUTP or OUTN | at most 0.6 | 0.2303 | ns | ss_cold | 0.1229 | 0.2303 | met |
| OUT held high 500 ns after OUTP | at least 1 | 1.08 | V | ss_cold | 1.08 | 1.32 | met |
| OUT held low 500 ns after OUTN | at most 0.1 | 5.32e-06 | V | ff_hot | 1.4571e-09 | 5.32e-06 | met |

## Layout

Every analog block is drawn by a Magic Tcl script in layout/ that places the kit's own device generators and
paints the wiring. `make layout` writes their GDS into build/ and `make extracted` their extracted netlists,
with the parallel fingers of each block merged into m-instances (layout/merge_parallel.py), which every
macro bench simulates. The trim logic stays a netlist of kit cells, and the wires between blocks keep
estimated loads. Each drawn block has a configuration of its own (signoff/quench.toml, comparator.toml,
trim_dac.toml, level_up.toml, level_down.toml) that checks DRC in the kit's KLayout deck, LVS with Magic and
Netgen, and one row of its block bench on the extracted netlist.

| Block | Area (um2) | Matching as drawn |
|---|---|---|
| quench | 1,577 | reset switch beside its half-width dummy, inhibit pMOS in its own ring, ANODE on the edge that faces the SPAD and the pair, the quench-gate filter and the dummy's supply filter (an rppd and a MIM each) over the segments, substrate ring around the block |
| comparator | 4,327 | pair as one row of ten 3 um fingers, A A B B B B A A between two dummies, in an AVDD guard ring; latch halves mirrored about the pair's axis; 39 x 39 um VREF MIM beside it |
| trim_dac | 10,497 | the 31 bit units, the 15.5-unit pedestal and the drain dummy interleaved in one 8 x 8 common-centroid array inside a ring of 36 edge dummies; switches, bias branch, DA clamp and the VBN capacitor outside it |
| level_up | 378 | DVDD inverters on the west side with IN on the west edge, the hv latch on the east with each side above its own pull-down and the cross-coupled pMOS side by side, por's MIM and Mbias by the latch |
| level_down | 45.5 | both hv pull-downs in one thick-oxide region with OUTP and OUTN on the west edge, the DVDD latch and the buffer in three inverter columns, OUT on the east edge |

![quench](doc/layout_quench.png) ![comparator](doc/layout_comparator.png) ![trim_dac](doc/layout_trim_dac.png)
![level_up](doc/layout_level_up.png) ![level_down](doc/layout_level_down.png)

## Sensor model

The benches drive the macro from benches/spad.spice, a bench element that is never part of the macro: a
p+ anode in a deep n-tub of 20 by 100 um with 18.94 V breakdown. A one-sided abrupt junction breaks down at
about 60 V (N / 1e16 cm-3)^-0.75, so 18.94 V gives N = 4.8e16 cm-3 on the n-tub side and a built-in potential
of 0.99 V. At 0.5 V overvoltage (19.44 V reverse) the depletion width is 0.74 um. The 2000 um2 area then
gives 0.140 fF/um2, or 280 fF, and the 240 um perimeter, taken as a quarter cylinder on a 0.5 um deep
junction, adds 0.179 fF/um, or 43 fF: 323 fF in all, scaling as (1 + V/0.99)^-0.5 with the reverse bias V
(338 fF with the cathode 1 V below breakdown, as in the trim). A trigger at a fixed time starts an avalanche
current (Vk - Va - 18.94 V) / 300 ohm from cathode to anode, which stops once it falls below the 100 uA
latching current, so the anode ends 30 mV short of the overvoltage after a ramp of about 0.1 ns.

## Model

model/isalt_model.py carries the threshold, its trim, supply coupling, noise and the dark-count
probability as short functions. The comparator decides on the balance of the drain currents over its
integration time, from the release of the latch's reset until the outputs reach about 0.5 V, so the trip
point at code c is

    trip(c) = VREF + VREF kick - anode error - vd(I_A(c) - I_B(c))

where I_A and I_B are the currents that the DAC and the pedestal draw from the pair's drains, vd is the
input difference at which a square-law pair with transconductance gm and tail current I_tail carries that
difference, the anode error is what the reset switch's injection leaves on the anode against TEST, and the
VREF kick is what the window's opening leaves on VREF. The model bench (benches/model.py, a command bench
on the model_agreement row) takes every one of these from block runs of the analog core at the same corner
(benches/model_core.spice: quench, comparator, trim_dac and the level shifters with the SPAD's junction,
without the board and the logic): gm and I_tail from two ac runs at the track state, and the rest from one
gate at each code. In those gates the latch outputs are shorted through 1 ohm, so the latch cannot decide
while the currents are measured, and each code runs once at the design point's trip level. The block runs
never use a trip point of the transistors, so a fault in the pair shows up as a disagreement. The bench
then searches the macro's trip points at codes 0, 15 and 31 by bisection, starting from the model's, to
0.5 mV within 10 mV of the model and to 5% of the distance beyond it, and prints the worst difference.

The dark-count probability of a gate is 1 - exp(-DCR x gate length): a SPAD with 20 kHz of dark counts
gives one count in 5,000 gates of 10 ns.

## Commands

Two commands do all the set-up on a fresh machine of this kind:

- `make run` netlists the cells, draws and extracts the layouts, synthesises the trim logic, and then runs
  the macro at tt with the trim logic co-simulated (benches/run.py): the trim search at 27 C, then four
  gates at 0.5 V and at 1.5 V overvoltage side by side. It prints a line as each deck ends, with the code
  that the trim found or the bits of each gate, and exits non-zero on a wrong bit. From a clean clone of
  6489350 it took 83 s on this machine, 66 s of them in the decks, and its decks took 25 s at 12bb5d4 on
  a fast day, after the build.
- `make test` builds everything, runs the tests of our measurement code (pytest) and then `signoff run` whole
  on each configuration in signoff/.

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with its Icarus
bridge (ivlng), Icarus Verilog, xschem, Yosys, Magic, KLayout, Netgen, OpenROAD and Python 3, the IHP
SG13G2 kit under `$PDK_ROOT`, and OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME`
(/opt/orfs/flow by default). Only a last line of `SIGNOFF PASS` from `signoff run`
means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending,
which also names what is not built yet. CI (`.ci/run`) installs what it uses and calls `make test`.

One bench at one corner, while working:

    signoff sim signoff/isalt.toml trim --corner tt --samples 0 --at temp=85

Longer runs outside CI, each recording its result in doc/records/, a failure too:

- `make logic-views` runs the trim search, four gates and a trip search at each corner with the trim logic as
  transistors and co-simulated, and compares the code, the bits and the trip level.
- `make model-records` runs the model at every code at each corner, and at tt its residual after a 27 C
  search from -20 to 85 C with transistor points and its yield over 1000 mismatch samples
  (doc/records/model_codes.txt and model_temperature.txt).
- `make window` measures the detection window, the earliest and latest photon arrival that reads 1, at
  each corner (doc/records/window.txt).
- `make crossings` runs each block's bench at eight crossings of process, supplies and temperature and the
  function bench at one of them (doc/crossings.rst).
- `make pins` measures each input's capacitance and switching level and OUT's delay at three loads at each
  corner, and the tester inputs' setup and hold times from the routed trim logic (doc/records/pins.txt).
- `make layout-plots` draws doc/layout_CELL.png of each drawn block from the built layouts, and `make plots`
  also the datasheet's curves from doc/records and the last sign-off run.

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, netlisted at build time into build/cells/ |
| macro/ | the hand-written top level |
| rtl/, logic/ | the trim search, its Yosys script, the netlist writer, the writer of its co-simulated view, and its self-checking bench and reset test in Icarus |
| model/ | the Python model of the threshold, its trim, supply coupling, noise and dark counts |
| flow/ | the trim search's configuration and constraints for the stock OpenROAD flow |
| benches/ | the SPAD model, the board and die surroundings, the decks, the runner of the benches that trim first (command.py, gated.py), the model bench (model.py, model_core.spice), the logic's benches (sar_logic.py, sar_flow.py) and the pin measurements (pins.py) |
| layout/ | Magic Tcl scripts of the five drawn blocks, the merge of extracted fingers and the layout plotter |
| signoff/ | the configurations (the macro and one for each drawn block), the locked limits and the pending list |
| tests/ | tests of the runner and the merge, with test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet, design notes, design review, and in doc/records/ the results of the longer runs |

## Run time

The clean-clone run of `.ci/run` at 12bb5d4 (8 cores, HOME empty) took 793 s for `make test`, 13.4 minutes
for the whole script and 75.5 CPU minutes (74.3 user and 1.2 system, `times`), against 30 minutes on 8
cores and 180 CPU minutes, which is 90 minutes on a machine with 2 cores. The machine ran fast on that day:
the delay bench of 95b72ea took 0.94 CPU minutes at the three corners on its own, against 2.6 CPU minutes in
the clean-clone run at e5b2c8e, and the whole run would have taken about 180 CPU minutes at that day's
speed. Against the design before the repairs, a gate period costs about the same: the six-gate trim deck of
the delay bench at tt took 13.7 s of CPU over 5,473 time points at 95b72ea and 13.9 s over 5,926 points at
12bb5d4, each run alone on the same day. The powerup bench grew most, from a 25 us to a 57 us deck at a
tighter tolerance (design notes). The run at 166d299 before it failed the residual row on four trip rounds
whose operating point ngspice did not find (design notes, "Operating points at 85 C").

| Commit | make test wall time | Whole script | CPU minutes (user and system, `times`) |
|---|---|---|---|
| e09b30b | 2,071 s | 35.1 minutes | 196.0 (193.5 and 2.4), with a model record running on one core beside it |
| 5fbc6da | 1,765 s | 29.8 minutes | 213.5 (211.1 and 2.4) |
| 23c36d5 | 1,900 s | 32.1 minutes | 229.5 (226.8 and 2.7) |
| 3333434 | 1,797 s | 30.4 minutes | 216.4 (213.9 and 2.5) |
| e5b2c8e | 1,338 s | 22.8 minutes | 156.3 (154.1 and 2.3) |
| f5de1f0 | 1,230 s | 21.0 minutes | 143.9 (141.8 and 2.1), the same results table as e5b2c8e |
| 12bb5d4 | 793 s | 13.4 minutes | 75.5 (74.3 and 1.2), on a fast day |

Two cuts brought the cost down, each measured before and after on the same runs (design notes, "Room for
a machine with 2 cores"). The gate decks integrate with a charge tolerance of 1e-13 C instead of 1e-14 C,
which took 40 to 48% off a trip search with the same levels to 0.25 mV, and the function bench
co-simulates the trim logic at ss_cold and ff_hot (624 s of CPU at ss_cold before, 76 s after). The first
gate of every deck now comes 500 ns after the start, an off period after the load clock, for about 5%
more a search. The model bench brackets a far trip point first and stops there at 5% of its distance, so
the planted pair fault's searches took 7.6 CPU minutes at 12bb5d4 (23 to 25 before, on a slower day).

The CPU minutes of each bench below are what `make signoff` printed after each run (benches/cpu_time.py: a
command bench's children, a plain deck's analysis time). The planted pair fault reruns the model bench at
every corner and is not in the table. The configurations of the five drawn blocks took a minute or less
each.

| Bench | Runs | e09b30b | 5fbc6da | 23c36d5 | e5b2c8e | 12bb5d4 | Logic at 12bb5d4 |
|---|---|---|---|---|---|---|---|
| trim | 40 | 75.2 | 88.5 | 91.2 | 59.8 | 28.1 | co-simulated |
| function | 3 | 29.4 | 34.6 | 33.5 | 10.1 | 4.1 | transistors at tt, co-simulated at ss_cold and ff_hot |
| gates | 3 | 17.6 | 20.8 | 20.2 | 13.3 | 5.3 | co-simulated |
| bounce | 3 | 9.3 | 9.5 | 11.1 | 7.1 | 2.9 | co-simulated |
| supply | 3 | 6.9 | 7.8 | 8.5 | 11.3 | 3.8 | co-simulated |
| model | 3 | 7.0 | 5.5 | 8.2 | 6.1 | 3.9 | co-simulated |
| powerup | 3 | 5.5 | 5.6 | 7.0 | 7.3 | 9.8 | transistors |
| delay | 3 | 3.6 | 4.1 | 3.8 | 2.6 | 1.1 | co-simulated |
| power | 1 | 2.7 | 2.6 | 3.7 | 3.2 | 1.5 | transistors |
| sar_flow | 1 | 2.2 | 2.2 | 2.4 | 2.5 | 0.9 | synthesised and routed |
| sar_bench | 1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | RTL in Icarus |
| sar_reset | 1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | RTL and gate netlist in Icarus |
| comparator, level_up, quench, trim_dac, level_down, noise | 18 | 3.3 | 3.6 | 4.1 | 4.8 | 1.7 | none |
| all | 83 | 162.6 | 184.6 | 193.8 | 127.9 | 63.2 | |

In the run at 12bb5d4 one trip round (tt, -20 C, sample 3) stopped on a too small time step and ran through
when run again with gear. The trim logic as transistors was three quarters of every device evaluation in the
first cut, so every bench but function at tt, power and powerup co-simulates it in Icarus. `make logic-views`
showed both views giving the same code and bits and trip levels within 0.25 mV at each corner
(doc/records/logic_views.txt, run at 6489350, 31 CPU minutes). It was not run again after the repairs of
the level shifters, the quench and the DAC; the trim logic itself is unchanged.
