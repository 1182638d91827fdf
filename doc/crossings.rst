Crossings
=========

The sign-off runs every bench at tt, ss_cold and ff_hot, where process, supplies and temperature move
together. The specification's ranges also allow corners where they pull apart, so each block's own bench
was run once at the eight crossings below, and the function bench at the one that stresses the trim most.
`make crossings` runs them (benches/crossings.toml, about 13 CPU minutes) and writes its log to
doc/records/crossings.txt, a failure too. Every block is simulated from its extracted netlist there. The
record was made on the design as committed in 9e48b9b, and every row was met.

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
lines leave out: no wrong decision of the comparator bench, the bias settling in 0.65 to 0.95 us, OUT_HB
at 3.0 to 3.6 V after every AVDD ramp with DVDD absent, level_up's idle AVDD current of 34 to 54 nA and its
OUT_H under 0.1 mV while IN pulses without DVDD.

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
     - 1.321
     - 1.923
     - 1.194
     - 1.748
     - 1.688
     - 1.994
     - 1.479
     - 1.520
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
     - 1.42
     - 2.48
     - 1.76
     - 2.98
     - 2.29
     - 3.31
     - 2.81
     - 1.56
   * - quench.quench_10ns_ff
     - at most 40
     - 33.7
     - 32.8
     - 34.5
     - 33.6
     - 33.9
     - 32.6
     - 33.1
     - 34.5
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
     - 2.06
     - 1.98
     - 2.12
     - 2.05
     - 2.22
     - 1.87
     - 2.24
     - 1.92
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
     - 2.55
     - 2.75
     - 2.82
     - 2.67
     - 2.47
     - 2.71
   * - comparator.lsb_strobe_error_pct
     - at most 15
     - 6.5
     - 6.7
     - 7.6
     - 7.4
     - 7.6
     - 8.1
     - 7.4
     - 6.6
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
     - 0.433
     - 0.364
     - 0.369
     - 0.386
     - 0.372
     - 0.558
     - 0.490
     - 0.293
   * - level_up.in_cap_ff
     - at most 70
     - 48.6
     - 49.0
     - 48.3
     - 48.8
     - 49.8
     - 46.8
     - 46.9
     - 50.6
   * - level_up.collapse_inhibit_us
     - at most 10
     - 1.56
     - 1.89
     - 1.37
     - 1.78
     - 1.42
     - 2.25
     - 1.49
     - 1.72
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

The quench's reset settling at ss_hot_low, 1.994 ns against 2 ns, and level_up's delay there, 0.558 ns
against 0.6 ns, are the thinnest margins of the record.

Function bench
--------------

The function bench ran at ss_hot_low. The trim is set at 27 C and used at 85 C, where the trim step
(the unit current over the pair's transconductance) has drifted most from its 27 C value, and the slow
pair at low AVDD has the least headroom. The same crossing also holds the slowest level_up and reset.

The trim found code 01111, and the bits at 0.5 V and 1.5 V overvoltage were 1, 0, 1, 0 as meant (an
early avalanche, a dark gate, an avalanche 1 ns before the strobe and a dark gate), so wrong_bits is 0.
The anode stayed between -0.021 V and 3.009 V. The trim logic was co-simulated, as the function bench
does away from tt, and the run took 33 s of CPU.

`make crossings` exited with status 0, and the record keeps that status.
