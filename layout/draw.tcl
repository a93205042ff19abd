# ----------------------------------------------------------------------------
# draw.tcl  Drawing procedures shared by the Hutbit layout scripts
# ----------------------------------------------------------------------------
# Units are um.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 {port 1}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} { port make }
}

proc via {layer x y} {
    set half [dict get {mcon 0.085 nsc 0.085 psc 0.085 via1 0.13 via2 0.14} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A via2 on a metal2 track, with the pad that its metal2 enclosure needs.
proc via2_pad {x y} {
    via via2 $x $y
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
}

# ----------------------------------------------------------------------------
# Device strips
# ----------------------------------------------------------------------------
# Periphery devices lie on their side: diffusion runs down from x = diff_x and
# every gate is a horizontal poly line with its contact pad at x = pad_x. A
# strip is a list of rows from the top: {c NET} is a diffusion contact,
# {g NET W L PAD} a gate of width W and length L, {s} an uncontacted join of
# two gates in series. PAD is l for a contacted pad, or s for a poly spine that
# ties the gate to the last gate of its net above.
# Gate edges sit 0.35 from a contact's centre and 0.4 from a series neighbour,
# so that every row's 0.26 um metal1 run clears its neighbours. Each row is
# appended to rows as {NET Y XA XB}, the span that its wiring may start from.
# With well_tap set, a p strip's VDD contact rows get an n-tap island 0.41 um
# wide at tap_x,
# and an n strip's VSS contact rows a p-tap island.

set rows     {}
set well_tap 0

proc contact_span {w} {
    set n [expr {max(1, int(($w - 0.29) / 0.34) + 1)}]
    set span [expr {0.17 + ($n - 1) * 0.34}]
    set x1 [expr {$::diff_x + ($w - $span) / 2.0}]
    return [list $n $x1]
}

# Row positions of a strip from ytop: {c NET Y} and {g NET TOP BOTTOM W PAD}.
proc strip_rows {ytop items} {
    set y $ytop
    set placed {}
    set prev ""
    foreach item $items {
        switch [lindex $item 0] {
            c {
                if {$prev eq ""} {
                    set yc [expr {$y - 0.145}]
                } else {
                    set yc [expr {$y - 0.35 - 0.085}]
                }
                lappend placed [list c [lindex $item 1] $yc]
                set y $yc
            }
            g {
                lassign $item - net w l pad
                set top [expr {$prev eq "s" ? $y - 0.4 : $y - 0.35 - 0.085}]
                set bottom [expr {$top - $l}]
                lappend placed [list g $net $top $bottom $w $pad]
                set y $bottom
            }
            s { }
        }
        set prev [lindex $item 0]
    }
    return $placed
}

# Lower edge of a strip's diffusion.
proc strip_bottom {ytop items} {
    return [expr {[lindex [strip_rows $ytop $items] end 2] - 0.145}]
}

proc strip {type ytop items} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set dc   [expr {$type eq "n" ? "ndc" : "pdc"}]
    set px   $::pad_x
    set placed [strip_rows $ytop $items]

    # gates with their diffusion, from the row above to the row below
    set count [llength $placed]
    for {set i 0} {$i < $count} {incr i} {
        set row [lindex $placed $i]
        if {[lindex $row 0] ne "g"} { continue }
        lassign $row - net top bottom w pad
        set above [lindex $placed [expr {$i - 1}]]
        set below [lindex $placed [expr {$i + 1}]]
        set y1 [expr {[lindex $above 0] eq "c" ? [lindex $above 2] + 0.145 : [lindex $above 3]}]
        set y2 [expr {[lindex $below 0] eq "c" ? [lindex $below 2] - 0.145 : [lindex $below 2]}]
        rect $diff $::diff_x $y2 [expr {$::diff_x + $w}] $y1
        set xl [expr {$pad eq "l" ? $px : $px + 0.08}]
        rect poly $xl $bottom [expr {$::diff_x + $w + 0.13}] $top
        if {$type eq "p"} {
            rect pfethvt $::diff_x $bottom [expr {$::diff_x + $w}] $top
        }
        set yg [expr {($top + $bottom) / 2.0}]
        if {$pad eq "l"} {
            rect poly   $px [expr {$yg - 0.135}] [expr {$px + 0.33}] [expr {$yg + 0.135}]
            rect pc     [expr {$px + 0.08}] [expr {$yg - 0.085}] [expr {$px + 0.25}] [expr {$yg + 0.085}]
            rect locali $px [expr {$yg - 0.085}] [expr {$px + 0.33}] [expr {$yg + 0.085}]
            lappend ::rows [list $net $yg [expr {$px + 0.165}] [expr {$px + 0.165}]]
        } else {
            # spine up to the last gate of the same net
            rect poly [expr {$px + 0.08}] $yg [expr {$px + 0.25}] $::last_gate($net)
        }
        set ::last_gate($net) $yg
    }

    # contact rows across the widest neighbour
    for {set i 0} {$i < $count} {incr i} {
        set row [lindex $placed $i]
        if {[lindex $row 0] ne "c"} { continue }
        lassign $row - net yc
        set w 0
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            set next [lindex $placed $j]
            if {[lindex $next 0] eq "g"} { set w [expr {max($w, [lindex $next 4])}] }
        }
        lassign [contact_span $w] n x1
        for {set k 0} {$k < $n} {incr k} {
            set x [expr {$x1 + $k * 0.34}]
            rect $dc $x [expr {$yc - 0.085}] [expr {$x + 0.17}] [expr {$yc + 0.085}]
        }
        set x2 [expr {$x1 + 0.17 + ($n - 1) * 0.34}]
        rect locali $x1 [expr {$yc - 0.165}] $x2 [expr {$yc + 0.165}]
        if {$::well_tap && (($net eq "VDD" && $type eq "p") || ($net eq "VSS" && $type eq "n"))} {
            set tx $::tap_x
            set sd [expr {$type eq "p" ? "nsd" : "psd"}]
            set sc [expr {$type eq "p" ? "nsc" : "psc"}]
            rect $sd    $tx [expr {$yc - 0.145}] [expr {$tx + 0.41}] [expr {$yc + 0.145}]
            rect $sc    [expr {$tx + 0.12}] [expr {$yc - 0.085}] [expr {$tx + 0.29}] [expr {$yc + 0.085}]
            rect locali [expr {$tx + 0.04}] [expr {$yc - 0.085}] [expr {$tx + 0.37}] [expr {$yc + 0.085}]
            rect mcon   [expr {$tx + 0.12}] [expr {$yc - 0.085}] [expr {$tx + 0.29}] [expr {$yc + 0.085}]
        }
        lappend ::rows [list $net $yc [expr {$x1 + 0.085}] [expr {$x2 - 0.085}]]
    }
    return [expr {[lindex $placed end 2] - 0.145}]
}

# ----------------------------------------------------------------------------
# Row wiring
# ----------------------------------------------------------------------------
# One row's metal1 run from its contact span XA..XB to each goal: {m2 X} a via
# onto the metal2 track at X, {li X} an mcon onto the li bar at X, {x X} metal1
# alone out to X (a rail or the cell's edge). The run is clipped to
# wire_x1..wire_x2. Tracks and bars collect the rows' y in extent, keyed
# NET,KIND,X, for tracks to draw.

set extent [dict create]

proc wire {net y xa xb goals} {
    set first [expr {[llength $goals] ? [lindex $goals 1] : $xa}]
    set xm [expr {abs($first - $xa) < abs($first - $xb) ? $xa : $xb}]
    via mcon $xm $y
    set ends [list [expr {$xm - 0.145}] [expr {$xm + 0.145}]]
    foreach {kind x} $goals {
        switch $kind {
            m2 {
                via via1 $x $y
                lappend ends [expr {$x - 0.16}] [expr {$x + 0.16}]
                dict lappend ::extent $net,m2,$x $y
            }
            li {
                via mcon $x $y
                lappend ends [expr {$x - 0.145}] [expr {$x + 0.145}]
                dict lappend ::extent $net,li,$x $y
            }
            x {
                lappend ends $x
            }
        }
    }
    set x1 [expr {max($::wire_x1, [tcl::mathfunc::min {*}$ends])}]
    set x2 [expr {min($::wire_x2, [tcl::mathfunc::max {*}$ends])}]
    rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# Metal2 tracks and li bars over the rows that they serve.
proc tracks {} {
    dict for {key ys} $::extent {
        lassign [split $key ,] net kind x
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.16}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
        if {$kind eq "m2"} {
            rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        } else {
            rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        }
    }
}
