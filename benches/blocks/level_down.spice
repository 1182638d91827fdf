Isalt level_down block bench

.option method=gear reltol=1e-4
.param tr=300p thigh=5n
.param t_init=2n t_set=20n t_reset=540n t_stop=1060n

* supplies
vdvdd dvdd 0 {dvdd}
vvss vss 0 0

* comparator outputs at AVDD level with 300 ps edges: reset, set, hold, reset, hold
vp outp_src 0 pwl(0 0 {t_set} 0 {t_set+tr} {vdd} {t_set+thigh} {vdd} {t_set+thigh+tr} 0)
vn outn_src 0 pwl(0 0 {t_init} 0 {t_init+tr} {vdd} {t_init+thigh} {vdd} {t_init+thigh+tr} 0
+ {t_reset} 0 {t_reset+tr} {vdd} {t_reset+thigh} {vdd} {t_reset+thigh+tr} 0)
rp outp_src outp 50
rn outn_src outn 50

* 20 fF stands for the output pin wiring and the next gate
xshift outp outn out dvdd vss level_down
cout out 0 20f

.csparam avdd_half={vdd/2}
.csparam dvdd_half={dvdd/2}
.csparam t_set_c={t_set}
.csparam t_reset_c={t_reset}
.csparam t_set_hold={t_reset-1n}
.csparam t_reset_hold={t_stop-1n}
.csparam t_set_quiet={t_set+20n}
.csparam t_reset_quiet={t_reset+20n}

.control
set num_threads=1
save v(outp) v(outn) v(out) i(vdvdd)
tran 5p 1060n 0 1n

* delays
meas tran p_rise when v(outp)=$&avdd_half rise=1
meas tran n_rise when v(outn)=$&avdd_half rise=2
meas tran out_rise when v(out)=$&dvdd_half rise=1 from=$&t_set_c
meas tran out_fall when v(out)=$&dvdd_half fall=1 from=$&t_reset_c
let set_ns = (out_rise - p_rise)*1e9
let reset_ns = (out_fall - n_rise)*1e9
let delay_max_ns = max(set_ns, reset_ns)
echo "set_ns = $&set_ns"
echo "reset_ns = $&reset_ns"
echo "delay_max_ns = $&delay_max_ns"

* hold over 500 ns with both inputs low
meas tran high_min min v(out) from=$&t_set_quiet to=$&t_set_hold
meas tran low_max max v(out) from=$&t_reset_quiet to=$&t_reset_hold
let hold_high_v = high_min
let hold_low_v = low_max
echo "hold_high_v = $&hold_high_v"
echo "hold_low_v = $&hold_low_v"

* idle DVDD current in each state
meas tran idle_high avg i(vdvdd) from=$&t_set_quiet to=$&t_set_hold
meas tran idle_low avg i(vdvdd) from=$&t_reset_quiet to=$&t_reset_hold
let idle_high_na = abs(idle_high)*1e9
let idle_low_na = abs(idle_low)*1e9
echo "idle_high_na = $&idle_high_na"
echo "idle_low_na = $&idle_low_na"
rusage time
.endc
.end
