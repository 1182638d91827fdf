v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=ANODE}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=TEST}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=RST_H}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=INH_HB}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}
T {Reset, dummy and inhibit} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -300 0 0 {name=Mreset l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=ANODE}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=RST_H}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=TEST}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VSS}
T {about 400 ohm, settles 330 fF to 1 mV in 1.5 ns} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=Mdummy l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l5 lab=ANODE}
C {lab_pin.sym} 480 -300 0 0 {name=l6 lab=DUMMY_GATE}
C {lab_pin.sym} 520 -270 0 1 {name=l7 lab=ANODE}
C {lab_pin.sym} 520 -300 0 1 {name=l8 lab=VSS}
T {half of Mreset, takes back its channel charge} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=Minhibit l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 880 -300 0 0 {name=l10 lab=INH_HB}
C {lab_pin.sym} 920 -270 0 1 {name=l11 lab=ANODE}
C {lab_pin.sym} 920 -300 0 1 {name=l12 lab=AVDD}
T {lifts ANODE past 2 V in about 3 ns} 840 -250 0 0 0.2 0.2 {}
T {Passive quench} 0 -110 0 0 0.3 0.3 {}
T {The segments keep their gates high, so their channel never forms during a gate and pulls no charge from ANODE after RST falls. Menable alone switches the quench off while inhibited.} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 50 0 0 {name=Menable l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 20 0 1 {name=l13 lab=ANODE}
C {lab_pin.sym} 80 50 0 0 {name=l14 lab=INH_HB}
C {lab_pin.sym} 120 80 0 1 {name=l15 lab=quench0}
C {lab_pin.sym} 120 50 0 1 {name=l16 lab=VSS}
T {minimum, a few kohm in series} 40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 50 0 0 {name=Mquench1 l=7.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l17 lab=quench0}
C {lab_pin.sym} 380 50 0 0 {name=l18 lab=QUENCH_GATE}
C {lab_pin.sym} 420 80 0 1 {name=l19 lab=quench1}
C {lab_pin.sym} 420 50 0 1 {name=l20 lab=VSS}
T {six 7.5 um segments in series, about 500 kohm} 340 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 50 0 0 {name=Mquench2 l=7.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 20 0 1 {name=l21 lab=quench1}
C {lab_pin.sym} 630 50 0 0 {name=l22 lab=QUENCH_GATE}
C {lab_pin.sym} 670 80 0 1 {name=l23 lab=quench2}
C {lab_pin.sym} 670 50 0 1 {name=l24 lab=VSS}
T {segment} 590 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 50 0 0 {name=Mquench3 l=7.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 20 0 1 {name=l25 lab=quench2}
C {lab_pin.sym} 880 50 0 0 {name=l26 lab=QUENCH_GATE}
C {lab_pin.sym} 920 80 0 1 {name=l27 lab=quench3}
C {lab_pin.sym} 920 50 0 1 {name=l28 lab=VSS}
T {segment} 840 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 50 0 0 {name=Mquench4 l=7.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 20 0 1 {name=l29 lab=quench3}
C {lab_pin.sym} 1130 50 0 0 {name=l30 lab=QUENCH_GATE}
C {lab_pin.sym} 1170 80 0 1 {name=l31 lab=quench4}
C {lab_pin.sym} 1170 50 0 1 {name=l32 lab=VSS}
T {segment} 1090 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 50 0 0 {name=Mquench5 l=7.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 20 0 1 {name=l33 lab=quench4}
C {lab_pin.sym} 1380 50 0 0 {name=l34 lab=QUENCH_GATE}
C {lab_pin.sym} 1420 80 0 1 {name=l35 lab=quench5}
C {lab_pin.sym} 1420 50 0 1 {name=l36 lab=VSS}
T {segment} 1340 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 50 0 0 {name=Mquench6 l=7.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 20 0 1 {name=l37 lab=quench5}
C {lab_pin.sym} 1630 50 0 0 {name=l38 lab=QUENCH_GATE}
C {lab_pin.sym} 1670 80 0 1 {name=l39 lab=TEST}
C {lab_pin.sym} 1670 50 0 1 {name=l40 lab=VSS}
T {segment} 1590 100 0 0 0.2 0.2 {}
T {Quench gate filter} 0 260 0 0 0.3 0.3 {}
T {The gates take AVDD through a filter of at least 100 ns, so that an AVDD step inside a gate does not reach the held anode through their channel. The capacitor returns to TEST, because VSS bounces against TEST while the counter bank runs.} 0 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 420 0 0 {name=Rfilter w=0.5e-6 l=18.5e-6 model=rppd body=VSS spiceprefix=X b=17 m=1}
C {lab_pin.sym} 100 390 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 100 450 0 1 {name=l42 lab=QUENCH_GATE}
T {eighteen 18.5 um legs, about 180 kohm} 140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 420 0 0 {name=Cfilter model=cap_cmim w=26e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 390 0 1 {name=l43 lab=QUENCH_GATE}
C {lab_pin.sym} 500 450 0 1 {name=l44 lab=TEST}
T {780 fF, bottom plate on TEST} 560 400 0 0 0.2 0.2 {}
T {Dummy gate driver} 0 560 0 0 0.3 0.3 {}
T {The dummy's gate swings to a filtered copy of AVDD, for the same reason as the quench gates. Its own filter keeps the dummy's gate charge, drawn at each RST fall, off QUENCH_GATE.} 0 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 700 0 0 {name=Mdummy_drive_p l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l45 lab=DUMMY_SUPPLY}
C {lab_pin.sym} 80 700 0 0 {name=l46 lab=RST_H}
C {lab_pin.sym} 120 730 0 1 {name=l47 lab=DUMMY_GATE}
C {lab_pin.sym} 120 700 0 1 {name=l48 lab=DUMMY_SUPPLY}
T {small, drives only the dummy's gate, drawn as Minhibit} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 850 0 0 {name=Mdummy_drive_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 820 0 1 {name=l49 lab=DUMMY_GATE}
C {lab_pin.sym} 80 850 0 0 {name=l50 lab=RST_H}
C {lab_pin.sym} 120 880 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 120 850 0 1 {name=l52 lab=VSS}
T {a third of Mdummy_drive_p, about as fast at RST rising} 40 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 720 0 0 {name=Rdummy_filter w=0.5e-6 l=18.5e-6 model=rppd body=VSS spiceprefix=X b=17 m=1}
C {lab_pin.sym} 500 690 0 1 {name=l53 lab=AVDD}
C {lab_pin.sym} 500 750 0 1 {name=l54 lab=DUMMY_SUPPLY}
T {as Rfilter} 540 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 720 0 0 {name=Cdummy_filter model=cap_cmim w=26e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 690 0 1 {name=l55 lab=DUMMY_SUPPLY}
C {lab_pin.sym} 900 750 0 1 {name=l56 lab=TEST}
T {as Cfilter, keeps the dip from the dummy's gate charge under 50 mV} 960 700 0 0 0.2 0.2 {}
