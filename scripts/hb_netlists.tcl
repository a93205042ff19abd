#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# hb_netlists.tcl  Types the Hutbit array netlists and start states
# ----------------------------------------------------------------------------

set words 16
set bits  16
set root  [file dirname [file dirname [file normalize [info script]]]]

# estimated wire loads, fF a cell at 0.2 fF/um
set wordline_ff 0.8
set bitline_ff  0.6
set vgnd_ff     0.8

proc bus {name count} {
    set nets {}
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} { lappend nets $name$i }
    return $nets
}

proc banner {name text} {
    set rule "* [string repeat - 76]"
    return "$rule\n* $name  $text\n$rule\n* Typed by scripts/hb_netlists.tcl; edit the script, not this file.\n"
}

proc checker {word bit} { expr {($word + $bit) % 2 == 0} }

proc write_file {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# array
# The drawn array's netlist has no wire loads, since extraction brings them; the
# schematic array keeps the estimates for the benches that stay on the schematic.
proc array_netlist {name loads} {
    global words bits wordline_ff bitline_ff vgnd_ff
    set ports [concat [bus WWL $words] [bus RWL $words] [bus BL $bits] [bus BLB $bits] [bus RBL $bits] ACT VDD VSS]
    set title [expr {$loads ? "16 x 16 bit cells, tails and wire loads" : "16 x 16 bit cells and tails"}]
    set text [banner $name.spice $title]
    append text "\n.subckt $name"
    foreach port $ports {
        if {[string length $text] - [string last "\n" $text] > 90} { append text "\n+" }
        append text " $port"
    }
    append text "\n"
    for {set word 0} {$word < $words} {incr word} {
        append text "\n* word $word\n"
        for {set bit 0} {$bit < $bits} {incr bit} {
            append text [format "xc%d_%d WWL%d RWL%d BL%d BLB%d RBL%d VGND%d VDD VSS hb_bitcell\n" \
                $word $bit $word $word $bit $bit $bit $word]
        }
        append text [format "xt%d VGND%d ACT VSS hb_tail\n" $word $word]
    }
    if {$loads} {
        append text "\n* estimated wire loads, scaled by the kit's field-oxide capacitance factor\n"
        for {set word 0} {$word < $words} {incr word} {
            foreach net [list WWL$word RWL$word] {
                append text [format "c%s %s VSS {%gf*sw_fox_cap}\n" [string tolower $net] $net [expr {$wordline_ff * $bits}]]
            }
            append text [format "cvgnd%d VGND%d VSS {%gf*sw_fox_cap}\n" $word $word [expr {$vgnd_ff * $bits}]]
        }
        for {set bit 0} {$bit < $bits} {incr bit} {
            foreach net [list BL$bit BLB$bit RBL$bit] {
                append text [format "c%s %s VSS {%gf*sw_fox_cap}\n" [string tolower $net] $net [expr {$bitline_ff * $words}]]
            }
        }
    }
    append text ".ends $name\n"
    return $text
}

# top level on the schematic array
proc read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc schematic_top {} {
    global root
    set text [read_file [file join $root spice hutbit.spice]]
    set body [string range $text [string first ".include" $text] end]
    regsub -all {\mhb_array\M} $body hb_array_sch body
    regsub -all {\mhutbit\M} $body hutbit_sch body
    regsub -all {\mhutbit_body\M} $body hutbit_sch_body body
    return "[banner hutbit_sch.spice {Hutbit top level on the schematic array}]$body"
}

proc schematic_body {} {
    global root
    set text [read_file [file join $root spice hutbit_body.spice]]
    set body [string range $text [string first ".include hutbit_test.spice" $text] end]
    regsub -all {\mhb_array\M} $body hb_array_sch body
    return "[banner hutbit_sch_body.spice {Hutbit top-level instances on the schematic array}]\n$body"
}

# start states
# Each start value is forced through 1 S by a source that carries current only at
# the operating point (time = 0), as .ic does. ngspice applies .ic by clearing the
# node's matrix row against every node of the circuit at every Newton iteration,
# which took about a minute of each whole-macro run for its 544 nodes.
proc start_source {node value} {
    set name bstart_[string map {. _} [string range $node 1 end]]
    if {![string is double -strict $value]} { set value "\{$value\}" }
    return "$name $node 0 i = (1 - u(time))*(v($node) - $value)\n"
}

proc cell_saves {} {
    global words bits
    set text "\n* nodes that cells_retained.spice reads\n"
    for {set word 0} {$word < $words} {incr word} {
        set line ".save v(xarray.vgnd$word)"
        for {set bit 0} {$bit < $bits} {incr bit} {
            append line " v(xarray.xc${word}_$bit.q) v(xarray.xc${word}_$bit.qb)"
        }
        append text "$line\n"
    }
    return $text
}

# The deck sets q_even and q_odd, the value of Q in the cells whose word and bit add up
# to an even or an odd number: 1 0 is the checkerboard, 0 1 its inverse, 1 1 all ones,
# and vhigh, the supply of its operating point.
proc cell_state {} {
    global words bits
    set text [banner cells_ic.spice "every cell's latch, by q_even and q_odd"]
    for {set word 0} {$word < $words} {incr word} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set value [expr {[checker $word $bit] ? "q_even" : "q_odd"}]
            append text [start_source xarray.xc${word}_$bit.q "vhigh*$value"]
            append text [start_source xarray.xc${word}_$bit.qb "vhigh*(1-$value)"]
        }
    }
    return "$text[cell_saves]"
}

# A DC point of the array in hold is not unique, and .nodeset alone can land on the
# metastable point of every latch. Holding only the high node of each latch at VDD
# through the operating point leaves one solution, with VGND at its settled level.
# The deck sets vhigh, the supply at which it solves the hold.
proc hold_state {} {
    global words bits
    set text [banner cells_hold.spice "checkerboard hold point, high node of each latch"]
    for {set word 0} {$word < $words} {incr word} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set node [expr {[checker $word $bit] ? "q" : "qb"}]
            append text [start_source xarray.xc${word}_$bit.$node vhigh]
        }
    }
    return "$text[cell_saves]"
}

# The deck sets vhigh, the supply of its operating point. The column slices are
# drawn, and signoff maps a probe onto an extracted net only for a drawn cell at
# the top of the deck, so the latch nodes take their extracted names in
# latches_ic.spice. A deck on the schematic periphery (the cosim bench) takes the
# hierarchical names from latches_ic_sch.spice.
proc latch_state {{hierarchical 0}} {
    global bits
    if {$hierarchical} {
        set text [banner latches_ic_sch.spice "read latches at 0, schematic names"]
        set separator .
    } else {
        set text [banner latches_ic.spice "read latches at 0"]
        set separator _
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        append text [start_source xperiph.xcol$bit.xlatch${separator}x 0]
        append text [start_source xperiph.xcol$bit.xlatch${separator}y vhigh]
    }
    return $text
}

# retained count
# Control lines: the deck sets sample, a point of the plot, and sign_even and sign_odd
# (1 where Q should be high, -1 where low).
proc retained_count {} {
    global words bits
    set text [banner cells_retained.spice "count of latches holding their pattern"]
    append text "* A latch counts when it holds over half of its own supply, VDD less its VGND,\n"
    append text "* so a metastable latch (Q = QB) never counts.\n"
    append text "let retained_bits = 0\n"
    for {set word 0} {$word < $words} {incr word} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set sign [expr {[checker $word $bit] ? "sign_even" : "sign_odd"}]
            set cell "xarray.xc${word}_$bit"
            append text "let retained_bits = retained_bits + ((((v($cell.q)\[sample\] - v($cell.qb)\[sample\])*$sign)\
                gt 0.5*(v(vdd)\[sample\] - v(xarray.vgnd$word)\[sample\])))\n"
        }
    }
    return $text
}

# periphery of the drawn core
# The same netlist as hb_periphery without its estimated wire loads, which the
# core draws as straps: the view that the core's LVS compares.
proc periphery_drawn {root} {
    set in [open [file join $root spice hb_periphery.spice]]
    set source [read $in]
    close $in
    set text [banner hb_periphery_drawn.spice "hb_periphery with no estimated wire loads"]
    set body 0
    foreach line [split [string trimright $source \n] \n] {
        if {[regexp {^\.subckt hb_periphery } $line]} {
            set body 1
            set line [regsub {hb_periphery } $line {hb_periphery_drawn }]
        }
        if {[regexp {^\* estimated wire loads} $line]} { set body 0 }
        if {[regexp {^\.ends} $line]} {
            append text ".ends hb_periphery_drawn\n"
            break
        }
        if {$body} { append text "$line\n" }
    }
    return $text
}

write_file [file join $root spice hb_array.spice]        [array_netlist hb_array 0]
write_file [file join $root spice hb_periphery_drawn.spice] [periphery_drawn $root]
write_file [file join $root spice hb_array_sch.spice]    [array_netlist hb_array_sch 1]
write_file [file join $root spice hutbit_sch.spice]      [schematic_top]
write_file [file join $root spice hutbit_sch_body.spice] [schematic_body]
write_file [file join $root spice cells_ic.spice]        [cell_state]
write_file [file join $root spice cells_hold.spice]      [hold_state]
write_file [file join $root spice latches_ic.spice]      [latch_state]
write_file [file join $root spice latches_ic_sch.spice]  [latch_state 1]
write_file [file join $root spice cells_retained.spice]  [retained_count]
