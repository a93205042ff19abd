# ----------------------------------------------------------------------------
# measure.tcl  Figures from simulator logs and model traces
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    # Lines of an ngspice log that void a run. A failed meas keeps any old
    # value and only says so in the log, so the log is checked, not the value.
    variable failures {
        {error}
        {\mfailed\M}
        {out of interval}
        {[Tt]imestep too small}
        {simulation\(s\) aborted}
        {no such vector}
        {not found}
    }
}

# Numbers

# Plain decimal or exponent notation only, since Tcl reads "010" as octal.
proc measure::number {text where} {
    if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $text]} {
        error "measure: $where: not a finite value '$text'"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "measure: $where: non-numeric value '$text'"
    }
    set value [scan $text %g]
    if {$value != $value || abs($value) == Inf} {
        error "measure: $where: not a finite value '$text'"
    }
    return $value
}

# SPICE values with a scale suffix, as in extracted netlists (2.5f, 1e-15).
proc measure::spice_number {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {[regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} \
            $lower -> mantissa suffix]} {
        set value [number $mantissa $where]
        if {$suffix ne ""} {
            set value [expr {$value * [dict get $scales $suffix]}]
        }
        return $value
    }
    error "measure: $where: non-numeric value '$text'"
}

# Files

proc measure::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "measure: cannot read $path: $channel"
    }
    try {
        return [read $channel]
    } on error message {
        error "measure: cannot read $path: $message"
    } finally {
        close $channel
    }
}

# ngspice logs

# Stops at the first line that reports a failed analysis or measure.
proc measure::check_log {text where} {
    variable failures
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        foreach pattern $failures {
            if {[regexp -nocase -- $pattern $line]} {
                error "measure: $where:$line_number: simulation failed: [string trim $line]"
            }
        }
    }
}

# Every "name = value" line, values kept as text and read when picked. A
# name printed twice keeps its last value, as ngspice's own variables do.
proc measure::values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc measure::pick {values names where} {
    set picked [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "measure: $where: no value of $name"
        }
        dict set picked $name [number [dict get $values $name] "$where: $name"]
    }
    return $picked
}

# Checked log of one run, with the named figures.
proc measure::log_figures {path names} {
    set text [read_text $path]
    check_log $text $path
    return [pick [values $text] $names $path]
}

# Worst of

proc measure::worst {args} {
    if {[llength $args] == 0} {
        error "measure: worst of nothing"
    }
    set worst -Inf
    foreach value $args {
        set value [number $value "worst of"]
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# Model traces

# Lines "trace TIME_NS CLK Q", printed by the model bench at every change of
# CLK or the observed Q bit; other lines are ignored. Times must not fall.
proc measure::read_trace {text where} {
    set points {}
    set line_number 0
    set previous -Inf
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "trace"} {
            continue
        }
        if {[llength $fields] != 4} {
            error "measure: $where:$line_number: expected 'trace TIME CLK Q', got '[string trim $line]'"
        }
        lassign $fields -> time clock bit
        set time [number $time $where:$line_number]
        foreach level [list $clock $bit] {
            if {$level ni {0 1 x z X Z}} {
                error "measure: $where:$line_number: not a logic level '$level'"
            }
        }
        if {$time < $previous} {
            error "measure: $where:$line_number: time $time before $previous"
        }
        set previous $time
        lappend points [list $time [string tolower $clock] [string tolower $bit]]
    }
    if {[llength $points] == 0} {
        error "measure: $where: no trace lines"
    }
    return $points
}

# Times of the rising CLK edges, 0 to 1 only.
proc measure::clock_rises {trace} {
    set rises {}
    set clock ""
    foreach point $trace {
        lassign $point time level
        if {$clock eq "0" && $level eq "1"} {
            lappend rises $time
        }
        set clock $level
    }
    return $rises
}

# Access of the read launched by CLK rise number RISE (from 1): the last change
# of Q before the next rise, and the level that Q is left at.
proc measure::trace_access {trace rise} {
    set rises [clock_rises $trace]
    if {$rise < 1 || $rise > [llength $rises]} {
        error "measure: no CLK rise $rise in a trace of [llength $rises] rises"
    }
    set start [lindex $rises $rise-1]
    set stop  [expr {$rise < [llength $rises] ? [lindex $rises $rise] : Inf}]

    set bit    ""
    set change ""
    foreach point $trace {
        lassign $point time -> level
        if {$time > $stop} {
            break
        }
        if {$bit ne "" && $level ne $bit && $time >= $start && $time < $stop} {
            set change $time
        }
        set bit $level
    }
    if {$change eq ""} {
        error "measure: Q does not change after CLK rise $rise at $start ns"
    }
    return [list [expr {$change - $start}] $bit]
}

# Parameter files

# One "name = value" line a parameter, names in lower case.
proc measure::params_text {parameters title} {
    set width 0
    dict for {name value} $parameters {
        set width [expr {max($width, [string length $name])}]
    }
    set text "# $title\n"
    dict for {name value} $parameters {
        set value [number $value "parameter $name"]
        append text [format "%-*s = %.6g\n" $width [string tolower $name] $value]
    }
    return $text
}
