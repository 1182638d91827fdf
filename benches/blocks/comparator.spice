Isalt comparator block testbench

.param ibias = 5u
.param unit = {ibias / 8}
.param code = 16
.param pedestal = 15.5
.param vinn = 0.25
.param vinp = 0.25
.param t_inh_fall = 0.5n
.param t_strobe = 10n
.param t_strobe_end = 15n
.param t_inh_rise = 16n
.param edge = 200p

* supplies
Vavdd avdd 0 {vdd}
Vsense avdd avdd_dut 0

* VBP reference, four units as in the bias branch
Ibias vbp 0 {ibias}
XMref vbp vbp avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=4

* DAC stand-in, ideal sinks that fold to zero below 0.1 V
Bsink_a da 0 I = {code * unit} * tanh(max(v(da), 0) / 0.1)
Bsink_b db 0 I = {pedestal * unit} * tanh(max(v(db), 0) / 0.1)

* inputs
Vref vref 0 {vinn}
Rref vref inn 10k
Vtest test 0 dc 0 ac 0
Vinp inp 0 {vinp}

* The dc values give the armed track state for op and ac, and the
* pulse starts each transient inhibited.
Vclk clk_src 0 dc 0 pulse(0 {vdd} {t_strobe} {edge} {edge} {t_strobe_end - t_strobe - edge} 510n)
Rclk clk_src clk_h 50
Vclkb clkb_src 0 dc {vdd} pulse({vdd} 0 {t_strobe} {edge} {edge} {t_strobe_end - t_strobe - edge} 510n)
Rclkb clkb_src clk_hb 50
Vinh inh_src 0 dc 0 pulse({vdd} 0 {t_inh_fall} {edge} {edge} {t_inh_rise - t_inh_fall - edge} 510n)
Rinh inh_src inh_h 50

Xdut inp inn test da db outp outn clk_h clk_hb inh_h vbp avdd_dut 0 comparator

* level_down input load
Cload_p outp 0 20f
Cload_n outn 0 20f

* capacitance probes
Iprobe_da da 0 dc 0 ac 0
Iprobe_db db 0 dc 0 ac 0
Iprobe_outp outp 0 dc 0 ac 0
Iprobe_outn outn 0 dc 0 ac 0

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(da) v(db) v(clk_h) v(inn) i(vsense) i(vtest)

* pair at balance, armed track state
* Device names hold only on the schematic netlist.
op
let pair_gm = @n.xdut.xminp.nsg13_hv_pmos[gm]
let pair_id = @n.xdut.xminp.nsg13_hv_pmos[ids]
let pair_vsg = @n.xdut.xminp.nsg13_hv_pmos[vgs]
let pair_vth = @n.xdut.xminp.nsg13_hv_pmos[vth]
let pair_vsd = @n.xdut.xminp.nsg13_hv_pmos[vds]
let pair_vdsat = @n.xdut.xminp.nsg13_hv_pmos[vdss]
let gm_us = pair_gm * 1e6
let pair_ua = abs(pair_id) * 1e6
let pair_overdrive_v = abs(pair_vsg) - abs(pair_vth)
let pair_headroom_v = abs(pair_vsd) - abs(pair_vdsat)
let lsb_mv = @ibias[dc] / 8 / pair_gm * 1e3
let half = @vavdd[dc] / 2
set half = $&half
let inn_level = @vref[dc]
set inn_level = $&inn_level
echo "gm_us = $&gm_us"
echo "pair_ua = $&pair_ua"
echo "pair_overdrive_v = $&pair_overdrive_v"
echo "pair_headroom_v = $&pair_headroom_v"
echo "lsb_mv = $&lsb_mv"

* node capacitance in the track state, less the 20 fF load on the outputs
alter @iprobe_da[acmag] = 1
ac lin 1 100meg 100meg
let admittance = -1 / v(da)
let da_ff = imag(admittance) / (2 * pi * 100e6) * 1e15
echo "da_ff = $&da_ff"
alter @iprobe_da[acmag] = 0

alter @iprobe_db[acmag] = 1
ac lin 1 100meg 100meg
let admittance = -1 / v(db)
let db_ff = imag(admittance) / (2 * pi * 100e6) * 1e15
echo "db_ff = $&db_ff"
alter @iprobe_db[acmag] = 0

alter @iprobe_outp[acmag] = 1
ac lin 1 100meg 100meg
let admittance = -1 / v(outp)
let outp_ff = imag(admittance) / (2 * pi * 100e6) * 1e15 - 20
echo "outp_ff = $&outp_ff"
alter @iprobe_outp[acmag] = 0

alter @iprobe_outn[acmag] = 1
ac lin 1 100meg 100meg
let admittance = -1 / v(outn)
let outn_ff = imag(admittance) / (2 * pi * 100e6) * 1e15 - 20
echo "outn_ff = $&outn_ff"
alter @iprobe_outn[acmag] = 0

* VREF filter capacitor, seen from TEST
alter @vtest[acmag] = 1
ac lin 1 100meg 100meg
let cref_current = -i(vtest)
let cref_pf = imag(cref_current / (1 - v(inn))) / (2 * pi * 100e6) * 1e12
echo "cref_pf = $&cref_pf"
alter @vtest[acmag] = 0

* avalanche, tail current on and off
set wrong = 0
let level = $inn_level + 0.22
alterparam vinp = $&level
reset
tran 2p 60n 0 20p
meas tran tail_on avg i(vsense) from=9n to=9.9n
meas tran tail_off avg i(vsense) from=50n to=60n
meas tran t_clk when v(clk_h) = $half rise=1
meas tran t_win when v(outp) = 1.3 rise=1
meas tran hold_win min v(outp) from=12n to=15n
meas tran hold_lose max v(outn) from=12n to=15n
meas tran after max v(outp) from=15.9n to=16n
let tail_ua = tail_on * 1e6
let tail_off_ua = abs(tail_off) * 1e6
let regen = (t_win - t_clk) * 1e9
echo "tail_ua = $&tail_ua"
echo "tail_off_ua = $&tail_off_ua"
echo "regen_avalanche_ns = $&regen"
set hold_min = $&hold_win
set loser_max = $&hold_lose
set released = $&after
if hold_win < hold_lose
  let wrong = $wrong + 1
  set wrong = $&wrong
end

* dark anode at TEST
alterparam vinp = 0
reset
tran 2p 17n 0 20p
meas tran t_clk when v(clk_h) = $half rise=1
meas tran t_win when v(outn) = 1.3 rise=1
meas tran hold_win min v(outn) from=12n to=15n
meas tran hold_lose max v(outp) from=12n to=15n
meas tran after max v(outn) from=15.9n to=16n
let regen = (t_win - t_clk) * 1e9
echo "regen_dark_ns = $&regen"
let worst = min($hold_min, hold_win)
set hold_min = $&worst
let worst = max($loser_max, hold_lose)
set loser_max = $&worst
let worst = max($released, after)
set released = $&worst
if hold_win < hold_lose
  let wrong = $wrong + 1
  set wrong = $&wrong
end

* trip point by bisection, decision read just before CLK falls
set low = -0.02
set high = 0.02
set step = 0
while $step < 14
  let level = $inn_level + ($low + $high) / 2
  set level = $&level
  alterparam vinp = $level
  reset
  tran 2p 14.9n 0 20p
  meas tran decided_p find v(outp) at=14.8n
  meas tran decided_n find v(outn) at=14.8n
  meas tran inn_strobe find v(inn) at=9.9n
  let trip_mv = ($level - inn_strobe) * 1e3
  set trip_mv = $&trip_mv
  let middle = ($low + $high) / 2
  if decided_p > decided_n
    set high = $&middle
  else
    set low = $&middle
  end
  let step = $step + 1
  set step = $&step
end
let trip = ($low + $high) / 2
set trip = $&trip
echo "trip_mv = $trip_mv"

* 1 mV either side of the trip point
set regen_1mv = 0
foreach side 1 -1
  let level = $inn_level + $trip + $side * 1m
  alterparam vinp = $&level
  reset
  tran 2p 17n 0 20p
  meas tran t_clk when v(clk_h) = $half rise=1
  meas tran inn_strobe find v(inn) at=9.9n
  if $side > 0
    meas tran t_win when v(outp) = 1.3 rise=1
    meas tran hold_win min v(outp) from=13n to=15n
    meas tran hold_lose max v(outn) from=13n to=15n
    meas tran after max v(outp) from=15.9n to=16n
  else
    meas tran t_win when v(outn) = 1.3 rise=1
    meas tran hold_win min v(outn) from=13n to=15n
    meas tran hold_lose max v(outp) from=13n to=15n
    meas tran after max v(outn) from=15.9n to=16n
  end
  let worst = max($regen_1mv, (t_win - t_clk) * 1e9)
  set regen_1mv = $&worst
  let worst = min($hold_min, hold_win)
  set hold_min = $&worst
  let worst = max($loser_max, hold_lose)
  set loser_max = $&worst
  let worst = max($released, after)
  set released = $&worst
  if hold_win < hold_lose
    let wrong = $wrong + 1
    set wrong = $&wrong
  end
  let inn_kick_mv = (inn_strobe - $inn_level) * 1e3
  set inn_kick = $&inn_kick_mv
end

echo "regen_1mv_ns = $regen_1mv"
echo "hold_min_v = $hold_min"
echo "loser_max_v = $loser_max"
echo "released_v = $released"
echo "inn_kick_mv = $inn_kick"
echo "wrong_decisions = $wrong"
rusage time
.endc

.end
