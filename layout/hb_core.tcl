# ----------------------------------------------------------------------------
# hb_core.tcl  Hutbit core: array and periphery blocks abutted, and its LEF
# ----------------------------------------------------------------------------
# Units are um. The array's lower left corner is the origin. The column slices
# hang below it, the row slices sit left of it turned a quarter turn (mirrored
# in odd words, as the array's rows are), and the control block fills the
# corner between them. The blocks meet by abutment; the only wires drawn here
# are the straps below: the predecoded lines and each word's taps onto them,
# ACT to the tail column, and VDD from the tail column to the column slices.

drc off
set root [pwd]
source [file join [file dirname [info script]] draw.tcl]
source $root/build/layout/hb_col.edge.tcl
source $root/build/layout/hb_row.edge.tcl

set cell_w 2.98
set cell_h 4.27
set tail_w 3.4
set words  16
set bits   16
set array_w [expr {$bits * $cell_w}]

# The blocks load from build/layout, but the core starts empty: a view left by an
# earlier build would keep its shapes and renumber the ports.
cd $root/build/layout
file delete -force hb_core.mag
load hb_core
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
getcell hb_array child 0 0 parent 0um 0um
identify xarray
getcell hb_ctl child 0 0 parent 0um 0um
identify xctl
for {set bit 0} {$bit < $bits} {incr bit} {
    getcell hb_col child 0 0 parent [expr {$bit * $cell_w}]um 0um
    identify xcol$bit
}
for {set word 0} {$word < $words} {incr word} {
    if {$word % 2} {
        getcell hb_row 90v child 0 0 parent 0um [expr {$word * $cell_h}]um
    } else {
        getcell hb_row 90 child 0 0 parent 0um [expr {($word + 1) * $cell_h}]um
    }
    identify xwl$word
}

# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------
# Predecoded lines: metal3 up the channel from the control block's pins, and
# one metal2 tap a word for each of its two selects.
set channel {PL0_N -29.25 PL1_N -28.5 PL2_N -27.75 PL3_N -27.0
             PH0_N -26.25 PH1_N -25.5 PH2_N -24.75 PH3_N -24.0}
set top [expr {$words * $cell_h}]
dict for {net x} $channel {
    rect metal3 [expr {$x - 0.225}] -0.3 [expr {$x + 0.225}] $top
}
set x_edge [expr {-$row_edge(length)}]
for {set word 0} {$word < $words} {incr word} {
    foreach {sel line} [list PA_N PL[expr {$word % 4}]_N PB_N PH[expr {$word / 4}]_N] {
        # the slice's track, measured across the word from its VDD rail
        if {$word % 2} {
            set y [expr {$word * $cell_h + $row_edge($sel)}]
        } else {
            set y [expr {($word + 1) * $cell_h - $row_edge($sel)}]
        }
        set x [dict get $channel $line]
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.13}] [expr {$x_edge + 0.3}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
        via via2 $x $y
    }
}

# ACT: metal3 under the column slices, then metal2 up to the tail column's pin
set x_act [expr {$array_w + 0.445}]
set y_act -29.7
rect metal3 -0.3 [expr {$y_act - 0.225}] [expr {$x_act + 0.225}] [expr {$y_act + 0.225}]
via2_pad $x_act $y_act
rect metal2 [expr {$x_act - 0.13}] $y_act [expr {$x_act + 0.13}] 0.3

# VDD: the tail column's supply strap down to the column slices' tap rail
set x_vdd [expr {$array_w + 1.9}]
set y_vdd $col_edge(VDD)
rect metal2 [expr {$x_vdd - 0.15}] [expr {$y_vdd - 0.16}] [expr {$x_vdd + 0.15}] 0
rect metal1 [expr {$array_w - 0.3}] [expr {$y_vdd - 0.17}] [expr {$x_vdd + 0.18}] [expr {$y_vdd + 0.17}]
via via1 $x_vdd $y_vdd

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
# Pins of the core on metal at its edges: the address and control inputs at
# the control block's lower edge, data in and out at the column slices' lower
# edge, and the supplies on the tail column's straps at the upper edge.
set y_low $col_edge(VSS)
proc edge_pin {name layer x y1 y2 {half 0.13}} {
    pin $name $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
foreach {name x} [list CLK -18.65 WE -18.2 HOLD -17.75 A0 -25.65 A1 -25.2 A2 -20.5 A3 -20.05] {
    edge_pin $name metal2 $x [expr {$y_low - 0.16}] [expr {$y_low + 0.14}]
}
for {set bit 0} {$bit < $bits} {incr bit} {
    set x0 [expr {$bit * $cell_w}]
    edge_pin D$bit metal2 [expr {$x0 + 2.115}] [expr {$y_low - 0.16}] [expr {$y_low + 0.14}]
    edge_pin Q$bit metal2 [expr {$x0 + 0.28}]  [expr {$y_low - 0.16}] [expr {$y_low + 0.14}]
}
edge_pin VSS metal2 [expr {$array_w + 1.2}] [expr {$top - 0.14}] [expr {$top + 0.16}] 0.15
edge_pin VDD metal2 [expr {$array_w + 1.9}] [expr {$top - 0.14}] [expr {$top + 0.16}] 0.15

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
set bbox [box values]
set scale [expr {[cif scale out] * 1000}]
set width  [expr {([lindex $bbox 2] - [lindex $bbox 0]) * [cif scale out]}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) * [cif scale out]}]
puts [format "hb_core: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
save hb_core
gds write hb_core.gds
file mkdir $root/build/lef
lef write $root/build/lef/hb_core.lef -hide
cd $root
quit -noprompt
