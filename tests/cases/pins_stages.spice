* Stages for the first-stage search of benches/pins.py
.include pins_cells.spice

.subckt shifter IN OUT DVDD AVDD VSS
* input inverter, and a pull-down on the latch that IN gates directly
xinput_p in_b IN DVDD DVDD sg13_lv_pmos w=2u l=0.13u
xinput_n in_b IN VSS VSS sg13_lv_nmos
+ w = 1u l = 0.13u
xdown_a a IN VSS VSS sg13_hv_nmos w=4u l=0.45u
xdown_b b in_b VSS VSS sg13_hv_nmos w=4u l=0.45u
xup_a a b AVDD AVDD sg13_hv_pmos w=1u l=0.4u
xup_b b a AVDD AVDD sg13_hv_pmos w=1u l=0.4u
xout OUT a AVDD AVDD sg13_hv_pmos w=1u l=0.4u
xout_n OUT a VSS VSS sg13_hv_nmos w=1u l=0.4u
.ends shifter

.subckt top A B C D OUT1 OUT2 OUT3 OUT4 DVDD AVDD VSS
xshift A OUT1 DVDD AVDD VSS shifter
xnor OUT2 A B DVDD VSS nor2
xnand OUT3 C A DVDD VSS nand2
* D reaches OUT4 only through a pass gate, which is no stage of D
xpass_n D C OUT4 VSS sg13_lv_nmos w=1u l=0.13u
xpass_p D net_c OUT4 DVDD sg13_lv_pmos w=1u l=0.13u
cload OUT4 VSS 1f
.ends top
