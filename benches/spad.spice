* SPAD bench model: p+ anode in a deep n-tub, 20 x 100 um, breakdown 18.94 V
*
* Junction capacitance. A one-sided abrupt junction breaks down at about 60 V (N / 1e16 cm-3)^-0.75,
* so 18.94 V gives N = 4.8e16 cm-3 on the n-tub side and a built-in potential of 0.99 V. At 0.5 V
* overvoltage (19.44 V reverse) the depletion width is 0.74 um, so the area part is 0.140 fF/um2 x 2000 um2
* = 280 fF. The 240 um perimeter, taken as a quarter cylinder on a 0.5 um deep p+ junction, adds
* 0.179 fF/um = 43 fF. The total of 323 fF at 19.44 V scales as (1 + V/0.99)^-0.5 with the reverse bias.
* We hold it at the value for the run's cathode bias with the anode at 0 V: the anode moves it by at most
* 9% while inhibited, and a junction diode here stopped ngspice with a too small time step.
*
* Avalanche. A trigger starts a current (Vk - Va - 18.94 V) / 300 ohm from cathode to anode, which stops
* once it falls below the 100 uA latching current. At 0.5 V overvoltage the anode then ends 30 mV short of
* the overvoltage, after a ramp of about 0.1 ns on the anode's 370 fF.
.subckt spad ANODE CATHODE TRIGGER bias=19.44 forward=0
.param breakdown=18.94 series=300 latching=100u
cjunction ANODE CATHODE {1.465p / sqrt(1 + bias / 0.99)}

* Forward conduction, about 1e-17 A/um2 of saturation current through 10 ohm of n-tub. Only the powerup
* bench, where the junction can be forward biased, draws it in (forward=1). Elsewhere the junction stays
* far in reverse, and there the diode stopped ngspice with a too small time step even at 1e-30 A.
.if (forward == 1)
dforward ANODE CATHODE spad_forward
.model spad_forward d(is=2e-14 n=1 rs=10 cjo=0)
.endif

* avalanche state, set by a trigger and held while the current exceeds the latching current
bstate state_drive 0 v = (v(TRIGGER) > 0.5 || (v(state) > 0.5 && (v(CATHODE, ANODE) - breakdown) > series*latching)) ? 1 : 0
* The state resistor is kept out of .noise: through the avalanche source's slope its thermal noise
* would reach the anode as a current noise that no SPAD makes.
rstate state_drive state 1k noisy=0
cstate state 0 10f
bavalanche CATHODE ANODE i = v(state) * max(v(CATHODE, ANODE) - breakdown, 0) / series
.ends spad
