Isalt level_up block bench

.option method=gear reltol=1e-4
.param tr=200p tper=40n

* supplies, as flat pulses that the runs below alter
vavdd avdd 0 pulse({vdd} {vdd} 1 1 1 1 10)
vdvdd dvdd 0 pulse({dvdd} {dvdd} 1 1 1 1 10)
vvss vss 0 0

* VBP as trim_dac makes it, on a supply of its own so that AVDD carries the shifter alone
vbias_supply bias_supply 0 pulse({vdd} {vdd} 1 1 1 1 10)
xbias_diode bias bias bias_supply bias_supply sg13_hv_pmos w=2u l=2u ng=1 m=4
xbias_resistor bias vss vss rppd w=0.5e-6 l=93.5e-6 m=1 b=9

* DVDD-level input, 200 ps edges through 50 ohm
vin in_src 0 pulse(0 {dvdd} 2n {tr} {tr} {tper/2-tr} {tper})
rin in_src in 50

* shifter with 30 fF on each output for the next stage
xshift in out_h out_hb dvdd avdd vss bias level_up
cout_h out_h 0 30f
cout_hb out_hb 0 30f

* power-up without DVDD, from a neutral latch and from a latch preset either way
vramp avdd_ramp 0 pwl(0 0 1u {vdd})
vramp_bias bias_ramp_supply 0 pwl(0 0 1u {vdd})
xramp_bias_diode bias_ramp bias_ramp bias_ramp_supply bias_ramp_supply sg13_hv_pmos w=2u l=2u ng=1 m=4
xramp_bias_resistor bias_ramp vss vss rppd w=0.5e-6 l=93.5e-6 m=1 b=9
xneutral 0 neutral_h neutral_hb 0 avdd_ramp vss bias_ramp level_up
xhigh 0 high_h high_hb 0 avdd_ramp vss bias_ramp level_up
xlow 0 low_h low_hb 0 avdd_ramp vss bias_ramp level_up
cneutral_h neutral_h 0 30f
cneutral_hb neutral_hb 0 30f
chigh_h high_h 0 30f
chigh_hb high_hb 0 30f
clow_h low_h 0 30f
clow_hb low_hb 0 30f
.ic v(xhigh.a)=0 v(xhigh.b)=0.6 v(xlow.a)=0.6 v(xlow.b)=0

.csparam avdd_half={vdd/2}
.csparam dvdd_half={dvdd/2}
.csparam avdd_final={vdd}
.csparam dvdd_final={dvdd}

.control
set num_threads=1
save v(in) v(out_h) v(out_hb) i(vin) i(vavdd) i(vdvdd) i(vramp) v(neutral_h) v(neutral_hb) v(high_h) v(high_hb) v(low_h) v(low_hb)

* delays, second period
tran 2p 82n 0 20p
meas tran in_rise when v(in)=$&dvdd_half rise=2
meas tran in_fall when v(in)=$&dvdd_half fall=2
meas tran h_rise when v(out_h)=$&avdd_half rise=2
meas tran h_fall when v(out_h)=$&avdd_half fall=2
meas tran hb_rise when v(out_hb)=$&avdd_half rise=2
meas tran hb_fall when v(out_hb)=$&avdd_half fall=2
let out_h_rise_ns = (h_rise - in_rise)*1e9
let out_hb_fall_ns = (hb_fall - in_rise)*1e9
let out_h_fall_ns = (h_fall - in_fall)*1e9
let out_hb_rise_ns = (hb_rise - in_fall)*1e9
let delay_max_ns = max(max(out_h_rise_ns, out_hb_fall_ns), max(out_h_fall_ns, out_hb_rise_ns))
echo "out_h_rise_ns = $&out_h_rise_ns"
echo "out_hb_fall_ns = $&out_hb_fall_ns"
echo "out_h_fall_ns = $&out_h_fall_ns"
echo "out_hb_rise_ns = $&out_hb_rise_ns"
echo "delay_max_ns = $&delay_max_ns"

* idle supply currents over the quiet end of each half period
meas tran avdd_high avg i(vavdd) from=57n to=62n
meas tran avdd_low avg i(vavdd) from=77n to=82n
meas tran dvdd_high avg i(vdvdd) from=57n to=62n
meas tran dvdd_low avg i(vdvdd) from=77n to=82n
let idle_avdd_high_na = abs(avdd_high)*1e9
let idle_avdd_low_na = abs(avdd_low)*1e9
let idle_dvdd_high_na = abs(dvdd_high)*1e9
let idle_dvdd_low_na = abs(dvdd_low)*1e9
echo "idle_avdd_high_na = $&idle_avdd_high_na"
echo "idle_avdd_low_na = $&idle_avdd_low_na"
echo "idle_dvdd_high_na = $&idle_dvdd_high_na"
echo "idle_dvdd_low_na = $&idle_dvdd_low_na"

* input load, from the charge of one rising edge
meas tran in_charge integ i(vin) from=42n to=62n
let in_cap_ff = abs(in_charge)/(2*dvdd_half)*1e15
echo "in_cap_ff = $&in_cap_ff"

* DVDD collapse, first with the latch armed (IN high), then inhibited (IN low). DVDD falls to 0 from
* 20 ns to 25 ns, and IN falls with it as a pin driven from DVDD would. The time to inhibit is the
* last time point at which either output is still outside its 10% band. A run that stops early leaves
* its figures unset, so that the worst of the two is not printed.
alter @vdvdd[pulse] = [ $&dvdd_final 0 20n 5n 1 1 10 ]

* armed
alter @vin[pulse] = [ $&dvdd_final 0 20n 5n 1 1 10 ]
tran 1n 10.05u 0 20n
let run_end = vecmax(time)
if run_end ge 10.04e-6
  let wrong = (v(out_hb) lt 0.9*avdd_final) or (v(out_h) gt 0.1*avdd_final)
  let collapse_armed_inhibit_us = max(vecmax(time*wrong) - 25e-9, 0)*1e6
  meas tran collapse_armed_out_h_v find v(out_h) at=10.025u
  meas tran collapse_armed_out_hb_v find v(out_hb) at=10.025u
  meas tran armed_avdd find i(vavdd) at=10.025u
  let collapse_armed_avdd_ua = abs(armed_avdd)*1e6
  echo "collapse_armed_inhibit_us = $&collapse_armed_inhibit_us"
  echo "collapse_armed_avdd_ua = $&collapse_armed_avdd_ua"
  set armed_inhibit = $&collapse_armed_inhibit_us
  set armed_out_h = $&collapse_armed_out_h_v
  set armed_out_hb = $&collapse_armed_out_hb_v
  set armed_avdd = $&collapse_armed_avdd_ua
end

* inhibited
alter @vin[pulse] = [ 0 0 1 1 1 1 10 ]
tran 1n 10.05u 0 20n
let run_end = vecmax(time)
if run_end ge 10.04e-6
  let wrong = (v(out_hb) lt 0.9*avdd_final) or (v(out_h) gt 0.1*avdd_final)
  let collapse_inhibited_inhibit_us = max(vecmax(time*wrong) - 25e-9, 0)*1e6
  meas tran collapse_inhibited_out_h_v find v(out_h) at=10.025u
  meas tran collapse_inhibited_out_hb_v find v(out_hb) at=10.025u
  meas tran inhibited_avdd find i(vavdd) at=10.025u
  let collapse_inhibited_avdd_ua = abs(inhibited_avdd)*1e6
  echo "collapse_inhibited_inhibit_us = $&collapse_inhibited_inhibit_us"
  echo "collapse_inhibited_avdd_ua = $&collapse_inhibited_avdd_ua"
  set inhibited_inhibit = $&collapse_inhibited_inhibit_us
  set inhibited_out_h = $&collapse_inhibited_out_h_v
  set inhibited_out_hb = $&collapse_inhibited_out_hb_v
  set inhibited_avdd = $&collapse_inhibited_avdd_ua
end

* worst of the two
let collapse_inhibit_us = max($armed_inhibit, $inhibited_inhibit)
let collapse_out_h_v = max($armed_out_h, $inhibited_out_h)
let collapse_out_hb_v = min($armed_out_hb, $inhibited_out_hb)
let collapse_avdd_ua = max($armed_avdd, $inhibited_avdd)
echo "collapse_inhibit_us = $&collapse_inhibit_us"
echo "collapse_out_h_v = $&collapse_out_h_v"
echo "collapse_out_hb_v = $&collapse_out_hb_v"
echo "collapse_avdd_ua = $&collapse_avdd_ua"

* IN pulsed from the tester with DVDD absent, four 1.2 V pulses of 10 ns
alter @vdvdd[pulse] = [ 0 0 1 1 1 1 10 ]
alter @vin[pulse] = [ 0 1.2 2n 200p 200p 9.8n 20n ]
tran 2p 80n 0 50p
let run_end = vecmax(time)
if run_end ge 79.9e-9
  meas tran pin_avdd avg i(vavdd) from=2n to=80n
  let pin_out_h_max_v = vecmax(v(out_h))
  let pin_out_hb_min_v = vecmin(v(out_hb))
  let pin_avdd_ua = abs(pin_avdd)*1e6
  echo "pin_out_h_max_v = $&pin_out_h_max_v"
  echo "pin_out_hb_min_v = $&pin_out_hb_min_v"
  echo "pin_avdd_ua = $&pin_avdd_ua"
end

* Switch the first shifter off for the power-up runs, which start from zero on every node. ngspice
* keeps a breakpoint at every corner of a pulse, even a flat one, so the pulses' corners are moved
* beyond the longest run.
alter @vin[pulse] = [ 0 0 1 1 1 1 10 ]
alter @vavdd[pulse] = [ 0 0 1 1 1 1 10 ]
alter @vbias_supply[pulse] = [ 0 0 1 1 1 1 10 ]

* Power-up without DVDD over three ramp times. Each latch is read at the end of the ramp and once
* more a ramp time later, when Cpor no longer conducts.
* 1us ramp
set ramp_time = 1e-6
set settled_time = 1.999e-6
alter @vramp[pwl] = [ 0 0 $ramp_time $&avdd_final ]
alter @vramp_bias[pwl] = [ 0 0 $ramp_time $&avdd_final ]
tran 1e-9 2e-6 0 1e-9 uic
meas tran neutral_h_end find v(neutral_h) at=$ramp_time
meas tran high_h_end find v(high_h) at=$ramp_time
meas tran low_h_end find v(low_h) at=$ramp_time
meas tran neutral_hb_end find v(neutral_hb) at=$ramp_time
meas tran high_hb_end find v(high_hb) at=$ramp_time
meas tran low_hb_end find v(low_hb) at=$ramp_time
meas tran neutral_h_settled find v(neutral_h) at=$settled_time
meas tran high_h_settled find v(high_h) at=$settled_time
meas tran low_h_settled find v(low_h) at=$settled_time
meas tran neutral_hb_settled find v(neutral_hb) at=$settled_time
meas tran high_hb_settled find v(high_hb) at=$settled_time
meas tran low_hb_settled find v(low_hb) at=$settled_time
meas tran ramp_idle avg i(vramp) from=1.5e-6 to=$settled_time
let out_h_end = max(max(neutral_h_end, high_h_end), low_h_end)
let out_h_settled = max(max(neutral_h_settled, high_h_settled), low_h_settled)
let out_hb_end = min(min(neutral_hb_end, high_hb_end), low_hb_end)
let out_hb_settled = min(min(neutral_hb_settled, high_hb_settled), low_hb_settled)
let powerup_1us_out_h_v = max(out_h_end, out_h_settled)
let powerup_1us_out_hb_v = min(out_hb_end, out_hb_settled)
let powerup_1us_idle_na = abs(ramp_idle)*1e9
echo "powerup_1us_out_h_end_v = $&out_h_end"
echo "powerup_1us_out_h_settled_v = $&out_h_settled"
echo "powerup_1us_out_hb_end_v = $&out_hb_end"
echo "powerup_1us_out_hb_settled_v = $&out_hb_settled"
echo "powerup_1us_out_h_v = $&powerup_1us_out_h_v"
echo "powerup_1us_out_hb_v = $&powerup_1us_out_hb_v"
echo "powerup_1us_idle_na = $&powerup_1us_idle_na"
set h_1us = $&powerup_1us_out_h_v
set hb_1us = $&powerup_1us_out_hb_v
set idle_1us = $&powerup_1us_idle_na

* 1ms ramp
set ramp_time = 1e-3
set settled_time = 1.999e-3
alter @vramp[pwl] = [ 0 0 $ramp_time $&avdd_final ]
alter @vramp_bias[pwl] = [ 0 0 $ramp_time $&avdd_final ]
tran 1e-6 2e-3 0 1e-6 uic
meas tran neutral_h_end find v(neutral_h) at=$ramp_time
meas tran high_h_end find v(high_h) at=$ramp_time
meas tran low_h_end find v(low_h) at=$ramp_time
meas tran neutral_hb_end find v(neutral_hb) at=$ramp_time
meas tran high_hb_end find v(high_hb) at=$ramp_time
meas tran low_hb_end find v(low_hb) at=$ramp_time
meas tran neutral_h_settled find v(neutral_h) at=$settled_time
meas tran high_h_settled find v(high_h) at=$settled_time
meas tran low_h_settled find v(low_h) at=$settled_time
meas tran neutral_hb_settled find v(neutral_hb) at=$settled_time
meas tran high_hb_settled find v(high_hb) at=$settled_time
meas tran low_hb_settled find v(low_hb) at=$settled_time
meas tran ramp_idle avg i(vramp) from=1.5e-3 to=$settled_time
let out_h_end = max(max(neutral_h_end, high_h_end), low_h_end)
let out_h_settled = max(max(neutral_h_settled, high_h_settled), low_h_settled)
let out_hb_end = min(min(neutral_hb_end, high_hb_end), low_hb_end)
let out_hb_settled = min(min(neutral_hb_settled, high_hb_settled), low_hb_settled)
let powerup_1ms_out_h_v = max(out_h_end, out_h_settled)
let powerup_1ms_out_hb_v = min(out_hb_end, out_hb_settled)
let powerup_1ms_idle_na = abs(ramp_idle)*1e9
echo "powerup_1ms_out_h_end_v = $&out_h_end"
echo "powerup_1ms_out_h_settled_v = $&out_h_settled"
echo "powerup_1ms_out_hb_end_v = $&out_hb_end"
echo "powerup_1ms_out_hb_settled_v = $&out_hb_settled"
echo "powerup_1ms_out_h_v = $&powerup_1ms_out_h_v"
echo "powerup_1ms_out_hb_v = $&powerup_1ms_out_hb_v"
echo "powerup_1ms_idle_na = $&powerup_1ms_idle_na"
set h_1ms = $&powerup_1ms_out_h_v
set hb_1ms = $&powerup_1ms_out_hb_v
set idle_1ms = $&powerup_1ms_idle_na

* 10ms ramp
set ramp_time = 1e-2
set settled_time = 1.999e-2
alter @vramp[pwl] = [ 0 0 $ramp_time $&avdd_final ]
alter @vramp_bias[pwl] = [ 0 0 $ramp_time $&avdd_final ]
tran 1e-5 2e-2 0 1e-5 uic
meas tran neutral_h_end find v(neutral_h) at=$ramp_time
meas tran high_h_end find v(high_h) at=$ramp_time
meas tran low_h_end find v(low_h) at=$ramp_time
meas tran neutral_hb_end find v(neutral_hb) at=$ramp_time
meas tran high_hb_end find v(high_hb) at=$ramp_time
meas tran low_hb_end find v(low_hb) at=$ramp_time
meas tran neutral_h_settled find v(neutral_h) at=$settled_time
meas tran high_h_settled find v(high_h) at=$settled_time
meas tran low_h_settled find v(low_h) at=$settled_time
meas tran neutral_hb_settled find v(neutral_hb) at=$settled_time
meas tran high_hb_settled find v(high_hb) at=$settled_time
meas tran low_hb_settled find v(low_hb) at=$settled_time
meas tran ramp_idle avg i(vramp) from=1.5e-2 to=$settled_time
let out_h_end = max(max(neutral_h_end, high_h_end), low_h_end)
let out_h_settled = max(max(neutral_h_settled, high_h_settled), low_h_settled)
let out_hb_end = min(min(neutral_hb_end, high_hb_end), low_hb_end)
let out_hb_settled = min(min(neutral_hb_settled, high_hb_settled), low_hb_settled)
let powerup_10ms_out_h_v = max(out_h_end, out_h_settled)
let powerup_10ms_out_hb_v = min(out_hb_end, out_hb_settled)
let powerup_10ms_idle_na = abs(ramp_idle)*1e9
echo "powerup_10ms_out_h_end_v = $&out_h_end"
echo "powerup_10ms_out_h_settled_v = $&out_h_settled"
echo "powerup_10ms_out_hb_end_v = $&out_hb_end"
echo "powerup_10ms_out_hb_settled_v = $&out_hb_settled"
echo "powerup_10ms_out_h_v = $&powerup_10ms_out_h_v"
echo "powerup_10ms_out_hb_v = $&powerup_10ms_out_hb_v"
echo "powerup_10ms_idle_na = $&powerup_10ms_idle_na"
set h_10ms = $&powerup_10ms_out_h_v
set hb_10ms = $&powerup_10ms_out_hb_v
set idle_10ms = $&powerup_10ms_idle_na

* worst over the three ramps
let powerup_out_h_v = max(max($h_1us, $h_1ms), $h_10ms)
let powerup_out_hb_v = min(min($hb_1us, $hb_1ms), $hb_10ms)
let powerup_idle_na = max(max($idle_1us, $idle_1ms), $idle_10ms)
echo "powerup_out_h_v = $&powerup_out_h_v"
echo "powerup_out_hb_v = $&powerup_out_hb_v"
echo "powerup_idle_na = $&powerup_idle_na"
rusage time
.endc
.end
