# Isalt comparator, drawn with the kit's Magic device generators

drc off
cellname create comparator
load comparator

# helpers

proc rect {layer left bottom right top} {
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Places a kit device with its active area centered on (x, y). The generator
# moves a device 0.095 um away from a missing gate contact, so we undo that.
proc device {name type x y args} {
    set parameters [dict merge {topc 1 botc 1} $args]
    set shift 0
    if {![dict get $parameters topc]} {set shift -0.095}
    if {![dict get $parameters botc]} {set shift 0.095}
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args viasrc 0 viadrn 0 viagate 0 doports 0
    pushstack [instance list celldef $name]
    select top cell
    set bounds [box values]
    popstack
    select cell $name
    move to [expr {$x + [lindex $bounds 0]}]um [expr {$y + $shift + [lindex $bounds 1]}]um
    select clear
}

# One cut between metal level and level + 1, with its end caps along the given axis.
proc via {level x y {axis vertical}} {
    set metals {m1 m2 m3 m4 m5 m6}
    set lower [lindex $metals [expr {$level - 1}]]
    set upper [lindex $metals $level]
    if {$axis eq "vertical"} {
        set half_x 0.105
        set half_y 0.145
    } else {
        set half_x 0.145
        set half_y 0.105
    }
    rect $lower [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect $upper [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vias from metal bottom to metal top. The landings in between are 0.4 um
# squares because a lone via pad is below the 0.144 um2 Metal2 to Metal5 area.
proc stack {bottom top x y {axis vertical}} {
    for {set level $bottom} {$level < $top} {incr level} {
        if {$level > $bottom} {
            rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        via $level $x $y $axis
    }
}

# A strip of well or substrate tie: diffusion, a row of contacts and Metal1.
proc tie {kind left bottom right top} {
    if {$kind eq "well"} {
        set diffusion hvnsd
        set contact hvnsc
    } else {
        set diffusion hvpsd
        set contact hvpsc
    }
    rect $diffusion $left $bottom $right $top
    set middle_x [expr {($left + $right) / 2.0}]
    set middle_y [expr {($bottom + $top) / 2.0}]
    if {$right - $left > $top - $bottom} {
        rect m1 [expr {$left + 0.02}] [expr {$middle_y - 0.13}] [expr {$right - 0.02}] [expr {$middle_y + 0.13}]
        rect $contact [expr {$left + 0.07}] [expr {$middle_y - 0.08}] [expr {$right - 0.07}] [expr {$middle_y + 0.08}]
    } else {
        rect m1 [expr {$middle_x - 0.13}] [expr {$bottom + 0.02}] [expr {$middle_x + 0.13}] [expr {$top - 0.02}]
        rect $contact [expr {$middle_x - 0.08}] [expr {$bottom + 0.07}] [expr {$middle_x + 0.08}] [expr {$top - 0.07}]
    }
}

# A rectangle, flipped about the pair's axis (x = 0) or row (y = 0) where a sign is -1
proc mirror {layer left bottom right top x_sign y_sign} {
    set x_values [list [expr {$left * $x_sign}] [expr {$right * $x_sign}]]
    set y_values [list [expr {$bottom * $y_sign}] [expr {$top * $y_sign}]]
    rect $layer [tcl::mathfunc::min {*}$x_values] [tcl::mathfunc::min {*}$y_values] \
        [tcl::mathfunc::max {*}$x_values] [tcl::mathfunc::max {*}$y_values]
}

proc pin {name layer index left bottom right top} {
    rect $layer $left $bottom $right $top
    label $name c $layer
    select area label
    port make $index
    select clear
}

# devices
# The pair is one row of ten 3 um fingers, A A B B B B A A between two
# dummies, with a drain shared by each two fingers of a side.
device pair sg13_hv_pmos 0 0 w 3 l 0.5 nf 10
device window sg13_hv_pmos 0 6.2 w 5 l 0.4 nf 2 conn_gates 1

# The tail keeps the 2 um fingers of the bias branch's own units. With 8 um
# fingers it ran 10% low at ss_cold through the width dependence of the threshold.
device tail sg13_hv_pmos 0 21.84 w 2 l 2 nf 10 m 10 conn_gates 1 poverlap 1

# kick inverter above the tail, next to its capacitor
device kick_p sg13_hv_pmos -2.3 35.98 w 1 l 0.4 nf 1 botc 0
device kick_n sg13_hv_nmos -2.3 38.28 w 0.5 l 0.45 nf 1 topc 0

# latch columns, pMOS over nMOS with the gates in one line
device latch_pa sg13_hv_pmos -2.2 -8.3 w 4 l 0.4 nf 1 topc 0
device latch_pb sg13_hv_pmos 2.2 -8.3 w 4 l 0.4 nf 1 topc 0
# latch nMOS and reset nMOS of a side share the drain
device pull_down_a sg13_hv_nmos -1.785 -12.8 w 1 l 0.45 nf 2 botc 0
device pull_down_b sg13_hv_nmos 1.785 -12.8 w 1 l 0.45 nf 2 botc 0

# capacitors
box 0 0 0 0
magic::gencell sg13g2::cap_cmim kick_cap w 4.8 l 4.8 doports 0
select cell kick_cap
move to -2.2um 40.38um
select clear
# The generator's own limit is 30 um, so Cref raises it. The deck allows a MIM of 5625 um2.
box 0 0 0 0
magic::gencell sg13g2::cap_cmim reference_cap w 39 l 39 wmax 39 lmax 39 doports 0
select cell reference_cap
move to 15.5um -15.0um
select clear

# wells and rings
rect nwell -13.72 -3.62 13.72 37.28
rect nwell -3.6 -11.0 3.6 -5.5

tie well -13.1 -3.0 13.1 -2.5
tie well -13.1 -3.0 -12.6 36.58
tie well 12.6 -3.0 13.1 36.58
# guard ring of the pair, closed by the bottom row above
tie well -5.8 -3.0 -5.3 3.0
tie well 5.3 -3.0 5.8 3.0
tie well -5.8 2.5 5.8 3.0

tie well -0.25 -9.8 0.25 -6.8
tie substrate -4.0 -14.45 4.0 -13.95
tie substrate -3.45 39.18 -2.2 39.68

# pair gates
foreach x_sign {-1 1} {
    foreach y_sign {-1 1} {
        # dummy gates join their outer strips, which are on CS
        mirror m1 -4.53 1.2 -4.27 1.8 $x_sign $y_sign
        mirror m1 -4.53 1.64 -3.73 1.8 $x_sign $y_sign
        mirror m1 -3.31 1.62 -1.97 1.83 $x_sign $y_sign
    }
}
rect m1 -1.55 1.64 1.55 1.8
rect m1 -1.55 -1.83 1.55 -1.62

# INP joins the A fingers over the pair and leaves to the left
via 1 -2.64 1.725 horizontal
via 1 2.64 1.725 horizontal
rect m2 -14.2 1.575 2.785 1.875

# INN leaves downwards, clear of the drains, then to the reference capacitor
via 1 1.1 -1.725 horizontal
rect m2 0.95 -3.65 1.25 -1.62
rect m2 0.95 -3.65 14.9 -3.35

# pair drains and sources
# The drain tracks sit between two CS tracks, which keep them off the gate straps alike.
foreach track {1.05 0.45 -0.45 -1.05} {
    rect m2 -4.53 [expr {$track - 0.15}] 4.53 [expr {$track + 0.15}]
}
foreach strip {0 1 3 5 7 9 10} {
    via 1 [expr {-4.4 + 0.88 * $strip}] 1.05
    via 1 [expr {-4.4 + 0.88 * $strip}] -1.05
}
foreach strip {2 8} {
    via 1 [expr {-4.4 + 0.88 * $strip}] 0.45
}
foreach strip {4 6} {
    via 1 [expr {-4.4 + 0.88 * $strip}] -0.45
}
via 2 -2.59 0.45
via 2 2.59 -0.45
via 2 0 1.05
via 2 0 -1.05
rect m3 -2.69 -6.345 -2.49 0.595
rect m3 2.49 -6.345 2.69 -0.305
rect m3 -0.1 -7.345 0.1 6.345

# window
stack 1 3 0 6.2
foreach side {-1 1} {
    via 1 [expr {$side * 0.78}] 8.3
    mirror m2 0.63 8.155 0.93 10.45 $side 1
}
rect m1 -3.045 8.84 -0.6 9.13
stack 1 3 -2.9 8.985 horizontal
rect m3 -3.0 8.84 -2.8 37.525

# tail, AVDD and X tracks on each row
for {set row 0} {$row < 10} {incr row} {
    set middle [expr {10.86 + 2.44 * $row}]
    rect m2 -12.03 [expr {$middle - 0.75}] 12.03 [expr {$middle - 0.35}]
    rect m2 -13.1 [expr {$middle + 0.35}] 13.1 [expr {$middle + 0.75}]
    for {set strip 0} {$strip <= 10} {incr strip} {
        set x [expr {-11.9 + 2.38 * $strip}]
        if {$strip % 2 == 0} {
            via 1 $x [expr {$middle + 0.55}]
        } else {
            via 1 $x [expr {$middle - 0.55}]
        }
    }
    foreach side {-1 1} {
        via 1 [expr {$side * 12.85}] [expr {$middle + 0.55}]
        via 2 [expr {$side * 6.0}] [expr {$middle - 0.55}]
    }
}
foreach side {-1 1} {
    mirror m3 5.9 10.165 6.1 32.415 $side 1
}

# kick inverter
rect m1 -2.405 36.62 -2.195 37.89
rect m1 -3.045 37.235 -2.195 37.525
stack 1 3 -2.9 37.38 horizontal
via 1 -1.91 35.98
via 1 -1.885 38.28
rect m2 -2.06 35.835 -1.74 40.825
stack 2 5 -1.9 40.68
via 1 -2.69 35.73
rect m2 -2.84 33.28 -2.54 35.875
rect m1 -2.845 38.46 -2.585 39.3

# VBP from the kick capacitor's top plate down to the tail gates
rect m6 2.0 42.48 5.4 44.28
rect m5 4.2 42.98 5.0 43.78
rect via5 4.29 43.07 4.91 43.69
via 4 4.6 43.38
rect m4 4.5 33.96 4.7 43.525
rect m1 4.495 33.96 4.705 34.25
stack 1 4 4.6 34.105

# latch
foreach side {-1 1} {
    # DA and DB onto the outer strips
    mirror m1 2.46 -6.37 2.72 -6.0 $side 1
    stack 1 3 [expr {$side * 2.59}] -6.2
    # output lines from pMOS drain to shared nMOS drain
    via 1 [expr {$side * 1.81}] -10.055
    via 1 [expr {$side * 1.785}] -12.8
    mirror m2 1.65 -12.945 1.95 -9.91 $side 1
    # gate lines
    mirror m1 2.095 -12.16 2.305 -10.44 $side 1
    # nMOS sources down to the substrate tie
    foreach strip {0.955 2.615} {
        mirror m1 [expr {$strip - 0.13}] -14.1 [expr {$strip + 0.13}] -13.23 $side 1
    }
}
# CS to the latch well tie
stack 1 3 0 -7.2

# cross coupling between the columns
# Both crossings run on Metal3, so the CLK_HB strap on Metal1 sees the two outputs alike.
via 2 1.8 -11.6
rect m3 -3.0 -11.75 1.95 -11.45
rect m1 -3.0 -11.745 -2.095 -11.455
stack 1 3 -2.8 -11.6
via 2 -1.8 -11.0
rect m3 -1.95 -11.15 3.0 -10.85
rect m1 2.095 -11.145 3.0 -10.855
stack 1 3 2.8 -11.0

# CLK_HB to both reset gates
rect m1 -1.575 -12.16 1.575 -12.0
rect m1 -0.145 -12.75 0.145 -12.0
via 1 0 -12.6 horizontal
rect m2 -0.145 -15.0 0.145 -12.5

# VSS rail up the left side to the kick inverter
rect m1 -14.8 -14.33 -3.98 -14.07
stack 1 3 -14.6 -14.2 horizontal
rect m3 -14.7 -14.345 -14.5 39.53
rect m3 -14.7 39.33 -3.055 39.53
stack 1 3 -3.2 39.43 horizontal

# INN up to the reference capacitor's top plate
stack 2 5 14.5 -3.5
rect m5 14.1 -3.9 14.9 -3.1
rect via5 14.19 -3.81 14.81 -3.19
rect m6 13.8 -4.4 17.5 -2.6

# ports, in the order of the schematic
pin INP m2 1 -14.2 1.575 -13.6 1.875
pin INN m2 2 13.0 -3.65 13.6 -3.35
pin TEST m5 3 53.5 -15.0 55.7 -14.4
pin DA m3 4 -2.69 -4.6 -2.49 -3.9
pin DB m3 5 2.49 -4.6 2.69 -3.9
pin OUTP m2 6 1.65 -10.8 1.95 -10.3
pin OUTN m2 7 -1.95 -10.8 -1.65 -10.3
pin CLK_H m2 8 2.5 -15.0 2.8 -14.4
pin CLK_HB m2 9 -0.145 -15.0 0.145 -14.5
pin INH_H m3 10 -3.0 20.0 -2.8 20.6
pin VBP m4 11 4.5 35.88 4.7 36.48
pin AVDD m1 12 12.72 5.0 12.98 6.0
pin VSS m1 13 -3.98 -14.33 -3.0 -14.07

gds write $::env(LAYOUT_GDS)
quit -noprompt
