Isalt power-up: supply orders, DVDD lost inside a gate, and pins driven without DVDD
.include ../build/logic/trim_sar.spice
.include board.spice
* Without DVDD, por lifts both shifters' latches at once, and their flip pulls a step of current through
* the AVDD bond wire. Gear integration stopped there on a too small time step at tt and ff_hot, with a
* reltol of 1e-3 or 1e-4, and the trapezoidal rule at 1e-4 runs through.
.option method=trap reltol=1e-4

* AVDD first (times in us): AVDD 0 to 1, DVDD 11 to 11.5, cathode bias at 12.
* DVDD lost while armed: a gate at 14, DVDD falls in 5 ns from 4 ns into it with INH low, back 25 to 25.5.
* DVDD lost in the reset: a gate at 26.5, DVDD falls from 1.5 ns into it while RST is high, and the tester
* holds RST high until 37.5.
* Pins without DVDD: three gates of RST, INH and CLK from 38.5, cathode bias off at 40.5, AVDD off 42.5 to
* 43.5.
* DVDD first: DVDD 44 to 44.5, AVDD 46 to 47, cathode bias 48 to 51, AVDD off 53.5 to 54.5, DVDD off 55.5 to 56.
* Each DVDD-absent figure with AVDD up is read 10 us after AVDD reached its level or DVDD went.
* Until its bias is on, the cathode follows AVDD less 0.2 V, the lowest that the datasheet allows: the
* inhibit holds the anode at AVDD, so a cathode at 0 V would take the inhibit current through the junction.
* The bias moves at 10 mV/ns.
.param standby = {vdd - 0.2}
.param swing = {(19.44 - vdd + 0.2) / 1e7}
.param lag = {0.2 / vdd * 1u}
.param armed_gate = 14u
.param reset_gate = 26.5u
.param pin_gates = 38.5u
.param period = 510n
vavdd avdd_supply 0 pwl(0 0 1u {vdd} 42.5u {vdd} 43.5u 0 46u 0 47u {vdd} 53.5u {vdd} 54.5u 0)
vdvdd dvdd_supply 0 pwl(0 0 11u 0 11.5u {dvdd} {armed_gate + 4n} {dvdd} {armed_gate + 9n} 0
+ 25u 0 25.5u {dvdd} {reset_gate + 1.5n} {dvdd} {reset_gate + 6.5n} 0
+ 44u 0 44.5u {dvdd} 55.5u {dvdd} 56u 0)
vtest test_supply 0 0
vcathode cathode_supply 0 pwl(0 0 {lag} 0 1u {standby} 12u {standby} {12u + swing} 19.44 40.5u 19.44
+ {40.5u + swing} {standby} 42.5u {standby} {43.5u - lag} 0 {46u + lag} 0 47u {standby} 48u {standby}
+ {48u + swing} 19.44 51u 19.44 {51u + swing} {standby} 53.5u {standby} {54.5u - lag} 0)
vvref vref_supply 0 0.25

* Gates as in use: RST from 0 to 2.5 ns, INH low from 0.5 to 16 ns, CLK from 10 to 15 ns. INH is held
* high outside the gates while DVDD is up, and low while it is absent, as a tester without power leaves it.
vrst rst_drive 0 pwl(0 0 {armed_gate} 0 {armed_gate + 0.2n} {dvdd} {armed_gate + 2.5n} {dvdd}
+ {armed_gate + 2.7n} 0 {reset_gate} 0 {reset_gate + 0.2n} {dvdd} 37.5u {dvdd} {37.5u + 0.2n} 0
+ {pin_gates} 0 {pin_gates + 0.2n} {dvdd} {pin_gates + 2.5n} {dvdd} {pin_gates + 2.7n} 0
+ {pin_gates + period} 0 {pin_gates + period + 0.2n} {dvdd} {pin_gates + period + 2.5n} {dvdd}
+ {pin_gates + period + 2.7n} 0
+ {pin_gates + 2 * period} 0 {pin_gates + 2 * period + 0.2n} {dvdd} {pin_gates + 2 * period + 2.5n} {dvdd}
+ {pin_gates + 2 * period + 2.7n} 0)
vinh inh_drive 0 pwl(0 0 11u 0 11.5u {dvdd} {armed_gate + 0.5n} {dvdd} {armed_gate + 0.7n} 0
+ 25u 0 25.5u {dvdd} {reset_gate + 0.5n} {dvdd} {reset_gate + 0.7n} 0
+ {pin_gates - 100n} 0 {pin_gates - 99.8n} {dvdd} {pin_gates + 0.5n} {dvdd} {pin_gates + 0.7n} 0
+ {pin_gates + 16n} 0 {pin_gates + 16.2n} {dvdd}
+ {pin_gates + period + 0.5n} {dvdd} {pin_gates + period + 0.7n} 0
+ {pin_gates + period + 16n} 0 {pin_gates + period + 16.2n} {dvdd}
+ {pin_gates + 2 * period + 0.5n} {dvdd} {pin_gates + 2 * period + 0.7n} 0
+ {pin_gates + 2 * period + 16n} 0 {pin_gates + 2 * period + 16.2n} {dvdd} {pin_gates + 3 * period} {dvdd}
+ {pin_gates + 3 * period + 0.2n} 0 44u 0 44.5u {dvdd} 55.5u {dvdd} 56u 0)
vclk clk_drive 0 pwl(0 0 {pin_gates + 10n} 0 {pin_gates + 10.2n} {dvdd} {pin_gates + 15n} {dvdd}
+ {pin_gates + 15.2n} 0 {pin_gates + period + 10n} 0 {pin_gates + period + 10.2n} {dvdd}
+ {pin_gates + period + 15n} {dvdd} {pin_gates + period + 15.2n} 0
+ {pin_gates + 2 * period + 10n} 0 {pin_gates + 2 * period + 10.2n} {dvdd}
+ {pin_gates + 2 * period + 15n} {dvdd} {pin_gates + 2 * period + 15.2n} 0)
vcal cal_drive 0 0
vload load_drive 0 0
vrstn rstn_drive 0 0
vcode_in4 code_in4_drive 0 0
vcode_in3 code_in3_drive 0 0
vcode_in2 code_in2_drive 0 0
vcode_in1 code_in1_drive 0 0
vcode_in0 code_in0_drive 0 0
vcounter counter_clock_drive 0 0
vtrigger trigger 0 0

xboard avdd_supply dvdd_supply test_supply cathode_supply vref_supply
+ rst_drive inh_drive clk_drive cal_drive load_drive rstn_drive
+ code_in4_drive code_in3_drive code_in2_drive code_in1_drive code_in0_drive
+ counter_clock_drive trigger out code4 code3 code2 code1 code0 done isalt_board spad_forward=1

.csparam dvdd_half = {dvdd / 2}
.tran 5n 57u 0 10n
.control
save i(vtest) @d.xboard.xspad.dforward[id] i(v.xboard.vsense_avdd) i(v.xboard.vsense_dvdd) v(xboard.anode)
+ v(dvdd_supply) v(xboard.xdut.inh_h) v(xboard.xdut.rst_h) v(xboard.xdut.clk_h)
run

* AVDD up, DVDD absent: 10 us after AVDD is up, and 10 us after DVDD is lost in a gate and in the reset
meas tran test_up avg i(vtest) from=10.5u to=11u
meas tran test_armed avg i(vtest) from=24.5u to=25u
meas tran test_reset avg i(vtest) from=37u to=37.5u
meas tran avdd_up avg i(v.xboard.vsense_avdd) from=10.5u to=11u
meas tran avdd_armed avg i(v.xboard.vsense_avdd) from=24.5u to=25u
meas tran avdd_reset avg i(v.xboard.vsense_avdd) from=37u to=37.5u
meas tran anode_up min v(xboard.anode) from=10.5u to=11u
meas tran anode_armed min v(xboard.anode) from=24.5u to=25u
meas tran anode_reset min v(xboard.anode) from=37u to=37.5u

* pins driven as in gates without DVDD, over the three gates and an off period after them
meas tran test_pins avg i(vtest) from=38.5u to=40.5u
meas tran avdd_pins avg i(v.xboard.vsense_avdd) from=38.5u to=40.5u
meas tran anode_pins min v(xboard.anode) from=38.5u to=40.5u
meas tran rst_h_pins max v(xboard.xdut.rst_h) from=38.5u to=40.5u
meas tran clk_h_pins max v(xboard.xdut.clk_h) from=38.5u to=40.5u

* time to inhibit, from DVDD at half its level to the anode above 2 V, inside the gate and in the reset
meas tran armed_dvdd_gone when v(dvdd_supply)=$&dvdd_half fall=1 from=14u
meas tran armed_inhibited when v(xboard.anode)=2 rise=1 from=14u
meas tran reset_dvdd_gone when v(dvdd_supply)=$&dvdd_half fall=1 from=26.5u
meas tran reset_inhibited when v(xboard.anode)=2 rise=1 from=26.5u

* DVDD up, AVDD absent: before AVDD (45 to 46 us) and after AVDD is removed (55 to 55.5 us)
meas tran dvdd_up avg i(v.xboard.vsense_dvdd) from=45u to=46u
meas tran dvdd_down avg i(v.xboard.vsense_dvdd) from=55u to=55.5u

meas tran spad_forward max @d.xboard.xspad.dforward[id]
meas tran anode_highest max v(xboard.anode)
meas tran anode_lowest min v(xboard.anode)

let currents = vector(4)
let currents[0] = abs(test_up)
let currents[1] = abs(test_armed)
let currents[2] = abs(test_reset)
let currents[3] = abs(test_pins)
let test_worst = vecmax(currents) * 1e6
let currents[0] = abs(avdd_up)
let currents[1] = abs(avdd_armed)
let currents[2] = abs(avdd_reset)
let currents[3] = abs(avdd_pins)
let avdd_worst = vecmax(currents) * 1e6
let levels = vector(4)
let levels[0] = anode_up
let levels[1] = anode_armed
let levels[2] = anode_reset
let levels[3] = anode_pins
let anode_worst = vecmin(levels)
let pair = vector(2)
let pair[0] = abs(dvdd_up)
let pair[1] = abs(dvdd_down)
let dvdd_worst = vecmax(pair) * 1e6
let armed_us = (armed_inhibited - armed_dvdd_gone) * 1e6
let reset_us = (reset_inhibited - reset_dvdd_gone) * 1e6
let pair[0] = armed_us
let pair[1] = reset_us
let inhibit_worst = vecmax(pair)
let test_armed_ua = abs(test_armed) * 1e6
let avdd_armed_ua = abs(avdd_armed) * 1e6
let test_reset_ua = abs(test_reset) * 1e6
let avdd_reset_ua = abs(avdd_reset) * 1e6
let test_pins_ua = abs(test_pins) * 1e6
let avdd_pins_ua = abs(avdd_pins) * 1e6
echo "dvdd_lost_armed_inhibit_us = $&armed_us"
echo "dvdd_lost_armed_test_ua = $&test_armed_ua"
echo "dvdd_lost_armed_avdd_ua = $&avdd_armed_ua"
echo "dvdd_lost_armed_anode_v = $&anode_armed"
echo "dvdd_lost_reset_inhibit_us = $&reset_us"
echo "dvdd_lost_reset_test_ua = $&test_reset_ua"
echo "dvdd_lost_reset_avdd_ua = $&avdd_reset_ua"
echo "dvdd_lost_reset_anode_v = $&anode_reset"
echo "pins_without_dvdd_test_ua = $&test_pins_ua"
echo "pins_without_dvdd_avdd_ua = $&avdd_pins_ua"
echo "pins_without_dvdd_anode_v = $&anode_pins"
echo "pins_without_dvdd_rst_h_v = $&rst_h_pins"
echo "pins_without_dvdd_clk_h_v = $&clk_h_pins"
let pair[0] = rst_h_pins
let pair[1] = clk_h_pins
let shifted_worst = vecmax(pair)
echo "pins_without_dvdd_shifted_v = $&shifted_worst"
echo "dvdd_lost_inhibit_us = $&inhibit_worst"
echo "test_without_dvdd_ua = $&test_worst"
echo "avdd_without_dvdd_ua = $&avdd_worst"
echo "anode_without_dvdd_v = $&anode_worst"
echo "dvdd_without_avdd_ua = $&dvdd_worst"
let forward = spad_forward * 1e6
echo "spad_forward_ua = $&forward"
echo "anode_max_v = $&anode_highest"
echo "anode_min_v = $&anode_lowest"
rusage time
.endc
.end
