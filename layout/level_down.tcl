# level_down cell of Isalt, drawn with the kit's device generators

load level_down
units microns

# Helpers

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# The generator centres a cell on its gate and moves the device 0.095 um away from a missing gate
# contact, so we undo that and place the channel centre at (x, y).
proc device {name type x y args} {
    set parameters [dict merge {topc 0 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0} $args]
    set top [dict get $parameters topc]
    set bottom [dict get $parameters botc]
    set shift [expr {$top && !$bottom ? 0.095 : (!$top && $bottom ? -0.095 : 0.0)}]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$parameters
    set cell [instance list celldef $name]
    pushstack $cell
    select top cell
    lassign [box values] left bottom_edge
    popstack
    cellname rename $cell level_down_$name
    select cell $name
    move to [expr {$x + $left}] [expr {$y + $shift + $bottom_edge}]
    select clear
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect m2 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A strip of substrate or well tie: diffusion, a row of contacts and Metal1 along it.
proc tie {diffusion contact x0 y0 x1 y1} {
    rect $diffusion $x0 $y0 $x1 $y1
    set middle_x [expr {($x0 + $x1) / 2.0}]
    set middle_y [expr {($y0 + $y1) / 2.0}]
    if {$x1 - $x0 > $y1 - $y0} {
        rect m1 [expr {$x0 + 0.02}] [expr {$middle_y - 0.13}] [expr {$x1 - 0.02}] [expr {$middle_y + 0.13}]
        rect $contact [expr {$x0 + 0.07}] [expr {$middle_y - 0.08}] [expr {$x1 - 0.07}] [expr {$middle_y + 0.08}]
    } else {
        rect m1 [expr {$middle_x - 0.13}] [expr {$y0 + 0.02}] [expr {$middle_x + 0.13}] [expr {$y1 - 0.02}]
        rect $contact [expr {$middle_x - 0.08}] [expr {$y0 + 0.07}] [expr {$middle_x + 0.08}] [expr {$y1 - 0.07}]
    }
}

proc port_label {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Placement

# The set and reset pulldowns stand in a column on the west side, next to OUTP and OUTN, with their
# sources toward the substrate tie on the west edge and their drains toward the latch.
set pulldown_x 1.3
set set_y 2.0
set reset_y 4.6
set pulldown_drain [expr {$pulldown_x + 0.415}]

# Three inverter columns: the latch half that drives q_b, the half that drives q, and the buffer.
# The nMOS tops and the pMOS bottoms line up, with two gate tracks between them, q_b below and q above.
set column_b 3.25
set column_q 4.35
set column_out 5.45
set nmos_top 1.9
set pmos_bottom 2.7
set q_b_track [expr {$nmos_top + 0.22}]
set q_track [expr {$pmos_bottom - 0.22}]
set q_jog_x 2.2

set east 6.45
set tie_top 5.36

# Devices

device Mset sg13_hv_nmos $pulldown_x $set_y w 2 l 0.45 nf 1 m 1 botc 1
device Mreset sg13_hv_nmos $pulldown_x $reset_y w 2 l 0.45 nf 1 m 1 topc 1

device Mlatch_b_n sg13_lv_nmos $column_b [expr {$nmos_top - 0.25}] w 0.5 l 0.13 nf 1 m 1
device Mlatch_n sg13_lv_nmos $column_q [expr {$nmos_top - 0.25}] w 0.5 l 0.13 nf 1 m 1 topc 1
device Mout_n sg13_lv_nmos $column_out [expr {$nmos_top - 0.5}] w 1 l 0.13 nf 1 m 1 topc 1

device Mlatch_b_p sg13_lv_pmos $column_b [expr {$pmos_bottom + 0.5}] w 1 l 0.13 nf 1 m 1 botc 1
device Mlatch_p sg13_lv_pmos $column_q [expr {$pmos_bottom + 0.5}] w 1 l 0.13 nf 1 m 1
device Mout_p sg13_lv_pmos $column_out [expr {$pmos_bottom + 1.0}] w 2 l 0.13 nf 1 m 1

# Gate poly across the gap between the rows
foreach x [list $column_b $column_q $column_out] {
    rect poly [expr {$x - 0.065}] [expr {$nmos_top + 0.1}] [expr {$x + 0.065}] [expr {$pmos_bottom - 0.1}]
}

# Ties

# The west tie is thick-oxide diffusion, so it shares the pulldowns' oxide marker. The latch's own
# tie is thin-oxide diffusion and keeps clear of that marker, which may not come within 0.27 um of it.
tie hvpsd hvpsc 0.0 0.0 0.44 6.2
tie psd psc 2.8 0.0 5.9 0.36

rect nwell 2.535 [expr {$pmos_bottom - 0.31}] 6.165 5.6
tie nsd nsc 2.845 5.0 5.855 $tie_top

# VSS

rect m1 0.09 0.05 5.88 0.31
rect m1 0.09 [expr {$set_y - 0.93}] [expr {$pulldown_x - 0.285}] [expr {$reset_y + 0.93}]
foreach x [list $column_b $column_q] {
    rect m1 [expr {$x - 0.385}] 0.2 [expr {$x - 0.125}] [expr {$nmos_top - 0.3}]
}
rect m1 [expr {$column_out - 0.385}] 0.2 [expr {$column_out - 0.125}] [expr {$nmos_top - 0.8}]

# DVDD

foreach x [list $column_b $column_q $column_out] {
    rect m1 [expr {$x - 0.385}] [expr {$pmos_bottom + 0.3}] [expr {$x - 0.125}] 5.15
}

# q_b from the set pulldown to its latch half and to the gates of the other two columns
rect m1 [expr {$pulldown_drain - 0.13}] [expr {$q_b_track - 0.08}] [expr {$column_out + 0.13}] \
    [expr {$q_b_track + 0.08}]
rect m1 [expr {$column_b + 0.125}] [expr {$nmos_top - 0.3}] [expr {$column_b + 0.385}] $q_b_track
via1 [expr {$column_b + 0.255}] [expr {$nmos_top - 0.25}]
via1 [expr {$column_b + 0.255}] [expr {$pmos_bottom + 0.5}]
rect m2 [expr {$column_b + 0.155}] [expr {$nmos_top - 0.395}] [expr {$column_b + 0.355}] [expr {$pmos_bottom + 0.645}]

# q from the reset pulldown, around the set pulldown's drain, to its latch half and the q_b gate
rect m1 [expr {$pulldown_drain - 0.13}] [expr {$reset_y - 0.93}] [expr {$q_jog_x + 0.08}] [expr {$reset_y - 0.73}]
rect m1 [expr {$q_jog_x - 0.08}] [expr {$q_track - 0.08}] [expr {$q_jog_x + 0.08}] [expr {$reset_y - 0.73}]
rect m1 [expr {$q_jog_x - 0.08}] [expr {$q_track - 0.08}] [expr {$column_q + 0.385}] [expr {$q_track + 0.08}]
rect m1 [expr {$column_q + 0.125}] $q_track [expr {$column_q + 0.385}] [expr {$pmos_bottom + 0.3}]
via1 [expr {$column_q + 0.255}] [expr {$nmos_top - 0.25}]
via1 [expr {$column_q + 0.255}] [expr {$pmos_bottom + 0.5}]
rect m2 [expr {$column_q + 0.155}] [expr {$nmos_top - 0.395}] [expr {$column_q + 0.355}] [expr {$pmos_bottom + 0.645}]

# OUT

via1 [expr {$column_out + 0.255}] [expr {$nmos_top - 0.5}]
via1 [expr {$column_out + 0.255}] [expr {$pmos_bottom + 1.0}]
rect m2 [expr {$column_out + 0.155}] [expr {$nmos_top - 0.645}] [expr {$column_out + 0.355}] [expr {$pmos_bottom + 1.145}]

# Gate landings of the pulldowns

# A generator gate contact is too small for a via, so the landing grows away from the device.
set outp_y [expr {$set_y - 1.14 - 0.15}]
rect m1 [expr {$pulldown_x - 0.15}] [expr {$outp_y - 0.15}] [expr {$pulldown_x + 0.15}] [expr {$set_y - 1.14}]
via1 $pulldown_x $outp_y
rect m2 -0.3 [expr {$outp_y - 0.15}] [expr {$pulldown_x + 0.105}] [expr {$outp_y + 0.15}]

set outn_y [expr {$reset_y + 1.14 + 0.15}]
rect m1 [expr {$pulldown_x - 0.15}] [expr {$reset_y + 1.14}] [expr {$pulldown_x + 0.15}] [expr {$outn_y + 0.15}]
via1 $pulldown_x $outn_y
rect m2 -0.3 [expr {$outn_y - 0.15}] [expr {$pulldown_x + 0.105}] [expr {$outn_y + 0.15}]

# Ports

# OUTP and OUTN enter on the west edge, which faces the comparator, and OUT leaves on the east edge.
port_label OUTP 1 m2 -0.3 [expr {$outp_y - 0.15}] 0.2 [expr {$outp_y + 0.15}]
port_label OUTN 2 m2 -0.3 [expr {$outn_y - 0.15}] 0.2 [expr {$outn_y + 0.15}]
port_label OUT 3 m2 [expr {$column_out + 0.155}] 2.3 $east 2.6
port_label DVDD 4 m1 4.0 [expr {$tie_top - 0.31}] 4.6 [expr {$tie_top - 0.05}]
port_label VSS 5 m1 4.0 0.05 4.6 0.31

gds write $::env(LAYOUT_GDS)
quit -noprompt
