Isalt power-up: AVDD before DVDD, then DVDD before AVDD, the cathode on last and off first
.include ../build/logic/trim_sar.spice
.include board.spice
.option method=gear

* AVDD first: AVDD 0 to 1 us, DVDD 2 to 2.5 us, cathode bias 3 us, cathode bias off 6 us,
* DVDD off 8.5 to 9 us, AVDD off 10 to 11 us.
* DVDD first: DVDD 12 to 12.5 us, AVDD 14 to 15 us, cathode bias 16 us, cathode bias off 19 us,
* AVDD off 21.5 to 22.5 us, DVDD off 23.5 to 24 us.
* Until its bias is on, the cathode follows AVDD less 0.2 V, the lowest that the datasheet allows: the
* inhibit holds the anode at AVDD, so a cathode at 0 V would take the inhibit current through the junction.
* The bias moves at 10 mV/ns. Logic inputs follow DVDD, INH held high.
.param standby = {vdd - 0.2}
.param swing = {(19.44 - vdd + 0.2) / 1e7}
.param lag = {0.2 / vdd * 1u}
vavdd avdd_supply 0 pwl(0 0 1u {vdd} 10u {vdd} 11u 0 14u 0 15u {vdd} 21.5u {vdd} 22.5u 0)
vdvdd dvdd_supply 0 pwl(0 0 2u 0 2.5u {dvdd} 8.5u {dvdd} 9u 0 12u 0 12.5u {dvdd} 23.5u {dvdd} 24u 0)
vtest test_supply 0 0
vcathode cathode_supply 0 pwl(0 0 {lag} 0 1u {standby} 3u {standby} {3u + swing} 19.44 6u 19.44
+ {6u + swing} {standby} 10u {standby} {11u - lag} 0 {14u + lag} 0 15u {standby} 16u {standby}
+ {16u + swing} 19.44 19u 19.44 {19u + swing} {standby} 21.5u {standby} {22.5u - lag} 0)
vvref vref_supply 0 0.25

vrst rst_drive 0 0
vinh inh_drive 0 pwl(0 0 2u 0 2.5u {dvdd} 8.5u {dvdd} 9u 0 12u 0 12.5u {dvdd} 23.5u {dvdd} 24u 0)
vclk clk_drive 0 0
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

.tran 5n 25u 0 5n
.control
save i(vtest) @d.xboard.xspad.dforward[id] i(v.xboard.vsense_avdd) i(v.xboard.vsense_dvdd) v(xboard.anode)
run

* AVDD up, DVDD absent: after power-up (1.5 to 2 us) and after DVDD is removed (9.5 to 10 us)
meas tran test_up avg i(vtest) from=1.5u to=2u
meas tran test_down avg i(vtest) from=9.5u to=10u
meas tran avdd_up avg i(v.xboard.vsense_avdd) from=1.5u to=2u
meas tran avdd_down avg i(v.xboard.vsense_avdd) from=9.5u to=10u
meas tran anode_up min v(xboard.anode) from=1.5u to=2u
meas tran anode_down min v(xboard.anode) from=9.5u to=10u

* DVDD up, AVDD absent: before AVDD (13 to 14 us) and after AVDD is removed (23 to 23.5 us)
meas tran dvdd_up avg i(v.xboard.vsense_dvdd) from=13u to=14u
meas tran dvdd_down avg i(v.xboard.vsense_dvdd) from=23u to=23.5u

meas tran spad_forward max @d.xboard.xspad.dforward[id]
meas tran anode_highest max v(xboard.anode)
meas tran anode_lowest min v(xboard.anode)

let pair = vector(2)
let pair[0] = abs(test_up)
let pair[1] = abs(test_down)
let test_worst = vecmax(pair) * 1e6
let pair[0] = abs(avdd_up)
let pair[1] = abs(avdd_down)
let avdd_worst = vecmax(pair) * 1e6
let pair[0] = anode_up
let pair[1] = anode_down
let anode_worst = vecmin(pair)
let pair[0] = abs(dvdd_up)
let pair[1] = abs(dvdd_down)
let dvdd_worst = vecmax(pair) * 1e6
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
