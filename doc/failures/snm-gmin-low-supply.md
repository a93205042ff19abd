# Cold SNM at low supply moved by gmin

## Symptom
The DC butterfly at ss, -40 C and 0.9 V gave 113 mV at gmin 1e-15 and 148 mV at
1e-17 for the state lagging from 1.98 V, and the floor state at 1.0 V moved 11 mV
between the same levels. Lowering gmin to 1e-19 at ss, -40 C and 1.62 V left single
DC points off the curve, which tools/snm.tcl refused as curves that travel back.

## Cause
At 1 V or less the current that holds a node high cold is of the order of gmin times
VDD (about 1 fA at 1e-15), so gmin itself pulls the read node and lowers the margin.
Far below that, at 1e-19, ngspice accepted a few points after a failed dynamic gmin
step.

## Fix
Each state is swept at two gmin levels and tools/snm.tcl takes the figure at the first
level that moves it by less than 2 mV; where none does, the run fails instead of giving
a figure. The hold SNM at 1.62 V takes 1e-16 and 1e-17. The retention states, with the
floor at 1.0 V, take 3.2e-17 and 1e-17: from 1e-16 the floor state still moved by
2.2 mV in one run at ss and -40 C, and a third level at 1e-18 gave one sample of 30 a
point off the curve after a failed gmin step, which the script refused. The
data-retention bench, which goes down to 0.64 V, adds 3.2e-18 and then 1e-18, each
read only where the two levels above it differ by 2 mV or more. The bench logs print
gmin times VDD beside the current of the pull-up that holds Q high.

In the first data-retention run, with three levels, at ss and -40 C at 0.94 V and at fs
and -40 C at 0.84 V, one sample of 30 still moved by 2.3 mV from 1e-17 to 3.2e-18 and
gave no figure, so those steps counted as failed. With 1e-18 added (e8c3f94) both steps
gave 30 figures, and the two corners' data-retention voltages fell from 0.99 to 0.84 V
(ss) and from 0.89 to 0.84 V (fs). At the next steps down, one or two samples of 30 at
tt, ss and fs, cold, still moved 2.0 to 2.9 mV from 3.2e-18 to 1e-18, so those three
figures stay conservative (datasheet, section 6.6). Lower gmin was not tried, for the
points off the curve that 1e-19 gave before.
