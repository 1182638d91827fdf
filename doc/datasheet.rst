Isalt datasheet
===============

Isalt is a gated SPAD readout hard macro for IHP SG13G2. It arms a SPAD for a 10 ns gate in every 510 ns
period, and at the end of the gate a track-and-latch comparator decides whether the anode has risen above a
0.25 V threshold. The bit is held on OUT, a 1.2 V pin, through the 500 ns off period. An avalanche of only
0.5 V overvoltage is enough, because the comparator's offset is trimmed in the final circuit with a 5-bit
current DAC, through the same reset switch and gate sequence that the SPAD sees in use.

The analog core runs on AVDD (3.0 to 3.6 V) with sg13_hv devices, since the anode swings to AVDD while the
SPAD is inhibited. The control inputs, the output and the trim logic run on DVDD (1.08 to 1.32 V).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - ANODE
     - in/out
     - AVDD
     - SPAD anode, about 320 fF to the cathode
   * - TEST
     - in
     - analog
     - Return of the reset and the quench, and of the VREF filter. Tied to board ground in use, driven to
       test levels during trim. Carries no supply current.
   * - VREF
     - in
     - analog
     - 0.25 V threshold reference, through 10 kohm on the board
   * - CLK
     - in
     - DVDD
     - Rising edge strobes the comparator, high 5 ns. Falling edge clocks the trim logic.
   * - RST
     - in
     - DVDD
     - High connects ANODE to TEST. Its rising edge opens the gate.
   * - INH
     - in
     - DVDD
     - High pulls ANODE to AVDD and holds the SPAD below breakdown. Low enables the comparator.
   * - OUT
     - out
     - DVDD
     - One bit a gate, held through the off period
   * - CAL
     - in
     - DVDD
     - High runs the trim search
   * - LOAD, CODE_IN[4:0]
     - in
     - DVDD
     - LOAD high loads CODE_IN on the falling CLK edge
   * - CODE[4:0], DONE
     - out
     - DVDD
     - Trim code, and the end of a search
   * - RSTN
     - in
     - DVDD
     - Asynchronous reset of the trim logic to code 10000
   * - AVDD, DVDD, VSS
     - supply
     -
     - 3.3 V, 1.2 V and the common ground (substrate)

Pin timing
----------

Times are from the rising edge of RST, which opens the gate. Every input has 200 ps edges.

.. list-table::
   :header-rows: 1

   * - Pin
     - Timing
   * - RST
     - High for 2.5 ns from 0. The standard period is 510 ns.
   * - INH
     - Falls at 0.5 ns and rises at 16 ns.
   * - CLK
     - Rises at 10 ns (the strobe) and stays high 5 ns.
   * - OUT
     - Valid at most 3 ns after CLK rises (1.11 ns at ss_cold, see Characteristics), held until the next
       strobe.
   * - CAL, LOAD, CODE_IN, RSTN
     - Change in the off period, from 2 ns after CLK falls until the next gate.
   * - CODE, DONE
     - Change on the falling CLK edge, settled well before the next gate. The trim logic is timed for a
       20 ns period with a 5% derate, but the DAC needs the standard off period to settle after its code
       changes (Trim procedure).

Normal operation
----------------

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0
     - RST rises. ANODE is pulled from AVDD to TEST and the SPAD is armed as the anode falls below the
       overvoltage.
   * - 0.5 ns
     - INH falls. The inhibit opens onto a held node and the comparator's tail turns on.
   * - 2.5 ns
     - RST falls. ANODE is held only by the passive quench (about 490 kohm).
   * - 0.85 to 10.15 ns
     - A photon that arrives in this window at 0.5 V overvoltage reads 1 (tt). The avalanche raises
       ANODE by about the overvoltage and quenches itself. One during the reset pulse flows through the
       reset switch until RST falls, and also reads 1.
   * - 10 ns
     - CLK rises. The latch regenerates and OUT follows within 3 ns.
   * - 15 ns
     - CLK falls. The comparator outputs return low, OUT holds and the trim logic takes its bit.
   * - 16 ns
     - INH rises, turns the tail off and holds ANODE at AVDD until the next gate at 510 ns.

The cathode must only change while the SPAD is inhibited, at no more than 10 mV/ns.

Detection window
----------------

A photon that arrives before the reset switch has pulled the anode below the overvoltage finds the SPAD
still under breakdown and cannot read 1, and one that arrives too close to the strobe cannot lift the
anode above the threshold before the latch decides. The window below is the earliest and the latest
arrival after RST rises that reads 1, measured on the macro after a 27 C trim, to 0.05 ns (`make window`,
doc/records/window.txt, extracted core, run on the design of 6489350, 10 CPU minutes).

.. list-table::
   :header-rows: 1

   * - Corner
     - Earliest at 0.5 V (ns)
     - Latest at 0.5 V (ns)
     - Earliest at 1.5 V (ns)
     - Latest at 1.5 V (ns)
   * - tt
     - 0.85
     - 10.15
     - 0.6
     - 10.4
   * - ss_cold
     - 1.0
     - 10.25
     - 0.7
     - 10.45
   * - ff_hot
     - 0.8
     - 10.1
     - 0.55
     - 10.4

A photon up to about 0.1 ns after CLK starts to rise still reads 1, because the latch needs that long to
commit. The gate is therefore 9.25 to 9.3 ns long at 0.5 V overvoltage and 9.75 to 9.85 ns at 1.5 V.

Trim procedure
--------------

The tester waits at least 1.5 us after AVDD reaches its level, holds the cathode 1 V below breakdown,
drives TEST to 0.25 V, raises CAL and runs normal gates. The wait covers the DAC's bias, which settles to
1% in 0.64 to 0.95 us over the corners and crossings (trim_dac bench). The first falling CLK edge with CAL
high loads 10000, whatever code was loaded before, and each of the next five decides one bit from the MSB
down. DONE rises after six gates, 3.06 us at the standard period. The tester reads CODE and stores it. In
use it returns TEST to ground, ramps the cathode to breakdown plus the overvoltage while the SPAD is
inhibited, and loads the stored code with LOAD. LOAD may stay high, since it loads the same code on every
falling CLK edge. A gate that follows a change of code must come at the standard period or later, since
the DAC takes hundreds of ns to settle after its code changes: a gate 26 ns after a change from 10000 to
11111 read its trip point 5 mV high (development run, tt).

A higher code draws more current from the anode side of the pair and lowers the trip point, in steps of
1.9 to 3.1 mV at tt, 2.0 to 2.3 mV at ss_cold and 2.6 to 3.6 mV at ff_hot. The trim range is +49 to
-31 mV around VREF at tt (trip point from 299 mV at code 0 to 220 mV at code 31), +42 to -25 mV at
ss_cold and +58 to -38 mV at ff_hot (model, make model-records, doc/records/model_codes.txt). The range
is not centred on VREF, because the reset's injection leaves the anode about 6 mV below TEST and the
window's opening lifts VREF by about 2 mV, so the nominal circuit trims to code 19 to 21.

.. image:: trip_code.png

The residual offset after trim is budgeted as follows, against the ±25 mV of the specification, with the
largest step of the codes within 12 mV of VREF at any corner for the quantisation.

.. list-table::
   :header-rows: 1

   * - Term
     - mV
   * - Quantisation, one step near VREF, since the search ends on one side of the balance
     - 3.6
   * - Drift of the trim step from 27 C to either end of the range, at full correction
     - 5.5
   * - Search error from noise and kickback
     - 3
   * - Pair drift
     - 2
   * - Bounce at the strobe that differs between the search and use
     - 5
   * - Margin
     - 5.9

Over 1,000 offsets drawn from the model's spread (5.0 mV sigma, against 5.3 and 6.1 mV over the sign-off's
20 mismatch runs at -20 and 85 C), every trim ended within ±25 mV at -20 C and 85 C, the worst at 4.1 mV
(model, make model-records at tt, doc/records/model_temperature.txt, run on the design of 6489350).

Supplies and sequencing
-----------------------

Apply AVDD and DVDD in either order, then the cathode bias, and remove them in the reverse order. With DVDD
absent the level shifters hold the SPAD inhibited and the reset switch open, so no current flows from AVDD
to TEST. AVDD may rise over anything from 1 us to 10 ms while DVDD is absent, which the level_up bench
covers at every corner and crossing, reading the state at the ramp's end and a ramp time later. Development
runs with one latch pull-up drawn 2.6 um wide instead of 1.5 um held the state on ramps up to 10 s at every
corner. While AVDD is up, the cathode must stay no lower than AVDD less 0.2 V until its bias is applied,
because the inhibited anode sits at AVDD and would otherwise forward-bias the junction through the inhibit
switch (366 uA with the cathode at 0 V in a first version of the powerup bench at tt).

SPAD assumed
------------

The benches use a p+ anode in a deep n-tub of 20 x 100 um with 18.94 V breakdown. A one-sided abrupt
junction that breaks down at 18.94 V has about 4.8e16 cm-3 on its lightly doped side and 0.99 V of built-in
potential. At 0.5 V overvoltage (19.44 V reverse) the depletion width is 0.74 um, which gives 0.140 fF/um2
over the 2000 um2 area (280 fF), and the 240 um perimeter, a quarter cylinder on a 0.5 um deep junction,
adds 0.179 fF/um (43 fF). The junction therefore has 323 fF at 0.5 V overvoltage, and scales as
(1 + V/0.99)^-0.5 with the reverse bias V. The avalanche is a current (Vk - Va - 18.94 V) / 300 ohm,
started at fixed times, that stops below a 100 uA latching current, so the anode ends 30 mV short of the
overvoltage after a ramp of about 0.1 ns.

Characteristics
---------------

Every figure below comes from the clean-clone run of `.ci/run` at e5b2c8e on this machine, unless its
row names another run. "Extracted" means that quench, comparator and trim_dac were simulated from their
extracted layouts, with level_up, level_down and the trim logic from their netlists. "Block" is a block
bench on extracted blocks, "model" the Python model.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - ss_cold
     - tt
     - ff_hot
     - Unit
     - Source
   * - Strobe (CLK rising) to OUT, avalanche 1 ns before the strobe
     - 1.11
     - 0.89
     - 0.80
     - ns
     - extracted
   * - Avalanche gates read 1 at 0.5 V overvoltage, dark gates read 0
     - 20 and 20
     - 20 and 20
     - 20 and 20
     - of 20
     - extracted
   * - Trip point at code 0, 15 and 31, searched to 2 mV
     - 292.6, 260.0, 224.2
     - 299.5, 259.2, 220.5
     - 307.1, 260.3, 213.3
     - mV
     - extracted
   * - The same, from the model
     - 291.6, 259.0, 225.2
     - 298.5, 260.2, 219.5
     - 308.1, 261.3, 212.3
     - mV
     - model
   * - Trip point shift for a 300 mV static AVDD step (downward at ff_hot), at code 15
     - 0.12
     - 0.14
     - -0.15
     - mV
     - model
   * - Residual offset after the 27 C trim, -20 and 85 C, 20 mismatch samples
     -
     - -4.5 to 6.5
     -
     - mV
     - extracted
   * - Untrimmed offset at code 10000, -20 and 85 C, 20 mismatch samples
     -
     - -3 to 22
     -
     - mV
     - extracted
   * - Trip point shift for a 300 mV static AVDD step
     - -0.5
     - 0.5
     - -1.5
     - mV
     - extracted
   * - Trip point shift for a 300 mV AVDD step with a 1 ns edge at RST falling, up and down where the range allows
     - -4
     - +7, -6
     - +9
     - mV
     - extracted
   * - The same, with the step ending 2 ns before the strobe
     - -9
     - +10, -9
     - +11
     - mV
     - extracted
   * - VSS-to-TEST excursion from the counter bank, largest up to the strobe
     - 76.7
     - 123.1
     - 180.0
     - mV
     - extracted
   * - False 1s in 20 dark gates with 100 mV of DVDD bounce
     - 0
     - 0
     - 0
     -
     - extracted
   * - Highest anode voltage in use
     - 3.007
     - 3.307
     - 3.609
     - V
     - extracted
   * - AVDD plus DVDD power, 10 ns gate every 510 ns
     -
     - 99.9
     -
     - uW
     - extracted
   * - Input-referred noise, estimated from .noise over 1 kHz to 330 MHz
     - 0.51
     - 0.54
     - 0.60
     - mV rms
     - block
   * - The same without flicker noise, pair and sink channel noise with kT/C of the anode and of VREF
     - 0.23
     - 0.25
     - 0.27
     - mV rms
     - model
   * - Comparator tail at the strobe
     - 94.3
     - 133.0
     - 181.1
     - uA
     - block
   * - Regeneration to 1.3 V for a 1 mV input
     - 1.95
     - 1.44
     - 1.16
     - ns
     - block
   * - LSB at the strobe (code 10000 to 10001), and settled with the window open long before
     - 2.21, 2.02
     - 2.57, 2.41
     - 3.10, 2.90
     - mV
     - block
   * - DAC bias within 1% of its final value after AVDD reaches its level
     - 0.92
     - 0.74
     - 0.64
     - us
     - block
   * - Reset settling from AVDD to 1 mV of TEST
     - 1.48
     - 1.47
     - 1.52
     - ns
     - block
   * - Passive quench resistance
     - 465
     - 492
     - 525
     - kohm
     - block
   * - AVDD current with DVDD absent
     - 8.8
     - 11.2
     - 14.4
     - uA
     - extracted

The trim logic through the stock OpenROAD flow, timed at a 20 ns period at its slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) corners with a 5% derate, has no routing violation, 1.30 ns of setup slack on the
DECISION input and 0.20 ns of hold slack.

Curves
------

`make plots` draws these curves with doc/plot_datasheet.py and doc/plot_function.py, from doc/records and
the values and waveforms of a sign-off run. The ones committed here were drawn from the records below and
from the clean-clone run at e5b2c8e.

The trip point over temperature after the 27 C trim, at tt (make model-records, run on the design of
6489350). The transistors' search ended on code 19 and the model's on code 18, because the trip point at
code 19 lies within 0.3 mV of the threshold. At code 19 the model lies within 0.5 mV of the transistors at
-20, 27 and 85 C.

.. image:: trip_temperature.png

The untrimmed and trimmed offsets, the model's 1,000 samples against the sign-off's 20 mismatch runs at
-20 and 85 C:

.. image:: offsets.png

Strobe to OUT at each corner:

.. image:: strobe_delay.png

One gate with an avalanche 4 ns after RST and one dark gate, at tt, from the function bench:

.. image:: function_tt.png

The three drawn blocks (make layout-plots):

.. image:: layout_quench.png
.. image:: layout_comparator.png
.. image:: layout_trim_dac.png

Model
-----

The Python model (model/isalt_model.py) gives the trip point at every code from block figures at the
corner: the pair's transconductance and tail current, the currents that the DAC and the pedestal draw over
the comparator's integration time, the anode error left by the reset switch and the kick left on VREF. At
code 15 and tt, VREF sits 1.7 mV high at the strobe, the anode 6.0 mV below TEST, and the sinks draw 0.65
uA less from the anode side than the pedestal does, where the design point would draw 0.31 uA less. These
add to +10.2 mV (model bench at tt, e5b2c8e). The model also carries the dark-count probability of a gate,
1 - exp(-DCR x gate length): a SPAD with 20 kHz of dark counts reads one false 1 in 5,000 gates of 10 ns.

