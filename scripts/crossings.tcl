#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# crossings.tcl  Shortest benches at the supply and temperature crossings
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/crossings.tcl ?GROUP ...?, with groups short, read, leak,
# mismatch, column, row and control (all by default). Each run goes to
# build/crossings/crossingN_GROUP.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# crossing  passives  corner           vdd   temp
set crossings {
    1  locked    ss               1.62  -40
    2  locked    ff               1.62   85
    3  locked    ff               1.98  -40
    4  locked    ss               1.98   85
    5  locked    fs               1.98  -40
    6  locked    ss               1.98  -40
    7  locked    sf               1.98   85
    8  crossed   ff_res_cap_high  1.98   85
    9  crossed   ss_res_cap_low   1.62  -40
}

# group     configuration  benches                                             options        crossings
set groups {
    short     hutbit  {snm settle read_column write_column wl_replica}  {--samples 0}  {1 2 3 4 5 6 7 8 9}
    read      hutbit  {read}                                             {}             {1 2 3 4 5 6 7 8 9}
    leak      hutbit  {leak}                                             {}             {1 2 3 4 5 6 7 8 9}
    mismatch  hutbit  {snm read_column}                                  {--samples 30} {1 4 5 6}
    column    hb_col  {col_read}                                         {}             {1 2 3 4 5 6 7 8 9}
    row       hb_row  {row_wl}                                           {}             {1 2 3 4 5 6 7 8 9}
    control   hb_ctl  {ctl_cycle}                                        {}             {1 2 3 4 5 6 7 8 9}
}

# Each configuration at the locked corners, and with the passives crossed: a
# configuration in build/crossings that adds doc/crossings_corners.toml to it.
file mkdir build/crossings
proc config {design passives} {
    if {$passives eq "locked"} { return signoff/$design.toml }
    set path build/crossings/$design.toml
    set out [open $path w]
    puts $out "include = \[\"signoff/$design.toml\", \"doc/crossings_corners.toml\"\]"
    close $out
    return $path
}

set names {}
foreach {group design benches options chosen} $groups { lappend names $group }
set wanted [expr {[llength $argv] ? $argv : $names}]
set missed {}
foreach group $wanted {
    if {$group ni $names} {
        puts stderr "crossings.tcl: no group $group"
        exit 2
    }
}

foreach {number passives corner vdd temp} $crossings {
    foreach {group design benches options chosen} $groups {
        if {$group ni $wanted || $number ni $chosen} { continue }
        set config [config $design $passives]
        set out build/crossings/crossing${number}_$group

        # A missed row makes signoff exit 1; the run is recorded and the rest go on.
        set command [list signoff sim $config {*}$benches --corner $corner \
            --at vdd=$vdd --at temp=$temp {*}$options -j 3 --out $out]
        puts "== crossing $number $group: [join $command]"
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
