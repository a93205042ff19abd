# ----------------------------------------------------------------------------
# model.tcl  Model parameters from block runs, checked against transistors
# ----------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]

namespace eval model {
    variable root $::root

    # at most two ngspice runs at once, one thread each
    variable slots 2

    # kit cells that the top-level netlists instantiate
    variable kit_library sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

    # runs that make the parameters, apart from the whole-circuit read
    variable blocks {row column tail energy}

    # Reads of the transistor deck and the model bench: CLK rises 2 and 4, a 1
    # after a 0 and a 0 after a 1, and the level that Q15 must be left at.
    variable reads {{2 1} {4 0}}
}

proc model::fail {message} {
    if {![regexp {^[a-z_]+: } $message]} {
        set message "model: $message"
    }
    puts stderr $message
    exit 1
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model: $name is not set; run this through signoff as the command bench model"
    }
    return $::env($name)
}

proc model::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Netlists

# Names of the subcircuits that a SPICE file defines.
proc model::subcircuits {text} {
    set names {}
    foreach {-> name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# Lines with their + continuations joined.
proc model::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Extracted wire capacitance of hb_array, summed over every capacitor on each
# net (coupling capacitors count whole on both of their nets), and the names of
# every net inside it.
proc model::read_array {netlist} {
    set loads  [dict create]
    set nets   [dict create]
    set inside 0
    foreach line [logical_lines [measure::read_text $netlist]] {
        set fields [regexp -all -inline {\S+} $line]
        set first  [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [string tolower [lindex $fields 1]] eq "hb_array"} {
            set inside 1
            continue
        }
        if {!$inside || [llength $fields] == 0 || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        set terminals {}
        foreach field [lrange $fields 1 end] {
            if {[string match *=* $field]} {
                break
            }
            lappend terminals [string tolower $field]
        }
        set kind [string index $first 0]
        set terminals [expr {$kind eq "c" ? [lrange $terminals 0 1] : [lrange $terminals 0 end-1]}]
        foreach net $terminals {
            dict set nets $net 1
        }
        if {$kind ne "c" || [llength $fields] < 4} {
            continue
        }
        set value [measure::spice_number [lindex $fields 3] "$netlist: [lindex $fields 0]"]
        foreach net [string tolower [lrange $fields 1 2]] {
            set sum [expr {[dict exists $loads $net] ? [dict get $loads $net] : 0.0}]
            dict set loads $net [expr {$sum + $value}]
        }
    }
    if {!$inside} {
        error "model: $netlist holds no hb_array"
    }
    return [dict create loads $loads nets [dict keys $nets]]
}

# Probes of xarray's inner nodes on the extracted array, where xc0_0.q is the
# flat net xc0_0_q. The schematic array keeps its hierarchy.
proc model::map_probes {text nets} {
    set mapped ""
    set start 0
    foreach {range instance node} [regexp -all -inline -indices -nocase \
            {xarray\.([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)} $text] {
        lassign $range first last
        set flat [string tolower "[string range $text {*}$instance]_[string range $text {*}$node]"]
        append mapped [string range $text $start [expr {$first - 1}]]
        if {$flat in $nets} {
            append mapped "xarray.$flat"
        } else {
            append mapped [string range $text $first $last]
        }
        set start [expr {$last + 1}]
    }
    append mapped [string range $text $start end]
    return $mapped
}

# Wire loads of the array's ports and VGND nets as parameters c_NET, in farads,
# 0 where the array carries none (the schematic array).
proc model::loads_text {array} {
    set loads [dict get $array loads]
    set text "* extracted wire loads of hb_array, in farads\n"
    foreach net [lsort -dictionary [dict get $array nets]] {
        if {[regexp {^(wwl|rwl|bl|blb|rbl|vgnd)[0-9]+$|^act$} $net]} {
            set value [expr {[dict exists $loads $net] ? [dict get $loads $net] : 0.0}]
            append text [format ".param %-9s = %.6g\n" c_$net $value]
        }
    }
    return $text
}

# The far row and far column of hb_array with every tail, as hb_array_cut on
# the same ports. Cells of word 15 and of bit 15 are kept, whole: by instance
# name on the schematic array, by their inner nets on the extracted one. Tail
# devices touch only VGND, ACT and the rails. A capacitor from a kept net to a
# dropped one goes to VSS, since the cells dropped are static in every run.
proc model::array_cut {netlist} {
    set inside 0
    set header ""
    set kept   {}
    set others {}
    foreach line [logical_lines [measure::read_text $netlist]] {
        set fields [regexp -all -inline {\S+} $line]
        set first  [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [string tolower [lindex $fields 1]] eq "hb_array"} {
            set inside 1
            set header [concat .subckt hb_array_cut [lrange $fields 2 end]]
            continue
        }
        if {!$inside || [llength $fields] == 0 || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        set kind [string index $first 0]
        if {$kind eq "c"} {
            lappend others $fields
            continue
        }
        if {$kind ne "x"} {
            error "model: $netlist: hb_array holds '$first', neither a device, an instance nor a capacitor"
        }
        set nets {}
        foreach field [lrange $fields 1 end] {
            if {[string match *=* $field]} {
                break
            }
            lappend nets [string tolower $field]
        }
        set nets [lrange $nets 0 end-1]

        set keep 0
        set cell 0
        if {[regexp {^xc([0-9]+)_([0-9]+)$} $first -> word bit]} {
            set keep [expr {$word == 15 || $bit == 15}]
            set cell 1
        }
        foreach net $nets {
            if {[regexp {^xc([0-9]+)_([0-9]+)_} $net -> word bit]} {
                set cell 1
                if {$word == 15 || $bit == 15} {
                    set keep 1
                }
            }
        }
        if {!$cell} {
            set keep 1
        }
        if {$keep} {
            lappend kept $fields
        }
    }
    if {!$inside} {
        error "model: $netlist holds no hb_array"
    }

    set live [dict create]
    foreach port [lrange $header 2 end] {
        dict set live [string tolower $port] 1
    }
    set text "$header\n"
    foreach fields $kept {
        foreach field [lrange $fields 1 end] {
            if {[string match *=* $field]} {
                break
            }
            dict set live [string tolower $field] 1
        }
        append text "[join $fields]\n"
    }
    foreach fields $others {
        lassign $fields name first second
        set first_live  [dict exists $live [string tolower $first]]
        set second_live [dict exists $live [string tolower $second]]
        if {!$first_live && !$second_live} {
            continue
        }
        if {!$first_live} {
            set first VSS
        }
        if {!$second_live} {
            set second VSS
        }
        append text "[join [lreplace $fields 1 2 $first $second]]\n"
    }
    append text ".ends hb_array_cut\n"
    return $text
}

# Kit cells

# Copies of the kit's subcircuits that a deck instantiates and nothing defines.
proc model::kit_cells {needed} {
    variable kit_library
    if {[llength $needed] == 0} {
        return ""
    }
    set path [file join [environment PDK_ROOT] $kit_library]
    set text [measure::read_text $path]
    set found [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> subcircuit]} {
            set name [string tolower $subcircuit]
            if {$name in $needed} {
                dict set found $name ""
            }
        }
        if {$name ne "" && [dict exists $found $name]} {
            dict append found $name "$line\n"
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set name ""
        }
    }
    set copies ""
    foreach name $needed {
        if {![dict exists $found $name]} {
            error "model: subcircuit $name is neither in the netlist nor in the kit's library"
        }
        append copies "* $name, from the kit\n[dict get $found $name]"
    }
    return $copies
}

# Decks

# Text of a template with its includes inlined. A file that defines one of the
# netlist's cells is dropped, since $SIGNOFF_NETLIST brings that cell.
proc model::flatten {path cells} {
    set text [measure::read_text $path]
    if {[llength [common [subcircuits $text] $cells]] > 0} {
        return "* [file tail $path]: cells from the netlist\n"
    }
    set flat ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            set included [file normalize [file join [file dirname $path] $included]]
            append flat [flatten $included $cells]
            continue
        }
        append flat "$line\n"
    }
    return $flat
}

proc model::common {first second} {
    set common {}
    foreach name $first {
        if {$name in $second} {
            lappend common $name
        }
    }
    return $common
}

# Subcircuits instantiated in a deck body and defined nowhere in it or the netlist.
proc model::undefined {body defined} {
    set needed {}
    set defined [concat $defined [subcircuits $body]]
    foreach line [logical_lines $body] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [string index [lindex $fields 0] 0]] ne "x"} {
            continue
        }
        set name [string tolower [lindex $fields end]]
        if {[string match *=* $name]} {
            continue
        }
        if {$name ni $defined && $name ni $needed} {
            lappend needed $name
        }
    }
    return $needed
}

# Writes NAME.sp in the run folder: the template's title, the corner's header,
# the netlist, the wire loads, PARAMETERS, any kit cells, then the template's body.
proc model::make_deck {name cells array wires {parameters {}}} {
    variable root
    set directory [environment SIGNOFF_DIR]
    set template  [file join $root benches model_$name.sp]
    set body      [map_probes [flatten $template $cells] [dict get $array nets]]
    set title     [lindex [split $body \n] 0]
    set body      [join [lrange [split $body \n] 1 end] \n]

    set text "$title\n"
    append text ".include [environment SIGNOFF_HEADER]\n"
    append text ".include [environment SIGNOFF_NETLIST]\n"
    append text ".include $wires\n"
    dict for {parameter value} $parameters {
        append text [format ".param %s = %.6g\n" $parameter $value]
    }
    append text [kit_cells [undefined $body [concat $cells hb_array_cut]]]
    append text $body
    set deck [file join $directory model_$name.sp]
    write_text $deck $text
    return $deck
}

# Runs

# Runs the jobs, at most SLOTS at once, each once the job that it names as
# AFTER has passed. PREPARE NAME writes a job's deck and returns its path. Each
# result holds the log, the exit status and the CPU seconds (user and system,
# from the shell's times).
proc model::simulate {jobs prepare} {
    variable slots
    variable running 0
    variable results [dict create]
    variable done    0

    set waiting $jobs
    while {[llength $waiting] > 0 || $running > 0} {
        set still {}
        foreach job $waiting {
            lassign $job name after
            if {$after ne "" && ![dict exists $results $after]} {
                lappend still $job
                continue
            }
            if {$after ne "" && [dict get $results $after status] eq ""} {
                lappend still $job
                continue
            }
            if {$after ne "" && [dict get $results $after status] ne "0"} {
                dict set results $name [dict create log "" status "not run, $after failed" cpu 0.0]
                continue
            }
            if {$running >= $slots} {
                lappend still $job
                continue
            }
            if {[catch {{*}$prepare $name} deck]} {
                dict set results $name [dict create log "" status "not run: $deck" cpu 0.0]
                continue
            }
            start $name $deck
        }
        set waiting $still
        if {$running > 0} {
            vwait ::model::done
        }
    }
    return $results
}

proc model::start {name deck} {
    variable results
    variable running
    set log [file rootname $deck].log
    # Each run works in its deck's folder, where it writes its data files.
    set script "cd [list [file dirname $deck]] && ngspice -b [list $deck] > [list $log] 2>&1; status=\$?; times; exit \$status"
    set channel [open |[list bash -c $script] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list model::collect $channel $name]
    dict set results $name [dict create log $log output "" status "" cpu 0.0]
    incr running
}

proc model::collect {channel name} {
    variable results
    variable running
    variable done
    dict set results $name output "[dict get $results $name output][read $channel]"
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }

    # second line of times: the children's user and system time
    set cpu 0.0
    set lines [split [string trim [dict get $results $name output]] \n]
    foreach field [regexp -all -inline {\S+} [lindex $lines end]] {
        if {[regexp {^([0-9]+)m([0-9.]+)s$} $field -> minutes seconds]} {
            set cpu [expr {$cpu + 60 * $minutes + $seconds}]
        }
    }
    dict set results $name cpu $cpu
    dict set results $name status $status
    incr running -1
    incr done
}

# Figures of one finished run, with every state figure at its expected count.
proc model::figures {results name names expected} {
    set result [dict get $results $name]
    if {[dict get $result status] ne "0"} {
        error "model: the $name run failed ([dict get $result status]), see [dict get $result log]"
    }
    set figures [measure::log_figures [dict get $result log] [concat $names [dict keys $expected]]]
    dict for {figure count} $expected {
        if {[dict get $figures $figure] != $count} {
            error "model: the $name run gave $figure = [dict get $figures $figure], not $count"
        }
    }
    return $figures
}

# Model

# Access of the model in Icarus: the read bench with the written parameters,
# worst of the reads, each checked for the level that Q15 is left at.
proc model::model_access {parameters_file} {
    variable root
    variable reads
    set directory [environment SIGNOFF_DIR]
    set sources [list \
        [file join $root benches model_read.sv] \
        [file join $root model hutbit_model.sv] \
        [file join $root model hb_testctl.sv] \
        [file join $root rtl hb_bist.sv]]
    set reader [file join $root tools model_params.tcl]
    foreach path [concat $sources $reader] {
        if {![file exists $path]} {
            error "model: the model side needs $path, which does not exist"
        }
    }
    source $reader
    set flags [model_params::iverilog_flags [model_params::read $parameters_file] model_read]

    set program [file join $directory model_read.vvp]
    set log     [file join $directory model_read.log]
    if {[catch {exec iverilog -g2012 -o $program -s model_read {*}$flags {*}$sources 2>@1} message]} {
        write_text $log $message
        error "model: iverilog failed, see $log"
    }
    set failed [catch {exec vvp -n $program 2>@1} output]
    write_text $log $output
    if {$failed || [regexp -nocase {\m(fatal|error)\M} $output]} {
        error "model: the model's simulation failed, see $log"
    }

    set trace [measure::read_trace $output $log]
    set accesses {}
    foreach read $reads {
        lassign $read rise level
        lassign [measure::trace_access $trace $rise] access left
        if {$left ne $level} {
            error "model: the model's read at CLK rise $rise left Q15 at $left, not $level"
        }
        lappend accesses $access
    }
    return [measure::worst {*}$accesses]
}

# Main

proc model::main {} {
    variable blocks
    set directory [environment SIGNOFF_DIR]
    set netlist   [environment SIGNOFF_NETLIST]
    environment SIGNOFF_HEADER
    set corner    [environment SIGNOFF_CORNER]

    set text  [measure::read_text $netlist]
    set cells [subcircuits $text]
    set array [read_array $netlist]
    set wires [file join $directory hb_array_cut.spice]
    write_text $wires "[loads_text $array]\n[array_cut $netlist]"
    set view [expr {"xc15_15_q" in [dict get $array nets] ? "extracted" : "schematic"}]
    set periphery {}
    foreach block {hb_col hb_row hb_ctl} {
        set drawn [string match "*\n* $block, extracted by Magic*" "\n$text"]
        lappend periphery "$block [expr {$drawn ? "extracted" : "schematic"}]"
    }
    set periphery [join $periphery ", "]
    puts "model: corner $corner, hb_array $view, $periphery"

    # simulations
    # The whole-circuit read starts first, since it is the longest. The column
    # takes its control edges from the row, so it waits for the row to pass.
    set prepare [list apply {{cells array wires name} {
        set parameters {}
        if {$name eq "column"} {
            set row [model::figures $::model::results row {
                ren_rise_ns ren_fall_ns ren_edge_ns pre_rise_ns pre_fall_ns pre_edge_ns
                wen_rise_ns wen_fall_ns wen_edge_ns} {}]
            dict for {figure value} $row {
                dict set parameters [string range $figure 0 end-3] [expr {$value * 1e-9}]
            }
        }
        return [model::make_deck $name $cells $array $wires $parameters]
    }} $cells $array $wires]
    set results [simulate {{read ""} {row ""} {tail ""} {column row} {energy ""}} $prepare]

    set block_cpu 0.0
    foreach name $blocks {
        set block_cpu [expr {$block_cpu + [dict get $results $name cpu]}]
    }
    set read_cpu [dict get $results read cpu]
    dict for {name result} $results {
        puts [format "model: %-6s run, %6.1f s of CPU, status %s" $name [dict get $result cpu] \
            [dict get $result status]]
    }

    # parameters
    set row    [figures $results row {t_clk_wl_ns rwl_fall_ns wwl_fall_ns t_wake_ns} \
        {start_bits 16 end_bits 16}]
    set column [figures $results column {wl_q1_ns wl_q0_ns write1_ns write0_ns} {bits_ok 4}]
    set tail   [figures $results tail {t_settle_us i_hold_na} {start_bits 16 end_bits 16}]
    set energy [figures $results energy {e_read_pj e_write_pj} {start_bits 256 bits_ok 2}]
    set read   [figures $results read {access1_ns access0_ns} {start_bits 256 bits_ok 2}]

    set parameters [dict create \
        t_clk_wl_ns  [dict get $row t_clk_wl_ns] \
        t_wl_q_ns    [measure::worst [dict get $column wl_q1_ns] [dict get $column wl_q0_ns]] \
        t_wl_fall_ns [measure::worst [dict get $row rwl_fall_ns] [dict get $row wwl_fall_ns]] \
        t_wake_ns    [dict get $row t_wake_ns] \
        t_write_ns   [measure::worst [dict get $column write1_ns] [dict get $column write0_ns]] \
        e_read_pj    [dict get $energy e_read_pj] \
        e_write_pj   [dict get $energy e_write_pj] \
        i_hold_na    [dict get $tail i_hold_na] \
        t_settle_us  [dict get $tail t_settle_us]]
    dict for {name value} $parameters {
        if {$value < 0} {
            error "model: $name = $value is negative"
        }
    }
    set parameters_file [file join $directory hutbit_model.params]
    write_text $parameters_file [measure::params_text $parameters \
        "block simulations at $corner, hb_array $view, $periphery"]
    dict for {name value} $parameters {
        puts [format "%s = %.6g" $name $value]
    }

    # comparison
    set transistor [measure::worst [dict get $read access1_ns] [dict get $read access0_ns]]
    set model      [model_access $parameters_file]
    set error_pct  [expr {100.0 * abs($model - $transistor) / $transistor}]
    puts [format "block_cpu_s = %.1f" $block_cpu]
    puts [format "read_cpu_s = %.1f" $read_cpu]
    puts [format "model_access_ns = %.4f" $model]
    puts [format "transistor_access_ns = %.4f" $transistor]
    puts [format "read_error_pct = %.2f" $error_pct]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        model::fail $message
    }
}
