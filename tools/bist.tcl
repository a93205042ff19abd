# ----------------------------------------------------------------------------
# bist.tcl  Self-test bench on the model in Icarus, in parts run side by side
# ----------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model_params.tcl]

proc stop {message} {
    puts stderr "bist: $message"
    exit 1
}

# Run folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build bist]
}
file mkdir $work

# Parameters
if {[catch {model_params::read [file join $root model hutbit_typical.params]} parameters]} {
    stop $parameters
}

# Compile, one image a part
set parts   {1 2 3 4}
set sources [list \
    [file join $root benches bist.sv] \
    [file join $root model hutbit_model.sv] \
    [file join $root model hb_testctl.sv] \
    [file join $root rtl hb_bist.sv]]
foreach part $parts {
    set image($part) [file join $work bist_part$part.vvp]
    file delete $image($part)
    if {[catch {exec iverilog -g2012 -s bist -DBIST_PART_$part -o $image($part) \
                    {*}[model_params::iverilog_flags $parameters bist] {*}$sources 2>@1} output]} {
        puts stderr $output
        stop "compile of part $part failed"
    }
    if {$output ne ""} {
        puts stderr $output
    }
}

# Simulate the parts side by side
# a part's output, then its exit status
proc collect {part channel} {
    global logs running status
    append logs($part) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status($part) [catch {close $channel} message]
    if {$status($part)} {
        append logs($part) $message
    }
    incr running -1
}

set running 0
foreach part $parts {
    set logs($part) ""
    set channel [open |[list vvp -n $image($part) 2>@1] r]
    fconfigure $channel -blocking 0 -translation auto
    fileevent $channel readable [list collect $part $channel]
    incr running
}
while {$running > 0} {
    vwait running
}

# Logs in case order, each part's verdict taken out
set log      ""
set failures 0
set problems {}
foreach part $parts {
    set text [string trimright $logs($part) \n]
    set verdicts [regexp -all -inline -line {^failures = ([0-9]+)$} $text]
    if {$status($part)} {
        lappend problems "part $part: simulation failed"
    }
    if {[llength $verdicts] != 2} {
        lappend problems "part $part printed [expr {[llength $verdicts] / 2}] verdicts, expected 1"
    } else {
        incr failures [lindex $verdicts 1]
    }
    regsub -all -line {^failures = [0-9]+$\n?} $text "" text
    append log [string trimright $text \n] \n
}
if {[llength $problems] == 0} {
    append log "failures = $failures"
}
set channel [open [file join $work bist.log] w]
puts $channel $log
close $channel
puts $log
if {[llength $problems] != 0} {
    stop [join $problems "; "]
}
# A failed check is a figure for signoff to judge, not a failed run.
exit 0
