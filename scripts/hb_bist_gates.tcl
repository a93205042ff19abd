# ----------------------------------------------------------------------------
# hb_bist_gates.tcl  Self-test synthesised and typed into kit-cell SPICE
# ----------------------------------------------------------------------------
# Run by Yosys: yosys -c scripts/hb_bist_gates.tcl

yosys -import

set root    [file dirname [file dirname [file normalize [info script]]]]
set kit     [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set liberty [file join $kit lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set library [file join $kit spice sky130_fd_sc_hd.spice]
set work    [file join $root build synth]
set gates   [file join $work hb_bist_gates.v]
set typed   [file join $root spice hb_bist_gates.spice]
file mkdir $work

# synthesis
# The stock platform's own exclusions: no lpflow or probe cell. Port-to-port
# wires get a buffer, as the flow's port buffering gives them, because one
# SPICE node cannot carry two port names.
read_slang [file join $root rtl hb_bist.sv]
hierarchy -top hb_bist
synth -top hb_bist -flatten
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
write_verilog -noattr -noexpr -nohex -nodec $gates

# kit port order
set channel [open $library r]
set text [read $channel]
close $channel
regsub -all {\n\+} $text " " text
foreach line [split $text \n] {
    if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
        set port_order($cell) [regexp -all -inline {\S+} $ports]
    }
}

# netlist
set channel [open $gates r]
set text [read $channel]
close $channel
regsub -all {//[^\n]*} $text "" text
regsub -all {\s+} $text " " text

proc spice_net {name} {
    set name [string trim $name]
    if {[regexp {^\\?(\w+)\s*\[(\d+)\]$} $name -> base bit]} {
        set name $base$bit
    }
    if {$name in {clk test pass we hold} || [regexp {^(q|a|d)\d+$} $name]} {
        return [string toupper $name]
    }
    return [string map {\\ "" . _ \[ _ \] _ $ _} $name]
}

set instances {}
set counts [dict create]
foreach {whole cell name pins} [regexp -all -inline \
        {(sky130_fd_sc_hd__\w+) (\S+) \(([^;]*)\);} $text] {
    if {![info exists port_order($cell)]} {
        error "hb_bist_gates: $cell is not in the kit's SPICE library"
    }
    set net [dict create VPWR VDD VPB VDD VGND VSS VNB VSS]
    foreach {pin_whole pin value} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $pins] {
        dict set net $pin [spice_net $value]
    }
    set nodes {}
    foreach port $port_order($cell) {
        # an unused tie or inverted output gets a node of its own
        if {![dict exists $net $port]} {
            if {$port ni {HI LO Q_N}} {
                error "hb_bist_gates: $name leaves $cell pin $port open"
            }
            dict set net $port [spice_net $name]_[string tolower $port]
        }
        lappend nodes [dict get $net $port]
    }
    # a flip-flop is named after its output, so that benches can reach its latch
    if {[dict exists $net Q] && [string match *df* $cell]} {
        set name reg_[dict get $net Q]
    }
    lappend instances [list x[spice_net $name] $nodes $cell]
    dict incr counts $cell
}
if {[regexp {\massign\M} $text]} {
    error "hb_bist_gates: the netlist still holds an assign"
}
if {[llength $instances] == 0} {
    error "hb_bist_gates: no kit cell in $gates"
}

# typed view
set out [open $typed w]
puts $out "* ----------------------------------------------------------------------------"
puts $out "* hb_bist_gates.spice  Self-test as synthesised kit gates"
puts $out "* ----------------------------------------------------------------------------"
puts $out "* Typed by scripts/hb_bist_gates.tcl through Yosys from rtl/hb_bist.sv; edit"
puts $out "* those, not this file. Synthesis only: the stock flow's port buffers, hold-delay"
puts $out "* cells and clock tree are not in it. VDD is the self-test's own supply."
puts $out "* [llength $instances] cells:"
foreach cell [lsort [dict keys $counts]] {
    puts $out [format "*   %-32s %3d" $cell [dict get $counts $cell]]
}
puts $out ""
puts $out ".subckt hb_bist VDD VSS CLK TEST"
puts $out "+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0"
puts $out "+ A3 A2 A1 A0"
puts $out "+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0"
puts $out "+ WE HOLD PASS"
foreach instance [lsort -index 0 -dictionary $instances] {
    lassign $instance name nodes cell
    puts $out "$name [join $nodes] $cell"
}
puts $out ".ends hb_bist"
close $out
