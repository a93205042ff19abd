#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# cosim.tcl  The self-test on transistors through d_cosim
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/cosim.tcl ?-hold LOG2? ?-cut NS? ?-report?
# -cut ends the transient early (a cut-down run), and -report prints the
# outcome of the last run again without running. Everything is written to
# build/cosim.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model.tcl]
set work [file join $root build cosim]
set log  [file join $work cosim.log]
set hold_log2 4
set cut_ns 0
set report_only 0
set vdd 1.8

proc fail {message} {
    puts stderr "cosim: $message"
    exit 1
}

for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    switch -- $option {
        -hold   { set hold_log2 [lindex $argv [incr index]] }
        -cut    { set cut_ns [lindex $argv [incr index]] }
        -report { set report_only 1 }
        default { fail "unknown option $option" }
    }
}
if {![string is integer -strict $hold_log2] || $hold_log2 < 1 || $hold_log2 > 20} {
    fail "-hold takes a whole number from 1 to 20"
}
if {![string is double -strict $cut_ns] || $cut_ns < 0} {
    fail "-cut takes a time in ns"
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# CPU time is the change in this process's reaped-children time, so it counts
# ngspice and the Icarus image that it loads.
proc children_ticks {} {
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    # cutime and cstime are fields 16 and 17 of the line
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    return [expr {[lindex $fields 13] + [lindex $fields 14]}]
}

proc run {} {
    global env root work log hold_log2 cut_ns vdd

    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) sky130A]
    file mkdir $work

    # self-test image
    set image [file join $work hb_bist.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -Phb_bist.HOLD_CYCLES_LOG2=$hold_log2 \
            -o $image [file join $root rtl hb_bist.sv] 2>@1} message]} {
        fail "iverilog failed: $message"
    }

    # kit cells
    # Every subcircuit that the run's netlist places and does not define comes
    # from the kit's library, so the list follows the design.
    set body [model::flatten [file join $root benches cosim.sp] {}]
    foreach leaf {hb_bitcell hb_tail} {
        set netlist [file join $root build xschem $leaf.spice]
        if {![file exists $netlist]} {
            fail "$netlist is missing, run make netlists"
        }
        append body [measure::read_text $netlist]
    }
    set needed [model::undefined $body {}]
    if {[catch {model::kit_cells $needed} cells]} {
        fail "$cells (the cosim netlist places it)"
    }
    set channel [open [file join $work cells.spice] w]
    puts -nonewline $channel "* kit cells of the cosim bench\n\n$cells"
    close $channel

    # run deck
    # The kit's combined models at tt are loaded file by file as the sign-off
    # decks do, because the kit's own .lib call takes about 12 s.
    set models [file join $kit libs.tech combined]
    set deck "* cosim run at tt, $vdd V, 27 C\n"
    foreach parameter {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1
            process_mc_factor=1 mismatch_factor=1} {
        append deck ".param $parameter\n"
    }
    foreach file {
        continuous/parameters_fet_tt.spice
        continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice
        continuous/models_global.spice
        continuous/models_fet.spice
        continuous/models_bjt.spice
        continuous/models_diodes.spice
        continuous/models_resistors.spice
        continuous/models_capacitors.spice
        corners/tt.spice
        corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice
        rescap/res_typical__cap_typical__lin.spice
    } {
        append deck ".include [file join $models $file]\n"
    }
    append deck ".option klu\n"
    append deck ".temp 27\n"
    append deck ".param vdd=$vdd\n"
    append deck ".param hold_cycles_log2=$hold_log2\n"
    append deck ".param cut_time=${cut_ns}n\n"
    append deck ".control\nset num_threads=1\n.endc\n"
    append deck ".include cells.spice\n"
    foreach leaf {hb_bitcell hb_tail} {
        append deck ".include [file join $root build xschem $leaf.spice]\n"
    }
    append deck ".include [file join $root benches cosim.sp]\n"
    append deck ".end\n"
    set channel [open [file join $work run.sp] w]
    puts -nonewline $channel $deck
    close $channel

    # log header
    set hold_cycles [expr {1 << $hold_log2}]
    set channel [open $log w]
    puts $channel "cosim: hold of $hold_cycles CLK cycles ([expr {$hold_cycles * 0.02}] us\
at 50 MHz) each of the three, shortened with HOLD_CYCLES_LOG2 = $hold_log2 from the\
self-test's 2^20 (21 ms), which ngspice can't simulate on the whole circuit here. The\
run checks the hold entry and exit sequence on transistors, not retention at a settled\
VGND, and stands in for the full holds in no claim."
    puts $channel "cosim: kit cells from the netlist: [join $needed {, }]"
    if {$cut_ns > 0} {
        puts $channel "cosim: cut-down run, stopped at $cut_ns ns"
    }
    close $channel

    # ngspice
    cd $work
    set tick [exec getconf CLK_TCK]
    set before [children_ticks]
    set start [clock milliseconds]
    set status [catch {exec ngspice -b run.sp >>& $log}]
    set cpu [expr {([children_ticks] - $before) / double($tick)}]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set channel [open $log a]
    puts $channel "ngspice_status = $status"
    puts $channel "cpu_seconds = $cpu"
    puts $channel "wall_seconds = $wall"
    close $channel
}

if {!$report_only} {
    run
}

# ----------------------------------------------------------------------------
# Outcome
# ----------------------------------------------------------------------------
if {![file exists $log]} {
    fail "no log at $log"
}
set channel [open $log]
set output [read $channel]
close $channel

proc figure {name} {
    global output
    if {[regexp -line "^$name\\s+=\\s+(\[-+0-9.eE\]+)" $output -> value]} {
        return $value
    }
    return ""
}

set status    [figure ngspice_status]
set cpu       [figure cpu_seconds]
set wall      [figure wall_seconds]
set hold      [figure hold_cycles]
set stop      [figure stop]
set pass_end  [figure pass_end]
set analysis  [figure {Total analysis time \(seconds\)}]
set transient [figure {Transient analysis time}]
if {![regexp -line {^bits_ok = ([0-9]+) of ([0-9]+)} $output -> bits_ok bits_checked]} {
    set bits_ok ""
}
if {$status ne "0" || $stop eq "" || $pass_end eq "" || $bits_ok eq "" || $cpu eq ""} {
    puts stderr [join [lrange [split $output "\n"] end-30 end] "\n"]
    fail "ngspice did not finish, or its outcome can't be read (log $log)"
}
set cut [regexp -line {^cosim: cut-down run} $output]

puts "cosim: three holds of $hold CLK cycles, shortened from 2^20 (see $log)"
if {[figure release_late] ne ""} {
    fail "the self-test left its clear at [figure release] s, later than the run allows"
}
puts [format "cosim: the self-test's registers left reset on the CLK fall at %.1f ns" \
    [expr {[figure release] * 1e9}]]
set cycles_run [expr {$stop / 20e-9}]
puts [format "cosim: transient to %.1f ns (%.1f CLK cycles), CPU %.0f s (%.1f min),\
wall %.0f s" [expr {$stop * 1e9}] $cycles_run $cpu [expr {$cpu / 60.0}] $wall]
if {$analysis ne "" && $transient ne ""} {
    # Netlist expansion and the initial point are paid once a run.
    puts [format "cosim: setup %.0f s, initial point %.0f s, transient %.0f s\
(%.2f s a CLK cycle)" [expr {$cpu - $analysis}] [expr {$analysis - $transient}] \
        $transient [expr {$transient / $cycles_run}]]
}
puts [format "cosim: PASS at the end %.3f V" $pass_end]
puts "cosim: pin reads matching the march $bits_ok of $bits_checked bits"

set cycles [figure cycles]
if {$cycles ne ""} {
    puts [format "cosim: PASS rose at %.2f ns, launched by the CLK fall at %.2f ns,\
%d CLK cycles after TEST rose" [expr {[figure pass_rise] * 1e9}] \
        [expr {[figure pass_due] * 1e9}] [expr {int($cycles)}]]
}
set hold_rise [figure hold_rise]
if {$hold_rise ne ""} {
    puts [format "cosim: HOLD high from %.2f to %.2f ns, ACT low from %.2f to %.2f ns" \
        [expr {$hold_rise * 1e9}] [expr {[figure hold_fall] * 1e9}] \
        [expr {[figure act_fall] * 1e9}] [expr {[figure act_rise] * 1e9}]]
    puts [format "cosim: VGND15 peak in hold %.1f mV, HOLD fell %.2f ns before the\
next CLK rise" [expr {[figure vgnd_peak] * 1e3}] [expr {[figure wake] * 1e9}]]
}
if {[figure hold3_rise] ne ""} {
    puts [format "cosim: tail holds from %.2f to %.2f ns and from %.2f to %.2f ns" \
        [expr {[figure hold2_rise] * 1e9}] [expr {[figure hold2_fall] * 1e9}] \
        [expr {[figure hold3_rise] * 1e9}] [expr {[figure hold3_fall] * 1e9}]]
}

if {$cut} {
    puts "cosim: cut-down run completed, no PASS is due before the cut"
} elseif {$pass_end > $vdd / 2} {
    puts "cosim: self-test PASSED, and the run completed"
} else {
    puts "cosim: self-test FAILED (PASS low at the end). The run itself completed,\
so this script exits 0, and the failure is the recorded outcome."
}
exit 0
