v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -300 0 0 {name=p1 lab=DA}
C {iopin.sym} -900 -260 0 0 {name=p2 lab=DB}
C {opin.sym} -900 -220 0 0 {name=p3 lab=VBP}
C {ipin.sym} -900 -180 0 0 {name=p4 lab=CODE4}
C {ipin.sym} -900 -140 0 0 {name=p5 lab=CODE3}
C {ipin.sym} -900 -100 0 0 {name=p6 lab=CODE2}
C {ipin.sym} -900 -60 0 0 {name=p7 lab=CODE1}
C {ipin.sym} -900 -20 0 0 {name=p8 lab=CODE0}
C {iopin.sym} -900 20 0 0 {name=p9 lab=AVDD}
C {iopin.sym} -900 60 0 0 {name=p10 lab=VSS}
T {one diode on the resistor, so no start-up circuit} -120 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MREF1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VBP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 0 0 0 {name=MREF2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 180 30 0 1 {name=l7 lab=VBP}
C {lab_pin.sym} 180 0 0 1 {name=l8 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MREF3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 340 30 0 1 {name=l11 lab=VBP}
C {lab_pin.sym} 340 0 0 1 {name=l12 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MREF4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 500 30 0 1 {name=l15 lab=VBP}
C {lab_pin.sym} 500 0 0 1 {name=l16 lab=AVDD}
T {VBP reference, 4 tail units, 5 uA} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 200 0 0 {name=RBIAS w=0.5e-6 l=93.5e-6 model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 160 170 0 1 {name=l17 lab=VBP}
C {lab_pin.sym} 160 230 0 1 {name=l18 lab=VSS}
T {ten 93.5 um legs, about 480 kohm} 200 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MMIR l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=AVDD}
C {lab_pin.sym} 780 0 0 0 {name=l20 lab=VBP}
C {lab_pin.sym} 820 30 0 1 {name=l21 lab=VBN}
C {lab_pin.sym} 820 0 0 1 {name=l22 lab=AVDD}
T {4 units, copies the reference} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MDIODE l=4u w=10u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l23 lab=VBN}
C {lab_pin.sym} 780 200 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 820 230 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l26 lab=VSS}
T {8 sink units, fingers as wide as a sink} 840 240 0 0 0.2 0.2 {}
T {unit sink 0.625 uA, long L for low gds} -120 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 420 0 0 {name=MSW0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 390 0 1 {name=l27 lab=SRC0}
C {lab_pin.sym} -320 420 0 0 {name=l28 lab=CODE0}
C {lab_pin.sym} -280 450 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} -280 420 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MBIT0_1 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l31 lab=DA}
C {lab_pin.sym} -20 420 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} 20 450 0 1 {name=l33 lab=SRC0}
C {lab_pin.sym} 20 420 0 1 {name=l34 lab=VSS}
T {bit 0, one unit} -420 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 620 0 0 {name=MSW1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 590 0 1 {name=l35 lab=SRC1}
C {lab_pin.sym} -320 620 0 0 {name=l36 lab=CODE1}
C {lab_pin.sym} -280 650 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} -280 620 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 620 0 0 {name=MBIT1_1 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l39 lab=DA}
C {lab_pin.sym} -20 620 0 0 {name=l40 lab=VBN}
C {lab_pin.sym} 20 650 0 1 {name=l41 lab=SRC1}
C {lab_pin.sym} 20 620 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 620 0 0 {name=MBIT1_2 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 590 0 1 {name=l43 lab=DA}
C {lab_pin.sym} 100 620 0 0 {name=l44 lab=VBN}
C {lab_pin.sym} 140 650 0 1 {name=l45 lab=SRC1}
C {lab_pin.sym} 140 620 0 1 {name=l46 lab=VSS}
T {bit 1, 2 separate units} -420 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 820 0 0 {name=MSW2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 790 0 1 {name=l47 lab=SRC2}
C {lab_pin.sym} -320 820 0 0 {name=l48 lab=CODE2}
C {lab_pin.sym} -280 850 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} -280 820 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 820 0 0 {name=MBIT2_1 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l51 lab=DA}
C {lab_pin.sym} -20 820 0 0 {name=l52 lab=VBN}
C {lab_pin.sym} 20 850 0 1 {name=l53 lab=SRC2}
C {lab_pin.sym} 20 820 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 820 0 0 {name=MBIT2_2 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 790 0 1 {name=l55 lab=DA}
C {lab_pin.sym} 100 820 0 0 {name=l56 lab=VBN}
C {lab_pin.sym} 140 850 0 1 {name=l57 lab=SRC2}
C {lab_pin.sym} 140 820 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 820 0 0 {name=MBIT2_3 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 790 0 1 {name=l59 lab=DA}
C {lab_pin.sym} 220 820 0 0 {name=l60 lab=VBN}
C {lab_pin.sym} 260 850 0 1 {name=l61 lab=SRC2}
C {lab_pin.sym} 260 820 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 820 0 0 {name=MBIT2_4 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 790 0 1 {name=l63 lab=DA}
C {lab_pin.sym} 340 820 0 0 {name=l64 lab=VBN}
C {lab_pin.sym} 380 850 0 1 {name=l65 lab=SRC2}
C {lab_pin.sym} 380 820 0 1 {name=l66 lab=VSS}
T {bit 2, 4 separate units} -420 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1020 0 0 {name=MSW3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 990 0 1 {name=l67 lab=SRC3}
C {lab_pin.sym} -320 1020 0 0 {name=l68 lab=CODE3}
C {lab_pin.sym} -280 1050 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} -280 1020 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1020 0 0 {name=MBIT3_1 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l71 lab=DA}
C {lab_pin.sym} -20 1020 0 0 {name=l72 lab=VBN}
C {lab_pin.sym} 20 1050 0 1 {name=l73 lab=SRC3}
C {lab_pin.sym} 20 1020 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1020 0 0 {name=MBIT3_2 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 990 0 1 {name=l75 lab=DA}
C {lab_pin.sym} 100 1020 0 0 {name=l76 lab=VBN}
C {lab_pin.sym} 140 1050 0 1 {name=l77 lab=SRC3}
C {lab_pin.sym} 140 1020 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1020 0 0 {name=MBIT3_3 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 990 0 1 {name=l79 lab=DA}
C {lab_pin.sym} 220 1020 0 0 {name=l80 lab=VBN}
C {lab_pin.sym} 260 1050 0 1 {name=l81 lab=SRC3}
C {lab_pin.sym} 260 1020 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1020 0 0 {name=MBIT3_4 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 990 0 1 {name=l83 lab=DA}
C {lab_pin.sym} 340 1020 0 0 {name=l84 lab=VBN}
C {lab_pin.sym} 380 1050 0 1 {name=l85 lab=SRC3}
C {lab_pin.sym} 380 1020 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1020 0 0 {name=MBIT3_5 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 990 0 1 {name=l87 lab=DA}
C {lab_pin.sym} 460 1020 0 0 {name=l88 lab=VBN}
C {lab_pin.sym} 500 1050 0 1 {name=l89 lab=SRC3}
C {lab_pin.sym} 500 1020 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1020 0 0 {name=MBIT3_6 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 990 0 1 {name=l91 lab=DA}
C {lab_pin.sym} 580 1020 0 0 {name=l92 lab=VBN}
C {lab_pin.sym} 620 1050 0 1 {name=l93 lab=SRC3}
C {lab_pin.sym} 620 1020 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1020 0 0 {name=MBIT3_7 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 990 0 1 {name=l95 lab=DA}
C {lab_pin.sym} 700 1020 0 0 {name=l96 lab=VBN}
C {lab_pin.sym} 740 1050 0 1 {name=l97 lab=SRC3}
C {lab_pin.sym} 740 1020 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1020 0 0 {name=MBIT3_8 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 990 0 1 {name=l99 lab=DA}
C {lab_pin.sym} 820 1020 0 0 {name=l100 lab=VBN}
C {lab_pin.sym} 860 1050 0 1 {name=l101 lab=SRC3}
C {lab_pin.sym} 860 1020 0 1 {name=l102 lab=VSS}
T {bit 3, 8 separate units} -420 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1220 0 0 {name=MSW4 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1190 0 1 {name=l103 lab=SRC4}
C {lab_pin.sym} -320 1220 0 0 {name=l104 lab=CODE4}
C {lab_pin.sym} -280 1250 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} -280 1220 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1220 0 0 {name=MBIT4_1 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l107 lab=DA}
C {lab_pin.sym} -20 1220 0 0 {name=l108 lab=VBN}
C {lab_pin.sym} 20 1250 0 1 {name=l109 lab=SRC4}
C {lab_pin.sym} 20 1220 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1220 0 0 {name=MBIT4_2 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1190 0 1 {name=l111 lab=DA}
C {lab_pin.sym} 100 1220 0 0 {name=l112 lab=VBN}
C {lab_pin.sym} 140 1250 0 1 {name=l113 lab=SRC4}
C {lab_pin.sym} 140 1220 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1220 0 0 {name=MBIT4_3 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1190 0 1 {name=l115 lab=DA}
C {lab_pin.sym} 220 1220 0 0 {name=l116 lab=VBN}
C {lab_pin.sym} 260 1250 0 1 {name=l117 lab=SRC4}
C {lab_pin.sym} 260 1220 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1220 0 0 {name=MBIT4_4 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1190 0 1 {name=l119 lab=DA}
C {lab_pin.sym} 340 1220 0 0 {name=l120 lab=VBN}
C {lab_pin.sym} 380 1250 0 1 {name=l121 lab=SRC4}
C {lab_pin.sym} 380 1220 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1220 0 0 {name=MBIT4_5 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1190 0 1 {name=l123 lab=DA}
C {lab_pin.sym} 460 1220 0 0 {name=l124 lab=VBN}
C {lab_pin.sym} 500 1250 0 1 {name=l125 lab=SRC4}
C {lab_pin.sym} 500 1220 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1220 0 0 {name=MBIT4_6 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1190 0 1 {name=l127 lab=DA}
C {lab_pin.sym} 580 1220 0 0 {name=l128 lab=VBN}
C {lab_pin.sym} 620 1250 0 1 {name=l129 lab=SRC4}
C {lab_pin.sym} 620 1220 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1220 0 0 {name=MBIT4_7 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1190 0 1 {name=l131 lab=DA}
C {lab_pin.sym} 700 1220 0 0 {name=l132 lab=VBN}
C {lab_pin.sym} 740 1250 0 1 {name=l133 lab=SRC4}
C {lab_pin.sym} 740 1220 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1220 0 0 {name=MBIT4_8 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1190 0 1 {name=l135 lab=DA}
C {lab_pin.sym} 820 1220 0 0 {name=l136 lab=VBN}
C {lab_pin.sym} 860 1250 0 1 {name=l137 lab=SRC4}
C {lab_pin.sym} 860 1220 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1360 0 0 {name=MBIT4_9 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l139 lab=DA}
C {lab_pin.sym} -20 1360 0 0 {name=l140 lab=VBN}
C {lab_pin.sym} 20 1390 0 1 {name=l141 lab=SRC4}
C {lab_pin.sym} 20 1360 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1360 0 0 {name=MBIT4_10 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1330 0 1 {name=l143 lab=DA}
C {lab_pin.sym} 100 1360 0 0 {name=l144 lab=VBN}
C {lab_pin.sym} 140 1390 0 1 {name=l145 lab=SRC4}
C {lab_pin.sym} 140 1360 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1360 0 0 {name=MBIT4_11 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1330 0 1 {name=l147 lab=DA}
C {lab_pin.sym} 220 1360 0 0 {name=l148 lab=VBN}
C {lab_pin.sym} 260 1390 0 1 {name=l149 lab=SRC4}
C {lab_pin.sym} 260 1360 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1360 0 0 {name=MBIT4_12 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1330 0 1 {name=l151 lab=DA}
C {lab_pin.sym} 340 1360 0 0 {name=l152 lab=VBN}
C {lab_pin.sym} 380 1390 0 1 {name=l153 lab=SRC4}
C {lab_pin.sym} 380 1360 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1360 0 0 {name=MBIT4_13 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1330 0 1 {name=l155 lab=DA}
C {lab_pin.sym} 460 1360 0 0 {name=l156 lab=VBN}
C {lab_pin.sym} 500 1390 0 1 {name=l157 lab=SRC4}
C {lab_pin.sym} 500 1360 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1360 0 0 {name=MBIT4_14 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l159 lab=DA}
C {lab_pin.sym} 580 1360 0 0 {name=l160 lab=VBN}
C {lab_pin.sym} 620 1390 0 1 {name=l161 lab=SRC4}
C {lab_pin.sym} 620 1360 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1360 0 0 {name=MBIT4_15 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1330 0 1 {name=l163 lab=DA}
C {lab_pin.sym} 700 1360 0 0 {name=l164 lab=VBN}
C {lab_pin.sym} 740 1390 0 1 {name=l165 lab=SRC4}
C {lab_pin.sym} 740 1360 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1360 0 0 {name=MBIT4_16 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 1 {name=l167 lab=DA}
C {lab_pin.sym} 820 1360 0 0 {name=l168 lab=VBN}
C {lab_pin.sym} 860 1390 0 1 {name=l169 lab=SRC4}
C {lab_pin.sym} 860 1360 0 1 {name=l170 lab=VSS}
T {bit 4, 16 separate units} -420 1260 0 0 0.2 0.2 {}
T {switch 2 um a unit, about 0.2 mV drop} -420 380 0 0 0.2 0.2 {}
T {pedestal of 15.5 units, separate for matching} -120 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MPED1 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l171 lab=DB}
C {lab_pin.sym} -20 1600 0 0 {name=l172 lab=VBN}
C {lab_pin.sym} 20 1630 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1600 0 0 {name=MPED2 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1570 0 1 {name=l175 lab=DB}
C {lab_pin.sym} 100 1600 0 0 {name=l176 lab=VBN}
C {lab_pin.sym} 140 1630 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 140 1600 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1600 0 0 {name=MPED3 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1570 0 1 {name=l179 lab=DB}
C {lab_pin.sym} 220 1600 0 0 {name=l180 lab=VBN}
C {lab_pin.sym} 260 1630 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 260 1600 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1600 0 0 {name=MPED4 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1570 0 1 {name=l183 lab=DB}
C {lab_pin.sym} 340 1600 0 0 {name=l184 lab=VBN}
C {lab_pin.sym} 380 1630 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 380 1600 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1600 0 0 {name=MPED5 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1570 0 1 {name=l187 lab=DB}
C {lab_pin.sym} 460 1600 0 0 {name=l188 lab=VBN}
C {lab_pin.sym} 500 1630 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 500 1600 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1600 0 0 {name=MPED6 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l191 lab=DB}
C {lab_pin.sym} 580 1600 0 0 {name=l192 lab=VBN}
C {lab_pin.sym} 620 1630 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 620 1600 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1600 0 0 {name=MPED7 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 1 {name=l195 lab=DB}
C {lab_pin.sym} 700 1600 0 0 {name=l196 lab=VBN}
C {lab_pin.sym} 740 1630 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 740 1600 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=MPED8 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l199 lab=DB}
C {lab_pin.sym} 820 1600 0 0 {name=l200 lab=VBN}
C {lab_pin.sym} 860 1630 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 860 1600 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1740 0 0 {name=MPED9 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l203 lab=DB}
C {lab_pin.sym} -20 1740 0 0 {name=l204 lab=VBN}
C {lab_pin.sym} 20 1770 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 20 1740 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1740 0 0 {name=MPED10 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1710 0 1 {name=l207 lab=DB}
C {lab_pin.sym} 100 1740 0 0 {name=l208 lab=VBN}
C {lab_pin.sym} 140 1770 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 140 1740 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1740 0 0 {name=MPED11 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1710 0 1 {name=l211 lab=DB}
C {lab_pin.sym} 220 1740 0 0 {name=l212 lab=VBN}
C {lab_pin.sym} 260 1770 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 260 1740 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1740 0 0 {name=MPED12 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1710 0 1 {name=l215 lab=DB}
C {lab_pin.sym} 340 1740 0 0 {name=l216 lab=VBN}
C {lab_pin.sym} 380 1770 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 380 1740 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1740 0 0 {name=MPED13 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1710 0 1 {name=l219 lab=DB}
C {lab_pin.sym} 460 1740 0 0 {name=l220 lab=VBN}
C {lab_pin.sym} 500 1770 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 500 1740 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1740 0 0 {name=MPED14 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1710 0 1 {name=l223 lab=DB}
C {lab_pin.sym} 580 1740 0 0 {name=l224 lab=VBN}
C {lab_pin.sym} 620 1770 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 620 1740 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1740 0 0 {name=MPED15 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1710 0 1 {name=l227 lab=DB}
C {lab_pin.sym} 700 1740 0 0 {name=l228 lab=VBN}
C {lab_pin.sym} 740 1770 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 740 1740 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1740 0 0 {name=MPED16 l=8u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1710 0 1 {name=l231 lab=DB}
C {lab_pin.sym} 820 1740 0 0 {name=l232 lab=VBN}
C {lab_pin.sym} 860 1770 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 860 1740 0 1 {name=l234 lab=VSS}
T {Half unit made by doubling L, because narrow devices carry more current per width.} 900 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1940 0 0 {name=MDUM1 l=4u w=1.25u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 1 {name=l235 lab=DB}
C {lab_pin.sym} -20 1940 0 0 {name=l236 lab=VSS}
C {lab_pin.sym} 20 1970 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 20 1940 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1940 0 0 {name=MDUM2 l=8u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1910 0 1 {name=l239 lab=DB}
C {lab_pin.sym} 180 1940 0 0 {name=l240 lab=VSS}
C {lab_pin.sym} 220 1970 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 220 1940 0 1 {name=l242 lab=VSS}
T {Dummy of 14.5 off units, one short of the pedestal, sized in the block bench to match DB to DA.} 300 1920 0 0 0.2 0.2 {}
