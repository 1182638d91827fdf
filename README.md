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
| quench | cells/quench.sch | reset hv nMOS ANODE to TEST (4 um), half-width dummy on RST_HB, inhibit hv pMOS, passive quench of six 10 um segments with an enable (about 650 kohm) |
| comparator | cells/comparator.sch | 100 uA pMOS tail that conducts only while INH_H is low, pMOS pair (12/0.5 um), cross-coupled latch, reset nMOS, 2.3 pF VREF filter MIM to TEST |
| trim_dac | cells/trim_dac.sch | the one bias branch (rppd and a pMOS diode), 31 unit sinks of 0.625 uA on DA switched by CODE, 15.5 unit pedestal and a dummy on DB |
| level_up | cells/level_up.sch | DVDD to AVDD latch shifter that powers up inhibited without DVDD |
| level_down | cells/level_down.sch | hv pull-downs setting a DVDD SR latch, output buffer |
| isalt_top | macro/isalt_top.spice | the macro: three level_up, the analog core, level_down, the synthesised trim_sar and estimated wire loads |
| trim_sar | rtl/trim_sar.sv | the trim search, synthesised by Yosys to sg13g2 standard cells, simulated as transistors or co-simulated in Icarus |

## Results

RESULTS_TABLE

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

## Commands

Two commands do all the set-up on a fresh machine of this kind:

- `make run` netlists the cells, synthesises the trim logic and runs the function bench at tt, then prints
  the code that the trim found and the bits of each gate.
- `make test` builds everything, runs the tests of our measurement code (pytest) and then `signoff run` whole
  on each configuration in signoff/.

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with its Icarus
bridge (ivlng), Icarus Verilog, xschem, Yosys and Python 3, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run`
means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending,
which also names what is not built yet. CI (`.ci/run`) installs what it uses and calls `make test`.

One bench at one corner, while working:

    signoff sim signoff/isalt.toml trim --corner tt --samples 0 --at temp=85

Longer runs outside CI, each recording its result in doc/records/, a failure too:

- `make logic-views` runs the trim search, four gates and a trip search at each corner with the trim logic as
  transistors and co-simulated, and compares the code, the bits and the trip level.

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, netlisted at build time into build/cells/ |
| macro/ | the hand-written top level |
| rtl/, logic/ | the trim search, its Yosys script, the netlist writer and the writer of its co-simulated view |
| benches/ | the SPAD model, the board and die surroundings, the decks, and the runner of the benches that trim first (command.py, gated.py) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the runner, with test inputs in tests/cases/ |
| doc/ | datasheet, design notes, design review, and in doc/records/ the results of the longer runs |

## Run time

RUN_TIME
