# Control path twice as slow on the drawn periphery

## Symptom
With the control block and the row slices drawn, the read bench at ss gave a read access
of 4.39 ns (2.26 ns on the schematic periphery), a t_wake of 2.31 ns (1.17 ns), and
the far RWL and WWL at VDD/2 1.98 and 1.95 ns after CLK falls (0.89 and 0.92 ns). The
wordlines now fall after t_h = 1.5 ns, the pin hold time that the plan derived from
them. Every row still passed.

## Cause
The xschem leaves of the control block carry no wire load of their own, and its gates
are small (0.42 to 1.26 um). Drawn in the strip style, each net of the clock path (CLK,
CLKB, EN, RENN, WENN, ENB) carries 8 to 15 fF of metal2 track and metal3 link, several
times its gates' load. Under the same loads, the control block's bench at tt gives
0.74 ns from CLK to REN on the extraction against 0.36 ns on the schematic, and 2.00 ns
against 0.95 ns from CLK falling to the precharge. Moving the links between sub-slices
next to the rows that they join cut RENN from 15.6 to 11.8 fF, and no more, because
every such net also joins an nfet band and a pfet band of its sub-slice.

## Status
Not fixed in this step. Inputs that move at t_h can only disturb a wordline while REN
or WEN is still high, since the wordline drivers gate the selects with them. In 30
mismatch samples at ss (wl_replica), REN rose 1.24 to 1.37 ns after CLK rose; the
delay from CLK falling to REN and WEN falling was not measured on its own. The row
function_hold_time, with A, D and WE moving exactly t_h after each CLK fall, reads back
all 128 bits at ss and ff. Sizing the clock path's gates for the drawn wires, or a
denser control block, is the fix.
