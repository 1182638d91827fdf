Design notes
============

Each note is a failure met while building the design, with its cause and the fix that is in the
design now. Figures marked "development run" came from decks that were run once at tt while a block was
sized and are not kept in the project; the others name the project bench that shows them.

Circuits
--------

Passive quench gated from INH_HB
   A first quench was one long hv nMOS from ANODE to TEST with its gate on INH_HB. Its channel only forms
   when INH_HB rises, and with an RC of about 100 ns it was still forming when RST fell, so the rest of
   its channel charge came from the anode and lifted it by 84 mV at the strobe (development run, tt).
   The quench is now six 0.3 um wide segments whose gates sit at AVDD, so their channel stays formed, and
   a short enable nMOS at the anode end, gated by INH_HB, turns the line off while inhibited.

Pair bulk on the common source
   With the pair's n-well on its common source, the source sat only about 0.1 V above the pair drains
   during tracking and the pair went into triode: gm fell to 156 uS against 282 uS with the bulk on AVDD
   (development run, tt). The pair bulk is on AVDD, and the body effect keeps the pair in saturation at
   the 0 to 0.5 V input level.

Tail window switch at the source
   A window switch between AVDD and the tail source kicked VBP, which sits on about 13 kohm against 1 pF
   of tail gate, and the tail carried 33 uA at the strobe instead of 100 uA (development run, tt). The
   switch now sits at the tail's drain, and a small MIM driven by the inverted INH_H cancels what is left
   of the kick on VBP.

nMOS diode on the bias resistor
   With the rppd resistor feeding an nMOS diode, the hv nMOS mirror to the pMOS reference had its drain at
   2.35 V against the diode's 0.72 V, and the tail came out at 110.9 uA (development run, tt). The resistor
   now feeds the four-unit pMOS reference directly, and the nMOS side is made through one mirror.

Half-unit sink from a narrow device
   A half unit made by halving W gave 0.64 of a unit (development run, tt), because narrow hv devices carry
   more current per width. The half unit of the pedestal doubles L instead.

Level shifter state without DVDD
   A leaker that forces OUT_H low cannot tell "DVDD absent" from a normal input high without static
   current. Without a bias the latch powered up in the wrong state from two of three starts and 229 uA
   flowed (development run, tt). level_up now has a MIM from AVDD that lifts a node (por) while AVDD ramps,
   which pulls the latch into the inhibited state, and DVDD discharges it again once powered (level_up
   bench, every corner). How por is held up without DVDD after the ramp is the note "DVDD lost while the
   SPAD is armed".

DVDD lost while the SPAD is armed
   por was first cleared by DVDD and also by node a, so that the latch released it once it had reached the
   inhibited state. When DVDD fell while a shifter held IN high, Mpor began to pull b down, a rose a little,
   and the clearing device on a discharged por again: por stalled at 0.80 to 0.85 V for seconds. In the
   macro, DVDD falling in 5 ns while INH was low left INH_H low and the anode at TEST, and 10 us later AVDD
   drew 135 uA at tt through the comparator's open tail (powerup bench on a copy of 95b72ea, tt). No bench
   had shown it, because the powerup bench removed DVDD only while INH held the macro inhibited.

   por is now cleared by DVDD alone, and Mbias, an hv pMOS of 0.3/10 um whose gate is on VBP, lifts it
   whenever DVDD is absent. No DVDD-level gate can turn an AVDD pMOS off, so that pull-up also flows while
   DVDD holds por low. It must be a defined current of some tens of nA at every corner: a long pMOS with
   its gate at VSS gives about 600 nA even at 0.3/50 um, and an off pMOS leaks about 1 pA. A thirtieth of
   a VBP unit gives 38 to 53 nA a shifter (level_up bench, every corner), within the 100 nA of the idle
   rows. After DVDD falls, por rises at about 1 V/us, Mpor fights Mup_b until the latch flips, and the
   shifter is inhibited 1.1 to 2.1 us later (level_up bench, every corner, either latch state). In the
   macro the anode is above 2 V 1.2 to 2.1 us after DVDD has fallen inside a gate or while RST is high,
   and 10 us later AVDD draws 8.7 to 14.1 uA (powerup bench, every corner, clean-clone run at 12bb5d4). While por climbs, the two
   shifters that were set draw up to about 0.65 mA from AVDD for about a microsecond before they flip.

A pin that sets a shifter without DVDD
   Only INH passed a DVDD inverter before its shifter, so RST and CLK drove Mdown_a's gate straight from
   the pins. With DVDD absent a tester's 1.2 V RST pulse set RST_H high while INH_H stayed high, and
   nothing cleared it. On the powerup bench's new case, with RST, INH and CLK pulsed as in gates and DVDD
   at 0, RST_H rose to 3.31 V and CLK_H to 3.32 V (powerup bench on a copy of 95b72ea, tt). Each shifter
   now drives Mdown_a from a second DVDD inverter, so that both pull-downs hang on DVDD inverters and no
   level on IN can turn either on without DVDD. RST_H and CLK_H now stay under 7.0 mV, and TEST carries
   under 0.12 nA (powerup bench, every corner, clean-clone run at 12bb5d4).

level_up slower with its second inverter
   With the old latch, the second inverter put the rising edge at 0.65 ns at ss_hot_low. Larger inverters
   alone stopped near 0.60 ns, because b rising through Mup_b set the pace. The latch and the output
   inverters were rebalanced (Mup_a 2.6 um, Mup_b 2.4 um, both pull-downs 32 um in 16 fingers), which gave
   0.555 ns on the schematic at ss_hot_low. The first layout, with the pull-downs in two rows, put about
   9 fF of wiring on a and b and gave 0.587 ns extracted. The pull-downs now stand side by side, each latch
   side above its own, with the cross-coupled pMOS next to each other: 0.564 ns extracted at ss_hot_low
   (level_up bench at the crossings, make crossings at 0a6f0cb). Without Cpor, a latch preset high lifted
   OUT_H to 1.64 V halfway up the 1 us ramp, so Cpor stays at 25 um2 and Mpor is 2 um wide to outrun the
   larger Mup_b (development runs).

   That cut met every level_up row, but the macro lost its first avalanche at ss_cold. The rising edge of
   OUT_H, which releases the inhibit through INH_HB and closes the reset through RST_H, came 38 ps later
   (0.440 against 0.478 ns at ss_cold, level_up bench), the earliest photon that read 1 at 0.5 V moved from
   1.0 to 1.05 ns at ss_cold (make window at 0a6f0cb), and the gates bench's avalanche at 1.0 ns read 0
   there: 19 of 20 (gates bench, ss_cold). From INH falling at the pin, the inhibit's release took 102 ps
   in the INH inverter, 72 and 41 ps in the two DVDD inverters, 112 ps for a to fall and 241 ps in the
   output inverter (development run, ss_cold, 15 fF on INH_HB). Minput_n is now 12 um, Mdrive_p 24 um,
   Mout_h_p 3.6 um and Mout_h_n 3.5 um, which takes 57 ps off the inhibit's release and 100 ps off RST_H's
   rise at ss_cold and leaves the slowest edge at 0.558 ns at ss_hot_low (level_up bench at the crossings,
   extracted), with IN's load at 47 to 51 fF.

Forward-biased SPAD before the cathode bias
   The powerup bench first held the cathode at 0 V until its bias ramped. The inhibit then pulled the anode
   towards AVDD through the forward-biased junction, AVDD drew 366 uA and the anode stopped at 0.87 V
   (powerup bench, tt, first version). Nothing in the macro can stop this, because inhibiting the anode
   is what keeps the SPAD safe, so the datasheet sets the cathode's level before its bias. With the cathode
   at AVDD less 0.4 V the junction still passed 8 uA at ff_hot (powerup bench, second version). The datasheet
   now requires no less than AVDD less 0.2 V, which the powerup bench follows while it prints the junction's
   forward current.

AVDD steps inside a gate
   A 300 mV AVDD step with a 1 ns edge at the board supply moved the trimmed trip point by -22 mV at
   ss_cold when it came at RST falling and by -21 mV when it ended 2 ns before the strobe (supply bench,
   ss_cold, before the repair), while the static steps moved it by 0.5 mV. Charge coupled onto the held
   anode stays there until the strobe. We found where it enters by giving the AVDD pins of some blocks a
   quiet copy of the supply behind their own bond wire (development runs, ss_cold, step at RST falling):
   with only the quench on the stepping supply the trip moved by -17 mV, with only the level shifters by
   -1 mV, and with only the comparator or the DAC by 0 to -1 mV. The comparator and the DAC must be split
   together, because VBP is referred to AVDD.

   The quench's six segments had their gates on AVDD, and a gate step changes the charge in their channel,
   half of which comes from the anode. The gates now sit on QUENCH_GATE, fed from AVDD through 177 kohm of
   rppd, with 780 fF of MIM to TEST. That filter takes 125 to 188 ns to reach 63% of a step over the
   corners and crossings (quench bench), so a step at RST falling is still almost wholly outside it at the
   strobe. The MIM returns to TEST, as Cref does, because VSS moves against TEST by up to 170 mV while
   the counter bank runs and a return to VSS would bring that onto the anode through the gates. On the
   quench alone the held anode moved 25.9 mV for the step at RST falling and now moves 5.3 to 5.7 mV,
   most of it through paths that cannot be filtered: the reset dummy, whose gate RST_HB sits at AVDD
   through the hold (3.5 to 3.9 mV), the inhibit pMOS drain junction and the ANODE wiring to AVDD
   (0.6 to 0.7 mV), the overlap of the inhibit pMOS and of the enable (0.3 to 0.7 mV), and the filtered
   gates (0.1 to 0.8 mV) (quench bench with each path driven alone, ss_cold and ff_hot). In the macro
   the trip now moves by -4 and -9 mV at ss_cold, by +7 and +10 mV (down) and -6 and -9 mV (up) at tt,
   and by +9 and +11 mV at ff_hot, at RST falling and before the strobe (supply bench, clean-clone run at
   e5b2c8e). What is left enters mostly after RST falls: at ff_hot with the step ending 2 ns before the
   strobe, the comparator with the DAC moved it by +6 mV, the level shifters, whose outputs RST_HB, INH_HB
   and CLK_HB sit at AVDD through the hold, by +6 mV and the quench by +2 mV (development runs as above,
   before the DAC's clamp).

Reset dummy on AVDD
   RST_HB, the gate of the reset dummy, came from level_up's output inverter on AVDD and sat at AVDD
   through the hold, so an AVDD step inside the gate reached the held anode through the dummy's channel:
   3.5 to 3.9 mV of the 5.3 to 5.7 mV that the quench bench's step moved the anode. The dummy's charge
   balance needs its gate level to match RST_H's at RST falling, not to follow AVDD within the gate. A
   small hv inverter inside the quench now drives the dummy from RST_H, on DUMMY_SUPPLY, a copy of the
   quench-gate filter (rppd from AVDD and 780 fF of MIM to TEST, 117 to 170 ns). It has a filter of its own
   because the dummy's gate takes about 26 fC at every RST fall, which would dip QUENCH_GATE; on its own
   supply that dip is 29 to 49 mV and moves the dummy's gate by 1.0 to 2.5 mV over the rest of the gate
   (quench bench, every corner). The quench's held-anode step fell from 5.3 to 5.7 mV to 1.9 to 2.2 mV
   (quench bench, every corner), and the supply row at ff_hot from 11 to 9 mV (supply bench, ff_hot). The
   quench grew from 828 to 1,577 um2.

   The dummy now turns on about 0.1 ns after RST_H falls, when the reset switch is already open, so it takes
   all of its channel charge from the anode. The quench bench's injection rose from 3.9 to 8.0 to 10.2 mV.
   In the macro, where the level shifters' edges already left the dummy taking its whole charge from the
   anode, the anode sits 4.7 to 5.0 mV above TEST at the strobe instead of 6 mV below it (model bench, tt),
   so the trim range is better centred and the nominal part trims to code 15 instead of 19 to 21.

Quench load at the fast-slow crossing
   The quench added 40.8 fF to ANODE at fs_avdd_high (make crossings), against 40 fF. About 30 fF of it
   was the segments' channel, which the fast nMOS charge further within the 10 ns of the measurement, and
   at a fixed width and gate voltage that charge scales with the segment length. The segments are 7.5 um
   long now instead of 10 um, which gives 32.4 to 34.4 fF and 364 to 712 kohm over the corners and
   crossings (quench bench). Reset settling at ss_hot_low rose by 8 ps to 1.99 ns.

DAC bias at the strobe
   VBN, the common gate line of the sinks, was lifted when the window opened and relaxed over tens of ns,
   so at the strobe a unit carried 1.6 to 1.7 times its settled current. The LSB read at the strobe was
   3.4 to 4.6 mV against 2.0 to 2.9 mV settled (comparator bench on the real DAC, every corner), and it
   depended on the time from INH falling to the strobe. A cascode on the sinks was tried first and did
   not hold it. With the window shut the pair is off, the sinks pull DA down to VSS and sit in triode, and
   when the window opens they go into saturation and give up part of their channel charge to VBN. That
   charge, not the drain overlap that a cascode removes, was most of the lift: with an ideal cascode bias
   the unit current at the strobe was still 36% high instead of 44% (development run, ss_cold), and with
   the cascode's bias taken from the diode branch through a resistor it was 93 to 100% high, because the
   cascodes' own gate charge reached VBN.

   The DAC now clamps DA while the window is shut. MCLAMP, an hv nMOS from AVDD whose gate VCL sits about
   one threshold above the clamp level on a one-unit branch from VBP, holds DA at 0.21 to 0.41 V, so the
   switched-on units stay saturated and the switched-off units' sources stay charged, and it is off while
   DA tracks. 3.5 pF of thin-oxide nMOS on VBN takes what is left, the overlap and the wiring from DA and
   DB. DB has no clamp, because it would draw the pedestal's current from AVDD while DVDD is absent and
   take the AVDD current of that state to about 26 uA, against 20 uA. The LSB at the strobe is now within
   6.8 to 9.7% of the settled one (comparator bench, every corner, and 6.5 to 7.7% at the crossings), and
   the current step between codes at the strobe is 0.67 to 0.71 uA at tt instead of 0.3 to 3.4 uA, so
   the trim curve is close to linear. The capacitor slows the bias's settling after power-up from 0.17 to
   0.92 us at ss_cold (trim_dac bench).

DA clamp on AVDD
   MCLAMP's drain was first on AVDD, so the clamp fed the code's sinks, code x 0.625 uA, through 500 of
   every 510 ns. Power at tt rose from 65.5 to 99.9 uW at the reset code 10000 (clean-clone run at
   e5b2c8e), about 132 uW by hand at code 11111, and the power bench loaded only the reset code. The
   follower needs about 0.7 V above DA, which sits at 0.2 to 0.4 V, so its drain is now on DVDD. With
   DVDD absent CODE is 00000 and there is nothing to feed. The power bench now loads 11111, the most that
   a trim can leave, and reads 95.4 uW at tt, 71.4 uW from AVDD and 24.1 uW from DVDD (power bench, tt,
   clean-clone run at 12bb5d4). The LSB at the strobe stays within 10.1% of the settled one at ss_cold
   (comparator bench, ss_cold).

level_up at slow, hot, low supply
   OUT_H fell 0.62 ns after IN at ss_hot_low (make crossings), against 0.6 ns. On that edge Mdown_b first
   pulls b down against Mup_b, and only then does Mup_a lift a, which took 0.27 ns of the 0.62. Wider
   pull-ups lengthened the fight, and wider pull-downs added drain capacitance on a. A symmetric resize
   reached 0.53 ns but put 98 fF on IN instead of 61 fF, and the INH path through its sg13g2_inv_1 grew
   from 1.04 to 1.35 ns (development runs with the real inverter). The latch is now asymmetric at the old
   input load: Mdown_b is 24 um on in_b, Mup_a 1.8 um against Mup_b's 1.5 um, the input inverter is
   skewed (8 and 1.6 um), and the output inverter on OUT_H is smaller. The slowest edge is 0.56 ns at
   ss_hot_low with 57.8 fF on IN (level_up bench, every corner and crossing), and the bench prints that
   load.

Power-up state on slow AVDD ramps
   Cpor gives about 125 nA while AVDD ramps over 1 us but only 12 pA over 10 ms, and at 85 C the clearing
   devices then hold por near 0.2 V, or a few mV on a 1 s ramp. The state still came up right, but only
   through the leakage balance of the two latch sides: with Mup_b drawn at 2.6 um as a stand-in for
   mismatch, it came up wrong at 85 C on ramps of 100 ms to 1 s (development runs). Mleak, an hv pMOS from
   AVDD to por that is always off, leaks 5 to 130 times more into por than both clearing devices, so por
   sits at 0.13 to 0.2 V at any ramp rate and the same runs held up to ramps of 10 s at every corner and
   crossing. The level_up bench ramps AVDD over 1 us, 1 ms and 10 ms with DVDD absent, from a neutral latch
   and from latches preset either way, and reads each at the ramp's end and a ramp time later. Mleak has
   since given way to Mbias (note "DVDD lost while the SPAD is armed"), which lifts por with tens of nA.

Inhibit released later after the level_up resize
   After level_up was resized for its slow edge, the release of the inhibit through the INH inverter
   came 0.07 ns later at ss_hot_low, and at ss_cold the earliest photon that read 1 at 0.5 V moved from
   1.0 to 1.05 ns (make window), past the gates bench's first avalanche at 1.0 ns. The inverter that
   drives level_up's 58 fF input from INH is now sg13g2_inv_4 instead of inv_1, and the earliest photon
   at ss_cold is back at 1.0 ns (window bench, ss_cold), where it was before the repairs.

Benches and flow
----------------

SPAD state resistor in .noise
   The first noise estimate read 4.5 mV rms. The 1 kohm resistor that smooths the avalanche state of the
   SPAD model made thermal noise, and the avalanche source's slope of 1.7 mA/V turned it into 6.9 pA/rtHz
   on the anode, which no SPAD makes. The resistor is now noiseless, and the estimate is 0.49 mV rms
   (noise bench, tt).

Junction diode and a 5 ns step
   With the SPAD junction drawn as a diode with its capacitance, the trim search stopped with "timestep too
   small" on that diode once the maximum step was raised from 1 ns to 5 ns (function bench, tt). The
   junction capacitance is now a capacitor at the run's cathode bias. A diode with no capacitance, kept for
   the forward path, stopped the gates bench at ff_hot and the trim bench at -20 C in the same way, even
   with 1e-30 A of saturation current (sign-off runs that were stopped), so only the powerup bench, where
   the junction can be forward biased, draws the diode in. That bench keeps its 5 ns maximum step. With
   20 ns it took 45 s instead of 127 s at tt with the same figures, but stopped at ss_cold 2.21 us into
   the run, while DVDD rose, naming the forward diode (clean-clone sign-off run at eb5906a), and so it did
   with 10 ns (development run). The bench has since grown to 57 us (next note) and runs with a 10 ns
   maximum step and the trapezoidal rule at a reltol of 1e-4.

Power-up bench with DVDD lost inside a gate
   The powerup bench now also loses DVDD inside a gate and while RST is high, and drives the pins as in
   gates without DVDD, each followed by 10 us with AVDD up. With a 20 ns maximum step it stopped on a too
   small time step while DVDD rose at 11.15 us, at tt (development run on a copy of 95b72ea). At 10 ns it
   ran there, but stopped where por lifts both shifters' latches at once without DVDD, at 27.96 us at tt and
   27.72 us at ff_hot, with gear at a reltol of 1e-3 or 1e-4 and with an rshunt of 1e12 ohm at ff_hot.
   Without the forward diode it stopped at the same point naming the AVDD bond wire's inner node, so the
   diode was only where ngspice noticed. The trapezoidal rule at a reltol of 1e-4 runs through at every
   corner, in about 200 s of CPU a corner (development runs).
   At the default reltol of 1e-3 the trapezoidal rule also ran through, in about half the time, but read
   the anode's peak at 3.87 V at ff_hot and 3.15 V at ss_cold, where 1e-4 reads 3.61 and 3.01 V as the
   function bench does (development runs), so the bench keeps 1e-4.
   The first timeline of the longer bench let the cathode's bias fall while AVDD was still up, and the
   junction passed 146 uA forward (development run, tt). The cathode now holds AVDD less 0.2 V until AVDD
   starts to fall, as in the rest of the bench.

Time steps that ngspice gave up on
   Long runs stopped now and then with "timestep too small" about 11 ns into a gate, just after the latch
   decides, nearly always naming the inner node of the AVDD bond wire. The gates bench at tt stopped this
   way 11.1 ns into its 27th gate. The accepted steps just before were 32 to 46 ps long and AVDD moved by
   less than 0.1 mV, yet ngspice then rejected every step down to 5e-20 s (1e-11 of the 5 ns maximum step)
   and spent several hundred Newton iterations on that one time point. Note that this node is the first
   unknown of the matrix that no source holds, and ngspice names the first unknown that fails its test, so
   the message points at the AVDD current rather than at the wire.

   The die's AVDD had only about 70 fF of its own, because the kit's MOS models carry no n-well
   capacitance, and the 1 nH wire made it a tank with impedance peaks of 98 ohm at 10.8 GHz and 177 ohm at
   17.7 GHz (development run, AC with the latch set, tt). The CLK level shifter and the latch draw up to
   1 mA from AVDD within about 100 ps on every strobe, and AVDD rang by 32 to 39 mV peak to peak at
   about 10 GHz in every gate of the failing run. AVDD now has a 10 pF MIM to VSS in series with a 10 ohm
   rsil resistor. The resistor damps the tank that the capacitor forms with the wires (an undamped 5 pF
   capacitor gave a new 56 ohm peak at 1.5 GHz). Seen from the die, the 10.8 GHz peak is gone, the
   impedance at 10 GHz falls from 95 ohm to 28 ohm, and the upper peak falls to 109 ohm at 16.7 GHz.

   The failing deck, cut 35 ns into the failing gate and rerun by hand with the runner's options, now runs
   through (1258 s of CPU to its end, against 1212 s to its stop before), and so it does with ngspice's
   default gmin (1102 s). AVDD now follows VSS more closely, and AVDD less VSS, which the core sees, moves
   by 17 to 131 mV peak to peak during the decision instead of 44 to 211 mV, depending on the phase of the
   counter bank. The 26 bits before are the same, and the VSS-to-TEST bounce falls from 143 mV to 100 mV.
   The function bench at tt gives the same code (17) and bits, with anode_max at 3.3074 V (3.3069 V before)
   and anode_min at -24.5 mV (-24.8 mV before). Since a larger gmin, an undamped 5 pF capacitor and a wire
   without inductance each let failing decks run through as well, one deck does not prove that no stop is
   left, so the runner keeps its gmin and its retries until whole sign-off runs show no retry.
   The decks have since moved to trapezoidal integration. In the clean-clone sign-off run at 9f6eb5e, one
   trip round of the trim bench (-20 C, sample 9) still stopped, 2.1 ns after its strobe, and ran through
   when run again with gear. Its cause is not found yet. In the clean-clone run at 52ac7b6 no deck of the
   command benches stopped.

Operating points at 85 C
   The first clean-clone run after the level shifters were drawn and repaired failed the residual row: 4
   of the trim bench's 40 runs, all at 85 C, ended when a trip round's operating point failed with every
   integration method of the retries ("timestep too small" at the initial time point, every node NaN), and
   8 more runs needed a retry (clean-clone run at 166d299). ngspice's dynamic and true gmin stepping failed
   on those decks and source stepping failed too. Which block was drawn or from its schematic, or skipping
   the first Newton attempt, moved the failure from sample to sample, so no single element was at fault. With
   ten times the Newton iterations for the operating point (itl1 and itl2 of 1000) all eight failing decks
   reached it, and all 20 samples at 85 C ran without a retry (trim bench at tt and 85 C, development run).
   The gate decks now carry these limits, which leave alone every deck whose first Newton attempt converges.

Gate waveforms drawn at the wrong time
   doc/function_tt.png was drawn with the first gate at 40 ns after the decks had moved it to 30 ns, so
   its "RST rising" was the strobe, and it still said schematic. doc/plot_function.py now takes the
   decks' timing from benches/gated.py, and the plot was drawn again from the function bench of the
   clean-clone run at 5fbc6da.

Machine's default kit in make
   The shell on this machine sets PDK to another kit. xschem then wrote every device as "IS MISSING" and
   exited with an error, while the broken netlist stayed behind as up to date. The Makefile overrides PDK,
   deletes a failed target and refuses a netlist with a missing device.

Negative-edge flops from Yosys
   The kit has only rising-edge flops, and dfflibmap gave each of them its own clock inverter. An opt_merge
   after dfflibmap leaves one inverter for the clock.

Simulation time
   A gate period of the whole macro cost about 35 s of CPU at tt, and the first cut's sign-off about 600
   CPU minutes. Each period holds about ten input edges and as many counter edges, and each rings on the
   1 nH bond wires, so a gate takes about 1,100 time points. The logic was first rewritten with a three-bit
   step counter (572 transistors instead of 644), the measurement decks load their code with LOAD held high,
   quiet stretches run at a 5 ns maximum step, and the two trip searches of the trim bench share their
   transients. That was not enough.

   The 572 transistors of the trim logic were three quarters of the device evaluations. The trim deck of
   the trim bench (six gates at tt) took 299 s of CPU with the logic as transistors and 91 s with the
   logic co-simulated in Icarus, at the same 7,200 time points (development runs, gear integration). Every
   bench but function, power and powerup now co-simulates the synthesised netlist behind one kit inverter
   on each pin that it reads and each output, as in the netlist itself. Buffers there cost twice the PSP
   instances for no gain in realism.

   Half of the time points come from the ring of the counter bank's edges on the DVDD and VSS bond wires,
   which the bounce rows need. A four-gate trip round had 4,911 accepted time points, 2,675 without the
   inductance of those two wires and 4,006 without the counter clock (development runs). We keep both.
   Trapezoidal integration follows that ring with fewer iterations than gear (18,051 against 21,475 on the
   same round, with the same bits), so the decks use it. The trim bench at tt and 85 C then took 139 s of
   CPU against 170 s with gear, with the same code and figures (development runs), about 8 s a gate period.
   The trip search also bisects from the expected level and tests an end of its window only when it lands
   there, four gates a search instead of six.

   That sign-off still took 202 CPU minutes. Nearly all of a co-simulated deck's time went into loading
   the 194 PSP instances at every Newton iteration (20.6 of 24.3 s on a two-gate trip round), and 47 of
   them were DAC and pedestal units that always switch in groups, with 12 more in four equal counter
   buffers. Each bit of the DAC, the pedestal and the bias reference are now one instance with m, which
   the kit's mismatch model treats as that many units (the spread of delvto and factuo falls with the
   square root of m), and the counter bank is one buffer with m=4 on one 3.2 pF load. The same round then
   took 19.7 s instead of 26.0 s with the same bits and VSS within 0.2 mV. A 20 ns maximum step in the
   off period took another 11%. The load clock now rises with the reset pulse, the search's LOAD falls
   with the first RST edge, and a trip round whose first gate takes 10000 needs no load clock at all, since
   every separate edge costs about a hundred time points. The trim bench at tt and 85 C took 107 s of
   CPU instead of 159 s (development runs). The power deck and the level_up block bench had maximum steps
   of 1 ns and 5 ps. With 20 ns and 20 ps they gave the same figures within 0.2% at tt (62.01 against
   61.99 uW, 0.3811 against 0.3816 ns) and took 158 and 24 s instead of 215 and 42 s (development runs).

A flat pulse still sets breakpoints
   The first level_up deck with the slow AVDD ramps was stopped after 10 minutes at ss_hot_low, still
   inside the 1 ms ramp. Its input pulse only had its amplitude set to zero, and ngspice still puts a
   breakpoint at every corner of the 40 ns period. The pulse's corners now lie beyond the run.

First gate 26 ns after a code change
   With VBN held by 3.5 pF and DA clamped while the window is shut, the DAC takes hundreds of ns to settle
   after its code changes. The decks loaded their code on a clock at 4 ns and ran their first gate at
   30 ns, so the first gate of every round, and every gate of a single search, decided on a DAC still
   settling from the reset code, and the model bench read the transistors' trip point 5 mV off the model
   at code 31 (model bench, tt). A search at code 31 read 227.38 mV with the first gate at 30 ns and
   222.13 mV at 500 ns, and at code 0 298.12 against 300.62 mV (development runs, tt, 0.25 mV
   resolution), where the model gives 222.15 and 300.55 mV. In use a code is loaded on a gate's falling
   CLK edge, 495 ns before the next gate, so the decks now start their first gate at 500 ns, an off
   period after the load clock, for about 5% more CPU time a search.

Room for a machine with 2 cores
   With the model bench, its planted fault, the flow and the supply bench's steps inside the gate, the
   sign-off would have taken about 205 CPU minutes on a slow day, against 180. A one-gate trip round at
   tt took 12.3 s of CPU, of which 9.5 s went into loading the devices at 5,623 Newton iterations over
   1,899 time points, 511 of them rejected (development run). The points fall after each edge of the gate
   and the counter bank, where the bond wires ring, and ngspice held its step down there on the truncation
   error of fF nodes against the default charge tolerance of 1e-14 C. At 1e-13 C the same round took 6.5 s
   over 1,024 points. Trip searches at codes 0, 16 and 31 to 0.25 mV took 444, 527 and 464 s of CPU at
   tt, ss_cold and ff_hot before and 249, 275 and 287 s after, with the same levels at tt and ff_hot and
   one at ss_cold 0.25 mV apart, and the peak bounce of 20 gates at ff_hot moved from 171.0 to 170.6 mV
   (development runs). At 1e-12 C the levels moved by up to 0.5 mV, so the decks stay at 1e-13 C. The
   function bench now co-simulates the trim logic at ss_cold and ff_hot, where it took 624 s of CPU with
   every cell as transistors and now 76 s (function bench, ss_cold), since function_typical at tt and the
   power and powerup benches keep every cell as transistors and make logic-views shows the two views
   agreeing at each corner. One trim bench run took 76 s of CPU against about 137 s before.

Singular matrix at the operating point
   A clean-clone run at 655aedd failed one of the trim bench's 40 runs (tt, 85 C, sample 3) because the
   log of its third trip round held "singular matrix". ngspice had printed it for the operating point,
   at the co-simulated logic's output bridge, then found the point by dynamic gmin stepping and ran the
   transient to the end, and the round's bits, codes and levels were all valid. Across the run's decks,
   ngspice started dynamic gmin stepping at the operating point 384 times and source stepping 35 times,
   and printed the warning only this once. The runner now fails a run on a singular matrix only where no
   completed gmin or source stepping follows it, so one in the transient still fails. The next
   clean-clone run, at e5b2c8e, was green.

Trip level and the bit before
   The first comparison of the co-simulated logic with the transistors (make logic-views) gave the same
   code and bits at every corner, but trip levels 1.75 mV apart at ff_hot (251.6 mV against 253.4 mV).
   The two views had left the SR latch of level_down in opposite states at the operating point, and the
   first gate of every trip round flipped it one way or the other. While the latch in the comparator is
   still deciding, the level_down pull-downs and the flip of OUT kick back onto OUTP and OUTN, so a
   decision near the trip level depends on the bit before. A one-gate deck at 252 mV read 1 with the
   transistors and 0 co-simulated, and 1 in both once OUT started low (development runs, ff_hot). Every
   deck now starts with OUT low, as after a dark gate, so the trip searches measure the same case in both
   views and from run to run. The pins of the co-simulated logic also carry the inverter load of their
   fan-out in the netlist, and the clock the two inverter stages of each flop, whose current reaches VSS
   while the latch decides (VSS moved by -8 to 19 mV there with them and -7 to 17 mV with the
   transistors, at ff_hot). make logic-views then gave the same code and bits, and trip levels 0.25, 0
   and 0 mV apart at tt, ss_cold and ff_hot (doc/records/logic_views.txt).

Unknown outputs of the co-simulated logic
   ngspice's dac_bridge drives an output that Icarus holds at x from time 0 as a plain 0, not as its
   undefined level, so a deck without a reset read CODE4 as a clean 0 until the first search step
   (development run of the logic alone). The co-simulated view adds an output that is high only once no output is x or z. Every
   co-simulated deck pulses RSTN from inactive, since a reset asserted from time 0 gives Icarus no edge,
   and fails unless that output is high and CODE and DONE sit at valid levels before the first gate.

Comparator bench with ideal sinks
   The comparator's block bench loaded the pair with two B-source sinks at exactly code 16 and 15.5 units
   of an ideal 5 uA bias. Loaded with the trim_dac cell and its own bias, as in the macro, it showed three
   things that the stand-in hid. The DAC's VBN node is lifted by the pair drains, which swing from VSS to
   1.26 V through the gate-drain capacitance of 62 units when the window opens, and relaxes over tens of
   ns: at the strobe the sink on DA carried 19.8 uA at code 10000 instead of the 10.1 uA it settles to
   (tt, development run), so the LSB at the strobe is 4.4 mV and not 2.5 mV. The tail at the strobe was
   68.7 uA at ss_cold, under its 70 uA. And the "off" current, read 35 ns after INH rose, was the
   settling of CS and X (115 nA at 50 ns, 0.65 nA from 400 ns at ff_hot). The bench now reads the LSB
   as the step in trip point from code 10000 to 10001, the off current once settled, and the drain
   capacitances less the DAC's share, which a 0 V source between the two blocks carries.

Two ngspice control traps
   `set low = $trip - 0.01` stores the text and not the difference, so a bisection started from it never
   moved and gave an LSB of 2.4 uV. And a parameter set by `alterparam` keeps its value through later
   `reset` commands, so the runs after the code-10001 search still had bit 0 on until the bench set it
   back. Sums go through `let`, and every altered parameter is set back where its use ends.

Model and trim logic
--------------------

Reset injection with the level shifters driving
   The quench bench, whose RST_H and RST_HB are ideal 200 ps edges, leaves the anode 3.9 mV above TEST
   after RST falls (tt). In the model's block runs, where level_up drives both lines as in the macro, the
   anode sits 8.2 to 9.5 mV below TEST at the strobe at every corner (model bench). With the real,
   slower edges most of the reset switch's channel charge leaves through TEST while the switch still
   conducts, and the dummy takes its whole channel charge from the anode. The trim cancels this, so the
   design is unchanged, and the model takes its injection from runs with the level shifters. Since the
   dummy's driver moved into the quench, the anode sits 4.7 to 5.0 mV above TEST instead (note "Reset
   dummy on AVDD").

Trip point against code
   The model first took the sink currents at the strobe and the settled DAC unit. At code 0 it then gave
   288.8 mV against 325.3 mV on the transistors (tt). At the strobe the 31 switched-off units of code 0
   still draw 5 uA from drain A while their floating sources charge, and the pedestal carries 22.6 uA
   at code 0 against 15.1 uA at code 31, because those sources also lift VBN through the units' gates.
   The trim curve is therefore steeper below mid-scale than above it (see doc/records/model_codes.txt).
   The design is unchanged, since the search works on the real curve, and the model takes the sink
   currents of each code from its own block run.

Block runs that decide
   The sink currents that count are those over the comparator's integration time, from the release of
   its reset to the outputs' common mode reaching 0.5 V, because the capacitive currents of the rising
   drains belong to the balance too. Away from its trip point the latch starts to decide within that time
   and the drain currents follow, so the model moved about half as fast as the level of the run, the
   other way. At code 0 a run at 300 mV gave a model trip of 339 mV and one at 335 mV gave 321 mV
   (development runs, tt). The model bench first ran each code three times, each at a secant step towards
   the level where the model's trip point equals the level of its run. That fixed point tied the model to
   the block's own decision: held out at codes 7 and 23 at tt, it agreed with the macro to 0.125 mV, where
   one pass at the design point was 4.1 and 4.4 mV off, and a model error showed at two thirds.

   The strobe runs now short OUTP to OUTN through 1 ohm, so that the latch cannot decide whatever the
   input, while its outputs still rise together as they do at a trip point and the drains move as they do
   there. Each code runs once, at the design point's trip level. A level 20 mV either side now moves the
   sink difference at code 0 by 0.35 uA, about 1.3 mV at the input (development runs, tt), against the
   half-speed response before. The transistors' trip points are searched to 0.5 mV, and the model agrees
   with them within -2.75 to -2.25 mV at the three corners, while the planted pair fault now moves the
   disagreement to -130 to -196 mV instead of -85 to -145 mV (clean-clone run at 12bb5d4).

Logic bench blind after DONE
   The logic bench checked the code only while CAL was high, but after trim the macro runs with CAL and
   LOAD low. Three edits of the RTL's branch for CAL low passed it with 0 failures: the code cleared to
   10000, DONE dropped, and the code moved on a decision. After every search the bench now runs four gates
   with CAL and LOAD low and DECISION alternating, and checks CODE and DONE after each, also after a search
   that CAL aborted. The three edits now give 1,556, 1,584 and 1,438 failures (Icarus, edited copies of the
   RTL, kept as tests in tests/test_sar_logic.py), and the planted code_cleared_on_cal_low fails the row.

Reset test that never released
   The reset test sampled the outputs only while RSTN held them, so a step register left out of the reset
   gave 0 unknown outputs in the RTL and in the gate netlist. The test now releases RSTN with known inputs
   and CAL high and runs eight CLK cycles with a sample after each falling edge. Such a register gives 6
   unknown outputs in the gate netlist and none in the RTL, whose if on an unknown step takes its else
   branch (Icarus, edited copy, a test in tests/test_sar_logic.py), and the planted step_without_reset
   fails the row through the gate view.

Clock waveform lost in the flow
   The stock flow's reference constraints after global routing recreate the clock without its waveform,
   so the falling edge moved from 5 ns to 10 ns, and the flow's own report showed -0.95 ns of setup slack
   on CODE. flow/post_grt.tcl reads the constraints again after global routing, and the flow's report
   then agrees with the final timing run (1.30 ns).

Layout and extraction
---------------------

Extracted fingers cost five times the time
   Magic extracts every finger as a device of its own, and the DAC's edge dummies too: 145 MOS instances
   in trim_dac where the schematic has 17. The comparator bench at ss_cold took 108 s of CPU with that
   netlist and 23 s with the same netlist after layout/merge_parallel.py joined the parallel fingers into
   m-instances and dropped the dummies whose terminals are all on VSS, with the same figures to 0.1 ps
   (development runs). The kit spreads an m-instance's mismatch as for its separate units. make
   extracted builds the merged netlists, and the configurations simulate those.

Dummy switch with the anode's whole diffusion
   Magic gave the reset dummy, whose source and drain are both ANODE, the diffusion of the whole ANODE
   net on its source (as=3.18p and ps=27.09 um) on top of each device's own share.
   The quench's ANODE load read 41.3 to 42.0 fF extracted against its 40 fF, of which 2.7 fF did not
   exist. The merge gives a device with source and drain on one net its drain's area on the source too,
   and the load reads 38.4 to 39.4 fF.

Tail of 100 units after the DAC was drawn
   The drawn DAC put 35 fF more wiring on each pair drain (60 fF in the DAC against 25 fF on its
   schematic), because the DA and DB lines run across the whole unit array. With the 80-unit tail the
   1 mV decision took 3.14 ns at ss_cold, over its 3 ns, and the tail gave 68.8 uA at the strobe. The tail
   has 100 units now (125 uA at tt), which gives 94 uA and 2.17 ns at ss_cold on the extracted blocks.
   Its fingers stay 2 um wide like the bias branch's units, because 8 um fingers ran 8% low at ss_cold
   through the width dependence of the threshold.

Pin capacitance from the summed source current
   The pin bench (make pins) first took each input's charge by summing the source current over the output
   points, and a plain 30 fF capacitor read 27.7 to 29.9 fF depending on the integration options. A
   current-controlled source into a 1 pF capacitor now integrates the current inside ngspice, which reads
   30.00 fF (development runs). The same bench on the board stopped on a too small time step during its
   500 ns ramps at ss_cold and ff_hot, at the AVDD bond wire, and went through only on gear at up to 430 s
   of CPU, so it takes the macro alone with ideal supplies.

Kit generator traps
   The rppd snake of Magic's generator stops its last leg 0.13 um short of the body when the number of
   legs is even, so LVS saw no resistor; the script flattens the resistor in place and paints the
   missing poly. Magic writes no EXTBlock for rppd unless the top cell has the MASKHINTS_EXTBLOCK
   property, which it accepts only in internal units. A bent rppd drawn with l = 93.5 extracts as
   92.91 um, so it is drawn with 94.09. The MIM generator clamps w and l at 30 um without an error, so
   Cref passes wmax and lmax of 39. gencell reuses any .mag file of the same generated name in the
   working folder, so nothing writes .mag files there. Single gate contacts leave pSD short of an hv
   pMOS gate and Metal1 or Metal2 pads under their minimum areas, and the generator's substrate ring
   leaves its thick oxide 0.84 um wide against 0.86 um; the scripts pad each of these.

Device centres from the bounding box
   level_down's first script placed each device by the centre of its cell's bounding box. A pMOS with only
   its bottom gate contact has an n-well that is not symmetric about the gate, so it landed 65 nm low and
   the q track came within 0.13 um of its source and drain metal (M1.b, three places). Devices are now
   placed by their cell origin, the gate centre, as in the comparator's script.

Wells and plates of the dummy's driver
   The driver pMOS of the reset dummy sits in an n-well on DUMMY_SUPPLY, first 1.08 um from the inhibit
   pMOS's well on AVDD. The kit's deck wants 1.8 um between n-wells on different nets (NW.b1) and derives
   a buried layer under wells wider than about 3 um (NBL.c, NBL.d), so the driver moved up 0.8 um. The two
   filter MIMs' TopMetal1 plates were 1.6 um apart against 1.64 um (TM1.b), so the second moved up 0.3 um,
   and a Metal5 strip joins the bottom plates on TEST. Magic ignored MASKHINTS_EXTBLOCK in micron units,
   and LVS found no rppd until the hint holding both resistor boxes was set in internal units.
