#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# crossings.tcl  Shortest benches at the supply and temperature crossings
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/crossings.tcl ?GROUP ...?, with groups short, read, leak and
# mismatch (all four by default). Each run goes to build/crossings/crossingN_GROUP.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# crossing  configuration          corner           vdd   temp
set crossings {
    1  signoff/hutbit.toml  ss               1.62  -40
    2  signoff/hutbit.toml  ff               1.62   85
    3  signoff/hutbit.toml  ff               1.98  -40
    4  signoff/hutbit.toml  ss               1.98   85
    5  signoff/hutbit.toml  fs               1.98  -40
    6  signoff/hutbit.toml  ss               1.98  -40
    7  signoff/hutbit.toml  sf               1.98   85
    8  doc/crossings.toml   ff_res_cap_high  1.98   85
    9  doc/crossings.toml   ss_res_cap_low   1.62  -40
}

# group     benches                                             options       crossings
set groups {
    short     {snm settle read_column write_column wl_replica}  {--samples 0}  {1 2 3 4 5 6 7 8 9}
    read      {read}                                             {}            {1 2 3 4 5 6 7 8 9}
    leak      {leak}                                             {}            {1 2 3 4 5 6 7 8 9}
    mismatch  {snm read_column}                                  {--samples 30} {1 4 5 6}
}

set wanted [expr {[llength $argv] ? $argv : [dict keys $groups]}]
set missed {}
foreach group $wanted {
    if {![dict exists $groups $group]} {
        puts stderr "crossings.tcl: no group $group"
        exit 2
    }
}

foreach {number config corner vdd temp} $crossings {
    foreach {group benches options chosen} $groups {
        if {$group ni $wanted || $number ni $chosen} { continue }
        set out build/crossings/crossing${number}_$group

        # A missed row makes signoff exit 1; the run is recorded and the rest go on.
        set command [list signoff sim $config {*}$benches --corner $corner \
            --at vdd=$vdd --at temp=$temp {*}$options -j 3 --out $out]
        puts "== crossing $number $group: [join $command]"
        file mkdir build/crossings
        set log [open $out.txt w]
        set status [catch {exec {*}$command 2>@1} output]
        puts $log $output
        close $log
        puts $output
        if {$status} { lappend missed "crossing $number $group" }
    }
}

if {[llength $missed]} {
    puts "crossings.tcl: rows missed or runs failed in: [join $missed {, }]"
}
