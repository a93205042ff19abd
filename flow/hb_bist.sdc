# ----------------------------------------------------------------------------
# hb_bist.sdc  Self-test clock and memory pin timing
# ----------------------------------------------------------------------------

# Clock
create_clock -name CLK -period 20.0 [get_ports clk]

# Derate
# OpenSTA takes one of -early and -late a command.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Pin drive and loads
set_input_transition 0.2 [all_inputs]
set_load 0.005 [get_ports {a[*] d[*] we hold}]
set_load 0.020 [get_ports pass]

# Read data
# Q is valid 8 ns after CLK rises and holds until the next rise.
set_input_delay -clock CLK -max 8.0 [get_ports {q[*]}]
set_input_delay -clock CLK -min 0.0 [get_ports {q[*]}]

# Memory pins
# Outputs launch on the falling edge. The memory needs them 1 ns before the
# next rise (t_su) and unchanged until 1.5 ns after the launching fall (t_h).
# PASS gets the same window, which is stricter than the tester needs.
set launched [get_ports {a[*] d[*] we hold pass}]
set_output_delay -clock CLK -clock_fall -min -1.5 $launched
set_output_delay -clock CLK -max 1.0 -add_delay $launched

# Asynchronous test input
# TEST only clears the reset synchroniser, whose release is timed from its own registers.
set_input_delay -clock CLK 0.0 [get_ports test]
set_false_path -from [get_ports test]
