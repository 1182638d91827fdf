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
C {ipin.sym} -300 -160 0 0 {name=p7 lab=BIAS}
T {Input inverters on DVDD} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -350 0 0 {name=Minput_p l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -380 0 1 {name=l1 lab=DVDD}
C {lab_pin.sym} 80 -350 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 -320 0 1 {name=l3 lab=in_b}
C {lab_pin.sym} 120 -350 0 1 {name=l4 lab=DVDD}
T {drives the 32 um gate of Mdown_b} 40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=Minput_n l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l5 lab=in_b}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 120 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -200 0 1 {name=l8 lab=VSS}
T {first step of the rising edge} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -350 0 0 {name=Mdrive_p l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -380 0 1 {name=l9 lab=DVDD}
C {lab_pin.sym} 280 -350 0 0 {name=l10 lab=in_b}
C {lab_pin.sym} 320 -320 0 1 {name=l11 lab=drive_a}
C {lab_pin.sym} 320 -350 0 1 {name=l12 lab=DVDD}
T {drives the 32 um gate of Mdown_a} 240 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=Mdrive_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l13 lab=drive_a}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=in_b}
C {lab_pin.sym} 320 -170 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -200 0 1 {name=l16 lab=VSS}
T {small, drive_a may fall late} 240 -150 0 0 0.2 0.2 {}
T {Both pull-downs hang on DVDD inverters, so that no level on IN can set the latch while DVDD is absent.} 0 -100 0 0 0.2 0.2 {}
T {Level shifting latch} 600 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -350 0 0 {name=Mup_a l=0.4u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -380 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 680 -350 0 0 {name=l18 lab=b}
C {lab_pin.sym} 720 -320 0 1 {name=l19 lab=a}
C {lab_pin.sym} 720 -350 0 1 {name=l20 lab=AVDD}
T {Mdown_a is 12 times wider} 640 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -350 0 0 {name=Mup_b l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -380 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 980 -350 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1020 -320 0 1 {name=l23 lab=b}
C {lab_pin.sym} 1020 -350 0 1 {name=l24 lab=AVDD}
T {slightly weaker, so b falls sooner} 940 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -200 0 0 {name=Mdown_a l=0.45u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l25 lab=a}
C {lab_pin.sym} 680 -200 0 0 {name=l26 lab=drive_a}
C {lab_pin.sym} 720 -170 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 720 -200 0 1 {name=l28 lab=VSS}
T {gate at DVDD only, 12 times Mup_a} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=Mdown_b l=0.45u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l29 lab=b}
C {lab_pin.sym} 980 -200 0 0 {name=l30 lab=in_b}
C {lab_pin.sym} 1020 -170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 -200 0 1 {name=l32 lab=VSS}
T {13 times Mup_b} 940 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -200 0 0 {name=Mkeep_b l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l33 lab=b}
C {lab_pin.sym} 1280 -200 0 0 {name=l34 lab=a}
C {lab_pin.sym} 1320 -170 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1320 -200 0 1 {name=l36 lab=VSS}
T {holds b low without DVDD} 1240 -150 0 0 0.2 0.2 {}
T {Power-on default} 0 0 0 0 0.3 0.3 {}
T {While DVDD is absent, Mbias lifts por and Mpor pulls b low, so OUT_H sits low and OUT_HB high from\neither latch state, also when DVDD goes while the latch is armed. Cpor lifts por ahead of the latch while\nAVDD ramps. Only DVDD clears por. A clearing device gated by a is left out, because when DVDD went with\nthe latch armed, a rose part way as Mpor pulled on b, and that device then held por below the flip point.} 0 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 250 0 0 {name=Cpor model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 220 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 100 280 0 1 {name=l38 lab=por}
T {about 40 fF, well above the por node} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=Mpor l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l39 lab=b}
C {lab_pin.sym} 380 250 0 0 {name=l40 lab=por}
C {lab_pin.sym} 420 280 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l42 lab=VSS}
T {outruns Mup_b at low AVDD} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=Mclear_dvdd l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l43 lab=por}
C {lab_pin.sym} 680 250 0 0 {name=l44 lab=DVDD}
C {lab_pin.sym} 720 280 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 720 250 0 1 {name=l46 lab=VSS}
T {minimum, far above Mbias} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 250 0 0 {name=Mbias l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l47 lab=AVDD}
C {lab_pin.sym} 980 250 0 0 {name=l48 lab=BIAS}
C {lab_pin.sym} 1020 280 0 1 {name=l49 lab=por}
C {lab_pin.sym} 1020 250 0 1 {name=l50 lab=AVDD}
T {W/L a 30th of a VBP unit} 940 300 0 0 0.2 0.2 {}
T {No DVDD-level gate can turn an AVDD pMOS off, so the por pull-up also flows whenever DVDD is\npresent. Mbias copies trim_dac's VBP reference to keep that current at a few tens of nA at every corner,\nwhere a long pMOS with its gate at VSS is far too strong and an off pMOS far too weak.} 0 350 0 0 0.2 0.2 {}
T {Output inverters, 30 fF each} 0 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 600 0 0 {name=Mout_h_p l=0.4u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l51 lab=AVDD}
C {lab_pin.sym} 80 600 0 0 {name=l52 lab=a}
C {lab_pin.sym} 120 630 0 1 {name=l53 lab=OUT_H}
C {lab_pin.sym} 120 600 0 1 {name=l54 lab=AVDD}
T {small load on a} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 750 0 0 {name=Mout_h_n l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 720 0 1 {name=l55 lab=OUT_H}
C {lab_pin.sym} 80 750 0 0 {name=l56 lab=a}
C {lab_pin.sym} 120 780 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 120 750 0 1 {name=l58 lab=VSS}
T {fast fall, the late edge} 40 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=Mout_hb_p l=0.4u w=1.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l59 lab=AVDD}
C {lab_pin.sym} 480 600 0 0 {name=l60 lab=b}
C {lab_pin.sym} 520 630 0 1 {name=l61 lab=OUT_HB}
C {lab_pin.sym} 520 600 0 1 {name=l62 lab=AVDD}
T {small, for a low threshold on b} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 750 0 0 {name=Mout_hb_n l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 720 0 1 {name=l63 lab=OUT_HB}
C {lab_pin.sym} 480 750 0 0 {name=l64 lab=b}
C {lab_pin.sym} 520 780 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 520 750 0 1 {name=l66 lab=VSS}
T {fast fall, the late edge} 440 800 0 0 0.2 0.2 {}
