# ----------------------------------------------------------------------------
# final.tcl  Slack, antennas and open nets of one corner
# ----------------------------------------------------------------------------
# Run by openroad in the run folder with FINAL_LIBERTY naming one Liberty file.

set results results/sky130hd/hb_bist/base

# Design and constraints
read_db      $results/6_final.odb
read_liberty $::env(FINAL_LIBERTY)
read_sdc     hb_bist.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# Slack
# The timer returns a huge value when it finds no path, which must not pass.
foreach {name delay} {setup_slack max hold_slack min} {
    set slack [sta::worst_slack -$delay]
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
        error "no $delay path was timed"
    }
    puts "final $name $slack"
}

# Antennas
puts "final antenna_nets [check_antennas]"

# Open nets
set routed   0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial]} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    } else {
        incr routed
    }
}
puts "final routed_nets $routed"
puts "final unrouted_nets $unrouted"
