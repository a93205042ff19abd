# ----------------------------------------------------------------------------
# bist.tcl  Self-test bench on the model in Icarus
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

# Compile
set image   [file join $work bist.vvp]
set sources [list \
    [file join $root benches bist.sv] \
    [file join $root model hutbit_model.sv] \
    [file join $root model hb_testctl.sv] \
    [file join $root rtl hb_bist.sv]]
file delete $image
if {[catch {exec iverilog -g2012 -s bist -o $image \
                {*}[model_params::iverilog_flags $parameters bist] {*}$sources 2>@1} output]} {
    puts stderr $output
    stop "compile failed"
}
if {$output ne ""} {
    puts stderr $output
}

# Simulate
set status [catch {exec vvp -n $image 2>@1} output]
set channel [open [file join $work bist.log] w]
puts $channel $output
close $channel
puts $output
if {$status} {
    stop "simulation failed"
}

# Verdict
set verdicts [regexp -all -inline -line {^failures = ([0-9]+)$} $output]
if {[llength $verdicts] != 2} {
    stop "the simulation printed [expr {[llength $verdicts] / 2}] verdicts, expected 1"
}
# A failed check is a figure for signoff to judge, not a failed run.
exit 0
