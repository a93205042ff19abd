# ----------------------------------------------------------------------------
# bist_reset.tcl  Icarus reset test of the self-test
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build bist_reset]
}
file mkdir $work

proc fail {message} {
    puts stderr "bist_reset: $message"
    exit 1
}

# Compile and run
set image [file join $work bist_reset.vvp]
set sources [list [file join $root rtl hb_bist.sv] [file join $root benches bist_reset.sv]]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    fail "compile failed: $message"
}
if {[catch {exec vvp -n $image 2>@1} log]} {
    fail "simulation failed: $log"
}
set channel [open [file join $work bist_reset.log] w]
puts $channel $log
close $channel

# Results
foreach name {samples unknowns reset_ones writes} {
    if {![regexp -line "^result $name (\[0-9\]+)\$" $log -> result($name)]} {
        fail "no '$name' result in the simulation log"
    }
}
if {$result(samples) == 0} {
    fail "no output was checked"
}
if {$result(writes) == 0} {
    fail "the self-test never wrote after release"
}
puts "unknowns = $result(unknowns)"
if {$result(reset_ones) != 0} {
    fail "$result(reset_ones) output bits were 1 while TEST was low"
}
