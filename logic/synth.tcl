yosys -import

set liberty $::env(STDCELL_LIB)
set out $::env(LOGIC_OUT)

read_liberty -lib $liberty
read_verilog -sv rtl/trim_sar.sv
hierarchy -check -top trim_sar
synth -top trim_sar -flatten
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $out/trim_sar.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/trim_sar.v
