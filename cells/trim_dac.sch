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
C {iopin.sym} -900 60 0 0 {name=p11 lab=DVDD}
C {iopin.sym} -900 100 0 0 {name=p10 lab=VSS}
T {one diode on the resistor, so no start-up circuit} -120 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MREF l=2u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VBP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AVDD}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MBIT0 l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 620 0 0 {name=MBIT1 l=4u w=1.25u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l39 lab=DA}
C {lab_pin.sym} -20 620 0 0 {name=l40 lab=VBN}
C {lab_pin.sym} 20 650 0 1 {name=l41 lab=SRC1}
C {lab_pin.sym} 20 620 0 1 {name=l42 lab=VSS}
T {bit 1, 2 units} -420 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 820 0 0 {name=MSW2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 790 0 1 {name=l47 lab=SRC2}
C {lab_pin.sym} -320 820 0 0 {name=l48 lab=CODE2}
C {lab_pin.sym} -280 850 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} -280 820 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 820 0 0 {name=MBIT2 l=4u w=1.25u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l51 lab=DA}
C {lab_pin.sym} -20 820 0 0 {name=l52 lab=VBN}
C {lab_pin.sym} 20 850 0 1 {name=l53 lab=SRC2}
C {lab_pin.sym} 20 820 0 1 {name=l54 lab=VSS}
T {bit 2, 4 units} -420 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1020 0 0 {name=MSW3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 990 0 1 {name=l67 lab=SRC3}
C {lab_pin.sym} -320 1020 0 0 {name=l68 lab=CODE3}
C {lab_pin.sym} -280 1050 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} -280 1020 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1020 0 0 {name=MBIT3 l=4u w=1.25u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l71 lab=DA}
C {lab_pin.sym} -20 1020 0 0 {name=l72 lab=VBN}
C {lab_pin.sym} 20 1050 0 1 {name=l73 lab=SRC3}
C {lab_pin.sym} 20 1020 0 1 {name=l74 lab=VSS}
T {bit 3, 8 units} -420 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1220 0 0 {name=MSW4 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1190 0 1 {name=l103 lab=SRC4}
C {lab_pin.sym} -320 1220 0 0 {name=l104 lab=CODE4}
C {lab_pin.sym} -280 1250 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} -280 1220 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1220 0 0 {name=MBIT4 l=4u w=1.25u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l107 lab=DA}
C {lab_pin.sym} -20 1220 0 0 {name=l108 lab=VBN}
C {lab_pin.sym} 20 1250 0 1 {name=l109 lab=SRC4}
C {lab_pin.sym} 20 1220 0 1 {name=l110 lab=VSS}
T {bit 4, 16 units} -420 1260 0 0 0.2 0.2 {}
T {switch 2 um a unit, about 0.2 mV drop} -420 380 0 0 0.2 0.2 {}
T {pedestal of 15.5 units} -120 1530 0 0 0.2 0.2 {}
T {The units of a bit or of the pedestal are one instance with m. They always switch together, the kit divides\nthe mismatch spread by the square root of m as for separate units, and each instance costs one device\nevaluation at every time point.} 100 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MPED l=4u w=1.25u ng=1 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l171 lab=DB}
C {lab_pin.sym} -20 1600 0 0 {name=l172 lab=VBN}
C {lab_pin.sym} 20 1630 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1740 0 0 {name=MPED_HALF l=8u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MCLREF l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l300 lab=AVDD}
C {lab_pin.sym} 1380 0 0 0 {name=l301 lab=VBP}
C {lab_pin.sym} 1420 30 0 1 {name=l302 lab=VCL}
C {lab_pin.sym} 1420 0 0 1 {name=l303 lab=AVDD}
T {one unit} 1440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MCLDIODE l=6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l304 lab=VCL}
C {lab_pin.sym} 1380 200 0 0 {name=l305 lab=VCL}
C {lab_pin.sym} 1420 230 0 1 {name=l306 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l307 lab=VSS}
T {Long and narrow, so that VCL sits about one threshold above the clamp level} 1440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MCLAMP l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l308 lab=DVDD}
C {lab_pin.sym} 1780 100 0 0 {name=l309 lab=VCL}
C {lab_pin.sym} 1820 130 0 1 {name=l310 lab=DA}
C {lab_pin.sym} 1820 100 0 1 {name=l311 lab=VSS}
T {DA clamp. With the window shut it holds DA at 0.2 to 0.4 V and feeds the switched-on units, so they stay\nsaturated and their channel charge does not move VBN when the window opens. Off while DA tracks.\nIts drain is on DVDD, about 0.7 V above DA, so AVDD does not carry the code's current through the off period.\nWith DVDD absent CODE is 00000, so it feeds nothing. DB has none, because the pedestal would then draw its\ncurrent with DVDD absent.} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MCAP l=8u w=9u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l312 lab=VSS}
C {lab_pin.sym} 1380 500 0 0 {name=l313 lab=VBN}
C {lab_pin.sym} 1420 530 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 1420 500 0 1 {name=l315 lab=VSS}
T {3.5 pF on VBN, thin oxide in inversion} 1440 540 0 0 0.2 0.2 {}
