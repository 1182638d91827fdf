Isalt power: four periods at the default code, avalanches in the first and third
.include ../build/logic/trim_sar.spice
.include board.spice
.option method=gear

* supplies
vavdd avdd_supply 0 {vdd}
vdvdd dvdd_supply 0 {dvdd}
vtest test_supply 0 0
vcathode cathode_supply 0 19.44
vvref vref_supply 0 0.25

* gates every 510 ns from 100 ns
vrst rst_drive 0 pulse(0 {dvdd} 100n 0.2n 0.2n 2.3n 510n)
vinh inh_drive 0 pulse({dvdd} 0 100.5n 0.2n 0.2n 15.3n 510n)
vclk clk_drive 0 pulse(0 {dvdd} 110n 0.2n 0.2n 4.8n 510n)
vcal cal_drive 0 0
vload load_drive 0 0
vrstn rstn_drive 0 pwl(0 0 5n 0 5.2n {dvdd})
vcode_in4 code_in4_drive 0 0
vcode_in3 code_in3_drive 0 0
vcode_in2 code_in2_drive 0 0
vcode_in1 code_in1_drive 0 0
vcode_in0 code_in0_drive 0 0

* counter clock at 100 MHz from RST rising to INH rising
vcounter counter_clock_drive 0 pwl(0 0 100n 0 100.2n {dvdd} 105n {dvdd} 105.2n 0 110n 0 110.2n {dvdd}
+ 115n {dvdd} 115.2n 0 510n 0) r=0
vtrigger trigger 0 pwl(0 0 104n 0 104.05n 1 104.1n 0 1129n 0 1129.05n 1 1129.1n 0)

xboard avdd_supply dvdd_supply test_supply cathode_supply vref_supply
+ rst_drive inh_drive clk_drive cal_drive load_drive rstn_drive
+ code_in4_drive code_in3_drive code_in2_drive code_in1_drive code_in0_drive
+ counter_clock_drive trigger out code4 code3 code2 code1 code0 done isalt_board

.tran 1n 2140n 0 20n
.control
save i(v.xboard.vsense_avdd) i(v.xboard.vsense_dvdd) v(out) v(avdd_supply) v(dvdd_supply)
run
meas tran avdd_current avg i(v.xboard.vsense_avdd) from=100n to=2140n
meas tran dvdd_current avg i(v.xboard.vsense_dvdd) from=100n to=2140n
meas tran avdd_level avg v(avdd_supply) from=100n to=2140n
meas tran dvdd_level avg v(dvdd_supply) from=100n to=2140n
meas tran bit_avalanche find v(out) at=600n
meas tran bit_dark find v(out) at=1110n
let avdd_power = avdd_current * avdd_level * 1e6
let dvdd_power = dvdd_current * dvdd_level * 1e6
let total_power = avdd_power + dvdd_power
echo "avdd_uw = $&avdd_power"
echo "dvdd_uw = $&dvdd_power"
echo "total_uw = $&total_power"
echo "out_after_avalanche_v = $&bit_avalanche"
echo "out_after_dark_v = $&bit_dark"
rusage time
.endc
.end
