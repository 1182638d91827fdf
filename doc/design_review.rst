Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through it and reported eleven faults, each with its failing case, and the plan was fixed before the first
cut. A second reading of the plan added three cases on bounce and on the trip measurement (rows 12 to 14),
and the cost of the first cut's sign-off is row 15. Rows 16 to 19 came with the drawn core, rows 20
to 25 with the model, the trim logic's benches and its flow, rows 26 to 30 with the repairs after
the drawn core, and row 31 came from their runs. The review after the sign-off and its plan's review are
S1 to S7 and T1 to T5 at the end. The table keeps each finding with the fix as it is built and the run
that covers it. Runs are named as
bench and corner; "every corner" means tt, ss_cold and ff_hot in the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - A 20 uA static tail charges the latch outputs with about 10 uA at ss_cold, so CLK to OUT takes
       3.2 to 4.8 ns and small trim decisions outlast the 5 ns CLK high.
     - Blocks strobe_delay, threatens residual_offset
     - The tail is a pMOS controlled source that conducts only while INH_H is low, with its switch at
       the drain and a cancelling MIM on VBP, now 100 units of the 1.25 uA bias (125 uA at tt, row 16). Latch nodes are 7 to 9 fF without wiring.
     - delay bench at every corner; comparator bench's regen_1mv_ns (a 1 mV decision) at ss_cold
   * - 2
     - DAC full scale was 62% of a side current, so at code 31 the sinking side kept about half its current.
     - Degrades margin
     - Pair at about 0.4 V overdrive, LSB 2.5 mV settled and 3.4 to 4.6 mV at the strobe (row 16), full
       scale 31% of a side at every corner with the 100-unit tail (e3f9fb8). The single-sided DAC with a
       15.5 LSB pedestal stays.
     - trim_dac bench's fullscale_pct at every corner; model bench at codes 0, 15 and 31 (row 20)
   * - 3
     - A cathode step inside a run couples about 0.8 V into the anode, above 3.63 V while inhibited or as a
       false avalanche in a gate.
     - Blocks anode_high
     - The cathode is constant within every run: the function bench runs 0.5 V and 1.5 V overvoltage as
       two transients, and the trim runs hold it 1 V below breakdown. Only the powerup bench moves it, while
       inhibited, at 10 mV/ns.
     - function bench, every corner; powerup bench's anode_max_v
   * - 4
     - A bias branch with two stacked diodes on the rppd has 1.0 V across the resistor at ss_cold, 0.6 times
       the typical current and 19 to 29% change for a 300 mV step.
     - Degrades margin
     - One diode-connected hv pMOS reference on the resistor, the nMOS side through a mirror. Bias is 0.78
       and 1.26 times typical at ss_cold and ff_hot, and moves 11.9 to 14.0% for 300 mV.
     - trim_dac bench's bias_step_pct at every corner; supply bench
   * - 5
     - Trim rows alone took about 100 CPU minutes and the whole run about 210, over 120 minutes on 2 cores.
     - Blocks CI on a small machine
     - Maximum step 5 ns in quiet stretches (now 20 ns), one-gate trial transients shared by the trimmed
       and untrimmed searches, a smaller search logic. That still left about 35 s of CPU a gate period, and
       the rest of the cut is row 15.
     - the CI run time in the README
   * - 6
     - Reset-switch injection shifts the untrimmed trip 10 to 14 mV to one side, and the trim range at the
       lowest LSB is 36 mV against 38 mV needed.
     - Degrades yield
     - Half-width dummy on RST_HB: the anode step at RST falling is 3.2 mV with it and 31 mV without it.
     - quench bench's injection_mv; trim bench's untrimmed_mv over 20 samples
   * - 7
     - .noise integrated to 10 GHz reads about 2.5 mV and fails the stretch row for the wrong reason.
     - Stretch row only
     - The noise bench integrates from 1 kHz to 330 MHz, half the inverse of the 1.5 ns integration, and says
       so in the deck.
     - noise bench, every corner
   * - 8
     - A dark count in a 6 ns reset pulse reads 1 when RST falls, so the window is about 15 ns.
     - Breaks the 10 ns gate
     - The gate opens at RST rising, RST falls at 2.5 ns and the strobe comes at 10 ns.
     - gates bench, two avalanches inside the reset pulse (at 1 and 2 ns)
   * - 9
     - Without DVDD the level shifters power up in random states, arming the SPAD on the reset switch or
       driving 0.4 mA from AVDD into TEST.
     - Stresses the SPAD
     - level_up powers up with OUT_H low from any latch state, so INH_H is high and RST_H and CLK_H are low.
       The datasheet also holds the cathode at no less than AVDD less 0.2 V until its bias is on, since the
       inhibited anode at AVDD would otherwise forward-bias the junction.
     - level_up bench at every corner; powerup bench in both supply orders
   * - 10
     - With INH falling before RST rose, the inhibit's charge landed on a floating anode at AVDD, 10 mV short
       of 3.63 V at ff_hot.
     - Degrades margin
     - INH falls 0.5 ns after RST rises, onto a held node.
     - function bench's anode_max_v at ff_hot
   * - 11
     - A search started from a loaded code overcorrects, and five decisions leave one LSB, not half.
     - Wrong state after a second trim
     - A new search loads 10000 whatever the code was (datasheet, Trim procedure), and the budget counts one
       LSB of quantisation.
     - every trim run on transistors loads 01111 first and fails unless the code after the first gate is
       10000 (function, gates, delay, trim, supply and bounce benches); sar_bench loads another code
       before each of its 396 searches and checks the exact end code, and catches the planted
       search_lsb_skipped
   * - 12
     - Bounce at the strobe is absorbed into the code during the search. If the counter load restarts at
       every RST edge, the trip measurement sees the same bounce and the residual hides it.
     - Can hide a 30 mV error
     - The counter clock's phase steps 0.5 ns from gate to gate in every bench, and the trip gates start
       5.25 ns away from the search gates, half a counter period. Bounce gets 5 mV of the 12 mV margin in
       the threshold budget. The trim bench prints how far VSS moves while the latch decides. Over the 40
       runs at 9f6eb5e it moved by -47 to 99 mV in the search gates and -50 to 101 mV in the trip gates,
       each gate at its own phase, and the residual stayed within -5.5 to 7.5 mV.
     - trim bench (tt at -20 and 85 C, 20 samples); bounce bench, every corner
   * - 13
     - A bisection confined to the 16 mV around the expected trip reports a 40 mV error as 8 mV.
     - Can hide a failing residual
     - The trip search bisects the 16 mV around the expected level in four gates. Where it lands on an
       end of that window, the end is tested, and a trip beyond it is followed at doubling distances up to
       ±256 mV until the bit changes. A search that finds no crossing fails the run.
     - tests/test_gated.py (far trip, trip just beyond an end, no crossing, inverted output); trim and
       supply benches
   * - 14
     - With no stated size, a bench with a few small inverters meets the load's description and moves VSS
       by a fraction of a millivolt.
     - Can hide false 1s
     - The counter bank is stated: 32 counters of 16 bits at 100 MHz switch 3.2 pF, or 3.9 pC per edge.
       The bounce bench prints the VSS-to-TEST excursion, a row of our own holds it to at least 50 mV, and
       the bench fails its run below 20 mV.
     - bounce bench's vss_bounce_mv, every corner
   * - 15
     - The first cut's sign-off took 7,192 s of the 7,200 s that CI allows, about 608 CPU minutes, so a
       landing that added a bench, or a machine with 2 cores, could not finish. The 572 transistors of the
       trim logic were three quarters of every device evaluation, and the 40 runs of the trim row two
       thirds of the CPU time.
     - Blocks CI
     - Every bench but function, power and powerup co-simulates the synthesised trim logic in Icarus behind
       a kit inverter on each of its pins (a six-gate trim deck took 91 s of CPU instead of 299 s, at the
       same time points). The decks integrate with the trapezoidal rule, the trip search takes four gates,
       and the damped AVDD decoupling removes the 10 GHz ring behind the stopped time steps. The DAC's bits,
       its pedestal and the counter bank's buffers are one instance each with m, since device evaluations
       were nearly all of a deck's time, and the pre-roll's edges are merged.
     - the CI run time in the README, within the 30 minutes of wall time and the 180 CPU minutes that a
       machine with 2 cores allows; make logic-views (doc/records/logic_views.txt)

   * - 16
     - The comparator's block bench loaded the pair with ideal sinks fed from an ideal 5 uA bias, so it
       could not see how the DAC and its bias branch behave at the strobe.
     - Hid a missed row
     - The bench loads the pair with the trim_dac cell, biased by its own branch as in the macro. It showed
       three things. The sinks follow VBN, which the pair drains lift when the window opens, so the LSB at
       the strobe is 3.4 to 4.6 mV and not 2.5 mV (e3f9fb8), and the datasheet's quantisation term now
       carries it. The tail at the strobe was 68.7 uA at ss_cold with the real bias, and a 1 mV decision
       took 3.14 ns once the drawn DAC added 35 fF to each drain, so the tail has 100 units (94 uA and
       2.17 ns at ss_cold at e3f9fb8). The off current had been read while CS and X were still settling.
     - comparator bench, every corner, on the extracted comparator and trim_dac
   * - 17
     - Three margins were thin on the schematic and could be lost to layout: the anode's peak at ff_hot
       (3.609 V against 3.63 V), the VREF filter at ff_hot (2.06 pF against 2.0 pF) and the bias step at
       ss_cold (14.0% against 15%).
     - Threatens anode_high and two rows of our own
     - The inhibit switch, the VREF MIM and the bias branch are drawn as on the schematic, with the MIM at
       its full 39 um (the kit's generator stops at 30 um unless told), and every macro bench simulates
       the extracted blocks. In the clean-clone run at e3f9fb8 the anode peaked at 3.608 V at ff_hot, the
       VREF filter was 2.108 pF at ff_hot and the bias step 14.01% at ss_cold, all three on the extracted
       core.
     - function bench at ff_hot; comparator bench's cref_pf and trim_dac bench's bias_step_pct, every
       corner
   * - 18
     - Magic extracts every finger and every edge dummy as a device, 145 MOS in trim_dac against 17 on the
       schematic, and gives a dummy whose source and drain are both ANODE the whole net's diffusion.
     - Budget, and a false miss
     - layout/merge_parallel.py joins the parallel fingers of each extracted block into m-instances, drops
       the dummies with every terminal on VSS and gives a device with one net on both sides only its own
       diffusion. The comparator bench took 23 s instead of 108 s at ss_cold with the same figures, and
       the quench's ANODE load reads 38.4 to 39.4 fF instead of 41.3 to 42.0 fF.
     - tests/test_merge_parallel.py; the CI run's CPU time (README)
   * - 19
     - The three corners move process, supplies and temperature together, so a block could fail where
       they pull apart.
     - Unknown until run
     - Each block's bench ran once at eight crossings and the function bench at ss_hot_low
       (doc/crossings.rst). Two block budgets missed there by 2 to 3%: the quench's ANODE load at
       fs_avdd_high (40.8 fF) and level_up's delay at ss_hot_low (0.62 ns). Both were mended (row 28), and
       the crossings are rerun after each change of a block.
     - make crossings (doc/records/crossings.txt)

   * - 20
     - The model's first cut, with the settled DAC unit and the plan's 250 uS, put the trip point at code 0
       at 288.8 mV against 325.3 mV on the transistors at tt, far outside ±10 mV. At the strobe the
       switched-off units still draw current, the pedestal's current depends on the code through VBN,
       the level shifters' edges leave the anode 8 to 9.5 mV below TEST instead of 3.9 mV above it, and
       the pair's transconductance is 264 uS.
     - Blocks model_agreement
     - The model takes every term from block runs of the core with its level shifters at the corner: gm and
       tail from two ac runs, and for each code the sink currents, the anode error and the VREF kick over
       the integration time, with the run at the model's own trip point (design notes). The model meets
       the row at 1, -1 and 3 mV at tt, ss_cold and ff_hot (clean-clone run at 5fbc6da, 2 mV search
       step), and the planted pair fault fails it by -87 to -141 mV.
     - model bench at every corner; fault pair_width_doubled
   * - 21
     - The trim curve is not linear. Within 12 mV of VREF its steps are 0.9 to 7.3 mV against the 2.5 mV
       of the plan, so one step of quantisation leaves 2.2 mV of the residual budget's margin.
     - Degrades margin
     - Mended by the DAC clamp of row 27, which keeps the switched-off units' sources charged. Within 12 mV
       of VREF the steps are now 2.0 to 3.6 mV over the corners, the 1,000 offsets that the model draws
       from its 5.0 mV spread all trim to within 4.1 mV (6489350), and the transistors' 20 mismatch runs to
       within -4.5 to 6.5 mV (e5b2c8e). The datasheet gives the curve and the budget.
     - make model-records (doc/records/model_codes.txt and model_temperature.txt); trim bench
   * - 22
     - The datasheet said that an avalanche anywhere from 0 to 10 ns reads 1. At 0.5 V overvoltage a photon
       before 0.85 ns (1.0 ns at ss_cold) finds the anode still above the overvoltage, and one up to
       10.1 to 10.2 ns still reads 1. The gates bench's first avalanche, at 1.0 ns, reads 1 at ss_cold with
       no margin (0.95 ns reads 0).
     - Datasheet error, thin bench margin
     - The datasheet gives the measured window at each corner and both overvoltages. The gates bench keeps
       its avalanche at 1.0 ns, which lies inside the window at every corner.
     - make window (doc/records/window.txt); gates bench at every corner
   * - 23
     - The stock flow's reference constraints after global routing drop the clock's waveform, so the
       falling edge moves from 5 to 10 ns and the flow's own report shows -0.95 ns on CODE.
     - False miss
     - flow/post_grt.tcl reads the constraints again after global routing. The final timing run reads
       6_final.odb at both corners with the 5% derate.
     - sar_flow bench
   * - 24
     - The model's block runs sit at its own trip point, so a fault in the pair moves the model too, by
       about a third of what it moves the transistors. A fault that moves the transistors by less than
       about 15 mV could hide in the ±10 mV.
     - Weakens a check
     - None. The planted fault (one pair device at twice its width) moves the transistors by 100 to
       173 mV and the model by 27 to 43 mV (model bench on a patched copy, every corner).
     - fault pair_width_doubled
   * - 25
     - With the model bench, its fault and the flow, the sign-off grows by about 32 CPU minutes, and the
       fault's three searches of up to 17 rounds each ran after the rest, with five cores idle for nine
       minutes.
     - Budget
     - The model bench runs its three searches side by side, each in its own ngspice runs, to 2 mV, so the
       fault costs its wall time once (232 to 268 s against 560 s). Three clean-clone runs then took
       196.0, 213.5 and 229.5 CPU minutes and 35.1, 29.8 and 32.1 minutes of wall time, as the same decks
       grew slower through the day (trim 75.2 to 91.2 CPU minutes). Mended by row 29 against the budget
       of 180 CPU minutes.
     - the CI run time in the README

   * - 26
     - A 300 mV AVDD step with a 1 ns edge inside the gate moved the trimmed trip point by -22 mV at
       ss_cold (at RST falling) while the supply bench, which compared static levels only, read 0.5 mV.
       The quench segments' gates on AVDD gave -17 mV of it.
     - Misses a row with the bench passing
     - The supply bench's figure is the worst of the static steps and of an in-gate step in each direction
       that the range allows, at RST falling and ending 2 ns before the strobe. The segments' gates sit on
       QUENCH_GATE, 177 kohm from AVDD with 780 fF of MIM to TEST (125 to 188 ns).
     - supply bench at every corner; quench bench's quench_gate_filter and quench_avdd_step rows
   * - 27
     - VBN was lifted at the window's opening, so the LSB at the strobe was 3.4 to 4.6 mV against 2.0 to
       2.9 mV settled and depended on the time from INH falling to the strobe.
     - Largest residual term
     - A clamp holds DA at 0.2 to 0.4 V while the window is shut and 3.5 pF of MOS capacitance sits on VBN.
       A cascode on the sinks was tried first and left the unit current 36% high (notes). The decks run
       their first gate an off period after the load clock.
     - comparator bench's comparator_lsb_at_strobe row (6.8 to 9.7%) at every corner; model bench
   * - 28
     - The quench added 40.8 fF to ANODE at fs_avdd_high, and level_up took 0.62 ns at ss_hot_low (make
       crossings), against 40 fF and 0.6 ns.
     - Misses a block budget at a crossing
     - Segments of 7.5 um instead of 10 um (32.4 to 34.4 fF). level_up's latch is asymmetric at the old
       input load (0.56 ns), and its input load is a row.
     - make crossings (doc/records/crossings.txt); level_up_input_load row
   * - 29
     - The whole run took 194 to 229 CPU minutes, and with the model, its fault, the flow and the supply
       bench's steps a machine with 2 cores would need about 105 of CI's 120 minutes.
     - Budget
     - The gate decks integrate with a charge tolerance of 1e-13 C (40 to 48% off a search, the same trip
       levels to 0.25 mV), and the function bench co-simulates the trim logic at ss_cold and ff_hot (624 s
       of CPU at ss_cold before, 76 s after). Measured before and after on the same search.
     - the CI log and the README's run time table (156.3 CPU minutes and 22.8 minutes at e5b2c8e)
   * - 30
     - From a fresh clone make run took 658 s and printed nothing of its own until the end.
     - First use
     - make run runs benches/run.py: the trim search and two four-gate sequences side by side at tt with the
       logic co-simulated, a line as each deck ends. It took 83 s from a clean clone.
     - make run on a clean clone of 6489350 (README)
   * - 31
     - The trim search decides while the counter bank's edges land in the latch's regeneration. In the
       trim deck (counter phase 0 to 2.5 ns over the six gates) VSS moves by -46 to 98 mV against board
       ground while the latch decides, against about -30 to 25 mV in the trip rounds. Two mismatch samples
       searched at 27 C ended on code 21, where the static trip points show code 20 (sample 7, 251.1 mV
       at code 20 and 248.9 mV at code 21) and code 19 or lower (sample 14, 248.6 mV at code 20) as the
       last code above the threshold, and all 20 samples' codes were odd (trim bench, e5b2c8e; trip
       searches to 0.25 mV at 27 C on the same samples, development runs).
     - Degrades margin
     - None yet. The error of 1 to 3 mV lies inside the residual budget's 3 mV for search error and 5 mV for
       bounce, and the residual row holds at -4.5 to 6.5 mV.
     - trim bench's residual_offset at every sample

Review of the verification plan
-------------------------------

The plan to co-simulate the trim logic and its CPU budget were read again, looking for ways in which the new
verification lets a defect pass or misses its own budget. Findings V1, V2 and V4 belong to the work on
the sign-off's cost, and V3 came with the quench's layout and its planted fault.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - V1
     - Counted bench by bench at 8 s a co-simulated gate period, the 200 CPU-minute budget did not close,
       and the cells at the logic's pins add to every gate.
     - Budget
     - One co-simulated trip round was timed before the benches were converted. Its four gates took 53 s of
       CPU with buffers at the pins and gear integration, and 34 s with inverters and the trapezoidal rule
       (development runs at tt). The trip search takes four gates from 16 mV to 1 mV and tests beyond its
       window only when it lands on an end.
     - each bench's CPU time from the CI log, in the README's table of benches
   * - V2
     - A piece of work judged by its wall time on a large machine can use the whole CPU budget unseen.
     - Budget
     - After each sign-off run, make prints the CPU time of each bench from the logs of its runs
       (benches/cpu_time.py), and the README keeps the CI run's figures with its wall and CPU time.
     - the CI log; the README's run time table
   * - V3
     - The passive-quench fault was aimed at the function bench, which would rerun 14 transistor-level gates
       at every corner (about 24 CPU minutes) to catch it.
     - Budget
     - tests/faults/passive_quench_strong.patch draws the enable and the six segments at 1.5/0.45 um in
       the schematic and the layout alike, so LVS still matches, and the quench block bench's resistance
       row (at least 300 kohm) catches it at 6.4 to 7.4 kohm in the quench configuration. Its fault run
       takes 45 s.
     - signoff/quench.toml's fault passive_quench_strong
   * - V4
     - Co-simulated, a deck that holds RSTN from time 0 never resets the logic, so CODE and DONE stay
       unknown and the pins' cells can sit half on, adding to the supply current rows.
     - Blocks a row
     - Function at tt, power and powerup keep every cell as transistors. A co-simulated deck pulses RSTN from
       inactive and fails unless the logic's outputs are known, CODE and DONE sit at valid levels, DONE is
       low and any loaded code is in place before its first gate.
     - tests/test_gated.py (unknown output, half level, DONE high, wrong code); every co-simulated run

Review of the repairs
---------------------

The plan for the five repairs above (rows 26 to 30) was read by one reviewer who had no part in it, looking
for ways in which the repairs fail at limits, errors and mode changes. Each finding was fixed in the plan
before the work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - A step 2 ns before the strobe is not the worst case, because charge coupled onto the held anode stays
       there: a 20 ns quench-gate filter lets about 2 mV through at 7 ns but about 4 mV for a step at RST
       falling. The reset dummy's channel, whose gate RST_HB sits at AVDD through the hold, is a further
       path of a few mV that no filter reaches.
     - Bench could pass with the fault
     - The supply bench steps AVDD at RST falling and ending 2 ns before the strobe, in each direction the
       range allows. The filter takes 125 to 188 ns. On the quench alone the reset dummy gave 3.5 to
       3.9 mV and every other path under 1 mV, and in the macro the level shifters' outputs give about
       6 mV at ff_hot (notes). The dummy's gate now swings to a filtered supply of its own (S3).
     - supply bench at every corner; quench_avdd_step row
   * - R2
     - A filter capacitor returned to VSS would follow the VSS-to-TEST bounce (up to 100 mV before the
       strobe), about 5 mV onto the anode through the gates' 20 fF, and differently in the search and in
       use.
     - Moves the fault into the bounce rows
     - The filter MIM returns to TEST with its bottom plate there, as Cref does.
     - bounce bench at every corner (bounce_immunity, bounce_vss_excursion); residual_offset
   * - R3
     - A VBN MIM over the array fits about 6 pF where 15% needs 7 to 8 pF, its plate over DA and DB adds 20
       to 40 fF to each drain (35 fF once pushed the 1 mV decision to 3.14 ns at ss_cold), and 8 pF
       charged by about 4 uA takes 2 to 3 us to settle after power-up, which no deck shows.
     - Threatens regeneration, a wrong first trim
     - No MIM over the array. The DA clamp removes most of the lift, and 3.5 pF of MOS capacitance beside
       the array the rest. DA's load grew by 3.5 fF, the 1 mV decision takes 1.95 ns at ss_cold, and the
       bias settles in 0.64 to 0.95 us after AVDD reaches its level, which the datasheet states as a wait
       of 1.5 us before CAL.
     - comparator bench (regen_1mv at ss_cold, lsb at the strobe); trim_dac bench's trim_dac_bias_settle
       row; delay bench at ss_cold
   * - R4
     - The CPU budget did not close: about 205 CPU minutes on a slow day against 180.
     - Budget
     - 180 CPU minutes with the model in, from the cost of a gate period measured before and after each cut
       (row 29), 156.3 CPU minutes at e5b2c8e. Sharing a trim between runs was not taken: runs share no
       results.
     - the CI log; README run time table
   * - R5
     - level_up's power-up state rests on Cpor's current, 125 nA for a 1 us AVDD ramp and about 12 pA for
       10 ms, against its clearing devices' leakage at 85 C. A resize for the crossing's 0.6 ns could bring
       back finding 9 (the SPAD armed, or 0.4 mA into TEST).
     - Wrong state at power-up
     - The level_up bench ramps AVDD over 1 us, 1 ms and 10 ms with DVDD absent at every corner and reads
       the state at the ramp's end and a ramp time later. Mleak held por up whatever the ramp (ramps up to
       10 s held in development runs with one pull-up skewed); Mbias, a current of tens of nA from VBP, now
       does (S1).
     - level_up bench's powerup rows at every corner and crossing; powerup bench


Review after the sign-off
-------------------------

The signed-off specification was reviewed again: the circuits, the model, the logic's benches and the
documents were read, and cases of the review's own were run on the extracted core (S1 to S7). The plan that
answers them and goes on to the hard macro was then read by one reviewer who had no part in it (T1 to T5).
T2 to T4 belong to the hard macro, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - S1
     - DVDD falling to 0 in 5 ns, 4 ns into a gate with INH low: level_up's por was cleared by node a as
       soon as Mpor began to pull b down, and stalled at 0.80 to 0.85 V. 20 us later INH_H was low, the
       anode sat at TEST and AVDD drew 21.4, 16.7 and 27.2 uA at tt, ss_cold and ff_hot (run on the
       extracted core). The powerup bench removed DVDD only while INH held the macro inhibited.
     - Wrong state and two DVDD-absent rows, in a case no bench ran
     - por is cleared by DVDD alone, and Mbias, a thirtieth of a VBP unit, lifts it with 38 to 53 nA
       whenever DVDD is absent. The macro is inhibited 1.2 to 2.1 us after DVDD falls inside a gate or while RST
       is high, and 10 us later AVDD draws 8.7 to 14.1 uA (powerup bench, every corner, clean-clone run at 12bb5d4).
     - powerup bench at every corner (powerup_dvdd_lost_inhibit and the DVDD-absent rows, read 10 us after
       DVDD is lost); level_up bench's level_up_dvdd_lost row
   * - S2
     - MCLAMP's drain was on AVDD, so the clamp fed code x 0.625 uA through the off period: power rose from
       65.5 to 99.9 uW at the reset code and would reach about 132 uW at code 11111, which the power bench
       never loaded.
     - Power and margin
     - MCLAMP's drain is on DVDD, about 0.7 V above DA, and with DVDD absent CODE is 00000. The power bench
       loads code 11111: 95.4 uW at tt, 71.4 uW from AVDD and 24.1 uW from DVDD (clean-clone run at 12bb5d4).
     - power bench at code 11111 (power row); comparator bench's comparator_lsb_at_strobe
   * - S3
     - RST_HB, the reset dummy's gate, followed AVDD through the hold: 3.5 to 3.9 mV of the 11 mV that an
       in-gate AVDD step moved the trip point at ff_hot.
     - Margin on the supply row
     - An hv inverter in the quench drives the dummy from RST_H, on DUMMY_SUPPLY, its own rppd and 780 fF
       of MIM to TEST (117 to 170 ns). The quench's held-anode step fell from 5.3 to 5.7 mV to 1.9 to
       2.2 mV, and the supply row at ff_hot from 11 to 9 mV, and 5 to 9 mV over the corners (clean-clone run at 12bb5d4, against 9 to 11 mV at e5b2c8e).
     - supply bench at every corner; quench bench's quench_avdd_step row
   * - S4
     - The logic bench never checked the code after DONE with CAL low. Clearing the code when CAL falls,
       dropping DONE, or letting the code move on a decision each passed it with 0 failures.
     - A trim could be lost in use unseen
     - Four gates with CAL and LOAD low and DECISION alternating after every search, CODE and DONE checked
       after each, also after an aborted search. The three edits give 1,556, 1,584 and 1,438 failures.
     - sar_bench (logic_bench row); fault code_cleared_on_cal_low; tests/test_sar_logic.py
   * - S5
     - The reset test never released RSTN, so a step register left out of the reset gave 0 unknown outputs
       in the RTL and in the gate netlist.
     - A reset fault passed
     - RSTN is released with known inputs and CAL high, then eight CLK cycles with a sample after each
       falling edge. The gate netlist with the step register unreset gives 6 unknown outputs.
     - sar_reset (logic_reset row); fault step_without_reset
   * - S6
     - The model's block runs decided: each code's run was moved by secant steps until the model's trip
       point equalled the run's TEST level, so a model error showed at two thirds. Held out at codes 7 and
       23 (tt), the fixed point agreed with the macro to 0.125 mV, one pass at the design point to 4.1 and
       4.4 mV.
     - The agreement row was partly circular
     - The strobe runs short the latch outputs, so that the latch cannot decide while its outputs rise in
       common mode, and run once at the design point. The macro's trip points are searched to 0.5 mV, and
       to 5% of the distance beyond 10 mV, where a far trip is bracketed first (about 10 gates instead of
       17). The model agrees within -2.75 to -2.25 mV over the corners, and the pair fault now fails it by -130 to -196 mV (clean-clone run at 12bb5d4).
     - model bench at every corner (model_agreement); fault pair_width_doubled; tests/test_gated.py and
       tests/test_model.py
   * - S7
     - Figures without a run (the residual budget's terms, three plots), stale review rows, three tail
       currents and three CPU budgets, the model's 2 mV resolution unstated, and no electrical data on the
       pins (OUT at 200 fF took 1.53 ns at ss_cold against 1.11 ns at 20 fF, held out).
     - Documents
     - Every figure names its run, rows 1, 5, 15, 19, 25 and V1 mended, one tail current (125 uA at tt)
       and one budget of 180 CPU minutes. The datasheet gives each input's capacitance and switching level,
       OUT's delay against its load, the tester inputs' setup and hold, RSTN at power-up, the board and the
       trim search gate by gate.
     - make pins (doc/records/pins.txt); the datasheet
   * - T1
     - Only INH passed a DVDD inverter before level_up, and Mdown_a outran Mup_a tenfold. With DVDD absent
       and the tester pulsing RST, INH and CLK, the first RST pulse latched RST_H high for good with INH_H
       high: 374, 275 and 479 uA flowed from AVDD into TEST at tt, ss_cold and ff_hot (run on the extracted
       core).
     - Wrong state and 0.3 to 0.5 mA without DVDD
     - A second DVDD inverter drives Mdown_a in every shifter, so no pin can set a shifter without DVDD.
       With the pins pulsed and DVDD absent, RST_H and CLK_H stay under 7.0 mV (clean-clone run at 12bb5d4). The latch was rebalanced
       for the extra stage and sized for the inhibit's release: 0.558 ns at ss_hot_low, extracted.
     - powerup bench's powerup_pins_without_dvdd at every corner; level_up bench's
       level_up_pin_without_dvdd; level_up_delay in signoff/level_up.toml and make crossings
   * - T2
     - The platform's power ring needs a 100 um core, so a 60 x 60 um die cannot hold the stock grid.
     - Blocks the hard macro's build
     - Not built yet. The trim logic is still routed only inside its sign-off bench, in a 141 x 147 um die.
     - none yet
   * - T3
     - LVS of an assembly cannot match while isalt_top holds the Yosys netlist and ideal wire capacitors.
     - Would fail the hard macro's sign-off
     - Not built yet. The estimated loads stay in isalt_top until the assembly gives the wires' loads.
     - none yet
   * - T4
     - One 81.6 x 81.6 um decoupling MIM breaks MIM.g, at most 5,625 um2 a device.
     - DRC of the hard macro
     - Not built yet. The decoupling has no layout.
     - none yet
   * - T5
     - The CPU budget of the plan did not close: about 188 CPU minutes at this machine's speed.
     - Blocks CI on a 2-core machine
     - Power at code 11111 only, the pair fault's far trips bracketed in few gates. A gate period of the
       trim deck cost 2.29 s of CPU before the repairs and 2.31 s after (delay bench at tt, six gates,
       5,473 and 5,926 time points, each run alone on the same day). The clean-clone run at 12bb5d4 took
       75.5 CPU minutes on a fast day, which would be about 180 at the speed of the run at e5b2c8e.
     - the CI log; the README's run time table
