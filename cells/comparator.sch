v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TEST}
C {iopin.sym} -400 120 0 0 {name=p4 lab=DA}
C {iopin.sym} -400 160 0 0 {name=p5 lab=DB}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTP}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUTN}
C {ipin.sym} -400 280 0 0 {name=p8 lab=CLK_H}
C {ipin.sym} -400 320 0 0 {name=p9 lab=CLK_HB}
C {ipin.sym} -400 360 0 0 {name=p10 lab=INH_H}
C {ipin.sym} -400 400 0 0 {name=p11 lab=VBP}
C {iopin.sym} -400 440 0 0 {name=p12 lab=AVDD}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mtail l=2u w=2u ng=1 m=100 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=AVDD}
T {100 VBP units, 125 uA, at least 70 uA at ss_cold at the strobe} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=Mwindow l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=INH_H}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=CS}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=AVDD}
T {Switch on the drain side. On the source side it starves the tail through VBP.} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=Mkick_p l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=INH_H}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=INB}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=AVDD}
T {small inverter} 460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=Mkick_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 sig_type=std_logic lab=INB}
C {lab_pin.sym} 380 200 0 0 {name=l14 sig_type=std_logic lab=INH_H}
C {lab_pin.sym} 420 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {small inverter} 460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=Ckick model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 700 130 0 1 {name=l18 sig_type=std_logic lab=INB}
T {About 35 fF driven by the inverted INH_H. It returns the charge that the tail gate takes from VBP when the window opens, which would otherwise leave the tail 60% high at the strobe.} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=Minp l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=CS}
C {lab_pin.sym} -20 500 0 0 {name=l20 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 530 0 1 {name=l21 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 500 0 1 {name=l22 sig_type=std_logic lab=AVDD}
T {250 uS at 50 uA, 0.4 V overdrive} 60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=Minn l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l23 sig_type=std_logic lab=CS}
C {lab_pin.sym} 380 500 0 0 {name=l24 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 530 0 1 {name=l25 sig_type=std_logic lab=DB}
C {lab_pin.sym} 420 500 0 1 {name=l26 sig_type=std_logic lab=AVDD}
T {Pair bulk on AVDD, not CS. The body effect lifts CS so that the pair stays saturated above the latch pMOS while tracking.} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=Mlatch_pa l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l27 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 800 0 0 {name=l28 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 830 0 1 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 800 0 1 {name=l30 sig_type=std_logic lab=CS}
T {low VSG while tracking} 60 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=Mlatch_pb l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l31 sig_type=std_logic lab=DB}
C {lab_pin.sym} 380 800 0 0 {name=l32 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 830 0 1 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 800 0 1 {name=l34 sig_type=std_logic lab=CS}
T {low VSG while tracking} 460 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=Mlatch_na l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l35 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 1100 0 0 {name=l36 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 1130 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {small, outputs under 25 fF} 60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 0 0 {name=Mlatch_nb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l39 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 1100 0 0 {name=l40 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 1130 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1100 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {small, outputs under 25 fF} 460 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=Mreset_a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l43 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 1400 0 0 {name=l44 sig_type=std_logic lab=CLK_HB}
C {lab_pin.sym} 20 1430 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {near minimum, outputs light} 60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=Mreset_b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l47 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 1400 0 0 {name=l48 sig_type=std_logic lab=CLK_HB}
C {lab_pin.sym} 420 1430 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {near minimum, outputs light} 460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=Cref model=cap_cmim w=39e-6 l=39e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l51 sig_type=std_logic lab=INN}
C {lab_pin.sym} 800 530 0 1 {name=l52 sig_type=std_logic lab=TEST}
T {2 pF at bcs, bottom plate on TEST} 860 450 0 0 0.2 0.2 {}
