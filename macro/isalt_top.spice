* Isalt gated SPAD readout macro
* Each deck includes one view of trim_sar first: build/logic/trim_sar.spice (kit cells as transistors)
* or build/logic/trim_sar_cosim.spice (Icarus behind kit cells at its pins).

.subckt isalt_top ANODE TEST VREF CLK RST INH OUT CAL LOAD CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0
+ RSTN CODE4 CODE3 CODE2 CODE1 CODE0 DONE AVDD DVDD VSS

* control inputs to AVDD
* INH goes through an inverter so that INH_H comes from OUT_HB, which is high while DVDD is absent.
* The inverter drives about 50 fF of level_up input, and inv_4 keeps the inhibit's release early in the gate.
xinh_invert INH_B INH DVDD VSS sg13g2_inv_4
xshift_inh INH_B INH_HB INH_H DVDD AVDD VSS VBP level_up
xshift_rst RST RST_H RST_HB DVDD AVDD VSS VBP level_up
xshift_clk CLK CLK_H CLK_HB DVDD AVDD VSS VBP level_up

* analog core
xquench ANODE TEST RST_H INH_HB AVDD VSS quench
xcomparator ANODE VREF TEST DA DB OUTP OUTN CLK_H CLK_HB INH_H VBP AVDD VSS comparator
xdac DA DB VBP CODE4 CODE3 CODE2 CODE1 CODE0 AVDD DVDD VSS trim_dac

* AVDD decoupling, 10 pF in series with 10 ohm
xdecouple_avdd AVDD decouple_avdd cap_cmim w=81.6e-6 l=81.6e-6 m=1
xdamp_avdd decouple_avdd VSS VSS rsil w=4e-6 l=4.5e-6 m=1 b=0

* output and trim search
xshift_out OUTP OUTN OUT DVDD VSS level_down
xsearch CLK RSTN CAL LOAD CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 OUT CODE4 CODE3 CODE2 CODE1 CODE0 DONE
+ DVDD VSS trim_sar

* Estimated loads of the wires between blocks, Metal2 at 0.17 fF/um (the figure of the kit's OpenROAD
* platform). Wiring inside the drawn blocks is in their extracted netlists. ANODE runs 100 um from the SPAD
* edge to the quench and the pair, each pair drain 20 um from the comparator to the DAC beside it, and each
* latch output 60 um to level_down.
cwire_anode ANODE VSS 17f
cwire_da DA VSS 3.4f
cwire_db DB VSS 3.4f
cwire_outp OUTP VSS 10f
cwire_outn OUTN VSS 10f
.ends isalt_top
