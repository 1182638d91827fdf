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

Normal operation
----------------

Times are from the rising edge of RST. All inputs have 200 ps edges.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0
     - RST rises. ANODE is pulled from AVDD to TEST and the SPAD is armed.
   * - 0.5 ns
     - INH falls. The inhibit opens onto a held node and the comparator's tail turns on.
   * - 2.5 ns
     - RST falls. ANODE is held only by the passive quench (about 650 kohm).
   * - 0 to 10 ns
     - An avalanche raises ANODE by about the overvoltage and quenches itself. One during the reset pulse
       flows through the reset switch until RST falls, and also reads 1.
   * - 10 ns
     - CLK rises. The latch regenerates and OUT follows within 3 ns.
   * - 15 ns
     - CLK falls. The comparator outputs return low, OUT holds and the trim logic takes its bit.
   * - 16 ns
     - INH rises, turns the tail off and holds ANODE at AVDD until the next gate at 510 ns.

The cathode must only change while the SPAD is inhibited, at no more than 10 mV/ns.

Trim procedure
--------------

The tester holds the cathode 1 V below breakdown, drives TEST to 0.25 V, raises CAL and runs normal gates.
The first falling CLK edge with CAL high loads 10000, whatever code was loaded before, and each of the next
five decides one bit from the MSB down. DONE rises after six gates, 3.06 us at the normal period. The tester
reads CODE and stores it. In use it returns TEST to ground, ramps the cathode to breakdown plus the
overvoltage while the SPAD is inhibited, and loads the stored code with LOAD. LOAD may stay high, since it
loads the same code on every falling CLK edge.

At code c the threshold is VREF + (15.5 - c) LSB plus the offset, so code 10000 is half an LSB below VREF
before trim. The LSB at the strobe is 3.4 to 4.6 mV at the input over the three corners (comparator block
bench on the extracted blocks, clean-clone CI run at e3f9fb8). That is more than the 2.5 mV that the
settled unit current gives, because the DAC's gate line is still settling from the window's opening when
the strobe comes. The trim works on the LSB at the strobe, so only the quantisation term below grows.

The residual offset after trim is budgeted as follows, against the ±25 mV of the specification.

.. list-table::
   :header-rows: 1

   * - Term
     - mV
   * - Quantisation, one LSB, since the search ends on one side of the balance
     - 4.6
   * - Drift of the trim step from 27 C to either end of the range, at full correction
     - 5.5
   * - Search error from noise and kickback
     - 3
   * - Pair drift
     - 2
   * - Bounce at the strobe that differs between the search and use
     - 5
   * - Margin
     - 4.9

Supplies and sequencing
-----------------------

Apply AVDD and DVDD in either order, then the cathode bias, and remove them in the reverse order. With
DVDD absent the level shifters hold the SPAD inhibited and the reset switch open, so no current flows from
AVDD to TEST. While AVDD is up, the cathode must stay no lower than AVDD less 0.2 V until its bias is
applied, because the inhibited anode sits at AVDD and would otherwise forward-bias the junction through the
inhibit switch (366 uA with the cathode at 0 V in a first version of the powerup bench at tt).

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

The figures are in the README's table of results, each with the run that made it.
