# ----------------------------------------------------------------------------
# model.test  Model bench measures on known logs and traces
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases model]
source [file join $here .. tools model.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc trace_of {name} {
    return [measure::read_trace [measure::read_text [case $name]] $name]
}

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

testConstraint reader [file exists [file join $here .. tools model_params.tcl]]

# Model traces

# CLK rises at 10, 30, 50 and 70 ns. Q15 goes unknown 0.564 ns after rises 2
# and 4 and settles 1.25 ns after rise 2 and 1.5 ns after rise 4.
test model-1.1 {the last Q change after a CLK rise gives the access} -body {
    set trace [trace_of trace_reads.txt]
    lassign [measure::trace_access $trace 2] first level1
    lassign [measure::trace_access $trace 4] second level0
    list [within $first 1.25 1e-9] $level1 [within $second 1.5 1e-9] $level0
} -result {1 1 1 0}

test model-1.2 {rises are counted from 0 to 1 only} -body {
    measure::clock_rises [trace_of trace_reads.txt]
} -result {10.0 30.0 50.0 70.0}

# Measured from the CLK fall the access would be negative, from the first Q
# change 0.564 ns, and in picoseconds a thousand times larger.
test model-1.3 {the access is neither from the fall nor to the first change} -body {
    lassign [measure::trace_access [trace_of trace_reads.txt] 4] access
    list [expr {$access > 0}] [expr {abs($access - 0.564) > 0.5}] [expr {$access < 2.0}]
} -result {1 1 1}

test model-1.4 {worst of the two reads in either order is 1.5 ns} -body {
    set worst {}
    foreach name {trace_reads.txt trace_reads_swapped.txt} {
        set trace [trace_of $name]
        lappend worst [measure::worst [lindex [measure::trace_access $trace 2] 0] \
                                      [lindex [measure::trace_access $trace 4] 0]]
    }
    set worst
} -result {1.5 1.5}

test model-1.5 {a read that never moves Q fails} -body {
    measure::trace_access [trace_of trace_no_change.txt] 4
} -returnCodes error -result "measure: Q does not change after CLK rise 4 at 70.0 ns"

test model-1.6 {a rise past the end of the trace fails} -body {
    measure::trace_access [trace_of trace_reads.txt] 5
} -returnCodes error -result "measure: no CLK rise 5 in a trace of 4 rises"

test model-1.7 {an empty trace fails} -body {
    trace_of empty.txt
} -returnCodes error -result "measure: empty.txt: no trace lines"

test model-1.8 {a garbled time fails} -body {
    trace_of trace_garbled.txt
} -returnCodes error -result "measure: trace_garbled.txt:3: non-numeric value '2O.0000'"

test model-1.9 {a level other than 0, 1, x or z fails} -body {
    trace_of trace_level.txt
} -returnCodes error -result "measure: trace_level.txt:2: not a logic level '2'"

test model-1.10 {a time that goes back fails} -body {
    trace_of trace_backwards.txt
} -returnCodes error -result "measure: trace_backwards.txt:3: time 9.0 before 10.0"

# ngspice logs

test model-2.1 {meas and echo lines are read, with and without spaces} -body {
    set figures [measure::log_figures [case run_ok.log] {access0_ns access1_ns vgnd_hold_mv e_write start_bits}]
    list [dict get $figures access0_ns] [dict get $figures access1_ns] \
         [dict get $figures vgnd_hold_mv] [dict get $figures e_write] [dict get $figures start_bits]
} -result {1.35453 0.66334 164.172 2.80497e-12 256.0}

test model-2.2 {a failed measure voids the run} -body {
    measure::log_figures [case run_meas_failed.log] {access0_ns access1_ns}
} -returnCodes error -match glob -result "measure: *run_meas_failed.log:3: simulation failed: Error: measure  q_up*"

test model-2.3 {a syntax error voids the run} -body {
    measure::log_figures [case run_syntax.log] {access0_ns access1_ns}
} -returnCodes error -match glob -result "measure: *run_syntax.log:2: simulation failed: PPerror*"

test model-2.4 {an aborted transient voids the run} -body {
    measure::log_figures [case run_timestep.log] {access1_ns}
} -returnCodes error -match glob -result "measure: *run_timestep.log:1: simulation failed: *Timestep too small*"

test model-2.5 {a garbled value fails} -body {
    measure::log_figures [case run_garbled.log] {access0_ns access1_ns}
} -returnCodes error -match glob -result "measure: *run_garbled.log: access0_ns: non-numeric value '1.35.453'"

test model-2.6 {a NaN fails} -body {
    measure::log_figures [case run_nan.log] {access0_ns access1_ns}
} -returnCodes error -match glob -result "measure: *run_nan.log: access0_ns: not a finite value 'nan'"

test model-2.7 {a missing figure fails} -body {
    measure::log_figures [case run_missing.log] {access1_ns access0_ns}
} -returnCodes error -match glob -result "measure: *run_missing.log: no value of access0_ns"

test model-2.8 {a missing log fails} -body {
    measure::log_figures [case absent.log] {access0_ns}
} -returnCodes error -match glob -result "measure: cannot read *absent.log*"

# Worst of

test model-3.1 {the worst is the larger in either order} -body {
    list [measure::worst 0.66 1.35] [measure::worst 1.35 0.66] [measure::worst -0.2 -0.1]
} -result {1.35 1.35 -0.1}

test model-3.2 {a worst of nothing or of a garbled value fails} -body {
    list [catch {measure::worst} first] $first [catch {measure::worst 1.0 abc} second] $second
} -result {1 {measure: worst of nothing} 1 {measure: worst of: non-numeric value 'abc'}}

# Numbers

test model-4.1 {SPICE values take their scale suffix} -body {
    set values {}
    foreach {text expected} {2.96e-18 2.96e-18 1.5f 1.5e-15 3meg 3e6 12.8fF 1.28e-14 2M 2e-3} {
        lappend values [within [measure::spice_number $text c] $expected [expr {1e-9 * $expected}]]
    }
    set values
} -result {1 1 1 1 1}

test model-4.2 {a garbled SPICE value fails} -body {
    measure::spice_number 1.2.3f Cw9
} -returnCodes error -result "measure: Cw9: non-numeric value '1.2.3f'"

# Parameter file

test model-5.1 {parameters are written one a line in lower case} -body {
    measure::params_text [dict create T_CLK_WL_NS 0.5636 t_settle_us 2367.76] "tt"
} -result "# tt\nt_clk_wl_ns = 0.5636\nt_settle_us = 2367.76\n"

test model-5.2 {the model's reader takes a written file} -constraints reader -body {
    source [file join $here .. tools model_params.tcl]
    set values [dict create]
    foreach name $model_params::names {
        dict set values $name 0.5
    }
    dict set values t_settle_us 2367.76
    dict set values i_hold_na 0.0645218
    set path [makeFile [measure::params_text $values "tt"] written.params]
    set read [model_params::read $path]
    list [dict get $read t_settle_us] [dict get $read i_hold_na] [dict size $read]
} -cleanup {
    removeFile written.params
} -result {2367.76 0.0645218 9}

# Array netlist

# Three cells: bit 3 of word 15 and bit 15 of word 2 are kept, bit 3 of word 2
# is not, so its capacitors go to VSS on their kept side.
test model-6.1 {wire loads sum every capacitor on a net} -body {
    set loads [dict get [model::read_array [case array.spice]] loads]
    set values {}
    foreach {net expected} {rwl15 5e-15 rbl15 2.5e-15 bl3 3e-16 vgnd15 1.2e-15} {
        lappend values [within [dict get $loads $net] $expected 1e-24]
    }
    set values
} -result {1 1 1 1}

test model-6.2 {the cut keeps the far row, the far column and the tails} -body {
    set cut [model::array_cut [case array.spice]]
    set names {}
    foreach line [split $cut \n] {
        if {[regexp {^(X|Cw)[0-9]+} $line name]} {
            lappend names $name
        }
    }
    list $names [lindex [split $cut \n] 0]
} -result {{X0 X1 X3 X4 Cw0 Cw1 Cw2 Cw3 Cw4} {.subckt hb_array_cut WWL15 WWL2 RWL15 RWL2 BL15 BL3 BLB15 BLB3 RBL15 RBL3 ACT VDD VSS}}

test model-6.3 {a capacitor to a dropped cell goes to VSS} -body {
    set cut [model::array_cut [case array.spice]]
    list [regexp -line {^Cw1 VSS RWL15 1f$} $cut] [regexp -line {^Cw2 VSS BL3 3e-16$} $cut] \
         [regexp -line {^Cw3 RWL15 VSS 4.0e-15$} $cut]
} -result {1 1 1}

test model-6.4 {probes of inner nodes follow the extracted names} -body {
    set nets [dict get [model::read_array [case array.spice]] nets]
    model::map_probes "v(xarray.xc15_3.q) v(xarray.xc9_9.q) v(xarray.vgnd15)" $nets
} -result "v(xarray.xc15_3_q) v(xarray.xc9_9.q) v(xarray.vgnd15)"

# Run results

test model-7.1 {a run that exited non-zero fails} -body {
    set results [dict create read [dict create log [case run_ok.log] status 1 cpu 0.0]]
    model::figures $results read {access0_ns} {}
} -returnCodes error -match glob -result "model: the read run failed (1), see *run_ok.log"

test model-7.2 {a run with a failed measure fails} -body {
    set results [dict create read [dict create log [case run_meas_failed.log] status 0 cpu 0.0]]
    model::figures $results read {access0_ns} {}
} -returnCodes error -match glob -result "measure: *run_meas_failed.log:3: simulation failed: *"

test model-7.3 {a start state short of its count fails} -body {
    set results [dict create read [dict create log [case run_ok.log] status 0 cpu 0.0]]
    list [dict get [model::figures $results read {access0_ns} {start_bits 256 bits_ok 2}] access0_ns] \
         [catch {model::figures $results read {access0_ns} {start_bits 255}} message] $message
} -result {1.35453 1 {model: the read run gave start_bits = 256.0, not 255}}

# Command

test model-8.1 {the bench outside signoff exits non-zero} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec [info nameofexecutable] [file join $here .. tools model.tcl] 2>@1} output]
    array set ::env $saved
    list $status [string match "model: SIGNOFF_DIR is not set*" $output]
} -result {1 1}

test model-8.2 {a parameter file short of a value fails before the model runs} -constraints reader -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
} -body {
    set path [makeFile "t_clk_wl_ns = 0.56\n" short.params]
    model::model_access $path
} -cleanup {
    removeFile short.params
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -returnCodes error -match glob -result "model_params: *short.params: missing t_wl_q_ns, *"

cleanupTests
