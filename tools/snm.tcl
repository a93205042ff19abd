# ----------------------------------------------------------------------------
# snm.tcl  Hold SNM from two latch transfer curves
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide snm 1.0

namespace eval snm {
    variable root2 [expr {sqrt(2.0)}]

    # Largest backward travel in u tolerated as simulator noise, as a
    # fraction of the curve's u span. A real inverter never moves backwards.
    variable reversal_limit 1e-3
}

# Number parsing

# Tcl reads "010" as octal and "0x10" as hex, so only plain decimal
# notation is accepted and converted with scan.
proc snm::number {text where} {
    if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $text]} {
        error "snm: $where: not a finite value '$text'"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "snm: $where: non-numeric field '$text'"
    }
    set value [scan $text %g]
    if {$value != $value || abs($value) == Inf} {
        error "snm: $where: not a finite value '$text'"
    }
    return $value
}

# Curve file

proc snm::read_curve {path} {
    if {[catch {open $path r} channel]} {
        error "snm: cannot read $path: $channel"
    }
    try {
        set text [read $channel]
    } on error message {
        error "snm: cannot read $path: $message"
    } finally {
        close $channel
    }

    set points      {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] < 2} {
            error "snm: $path:$line_number: expected at least 2 columns, found 1"
        }
        set values {}
        foreach field $fields {
            lappend values [number $field $path:$line_number]
        }
        lappend points [lrange $values 0 1]
    }

    if {[llength $points] == 0} {
        error "snm: $path: no data"
    }
    if {[llength $points] < 3} {
        error "snm: $path: [llength $points] points, need at least 3"
    }
    return $points
}

proc snm::exchange {curve} {
    set exchanged {}
    foreach point $curve {
        lassign $point x y
        lappend exchanged [list $y $x]
    }
    return $exchanged
}

# Rotated curve

# Returns {u v} pairs sorted by u. Exact duplicate points are dropped;
# tiny reversals in u at the flat ends are sorted away, larger ones fail.
proc snm::rotate {curve name} {
    variable root2
    variable reversal_limit

    set seen   [dict create]
    set points {}
    set index  0
    foreach point $curve {
        incr index
        if {[llength $point] != 2} {
            error "snm: curve $name point $index: expected {x y}, got '$point'"
        }
        lassign $point x y
        set x [number $x "curve $name point $index"]
        set y [number $y "curve $name point $index"]
        if {[dict exists $seen $x,$y]} {
            continue
        }
        dict set seen $x,$y 1
        lappend points [list [expr {($x - $y) / $root2}] [expr {($x + $y) / $root2}]]
    }
    if {[llength $points] < 3} {
        error "snm: curve $name has [llength $points] distinct points, need at least 3"
    }

    # Monotone check
    set forward  0.0
    set backward 0.0
    set previous [lindex $points 0 0]
    foreach point [lrange $points 1 end] {
        set u [lindex $point 0]
        if {$u > $previous} {
            set forward  [expr {$forward + $u - $previous}]
        } else {
            set backward [expr {$backward + $previous - $u}]
        }
        set previous $u
    }
    set sorted [lsort -real -index 0 $points]
    set span   [expr {[lindex $sorted end 0] - [lindex $sorted 0 0]}]
    if {$span <= 0.0} {
        error "snm: curve $name has no extent along u = (x - y)/sqrt(2)"
    }
    if {min($forward, $backward) > $reversal_limit * $span} {
        error "snm: curve $name is not monotone along u = (x - y)/sqrt(2),\
               not an inverter transfer curve"
    }

    # Single valued
    set previous [lindex $sorted 0]
    foreach point [lrange $sorted 1 end] {
        if {[lindex $point 0] == [lindex $previous 0]} {
            error "snm: curve $name has two values at u = [lindex $point 0]"
        }
        set previous $point
    }
    return $sorted
}

# Samples us must be ascending and inside the curve's u range.
proc snm::interpolate {curve us} {
    set values {}
    set index  0
    set last   [expr {[llength $curve] - 2}]
    foreach u $us {
        while {$index < $last && [lindex $curve $index+1 0] < $u} {
            incr index
        }
        lassign [lindex $curve $index]   u0 v0
        lassign [lindex $curve $index+1] u1 v1
        lappend values [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
    }
    return $values
}

# Butterfly margin

# Seevinck, List and Lohstroh, "Static-noise margin analysis of MOS SRAM
# cells", IEEE JSSC 1987. Curves are {x y} lists with x = V(Q) and
# y = V(QB). The result in volts is negative when one lobe is missing,
# that is when the cell is monostable.
proc snm::margin {curveA curveB} {
    variable root2

    set rotatedA [rotate $curveA A]
    set rotatedB [rotate $curveB B]

    # Common u range
    set low  [expr {max([lindex $rotatedA 0 0],   [lindex $rotatedB 0 0])}]
    set high [expr {min([lindex $rotatedA end 0], [lindex $rotatedB end 0])}]
    if {$low >= $high} {
        error "snm: curves A and B do not overlap in u = (x - y)/sqrt(2)"
    }
    set us [list $low $high]
    foreach point [concat $rotatedA $rotatedB] {
        set u [lindex $point 0]
        if {$u > $low && $u < $high} {
            lappend us $u
        }
    }
    set us [lsort -real -unique $us]

    # Lobe diagonals
    set valuesA [interpolate $rotatedA $us]
    set valuesB [interpolate $rotatedB $us]
    set upper   -Inf
    set lower   -Inf
    set index   0
    foreach vA $valuesA vB $valuesB {
        if {$vA - $vB > $upper} {
            set upper       [expr {$vA - $vB}]
            set upper_index $index
        }
        if {$vB - $vA > $lower} {
            set lower       [expr {$vB - $vA}]
            set lower_index $index
        }
        incr index
    }

    # A lobe closes where the curves meet at a stable point, so its widest
    # diagonal lies inside the common range. Two low-gain curves that cross
    # once only draw apart towards the ends, and hold no square at all.
    set ends [list 0 [expr {[llength $us] - 1}]]
    if {$upper > 0 && $lower > 0
        && ($upper_index in $ends || $lower_index in $ends)} {
        return [expr {-min($upper, $lower) / $root2}]
    }
    return [expr {min($upper, $lower) / $root2}]
}

proc snm::hold_snm {vtc_q_path vtc_qb_path} {
    set curveA [read_curve $vtc_q_path]
    set curveB [exchange [read_curve $vtc_qb_path]]
    return [margin $curveA $curveB]
}

# gmin steps

# One state at successive gmin levels, highest gmin first: figure_at gives the
# figure at a level. The state's figure is the one at the first level that moved
# it by less than step_limit from the level before, and the levels below it are
# not read; with none, gmin was not lowered far enough. Returns the figure, its
# step and the {level figure} pairs read.
namespace eval snm {
    variable step_limit 0.002
}

proc snm::converged {name levels figure_at} {
    variable step_limit
    if {[llength $levels] < 2} {
        error "snm: state $name: [llength $levels] gmin levels, need at least 2"
    }
    set previous [{*}$figure_at [lindex $levels 0]]
    set readings [list [lindex $levels 0] $previous]
    foreach level [lrange $levels 1 end] {
        set figure [{*}$figure_at $level]
        lappend readings $level $figure
        set step [expr {abs($figure - $previous)}]
        if {$step < $step_limit} {
            return [list $figure $step $readings]
        }
        set previous $figure
    }
    error [format "snm: state %s: the figure still moved %.1f mV at gmin 10^-%s; lower gmin further" \
               $name [expr {$step * 1000.0}] [lindex $levels end]]
}

# Files of the butterfly bench: DIR/vtc_q_STATE_gLEVEL.dat and vtc_qb_..., for
# each state and each level, in the order that gmin was lowered. Each group
# names a figure and the states whose least margin it is.
proc snm::level_figure {folder state level} {
    return [hold_snm [file join $folder vtc_q_${state}_g${level}.dat] \
                     [file join $folder vtc_qb_${state}_g${level}.dat]]
}

proc snm::stepped {folder groups levels} {
    set lines  {}
    set margin [dict create]
    dict for {figure states} $groups {
        set margins {}
        foreach state $states {
            if {![dict exists $margin $state]} {
                lassign [converged $state $levels [list snm::level_figure $folder $state]] \
                    value step readings
                foreach {read_level read_value} $readings {
                    lappend lines [format "%s_g%s_snm_mv = %.3f" $state $read_level \
                                       [expr {$read_value * 1000.0}]]
                }
                lappend lines [format "%s_snm_mv = %.3f" $state [expr {$value * 1000.0}]]
                lappend lines [format "%s_gmin_step_mv = %.3f" $state [expr {$step * 1000.0}]]
                dict set margin $state $value
            }
            lappend margins [dict get $margin $state]
        }
        lappend lines [format "%s_mv = %.3f" $figure [expr {[tcl::mathfunc::min {*}$margins] * 1000.0}]]
    }
    return $lines
}

# Command line

# An error of the figures, prefixed as the script's own, ends the run with 1.
proc snm::fail {message} {
    if {![string match "snm:*" $message]} {
        set message "snm: $message"
    }
    puts stderr $message
    exit 1
}

# One pair of files gives its margin. Several pairs, one for each hold state of
# the same cell, give each state's margin and the least of them as the figure.
# With --group and --levels, the curves of the butterfly bench in a folder give
# each state's figure at its converged gmin, and each group's least as FIGURE_mv.
proc snm::main {arguments} {
    if {[lindex $arguments 0] eq "--group"} {
        set groups [dict create]
        set levels {}
        set rest $arguments
        while {[llength $rest] > 1} {
            set rest [lassign $rest option value]
            switch -- $option {
                --group {
                    if {![regexp {^([A-Za-z_]\w*)=([A-Za-z_0-9,]+)$} $value -> figure states]
                            || [dict exists $groups $figure]} {
                        puts stderr "snm: group '$value' is not a new FIGURE=STATE,..."
                        exit 2
                    }
                    dict set groups $figure [split $states ,]
                }
                --levels {
                    set levels [split $value ,]
                }
                default {
                    puts stderr "snm: unknown option '$option'"
                    exit 2
                }
            }
        }
        if {[llength $rest] != 1 || [dict size $groups] == 0 || [llength $levels] == 0} {
            puts stderr "snm: usage: tclsh snm.tcl --group FIGURE=STATE,... ?--group ...? --levels N,... FOLDER"
            exit 2
        }
        foreach level $levels {
            if {![regexp {^[0-9]+(\.[0-9]+)?$} $level]} {
                puts stderr "snm: gmin level '$level' is not a decade such as 17 or 16.5"
                exit 2
            }
        }
        if {[catch {stepped [lindex $rest 0] $groups $levels} result]} {
            fail $result
        }
        puts [join $result \n]
        exit 0
    }
    set count [llength $arguments]
    if {$count < 2 || $count % 2 != 0} {
        puts stderr "snm: usage: tclsh snm.tcl VTC_Q_FILE VTC_QB_FILE ?VTC_Q_FILE VTC_QB_FILE ...?"
        puts stderr "       tclsh snm.tcl --group FIGURE=STATE,... ?--group ...? --levels N,... FOLDER"
        exit 2
    }
    set margins {}
    foreach {vtc_q vtc_qb} $arguments {
        if {[catch {hold_snm $vtc_q $vtc_qb} result]} {
            fail $result
        }
        lappend margins $result
    }
    if {$count > 2} {
        set state 1
        foreach margin $margins {
            puts [format "state%d_snm_mv = %.3f" $state [expr {$margin * 1000.0}]]
            incr state
        }
    }
    puts [format "hold_snm_mv = %.3f" [expr {[tcl::mathfunc::min {*}$margins] * 1000.0}]]
    exit 0
}

if {[info exists ::argv0]
    && [file normalize [info script]] eq [file normalize $::argv0]} {
    snm::main $::argv
}
