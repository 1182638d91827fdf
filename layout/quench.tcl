# Quench cell of Isalt, drawn with the kit's device generators

load quench
units microns

# Helpers

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# The generator centres a cell on its poly, and with only one gate contact drawn the poly reaches
# 0.19 um further on that side, so the channel centre sits 0.095 um away from the cell centre.
proc device {name type x y args} {
    set parameters [dict merge {topc 1 botc 0 doports 0} $args]
    set top [dict get $parameters topc]
    set bottom [dict get $parameters botc]
    set shift [expr {$top && !$bottom ? 0.095 : (!$top && $bottom ? -0.095 : 0.0)}]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$parameters
    cellname rename [instance list celldef $name] quench_$name
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2.0}] [expr {$y + $shift - ($y1 - $y0) / 2.0}]
    select clear
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 and Metal3 landings are 0.4 um square to meet their 0.144 um2 minimum area.
proc via13 {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via14 {x y} {
    via13 $x $y
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via15 {x y} {
    via14 $x $y
    rect m5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A gate contact of the generator is too small for a via, so the landing grows upward from its
# bottom edge, away from the drain and source contacts.
proc gate_landing {x top_of_channel} {
    set bottom [expr {$top_of_channel + 0.14}]
    rect m1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.3}]
    return [expr {$bottom + 0.15}]
}

proc port_label {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Placement

# The anode devices stand in a column on the west side, next to the ANODE port, and the quench
# segments in rows to their east. The dummy stands right beside the reset switch, so that it sees the
# same geometry and temperature when it takes back the channel charge.
set bus_x 2.6
set dummy_x [expr {$bus_x + 0.915}]
set reset_x [expr {$bus_x + 2.315}]
set inhibit_x [expr {$bus_x + 0.89}]
set enable_x 5.2
set quench_x 10.15

set reset_y 4.7
set enable_y 8.2
set inhibit_y 11.7
set inhibit_line_y 10.0

set enable_width 0.3
set quench_width 0.3
set quench_length 7.5
set quench_pitch 1.4
set quench_pad [expr {$quench_length / 2.0 + 0.19}]

for {set segment 1} {$segment <= 6} {incr segment} {
    set quench_y($segment) [expr {$enable_y - ($segment - 1) * $quench_pitch}]
}

# The filter resistor stands east of the segments with both ends at the bottom, and the filter
# capacitor covers the segments and the resistor.
set gate_line_y 9.3
set resistor_leg 19.14
set resistor_x 23.88
set terminal_y 1.2
set gate_end [expr {$resistor_x - 8.33}]
set supply_end [expr {$resistor_x + 8.33}]
set capacitor_x 6.3
set capacitor_y 0.3
set avdd_line_y 21.0

# The dummy's driver stands in the west column above the inhibit pMOS. Its filter repeats the quench
# gate filter north of it, and the two capacitors' bottom plates join on TEST.
set drive_y 17.8
set drive_n_x 1.05
set drive_p_x 3.95
set dummy_line_x 1.9
set dummy_rst_x 6.0
set dummy_terminal_y 22.9
set dummy_capacitor_y 21.8
set supply_hub_x [expr {$drive_p_x + 0.9}]
set supply_hub_y 23.1

set ring_top 43.4
set ring_right 33.5
set ring_bottom [expr {min(0.0, $quench_y(6) - $quench_width / 2.0 - 1.05)}]

# Devices

device Mdummy sg13_hv_nmos $dummy_x $reset_y w 2 l 0.45 nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0
device Mreset sg13_hv_nmos $reset_x $reset_y w 4 l 0.45 nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0
device Menable sg13_hv_nmos $enable_x $enable_y w $enable_width l 0.45 nf 1 m 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0

# The pMOS keeps its bottom gate contact, because without it the generator's pSD falls short of
# the gate (pSD.i). Its drain via column is cut to 60% so that it clears the gate via above it.
device Minhibit sg13_hv_pmos $inhibit_x $inhibit_y w 1.5 l 0.4 nf 1 m 1 guard 1 \
    botc 1 viasrc 0 viadrn 60 viagate 100

for {set segment 1} {$segment <= 6} {incr segment} {
    device Mquench$segment sg13_hv_nmos $quench_x $quench_y($segment) \
        w $quench_width l $quench_length nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0
}

# The driver's pMOS is drawn as the inhibit pMOS, in a well of its own on DUMMY_SUPPLY.
device Mdummy_drive_n sg13_hv_nmos $drive_n_x $drive_y w 0.5 l 0.45 nf 1 m 1 guard 0 \
    topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
device Mdummy_drive_p sg13_hv_pmos $drive_p_x $drive_y w 1.5 l 0.4 nf 1 m 1 guard 1 \
    botc 1 viasrc 0 viadrn 60 viagate 100

# Substrate ring

# The kit's ring is widened to 0.44 um of diffusion first, because its own 0.3 um leaves the thick
# oxide around the ring under the 0.86 um minimum width (TGO.f).
foreach {x0 y0 x1 y1} [list 0 $ring_bottom $ring_right $ring_bottom  0 $ring_top $ring_right $ring_top \
        0 $ring_bottom 0 $ring_top  $ring_right $ring_bottom $ring_right $ring_top] {
    rect hvpsd [expr {$x0 - 0.22}] [expr {$y0 - 0.22}] [expr {$x1 + 0.22}] [expr {$y1 + 0.22}]
}
box 0 $ring_bottom $ring_right $ring_top
sg13g2::hvsubconn_guard_draw

# Anode

rect m2 [expr {$bus_x - 0.1}] [expr {$reset_y - 0.15}] [expr {$bus_x + 0.1}] [expr {$inhibit_y + 0.15}]
rect m2 [expr {$bus_x - 0.1}] [expr {$inhibit_y - 0.15}] [expr {$inhibit_x - 0.29}] [expr {$inhibit_y + 0.15}]
rect m1 [expr {$bus_x - 0.15}] [expr {$reset_y - 0.15}] [expr {$reset_x - 0.285}] [expr {$reset_y + 0.15}]
via1 $bus_x $reset_y
rect m1 [expr {$bus_x - 0.15}] [expr {$enable_y - 0.08}] [expr {$enable_x - 0.285}] [expr {$enable_y + 0.08}]
via1 $bus_x $enable_y

# Quench chain

set left_pad [expr {$quench_x - $quench_pad}]
set right_pad [expr {$quench_x + $quench_pad}]
rect m1 [expr {$enable_x + 0.285}] [expr {$enable_y - 0.08}] [expr {$left_pad + 0.13}] [expr {$enable_y + 0.08}]

# Each jog starts 0.01 um past the pad centre, 0.22 um clear of the end of the gate contact.
foreach {upper lower side} {1 2 right  2 3 left  3 4 right  4 5 left  5 6 right} {
    if {$side eq "right"} {
        set x0 [expr {$right_pad - 0.13}]
        set x1 [expr {$right_pad + 0.42}]
        set jog [expr {$right_pad + 0.01}]
    } else {
        set x0 [expr {$left_pad - 0.42}]
        set x1 [expr {$left_pad + 0.13}]
        set jog $x0
    }
    rect m1 $jog [expr {$quench_y($lower) - 0.08}] [expr {$jog + 0.41}] [expr {$quench_y($upper) + 0.08}]
    foreach segment [list $upper $lower] {
        rect m1 $x0 [expr {$quench_y($segment) - 0.08}] $x1 [expr {$quench_y($segment) + 0.08}]
    }
}

# Test return

set source_x [expr {$reset_x + 0.415}]
rect m1 [expr {$source_x - 0.13}] [expr {$quench_y(6) - 0.15}] [expr {$source_x + 0.13}] [expr {$reset_y - 1.5}]
rect m1 [expr {$source_x - 0.13}] [expr {$quench_y(6) - 0.08}] [expr {$left_pad + 0.13}] [expr {$quench_y(6) + 0.08}]
via1 $source_x $quench_y(6)

# Supply

rect m1 [expr {$inhibit_x + 0.45}] [expr {$inhibit_y - 0.15}] [expr {$inhibit_x + 0.85}] [expr {$inhibit_y + 0.15}]
rect m1 [expr {$inhibit_x + 0.95}] [expr {$inhibit_y - 0.15}] [expr {$quench_x + 0.15}] [expr {$inhibit_y + 0.15}]
via1 $quench_x $inhibit_y

# Gates

set dummy_gate_y [gate_landing $dummy_x [expr {$reset_y + 1.0}]]
via13 $dummy_x $dummy_gate_y

set rst_h_y [gate_landing $reset_x [expr {$reset_y + 2.0}]]
via13 $reset_x $rst_h_y
rect m3 $reset_x [expr {$rst_h_y - 0.15}] [expr {$ring_right + 0.5}] [expr {$rst_h_y + 0.15}]

set enable_gate_y [gate_landing $enable_x [expr {$enable_y + $enable_width / 2.0}]]
via1 $enable_x $enable_gate_y
rect m2 [expr {$enable_x - 0.2}] [expr {$enable_gate_y - 0.2}] [expr {$enable_x + 0.2}] [expr {$enable_gate_y + 0.2}]
rect m2 [expr {$enable_x - 0.15}] $enable_gate_y [expr {$enable_x + 0.15}] [expr {$inhibit_y + 1.115}]
rect m2 [expr {$inhibit_x - 0.13}] [expr {$inhibit_y + 0.825}] [expr {$enable_x + 0.15}] [expr {$inhibit_y + 1.115}]
rect m2 [expr {$enable_x - 0.15}] [expr {$inhibit_line_y - 0.15}] [expr {$ring_right + 0.5}] \
    [expr {$inhibit_line_y + 0.15}]

# The unused bottom gate via of the pMOS gets a Metal2 stub for the minimum area.
rect m2 [expr {$inhibit_x - 0.13}] [expr {$inhibit_y - 1.115}] [expr {$inhibit_x + 0.45}] [expr {$inhibit_y - 0.825}]

# Quench gate filter

rect m1 [expr {$quench_x - 0.08}] [expr {$quench_y(6) + $quench_width / 2.0 + 0.14}] \
    [expr {$quench_x + 0.08}] $gate_line_y
via1 $quench_x $gate_line_y
rect m2 [expr {$quench_x - 0.15}] [expr {$gate_line_y - 0.15}] [expr {$gate_end + 0.15}] [expr {$gate_line_y + 0.15}]

# Filter resistors and capacitors

# Magic's l of 19.14 um gives the kit PCell's 18.5 um legs and seventeen bends. Bar contacts are
# off because they fail CntB.h1. The generator leaves out 0.13 um of poly between the body and the
# far contact, which is filled here, or that end is open.
proc filter_resistor {name terminal_y} {
    set center_y [expr {$terminal_y + $::resistor_leg / 2.0 + 0.125}]
    set east_end [expr {$::resistor_x + 8.33}]
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w 0.5 l $::resistor_leg nx 18 snake 1 bar 0 guard 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$::resistor_x - ($x1 - $x0) / 2.0}] [expr {$center_y - ($y1 - $y0) / 2.0}]
    units internal
    set bounds [box values]
    units microns
    flatten -doinplace $name
    select clear
    rect poly [expr {$east_end - 0.25}] [expr {$terminal_y + 0.1}] [expr {$east_end + 0.25}] \
        [expr {$terminal_y + 0.24}]
    box [expr {$::resistor_x - 9.0}] [expr {$terminal_y - 0.5}] [expr {$::resistor_x + 9.0}] \
        [expr {$terminal_y + 0.5}]
    erase labels
    return $bounds
}

proc filter_capacitor {name x y} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w 26 l 20 doports 0
    select cell $name
    move to ${x}um ${y}um
    select clear
}

set gate_resistor_box [filter_resistor filter_resistor $terminal_y]
set dummy_resistor_box [filter_resistor dummy_filter_resistor $dummy_terminal_y]

# Magic's GDS leaves EXTBlock out, so it goes back over each resistor as a mask hint, 0.18 um
# outside the poly like the implant. The hint is read in internal units.
set hints {}
foreach bounds [list $gate_resistor_box $dummy_resistor_box] {
    lassign $bounds x0 y0 x1 y1
    lappend hints [expr {$x0 - 36}] [expr {$y0 - 36}] [expr {$x1 + 36}] [expr {$y1 + 36}]
}
units internal
property MASKHINTS_EXTBLOCK [join $hints]
units microns

# The capacitors stand 1.64 um apart on TopMetal1 (TM1.b), and a Metal5 strip joins their bottom plates.
filter_capacitor filter_capacitor $capacitor_x $capacitor_y
filter_capacitor dummy_filter_capacitor $capacitor_x $dummy_capacitor_y
rect m5 $capacitor_x [expr {$capacitor_y + 21.0}] [expr {$capacitor_x + 27.2}] [expr {$dummy_capacitor_y + 0.2}]

# QUENCH_GATE from the west end of its resistor to the gates and down to the top plate
rect m2 [expr {$gate_end - 0.15}] -1.1 [expr {$gate_end + 0.15}] [expr {$gate_line_y + 0.15}]
box [expr {$gate_end - 0.15}] 4.0 [expr {$gate_end + 0.15}] 4.3
label QUENCH_GATE c m2

via15 $gate_end -0.9
rect m5 [expr {$gate_end - 0.4}] -1.3 [expr {$gate_end + 0.4}] -0.5
rect via5 [expr {$gate_end - 0.31}] -1.21 [expr {$gate_end + 0.31}] -0.59
rect m6 [expr {$gate_end - 0.95}] -1.8 [expr {$gate_end + 0.95}] 2.0

# AVDD from the east ends of both resistors to the supply port on Metal4
via14 $supply_end $terminal_y
via14 $supply_end $dummy_terminal_y
via14 $quench_x $avdd_line_y
rect m4 [expr {$supply_end - 0.2}] $terminal_y [expr {$supply_end + 0.2}] $dummy_terminal_y
rect m4 [expr {$quench_x - 0.2}] [expr {$avdd_line_y - 0.2}] [expr {$supply_end + 0.2}] [expr {$avdd_line_y + 0.2}]

# TEST up to the bottom plates
set test_y [expr {$quench_y(6) - 0.6}]
via15 $source_x $test_y
rect m5 [expr {$source_x - 0.2}] [expr {$test_y - 0.3}] [expr {$capacitor_x + 1.0}] [expr {$capacitor_y + 1.0}]

# Dummy driver

# VSS from the ring, DUMMY_SUPPLY from the pMOS ring, as at the inhibit pMOS
rect m1 -0.08 [expr {$drive_y - 0.18}] [expr {$drive_n_x - 0.285}] [expr {$drive_y + 0.18}]
rect m1 [expr {$drive_p_x + 0.45}] [expr {$drive_y - 0.15}] [expr {$drive_p_x + 0.85}] [expr {$drive_y + 0.15}]

# DUMMY_GATE from both drains down to the dummy
via1 [expr {$drive_n_x + 0.415}] $drive_y
rect m2 [expr {$drive_n_x + 0.265}] [expr {$drive_y - 0.15}] [expr {$drive_p_x - 0.29}] [expr {$drive_y + 0.15}]
rect via2 [expr {$dummy_line_x - 0.1}] [expr {$drive_y - 0.1}] [expr {$dummy_line_x + 0.1}] [expr {$drive_y + 0.1}]
rect m3 [expr {$dummy_line_x - 0.15}] [expr {$dummy_gate_y - 0.15}] [expr {$dummy_line_x + 0.15}] \
    [expr {$drive_y + 0.2}]
rect m3 [expr {$dummy_line_x - 0.15}] [expr {$dummy_gate_y - 0.15}] $dummy_x [expr {$dummy_gate_y + 0.15}]
box [expr {$dummy_line_x - 0.15}] 14.0 [expr {$dummy_line_x + 0.15}] 14.3
label DUMMY_GATE c m3

# RST_H from its line up to both gates, on the level of the pMOS's bottom gate via
set drive_gate_y [expr {$drive_y - 0.97}]
set drive_n_gate_y [expr {$drive_y - 0.25 - 0.14}]
rect m1 [expr {$drive_n_x - 0.15}] [expr {$drive_n_gate_y - 0.3}] [expr {$drive_n_x + 0.15}] $drive_n_gate_y
via1 $drive_n_x [expr {$drive_n_gate_y - 0.15}]
rect m2 [expr {$drive_n_x - 0.15}] [expr {$drive_gate_y - 0.145}] [expr {$drive_n_x + 0.15}] \
    [expr {$drive_n_gate_y - 0.15}]
rect m2 [expr {$drive_n_x - 0.15}] [expr {$drive_gate_y - 0.145}] [expr {$dummy_rst_x + 0.15}] \
    [expr {$drive_gate_y + 0.145}]
rect m3 [expr {$dummy_rst_x - 0.15}] $rst_h_y [expr {$dummy_rst_x + 0.15}] [expr {$drive_gate_y + 0.15}]
rect via2 [expr {$dummy_rst_x - 0.1}] [expr {$drive_gate_y - 0.1}] [expr {$dummy_rst_x + 0.1}] \
    [expr {$drive_gate_y + 0.1}]

# The unused top gate via of the pMOS gets a Metal2 stub for the minimum area.
rect m2 [expr {$drive_p_x - 0.13}] [expr {$drive_y + 0.825}] [expr {$drive_p_x + 0.45}] [expr {$drive_y + 1.115}]

# DUMMY_SUPPLY from the pMOS ring up to the west end of its resistor and the top plate
via1 $supply_hub_x [expr {$drive_y + 0.6}]
rect m2 [expr {$supply_hub_x - 0.15}] [expr {$drive_y + 0.45}] [expr {$supply_hub_x + 0.15}] $supply_hub_y
via15 $supply_hub_x $supply_hub_y
rect m5 [expr {$supply_hub_x - 0.4}] [expr {$supply_hub_y - 0.4}] [expr {$supply_hub_x + 0.4}] \
    [expr {$supply_hub_y + 0.4}]
rect via5 [expr {$supply_hub_x - 0.31}] [expr {$supply_hub_y - 0.31}] [expr {$supply_hub_x + 0.31}] \
    [expr {$supply_hub_y + 0.31}]
rect m6 [expr {$supply_hub_x - 0.95}] [expr {$supply_hub_y - 0.63}] [expr {$capacitor_x + 1.4}] \
    [expr {$supply_hub_y + 1.3}]
via13 $gate_end $dummy_terminal_y
rect m3 $supply_hub_x [expr {$supply_hub_y - 0.15}] $gate_end [expr {$supply_hub_y + 0.15}]
box [expr {$supply_hub_x + 2.0}] [expr {$supply_hub_y - 0.15}] [expr {$supply_hub_x + 2.3}] \
    [expr {$supply_hub_y + 0.15}]
label DUMMY_SUPPLY c m3

# Ports

# ANODE leaves on the west edge, toward the SPAD and the comparator, and the gate signals on the east edge.
port_label ANODE 1 m2 -0.5 6.85 [expr {$bus_x + 0.1}] 7.15
port_label TEST 2 m2 [expr {$source_x - 0.15}] [expr {$ring_bottom - 0.5}] [expr {$source_x + 0.15}] $quench_y(6)
port_label RST_H 3 m3 $ring_right [expr {$rst_h_y - 0.15}] [expr {$ring_right + 0.5}] [expr {$rst_h_y + 0.15}]
port_label INH_HB 4 m2 $ring_right [expr {$inhibit_line_y - 0.15}] [expr {$ring_right + 0.5}] \
    [expr {$inhibit_line_y + 0.15}]
port_label AVDD 5 m2 [expr {$quench_x - 0.15}] $inhibit_y [expr {$quench_x + 0.15}] [expr {$ring_top + 0.5}]
port_label VSS 6 m1 8.8 [expr {$ring_bottom - 0.08}] 9.2 [expr {$ring_bottom + 0.08}]

gds write $::env(LAYOUT_GDS)
quit -noprompt
