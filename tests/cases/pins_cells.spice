* Gates for tests/cases/pins_stages.spice, A on the supply side of each series stack

.subckt nor2 Y A B VDD VSS
xp_a mid A VDD VDD sg13_lv_pmos w=2u l=0.13u
xp_b Y B mid VDD sg13_lv_pmos w=2u l=0.13u
xn_a Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
xn_b Y B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

.subckt nand2 Y A B VDD VSS
xp_a Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
xp_b Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
xn_b Y B mid VSS sg13_lv_nmos w=1u l=0.13u
xn_a mid A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
