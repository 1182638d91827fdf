# trim_dac layout: common-centroid sink array, source switches, bias branch

drc off
load trim_dac
box 0 0 0 0

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Single cut, metals from the caller
proc via {level x y} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Kit device centred on x y, returns its half size
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set half_width [expr {($x2 - $x1) / 2.0}]
    set half_height [expr {($y2 - $y1) / 2.0}]
    move to [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]]
    select clear
    return [list $half_width $half_height]
}

proc port_label {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Array geometry

set column_pitch 5.2
set row_pitch 8.0
set rows 10
set columns 10
set array_width [expr {$columns * $column_pitch}]
set track_nets {VSS SRC0 SRC1 SRC2 SRC3 SRC4 VBN}
set track_left -5.4
set track_right 54.1

set left_spine {VSS -1.0 SRC0 -1.8 SRC1 -2.6 SRC2 -3.4 SRC3 -4.2 SRC4 -5.0}
set right_spine {VBN 53.0 VSS 53.8 AVDD 54.6 VBP 55.4}

# The comparator's pair drains get Metal4 lines of their own, clear of the
# other nets and of each other, to keep their load small and balanced. In
# each row one runs over the units and the other over the tap row, and they
# swap from row to row. DA has its spine on the left, DB on the right.
set drain_spines {DA -6.6 DB 52.4}

proc row_y {row} { expr {2.0 + $row * $::row_pitch} }
proc track_y {row net} { expr {[row_y $row] + 3.3 + 0.5 * [lsearch $::track_nets $net]} }
proc drain_line_y {row net} {
    set over_taps [expr {($row + ($net eq "DB")) % 2}]
    expr {[row_y $row] + 2.5 * $over_taps}
}

# Unit kinds: drain, gate, source and channel length
set kinds {
    E {VSS VSS VSS 4}
    0 {DA VBN SRC0 4}
    1 {DA VBN SRC1 4}
    2 {DA VBN SRC2 4}
    3 {DA VBN SRC3 4}
    4 {DA VBN SRC4 4}
    P {DB VBN VSS 4}
    D {DB VSS VSS 4}
    H {DB VBN VSS 8}
    h {DB VSS VSS 8}
}

# Floorplan, bottom row first. Units mirror each other in pairs about the
# centre, so every bit but bit 0 has its centroid there. Bit 0 pairs with one
# pedestal unit, and the two l = 8 um half units (H, h), which take two slots
# each, pair with each other. E units are edge dummies on VSS.
set floorplan {
    {E E E E E E E E E E}
    {E 4 D P 3 3 P D 4 E}
    {E P 4 D 4 4 D 4 P E}
    {E D 3 4 P 2 4 3 D E}
    {E D 1 0 H 2 P P E}
    {E P P 2 h P 1 D E}
    {E D 3 4 2 P 4 3 D E}
    {E P 4 D 4 4 D 4 P E}
    {E 4 D P 3 3 P D 4 E}
    {E E E E E E E E E E}
}

# Sink array

proc stub {x y net row} {
    set top [track_y $row $net]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$top + 0.15}]
    via 2 $x $top
}

proc drain_stack {x y} {
    via 2 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via 3 $x $y
}

set unit 0
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    set slot 0
    set line_ends {}
    foreach kind [lindex $floorplan $row] {
        lassign [dict get $kinds $kind] drain gate source length
        set slots [expr {$length == 8 ? 2 : 1}]
        set x [expr {($slot + $slots / 2.0) * $column_pitch}]
        place unit$unit sg13_hv_nmos $x $y w 1.25 l $length nf 1 m 1 guard 0 viagate 0
        set contact [expr {$length / 2.0 + 0.19}]
        set drain_x [expr {$x - $contact}]
        if {[dict exists $drain_spines $drain]} {
            set line_y [drain_line_y $row $drain]
            rect m2 [expr {$drain_x - 0.1}] [expr {$y - 0.3}] [expr {$drain_x + 0.1}] [expr {max($y + 0.3, $line_y + 0.15)}]
            drain_stack $drain_x $line_y
            dict lappend line_ends $drain $drain_x
        } else {
            stub $drain_x [expr {$y - 0.3}] $drain $row
        }
        stub [expr {$x + $contact}] [expr {$y - 0.3}] $source $row

        # Widen the 0.16 um gate strip under the via to meet the Via1 enclosure
        rect m1 [expr {$x - 0.15}] [expr {$y + 0.74}] [expr {$x + 0.15}] [expr {$y + 0.95}]
        rect via1 [expr {$x - 0.1}] [expr {$y + 0.745}] [expr {$x + 0.1}] [expr {$y + 0.945}]
        stub $x [expr {$y + 0.695}] $gate $row
        incr slot $slots
        incr unit
    }

    dict for {net ends} $line_ends {
        set spine_x [dict get $drain_spines $net]
        set line_y [drain_line_y $row $net]
        set left [expr {min($spine_x - 0.15, [tcl::mathfunc::min {*}$ends] - 0.3)}]
        set right [expr {max($spine_x + 0.15, [tcl::mathfunc::max {*}$ends] + 0.3)}]
        rect m4 $left [expr {$line_y - 0.15}] $right [expr {$line_y + 0.15}]
    }
}

# Drain spines, from the first row of counted units to the last
set drain_top [expr {[row_y [expr {$rows - 2}]] + 2.65}]
dict for {net x} $drain_spines {
    rect m4 [expr {$x - 0.15}] [expr {[row_y 1] - 0.15}] [expr {$x + 0.15}] $drain_top
}

# Substrate tap rows

proc tap_row {y} {
    set left [dict get $::left_spine VSS]
    set right [dict get $::right_spine VSS]
    rect psd 0.3 [expr {$y - 0.3}] [expr {$::array_width - 0.3}] [expr {$y + 0.3}]
    rect psc 0.45 [expr {$y - 0.15}] [expr {$::array_width - 0.45}] [expr {$y + 0.15}]
    rect m1 [expr {$left - 0.2}] [expr {$y - 0.15}] [expr {$right + 0.2}] [expr {$y + 0.15}]
    via 1 $left $y
    via 1 $right $y
}

tap_row [expr {[row_y 0] - 1.9}]
for {set row 0} {$row < $rows} {incr row} {
    tap_row [expr {[row_y $row] + 1.9}]
}

# Tracks and spines

for {set row 0} {$row < $rows} {incr row} {
    foreach net $track_nets {
        set y [track_y $row $net]
        rect m3 $track_left [expr {$y - 0.14}] $track_right [expr {$y + 0.14}]
    }
}

set spine_bottom [expr {[row_y 0] - 2.2}]
set spine_top [expr {[track_y [expr {$rows - 1}] VBN] + 0.3}]
foreach {net x} $left_spine {
    rect m2 [expr {$x - 0.15}] $spine_bottom [expr {$x + 0.15}] $spine_top
    for {set row 0} {$row < $rows} {incr row} {
        via 2 $x [track_y $row $net]
    }
}
foreach net {VBN VSS} {
    set x [dict get $right_spine $net]
    for {set row 0} {$row < $rows} {incr row} {
        via 2 $x [track_y $row $net]
    }
}

# Source switches

proc strap {y x1 x2} {
    rect m3 [expr {$x1 - 0.2}] [expr {$y - 0.15}] [expr {$x2 + 0.2}] [expr {$y + 0.15}]
}

# Straps on Metal3 join every drain (even contacts) and every source (odd ones)
proc finger_straps {x y fingers pitch offset drain_x source_x} {
    set first [expr {$x - $fingers * $pitch / 2.0}]
    for {set contact 0} {$contact <= $fingers} {incr contact} {
        set contact_x [expr {$first + $contact * $pitch}]
        if {$contact % 2 == 0} {
            via 2 $contact_x [expr {$y + $offset}]
        } else {
            via 2 $contact_x [expr {$y - $offset}]
        }
    }
    set last [expr {$first + $fingers * $pitch}]
    strap [expr {$y + $offset}] [expr {min($first, $drain_x)}] [expr {max($last, $drain_x)}]
    strap [expr {$y - $offset}] [expr {min($first + $pitch, $source_x)}] [expr {max($last - $pitch, $source_x)}]
    via 2 $drain_x [expr {$y + $offset}]
    via 2 $source_x [expr {$y - $offset}]
}

# Devices beside the array sit level with the gaps between track groups,
# because the tracks run out to the spines and would meet their straps.
proc gap_y {row} { expr {[row_y $row] + 8.5} }

set switch_x -14.0
foreach bit {0 1 2 3 4} {
    set fingers [expr {1 << $bit}]
    set y [gap_y $bit]
    set gates [expr {$fingers > 1 ? 1 : 0}]
    lassign [place switch$bit sg13_lv_nmos $switch_x $y w 2 l 0.13 nf $fingers m 1 \
        guard 1 conn_gates $gates viagr 100] half_width
    finger_straps $switch_x $y $fingers 0.51 0.45 [dict get $left_spine SRC$bit] [dict get $left_spine VSS]
    via 2 [expr {$switch_x + $half_width - 0.46}] [expr {$y - 0.45}]

    # Pad out the single finger's gate, whose Metal2 is under the M2.d minimum area
    if {$fingers == 1} {
        foreach side {1 -1} {
            set pad_y [expr {$y + $side * 1.22}]
            rect m2 [expr {$switch_x - 0.4}] [expr {$pad_y - 0.1}] [expr {$switch_x + 0.4}] [expr {$pad_y + 0.1}]
        }
    }
}

# Bias branch

proc bias_gate {x y height spine_x} {
    via 2 $x [expr {$y + $height}]
    rect m3 [expr {$spine_x - 0.2}] [expr {$y + $height - 0.14}] [expr {$x + 0.2}] [expr {$y + $height + 0.14}]
    via 2 $spine_x [expr {$y + $height}]
}

set vbn [dict get $right_spine VBN]
set vss [dict get $right_spine VSS]
set avdd [dict get $right_spine AVDD]
set vbp [dict get $right_spine VBP]
set bias_top [expr {[gap_y 6] + 3.0}]

# Reference and mirror, drawn alike
# Shorten the drain and source vias of the bias devices. At full height they
# come 0.15 um from the gate strip (M2.b).
set mirror_x 64.0
foreach {name y drain_net} [list reference [gap_y 6] VBP mirror [gap_y 5] VBN] {
    lassign [place $name sg13_hv_pmos $mirror_x $y w 2 l 2 nf 4 m 1 guard 1 conn_gates 1 viagl 100 \
        viasrc 80 viadrn 80] half_width
    finger_straps $mirror_x $y 4 2.38 0.45 [dict get $right_spine $drain_net] $avdd
    via 2 [expr {$mirror_x - $half_width + 0.77}] [expr {$y - 0.45}]
    bias_gate [expr {$mirror_x - 1.19}] $y 1.22 $vbp
}

# Sink diode, two halves of four unit-wide fingers
set diode_x 68.0
foreach {name y} [list diode_upper [gap_y 3] diode_lower [gap_y 2]] {
    lassign [place $name sg13_hv_nmos $diode_x $y w 1.25 l 4 nf 4 m 1 guard 1 conn_gates 1 viagl 100 \
        viasrc 80 viadrn 80] half_width
    finger_straps $diode_x $y 4 4.38 0.28 $vbn $vss
    via 2 [expr {$diode_x - $half_width + 0.46}] [expr {$y - 0.28}]
    bias_gate [expr {$diode_x - 2.19}] $y 0.845 $vbn
}

# Bias resistor, ten legs
# Magic's l is set to 94.09 um, which gives the centre line of the kit PCell's
# 93.5 um legs and nine bends. Bar contacts are off because they fail CntB.h1.
set resistor_x 85.0
set resistor_y 40.0
set leg 94.09
place resistor rppd $resistor_x $resistor_y w 0.5 l $leg nx 10 snake 1 bar 0 guard 0
select cell resistor
units internal
set resistor_box [box values]
units microns
flatten -doinplace resistor
select clear
set terminal_y [expr {$resistor_y - $leg / 2.0 - 0.125}]
set top_end [expr {$resistor_x - 4.41}]
set bottom_end [expr {$resistor_x + 4.41}]

# Fill the 0.13 um of poly that the generator leaves out between the body and
# the far contact, or that end is open. The cell was flattened first so that
# the implant and salicide block grow around the fill as at the near end.
rect poly [expr {$bottom_end - 0.25}] [expr {$terminal_y + 0.1}] [expr {$bottom_end + 0.25}] [expr {$terminal_y + 0.24}]
box [um [expr {$resistor_x - 5.0}]] [um [expr {$terminal_y - 0.5}]] [um [expr {$resistor_x + 5.0}]] [um [expr {$terminal_y + 0.5}]]
erase labels

rect m2 [expr {$top_end - 0.25}] [expr {$terminal_y - 0.25}] [expr {$top_end + 0.25}] [expr {$terminal_y + 0.25}]
via 2 $top_end $terminal_y
strap $terminal_y $vbp $top_end
via 2 $vbp $terminal_y
set low_y [expr {$terminal_y - 1.6}]
rect m2 [expr {$bottom_end - 0.15}] [expr {$low_y - 0.15}] [expr {$bottom_end + 0.15}] $terminal_y
via 2 $bottom_end $low_y
strap $low_y $vss $bottom_end
via 2 $vss $low_y

# Put EXTBlock back over the resistor with a mask hint, because Magic's GDS
# leaves it out. It lies 0.18 um outside the poly like the implant, and the
# hint is read in internal units.
units internal
lassign $resistor_box x1 y1 x2 y2
property MASKHINTS_EXTBLOCK "[expr {$x1 - 36}] [expr {$y1 - 36}] [expr {$x2 + 36}] [expr {$y2 + 36}]"
units microns

# VBN capacitor, four thin-oxide devices below the bias branch
# The lower pair takes its gates from the bottom contacts and the upper pair from the top ones, so that
# the straps stay clear of the track groups where these meet the spines.
set capacitor_columns {61.8 73.12}
set capacitor_length 8.0
set capacitor_width 9.0
set capacitor_contact [expr {$capacitor_length / 2.0 + 0.19}]
set capacitor_gate [expr {$capacitor_width / 2.0 + 0.22}]
set capacitor_right [expr {[lindex $capacitor_columns end] + $capacitor_contact}]
set capacitor_bottom 0.0
set index 0
foreach {y gate_side} {0.5 -1 12.5 1} {
    set gate_y [expr {$y + $gate_side * $capacitor_gate}]
    foreach x $capacitor_columns {
        lassign [place capacitor$index sg13_lv_nmos $x $y w $capacitor_width l $capacitor_length nf 1 m 1 \
            guard 1 viagl 100] half_width
        foreach contact_x [list [expr {$x - $half_width + 0.46}] [expr {$x - $capacitor_contact}] \
            [expr {$x + $capacitor_contact}]] {
            via 2 $contact_x [expr {$y - 1.0}]
        }
        via 2 $x $gate_y
        incr index
    }
    strap [expr {$y - 1.0}] $vss $capacitor_right
    via 2 $vss [expr {$y - 1.0}]
    strap $gate_y $vbn [lindex $capacitor_columns end]
    via 2 $vbn $gate_y
    set capacitor_bottom [expr {min($capacitor_bottom, $gate_y - 0.3)}]
}

# Clamp bias, one reference unit into a long diode
set top_dvdd_y 83.15
set top_clamp_y 84.0
set clamp_bias_x 62.0
set clamp_line_x 68.19
set y [gap_y 7]
lassign [place clamp_reference sg13_hv_pmos $clamp_bias_x $y w 2 l 2 nf 1 m 1 guard 1 viagl 100 \
    viasrc 80 viadrn 80] half_width
via 2 [expr {$clamp_bias_x - 1.19}] [expr {$y - 0.45}]
via 2 [expr {$clamp_bias_x - $half_width + 0.77}] [expr {$y - 0.45}]
strap [expr {$y - 0.45}] $avdd [expr {$clamp_bias_x - 1.19}]
via 2 $avdd [expr {$y - 0.45}]
bias_gate $clamp_bias_x $y 1.22 $vbp
via 2 [expr {$clamp_bias_x + 1.19}] [expr {$y + 0.45}]
strap [expr {$y + 0.45}] [expr {$clamp_bias_x + 1.19}] $clamp_line_x
via 2 $clamp_line_x [expr {$y + 0.45}]
set clamp_bias_bottom [expr {$y + 0.3}]

set y [gap_y 8]
set clamp_diode_length 6.0
set diode_contact [expr {$clamp_diode_length / 2.0 + 0.19}]
set clamp_diode_x [expr {$clamp_line_x - $diode_contact}]
lassign [place clamp_diode sg13_hv_nmos $clamp_diode_x $y w 0.5 l $clamp_diode_length nf 1 m 1 guard 1 \
    viagl 100] half_width
set source_x [expr {$clamp_diode_x - $diode_contact}]
set guard_x [expr {$clamp_diode_x - $half_width + 0.46}]
via 2 $source_x $y
via 2 $guard_x $y
rect m2 $guard_x [expr {$y - 0.15}] [expr {$source_x + 0.1}] [expr {$y + 0.15}]
strap $y $vss $source_x
via 2 $vss $y
foreach side {1 -1} {
    rect m2 $clamp_diode_x [expr {$y + $side * 0.47 - 0.2}] $clamp_line_x [expr {$y + $side * 0.47 + 0.2}]
}
rect m2 [expr {$clamp_line_x - 0.15}] $clamp_bias_bottom [expr {$clamp_line_x + 0.15}] [expr {$top_clamp_y + 0.15}]
via 2 $clamp_line_x $top_clamp_y

# DA clamp, left of the DA spine
# AVDD and the clamp bias cross above the array on Metal3.
set clamp_x -11.0
set y [gap_y 7]
set da_x [dict get $drain_spines DA]
lassign [place clamp sg13_hv_nmos $clamp_x $y w 2 l 0.5 nf 1 m 1 guard 1 viagr 100] half_width
via 2 [expr {$clamp_x + 0.44}] [expr {$y - 0.45}]
strap [expr {$y - 0.45}] [expr {$clamp_x + 0.44}] $da_x
via 3 $da_x [expr {$y - 0.45}]
set left_vss [dict get $left_spine VSS]
via 2 [expr {$clamp_x + $half_width - 0.46}] [expr {$y + 0.45}]
strap [expr {$y + 0.45}] [expr {$clamp_x + $half_width - 0.46}] $left_vss
via 2 $left_vss [expr {$y + 0.45}]

# The clamp's drain rises on Metal2 to the DVDD port at the block's top edge.
set dvdd_x [expr {$clamp_x - 3.0}]
via 2 [expr {$clamp_x - 0.44}] [expr {$y + 0.45}]
strap [expr {$y + 0.45}] $dvdd_x [expr {$clamp_x - 0.44}]
via 2 $dvdd_x [expr {$y + 0.45}]
rect m2 [expr {$dvdd_x - 0.15}] [expr {$y + 0.3}] [expr {$dvdd_x + 0.15}] $top_dvdd_y

rect m2 [expr {$clamp_x - 0.15}] [expr {$y + 1.22}] [expr {$clamp_x + 0.15}] [expr {$top_clamp_y + 0.15}]
via 2 $clamp_x $top_clamp_y
strap $top_clamp_y $clamp_x $clamp_line_x

# Lengthen the lower gate contact's Metal2 away from the drain and source to meet M2.d
rect m2 [expr {$clamp_x - 0.13}] [expr {$y - 1.9}] [expr {$clamp_x + 0.13}] [expr {$y - 1.3}]

# Right spines
set bias_bottom [expr {$low_y - 0.3}]
rect m2 [expr {$vbn - 0.15}] $capacitor_bottom [expr {$vbn + 0.15}] $spine_top
rect m2 [expr {$vss - 0.15}] $bias_bottom [expr {$vss + 0.15}] $spine_top
rect m2 [expr {$avdd - 0.15}] [expr {[gap_y 5] - 2.0}] [expr {$avdd + 0.15}] [expr {[gap_y 7] - 0.3}]
rect m2 [expr {$vbp - 0.15}] $bias_bottom [expr {$vbp + 0.15}] [expr {[gap_y 7] + 1.37}]

# Ports

set index 1
dict for {name x} $drain_spines {
    port_label $name $index m4 [expr {$x - 0.15}] [expr {$drain_top - 0.4}] [expr {$x + 0.15}] $drain_top
    incr index
}
port_label VBP $index m2 [expr {$vbp - 0.15}] [expr {$bias_top - 0.4}] [expr {$vbp + 0.15}] $bias_top
incr index
foreach bit {4 3 2 1 0} {
    set y [expr {[gap_y $bit] + 1.22}]
    port_label CODE$bit $index m2 [expr {$switch_x - 0.1}] [expr {$y - 0.1}] [expr {$switch_x + 0.1}] [expr {$y + 0.1}]
    incr index
}
port_label AVDD $index m2 [expr {$avdd - 0.15}] [expr {$bias_top - 0.4}] [expr {$avdd + 0.15}] $bias_top
incr index
port_label DVDD $index m2 [expr {$dvdd_x - 0.15}] [expr {$top_dvdd_y - 0.4}] [expr {$dvdd_x + 0.15}] $top_dvdd_y
incr index
set x [dict get $left_spine VSS]
port_label VSS $index m2 [expr {$x - 0.15}] [expr {$spine_top - 0.4}] [expr {$x + 0.15}] $spine_top

gds write $::env(LAYOUT_GDS)
quit -noprompt
