Isalt model parameters: the analog core with its level shifters, one gate at each code
* benches/model.py adds the header, the netlist and the parameters below this title.

* supplies and pins from ideal sources, without the board
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vtest test 0 {test_level}
vvref vref_supply 0 0.25
rvref vref_supply vref 10k
vcathode cathode 0 {cathode}

* one gate, 200 ps edges through 50 ohm, RST rising at t_start
vrst rst_drive 0 pwl(0 0 {t_start} 0 {t_start + 0.2n} {dvdd} {t_start + 2.5n} {dvdd} {t_start + 2.7n} 0)
vinh inh_drive 0 pwl(0 {dvdd * (1 - track)} {t_start + 0.5n} {dvdd * (1 - track)} {t_start + 0.7n} 0 {t_start + 16n} 0 {t_start + 16.2n} {dvdd})
vclk clk_drive 0 pwl(0 0 {t_start + 10n} 0 {t_start + 10.2n} {dvdd})
rrst rst_drive rst 50
rinh inh_drive inh 50
rclk clk_drive clk 50

* control inputs to AVDD as in the macro
xinh_invert inh_b inh dvdd 0 sg13g2_inv_4
xshift_inh inh_b inh_hb inh_h dvdd avdd 0 vbp level_up
xshift_rst rst rst_h rst_hb dvdd avdd 0 vbp level_up
xshift_clk clk clk_h clk_hb dvdd avdd 0 vbp level_up

* SPAD junction at the trim bias, with the anode wiring
cjunction anode cathode {1.465p / sqrt(1 + cathode / 0.99)}
cwire_anode anode 0 17f

* vinput carries the ac input of the transconductance run; vsense_tail the comparator's AVDD current
xquench anode test rst_h inh_hb avdd 0 quench
vinput anode input dc 0 ac 0
vsense_tail avdd avdd_comparator 0
xcomparator input vref test da db outp outn clk_h clk_hb inh_h vbp avdd_comparator 0 comparator

* the splits carry the sink currents of each drain
xdac da_dac db_dac vbp code4 code3 code2 code1 code0 avdd dvdd 0 trim_dac
vsplit_da da da_dac 0
vsplit_db db db_dac 0
vcode4 code4 0 {dvdd * code_bit4}
vcode3 code3 0 {dvdd * code_bit3}
vcode2 code2 0 {dvdd * code_bit2}
vcode1 code1 0 {dvdd * code_bit1}
vcode0 code0 0 {dvdd * code_bit0}
iprobe_da 0 da dc 0 ac 0

* wiring and next stage as in the macro
cwire_da da 0 3.4f
cwire_db db 0 3.4f
cwire_outp outp 0 10f
cwire_outn outn 0 10f
xshift_out outp outn out dvdd 0 level_down
cout out 0 20f

* The strobe runs close this short across the latch outputs, so that the latch cannot decide while the
* sink currents are measured, whatever the input. The outputs still rise together as at a trip point.
rlatch_short outp outn {latch_short}

.option method=gear reltol=1e-4
