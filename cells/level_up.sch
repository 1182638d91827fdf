v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -360 0 0 {name=p2 lab=OUT_H}
C {opin.sym} -300 -320 0 0 {name=p3 lab=OUT_HB}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=DVDD}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}
T {Input inverter on DVDD} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -350 0 0 {name=Minput_p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -380 0 1 {name=l1 lab=DVDD}
C {lab_pin.sym} 80 -350 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 -320 0 1 {name=l3 lab=in_b}
C {lab_pin.sym} 120 -350 0 1 {name=l4 lab=DVDD}
T {drives the 24 um gate of Mdown_b} 40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=Minput_n l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l5 lab=in_b}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 120 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -200 0 1 {name=l8 lab=VSS}
T {small, since in_b can fall late, and IN stays light} 40 -150 0 0 0.2 0.2 {}
T {Level shifting latch} 500 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -350 0 0 {name=Mup_a l=0.4u w=1.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -380 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 480 -350 0 0 {name=l10 lab=b}
C {lab_pin.sym} 520 -320 0 1 {name=l11 lab=a}
C {lab_pin.sym} 520 -350 0 1 {name=l12 lab=AVDD}
T {weak enough for a 1.08 V pull-down} 440 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -350 0 0 {name=Mup_b l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -380 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 780 -350 0 0 {name=l14 lab=a}
C {lab_pin.sym} 820 -320 0 1 {name=l15 lab=b}
C {lab_pin.sym} 820 -350 0 1 {name=l16 lab=AVDD}
T {weaker than Mup_a, so b falls sooner} 740 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=Mdown_a l=0.45u w=20u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l17 lab=a}
C {lab_pin.sym} 480 -200 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 520 -170 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 520 -200 0 1 {name=l20 lab=VSS}
T {gate at DVDD only, so 10 times Mup_a} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=Mdown_b l=0.45u w=24u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l21 lab=b}
C {lab_pin.sym} 780 -200 0 0 {name=l22 lab=in_b}
C {lab_pin.sym} 820 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l24 lab=VSS}
T {wider than Mdown_a, as its gate is internal} 740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -200 0 0 {name=Mkeep_b l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l25 lab=b}
C {lab_pin.sym} 1080 -200 0 0 {name=l26 lab=a}
C {lab_pin.sym} 1120 -170 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1120 -200 0 1 {name=l28 lab=VSS}
T {holds b low without DVDD} 1040 -150 0 0 0.2 0.2 {}
T {Power-on default} 0 0 0 0 0.3 0.3 {}
T {While AVDD ramps without DVDD, Cpor lifts por and Mpor pulls b low, so OUT_H comes up low from any latch state. DVDD, or node a once it is high, discharges por, so no current flows once powered. On slow ramps at 85 C the clearing devices drain Cpor's current, and Mleak lifts por instead.} 0 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 150 0 0 {name=Cpor model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 120 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 100 180 0 1 {name=l30 lab=por}
T {about 40 fF, well above the por node} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=Mpor l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l31 lab=b}
C {lab_pin.sym} 380 150 0 0 {name=l32 lab=por}
C {lab_pin.sym} 420 180 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 420 150 0 1 {name=l34 lab=VSS}
T {outruns Mup_b at low AVDD} 340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 150 0 0 {name=Mclear_dvdd l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l35 lab=por}
C {lab_pin.sym} 680 150 0 0 {name=l36 lab=DVDD}
C {lab_pin.sym} 720 180 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 720 150 0 1 {name=l38 lab=VSS}
T {minimum} 640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=Mclear_a l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l39 lab=por}
C {lab_pin.sym} 980 150 0 0 {name=l40 lab=a}
C {lab_pin.sym} 1020 180 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1020 150 0 1 {name=l42 lab=VSS}
T {long, lets the latch settle first} 940 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 150 0 0 {name=Mleak l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l59 lab=AVDD}
C {lab_pin.sym} 1280 150 0 0 {name=l60 lab=AVDD}
C {lab_pin.sym} 1320 180 0 1 {name=l61 lab=por}
C {lab_pin.sym} 1320 150 0 1 {name=l62 lab=AVDD}
T {off, outleaks both clearing devices} 1240 200 0 0 0.2 0.2 {}
T {Output inverters, 30 fF each} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 400 0 0 {name=Mout_h_p l=0.4u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l43 lab=AVDD}
C {lab_pin.sym} 80 400 0 0 {name=l44 lab=a}
C {lab_pin.sym} 120 430 0 1 {name=l45 lab=OUT_H}
C {lab_pin.sym} 120 400 0 1 {name=l46 lab=AVDD}
T {small load on a} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 550 0 0 {name=Mout_h_n l=0.45u w=2.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 520 0 1 {name=l47 lab=OUT_H}
C {lab_pin.sym} 80 550 0 0 {name=l48 lab=a}
C {lab_pin.sym} 120 580 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 120 550 0 1 {name=l50 lab=VSS}
T {fast fall, the late edge} 40 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 0 {name=Mout_hb_p l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l51 lab=AVDD}
C {lab_pin.sym} 480 400 0 0 {name=l52 lab=b}
C {lab_pin.sym} 520 430 0 1 {name=l53 lab=OUT_HB}
C {lab_pin.sym} 520 400 0 1 {name=l54 lab=AVDD}
T {small load on b} 440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 550 0 0 {name=Mout_hb_n l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 520 0 1 {name=l55 lab=OUT_HB}
C {lab_pin.sym} 480 550 0 0 {name=l56 lab=b}
C {lab_pin.sym} 520 580 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 520 550 0 1 {name=l58 lab=VSS}
T {fast fall, the late edge} 440 600 0 0 0.2 0.2 {}
