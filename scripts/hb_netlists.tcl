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
proc array_netlist {name} {
    global words bits wordline_ff bitline_ff vgnd_ff
    set ports [concat [bus WWL $words] [bus RWL $words] [bus BL $bits] [bus BLB $bits] [bus RBL $bits] ACT VDD VSS]
    set text [banner $name.spice "16 x 16 bit cells, tails and wire loads"]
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
    append text ".ends $name\n"
    return $text
}

# top level on the schematic array
proc schematic_top {} {
    global root
    set in [open [file join $root spice hutbit.spice]]
    set text [read $in]
    close $in
    set body [string range $text [string first ".include" $text] end]
    regsub -all {\mhb_array\M} $body hb_array_sch body
    regsub -all {\mhutbit\M} $body hutbit_sch body
    return "[banner hutbit_sch.spice {Hutbit top level on the schematic array}]$body"
}

# start states
proc start_state {name card pattern} {
    global words bits
    set text [banner $name "$pattern in every cell, read latches at 0"]
    for {set word 0} {$word < $words} {incr word} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set one [checker $word $bit]
            if {$pattern eq "inverse"} { set one [expr {!$one}] }
            set q  [expr {$one ? "{vdd}" : "0"}]
            set qb [expr {$one ? "0" : "{vdd}"}]
            append text "$card v(xdut.xarray.xc${word}_$bit.q)=$q v(xdut.xarray.xc${word}_$bit.qb)=$qb\n"
        }
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        append text "$card v(xdut.xperiph.xlatch$bit.x)=0 v(xdut.xperiph.xlatch$bit.y)={vdd}\n"
    }
    return $text
}

write_file [file join $root spice hb_array.spice]     [array_netlist hb_array]
write_file [file join $root spice hb_array_sch.spice] [array_netlist hb_array_sch]
write_file [file join $root spice hutbit_sch.spice]   [schematic_top]
write_file [file join $root benches ic_checker.spice]      [start_state ic_checker.spice .ic checkerboard]
write_file [file join $root benches ic_inverse.spice]      [start_state ic_inverse.spice .ic inverse]
write_file [file join $root benches nodeset_checker.spice] [start_state nodeset_checker.spice .nodeset checkerboard]
