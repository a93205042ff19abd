# ----------------------------------------------------------------------------
# hb_row.tcl  Hutbit row slice layout in Magic
# ----------------------------------------------------------------------------
# Units are um. The slice is one word's wordline drivers, drawn as a slice 4.27 um
# wide whose top edge (y = 0) meets the array's left edge: the core turns it a
# quarter turn clockwise, so x here runs down the word (VDD at x = 0 is the
# word's upper rail, VSS at x = 4.27 its lower rail) and RWL and WWL leave the
# top edge on metal1 at the array's wordline heights. REN and WEN cross the slice
# on metal3, so that they run through every row; PA_N and PB_N leave the bottom
# edge on metal2 towards the predecoder lines.

drc off
set root [pwd]
source [file join [file dirname [info script]] draw.tcl]

set cell_w  4.27
set diff_x  0.9
set pad_x   0.40
set wire_x1 0
set wire_x2 $cell_w

# metal2 tracks; RWL and WWL sit under their pins at the array edge
# (WWL only above the NAND pfets); REN and WEN keep room for their via2.
set track(WWL)   1.575
set track(RWL)   3.80
set track(RWL_N) 0.55
set track(WWL_N) 0.95
set track(WEN)   1.40
set track(REN)   1.85
set track(SEL)   2.25
set track(PA_N)  2.65
set track(PB_N)  3.10

load hb_row
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Wordline nfets (substrate at the array edge)
# ----------------------------------------------------------------------------
set y_n1 -1.0
set y [strip n $y_n1 {
    {c RWL} {g RWL_N 1 0.15 l} {c VSS} {g WWL_N 1 0.15 l} {c WWL}
}]
set y_n1_end $y

# ----------------------------------------------------------------------------
# Every pfet (one n-well)
# ----------------------------------------------------------------------------
set well_top [expr {$y - 0.34}]
set y [expr {$y - 0.52}]
set y_p $y
# wordline pfets in two fingers of 1 um
set y [strip p $y {
    {c RWL} {g RWL_N 1 0.15 l} {c VDD} {g RWL_N 1 0.15 s} {c RWL}
}]
set y [strip p [expr {$y - 0.31}] {
    {c WWL} {g WWL_N 1 0.15 l} {c VDD} {g WWL_N 1 0.15 s} {c WWL}
}]
set y [strip p [expr {$y - 0.31}] {
    {c RWL_N} {g REN 0.84 0.15 l} {c VDD} {g SEL 0.84 0.15 l} {c RWL_N}
}]
set y [strip p [expr {$y - 0.31}] {
    {c WWL_N} {g WEN 0.84 0.15 l} {c VDD} {g SEL 0.84 0.15 l} {c WWL_N}
}]
set y [strip p [expr {$y - 0.31}] {
    {c SEL} {g PB_N 1.26 0.15 l} {s} {g PA_N 1.26 0.15 l} {c VDD}
}]
set y_p_end $y
set well_bottom [expr {$y - 0.18}]
rect nwell -0.325 $well_bottom 2.6 $well_top

# ----------------------------------------------------------------------------
# Select and NAND nfets
# ----------------------------------------------------------------------------
set y [expr {$well_bottom - 0.34}]
set y_n2 $y
set y [strip n $y {
    {c SEL} {g PA_N 0.42 0.15 l} {c VSS} {g PB_N 0.42 0.15 l} {c SEL}
}]
set y [strip n [expr {$y - 0.31}] {
    {c RWL_N} {g REN 0.84 0.15 l} {s} {g SEL 0.84 0.15 l} {c VSS} {g SEL 0.84 0.15 s} {s}
    {g WEN 0.84 0.15 l} {c WWL_N}
}]
set y_bottom [expr {$y - 0.4}]

# ----------------------------------------------------------------------------
# Rails along the word
# ----------------------------------------------------------------------------
# VDD at x = 0 with n-taps beside the pfets, VSS at x = 4.27 with p-taps beside
# the nfets. Each is shared with the mirrored word beside it.
rect metal1 -0.17 $y_bottom 0.17 0
rect metal1 [expr {$cell_w - 0.17}] $y_bottom [expr {$cell_w + 0.17}] 0
proc taps {x sd sc y1 y2} {
    rect $sd [expr {$x - 0.145}] $y2 [expr {$x + 0.145}] $y1
    for {set y [expr {$y1 - 0.3}]} {$y > $y2 + 0.25} {set y [expr {$y - 0.68}]} {
        via $sc   $x $y
        via mcon  $x $y
        rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}
taps 0 nsd nsc [expr {$well_top - 0.18}] [expr {$well_bottom + 0.18}]
taps $cell_w psd psc [expr {$y_n1 + 0.2}] [expr {$y_n1_end}]
taps $cell_w psd psc [expr {$y_n2}] [expr {$y_bottom + 0.2}]

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
# Supply rows run out to their rail. REN and WEN take metal3 across the slice
# at their first row, through a via stack on their own track.
set first {}
foreach row $rows {
    lassign $row net y xa xb
    switch $net {
        VDD     { set goals [list x 0] }
        VSS     { set goals [list x $cell_w] }
        default { set goals [list m2 $track($net)] }
    }
    wire $net $y $xa $xb $goals
    if {$net in {REN WEN} && $net ni $first} {
        lappend first $net
        set x $track($net)
        via2_pad $x $y
        rect metal3 0 [expr {$y - 0.225}] $cell_w [expr {$y + 0.225}]
        pin $net metal3 0 [expr {$y - 0.225}] 0.3 [expr {$y + 0.225}]
        set crossing($net) $y
    }
}

# wordlines to the array edge, select lines to the bottom edge
foreach net {RWL WWL} {
    set x $track($net)
    dict lappend extent $net,m2,$x -0.45
    via via1 $x -0.45
    rect metal1 [expr {$x - 0.16}] -0.61 [expr {$x + 0.16}] -0.29
    pin $net metal1 [expr {$x - 0.115}] -0.3 [expr {$x + 0.115}] 0
}
foreach net {PA_N PB_N} {
    dict lappend extent $net,m2,$track($net) [expr {$y_bottom + 0.16}]
}
tracks

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
foreach net {PA_N PB_N} {
    set x $track($net)
    pin $net metal2 [expr {$x - 0.13}] $y_bottom [expr {$x + 0.13}] [expr {$y_bottom + 0.3}]
}
pin VDD metal1 -0.17 -0.3 0.17 0
pin VSS metal1 [expr {$cell_w - 0.17}] -0.3 [expr {$cell_w + 0.17}] 0

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
puts "hb_row: [format %.3f [expr {-$y_bottom}]] um from the array edge to the bottom edge"
file mkdir $root/build/layout
cd $root/build/layout
save hb_row
gds write hb_row.gds

# Where the control block meets REN, WEN and the select lines.
set out [open hb_row.edge.tcl w]
puts $out "# hb_row.edge.tcl  written by layout/hb_row.tcl"
foreach net {REN WEN} { puts $out [list set row_edge($net) $crossing($net)] }
foreach net {PA_N PB_N} { puts $out [list set row_edge($net) $track($net)] }
puts $out [list set row_edge(length) [expr {-$y_bottom}]]
close $out
cd $root
quit -noprompt
