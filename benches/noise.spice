Isalt input noise: comparator tracking with the tail on, estimated from .noise
.include spad.spice

* The noise of the clocked comparator is an estimate from .noise at the track operating point,
* since ngspice has no periodic noise analysis and its devices are silent in a transient.
* We integrate from 1 kHz to 330 MHz, half the inverse of the 1.5 ns that the latch integrates
* before it regenerates.

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vtest test 0 0
vcathode cathode 0 19.44
vtrigger trigger 0 0
vvref vref_supply 0 0.25
rvref vref_supply vref 10k

* armed and tracking: reset open, inhibit off, tail on, latch outputs held low
vrst_h rst_h 0 0
vinh_hb inh_hb 0 {vdd}
vinh_h inh_h 0 0
vclk_h clk_h 0 0
vclk_hb clk_hb 0 {vdd}

* mid-scale code
vcode4 code4 0 {dvdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* anode with the SPAD and its wiring; the input source sits between the anode and the pair
xspad anode cathode trigger spad
cwire_anode anode 0 17f
xquench anode test rst_h inh_hb avdd 0 quench
vin anode inp dc 0 ac 1
xcomparator inp vref test da db outp outn clk_h clk_hb inh_h vbp avdd 0 comparator
xdac da db vbp code4 code3 code2 code1 code0 avdd dvdd 0 trim_dac
cwire_da da 0 7f
cwire_db db 0 7f

.control
noise v(da, db) vin dec 20 1k 330meg
setplot noise2
let total_uv = inoise_total * 1e6
echo "input_noise_uv = $&total_uv"
rusage time
.endc
.end
