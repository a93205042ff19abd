# ----------------------------------------------------------------------------
# all.tcl  Run every test file and total the results
# ----------------------------------------------------------------------------
package require tcltest

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -file *.test {*}$::argv

set counts [dict create passed 0 failed 0 skipped 0]
set summary [join {
    {(?n)^[^:\n]+:\tTotal\t([0-9]+)\t}
    {Passed\t([0-9]+)\t}
    {Skipped\t([0-9]+)\t}
    {Failed\t([0-9]+)$}
} ""]

# One child per file

# A file that dies before its summary, or exits non-zero, counts as one
# failure of its own, so a crash can never pass as a file of zero tests.
set files [lsort [tcltest::getMatchingFiles]]
if {[llength $files] == 0} {
    puts "all.tcl: no test files in $here"
    dict incr counts failed
}
foreach file $files {
    set name [file tail $file]
    set code [catch {exec [info nameofexecutable] $file {*}$::argv 2>@1} output options]
    puts $output

    set matches [regexp -all -inline $summary $output]
    if {[llength $matches] == 0} {
        puts "all.tcl: $name: no tcltest summary, counted as failed"
        dict incr counts failed
        continue
    }
    lassign [lrange $matches end-4 end] line total passed skipped failed
    dict incr counts passed  $passed
    dict incr counts failed  $failed
    dict incr counts skipped $skipped

    if {$code} {
        lassign [dict get $options -errorcode] kind process status
        puts "all.tcl: $name: ended with $kind $status, counted as failed"
        dict incr counts failed
    }
}

# Totals
set line "tests: [dict get $counts passed] passed, [dict get $counts failed] failed"
if {[dict get $counts skipped] > 0} {
    append line ", [dict get $counts skipped] skipped"
}
puts $line
exit [expr {[dict get $counts failed] > 0}]
