Isalt quench block bench

.option method=gear reltol=1e-4
.param vtest=0.25 vstep=10m
.param t0=1n tr=200p trst=2.5n tinh=0.5n tinh_rise=16n
.param step=0 t_step=100n

* supplies and test level
vavdd avdd 0 {vdd}
vvss vss 0 0
vtest test 0 {vtest}

* the gated cell's own AVDD, with a 1 ns step
vstep avdd_gate avdd pwl(0 0 {t_step} 0 {t_step+1n} {step})

* one gate as level_up delivers it, 200 ps edges through 50 ohm
* INH_HB is high through the hold and follows the gated cell's AVDD there.
vrst rst_src 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+trst} {vdd} {t0+trst+tr} 0)
vinhb inhb_level 0 pwl(0 0 {t0+tinh} 0 {t0+tinh+tr} 1 {t0+tinh_rise} 1 {t0+tinh_rise+tr} 0)
binhb inhb_src 0 v=v(inhb_level)*v(avdd_gate)
rrst rst_src rst_h 50
rinhb inhb_src inh_hb 50

* gated cell, 330 fF for the SPAD junction, comparator input and wiring
xgate anode test rst_h inh_hb avdd_gate vss quench
cload anode 0 330f

* armed copy with its anode forced
vprobe probe 0 dc {vtest} pwl(0 {vtest} 1n {vtest} 1.1n {vtest+vstep})
xprobe probe test vss avdd avdd vss quench

* copy held in reset
vreset reset_probe 0 dc {vtest}
xreset reset_probe test avdd avdd avdd vss quench

.csparam avdd_half={vdd/2}
.csparam t_rst_fall={t0+trst}
.csparam t_after={t0+trst+tr+0.5n}
.csparam vstep_c={vstep}
.csparam t_strobe={t0+10n}
.csparam t_late={t0+7n}
.csparam t_idle={t0+30n}
.csparam t_quiet={t0+1u}
.csparam vdd_c={vdd}

.control
set num_threads=1
save v(anode) v(test) v(rst_h) v(inh_hb) v(probe) i(vprobe) i(vreset) v(xgate.dummy_gate) v(xgate.dummy_supply)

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

* dummy switched by its own driver, to 10% at RST rising and to 90% at RST falling
meas tran dummy_supply_level find v(xgate.dummy_supply) at=$&t_rst_fall
let dummy_low_level = 0.1*dummy_supply_level
let dummy_high_level = 0.9*dummy_supply_level
meas tran dummy_low when v(xgate.dummy_gate)=$&dummy_low_level fall=1
meas tran t_rst_low when v(rst_h)=$&avdd_half fall=1
meas tran dummy_up when v(xgate.dummy_gate)=$&dummy_high_level rise=1 from=$&t_rst_fall
let dummy_off_ns = (dummy_low - t_rst)*1e9
let dummy_on_ns = (dummy_up - t_rst_low)*1e9
echo "dummy_off_ns = $&dummy_off_ns"
echo "dummy_on_ns = $&dummy_on_ns"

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

* 300 mV AVDD steps inside the gate with TEST = 0, against the same run without a step
* A step that would leave 3.0 to 3.6 V is skipped. Charge coupled onto the held anode stays, so
* the step at RST falling counts as much as the one that ends 2 ns before the strobe.
alterparam step=0
rusage time
reset
tran 5p 11.2n 0 20p
meas tran anode_quiet find v(anode) at=$&t_strobe
set anode_quiet = $&anode_quiet

* The dummy's gate charge at RST falling dips its supply, which recovers through the filter within the gate.
meas tran supply_before find v(xgate.dummy_supply) at=$&t_rst_fall
meas tran supply_low min v(xgate.dummy_supply) from=$&t_rst_fall to=$&t_strobe
meas tran dummy_after find v(xgate.dummy_gate) at=$&t_after
meas tran dummy_quiet find v(xgate.dummy_gate) at=$&t_strobe
let dummy_dip_mv = (supply_before - supply_low)*1e3
let dummy_drift_mv = (dummy_quiet - dummy_after)*1e3
echo "dummy_dip_mv = $&dummy_dip_mv"
echo "dummy_drift_mv = $&dummy_drift_mv"
set dummy_quiet = $&dummy_quiet
set anode_step_mv = 0
set dummy_step_mv = 0
set step_cases = 0
foreach amplitude 0.3 -0.3
  let avdd_stepped = vdd_c + $amplitude
  if avdd_stepped < 2.999 | avdd_stepped > 3.601
    continue
  end
  foreach late 0 1
    if $late
      alterparam t_step=$&t_late
    else
      alterparam t_step=$&t_rst_fall
    end
    if $amplitude > 0 & $late
      set figure = anode_step_up_late_mv
    end
    if $amplitude > 0 & not $late
      set figure = anode_step_up_rst_mv
    end
    if $amplitude < 0 & $late
      set figure = anode_step_down_late_mv
    end
    if $amplitude < 0 & not $late
      set figure = anode_step_down_rst_mv
    end
    alterparam step=$amplitude
    reset
    tran 5p 11.2n 0 20p
    meas tran anode_stepped find v(anode) at=$&t_strobe
    let moved_mv = (anode_stepped - $anode_quiet)*1e3
    echo "$figure = $&moved_mv"
    let moved_abs = abs(moved_mv)
    if moved_abs > $anode_step_mv
      set anode_step_mv = $&moved_abs
    end
    meas tran dummy_stepped find v(xgate.dummy_gate) at=$&t_strobe
    let dummy_moved_mv = abs(dummy_stepped - $dummy_quiet)*1e3
    if dummy_moved_mv > $dummy_step_mv
      set dummy_step_mv = $&dummy_moved_mv
    end
    let step_cases = $step_cases + 1
    set step_cases = $&step_cases
  end
end
if $step_cases < 2
  echo "error: fewer than two AVDD step cases ran"
  quit 1
end
echo "anode_step_mv = $anode_step_mv"
echo "dummy_step_mv = $dummy_step_mv"

* quench gate filter, 63% of an AVDD step after the gate
set step_amplitude = 0.3
if vdd_c > 3.301
  set step_amplitude = -0.3
end
alterparam step=$step_amplitude
alterparam t_step=$&t_idle
rusage time
reset
tran 1n 2.5u 0 5n
meas tran gate_before find v(xgate.quench_gate) at=$&t_idle
let gate_target = gate_before + 0.632*$step_amplitude
meas tran t_gate when v(xgate.quench_gate)=$&gate_target cross=1 from=$&t_idle
let quench_gate_filter_ns = (t_gate - t_idle - 0.5n)*1e9
echo "quench_gate_filter_ns = $&quench_gate_filter_ns"

* dummy supply filter, the same once the dip of RST falling has gone
alterparam t_step=$&t_quiet
rusage time
reset
tran 1n 3.5u 0 5n
meas tran supply_idle find v(xgate.dummy_supply) at=$&t_quiet
let supply_target = supply_idle + 0.632*$step_amplitude
meas tran t_supply when v(xgate.dummy_supply)=$&supply_target cross=1 from=$&t_quiet
let dummy_filter_ns = (t_supply - t_quiet - 0.5n)*1e9
echo "dummy_filter_ns = $&dummy_filter_ns"
rusage time
.endc
.end
