#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# crossings.tcl  Shortest benches at the supply and temperature crossings
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/crossings.tcl ?GROUP ...?, with groups short, read, leak,
# mismatch and column (all five by default). Each run goes to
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

# Configurations at the locked corners, and with the passives crossed.
set configs {
    hutbit  {signoff/hutbit.toml  doc/crossings.toml}
    hb_col  {signoff/hb_col.toml  doc/crossings_col.toml}
}

# group     configuration  benches                                             options        crossings
set groups {
    short     hutbit  {snm settle read_column write_column wl_replica}  {--samples 0}  {1 2 3 4 5 6 7 8 9}
    read      hutbit  {read}                                             {}             {1 2 3 4 5 6 7 8 9}
    leak      hutbit  {leak}                                             {}             {1 2 3 4 5 6 7 8 9}
    mismatch  hutbit  {snm read_column}                                  {--samples 30} {1 4 5 6}
    column    hb_col  {col_read}                                         {}             {1 2 3 4 5 6 7 8 9}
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
        set config [lindex [dict get $configs $design] [expr {$passives eq "crossed"}]]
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
