#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# crossings_tables.tcl  Tables of a crossings run, for doc/crossings.rst
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/crossings_tables.tcl ?RUN_FOLDER? (build/crossings by default)
# Reads the run folders that scripts/crossings.tcl leaves, RUN_FOLDER/crossingN_GROUP/
# spec/BENCH/POINT, and prints one reStructuredText table for each bench and kind of
# point, figures by crossing, each figure the last "name = value" line of the run's
# post.log or run.log. A figure that a run did not print is "none", a crossing with no
# run folder "not run". The mismatch group gets the mean, the worst sample and the
# standard deviation over its samples.

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build crossings]}]
if {![file isdirectory $runs]} {
    puts stderr "crossings_tables.tcl: no folder $runs"
    exit 2
}
set crossings {1 2 3 4 5 6 7 8 9}

# group  bench  point (glob under the bench, "" for every point)  figures
set tables {
    short    snm           *        {start_bits vgnd_mv hold_snm_mv vgnd_gmin12_mv}
    short    settle        *        {start_bits vgnd_dc_mv t_fast t_slow vgnd_end_mv end_bits}
    short    read_column   *        {access1_ns access0_ns access_ns bits_ok rbl_low_mv}
    short    write_column  *        {write0_ns write1_ns write_ns wwl_pulse_ns bits_ok}
    short    wl_replica    *        {overlap_ns wpre_gap_ns holdi_gap_ns pre_gap_ns wwl_fall_ns
                                     clk_to_ren_ns ren_edge_ns wen_edge_ns}
    read     read          *        {start_bits vgnd_hold_mv t_wake_ns access0_ns access1_ns
                                     access_ns rwl_fall_ns wwl_fall_ns rbl_trip_mv trip_to_le_ns
                                     rbl_kept_mv}
    leak     leak          *_temp_* {retained_bits vgnd_drift_mv hold_na}
    column   col_read      *        {bits_ok access_ns}
    row      row_wl        *        {select_ok wl_ns}
    control  ctl_cycle     *        {checks_ok pre_ns}
}

# the kind of a run's point: its folder's name less the corner, supply and temperature
proc point_kind {folder} {
    regsub {^[a-z_]+?_(retention_1_)?temp_.*$} [file tail $folder] {\1} kind
    return $kind
}

# the figures of one run folder, as a dict, each folder's logs read once
proc figures {folder} {
    global read_figures
    if {[info exists read_figures($folder)]} { return $read_figures($folder) }
    set found [dict create]
    foreach name {run.log post.log} {
        set path [file join $folder $name]
        if {![file exists $path]} { continue }
        set channel [open $path]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
                dict set found $key $value
            }
        }
        close $channel
    }
    set read_figures($folder) $found
    return $found
}

proc cell {value} {
    if {![string is double -strict $value]} { return $value }
    if {$value == round($value) && abs($value) < 1e6} { return [format %d [expr {round($value)}]] }
    return [format %.4g $value]
}

proc table {title header rows} {
    set widths {}
    foreach column $header { lappend widths [string length $column] }
    foreach row $rows {
        set index 0
        foreach item $row {
            if {[string length $item] > [lindex $widths $index]} {
                lset widths $index [string length $item]
            }
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    puts $title
    puts ""
    puts $rule
    puts [string trimright [join [lmap item $header width $widths {format %-*s $width $item}] "  "]]
    puts $rule
    foreach row $rows {
        puts [string trimright [join [lmap item $row width $widths {format %-*s $width $item}] "  "]]
    }
    puts $rule
    puts ""
}

# figures by crossing
foreach {group bench point names} $tables {
    set kinds {}
    foreach number $crossings {
        foreach folder [glob -nocomplain -type d [file join $runs crossing${number}_$group spec $bench $point]] {
            set kind [point_kind $folder]
            if {$kind ni $kinds} { lappend kinds $kind }
        }
    }
    foreach kind $kinds {
        set rows {}
        foreach name $names {
            set row [list $name]
            foreach number $crossings {
                set base [file join $runs crossing${number}_$group]
                if {![file isdirectory $base]} { lappend row "not run"; continue }
                set value none
                foreach folder [glob -nocomplain -type d [file join $base spec $bench $point]] {
                    if {[point_kind $folder] ne $kind} { continue }
                    set found [figures $folder]
                    if {[dict exists $found $name]} { set value [cell [dict get $found $name]] }
                }
                lappend row $value
            }
            lappend rows $row
        }
        set label [expr {$kind eq "" ? "" : " ([string trimright $kind _])"}]
        table "$bench$label, group $group" [concat Figure $crossings] $rows
    }
}

# mismatch: mean, worst and sigma over the samples
set rows {}
foreach number $crossings {
    set base [file join $runs crossing${number}_mismatch]
    if {![file isdirectory $base]} { continue }
    foreach {bench names} {snm {hold_snm_mv start_bits vgnd_mv} read_column {access_ns access1_ns bits_ok}} {
        foreach name $names {
            set values {}
            foreach folder [glob -nocomplain -type d [file join $base spec $bench *sample_*]] {
                set found [figures $folder]
                if {[dict exists $found $name]} { lappend values [dict get $found $name] }
            }
            set count [llength $values]
            if {$count == 0} { lappend rows [list $number $bench $name 0 none none none]; continue }
            set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
            set square 0.0
            foreach value $values { set square [expr {$square + ($value - $mean)**2}] }
            set sigma [expr {$count > 1 ? sqrt($square / ($count - 1)) : 0.0}]
            # the worst is the least for the SNM and the counts, the most for times and VGND
            set worst [expr {$name in {hold_snm_mv start_bits bits_ok} ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
            lappend rows [list $number $bench $name $count [cell $mean] [cell $worst] [cell $sigma]]
        }
    }
}
table "mismatch, group mismatch" {Crossing Bench Figure Samples Mean Worst Sigma} $rows
