* block, extracted by Magic
.subckt block A B G VSS
X0 A G VSS VSS sg13_hv_nmos ad=0.4p pd=3u as=0.2p ps=1.5u w=1.25u l=4u
X1 VSS G A VSS sg13_hv_nmos ad=0.6p pd=4u as=0.4p ps=3u w=1.25u l=4u
X2 A G VSS VSS sg13_hv_nmos ad=0.4p pd=3u as=0.2p ps=1.5u w=1.25u l=8u
X3 VSS VSS VSS VSS sg13_hv_nmos ad=0.4p pd=3u as=0 ps=0 w=1.25u l=4u
X4 B G VSS VSS sg13_hv_nmos ad=0.4p pd=3u as=0.2p ps=1.5u w=1.25u l=4u m=2
X5 VSS G B VSS sg13_hv_nmos ad=0.4p pd=3u as=0.2p ps=1.5u w=1.25u l=4u
X7 A G2 A VSS sg13_hv_nmos ad=0.68p pd=4.68u as=3.18p ps=27.09u w=2u l=0.45u
X6 A VSS B VSS rppd l=93.5u w=0.5u b=9
C0 A VSS 1.5f
C1 A B 0.2f
.ends block
