# ----------------------------------------------------------------------------
# model_params.test  Model parameter files and simulator flags
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases bist]
source [file join $root tools model_params.tcl]

set known {
    t_clk_wl_ns 0.57 t_wl_q_ns 0.78 t_wl_fall_ns 0.57 t_wake_ns 0.55 t_write_ns 0.922
    e_read_pj 2.7 e_write_pj 2.7 i_hold_na 1.63 t_settle_us 2400.0
}

proc case {name} {
    return [file join $::cases $name.params]
}

# Model compiled with a parameter set, run until it starts, output and status
proc run_model {parameters} {
    set work [file join $::root build tests model_params]
    file mkdir $work
    set image [file join $work params_top.vvp]
    file delete $image
    exec iverilog -g2012 -o $image -s params_top \
        {*}[model_params::iverilog_flags $parameters params_top] \
        [file join $::cases params_top.sv] \
        [file join $::root model hutbit_model.sv] \
        [file join $::root model hb_testctl.sv] \
        [file join $::root rtl hb_bist.sv] 2>@1
    if {[catch {exec vvp -n $image 2>@1} output options]} {
        return [list 1 $output]
    }
    return [list 0 $output]
}

# Known file

test model_params-1.1 {a known file gives the known values} -body {
    set parameters [model_params::read [case known]]
    set differences {}
    foreach {name value} $known {
        if {[dict get $parameters $name] != $value} {
            lappend differences $name
        }
    }
    list [dict size $parameters] $differences
} -result {9 {}}

test model_params-1.2 {a known file gives the known flags in order} -body {
    model_params::iverilog_flags [model_params::read [case known]] bist
} -result {-P bist.T_CLK_WL_NS=0.57 -P bist.T_WL_Q_NS=0.78 -P bist.T_WL_FALL_NS=0.57\
 -P bist.T_WAKE_NS=0.55 -P bist.T_WRITE_NS=0.922 -P bist.E_READ_PJ=2.7\
 -P bist.E_WRITE_PJ=2.7 -P bist.I_HOLD_NA=1.63 -P bist.T_SETTLE_US=2400}

test model_params-1.3 {an exponent is kept in a form iverilog reads} -body {
    set parameters [dict replace $known i_hold_na 2.5e-07]
    lrange [model_params::iverilog_flags $parameters top] 14 15
} -result {-P top.I_HOLD_NA=2.5e-07}

test model_params-1.4 {the typical set reads whole} -body {
    dict size [model_params::read [file join $root model hutbit_typical.params]]
} -result 9

# Bad files

test model_params-2.1 {a missing file fails} -body {
    model_params::read [case absent]
} -returnCodes error -match glob -result "model_params: cannot read *absent.params*"

test model_params-2.2 {a line without an equals sign fails} -body {
    model_params::read [case garbled]
} -returnCodes error -match glob -result "model_params: *garbled.params:4: expected 'name = value'*"

test model_params-2.3 {text after the value fails} -body {
    model_params::read [case trailing]
} -returnCodes error -match glob -result "model_params: *trailing.params:4: expected 'name = value'*"

test model_params-2.4 {a value iverilog cannot read fails} -body {
    model_params::read [case bare_point]
} -returnCodes error -match glob -result "model_params: *bare_point.params:4: not a number '.55'"

test model_params-2.5 {an unknown name fails} -body {
    model_params::read [case unknown]
} -returnCodes error -match glob -result "model_params: *unknown.params:10: unknown parameter 't_hold_ns'"

test model_params-2.6 {a repeated name fails} -body {
    model_params::read [case repeated]
} -returnCodes error -match glob -result "model_params: *repeated.params:7: parameter 't_wl_q_ns' given twice"

test model_params-2.7 {a missing parameter fails} -body {
    model_params::read [case missing]
} -returnCodes error -match glob -result "model_params: *missing.params: missing i_hold_na"

test model_params-2.8 {flags for a set without a parameter fail} -body {
    model_params::iverilog_flags [dict remove $known t_wake_ns] top
} -returnCodes error -result "model_params: no value for 't_wake_ns'"

# Model start

test model_params-3.1 {the model starts with the known set} -body {
    run_model $known
} -match glob -result {0 *params_top: started*}

# A parameter left out stays at its default of -1.
test model_params-3.2 {the model stops at time 0 on a parameter left unset} -body {
    set flags [model_params::iverilog_flags $known params_top]
    set image [file join $root build tests model_params unset.vvp]
    exec iverilog -g2012 -o $image -s params_top {*}[lrange $flags 0 13] {*}[lrange $flags 16 end] \
        [file join $cases params_top.sv] [file join $root model hutbit_model.sv] \
        [file join $root model hb_testctl.sv] [file join $root rtl hb_bist.sv] 2>@1
    set status [catch {exec vvp -n $image 2>@1} output]
    list $status [string match "*parameter I_HOLD_NA = -1 is negative*" $output] \
        [string match "*started*" $output]
} -result {1 1 0}

test model_params-3.3 {the model stops at time 0 on a negative parameter} -body {
    run_model [dict replace $known t_wake_ns -0.5]
} -match glob -result {1 *parameter T_WAKE_NS = -0.5 is negative*}

cleanupTests
