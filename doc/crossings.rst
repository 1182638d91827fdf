Crossings
=========

The sign-off runs every bench at tt, ss_cold and ff_hot, where process, supplies and temperature move
together. The specification's ranges also allow corners where they pull apart, so each block's own bench
was run once at the eight crossings below, and the function bench at the one that stresses the trim most.
`make crossings` runs them (benches/crossings.toml, about 13 CPU minutes) and writes its log to
doc/records/crossings.txt, a failure too. The blocks that are drawn (quench, comparator and trim_dac) are
simulated from their extracted netlists there, level_up and level_down from their schematics. The record
was made on the design as committed in 6489350, and every row was met.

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

Figures from doc/records/crossings.txt. The record also holds the rows whose figures its per-bench
lines leave out: no wrong decision of the comparator bench, the bias settling in 0.65 to 0.95 us, and
OUT_HB at 3.0 to 3.6 V after every AVDD ramp with DVDD absent.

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
     - 1.320
     - 1.921
     - 1.192
     - 1.746
     - 1.685
     - 1.991
     - 1.478
     - 1.518
   * - quench.quench_kohm
     - 300 to 3000
     - 406
     - 684
     - 364
     - 626
     - 597
     - 712
     - 465
     - 525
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
     - 33.6
     - 32.7
     - 34.4
     - 33.5
     - 33.8
     - 32.4
     - 33.0
     - 34.4
   * - quench.quench_gate_filter_ns
     - at least 100
     - 154
     - 156
     - 154
     - 156
     - 128
     - 186
     - 125
     - 188
   * - quench.anode_step_mv
     - at most 8
     - 5.37
     - 5.38
     - 5.53
     - 5.56
     - 5.74
     - 5.25
     - 5.50
     - 5.49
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
     - 0.41
     - 0.51
     - 0.44
     - 0.54
     - 0.46
     - 0.60
     - 0.47
     - 0.48
   * - comparator.regen_1mv_ns
     - at most 3
     - 1.28
     - 1.64
     - 1.29
     - 1.65
     - 1.39
     - 1.96
     - 1.57
     - 1.39
   * - comparator.lsb_mv
     - at least 2
     - 2.47
     - 2.68
     - 2.54
     - 2.75
     - 2.81
     - 2.66
     - 2.47
     - 2.72
   * - comparator.lsb_strobe_error_pct
     - at most 15
     - 6.5
     - 6.5
     - 7.2
     - 7.4
     - 7.2
     - 7.7
     - 7.5
     - 6.7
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
     - 31.1
     - 31.2
     - 31.1
     - 31.2
     - 31.1
     - 31.0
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
     - 0.43
     - 0.38
     - 0.36
     - 0.38
     - 0.39
     - 0.56
     - 0.48
     - 0.30
   * - level_up.in_cap_ff
     - at most 70
     - 61.2
     - 60.7
     - 63.4
     - 62.8
     - 64.8
     - 57.8
     - 56.7
     - 67.0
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

Mended misses
-------------

An earlier record (design as committed in e3f9fb8) missed two block budgets. The quench added 40.8 fF to
ANODE at fs_avdd_high, most of it the channel of the passive-quench segments, which the fast nMOS charge
further within the 10 ns of the measurement. The segments are now 7.5 um long instead of 10 um, which
gives 32.4 to 34.4 fF. level_up took 0.62 ns for OUT_H to fall at ss_hot_low, where its hv pull-downs are
driven from DVDD at 1.08 V and 85 C. Its latch is now asymmetric at the same input load and takes 0.56 ns
there. The design notes give both repairs.

Function bench
--------------

The function bench ran at ss_hot_low. The trim is set at 27 C and used at 85 C, where the trim step
(the unit current over the pair's transconductance) has drifted most from its 27 C value, and the slow
pair at low AVDD has the least headroom. The same crossing also holds the slowest level_up and reset.

The trim found code 10011, and the bits at 0.5 V and 1.5 V overvoltage were 1, 0, 1, 0 as meant (an
early avalanche, a dark gate, an avalanche 1 ns before the strobe and a dark gate), so wrong_bits is 0.
The anode stayed between -0.016 V and 3.006 V. The trim logic was co-simulated, as the function bench
does away from tt, and the run took 88 s of CPU.

`make crossings` exited with status 0, and the record keeps that status.
