* Board and die surroundings shared by every Isalt bench
.include spad.spice
.include ../macro/isalt_top.spice

* bond wire of each supply, ground, TEST and cathode pin
.subckt bond_wire BOARD DIE
rwire BOARD middle 0.5
lwire middle DIE 1n
.ends bond_wire

* Counter bank on the same DVDD and VSS. We take 32 counters of 16 bits clocked at 100 MHz during the gate:
* 512 clock pins with their wiring (5 fF each) and about two data toggles a counter (10 fF each) switch
* 3.2 pF, or 3.9 pC at 1.2 V, on every clock edge. Four kit buffers of the largest drive stand for the
* clock tree and carry that charge. They are one instance with m=4 and one load, since four equal branches
* on one node behave as one, and each instance costs device evaluations at every time point.
.subckt counter_bank CLOCK DVDD VSS
xdriver tree CLOCK DVDD VSS sg13g2_buf_4
xtree branch tree DVDD VSS sg13g2_buf_16 m=4
cbranch branch VSS 3.2p
.ends counter_bank

* The macro on its die with the SPAD and the counter bank, bonded to the board. Node 0 is board ground.
* Supplies, TEST and the cathode come through bond wires, logic inputs through 50 ohm, VREF through 10 kohm.
.subckt isalt_board AVDD_SUPPLY DVDD_SUPPLY TEST_SUPPLY CATHODE_SUPPLY VREF_SUPPLY
+ RST_DRIVE INH_DRIVE CLK_DRIVE CAL_DRIVE LOAD_DRIVE RSTN_DRIVE
+ CODE_IN4_DRIVE CODE_IN3_DRIVE CODE_IN2_DRIVE CODE_IN1_DRIVE CODE_IN0_DRIVE
+ COUNTER_CLOCK_DRIVE TRIGGER OUT CODE4 CODE3 CODE2 CODE1 CODE0 DONE cathode_bias=19.44 spad_forward=0 out_load=20f

* bond wires
xbond_avdd AVDD_SUPPLY AVDD bond_wire
xbond_dvdd DVDD_SUPPLY DVDD bond_wire
xbond_vss 0 VSS bond_wire
xbond_test TEST_SUPPLY TEST bond_wire
xbond_cathode CATHODE_SUPPLY CATHODE bond_wire

* board drivers
rvref VREF_SUPPLY VREF 10k
rrst RST_DRIVE RST 50
rinh INH_DRIVE INH 50
rclk CLK_DRIVE CLK 50
rcal CAL_DRIVE CAL 50
rload LOAD_DRIVE LOAD 50
rrstn RSTN_DRIVE RSTN 50
rcode_in4 CODE_IN4_DRIVE CODE_IN4 50
rcode_in3 CODE_IN3_DRIVE CODE_IN3 50
rcode_in2 CODE_IN2_DRIVE CODE_IN2 50
rcode_in1 CODE_IN1_DRIVE CODE_IN1 50
rcode_in0 CODE_IN0_DRIVE CODE_IN0 50
rcounter_clock COUNTER_CLOCK_DRIVE COUNTER_CLOCK 50

* macro supply currents are sensed apart from the counter bank
vsense_avdd AVDD AVDD_MACRO 0
vsense_dvdd DVDD DVDD_MACRO 0
xdut ANODE TEST VREF CLK RST INH OUT CAL LOAD CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0
+ RSTN CODE4 CODE3 CODE2 CODE1 CODE0 DONE AVDD_MACRO DVDD_MACRO VSS isalt_top

xspad ANODE CATHODE TRIGGER spad bias={cathode_bias} forward={spad_forward}
xcounters COUNTER_CLOCK DVDD VSS counter_bank

* next stages on the outputs
cout OUT VSS {out_load}
ccode4 CODE4 VSS 10f
ccode3 CODE3 VSS 10f
ccode2 CODE2 VSS 10f
ccode1 CODE1 VSS 10f
ccode0 CODE0 VSS 10f
cdone DONE VSS 10f
.ends isalt_board
