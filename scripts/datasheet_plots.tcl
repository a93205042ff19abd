# ----------------------------------------------------------------------------
# datasheet_plots.tcl  Datasheet plots from one sign-off run
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/datasheet_plots.tcl RUN_DIR [OUT_DIR]
# RUN_DIR is the build/signoff/hutbit folder of a whole `signoff run`. The plots
# are drawn by gnuplot (pngcairo) into OUT_DIR, doc/plots by default. A missing
# figure or data file stops the script, so a plot never shows a partial run.

package require Tcl 8.6

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/datasheet_plots.tcl RUN_DIR \[OUT_DIR\]"
    exit 2
}
set run [file normalize [lindex $argv 0]]
set out [file normalize [expr {[llength $argv] == 2 ? [lindex $argv 1] : "doc/plots"}]]
file mkdir $out
set work [file join [file dirname $out] .plots_work]
file mkdir $work

set corners {tt ss ff sf fs}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

proc read_lines {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    return $lines
}

# values.csv rows as row,where,value,unit,netlist; "where" may be quoted
proc read_values {path} {
    set values [dict create]
    foreach line [lrange [read_lines $path] 1 end] {
        if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]+),([^,]*),([^,]*)$} $line -> row where value]} {
            fail "$path: unparsed line '$line'"
        }
        if {![string is double -strict $value]} {
            fail "$path: value '$value' of $row is not a number"
        }
        dict lappend values $row [list [string trim $where \"] $value]
    }
    return $values
}

proc value_at {values row where} {
    if {![dict exists $values $row]} {
        fail "row $row is missing from the run"
    }
    foreach pair [dict get $values $row] {
        lassign $pair at value
        if {$at eq $where} {
            return $value
        }
    }
    fail "row $row has no value at '$where'"
}

# two numeric columns of an ngspice wrdata file
proc read_curve {path} {
    set points {}
    foreach line [read_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2 || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            fail "$path: unparsed line '$line'"
        }
        lappend points [lrange $fields 0 1]
    }
    if {[llength $points] < 10} {
        fail "$path: only [llength $points] points"
    }
    return $points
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

set values [read_values [file join $run spec values.csv]]
set style {
set terminal pngcairo size 560,380 font "Sans,10"
set grid
set key top left
}

# ----------------------------------------------------------------------------
# Read access and write time over the corners
# ----------------------------------------------------------------------------
set rows {}
set index 0
foreach corner $corners {
    set write "-"
    if {$corner eq "ss"} {
        set write [value_at $values write_2ns ss]
    } elseif {$corner eq "fs"} {
        set write [value_at $values write_2ns_fs fs]
    }
    lappend rows [list $index $corner [value_at $values read_access $corner] $write]
    incr index
}
write_table [file join $work timing.dat] $rows
gnuplot "$style
set output '[file join $out timing_corners.png]'
set datafile missing '-'
set title 'Read access and write time, extracted array'
set ylabel 'time (ns)'
set yrange \[0:8.5\]
set xrange \[-0.5:4.5\]
set boxwidth 0.35
set style fill solid 0.6
set arrow from -0.5,8 to 4.5,8 nohead dashtype 2 lc rgb 'red'
set arrow from -0.5,2 to 4.5,2 nohead dashtype 3 lc rgb 'blue'
set label 'read limit 8 ns' at 3.0,7.6
set label 'write pulse 2 ns' at 3.0,2.4
plot '[file join $work timing.dat]' using (\$1-0.18):3:xtic(2) with boxes title 'read access', \
     '' using (\$1+0.18):4 with boxes title 'write (ss, fs)'
"

# ----------------------------------------------------------------------------
# Hold leakage against temperature at ff
# ----------------------------------------------------------------------------
set rows [list [list 85 [value_at $values hold_leakage ff]]]
if {![dict exists $values hold_leakage_temperature]} {
    fail "row hold_leakage_temperature is missing from the run"
}
foreach pair [dict get $values hold_leakage_temperature] {
    lassign $pair where value
    if {![regexp {temp=(-?[0-9.]+)} $where -> temperature]} {
        fail "hold_leakage_temperature: no temperature in '$where'"
    }
    lappend rows [list $temperature $value]
}
write_table [file join $work leakage.dat] [lsort -real -index 0 $rows]
gnuplot "$style
set output '[file join $out hold_leakage_temperature.png]'
set title 'Array hold leakage at ff, 1.98 V, extracted array'
set xlabel 'temperature (C)'
set ylabel 'hold current (nA)'
set logscale y
plot '[file join $work leakage.dat]' using 1:2 with linespoints pt 7 title 'worst of three patterns'
"

# ----------------------------------------------------------------------------
# VGND settling after HOLD rises
# ----------------------------------------------------------------------------
set settle [glob -nocomplain [file join $run spec model tt vgnd_settle.dat]]
if {[llength $settle] != 1} {
    fail "no VGND settling curve in [file join $run spec model tt]"
}
set rows {}
foreach point [read_curve [lindex $settle 0]] {
    lassign $point time volts
    lappend rows [list [expr {$time * 1e3}] [expr {$volts * 1e3}]]
}
write_table [file join $work settle.dat] $rows
gnuplot "$style
set output '[file join $out vgnd_settling.png]'
set title 'VGND of one word after HOLD rises, tt, 1.8 V, 27 C'
set xlabel 'time after HOLD (ms)'
set ylabel 'VGND (mV)'
set key bottom right
set xrange \[0:10\]
set yrange \[0:*\]
plot '[file join $work settle.dat]' using 1:2 with lines lw 2 title 'VGND'
"

# ----------------------------------------------------------------------------
# Hold butterfly with its mismatch spread
# ----------------------------------------------------------------------------
set butterfly_corner sf_temp_-40_vdd_1.62
set samples [lsort -dictionary [glob -nocomplain -directory [file join $run spec snm] \
        ${butterfly_corner}_sample_*]]
if {[llength $samples] != 30} {
    fail "expected 30 snm samples at $butterfly_corner, found [llength $samples]"
}
set plots {}
foreach sample $samples {
    set name [file tail $sample]
    set rows {}
    foreach point [read_curve [file join $sample vtc_q_settled_g17.dat]] {
        lappend rows $point
    }
    write_table [file join $work $name.q.dat] $rows
    set rows {}
    foreach point [read_curve [file join $sample vtc_qb_settled_g17.dat]] {
        lappend rows [list [lindex $point 1] [lindex $point 0]]
    }
    write_table [file join $work $name.qb.dat] $rows
    lappend plots "'[file join $work $name.q.dat]' using 1:2 with lines lc rgb '#3060c0' notitle"
    lappend plots "'[file join $work $name.qb.dat]' using 1:2 with lines lc rgb '#c04030' notitle"
}
gnuplot "$style
set output '[file join $out hold_butterfly.png]'
set size square
set title 'Hold butterfly, sf, 1.62 V, -40 C, 30 mismatch samples'
set xlabel 'Q (V)'
set ylabel 'QB (V)'
plot [join $plots ", \\\n     "]
"

file delete -force $work
puts "datasheet_plots: wrote [llength [glob -directory $out *.png]] plots in $out"
