# ----------------------------------------------------------------------------
# hb_ctl.tcl  Hutbit control block layout in Magic
# ----------------------------------------------------------------------------
# Units are um. The block sits in the core's lower left corner, below the row
# slices and left of the column slices: its top edge is the lower VSS rail of
# word 0, its right edge the left edge of column 0, and x and y are the core's.
# It is drawn in the periphery's strip style as five sub-slices side by side:
# the low and high predecoders, hb_ctrl in three parts, the last with the tail
# control. Nets that cross from one sub-slice to another take metal3; every
# metal2 track sits on a 0.45 um pitch, so any track can take a via2.
#
# Edges: WEN, WPRE_N, PRE_N and LE leave the right edge on metal1 at the heights
# of the column slice's control lines, and ACT on metal3 for the core's strap to
# the tail column. REN and WEN leave the top edge on metal3 under the row
# slices' lines, and the predecoded lines on metal3 into the channel left of
# the row slices. CLK, WE, HOLD and A0 to A3 come in at the bottom edge.

drc off
set root [pwd]
source [file join [file dirname [info script]] draw.tcl]
source $root/build/layout/hb_col.edge.tcl
source $root/build/layout/hb_row.edge.tcl

set x_left   -29.5
set y_bottom $col_edge(VSS)
set y_vdd    $col_edge(VDD)

# channel lines of the predecoded outputs, 0.75 um apart
set channel {PL0_N -29.25 PL1_N -28.5 PL2_N -27.75 PL3_N -27.0
             PH0_N -26.25 PH1_N -25.5 PH2_N -24.75 PH3_N -24.0}

load hb_ctl
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------------
# A sub-slice at x0 of width w whose widest device is wmax: pads at x0 + 0.35,
# diffusion from x0 + 0.85, tap islands 0.27 beyond the widest diffusion. Its
# n-well keeps 0.65 inside both edges, so the wells of two sub-slices never come
# closer than 1.3 um. Strips skip the VDD rail.
proc subslice {x0 w wmax} {
    set ::x0 $x0
    set ::diff_x  [expr {$x0 + 0.85}]
    set ::pad_x   [expr {$x0 + 0.35}]
    set ::tap_x   [expr {$::diff_x + $wmax + 0.27}]
    set ::well_x1 [expr {$x0 + 0.65}]
    set ::well_x2 [expr {$::tap_x + 0.59}]
    set ::wire_x1 [expr {$x0 + 0.07}]
    set ::wire_x2 [expr {$x0 + $w - 0.02}]
    set ::rows {}
    set ::well_tap 1
    if {$::well_x2 > $x0 + $w - 0.65} {
        error "hb_ctl: sub-slice at $x0 too narrow for its n-well"
    }
}

proc place {type y items} {
    set bottom [strip_bottom $y $items]
    if {$y > $::y_vdd && $bottom < $::y_vdd + 0.6} {
        set y [expr {$::y_vdd - 0.6}]
    }
    strip $type $y $items
}

# metal3 from a track to x, with no via at x
proc reach {net y xa x} {
    via2_pad $xa $y
    dict lappend ::extent $net,m2,$xa $y
    rect metal3 [expr {min($xa, $x) - 0.225}] [expr {$y - 0.225}] \
        [expr {max($xa, $x) + 0.225}] [expr {$y + 0.225}]
}

# metal3 between two tracks of one net at height y
proc link {net y xa xb} {
    reach $net $y $xa $xb
    via2_pad $xb $y
    dict lappend ::extent $net,m2,$xb $y
}

# metal3 up from a track to the top edge
proc up {net x y} {
    via2_pad $x $y
    dict lappend ::extent $net,m2,$x $y
    rect metal3 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] 0
    pin $net metal3 [expr {$x - 0.225}] -0.3 [expr {$x + 0.225}] 0
}

# metal3 from a track to the right margin, then metal1 to the right edge
proc out {net x y {layer metal1}} {
    set xm -0.45
    reach $net $y $x $xm
    if {$layer eq "metal1"} {
        via via2 $xm $y
        rect metal2 [expr {$xm - 0.16}] [expr {$y - 0.2}] [expr {$xm + 0.16}] [expr {$y + 0.2}]
        via via1 $xm $y
        rect metal1 [expr {$xm - 0.16}] [expr {$y - 0.16}] 0 [expr {$y + 0.16}]
        pin $net metal1 -0.3 [expr {$y - 0.13}] 0 [expr {$y + 0.13}]
    } else {
        rect metal3 $xm [expr {$y - 0.225}] 0 [expr {$y + 0.225}]
        pin $net metal3 -0.3 [expr {$y - 0.225}] 0 [expr {$y + 0.225}]
    }
}

# Wires every row of the sub-slice to its track; supply rows also reach their
# tap island. The supply tracks meet the rails.
proc wire_all {track} {
    foreach row $::rows {
        lassign $row net y xa xb
        set goals [list m2 [dict get $track $net]]
        if {$net in {VDD VSS}} { lappend goals x [expr {$::tap_x + 0.4}] }
        wire $net $y $xa $xb $goals
    }
    foreach {net y} [list VSS 0 VSS $::y_bottom VDD $::y_vdd] {
        set x [dict get $track $net]
        via via1 $x $y
        dict lappend ::extent $net,m2,$x $y
    }
}

# bottom-edge pin on a track
proc bottom {net x} {
    set y $::y_bottom
    dict lappend ::extent $net,m2,$x [expr {$y + 0.16}]
    pin $net metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.14}]
}

proc well {y1 y2} {
    rect nwell $::well_x1 $y2 $::well_x2 $y1
    puts "hb_ctl: sub-slice at $::x0 ends at [format %.2f $y2]"
}

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------
# The top rail is the lower VSS rail of word 0, whose row slices tap it along
# their length, so its own tap contacts stay in the predecoder channel.
foreach {y x_end} [list 0 [expr {-$row_edge(length) - 0.5}] $y_bottom -0.3] {
    rect psd    $x_left [expr {$y - 0.145}] 0 [expr {$y + 0.145}]
    rect metal1 $x_left [expr {$y - 0.17}]  0 [expr {$y + 0.17}]
    for {set x [expr {$x_left + 0.6}]} {$x < $x_end} {set x [expr {$x + 1.5}]} {
        via psc  $x $y
        via mcon $x $y
        rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
}
rect metal1 $x_left [expr {$y_vdd - 0.17}] 0 [expr {$y_vdd + 0.17}]

# ----------------------------------------------------------------------------
# Predecoders
# ----------------------------------------------------------------------------
# Each is two address inverters and four NAND2 gates; the n-well band is below.
proc predecoder {x0 hi lo out track {w 6.0}} {
    subslice $x0 $w 0.84
    set n0 [lindex $out 0]
    set n1 [lindex $out 1]
    set n2 [lindex $out 2]
    set n3 [lindex $out 3]
    set hb ${hi}B
    set lb ${lo}B
    set y [place n -0.6 [list \
        [list c $n0] [list g $hb 0.84 0.15 l] {s} [list g $lb 0.84 0.15 l] {c VSS} \
        [list g $lo 0.84 0.15 l] {s} [list g $hb 0.84 0.15 l] [list c $n1]]]
    set y [place n [expr {$y - 0.31}] [list \
        [list c $n2] [list g $hi 0.84 0.15 l] {s} [list g $lb 0.84 0.15 l] {c VSS} \
        [list g $lo 0.84 0.15 l] {s} [list g $hi 0.84 0.15 l] [list c $n3]]]
    set y [place n [expr {$y - 0.31}] [list \
        [list c $lb] [list g $lo 0.42 0.15 l] {c VSS} [list g $hi 0.42 0.15 l] [list c $hb]]]
    set top [expr {$y - 0.34}]
    set y [expr {$top - 0.18}]
    set y [place p $y [list [list c $n0] [list g $hb 0.84 0.15 l] {c VDD} [list g $lb 0.84 0.15 l] [list c $n0]]]
    set y [place p [expr {$y - 0.31}] [list [list c $n1] [list g $hb 0.84 0.15 l] {c VDD} [list g $lo 0.84 0.15 l] [list c $n1]]]
    set y [place p [expr {$y - 0.31}] [list [list c $n2] [list g $hi 0.84 0.15 l] {c VDD} [list g $lb 0.84 0.15 l] [list c $n2]]]
    set y [place p [expr {$y - 0.31}] [list [list c $n3] [list g $hi 0.84 0.15 l] {c VDD} [list g $lo 0.84 0.15 l] [list c $n3]]]
    set y [place p [expr {$y - 0.31}] [list [list c $lb] [list g $lo 0.84 0.15 l] {c VDD} [list g $hi 0.84 0.15 l] [list c $hb]]]
    well $top [expr {$y - 0.18}]
    wire_all $track
    bottom $hi [dict get $track $hi]
    bottom $lo [dict get $track $lo]
}

# low: A1 A0 onto PL0_N to PL3_N, whose tracks are the channel lines
set track_lo [dict create PL0_N -29.25 PL1_N -28.5 PL2_N -27.75 PL3_N -27.0 \
    A0B -26.55 A1B -26.1 A0 -25.65 A1 -25.2 VDD -24.75 VSS -24.3]
predecoder -29.5 A1 A0 {PL0_N PL1_N PL2_N PL3_N} $track_lo
foreach net {PL0_N PL1_N PL2_N PL3_N} {
    up $net [dict get $track_lo $net] -0.6
}

# high: A3 A2 onto PH0_N to PH3_N, each carried left to its channel line
set track_hi [dict create PH0_N -23.2 PH1_N -22.75 PH2_N -22.3 PH3_N -21.85 \
    A2B -21.4 A3B -20.95 A2 -20.5 A3 -20.05 VDD -19.6 VSS -19.15]
predecoder -23.5 A3 A2 {PH0_N PH1_N PH2_N PH3_N} $track_hi 4.6
foreach {net y} {PH3_N -1.6 PH2_N -2.35 PH1_N -3.1 PH0_N -3.85} {
    set x [dict get $channel $net]
    reach $net $y [dict get $track_hi $net] $x
    rect metal3 [expr {$x - 0.225}] $y [expr {$x + 0.225}] 0
    pin $net metal3 [expr {$x - 0.225}] -0.3 [expr {$x + 0.225}] 0
}

# ----------------------------------------------------------------------------
# hb_ctrl, first part: clock enable, write select and the two NANDs
# ----------------------------------------------------------------------------
subslice -18.9 5.9 3
set track_a [dict create CLK -18.65 WE -18.2 HOLD -17.75 CLKB -17.3 EN -16.85 ENB -16.4 \
    WEB -15.95 RENN -15.5 WENN -15.05 VDD -14.6 VSS -14.15]
set y [place n -0.6 {
    {c CLKB} {g CLK 0.42 0.15 l} {c VSS} {g CLKB 0.42 0.15 l} {c EN} {g HOLD 0.42 0.15 l} {c VSS}
}]
set y [place n [expr {$y - 0.31}] {
    {c ENB} {g EN 0.42 0.15 l} {c VSS} {g WE 0.42 0.15 l} {c WEB}
}]
set y [place n [expr {$y - 0.31}] {
    {c RENN} {g EN 0.84 0.15 l} {s} {g WEB 0.84 0.15 l} {c VSS} {g WE 0.84 0.15 l} {s}
    {g EN 0.84 0.15 l} {c WENN}
}]
set top [expr {$y - 0.34}]
set y [expr {$top - 0.18}]
set y [place p $y {
    {c CLKB} {g CLK 0.84 0.15 l} {c VDD} {g HOLD 1.26 0.15 l} {s} {g CLKB 1.26 0.15 l} {c EN}
}]
set y [place p [expr {$y - 0.31}] {{c ENB} {g EN 0.84 0.15 l} {c VDD} {g WE 0.84 0.15 l} {c WEB}}]
set y [place p [expr {$y - 0.31}] {{c RENN} {g EN 0.84 0.15 l} {c VDD} {g WEB 0.84 0.15 l} {c RENN}}]
set y [place p [expr {$y - 0.31}] {{c WENN} {g EN 0.84 0.15 l} {c VDD} {g WE 0.84 0.15 l} {c WENN}}]
well $top [expr {$y - 0.18}]

# The tail control's last two stages, which drive ACT, sit here below the
# first part. T1, T2 and ACT take the places of CLKB, EN and WEB, whose tracks
# end above them.
set y [expr {$y - 0.18 - 0.34}]
set y [place n $y {{c T2} {g T1 1 0.15 l} {c VSS} {g T2 3 0.15 l} {c ACT}}]
set top [expr {$y - 0.34}]
set y [expr {$top - 0.18}]
set y [place p $y {
    {c T2} {g T1 2 0.15 l} {c VDD} {g T2 3 0.15 l} {c ACT} {g T2 3 0.15 s} {c VDD}
}]
well $top [expr {$y - 0.18}]
dict set track_a T1  [dict get $track_a CLKB]
dict set track_a T2  [dict get $track_a EN]
dict set track_a ACT [dict get $track_a WEB]
wire_all $track_a
foreach net {CLK WE HOLD} { bottom $net [dict get $track_a $net] }

# ----------------------------------------------------------------------------
# hb_ctrl, second part: REN, WEN and LE drivers, the replica's NOR and load
# ----------------------------------------------------------------------------
# REN and WEN take the tracks under the row slices' lines.
subslice -13.0 5.36 3
set track_b [dict create WEN $row_edge(WEN) RENN -11.975 WENN -11.525 LE -11.075 RPLN -10.625 \
    RPL -10.2 REN $row_edge(REN) VDD -9.335 VSS -8.885]
# Tracks under the rows' lines keep 0.41 um from their neighbours for the via2.
foreach {a b} {WEN RENN RPL REN REN VDD} {
    if {abs([dict get $track_b $a] - [dict get $track_b $b]) < 0.41} {
        error "hb_ctl: tracks $a and $b closer than 0.41 um"
    }
}
set y [place n -1.4 {
    {c REN} {g RENN 1.5 0.15 l} {c VSS} {g RENN 1.5 0.15 s} {c LE}
}]
set y [place n [expr {$y - 0.31}] {
    {c WEN} {g WENN 3 0.15 l} {c VSS} {g REN 0.42 0.15 l} {c RPLN} {g WEN 0.42 0.15 l} {c VSS}
}]
set y [place n [expr {$y - 0.31}] {{c RPL} {g RPLN 1 0.15 l} {c VSS}}]
# the replica's load: ten gates of 2.8 um on RPL, every diffusion at VSS, tapped
# by the VSS contacts of the strips around it
set well_tap 0
set y [place n [expr {$y - 0.31}] {
    {c VSS} {g RPL 2.8 0.15 l} {c VSS} {g RPL 2.8 0.15 s} {c VSS} {g RPL 2.8 0.15 s} {c VSS}
    {g RPL 2.8 0.15 s} {c VSS} {g RPL 2.8 0.15 s} {c VSS} {g RPL 2.8 0.15 s} {c VSS}
    {g RPL 2.8 0.15 s} {c VSS} {g RPL 2.8 0.15 s} {c VSS} {g RPL 2.8 0.15 s} {c VSS}
    {g RPL 2.8 0.15 s} {c VSS}
}]
set well_tap 1
set top [expr {$y - 0.34}]
set y [expr {$top - 0.18}]
set y [place p $y {{c REN} {g RENN 3 0.15 l} {c VDD} {g RENN 3 0.15 s} {c LE}}]
set y [place p [expr {$y - 0.31}] {{c WEN} {g WENN 3 0.15 l} {c VDD} {g WENN 3 0.15 s} {c WEN}}]
set y [place p [expr {$y - 0.31}] {
    {c RPLN} {g REN 1.26 0.15 l} {s} {g WEN 1.26 0.15 l} {c VDD} {g RPLN 2 0.15 l} {c RPL}
}]
well $top [expr {$y - 0.18}]
wire_all $track_b
up REN $row_edge(REN) -0.6
up WEN $row_edge(WEN) -0.6

# ----------------------------------------------------------------------------
# hb_ctrl, third part: wordline-down replica, gated hold, precharges; tail
# ----------------------------------------------------------------------------
subslice -7.64 6.6 3
set track_c [dict create RPL -7.39 WLDN -6.94 WLDB -6.49 WLD -6.04 HOLD -5.59 HOLDIN -5.14 \
    HOLDI -4.69 T1 -4.24 ENB -3.79 PRE_N -3.34 WPRE_N -2.89 VDD -2.44 VSS -1.99]
set y [place n -0.6 {{c WLDN} {g RPL 1 0.15 l} {c VSS} {g WLDN 0.42 0.15 l} {c WLDB}}]
set y [place n [expr {$y - 0.31}] {
    {c WLD} {g WLDB 0.42 0.15 l} {c VSS} {g WLD 0.42 0.15 l} {s} {g HOLD 0.42 0.15 l} {c HOLDIN}
}]
set y [place n [expr {$y - 0.31}] {{c HOLDI} {g HOLDIN 0.42 0.15 l} {c VSS} {g HOLDI 0.42 0.15 l} {c T1}}]
set y [place n [expr {$y - 0.31}] {
    {c PRE_N} {g ENB 2 0.15 l} {s} {g WLD 2 0.15 l} {c VSS} {g WLD 3 0.15 l} {s}
    {g ENB 3 0.15 l} {c WPRE_N}
}]
set top [expr {$y - 0.34}]
set y [expr {$top - 0.18}]
set y [place p $y {{c WLDN} {g RPL 0.42 0.15 l} {c VDD} {g WLDN 0.84 0.15 l} {c WLDB}}]
set y [place p [expr {$y - 0.31}] {
    {c WLD} {g WLDB 0.84 0.15 l} {c VDD} {g HOLD 0.42 0.15 l} {c HOLDIN} {g WLD 0.42 0.15 l} {c VDD}
}]
set y [place p [expr {$y - 0.31}] {{c HOLDI} {g HOLDIN 0.84 0.15 l} {c VDD} {g HOLDI 0.84 0.15 l} {c T1}}]
set y [place p [expr {$y - 0.31}] {{c PRE_N} {g ENB 2 0.15 l} {c VDD} {g WLD 2 0.15 l} {c PRE_N}}]
set y [place p [expr {$y - 0.31}] {{c WPRE_N} {g ENB 3 0.15 l} {c VDD} {g WLD 3 0.15 l} {c WPRE_N}}]
well $top [expr {$y - 0.18}]
wire_all $track_c

# ----------------------------------------------------------------------------
# Links and edges
# ----------------------------------------------------------------------------
# The links of the clock path cross near the top, beside the rows that they
# join, so that their tracks stay short; they keep clear of WEN's output at the
# column slices' WEN height and of the REN and WEN stubs at the top edge.
link RENN   -2.7 [dict get $track_a RENN] [dict get $track_b RENN]
link WENN   -3.5 [dict get $track_a WENN] [dict get $track_b WENN]
link ENB    -4.3 [dict get $track_a ENB]  [dict get $track_c ENB]
link RPL    -5.1 [dict get $track_b RPL]  [dict get $track_c RPL]
link HOLD   -5.9 [dict get $track_a HOLD] [dict get $track_c HOLD]
link T1     -28.9 [dict get $track_a T1]   [dict get $track_c T1]
out  ACT    [dict get $track_a ACT]    -29.7 metal3
out  WEN    [dict get $track_b WEN]    $col_edge(WEN)
out  WPRE_N [dict get $track_c WPRE_N] $col_edge(WPRE_N)
out  PRE_N  [dict get $track_c PRE_N]  $col_edge(PRE_N)
out  LE     [dict get $track_b LE]     $col_edge(LE)
tracks

pin VSS metal1 $x_left -0.17 [expr {$x_left + 0.3}] 0.17
pin VDD metal1 $x_left [expr {$y_vdd - 0.17}] [expr {$x_left + 0.3}] [expr {$y_vdd + 0.17}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
puts "hb_ctl: [format %.2f [expr {-$x_left}]] x [format %.2f [expr {-$y_bottom}]] um"
file mkdir $root/build/layout
cd $root/build/layout
save hb_ctl
gds write hb_ctl.gds
cd $root
quit -noprompt
