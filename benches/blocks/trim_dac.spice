* trim_dac block bench

* step AVDD by 300 mV toward the middle of its 3.0 to 3.6 V range
.param avdd_step = {vdd > 3.45 ? -0.3 : 0.3}

* supplies, AVDD ramped from zero to show the bias starting by itself
VAVDD avdd 0 pwl(0 0 200n {vdd} 9u {vdd} 9.1u {vdd + avdd_step})
VIDD avdd avdd_dut 0
VDVDD dvdd 0 {dvdd}

XDUT da db vbp code4 code3 code2 code1 code0 avdd_dut dvdd 0 trim_dac

* comparator tail as the VBP load
XTAIL tail vbp avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=100
VTAIL tail 0 1.5

* pair drains held at 1.0 V
* DA moves to 0.8 V and 1.3 V at full scale, then both nodes get a 100 mV trapezoid
* Each level is held for 1.2 us, because VBN takes a few hundred ns to recover from the step through
* the sinks' gate-drain capacitance, and a shorter hold reads that recovery as output conductance.
VDA da 0 pwl(0 1 5u 1 5.01u 0.8 6.25u 0.8 6.26u 1.3 7.49u 1.3 7.5u 1
+ 8.2u 1 8.205u 1.1 8.21u 1.1 8.215u 1)
VDB db 0 pwl(0 1 8.5u 1 8.505u 1.1 8.51u 1.1 8.515u 1)

* code 00000, 00001 at 3 us, 11111 at 4 us, 10000 at 7.6 us
VCODE0 code0_drive 0 pwl(0 0 3u 0 3.0002u {dvdd} 7.6u {dvdd} 7.6002u 0)
VCODE1 code1_drive 0 pwl(0 0 4u 0 4.0002u {dvdd} 7.6u {dvdd} 7.6002u 0)
VCODE2 code2_drive 0 pwl(0 0 4u 0 4.0002u {dvdd} 7.6u {dvdd} 7.6002u 0)
VCODE3 code3_drive 0 pwl(0 0 4u 0 4.0002u {dvdd} 7.6u {dvdd} 7.6002u 0)
VCODE4 code4_drive 0 pwl(0 0 4u 0 4.0002u {dvdd})
RCODE0 code0_drive code0 50
RCODE1 code1_drive code1 50
RCODE2 code2_drive code2 50
RCODE3 code3_drive code3 50
RCODE4 code4_drive code4 50

.control
set num_threads=1
save i(VIDD) i(VTAIL) i(VDA) i(VDB)
save v(vbp)
tran 0.5n 10u 0 1n

let sink_a = -i(VDA)
let sink_b = -i(VDB)

* settled currents
meas tran tail avg i(VTAIL) from=2.8u to=2.95u
meas tran supply avg i(VIDD) from=2.8u to=2.95u
meas tran zero avg sink_a from=2.8u to=2.95u
meas tran unit avg sink_a from=3.8u to=3.95u
meas tran full avg sink_a from=4.8u to=4.95u
meas tran full_low avg sink_a from=6.15u to=6.24u
meas tran full_high avg sink_a from=7.4u to=7.48u
meas tran mid avg sink_a from=8u to=8.15u
meas tran pedestal avg sink_b from=8u to=8.15u
* The bias resistor's current follows VBP, so the bias step is read at the pin and not from a device,
* whose name the extracted netlist does not keep.
meas tran bias_before avg v(vbp) from=8.8u to=8.95u
meas tran bias_after avg v(vbp) from=9.8u to=9.95u

* drain capacitance from the up and down ramps (20 V/us), which cancels the output conductance
meas tran da_up avg sink_a from=8.2u to=8.205u
meas tran da_down avg sink_a from=8.21u to=8.215u
meas tran db_up avg sink_b from=8.5u to=8.505u
meas tran db_down avg sink_b from=8.51u to=8.515u

* bias settling after power-up, the pedestal's current within 1% of its final value
* AVDD reaches its level at 200 ns. A run still outside 1% at 2.95 us prints no number, so its row fails.
let settle_error = abs(sink_b / pedestal - 1)
meas tran settled_at when settle_error=0.01 cross=last from=0 to=2.95u
meas tran error_end find settle_error at=2.95u

let tail_ua = tail * 1e6
let static_ua = supply * 1e6
let zero_ua = zero * 1e6
let unit_ua = unit * 1e6
let fullscale_ua = full * 1e6
let pedestal_ua = pedestal * 1e6
let mid_minus_pedestal_ua = (mid - pedestal) * 1e6
let fullscale_pct = 100 * full / (tail / 2)
let vbp_v = bias_before
let bias_step_pct = 100 * abs(bias_after - bias_before) / bias_before
let da_rout_mohm = 1e-6 * 0.5 / (full_high - full_low)
let sink_range_pct = 100 * (full_high - full_low) / full
let da_ff = 1e15 * (da_up - da_down) / 2 / 20e6
let db_ff = 1e15 * (db_up - db_down) / 2 / 20e6

echo "tail_ua = $&tail_ua"
echo "vbp_v = $&vbp_v"
echo "bias_step_pct = $&bias_step_pct"
echo "static_ua = $&static_ua"
echo "zero_ua = $&zero_ua"
echo "unit_ua = $&unit_ua"
echo "fullscale_ua = $&fullscale_ua"
echo "fullscale_pct = $&fullscale_pct"
echo "pedestal_ua = $&pedestal_ua"
echo "mid_minus_pedestal_ua = $&mid_minus_pedestal_ua"
echo "da_rout_mohm = $&da_rout_mohm"
echo "sink_range_pct = $&sink_range_pct"
echo "da_ff = $&da_ff"
echo "db_ff = $&db_ff"
if error_end < 0.01
  let bias_settle_us = (settled_at - 200n) * 1e6
  echo "bias_settle_us = $&bias_settle_us"
else
  echo "bias_settle_us = unsettled"
end
rusage time
.endc

.end
