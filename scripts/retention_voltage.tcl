# ----------------------------------------------------------------------------
# retention_voltage.tcl  Data-retention voltage and retention floor of the cell
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/retention_voltage.tcl ?-report? ?-plot OUT_DIR?
#
# Runs the retention_drv bench (DC butterfly, 30 mismatch samples, the worse
# hold state) at VDD in hold from 1.14 V down in 50 mV steps, at every corner
# and both temperature ends, and prints for each:
#   drv     the lowest VDD at which mean - 4.5 sigma of the SNM is above 0, one
#           part in a thousand with a failing bit among 256;
#   floor   the lowest VDD at which mean - 3 sigma is 100 mV or more.
# A step where a sample gives no figure (its word lost a latch, or its curves
# could not be read) counts as failing both. Each corner and temperature stops
# at the first step that fails the data-retention test, or at 0.64 V, below
# which no step is run; a figure whose chain ended on a passing step is given as
# "or lower". -report prints the table of the last run again, and
# -plot draws the SNM against VDD at the corner with the lowest cold SNM at
# 1.14 V (gnuplot, pngcairo). Runs go to build/retention_voltage.

set root    [file dirname [file dirname [file normalize [info script]]]]
set work    [file join $root build retention_voltage]
set corners {tt ss ff sf fs}
set temps   {-40 85}
set samples 30
set top     1.14
set lowest  0.64
set step    0.05
set slots   8
set report_only 0
set plot_dir ""

proc fail {message} {
    puts stderr "retention_voltage: $message"
    exit 1
}

for {set index 0} {$index < [llength $argv]} {incr index} {
    switch -- [lindex $argv $index] {
        -report { set report_only 1 }
        -plot   { set plot_dir [file normalize [lindex $argv [incr index]]] }
        default { fail "unknown option [lindex $argv $index]" }
    }
}

# supply of step k, in volts with two decimals
proc supply {k} {
    global top step
    return [format %.2f [expr {$top - $k * $step}]]
}

# ----------------------------------------------------------------------------
# Statistics of one step
# ----------------------------------------------------------------------------
# Every sample folder of the step must hold a post log with hold_snm_mv and a
# run log with start_bits = 16; a sample without is counted as missing.
proc step_figures {folder} {
    global samples
    set values  {}
    set missing 0
    set runs [glob -nocomplain -type d -directory [file join $folder spec retention_drv] *_sample_*]
    if {[llength $runs] != $samples} {
        fail "$folder holds [llength $runs] sample runs, expected $samples"
    }
    foreach run $runs {
        set figure ""
        set bits ""
        if {![catch {open [file join $run post.log]} channel]} {
            regexp -line {^hold_snm_mv = (\S+)$} [read $channel] -> figure
            close $channel
        }
        if {![catch {open [file join $run run.log]} channel]} {
            regexp -line {^start_bits = (\S+)$} [read $channel] -> bits
            close $channel
        }
        if {$figure eq "" || $bits eq "" || $bits < 16} {
            incr missing
        } else {
            lappend values $figure
        }
    }
    set count [llength $values]
    if {$count < 2} {
        return [list $count $missing {} {}]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    return [list $count $missing $mean $sigma]
}

# a step passes a test only with every sample's figure
proc passes {figures k limit} {
    lassign $figures count missing mean sigma
    if {$missing > 0 || $mean eq ""} {
        return 0
    }
    return [expr {$mean - $k * $sigma >= $limit}]
}

# ----------------------------------------------------------------------------
# Chains: one for each corner and temperature, a step at a time
# ----------------------------------------------------------------------------
set chains {}
foreach corner $corners {
    foreach temp $temps {
        lappend chains $corner/$temp
    }
}

proc step_folder {chain k} {
    global work
    lassign [split $chain /] corner temp
    return [file join $work ${corner}_${temp}_[supply $k]]
}

proc start_step {chain k} {
    global root samples running
    lassign [split $chain /] corner temp
    set folder [step_folder $chain $k]
    file delete -force $folder
    set command [list signoff sim [file join $root signoff hutbit.toml] retention_drv \
        --corner $corner --at temp=$temp --at vret=[supply $k] --samples $samples \
        -j 1 --out $folder]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list step_output $channel $chain $k]
    incr running
}

proc step_output {channel chain k} {
    global running log
    append log($chain,$k) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    incr running -1
    set folder [step_folder $chain $k]
    set handle [open [file join $folder sim.log] w]
    puts -nonewline $handle $log($chain,$k)
    close $handle
    step_done $chain $k
}

proc step_done {chain k} {
    global figures lowest queue
    set figures($chain,$k) [step_figures [step_folder $chain $k]]
    lassign $figures($chain,$k) count missing mean sigma
    puts [format "retention_voltage: %-7s %s V: %d samples, %d without a figure%s" \
        $chain [supply $k] $count $missing \
        [expr {$mean eq "" ? "" : [format ", mean %.1f mV, sigma %.1f mV" $mean $sigma]}]]
    if {[passes $figures($chain,$k) 4.5 0.0] && [supply [expr {$k + 1}]] >= $lowest} {
        lappend queue [list $chain [expr {$k + 1}]]
    }
    next_steps
}

proc next_steps {} {
    global queue running slots finished
    while {$running < $slots && [llength $queue] > 0} {
        set queue [lassign $queue job]
        start_step {*}$job
    }
    if {$running == 0 && [llength $queue] == 0} {
        set finished 1
    }
}

if {!$report_only} {
    file delete -force $work
    file mkdir $work
    set running 0
    set queue {}
    foreach chain $chains {
        lappend queue [list $chain 0]
    }
    next_steps
    vwait finished
} else {
    foreach chain $chains {
        # a step counts once its run has finished and left sim.log
        for {set k 0} {[supply $k] >= $lowest} {incr k} {
            if {![file exists [file join [step_folder $chain $k] sim.log]]} {
                break
            }
            set figures($chain,$k) [step_figures [step_folder $chain $k]]
        }
    }
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
# The figure is the lowest step reached with every step above it passing; a
# chain that passed its last step at 0.64 V gives "0.64 or lower".
set table [open [file join $work table.txt] w]
set stats [open [file join $work steps.dat] w]
puts $stats "# corner temp vdd samples missing mean_mv sigma_mv mean_3sigma_mv mean_4p5sigma_mv"
set header [format "%-6s %6s %18s %18s %8s" corner temp "drv (V)" "floor (V)" samples]
puts $header
puts $table $header
foreach chain $chains {
    lassign [split $chain /] corner temp
    set drv ""
    set floor ""
    set floor_open 1
    set last_k -1
    for {set k 0} {[info exists figures($chain,$k)]} {incr k} {
        set last_k $k
        lassign $figures($chain,$k) count missing mean sigma
        if {$mean ne ""} {
            puts $stats [format "%s %s %s %d %d %.2f %.2f %.2f %.2f" $corner $temp [supply $k] \
                $count $missing $mean $sigma [expr {$mean - 3.0 * $sigma}] [expr {$mean - 4.5 * $sigma}]]
        }
        if {[passes $figures($chain,$k) 4.5 0.0]} {
            set drv [supply $k]
        }
        if {$floor_open && [passes $figures($chain,$k) 3.0 100.0]} {
            set floor [supply $k]
        } else {
            set floor_open 0
        }
    }
    if {$last_k < 0} {
        fail "no step of $chain was run"
    }
    # A chain whose last step still passed stopped at 0.64 V, or was cut short
    # before its data-retention test failed (-report after a stopped run); either
    # way its figures are "or lower".
    set open_end [passes $figures($chain,$last_k) 4.5 0.0]
    if {$drv eq ""} {
        set drv "above [supply 0]"
    } elseif {$open_end} {
        set drv "$drv or lower"
    }
    if {$floor eq ""} {
        set floor "above [supply 0]"
    } elseif {$floor_open} {
        set floor "$floor or lower"
    }
    set line [format "%-6s %6s %18s %18s %8d" $corner $temp $drv $floor $samples]
    puts $line
    puts $table $line
}
close $table
close $stats

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
if {$plot_dir ne ""} {
    # the worst corner: the lowest cold mean at the first step, 1.14 V
    set worst ""
    set lowest_mean 1e9
    foreach corner $corners {
        if {![info exists figures($corner/-40,0)]} {
            continue
        }
        set mean [lindex $figures($corner/-40,0) 2]
        if {$mean ne "" && $mean < $lowest_mean} {
            set lowest_mean $mean
            set worst $corner
        }
    }
    if {$worst eq ""} {
        fail "no cold figure at [supply 0] V to choose the plot's corner"
    }
    file mkdir $plot_dir
    set data [file join $work plot_$worst.dat]
    set channel [open $data w]
    foreach temp $temps {
        puts $channel "# $worst $temp"
        for {set k 0} {[info exists figures($worst/$temp,$k)]} {incr k} {
            lassign $figures($worst/$temp,$k) count missing mean sigma
            if {$mean ne ""} {
                puts $channel [format "%s %.2f %.2f %.2f" [supply $k] $mean \
                    [expr {$mean - 3.0 * $sigma}] [expr {$mean - 4.5 * $sigma}]]
            }
        }
        puts $channel "\n"
    }
    close $channel
    set channel [open "|gnuplot 2>@1" w]
    puts $channel "set terminal pngcairo size 720,480 font 'Sans,10'
set output '[file join $plot_dir retention_voltage.png]'
set title 'Retention SNM against VDD in hold, $worst, lagging VGND from 1.98 V, 30 samples'
set xlabel 'VDD in hold (V)'
set ylabel 'SNM (mV)'
set key top left
set grid
set xrange \[[expr {$lowest - 0.02}]:[expr {$top + 0.02}]\]
plot '$data' index 0 using 1:2 with linespoints lw 2 title 'mean, -40 C', \\
     '$data' index 0 using 1:4 with linespoints lw 2 dt 2 title 'mean - 4.5 sigma, -40 C', \\
     '$data' index 1 using 1:2 with linespoints lw 2 title 'mean, 85 C', \\
     '$data' index 1 using 1:4 with linespoints lw 2 dt 2 title 'mean - 4.5 sigma, 85 C', \\
     100 with lines lc rgb 'gray' dt 3 title '100 mV', 0 with lines lc rgb 'black' title ''"
    if {[catch {close $channel} message]} {
        fail "gnuplot: $message"
    }
    puts "retention_voltage: plot of $worst in [file join $plot_dir retention_voltage.png]"
}
