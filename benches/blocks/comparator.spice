Isalt comparator block testbench

.param vinn = 0.25
.param vinp = 0.25
.param code0_level = 0
.param t_inh_fall = 0.5n
.param t_strobe = 10n
.param t_strobe_end = 15n
.param t_inh_rise = 16n
.param inh_shut = {vdd}
.param edge = 200p

* supplies
Vavdd avdd 0 {vdd}
Vsense avdd avdd_dut 0
Vdvdd dvdd 0 {dvdd}

* DAC and bias branch as in the macro, mid-scale code 10000
* The splits carry the DAC's share of each drain node, so that the comparator's own capacitance is read apart.
Xdac da_dac db_dac vbp code4 code3 code2 code1 code0 avdd dvdd 0 trim_dac
Vsplit_da da da_dac 0
Vsplit_db db db_dac 0
Vcode4 code4 0 {dvdd}
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 {code0_level}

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
Vinh inh_src 0 dc 0 pulse({inh_shut} 0 {t_inh_fall} {edge} {edge} {t_inh_rise - t_inh_fall - edge} 510n)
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
save v(outp) v(outn) v(da) v(db) v(clk_h) v(inn) i(vsense) i(vtest) i(vsplit_da) i(vsplit_db)

let half = @vavdd[dc] / 2
set half = $&half
let inn_level = @vref[dc]
set inn_level = $&inn_level
let dvdd_level = @vcode4[dc]
set dvdd_level = $&dvdd_level
let vdd_level = @vavdd[dc]
set vdd_level = $&vdd_level

* node capacitance in the track state, less the DAC's share and the 20 fF load on the outputs
alter @iprobe_da[acmag] = 1
ac lin 1 100meg 100meg
let admittance = -(1 + i(vsplit_da)) / v(da)
let da_ff = imag(admittance) / (2 * pi * 100e6) * 1e15
let admittance = i(vsplit_da) / v(da)
let dac_da_ff = imag(admittance) / (2 * pi * 100e6) * 1e15
echo "da_ff = $&da_ff"
echo "dac_da_ff = $&dac_da_ff"
alter @iprobe_da[acmag] = 0

alter @iprobe_db[acmag] = 1
ac lin 1 100meg 100meg
let admittance = -(1 + i(vsplit_db)) / v(db)
let db_ff = imag(admittance) / (2 * pi * 100e6) * 1e15
let admittance = i(vsplit_db) / v(db)
let dac_db_ff = imag(admittance) / (2 * pi * 100e6) * 1e15
echo "db_ff = $&db_ff"
echo "dac_db_ff = $&dac_db_ff"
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
* reset clears the analysis time, so each stretch prints its own before it
rusage time
reset
tran 2p 60n 0 20p
meas tran tail_on avg i(vsense) from=9n to=9.9n
meas tran t_clk when v(clk_h) = $half rise=1
meas tran t_win when v(outp) = 1.3 rise=1
meas tran hold_win min v(outp) from=12n to=15n
meas tran hold_lose max v(outn) from=12n to=15n
meas tran after max v(outp) from=15.9n to=16n
let tail_ua = tail_on * 1e6
let regen = (t_win - t_clk) * 1e9
echo "tail_ua = $&tail_ua"
echo "regen_avalanche_ns = $&regen"
set hold_min = $&hold_win
set loser_max = $&hold_lose
set released = $&after
if hold_win < hold_lose
  let wrong = $wrong + 1
  set wrong = $&wrong
end

* off current, read 400 ns after INH rises
* CS and X take about 200 ns to settle after the window closes. The 50 us off period averages that away,
* so the figure is the settled current.
rusage time
reset
tran 20p 500n 0 1n
meas tran tail_off avg i(vsense) from=400n to=500n
let tail_off_ua = abs(tail_off) * 1e6
echo "tail_off_ua = $&tail_off_ua"

* dark anode at TEST
alterparam vinp = 0
rusage time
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

* trip point by bisection at code 10000, then at 10001 within 10 mV of it for the LSB
* Each decision is read just before CLK falls. The second round keeps INH low from the start, so the
* transient begins from the operating point with the window open and reads the settled LSB.
foreach window_open 0 1
  if $window_open > 0
    alterparam inh_shut = 0
  end
  set low = -0.02
  set high = 0.02
  set steps = 14
  set pass = 0
  foreach code_level 0 $dvdd_level
    set step = 0
    while $step < $steps
      let level = $inn_level + ($low + $high) / 2
      set level = $&level
      alterparam vinp = $level
      alterparam code0_level = $code_level
      rusage time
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
    if $pass = 0
      let trip = ($low + $high) / 2
      set trip = $&trip
      set trip_mid_mv = $trip_mv
      let bound = $trip - 0.01
      set low = $&bound
      let bound = $trip + 0.01
      set high = $&bound
      set steps = 12
    end
    set pass = 1
  end
  let lsb = abs($trip_mv - $trip_mid_mv)
  if $window_open = 0
    echo "trip_mv = $trip_mid_mv"
    echo "trip_code17_mv = $trip_mv"
    set lsb_mv = $&lsb
    set trip_strobe = $trip
  else
    echo "trip_settled_mv = $trip_mid_mv"
    set lsb_settled_mv = $&lsb
  end
end
alterparam code0_level = 0
alterparam inh_shut = $vdd_level
set trip = $trip_strobe
let lsb_error = 100 * abs($lsb_mv - $lsb_settled_mv) / $lsb_settled_mv
echo "lsb_mv = $lsb_mv"
echo "lsb_settled_mv = $lsb_settled_mv"
echo "lsb_strobe_error_pct = $&lsb_error"

* 1 mV either side of the trip point
set regen_1mv = 0
foreach side 1 -1
  let level = $inn_level + $trip + $side * 1m
  alterparam vinp = $&level
  rusage time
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
