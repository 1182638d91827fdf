# level_up of Isalt, drawn with the kit's device generators

drc off
cellname create level_up
load level_up
units microns

# Helpers

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Places a device with its channel centred on (x, y). The generator centres a cell on its poly, so the
# channel sits 0.095 um off the cell origin on the side without gate contacts.
proc device {name type x y args} {
    set parameters [dict merge {topc 1 botc 0 guard 0 conn_gates 1} $args]
    set shift 0.0
    if {![dict get $parameters botc]} {set shift 0.095}
    if {![dict get $parameters topc]} {set shift -0.095}
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$parameters viasrc 0 viadrn 0 viagate 0 doports 0
    set definition [instance list celldef $name]
    pushstack $definition
    select top cell
    lassign [box values] left bottom
    popstack
    cellname rename $definition level_up_$name
    select cell $name
    move to [expr {$x + $left}]um [expr {$y + $shift + $bottom}]um
    select clear
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 and Metal3 landings are 0.4 um square to meet their 0.144 um2 minimum area.
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# Vias from Metal1 up to Metal top
proc stack {x y top} {
    via1 $x $y
    for {set level 2} {$level < $top} {incr level} {
        set upper [expr {$level + 1}]
        rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect m$upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Tie strips: diffusion, one long contact and Metal1
proc tie {diffusion contact x0 y0 x1 y1} {
    rect $diffusion $x0 $y0 $x1 $y1
    rect m1 [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect $contact [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
}

proc port_label {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Strip x of a source or drain, counted from the left end of a device
proc strip {x nf pitch k} {
    expr {$x + ($k - $nf / 2.0) * $pitch}
}

set lv_pitch 0.51
set n_pitch 0.83
set p_pitch 0.78
set bias_pitch 10.38

# Placement

# The DVDD inverters stand on the west side, nMOS at the bottom and pMOS in their own well above. The
# latch takes the east side: the two pull-downs side by side, then the small nMOS, then the AVDD pMOS,
# with the a side over Mdown_a and the b side over Mdown_b to keep the two latch nodes short.
set input_n_x 1.5
set input_n_y 2.6
set drive_n_x 3.9
set drive_n_y 1.85
set input_p_x 2.9
set input_p_y 6.75
set drive_p_x 2.9
set drive_p_y 11.0

set down_a_x 11.3
set down_b_x 18.9
set down_y 3.14

set small_bottom 6.99
set out_h_n_x 10.815
set keep_x 13.2
set por_x 16.0
set out_hb_n_x 19.4
set clear_x 21.8

set pmos_bottom 11.0
set out_h_p_x 10.79
set up_a_x 13.8
set up_b_x 15.4
set out_hb_p_x 19.4
set bias_x 15.0
set bias_y 15.15

set a_x 11.5
set b_x 17.24

# Devices

device Minput_n sg13_lv_nmos $input_n_x $input_n_y w 3 l 0.13 nf 4
device Mdrive_n sg13_lv_nmos $drive_n_x $drive_n_y w 1.5 l 0.13 nf 1
device Minput_p sg13_lv_pmos $input_p_x $input_p_y w 2.5 l 0.13 nf 8 topc 0 botc 1
device Mdrive_p sg13_lv_pmos $drive_p_x $drive_p_y w 3 l 0.13 nf 8

# Mdown_b has its gate contacts below, so that in_b and drive_a arrive from opposite sides.
device Mdown_a sg13_hv_nmos $down_a_x $down_y w 4 l 0.45 nf 8
device Mdown_b sg13_hv_nmos $down_b_x $down_y w 4 l 0.45 nf 8 topc 0 botc 1

device Mout_h_n sg13_hv_nmos $out_h_n_x [expr {$small_bottom + 0.875}] w 1.75 l 0.45 nf 2
device Mkeep_b sg13_hv_nmos $keep_x [expr {$small_bottom + 0.15}] w 0.3 l 0.45 nf 1
device Mpor sg13_hv_nmos $por_x [expr {$small_bottom + 1.0}] w 2 l 0.45 nf 1
device Mout_hb_n sg13_hv_nmos $out_hb_n_x [expr {$small_bottom + 1.25}] w 2.5 l 0.45 nf 2
device Mclear_dvdd sg13_hv_nmos $clear_x [expr {$small_bottom + 0.15}] w 0.3 l 0.45 nf 1

device Mout_h_p sg13_hv_pmos $out_h_p_x [expr {$pmos_bottom + 0.9}] w 1.8 l 0.4 nf 2 topc 0 botc 1
device Mup_a sg13_hv_pmos $up_a_x [expr {$pmos_bottom + 1.3}] w 2.6 l 0.4 nf 1 topc 0 botc 1
device Mup_b sg13_hv_pmos $up_b_x [expr {$pmos_bottom + 1.2}] w 2.4 l 0.4 nf 1 topc 0 botc 1
device Mout_hb_p sg13_hv_pmos $out_hb_p_x [expr {$pmos_bottom + 0.9}] w 1.8 l 0.4 nf 1 topc 0 botc 1
device Mbias sg13_hv_pmos $bias_x $bias_y w 0.3 l 10 nf 1

# Wells and ties

rect nwell 0.2 4.95 5.6 13.2
rect nwell 7.5 10.3 22.95 16.0

tie psd psc 0.2 0.1 5.4 0.5
tie hvpsd hvpsc 7.7 0.1 22.9 0.54
tie hvpsd hvpsc 7.7 5.95 22.9 6.39
tie nsd nsc 0.6 8.45 5.15 8.85
tie hvnsd hvnsc 8.2 14.1 22.3 14.54

# VSS

rect m1 5.2 0.17 7.9 0.43
rect m1 22.55 0.17 22.83 6.32
foreach k {0 2 4} {
    set x [strip $input_n_x 4 $lv_pitch $k]
    rect m1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] 1.2
}
rect m1 [expr {$drive_n_x - $lv_pitch / 2 - 0.13}] 0.3 [expr {$drive_n_x - $lv_pitch / 2 + 0.13}] 1.2
foreach k {0 2 4 6 8} {
    set x [strip $down_a_x 8 $n_pitch $k]
    rect m1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] 1.25
    set x [strip $down_b_x 8 $n_pitch $k]
    rect m1 [expr {$x - 0.13}] 5.0 [expr {$x + 0.13}] 6.1
}
foreach {x nf k} [list $out_h_n_x 2 0 $out_h_n_x 2 2 $keep_x 1 0 $por_x 1 0 $out_hb_n_x 2 0 $out_hb_n_x 2 2 $clear_x 1 1] {
    set x [strip $x $nf $n_pitch $k]
    rect m1 [expr {$x - 0.13}] 6.15 [expr {$x + 0.13}] 7.1
}

# DVDD

foreach k {0 2 4 6 8} {
    set x [strip $input_p_x 8 $lv_pitch $k]
    rect m1 [expr {$x - 0.13}] 7.9 [expr {$x + 0.13}] 8.6
    rect m1 [expr {$x - 0.13}] 8.7 [expr {$x + 0.13}] 9.6
}

# The gate of Mclear_dvdd takes DVDD over Metal4, above all other wiring.
stack 0.9 8.65 4
stack $clear_x 7.6 4
rect m4 0.7 7.45 1.1 8.85
rect m4 0.7 7.45 [expr {$clear_x + 0.2}] 7.85

# IN

rect m1 0.1 4.24 0.6 4.40
rect m1 0.1 5.20 0.9 5.36
rect m1 0.1 4.24 0.35 5.36

# in_b

foreach k {1 3} {
    via1 [strip $input_n_x 4 $lv_pitch $k] 2.6
}
rect m2 0.84 2.45 2.16 2.75
foreach k {1 3 5 7} {
    via1 [strip $input_p_x 8 $lv_pitch $k] 6.0
}
rect m2 1.22 5.85 5.6 6.15
rect m2 1.86 2.45 2.16 6.15
rect m1 3.75 2.74 4.05 3.05
via1 3.9 2.9
rect m2 3.75 2.75 4.05 6.15
rect m2 5.3 0.77 5.6 12.95
via1 5.45 12.8
rect m1 4.9 12.64 5.6 12.80

# in_b reaches the gates of Mdown_b along the bottom, between the two pull-downs.
set in_b_x [expr {($down_a_x + $down_b_x) / 2.0}]
rect m2 5.3 0.77 $in_b_x 1.07
via1 $in_b_x 0.92
rect m1 $in_b_x 0.84 [strip $down_b_x 8 $n_pitch 0] 1.0

# drive_a

foreach k {1 3 5 7} {
    via1 [strip $drive_p_x 8 $lv_pitch $k] 11.0
}
rect m2 1.22 10.85 4.58 11.15
via2 4.43 11.0
via1 4.155 1.9
via2 4.43 1.9
rect m2 4.005 1.75 4.58 2.05
rect m3 4.28 1.75 4.58 11.15
rect m3 4.28 5.21 7.55 5.51
via12 7.4 5.36
rect m1 7.25 5.28 [strip $down_a_x 8 $n_pitch 0] 5.44

# a and b, each from its bus over the pull-down up to the pMOS

for {set k 1} {$k < 8} {incr k 2} {
    via1 [strip $down_a_x 8 $n_pitch $k] 4.0
    via1 [strip $down_b_x 8 $n_pitch $k] 4.0
}
rect m2 [expr {[strip $down_a_x 8 $n_pitch 1] - 0.15}] 3.9 [expr {[strip $down_a_x 8 $n_pitch 7] + 0.15}] 4.1
rect m2 [expr {[strip $down_b_x 8 $n_pitch 1] - 0.15}] 3.9 [expr {[strip $down_b_x 8 $n_pitch 7] + 0.15}] 4.1
via2 $a_x 4.0
via2 $b_x 4.0
rect m3 [expr {$a_x - 0.1}] 3.9 [expr {$a_x + 0.1}] 12.1
rect m3 [expr {$b_x - 0.1}] 3.9 [expr {$b_x + 0.1}] 12.1

# Mkeep_b gate to a
rect m1 [expr {$keep_x - 0.15}] 7.55 [expr {$keep_x + 0.15}] 7.85
via1 $keep_x 7.7
rect m2 $a_x 7.55 $keep_x 7.85
via2 $a_x 7.7

# output inverter gates, a to Mup_b and b to Mup_a
set out_h_gate [strip $out_h_n_x 2 $n_pitch 0.5]
rect m1 [expr {$out_h_gate - 0.1}] 8.88 [expr {$out_h_gate + 0.1}] 10.86
via1 $out_h_gate 10.05
rect m1 [expr {$up_b_x - 0.1}] 9.9 [expr {$up_b_x + 0.1}] 10.86
via1 $up_b_x 10.05
rect m2 $out_h_gate 9.9 $up_b_x 10.2
via2 $a_x 10.05
rect m1 [expr {$out_hb_n_x - 0.1}] 9.63 [expr {$out_hb_n_x + 0.1}] 10.86
via1 $out_hb_n_x 10.65
via1 $up_a_x 10.65
rect m2 $up_a_x 10.5 $out_hb_n_x 10.8
via2 $b_x 10.65

# Mpor and Mkeep_b drains to b
set por_drain [strip $por_x 1 $n_pitch 1]
via1 $por_drain 8.0
rect m2 $por_drain 7.85 $b_x 8.15
via2 $b_x 8.0
set keep_drain [strip $keep_x 1 $n_pitch 1]
rect m1 [expr {$keep_drain - 0.13}] 7.06 14.4 7.22
via1 14.25 7.14
rect m2 14.25 6.99 $b_x 7.29
via2 $b_x 7.14

# latch pMOS drains
set up_a_drain [strip $up_a_x 1 $p_pitch 0]
via1 $up_a_drain 11.95
rect m2 $a_x 11.8 $up_a_drain 12.1
via2 $a_x 11.95
set up_b_drain [strip $up_b_x 1 $p_pitch 1]
via1 $up_b_drain 11.95
rect m2 $up_b_drain 11.8 $b_x 12.1
via2 $b_x 11.95

# outputs, up to the north edge
set top 16.2
via12 [strip $out_h_n_x 2 $n_pitch 1] 8.4
via12 [strip $out_h_p_x 2 $p_pitch 1] 11.5
rect m3 10.6 8.2 11.0 $top
via12 [strip $out_hb_n_x 2 $n_pitch 1] 8.5
via12 [strip $out_hb_p_x 1 $p_pitch 1] 12.5
rect m3 19.2 8.3 19.6 $top
rect m3 19.2 12.3 20.0 12.7

# por
set clear_drain [strip $clear_x 1 $n_pitch 0]
rect m1 20.85 7.06 [expr {$clear_drain + 0.13}] 7.22
rect m1 20.85 6.99 21.15 7.29
via1 21.0 7.14
rect m2 20.45 6.99 21.15 7.29
rect m1 [expr {$por_x - 0.15}] 9.2 [expr {$por_x + 0.15}] 9.5
via1 $por_x 9.35
rect m2 $por_x 9.2 20.75 9.5
set bias_drain [strip $bias_x 1 $bias_pitch 1]
rect m1 [expr {$bias_drain - 0.13}] 14.8 [expr {$bias_drain + 0.13}] 15.2
via1 $bias_drain 14.95
rect m2 $bias_drain 14.8 20.75 15.1
rect m2 20.45 6.99 20.75 15.1
rect m2 20.45 11.8 21.3 12.2
stack 21.1 12.0 5

# AVDD
foreach {x nf k w} [list $out_h_p_x 2 0 1.8 $out_h_p_x 2 2 1.8 $up_a_x 1 1 2.6 $up_b_x 1 0 2.4 $out_hb_p_x 1 0 1.8] {
    set x [strip $x $nf $p_pitch $k]
    rect m1 [expr {$x - 0.13}] [expr {$pmos_bottom + $w - 0.2}] [expr {$x + 0.13}] 14.2
}
set bias_source [strip $bias_x 1 $bias_pitch 0]
rect m1 [expr {$bias_source - 0.13}] 14.4 [expr {$bias_source + 0.13}] 15.2
rect m1 22.2 14.17 23.0 14.47

# BIAS
rect m1 [expr {$bias_x - 0.15}] 15.45 [expr {$bias_x + 0.15}] 15.75
via1 $bias_x 15.6
rect m2 [expr {$bias_x - 0.15}] 15.6 [expr {$bias_x + 0.15}] $top

# Cpor, with por on its bottom plate and AVDD on its top plate

box 0 0 0 0
magic::gencell sg13g2::cap_cmim Cpor w 5 l 5 doports 0
cellname rename [instance list celldef Cpor] level_up_Cpor
select cell Cpor
move to 14.6um 5.8um
select clear
rect m5 20.7 11.8 21.3 12.2
stack 21.9 14.32 5
rect m5 21.5 13.92 22.3 14.72
rect via5 21.59 14.01 22.21 14.63
rect m6 14.6 6.4 22.8 15.2

# Ports

port_label IN 1 m1 0.1 4.6 0.35 5.0
port_label OUT_H 2 m3 10.6 15.7 11.0 $top
port_label OUT_HB 3 m3 19.2 15.7 19.6 $top
port_label DVDD 4 m4 0.7 7.45 1.1 7.85
port_label AVDD 5 m1 22.6 14.17 23.0 14.47
port_label VSS 6 m1 22.55 3.0 22.83 3.5
port_label BIAS 7 m2 [expr {$bias_x - 0.15}] 15.8 [expr {$bias_x + 0.15}] $top

gds write $::env(LAYOUT_GDS)
quit -noprompt
