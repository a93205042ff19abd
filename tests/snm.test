# ----------------------------------------------------------------------------
# snm.test  Butterfly hold SNM on known curves
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set script [file join $here .. tools snm.tcl]
set cases  [file join $here cases snm]
set vdd    1.8
source $script

# Curve builders

# Inverter in its own frame, forced input then read output, output high up to
# trip and low from trip + 1 mV.
proc step {trip} {
    set points {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend points [list [expr {$trip * $i / 100.0}] $::vdd]
    }
    set low [expr {$trip + 0.001}]
    for {set i 0} {$i <= 100} {incr i} {
        lappend points [list [expr {$low + ($::vdd - $low) * $i / 100.0}] 0.0]
    }
    return $points
}

# Gain-2 inverter with switching point VDD/2, knees at 0.45 V and 1.35 V.
proc ramp {} {
    set points {}
    for {set i 0} {$i <= 36} {incr i} {
        set x [expr {$i * 0.05}]
        lappend points [list $x [expr {min($::vdd, max(0.0, 2.7 - 2.0 * $x))}]]
    }
    return $points
}

proc millivolts {volts} {
    return [expr {$volts * 1000.0}]
}

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Command line run, stderr folded into the output
proc run {args} {
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        return [list $status $output]
    }
    return [list 0 $output]
}

# Ideal steps

# Lobes span x 0..0.9 by y 0.9..1.8 and the mirror, squares of side 0.9 V.
test snm-1.1 {ideal step inverters at VDD/2 give 900 mV} -body {
    set snm [millivolts [snm::margin [step 0.9] [snm::exchange [step 0.9]]]]
    within $snm 900.0 5.0
} -result 1

# Piecewise linear

# Diagonal from B's knee (0, 1.35) meets A's knee (0.45, 1.8), side VDD/2 * (1 - 1/2) = 0.45 V.
test snm-2.1 {symmetric gain-2 ramps give 450 mV} -body {
    set snm [millivolts [snm::margin [ramp] [snm::exchange [ramp]]]]
    within $snm 450.0 0.01
} -result 1

# Diagonal from B's corner (0, 0.901) meets A's ramp y = 2.7 - 2x where 0.901 + s = 2.7 - 2s, s = 0.5997 V.
test snm-2.2 {gain-2 ramp against a step gives 599.67 mV} -body {
    set snm [millivolts [snm::margin [ramp] [snm::exchange [step 0.9]]]]
    within $snm 599.67 0.01
} -result 1

# Unequal lobes

# Upper lobe x 0..0.7 by y 1.1..1.8 is a 0.7 V square, lower lobe x 0.7..1.8 by y 0..1.1 a 1.1 V one.
test snm-3.1 {trips at 0.7 V and 1.1 V report the 700 mV lobe} -body {
    set snm [millivolts [snm::margin [step 0.7] [snm::exchange [step 1.1]]]]
    list [within $snm 700.0 5.0] [within $snm 1100.0 200.0]
} -result {1 0}

# Exchanging A and B negates d, which swaps the lobes but not their sizes.
test snm-3.2 {curves given in the other order report the same lobe} -body {
    set snm [millivolts [snm::margin [snm::exchange [step 1.1]] [step 0.7]]]
    list [within $snm 700.0 5.0] [within $snm 1100.0 200.0]
} -result {1 0}

# Upper lobe is now the 1.1 V square and the lower lobe the 0.7 V one.
test snm-3.3 {trips at 1.1 V and 0.7 V report the 700 mV lobe} -body {
    set snm [millivolts [snm::margin [step 1.1] [snm::exchange [step 0.7]]]]
    list [within $snm 700.0 5.0] [within $snm 1100.0 200.0]
} -result {1 0}

# Orientation and sign

# Unexchanged, B lies on top of A, d = 0 everywhere and no lobe is seen.
test snm-4.1 {curve B with unexchanged columns misses the 900 mV margin} -body {
    set snm [millivolts [snm::margin [step 0.9] [step 0.9]]]
    expr {abs($snm - 900.0) > 450.0}
} -result 1

# Lines x + y = 1.8 and x + y = 1.2 never cross, d = 0.6/sqrt(2) throughout, min(d, -d)/sqrt(2) = -0.3 V.
test snm-4.2 {monostable curves report a negative margin} -body {
    set curveA {{0.0 1.8} {0.9 0.9} {1.8 0.0}}
    set curveB {{0.0 1.2} {0.6 0.6} {1.2 0.0}}
    within [millivolts [snm::margin $curveA $curveB]] -300.0 0.01
} -result 1

# Gain-0.5 inverters cross once at 0.9 V, with curve B outside at low u, so no lobe exists.
test snm-4.5 {low-gain curves that cross once report a negative margin} -body {
    set curveA {{0.0 1.35} {0.9 0.9} {1.8 0.45}}
    set curveB [snm::exchange $curveA]
    expr {[snm::margin $curveA $curveB] < 0}
} -result 1

# A duplicated line and a 0.1 mV step back at the flat end leave the knees, and 450 mV, unchanged.
test snm-4.3 {duplicates and tiny reversals in u are tolerated} -body {
    set curveA [linsert [ramp] 3 {0.1 1.8} {0.1001 1.8002}]
    within [millivolts [snm::margin $curveA [snm::exchange [ramp]]]] 450.0 0.01
} -result 1

test snm-4.4 {a curve that doubles back along u fails} -body {
    set zigzag {{0.0 1.8} {1.8 0.0} {0.0 1.7} {1.8 0.1}}
    snm::margin $zigzag [snm::exchange [ramp]]
} -returnCodes error -match glob -result "snm: curve A is not monotone*"

# Reading

test snm-5.1 {column 2 is read when a file holds two vectors} -body {
    set curve [snm::read_curve [file join $cases ramp_vtc_qb.dat]]
    list [llength $curve] [lindex $curve 10]
} -result {37 {0.5 1.7}}

test snm-5.2 {a missing file fails} -body {
    snm::read_curve [file join $cases absent.dat]
} -returnCodes error -match glob -result "snm: cannot read *absent.dat*"

test snm-5.3 {an empty file fails} -body {
    snm::read_curve [file join $cases empty.dat]
} -returnCodes error -match glob -result "snm: *empty.dat: no data"

test snm-5.4 {a garbled field fails} -body {
    snm::read_curve [file join $cases garbled.dat]
} -returnCodes error -match glob -result "snm: *garbled.dat:2: non-numeric field 'abc'"

test snm-5.5 {a single-column line fails} -body {
    snm::read_curve [file join $cases single_column.dat]
} -returnCodes error -match glob -result "snm: *single_column.dat:2: expected at least 2 columns*"

test snm-5.6 {a NaN fails} -body {
    snm::read_curve [file join $cases nan.dat]
} -returnCodes error -match glob -result "snm: *nan.dat:2: not a finite value 'nan'"

test snm-5.7 {a file of two points fails} -body {
    snm::read_curve [file join $cases short.dat]
} -returnCodes error -match glob -result "snm: *short.dat: 2 points, need at least 3"

test snm-5.8 {an infinite value in memory fails} -body {
    snm::margin {{0.0 1.8} {0.9 Inf} {1.8 0.0}} [snm::exchange [ramp]]
} -returnCodes error -match glob -result "snm: curve A point 2: not a finite value 'Inf'"

test snm-5.9 {curves apart in u fail} -body {
    snm::margin {{0.0 1.8} {0.2 1.0} {0.4 0.4}} {{1.0 0.8} {1.4 0.4} {1.8 0.0}}
} -returnCodes error -result "snm: curves A and B do not overlap in u = (x - y)/sqrt(2)"

# Command line

# Same gain-2 ramps as snm-2.1, the qb file written with a second vector.
test snm-6.1 {command line prints one line of 450 mV} -body {
    lassign [run [file join $cases ramp_vtc_q.dat] [file join $cases ramp_vtc_qb.dat]] status output
    list $status $output
} -result {0 {hold_snm_mv = 450.000}}

test snm-6.2 {command line on a missing file exits non-zero} -body {
    lassign [run [file join $cases absent.dat] [file join $cases ramp_vtc_qb.dat]] status output
    list $status [string match "snm: cannot read *" $output] [string match *hold_snm_mv* $output]
} -result {1 1 0}

test snm-6.3 {command line on a garbled file exits non-zero} -body {
    lassign [run [file join $cases ramp_vtc_q.dat] [file join $cases garbled.dat]] status output
    list $status [string match "snm: *non-numeric*" $output] [string match *hold_snm_mv* $output]
} -result {1 1 0}

# Two hold states of one cell: the least margin is the figure, in either order.
# The low pair is a gain-2 ramp on a 1.2 V supply, knees at 0.3 V and 0.9 V.
test snm-6.4 {two pairs print each state and the least, ramp first} -body {
    lassign [run [file join $cases ramp_vtc_q.dat] [file join $cases ramp_vtc_qb.dat] \
        [file join $cases low_ramp_vtc_q.dat] [file join $cases low_ramp_vtc_qb.dat]] status output
    list $status $output
} -result {0 {state1_snm_mv = 450.000
state2_snm_mv = 300.000
hold_snm_mv = 300.000}}

test snm-6.5 {two pairs print each state and the least, low ramp first} -body {
    lassign [run [file join $cases low_ramp_vtc_q.dat] [file join $cases low_ramp_vtc_qb.dat] \
        [file join $cases ramp_vtc_q.dat] [file join $cases ramp_vtc_qb.dat]] status output
    list $status $output
} -result {0 {state1_snm_mv = 300.000
state2_snm_mv = 450.000
hold_snm_mv = 300.000}}

test snm-6.6 {an odd count of files exits 2 and prints no figure} -body {
    lassign [run [file join $cases ramp_vtc_q.dat] [file join $cases ramp_vtc_qb.dat] \
        [file join $cases low_ramp_vtc_q.dat]] status output
    list $status [string match "snm: usage:*" $output] [string match *hold_snm_mv* $output]
} -result {2 1 0}

test snm-6.7 {a bad file in the second pair fails the whole figure} -body {
    lassign [run [file join $cases ramp_vtc_q.dat] [file join $cases ramp_vtc_qb.dat] \
        [file join $cases low_ramp_vtc_q.dat] [file join $cases garbled.dat]] status output
    list $status [string match "snm: *non-numeric*" $output] [string match *hold_snm_mv* $output]
} -result {1 1 0}

# gmin steps of the butterfly bench
# A folder laid out as the bench writes it: vtc_q_STATE_gN.dat and vtc_qb_...,
# copied from the ramp cases. State "steady" is the 450 mV ramp at both levels;
# state "moving" is the 300 mV ramp at 16 and the 450 mV ramp at 17 and 18;
# state "low" is the 300 mV ramp at both levels.
proc stepped_folder {} {
    set folder [file join [tcltest::temporaryDirectory] stepped]
    file delete -force $folder
    file mkdir $folder
    foreach {state level pair} {
        steady 16 ramp  steady 17 ramp
        moving 16 low_ramp  moving 17 ramp  moving 18 ramp
        low 16 low_ramp  low 17 low_ramp
    } {
        foreach side {q qb} {
            file copy [file join $::cases ${pair}_vtc_${side}.dat] \
                [file join $folder vtc_${side}_${state}_g${level}.dat]
        }
    }
    return $folder
}

test snm-7.1 {a state that does not move takes its figure at the second level} -body {
    lassign [run --group hold_snm=steady --levels 16,17 [stepped_folder]] status output
    list $status $output
} -result {0 {steady_g16_snm_mv = 450.000
steady_g17_snm_mv = 450.000
steady_snm_mv = 450.000
steady_gmin_step_mv = 0.000
hold_snm_mv = 450.000}}

test snm-7.2 {a state still moving at the last level fails and prints no figure} -body {
    lassign [run --group hold_snm=moving --levels 16,17 [stepped_folder]] status output
    list $status [string match "snm: state moving: the figure still moved 150.0 mV*" $output] \
        [string match *hold_snm_mv* $output]
} -result {1 1 0}

test snm-7.3 {a lower level that stops the move gives the figure, and levels below it are not read} -body {
    lassign [run --group hold_snm=moving --levels 16,17,18,19 [stepped_folder]] status output
    list $status [lindex [split $output \n] end]
} -result {0 {hold_snm_mv = 450.000}}

test snm-7.4 {each group takes the least of its states} -body {
    lassign [run --group least=steady,low --group high=steady,moving --levels 16,17,18 \
        [stepped_folder]] status output
    list $status [lsearch -all -inline [split $output \n] {least_mv *}] \
        [lsearch -all -inline [split $output \n] {high_mv *}]
} -result {0 {{least_mv = 300.000}} {{high_mv = 450.000}}}

test snm-7.5 {a missing level fails} -body {
    lassign [run --group hold_snm=steady --levels 15,16 [stepped_folder]] status output
    list $status [string match "snm: cannot read*" $output] [string match *hold_snm_mv* $output]
} -result {1 1 0}

test snm-7.6 {a group without a name, or no folder, exits 2} -body {
    lassign [run --group steady --levels 16,17 [stepped_folder]] first
    lassign [run --group hold_snm=steady --levels 16,17] second
    list $first $second
} -result {2 2}

file delete -force [file join [tcltest::temporaryDirectory] stepped]

cleanupTests
