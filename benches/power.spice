Isalt power: four periods at code 11111, avalanches in the first and third
.include ../build/logic/trim_sar.spice
.include board.spice
.option method=gear

* supplies
vavdd avdd_supply 0 {vdd}
vdvdd dvdd_supply 0 {dvdd}
vtest test_supply 0 0
vcathode cathode_supply 0 19.44
vvref vref_supply 0 0.25

* Code 11111 is the most that a trim can leave drawing from the supplies. It is loaded on a CLK pulse at
* 10 ns, and LOAD stays high, so every gate's falling CLK edge loads it again. The first gate comes an off
* period later, once VBN has settled on the new code.
vload load_drive 0 {dvdd}
vcode_in4 code_in4_drive 0 {dvdd}
vcode_in3 code_in3_drive 0 {dvdd}
vcode_in2 code_in2_drive 0 {dvdd}
vcode_in1 code_in1_drive 0 {dvdd}
vcode_in0 code_in0_drive 0 {dvdd}
vcal cal_drive 0 0
vrstn rstn_drive 0 pwl(0 0 5n 0 5.2n {dvdd})

* gates every 510 ns from 510 ns
vrst rst_drive 0 pulse(0 {dvdd} 510n 0.2n 0.2n 2.3n 510n)
vinh inh_drive 0 pulse({dvdd} 0 510.5n 0.2n 0.2n 15.3n 510n)
vclk clk_drive 0 pwl(0 0 10n 0 10.2n {dvdd} 15n {dvdd} 15.2n 0 520n 0 520.2n {dvdd} 525n {dvdd} 525.2n 0) r=15.2n

* counter clock at 100 MHz from RST rising to INH rising
vcounter counter_clock_drive 0 pwl(0 0 510n 0 510.2n {dvdd} 515n {dvdd} 515.2n 0 520n 0 520.2n {dvdd}
+ 525n {dvdd} 525.2n 0 1020n 0) r=510n
vtrigger trigger 0 pwl(0 0 514n 0 514.05n 1 514.1n 0 1539n 0 1539.05n 1 1539.1n 0)

xboard avdd_supply dvdd_supply test_supply cathode_supply vref_supply
+ rst_drive inh_drive clk_drive cal_drive load_drive rstn_drive
+ code_in4_drive code_in3_drive code_in2_drive code_in1_drive code_in0_drive
+ counter_clock_drive trigger out code4 code3 code2 code1 code0 done isalt_board

.tran 1n 2550n 0 20n
.control
save i(v.xboard.vsense_avdd) i(v.xboard.vsense_dvdd) v(out) v(avdd_supply) v(dvdd_supply) v(code4) v(code3)
+ v(code2) v(code1) v(code0)
run
meas tran avdd_current avg i(v.xboard.vsense_avdd) from=510n to=2550n
meas tran dvdd_current avg i(v.xboard.vsense_dvdd) from=510n to=2550n
meas tran avdd_level avg v(avdd_supply) from=510n to=2550n
meas tran dvdd_level avg v(dvdd_supply) from=510n to=2550n
meas tran bit_avalanche find v(out) at=1010n
meas tran bit_dark find v(out) at=1520n
meas tran code_low min v(code4) from=510n to=2550n
let code_level = code_low
foreach bit 3 2 1 0
  meas tran code_low min v(code$bit) from=510n to=2550n
  let code_level = min(code_level, code_low)
end
let avdd_power = avdd_current * avdd_level * 1e6
let dvdd_power = dvdd_current * dvdd_level * 1e6
let total_power = avdd_power + dvdd_power
echo "avdd_uw = $&avdd_power"
echo "dvdd_uw = $&dvdd_power"
echo "total_uw = $&total_power"
echo "out_after_avalanche_v = $&bit_avalanche"
echo "out_after_dark_v = $&bit_dark"
echo "code_lowest_bit_v = $&code_level"
rusage time
.endc
.end
