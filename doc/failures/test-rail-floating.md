# Self-test rail left floating outside test

## Symptom
With the first header (weak and main devices and decoupling, nothing else on VDDT),
the read bench's operating point at tt failed dynamic gmin, true gmin and source
stepping and fell back to a transient operating point that ran for over 20 minutes.
In the first header bench, VDDT stood at 1.8 V at time 0 with TEST low, and charged in
19 ns after TEST rose.

## Cause
Outside test VDDT met only off devices: the header's off current against the self-test's
leakage, through ngspice's gmin of 1e-15. That node left the whole circuit's matrix
nearly singular. In the header bench, the .ic that set the self-test's flip-flop outputs
to 1 drove VDDT up through their pfets' drain junctions during the operating point, so
the bench started with a charged rail.

## Fix
`hb_header` gained a discharge device (nfet, W = 0.42 um, L = 1 um, gate WEAK_N) that
holds VDDT at VSS while TEST is low. The self-test then draws nothing in standby, the
header leaks across the whole supply (about 20 pA at ff and 85 C), and every power-up
starts from an empty rail. The header bench sets the flip-flops' state in their slave
latches (internal nodes of the kit cell, named after each flip-flop's output by
scripts/hb_bist_gates.tcl) and runs twice: from the empty rail for the rise and the
droop, and from a part-charged rail with the flip-flops at 1 for the clear.
