# ----------------------------------------------------------------------------
# hb_col.tcl  Hutbit column slice layout in Magic
# ----------------------------------------------------------------------------
# Units are um. The slice is one bit wide at the bit-cell pitch and hangs below
# the array: its top edge is the array's bottom edge (y = 0), where RBL, BL and
# BLB meet the array's on metal2 at the same x and the VSS rail is shared.
#
# Devices lie on their side: diffusion runs down the slice and every gate is a
# horizontal poly line with its contact pad at the left edge. Each gate or
# diffusion-contact row carries one short metal1 run to its net, which is a
# metal2 track, an li bar in the right margin, or a full-width metal1 line for
# the supplies and the controls shared by every column.

drc off
set root [pwd]
source [file join [file dirname [info script]] draw.tcl]

set cell_w 2.98
set diff_x 0.6
set pad_x  0.10
set tap_x  1.90
set wire_x1 0
set wire_x2 $cell_w

# metal2 tracks; BL, RBL and BLB are the array's
set track(BL)   0.28
set track(BLB)  2.70
set track(RBL)  1.715
set track(VSS)  0.68
set track(DN)   1.08
set track(D)    2.115
set track(VDD)  0.28
set track(SO)   1.08
set track(LE)   2.70
set track(Q)    0.28

# li bars in the right margin, clear of every diffusion contact
set bar(X)   1.795
set bar(Y)   2.135
set bar(LEB) 2.475
set bar(Q)   2.815

# Rails across the slice: tap strip, li, metal1, two tap contacts.
proc rail {y tap contacts} {
    set sd [expr {$tap eq "n" ? "nsd" : "psd"}]
    set sc [expr {$tap eq "n" ? "nsc" : "psc"}]
    # an n-tap keeps 0.18 of n-well round it even where the slice ends
    set edge [expr {$tap eq "n" ? 0.2 : 0}]
    rect $sd     $edge [expr {$y - 0.145}] [expr {$::cell_w - $edge}] [expr {$y + 0.145}]
    rect metal1  0 [expr {$y - 0.17}]  $::cell_w [expr {$y + 0.17}]
    set x1 [expr {[lindex $contacts 0] - 0.165}]
    set x2 [expr {[lindex $contacts end] + 0.165}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    foreach x $contacts {
        rect $sc  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

load hb_col
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Write pull-downs and data inverter (p-substrate below the array)
# ----------------------------------------------------------------------------
rail 0 p {0.745 2.235}

# BL side: VSS, DN, WEN, BL; BLB side: BLB, WEN, D, VSS, then the D inverter's nfet
set y [strip n -0.455 {
    {c VSS} {g DN 2 0.15 l} {s} {g WEN 2 0.15 l} {c BL}
}]
set y_vss_a [expr {-0.455 - 0.145}]
set y [strip n [expr {$y - 0.31}] {
    {c BLB} {g WEN 2 0.15 s} {s} {g D 2 0.15 l} {c VSS} {g D 0.42 0.15 s} {c DN}
}]

# ----------------------------------------------------------------------------
# Precharges, sense, keeper and latch pfets (one n-well)
# ----------------------------------------------------------------------------
set well_top [expr {$y - 0.34}]
set y [expr {$y - 0.52}]
# The upper strips tap the well beside their VDD contacts, under the VDD
# metal1, since the well's tap rail lies more than 15 um below them.
set well_tap 1
set y [strip p $y {
    {c BL} {g WPRE_N 1 0.15 l} {c VDD} {g WPRE_N 1 0.15 s} {c BLB}
}]
set y [strip p [expr {$y - 0.31}] {
    {c DN} {g D 0.84 0.15 l} {c VDD} {g PRE_N 1 0.15 l} {c RBL}
    {g SO 0.42 1.0 l} {c VDD}
}]
set well_tap 0
# sense pfet in two fingers of 1 um
set y [strip p [expr {$y - 0.31}] {
    {c SO} {g RBL 1 0.15 l} {c VDD} {g RBL 1 0.15 s} {c SO}
}]
set y [strip p [expr {$y - 0.31}] {
    {c LEB} {g LE 0.84 0.15 l} {c VDD} {g SO 0.84 0.15 l} {s} {g LEB 0.84 0.15 l}
    {c X} {g LE 0.42 0.15 l} {s} {g Y 0.42 0.15 l} {c VDD}
}]
# Q driver pfet in two fingers of 1 um
set y [strip p [expr {$y - 0.31}] {
    {c Y} {g X 0.84 0.15 l} {c VDD} {g Y 1 0.15 l} {c Q} {g Y 1 0.15 s} {c VDD}
}]
set y_tap [expr {$y - 0.27 - 0.145}]
# tap contacts stay left of the li bars
rail $y_tap n {0.745 1.145}
set well_bottom [expr {$y_tap - 0.325}]
rect nwell 0 $well_bottom $cell_w $well_top

# ----------------------------------------------------------------------------
# Latch nfets and the sense nfet
# ----------------------------------------------------------------------------
set y [expr {$well_bottom - 0.34}]
set y [strip n $y {
    {c Q} {g Y 1 0.15 l} {c VSS} {g X 0.42 0.15 l} {c Y}
}]
set y [strip n [expr {$y - 0.31}] {
    {c X} {g LEB 0.42 0.15 l} {s} {g Y 0.42 0.15 l} {c VSS} {g SO 0.42 0.15 l} {s}
    {g LE 0.42 0.15 l} {c X}
}]
set y [strip n [expr {$y - 0.31}] {
    {c LEB} {g LE 0.42 0.15 s} {c VSS} {g RBL 0.42 0.5 l} {c SO}
}]
set y_bottom [expr {$y - 0.27 - 0.145}]
rail $y_bottom p {0.745 2.235}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
# Each row's net goes to a metal2 track (via1), to an li bar (mcon), or across
# the slice on metal1. A net may change track between its rows; the choice is
# made in order down the slice.
set full {VDD VSS WEN WPRE_N PRE_N}

proc target {net y} {
    global track bar
    # BL leaves track 0.28 to VDD at the first n-well row, which Q takes below
    # the tap; DN hands its track to SO; BLB hands its track to LE.
    switch $net {
        WEN - WPRE_N - PRE_N { return {} }
        X - Y - LEB { return [list li $bar($net)] }
        Q {
            if {$y > $::y_tap} { return [list li $bar(Q)] }
            return [list m2 $track(Q) li $bar(Q)]
        }
        default { return [list m2 $track($net)] }
    }
}

# The first VSS contact joins the rail above through its own li. LE crosses
# the slice once, at its first row.
set crossed {}
foreach row $rows {
    lassign $row net y xa xb
    if {$net eq "VSS" && abs($y - $y_vss_a) < 1e-6} {
        rect locali [expr {$xa - 0.085}] $y [expr {$xa + 0.085}] 0
        continue
    }
    set goals [target $net $y]
    if {$net in $full || ($net eq "LE" && "LE" ni $crossed)} {
        lappend goals x 0 x $cell_w
        lappend crossed $net
    }
    wire $net $y $xa $xb $goals
}

# supply vias at the rails; BL, BLB and RBL start at the array edge, D and Q
# end at the bottom edge
foreach {net y} [list VSS 0 VSS $y_bottom VDD $y_tap] {
    via via1 $track($net) $y
    dict lappend extent $net,m2,$track($net) $y
}
foreach net {BL BLB RBL} { dict lappend extent $net,m2,$track($net) 0.16 }
dict lappend extent D,m2,$track(D) $y_bottom
dict lappend extent Q,m2,$track(Q) $y_bottom
tracks

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
foreach net {BL RBL BLB} {
    set x $track($net)
    pin $net metal2 [expr {$x - 0.13}] -0.3 [expr {$x + 0.13}] 0
}
foreach net {D Q} {
    set x $track($net)
    pin $net metal2 [expr {$x - 0.13}] [expr {$y_bottom - 0.16}] [expr {$x + 0.13}] \
        [expr {$y_bottom + 0.14}]
}
foreach row $rows {
    lassign $row net y
    if {$net in {WEN WPRE_N PRE_N LE} && ![info exists labelled($net)]} {
        pin $net metal1 0 [expr {$y - 0.13}] 0.3 [expr {$y + 0.13}]
        set labelled($net) 1
    }
}
pin VSS metal1 0 -0.17 0.3 0.17
pin VDD metal1 0 [expr {$y_tap - 0.17}] 0.3 [expr {$y_tap + 0.17}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
puts "hb_col: [format %.3f [expr {-$y_bottom}]] um from the array edge to the bottom rail"
file mkdir $root/build/layout
cd $root/build/layout
save hb_col
gds write hb_col.gds

# Heights of the lines that the control block meets at the slice's left edge.
set out [open hb_col.edge.tcl w]
puts $out "# hb_col.edge.tcl  written by layout/hb_col.tcl"
foreach row $rows {
    lassign $row net y
    if {$net in {WEN WPRE_N PRE_N LE} && ![info exists edge($net)]} {
        set edge($net) $y
        puts $out [list set col_edge($net) $y]
    }
}
puts $out [list set col_edge(VDD) $y_tap]
puts $out [list set col_edge(VSS) $y_bottom]
close $out
cd $root
quit -noprompt
