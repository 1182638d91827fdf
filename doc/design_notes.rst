Design notes
============

Each note is a failure met while building the first cut, with its cause and the fix that is in the
design now. Figures marked "development run" came from decks that were run once at tt while a block was
sized and are not kept in the project; the others name the project bench that shows them.

Circuits
--------

Passive quench gated from INH_HB
   A first quench was one long hv nMOS from ANODE to TEST with its gate on INH_HB. Its channel only forms
   when INH_HB rises, and with an RC of about 100 ns it was still forming when RST fell, so the rest of
   its channel charge came from the anode and lifted it by 84 mV at the strobe (development run, tt).
   The quench is now six 0.3/10 um segments whose gates sit on AVDD, so their channel stays formed, and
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
   flowed (development run, tt). level_up now has a MIM from AVDD that lifts a node while AVDD ramps, which pulls
   the latch into the inhibited state. DVDD, or the latch once in that state, discharges the node again, so
   nothing flows once powered (level_up bench, every corner).

Forward-biased SPAD before the cathode bias
   The powerup bench first held the cathode at 0 V until its bias ramped. The inhibit then pulled the anode
   towards AVDD through the forward-biased junction, AVDD drew 366 uA and the anode stopped at 0.87 V
   (powerup bench, tt, first version). Nothing in the macro can stop this, because inhibiting the anode
   is what keeps the SPAD safe, so the datasheet sets the cathode's level before its bias. With the cathode
   at AVDD less 0.4 V the junction still passed 8 uA at ff_hot (powerup bench, second version). The datasheet
   now requires no less than AVDD less 0.2 V, which the powerup bench follows while it prints the junction's
   forward current.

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
   with 10 ns (development run).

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
   design is unchanged, and the model takes its injection from runs with the level shifters.

Trip point against code
   The model first took the sink currents at the strobe and the settled DAC unit. At code 0 it then gave
   288.8 mV against 325.3 mV on the transistors (tt). At the strobe the 31 switched-off units of code 0
   still draw 5 uA from drain A while their floating sources charge, and the pedestal carries 22.6 uA
   at code 0 against 15.1 uA at code 31, because those sources also lift VBN through the units' gates.
   The trim curve is therefore steeper below mid-scale than above it (see doc/records/model_codes.txt).
   The design is unchanged, since the search works on the real curve, and the model takes the sink
   currents of each code from its own block run.

Block runs at the model's own trip point
   The sink currents that count are those over the comparator's integration time, from the release of
   its reset to the outputs' common mode reaching 0.5 V, because the capacitive currents of the rising
   drains belong to the balance too. Away from its trip point the latch starts to decide within that time
   and the drain currents follow, so the model moves about half as fast as the level of the run, the
   other way. At code 0 a run at 300 mV gave a model trip of 339 mV and one at 335 mV gave 321 mV
   (development runs, tt). The model bench therefore runs each code three times,
   each at a secant step towards the level where the model's trip point equals the level of its run.
   This ties the model a little to the block's own decision: with the pair fault planted, the model moved
   by 33 mV at code 15 while the transistors moved by 137 mV (model bench on a patched copy, tt). The
   fault still shows as a disagreement of 88 to 145 mV over the three corners.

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
