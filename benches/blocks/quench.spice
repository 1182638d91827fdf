Isalt quench block bench

.option method=gear reltol=1e-4
.param vtest=0.25 dummy_on=1 vstep=10m
.param t0=1n tr=200p trst=2.5n tinh=0.5n tinh_rise=16n

* supplies and test level
vavdd avdd 0 {vdd}
vvss vss 0 0
vtest test 0 {vtest}

* one gate as level_up delivers it, 200 ps edges through 50 ohm
vrst rst_src 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+trst} {vdd} {t0+trst+tr} 0)
vrstb rstb_src 0 pwl(0 {vdd*dummy_on} {t0} {vdd*dummy_on} {t0+tr} 0 {t0+trst} 0 {t0+trst+tr} {vdd*dummy_on})
vinhb inhb_src 0 pwl(0 0 {t0+tinh} 0 {t0+tinh+tr} {vdd} {t0+tinh_rise} {vdd} {t0+tinh_rise+tr} 0)
rrst rst_src rst_h 50
rrstb rstb_src rst_hb 50
rinhb inhb_src inh_hb 50

* gated cell, 330 fF for the SPAD junction, comparator input and wiring
xgate anode test rst_h rst_hb inh_hb avdd vss quench
cload anode 0 330f

* armed copy with its anode forced
vprobe probe 0 dc {vtest} pwl(0 {vtest} 1n {vtest} 1.1n {vtest+vstep})
xprobe probe test vss avdd avdd avdd vss quench

* copy held in reset
vreset reset_probe 0 dc {vtest}
xreset reset_probe test avdd vss avdd avdd vss quench

.csparam avdd_half={vdd/2}
.csparam t_rst_fall={t0+trst}
.csparam t_after={t0+trst+tr+0.5n}
.csparam vstep_c={vstep}

.control
set num_threads=1
save v(anode) v(test) v(rst_h) v(inh_hb) v(probe) i(vprobe) i(vreset)

* reset settling with TEST at the trim level
tran 5p 30n 0 5p
let error = abs(v(anode) - v(test))
meas tran t_rst when v(rst_h)=$&avdd_half rise=1
meas tran t_settled when error=1m cross=last from=1n to=$&t_rst_fall
let reset_settle_ns = (t_settled - t_rst)*1e9
echo "reset_settle_ns = $&reset_settle_ns"

* reset switch and passive quench at TEST = 0.25 V
dc vreset 0.24 0.26 0.01
let ron_ohm = 0.02/abs(i(vreset)[2] - i(vreset)[0])
echo "ron_ohm = $&ron_ohm"
dc vprobe 0.24 0.26 0.01
let quench_test250_kohm = 0.02/abs(i(vprobe)[2] - i(vprobe)[0])/1e3
echo "quench_test250_kohm = $&quench_test250_kohm"

* passive quench at TEST = 0
alterparam vtest=0
* reset clears the analysis time, so each stretch prints its own before it
rusage time
reset
dc vprobe -0.01 0.5 0.01
let quench_kohm = 0.02/abs(i(vprobe)[2] - i(vprobe)[0])/1e3
let quench_500mv_ua = abs(i(vprobe)[51])*1e6
echo "quench_kohm = $&quench_kohm"
echo "quench_500mv_ua = $&quench_500mv_ua"
set quench_ohm = $&quench_kohm

* settling, injection and inhibit with TEST = 0
tran 5p 30n 0 5p
let error = abs(v(anode) - v(test))
meas tran t_rst when v(rst_h)=$&avdd_half rise=1
meas tran t_settled when error=1m cross=last from=1n to=$&t_rst_fall
let reset_settle_test0_ns = (t_settled - t_rst)*1e9
echo "reset_settle_test0_ns = $&reset_settle_test0_ns"
meas tran anode_before find v(anode) at=$&t_rst_fall
meas tran anode_after find v(anode) at=$&t_after
let injection_mv = (anode_after - anode_before)*1e3
echo "injection_mv = $&injection_mv"
meas tran t_inh when v(inh_hb)=$&avdd_half fall=1
meas tran t_2v when v(anode)=2 rise=1
let inhibit_2v_ns = (t_2v - t_inh)*1e9
echo "inhibit_2v_ns = $&inhibit_2v_ns"

* added capacitance from the charge of a 10 mV step
* The far segments of the passive quench charge only through their own resistance, so the
* charge is read 1 ns after the step (the avalanche time scale) and again after 10 ns.
let charge = -integ(i(vprobe)) - integ(v(probe) - v(test))/($quench_ohm*1e3)
meas tran charge_start find charge at=1n
meas tran charge_1ns find charge at=2.1n
meas tran charge_10ns find charge at=11.1n
let quench_ff = (charge_1ns - charge_start)/vstep_c*1e15
let quench_10ns_ff = (charge_10ns - charge_start)/vstep_c*1e15
echo "quench_ff = $&quench_ff"
echo "quench_10ns_ff = $&quench_10ns_ff"

* the same falling edge with the dummy held off
alterparam dummy_on=0
rusage time
reset
tran 5p 8n 0 5p
meas tran anode_before find v(anode) at=$&t_rst_fall
meas tran anode_after find v(anode) at=$&t_after
let injection_nodummy_mv = (anode_after - anode_before)*1e3
echo "injection_nodummy_mv = $&injection_nodummy_mv"
rusage time
.endc
.end
