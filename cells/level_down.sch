v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=OUTN}
C {opin.sym} -300 -320 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=DVDD}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=VSS}
T {Set and reset from the comparator} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -300 0 0 {name=Mset l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=q_b}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=OUTP}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VSS}
T {overpowers Mlatch_b_p} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=Mreset l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=q}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=OUTN}
C {lab_pin.sym} 420 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=VSS}
T {same as Mset} 340 -250 0 0 0.2 0.2 {}
T {Latch on DVDD} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -50 0 0 {name=Mlatch_b_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l9 lab=DVDD}
C {lab_pin.sym} 80 -50 0 0 {name=l10 lab=q}
C {lab_pin.sym} 120 -20 0 1 {name=l11 lab=q_b}
C {lab_pin.sym} 120 -50 0 1 {name=l12 lab=DVDD}
T {drives q_b up on reset} 40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=Mlatch_b_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l13 lab=q_b}
C {lab_pin.sym} 80 100 0 0 {name=l14 lab=q}
C {lab_pin.sym} 120 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l16 lab=VSS}
T {holds only} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 0 0 {name=Mlatch_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l17 lab=DVDD}
C {lab_pin.sym} 380 -50 0 0 {name=l18 lab=q_b}
C {lab_pin.sym} 420 -20 0 1 {name=l19 lab=q}
C {lab_pin.sym} 420 -50 0 1 {name=l20 lab=DVDD}
T {as Mlatch_b_p} 340 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=Mlatch_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l21 lab=q}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=q_b}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=VSS}
T {holds only} 340 150 0 0 0.2 0.2 {}
T {Output buffer, 20 fF} 700 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -50 0 0 {name=Mout_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l25 lab=DVDD}
C {lab_pin.sym} 680 -50 0 0 {name=l26 lab=q_b}
C {lab_pin.sym} 720 -20 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 720 -50 0 1 {name=l28 lab=DVDD}
T {twice Mout_n} 640 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=Mout_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 680 100 0 0 {name=l30 lab=q_b}
C {lab_pin.sym} 720 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l32 lab=VSS}
T {drives the 20 fF load} 640 150 0 0 0.2 0.2 {}
