# ----------------------------------------------------------------------------
# flow.tcl  Stock flow of the self-test and its final figures
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Fresh run folder with copies of the sources
file delete -force $work
file mkdir $work
foreach source {rtl/hb_bist.sv flow/config.mk flow/hb_bist.sdc flow/final.tcl} {
    file copy [file join $root $source] $work
}
cd $work

# Stock flow
# Yosys's abc writes its scratch files under TMPDIR.
set env(TMPDIR) /tmp
set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=config.mk WORK_HOME=. NUM_CORES=2]
set start [clock milliseconds]
if {[catch {exec {*}$make >& make.log}]} {
    fail "the flow failed, see [file join $work make.log]"
}
set wall [expr {([clock milliseconds] - $start) / 1000.0}]

# Flow metrics
proc metric {file key} {
    if {[catch {open $file r} channel]} {
        fail "cannot read $file"
    }
    set text [read $channel]
    close $channel
    set pattern "\"$key\"\\s*:\\s*(\[0-9\]+)\\s*\[,\}\]"
    set values [regexp -all -inline -- $pattern $text]
    if {[llength $values] != 2} {
        fail "no single '$key' in $file"
    }
    return [lindex $values 1]
}
set logs logs/sky130hd/hb_bist/base
set drc   [metric $logs/5_2_route.json detailedroute__route__drc_errors]
set cells [metric $logs/6_report.json finish__design__instance__count__stdcell]
set taps  [metric $logs/6_report.json finish__design__instance__count__class:tap_cell]

# Final checks, one corner a session
foreach corner {SLOW FAST} {
    if {[catch {exec {*}$make -s print-${corner}_LIB_FILES} printed]
            || ![regexp -line "^${corner}_LIB_FILES: (\\S+)\$" $printed -> liberty]} {
        fail "no ${corner}_LIB_FILES from the flow"
    }
    set env(FINAL_LIBERTY) $liberty
    set log [string tolower $corner].log
    if {[catch {exec openroad -no_splash -exit final.tcl > $log 2>@1}]} {
        fail "final checks failed at the [string tolower $corner] corner, see [file join $work $log]"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach name {setup_slack hold_slack antenna_nets routed_nets unrouted_nets} {
        if {![regexp -line "^final $name (\\S+)\$" $text -> value]
                || ![string is double -strict $value]} {
            fail "no $name in [file join $work $log]"
        }
        lappend figure($name) $value
    }
}
if {[tcl::mathfunc::min {*}$figure(routed_nets)] == 0} {
    fail "the final design has no routed net"
}

# Figures
set violations [expr {$drc + [tcl::mathfunc::max {*}$figure(antenna_nets)] \
                      + [tcl::mathfunc::max {*}$figure(unrouted_nets)]}]
puts "violations = $violations"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$figure(setup_slack)]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$figure(hold_slack)]]
puts stderr [format "flow: %d cells (%d without taps), %.0f s wall time" $cells [expr {$cells - $taps}] $wall]
