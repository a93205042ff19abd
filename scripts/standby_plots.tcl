# ----------------------------------------------------------------------------
# standby_plots.tcl  Standby current plots from standby bench sweeps
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/standby_plots.tcl TEMP_RUNS SUPPLY_RUN [OUT_DIR]
# TEMP_RUNS are the --out folders, joined by commas, of
#   signoff sim signoff/hutbit_standby.toml standby --corner ff --at temp=0,27,55,85
#   signoff sim signoff/hutbit_standby.toml standby --corner ff --at temp=-40 --at entry=1
# (the DC hold point of the whole macro does not converge at ff and -40 C, so that
# point enters the hold as the leak bench does)
# and SUPPLY_RUN that of
#   signoff sim signoff/hutbit_standby.toml standby --corner ff --at vdd=1.26,1.4,1.62,1.8,1.98
# Each point is read from its run's log (array_na and macro_na). A run that gave no
# figure stops the script, so a plot never shows a partial sweep. The plots are
# drawn by gnuplot (pngcairo) into OUT_DIR, doc/plots by default.

package require Tcl 8.6

proc fail {message} {
    puts stderr "standby_plots: $message"
    exit 1
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh scripts/standby_plots.tcl TEMP_RUN SUPPLY_RUN \[OUT_DIR\]"
    exit 2
}
lassign $argv temp_run supply_run out
if {$out eq ""} { set out doc/plots }
set out [file normalize $out]
file mkdir $out
set work [file join [file dirname $out] .plots_work]
file mkdir $work

# One point a run folder: the swept value from the folder's name, both currents
# from its log.
proc sweep {runs key} {
    set points {}
    set folders {}
    foreach run [split $runs ,] {
        lappend folders {*}[glob -nocomplain -directory [file join $run spec standby] -type d *]
    }
    foreach folder $folders {
        set name [file tail $folder]
        if {[string match *retention* $name]} { continue }
        if {![regexp "_${key}_(\[-0-9.\]+)" $name -> value]} { continue }
        set log [file join $folder run.log]
        if {[catch {open $log r} channel]} {
            fail "cannot read $log"
        }
        set text [read $channel]
        close $channel
        set figures {}
        foreach figure {array_na macro_na} {
            if {![regexp -line "^$figure = (\\S+)\$" $text -> number]
                    || ![string is double -strict $number]} {
                fail "$log gives no $figure"
            }
            lappend figures $number
        }
        lappend points [list $value {*}$figures]
    }
    if {[llength $points] < 2} {
        fail "$runs hold fewer than two points swept in $key"
    }
    return [lsort -real -index 0 $points]
}

proc write_table {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc gnuplot {script} {
    set channel [open "|gnuplot 2>@1" w]
    puts $channel $script
    if {[catch {close $channel} message]} {
        fail "gnuplot: $message"
    }
}

set style {
set terminal pngcairo size 560,380 font "Sans,10"
set grid
set key top left
set logscale y
set format y '%g'
}

write_table [file join $work standby_temp.dat] [sweep $temp_run temp]
gnuplot "$style
set output '[file join $out standby_temperature.png]'
set title 'Hold current against temperature, ff 1.98 V, extracted array'
set xlabel 'temperature (C)'
set ylabel 'current (nA)'
plot '[file join $work standby_temp.dat]' using 1:3 with linespoints title 'whole macro', \
     '' using 1:2 with linespoints title 'array'
"

write_table [file join $work standby_supply.dat] [sweep $supply_run vdd]
gnuplot "$style
set output '[file join $out standby_supply.png]'
set title 'Hold current against supply, ff 85 C, extracted array'
set xlabel 'VDD (V)'
set ylabel 'current (nA)'
plot '[file join $work standby_supply.dat]' using 1:3 with linespoints title 'whole macro', \
     '' using 1:2 with linespoints title 'array'
"
puts "standby_plots: wrote standby_temperature.png and standby_supply.png in $out"
