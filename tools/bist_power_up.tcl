# ----------------------------------------------------------------------------
# bist_power_up.tcl  Icarus power-up test of the self-test and its enable
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build bist_power_up]
}
file mkdir $work

proc fail {message} {
    puts stderr "bist_power_up: $message"
    exit 1
}

# Compile and run
set image [file join $work bist_power_up.vvp]
set sources [list [file join $root rtl hb_bist.sv] [file join $root model hb_testctl.sv] \
    [file join $root benches bist_power_up.sv]]
if {[catch {exec iverilog -g2012 -s bist_power_up -o $image {*}$sources 2>@1} message]} {
    fail "compile failed: $message"
}
if {[catch {exec vvp -n $image 2>@1} log]} {
    fail "simulation failed: $log"
}
set channel [open [file join $work bist_power_up.log] w]
puts $channel $log
close $channel

# Results
foreach name {cases early never failures} {
    if {![regexp -line "^result $name (\[0-9\]+)\$" $log -> result($name)]} {
        fail "no '$name' result in the simulation log"
    }
}
if {$result(cases) == 0} {
    fail "no case ran"
}
foreach line [split $log \n] {
    if {[string match "case *" $line]} {
        puts $line
    }
}
puts "power_up_failures = $result(failures)"
