Crossings
=========

The sign-off runs every bench at tt, ss_cold and ff_hot, where process, supplies and temperature move
together. The specification's ranges also allow corners where they pull apart, so each block's own bench
was run once at the eight crossings below, and the function bench at the one that stresses the trim most.
`make crossings` runs them (benches/crossings.toml, about 15 CPU minutes) and writes its log to
doc/records/crossings.txt, a failure too. The blocks that are drawn (quench, comparator and trim_dac) are
simulated from their extracted netlists there, level_up and level_down from their schematics. The record
was made on the design as committed in e3f9fb8.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - AVDD (V)
     - DVDD (V)
     - Temperature (C)
     - Resistors and MIM
   * - sf_avdd_high
     - sf
     - 3.6
     - 1.08
     - -20
     - typical
   * - sf_avdd_low
     - sf
     - 3.0
     - 1.32
     - 85
     - typical
   * - fs_avdd_high
     - fs
     - 3.6
     - 1.08
     - -20
     - typical
   * - fs_avdd_low
     - fs
     - 3.0
     - 1.32
     - 85
     - typical
   * - ff_hot_low
     - ff
     - 3.0
     - 1.08
     - 85
     - bcs
   * - ss_hot_low
     - ss
     - 3.0
     - 1.08
     - 85
     - wcs
   * - ss_cold_rc_fast
     - ss
     - 3.0
     - 1.08
     - -20
     - bcs
   * - ff_hot_rc_slow
     - ff
     - 3.6
     - 1.32
     - 85
     - wcs

In the sf and fs crossings each supply sits at the opposite end of its range, and the cold end goes with
the high AVDD so that the slow device type is also at its slowest temperature once AVDD is low.

Block benches
-------------

Figures from doc/records/crossings.txt. Two miss their limits, marked with an asterisk.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - sf_avdd_high
     - sf_avdd_low
     - fs_avdd_high
     - fs_avdd_low
     - ff_hot_low
     - ss_hot_low
     - ss_cold_rc_fast
     - ff_hot_rc_slow
   * - quench.reset_settle_ns
     - at most 2
     - 1.32
     - 1.91
     - 1.19
     - 1.74
     - 1.68
     - 1.98
     - 1.47
     - 1.51
   * - quench.quench_kohm
     - 300 to 3000
     - 543
     - 914
     - 486
     - 836
     - 796
     - 952
     - 624
     - 700
   * - quench.inhibit_2v_ns
     - at most 5
     - 1.43
     - 2.48
     - 1.76
     - 2.98
     - 2.29
     - 3.31
     - 2.81
     - 1.56
   * - quench.quench_10ns_ff
     - at most 40
     - 39.5
     - 36.6
     - 40.8 *
     - 37.8
     - 38.4
     - 36.1
     - 38.4
     - 39.4
   * - comparator.tail_ua
     - at least 70
     - 149
     - 123
     - 143
     - 118
     - 143
     - 101
     - 126
     - 139
   * - comparator.regen_avalanche_ns
     - at most 1
     - 0.44
     - 0.54
     - 0.46
     - 0.57
     - 0.49
     - 0.63
     - 0.49
     - 0.51
   * - comparator.regen_1mv_ns
     - at most 3
     - 1.40
     - 1.78
     - 1.41
     - 1.80
     - 1.51
     - 2.16
     - 1.72
     - 1.51
   * - comparator.lsb_mv
     - at least 2
     - 3.69
     - 3.93
     - 3.86
     - 4.11
     - 4.16
     - 3.94
     - 3.78
     - 4.01
   * - comparator.cref_pf
     - at least 2
     - 2.34
     - 2.34
     - 2.34
     - 2.34
     - 2.11
     - 2.57
     - 2.11
     - 2.57
   * - comparator.wrong_decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trim_dac.bias_step_pct
     - at most 15
     - 10.7
     - 13.0
     - 10.9
     - 13.3
     - 12.9
     - 13.4
     - 14.1
     - 10.2
   * - trim_dac.fullscale_pct
     - at most 40
     - 31.1
     - 31.2
     - 31.2
     - 31.3
     - 31.3
     - 31.2
     - 31.1
     - 31.3
   * - trim_dac.tail_ua
     - at least 70
     - 140
     - 112
     - 137
     - 109
     - 125
     - 98
     - 117
     - 130
   * - level_up.delay_max_ns
     - at most 0.6
     - 0.44
     - 0.39
     - 0.40
     - 0.41
     - 0.41
     - 0.62 *
     - 0.53
     - 0.31
   * - level_down.delay_max_ns
     - at most 0.6
     - 0.16
     - 0.18
     - 0.15
     - 0.17
     - 0.17
     - 0.25
     - 0.23
     - 0.12

Misses
------

Both misses are listed on signoff/pending and are not mended yet.

The quench adds 40.8 fF to ANODE at fs_avdd_high, against its budget of 40 fF. Most of that figure is the
channel of the six passive-quench segments, which the fast nMOS charge further within the 10 ns of the
measurement. Narrower segments would halve that channel and double the resistance (about 1.3 Mohm at
tt, still inside 300 kohm to 3 Mohm).

level_up takes 0.62 ns for OUT_H to fall at ss_hot_low, against its budget of 0.6 ns. The slow hv nMOS
that pull the latch down are driven from DVDD at 1.08 V and 85 C there. The macro's strobe delay row
carries this delay, and the function bench at the same crossing is below.

Function bench
--------------

The function bench ran at ss_hot_low. The trim is set at 27 C and used at 85 C, where the trim step
(the unit current over the pair's transconductance) has drifted most from its 27 C value, and the slow
pair at low AVDD has the least headroom. The same crossing also holds the slowest level_up and reset.

The trim found code 01111, and the bits at 0.5 V and 1.5 V overvoltage were 1, 0, 1, 0 as meant (an
early avalanche, a dark gate, an avalanche 1 ns before the strobe and a dark gate), so wrong_bits is 0.
The anode stayed between -0.019 V and 3.006 V. The run took 494 s of CPU.

`make crossings` exits with status 1 because of the two misses above, and the record keeps that status.
