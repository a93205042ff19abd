# Whole self-test on transistors stopped before its first step

## Symptom
`make cosim` stopped with `unknown subckt: ... sky130_fd_sc_hd__dfrtn_1`. With the
cell added by hand, the run at tt saw HOLD 432 ns later than the bench expected,
sampled 320 of 1,280 pin reads at the wrong times and printed FAILED. After the tail
was added, its first cut-down run stopped again on `.ic` lines for the extracted
names of the read latches.

## Cause
scripts/cosim.tcl carried a fixed list of three kit cells, older than the clear
flip-flop, the and2 and the isolation cell of the switched self-test rail. The bench
counted the march from a clear at 100 ns, while the self-test now leaves its clear only
after VDDT's rise and power-good. spice/latches_ic.spice names the latch nodes of the
drawn column slice, which the schematic periphery of the cosim run does not have.

## Fix
The script takes the kit cells from the subcircuits that the run's netlist places and
does not define, and stops with the cell's name where the kit has none. The bench
measures the clear's release (TEST_CLEAR_N) and counts every access from the falling
edge that releases the self-test's synchroniser. scripts/hb_netlists.tcl also types
spice/latches_ic_sch.spice with the hierarchical names, which the cosim bench includes.
The cut-down run then found the release at 540 ns and ran to its cut.
