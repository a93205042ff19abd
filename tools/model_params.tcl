# ----------------------------------------------------------------------------
# model_params.tcl  Read a model parameter file
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide model_params 1.0

namespace eval model_params {
    variable names {
        t_clk_wl_ns t_wl_q_ns t_wl_fall_ns t_wake_ns t_write_ns
        e_read_pj e_write_pj i_hold_na t_settle_us
    }
}

# Number parsing

# Only plain decimal notation is taken, since Tcl reads "010" as octal and
# iverilog rejects ".5" as a real literal.
proc model_params::number {text where} {
    if {![regexp {^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $text]} {
        error "model_params: $where: not a number '$text'"
    }
    set value [scan $text %g]
    if {abs($value) == Inf} {
        error "model_params: $where: not a finite value '$text'"
    }
    return $value
}

# Parameter file

proc model_params::read {path} {
    variable names

    if {[catch {open $path r} channel]} {
        error "model_params: cannot read $path: $channel"
    }
    try {
        set text [::read $channel]
    } on error message {
        error "model_params: cannot read $path: $message"
    } finally {
        close $channel
    }

    set parameters  [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set where $path:$line_number
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "model_params: $where: expected 'name = value', found '[string trim $line]'"
        }
        if {$name ni $names} {
            error "model_params: $where: unknown parameter '$name'"
        }
        if {[dict exists $parameters $name]} {
            error "model_params: $where: parameter '$name' given twice"
        }
        dict set parameters $name [number $value $where]
    }

    set missing {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "model_params: $path: missing [join $missing {, }]"
    }
    return $parameters
}

# Simulator flags

# One -P pair a parameter, for a top module that passes them down to
# hutbit_model under the same names in upper case.
proc model_params::iverilog_flags {parameters top} {
    variable names

    set flags {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "model_params: no value for '$name'"
        }
        set value [dict get $parameters $name]
        lappend flags -P [format "%s.%s=%.12g" $top [string toupper $name] $value]
    }
    return $flags
}
