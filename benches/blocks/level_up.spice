Isalt level_up block bench

.option method=gear reltol=1e-4
.param tr=200p tper=40n tramp=1u

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvss vss 0 0

* DVDD-level input, 200 ps edges through 50 ohm
vin in_src 0 pulse(0 {dvdd} 2n {tr} {tr} {tper/2-tr} {tper})
rin in_src in 50

* shifter with 30 fF on each output for the next stage
xshift in out_h out_hb dvdd avdd vss level_up
cout_h out_h 0 30f
cout_hb out_hb 0 30f

* power-up without DVDD, from a neutral latch and from a latch preset either way
vramp avdd_ramp 0 pwl(0 0 {tramp} {vdd})
xneutral 0 neutral_h neutral_hb 0 avdd_ramp vss level_up
xhigh 0 high_h high_hb 0 avdd_ramp vss level_up
xlow 0 low_h low_hb 0 avdd_ramp vss level_up
cneutral_h neutral_h 0 30f
cneutral_hb neutral_hb 0 30f
chigh_h high_h 0 30f
chigh_hb high_hb 0 30f
clow_h low_h 0 30f
clow_hb low_hb 0 30f
.ic v(xhigh.a)=0 v(xhigh.b)=0.6 v(xlow.a)=0.6 v(xlow.b)=0

.csparam avdd_half={vdd/2}
.csparam dvdd_half={dvdd/2}
.csparam t_end={2*tramp-1n}
.csparam t_quiet={1.5*tramp}

.control
set num_threads=1
save v(in) v(out_h) v(out_hb) i(vavdd) i(vdvdd) i(vramp) v(neutral_h) v(neutral_hb) v(high_h) v(high_hb) v(low_h) v(low_hb)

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

* power-up without DVDD
tran 0.1n 2u 0 1n uic
meas tran neutral_h_end find v(neutral_h) at=$&t_end
meas tran high_h_end find v(high_h) at=$&t_end
meas tran low_h_end find v(low_h) at=$&t_end
meas tran neutral_hb_end find v(neutral_hb) at=$&t_end
meas tran high_hb_end find v(high_hb) at=$&t_end
meas tran low_hb_end find v(low_hb) at=$&t_end
let powerup_out_h_v = max(max(neutral_h_end, high_h_end), low_h_end)
let powerup_out_hb_v = min(min(neutral_hb_end, high_hb_end), low_hb_end)
echo "powerup_out_h_v = $&powerup_out_h_v"
echo "powerup_out_hb_v = $&powerup_out_hb_v"
meas tran ramp_idle avg i(vramp) from=$&t_quiet to=$&t_end
let powerup_idle_na = abs(ramp_idle)*1e9
echo "powerup_idle_na = $&powerup_idle_na"
rusage time
.endc
.end
