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

Every input on DVDD switches at about half of DVDD. The table gives each input's capacitance, the charge
that one 200 ps edge from 0 to DVDD draws through 50 ohm divided by DVDD, and its switching level, the pin
voltage at which the first stage behind it crosses half of DVDD on a slow ramp (mean of the rising and the
falling ramp, lowest and highest over the stages). They are taken on the macro alone with ideal supplies
and the trim logic as transistors (make pins, doc/records/pins.txt, run on the design of 9e48b9b). VREF and
TEST are given as the capacitance of their admittance at 1 MHz, with INH high and CLK low.

.. list-table::
   :header-rows: 1

   * - Pin
     - Capacitance ss_cold, tt, ff_hot (fF)
     - Switching level ss_cold, tt, ff_hot (V)
   * - RST
     - 47.1, 49.0, 50.8
     - 0.537, 0.598, 0.655
   * - INH
     - 11.9, 12.7, 13.4
     - 0.542, 0.606, 0.663
   * - CLK
     - 50.7, 52.7, 54.7
     - 0.537 to 0.543, 0.598 to 0.606, 0.656 to 0.663
   * - CAL
     - 13.3, 14.2, 15.1
     - 0.540 to 0.547, 0.609 to 0.613, 0.669 to 0.687
   * - LOAD
     - 35.9, 37.9, 39.8
     - 0.541 to 0.544, 0.593 to 0.610, 0.633 to 0.669
   * - CODE_IN4 to CODE_IN0
     - 2.7 to 3.6, 2.8 to 3.7, 2.9 to 3.9
     - 0.543 to 0.544, 0.606 to 0.613, 0.662 to 0.687
   * - RSTN
     - 33.3, 36.0, 38.9
     - 0.534, 0.587, 0.634
   * - VREF
     - 2534, 2306, 2079
     -
   * - TEST
     - 3341, 3196, 3027
     -

LOAD and RSTN reach many stages, of which the pin states of the bench switch only some (5 of 13 and 4 of 27).
The others are held by the other inputs or by the flip-flops' state, so their levels are those of the
stages that switched.

OUT drives its load from an lv inverter on DVDD. The delay from the strobe (CLK rising at the pin, half
DVDD) to OUT at half DVDD grows with the load as follows, with the avalanche 1 ns before the strobe after a
27 C trim (make pins, doc/records/pins.txt).

.. list-table::
   :header-rows: 1

   * - Load on OUT
     - ss_cold (ns)
     - tt (ns)
     - ff_hot (ns)
   * - 20 fF
     - 1.14
     - 0.90
     - 0.80
   * - 100 fF
     - 1.33
     - 1.03
     - 0.90
   * - 200 fF
     - 1.55
     - 1.19
     - 1.01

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
     - Valid at most 3 ns after CLK rises (1.14 ns at ss_cold with 20 fF, see Pins), held until the next
       strobe.
   * - CAL, LOAD, CODE_IN, RSTN
     - Change in the off period, from 2 ns after CLK falls until the next gate.
   * - CODE, DONE
     - Change on the falling CLK edge, settled well before the next gate. The trim logic is timed for a
       20 ns period with a 5% derate, but the DAC needs the standard off period to settle after its code
       changes (Trim procedure).

The trim logic takes CAL, LOAD and CODE_IN on the falling edge of CLK. Their setup and hold times at the
pins, and RSTN's recovery and removal times, come from OpenSTA on the routed trim logic at its slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate, the worst of the two (make pins,
doc/records/pins.txt). A negative hold time means the input may change before the edge. The standard
timing above leaves at least 15 ns of setup and 2 ns of hold.

.. list-table::
   :header-rows: 1

   * - Pin
     - Setup (ns)
     - Hold (ns)
   * - CAL
     - 0.80
     - -0.02
   * - LOAD
     - 1.03
     - -0.01
   * - CODE_IN4 to CODE_IN0
     - 0.23 to 0.33
     - -0.02 to 0.02
   * - RSTN (recovery and removal)
     - 0.56
     - -0.02

Hold RSTN low while DVDD comes up, because the trim logic's flip-flops power up in no defined state, and
release it at least 0.56 ns before a falling CLK edge. The reset is asynchronous and leaves code 10000 and
DONE low. The powerup bench holds RSTN low through both supply orders, and the reset test in Icarus shows
RSTN alone giving known outputs whatever the other inputs do, and keeping them known after its release.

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
doc/records/window.txt, every block extracted, run on the design of 9e48b9b).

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
     - 0.55
     - 10.3
   * - ss_cold
     - 1.0
     - 10.25
     - 0.7
     - 10.45
   * - ff_hot
     - 0.8
     - 10.1
     - 0.55
     - 10.3

A photon up to about 0.1 ns after CLK starts to rise still reads 1, because the latch needs that long to
commit. The gate is therefore 9.25 to 9.3 ns long at 0.5 V overvoltage and 9.75 ns at 1.5 V. At ss_cold the
window opens at 1.0 ns, where the gates bench puts its first avalanche, with less than 0.05 ns to spare.

Trim procedure
--------------

The tester waits at least 1.5 us after AVDD reaches its level, holds the cathode 1 V below breakdown,
drives TEST to 0.25 V, raises CAL and runs normal gates. The wait covers the DAC's bias, which settles to
1% in 0.64 to 0.95 us over the corners and crossings (trim_dac bench). The first falling CLK edge with CAL
high after one with CAL low (or after LOAD or RSTN) loads 10000, whatever code was loaded before. A CAL
pulse that no falling CLK edge sees low starts no search, and the old code and DONE stay. Each of the next
five falling edges decides one bit from the MSB down. DONE rises after six gates, 3.06 us at the standard
period. The tester reads CODE and stores it. In use it returns TEST to ground, ramps the cathode to
breakdown plus the overvoltage while the SPAD is inhibited, and loads the stored code with LOAD. LOAD may
stay high, since it loads the same code on every falling CLK edge. A gate that follows a change of code
must come at the standard period or later, since the DAC takes hundreds of ns to settle after its code
changes: a gate 26 ns after a change from 10000 to 11111 read its trip point 5 mV high (development run,
tt).

The search at tt, as the function bench ran it in the clean-clone run at 12bb5d4, went as below. Each gate
decides at the code that the previous falling CLK edge left, with TEST at 0.25 V, and OUT reads 1 where the
anode (at TEST) is above that code's trip point. The bench loads 01111 before CAL, so the first gate
decides at a code that the search ignores.

.. list-table::
   :header-rows: 1

   * - Gate
     - Code during the gate
     - OUT
     - Code after CLK falls
   * - 1
     - 01111 (loaded before)
     - 1, ignored
     - 10000
   * - 2
     - 10000
     - 1, trip point below 0.25 V, bit 4 cleared
     - 01000
   * - 3
     - 01000
     - 0, bit 3 kept
     - 01100
   * - 4
     - 01100
     - 0, bit 2 kept
     - 01110
   * - 5
     - 01110
     - 0, bit 1 kept
     - 01111
   * - 6
     - 01111
     - 0, bit 0 kept
     - 01111, DONE rises

A higher code draws more current from the anode side of the pair and lowers the trip point, in steps of
2.5 to 2.7 mV at tt, 2.0 to 2.3 mV at ss_cold and 3.0 to 3.4 mV at ff_hot. The trim range is +37 to
-42 mV around VREF at tt (trip point from 287.5 mV at code 0 to 207.7 mV at code 31), +31 to -36 mV at
ss_cold and +47 to -50 mV at ff_hot (model, make model-records, doc/records/model_codes.txt, run on the
design of 9e48b9b). The reset dummy now leaves the anode about 4.5 mV above TEST and the window's opening
lifts VREF by about 1.7 mV, so the nominal circuit trims to code 15 to 17.

.. image:: trip_code.png

The residual offset after trim is budgeted as follows, against the ±25 mV of the specification. The first
two terms are figures of the model records (make model-records, run on the design of 9e48b9b), the next
three are allocations that the runs named beside them bound, and the margin is what is left.

.. list-table::
   :header-rows: 1

   * - Term
     - mV
     - Source
   * - Quantisation, one step near VREF, since the search ends on one side of the balance
     - 3.1
     - largest step of the codes within 12 mV of VREF at any corner (model, doc/records/model_codes.txt,
       3.09 to 3.13 mV at ff_hot)
   * - Drift of a code's correction from 27 C to -20 or 85 C, at any code
     - 4.6
     - model at tt (doc/records/model_temperature.txt, correction_drift_mv)
   * - Search error from noise and kickback
     - 3
     - allocation; the searches under the counter bank's edges ended 1 to 2 codes off in two of 20
       samples (design review, row 31)
   * - Pair drift
     - 2
     - allocation; the 20 mismatch samples' residual at -20 and 85 C includes it (trim bench)
   * - Bounce at the strobe that differs between the search and use
     - 5
     - allocation; the trim bench prints VSS while deciding, and the residual row includes it
   * - Margin
     - 7.3
     -

Over 1,000 offsets drawn from the model's spread (5.0 mV sigma), every trim ended within ±25 mV at -20 C
and 85 C, the worst at 4.9 mV (model, make model-records at tt, doc/records/model_temperature.txt, run on
the design of 9e48b9b).

Supplies and sequencing
-----------------------

Apply AVDD and DVDD in either order, then the cathode bias, and remove them in the reverse order. With DVDD
absent the level shifters hold the SPAD inhibited and the reset switch open, so no current flows from AVDD
to TEST. AVDD may rise over anything from 1 us to 10 ms while DVDD is absent, which the level_up bench
covers at every corner and crossing, reading the state at the ramp's end and a ramp time later. While AVDD
is up, the cathode must stay no lower than AVDD less 0.2 V until its bias is applied, because the inhibited
anode sits at AVDD and would otherwise forward-bias the junction through the inhibit switch (366 uA with the
cathode at 0 V in a first version of the powerup bench at tt).

DVDD may also go first while the macro runs, inside a gate or while RST is high. Each level shifter then
falls back to its inhibited state by itself: the anode is above 2 V 1.2 to 2.1 us after DVDD has fallen
through half its level, and 10 us later AVDD draws 8.7 to 14.1 uA and TEST carries no current (powerup bench,
every corner). Until the shifters flip, the two that were set draw up to about 0.65 mA from AVDD for about
a microsecond. With DVDD absent no level on RST, INH or CLK can set a shifter: a tester that keeps pulsing
them leaves RST_H and CLK_H under 7.0 mV and the SPAD inhibited. With DVDD present each shifter draws
34 to 54 nA from AVDD through the pull-up that holds this state without DVDD.

Board assumed
-------------

Every figure of the macro comes from benches that place it on the board and die below (benches/board.spice).

.. list-table::
   :header-rows: 1

   * - Part
     - As simulated
   * - AVDD, DVDD, VSS, TEST and cathode pins
     - each through a bond wire of 0.5 ohm and 1 nH
   * - RST, INH, CLK, CAL, LOAD, CODE_IN, RSTN
     - 50 ohm drivers with 200 ps edges at DVDD levels
   * - VREF
     - 0.25 V through 10 kohm on the board, filtered by the macro's 2.3 pF to TEST
   * - Counter bank on the same DVDD and VSS
     - 32 counters of 16 bits clocked at 100 MHz from RST rising to INH rising, 3.2 pF or 3.9 pC a clock
       edge through four sg13g2_buf_16
   * - OUT, CODE, DONE
     - 20 fF on OUT, 10 fF on each CODE and DONE pin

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

Every figure below comes from the clean-clone run of `.ci/run` at 12bb5d4 on this machine, unless its
row names another run. "Extracted" means that every analog block was simulated from its extracted layout,
with the trim logic from its netlist of kit cells. "Block" is a block bench on extracted blocks, "model"
the Python model.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - ss_cold
     - tt
     - ff_hot
     - Unit
     - Source
   * - Strobe (CLK rising) to OUT, avalanche 1 ns before the strobe, 20 fF on OUT
     - 1.14
     - 0.90
     - 0.81
     - ns
     - extracted
   * - Avalanche gates read 1 at 0.5 V overvoltage, dark gates read 0
     - 20 and 20
     - 20 and 20
     - 20 and 20
     - of 20
     - extracted
   * - Trim code that the search found at 27 C
     - 01111
     - 01111
     - 10001
     -
     - extracted
   * - Trip point at code 0, 15 and 31, searched to 0.5 mV
     - 283.6, 249.8, 215.1
     - 290.2, 251.0, 210.5
     - 298.4, 250.6, 202.6
     - mV
     - extracted
   * - The same, from the model
     - 281.3, 248.5, 213.8
     - 287.5, 248.7, 207.7
     - 296.7, 249.4, 199.8
     - mV
     - model
   * - Trip point shift for a 300 mV static AVDD step (downward at ff_hot), at code 15
     - 0.09
     - 0.09
     - -0.09
     - mV
     - model
   * - Residual offset after the 27 C trim, -20 and 85 C, 20 mismatch samples
     -
     - -2.5 to 7.5
     -
     - mV
     - extracted
   * - Untrimmed offset at code 10000, -20 and 85 C, 20 mismatch samples
     -
     - -9 to 6
     -
     - mV
     - extracted
   * - Trip point shift for a 300 mV static AVDD step
     - +0.5
     - +0.5
     - -0.5
     - mV
     - extracted
   * - Trip point shift for a 300 mV AVDD step with a 1 ns edge at RST falling, up and down where the range allows
     - -2
     - +5, -4
     - +5
     - mV
     - extracted
   * - The same, with the step ending 2 ns before the strobe
     - -5
     - +7, -5
     - +9
     - mV
     - extracted
   * - VSS-to-TEST excursion from the counter bank, largest up to the strobe
     - 84.2
     - 121.4
     - 189.5
     - mV
     - extracted
   * - False 1s in 20 dark gates with 100 mV of DVDD bounce
     - 0
     - 0
     - 0
     -
     - extracted
   * - Highest anode voltage in use
     - 3.010
     - 3.310
     - 3.617
     - V
     - extracted
   * - AVDD plus DVDD power, 10 ns gate every 510 ns, code 11111
     -
     - 95.4 (71.4 and 24.1)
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
   * - Comparator tail at the strobe, 100 units of the 1.25 uA bias (125 uA nominal)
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
     - 2.22, 2.02
     - 2.57, 2.41
     - 3.11, 2.90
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
   * - AVDD current with DVDD absent, also 10 us after DVDD is lost in a gate
     - 8.7
     - 11.2
     - 14.1
     - uA
     - extracted
   * - DVDD lost inside a gate or while RST is high, to the anode above 2 V
     - 2.08
     - 1.66
     - 1.24
     - us
     - extracted
   * - level_up's AVDD current with DVDD present, each of three
     - 38
     - 45
     - 53
     - nA
     - block

The trim logic through the stock OpenROAD flow, timed at a 20 ns period at its slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) corners with a 5% derate, has no routing violation, 1.30 ns of setup slack on the
DECISION input and 0.20 ns of hold slack.

Curves
------

`make plots` draws these curves with doc/plot_datasheet.py and doc/plot_function.py, from doc/records and
the values and waveforms of a sign-off run. The ones committed here were drawn from the records named below
and from the clean-clone run at 12bb5d4.

The trip point against the code at each corner, from the model (make model-records, doc/records/model_codes.txt,
run on the design of 9e48b9b):

.. image:: trip_code.png

The trip point over temperature after the 27 C trim, at tt (make model-records,
doc/records/model_temperature.txt, run on the design of 9e48b9b). The transistors' search ended on code 15
and the model's on code 14, because the trip point at code 15 lies within 1.3 mV of the threshold. At
code 15 the transistors' trip point sits 0.7 to 1.2 mV above the threshold from -20 to 85 C.

.. image:: trip_temperature.png

The untrimmed and trimmed offsets, the model's 1,000 samples (make model-records at 9e48b9b) against the
sign-off's 20 mismatch runs at -20 and 85 C (clean-clone run at 12bb5d4):

.. image:: offsets.png

Strobe to OUT at each corner (clean-clone run at 12bb5d4):

.. image:: strobe_delay.png

One gate with an avalanche 4 ns after RST and one dark gate, at tt, from the function bench of the
clean-clone run at 12bb5d4:

.. image:: function_tt.png

The five drawn blocks (make layout-plots, design of 9e48b9b):

.. image:: layout_quench.png
.. image:: layout_comparator.png
.. image:: layout_trim_dac.png
.. image:: layout_level_up.png
.. image:: layout_level_down.png

Model
-----

The Python model (model/isalt_model.py) gives the trip point at every code from block figures at the
corner: the pair's transconductance and tail current, the currents that the DAC and the pedestal draw over
the comparator's integration time, the anode error left by the reset switch and the kick left on VREF. The
block runs short the latch outputs so that the latch cannot decide while the currents are measured, and
the model bench searches the macro's trip points to 0.5 mV to compare. At code 15 and tt, VREF sits 1.7 mV
high at the strobe, the anode 4.5 mV above TEST, and the sinks draw 0.40 uA less from the anode side than
the pedestal does, where the design point would draw 0.31 uA less. These add to -1.3 mV (model bench at
tt, clean-clone run at 12bb5d4). The model also carries the dark-count probability of a gate,
1 - exp(-DCR x gate length): a SPAD with 20 kHz of dark counts reads one false 1 in 5,000 gates of 10 ns.
