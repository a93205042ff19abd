# Retention bench stuck in its operating point

## Symptom
The first retention bench spent over 20 minutes at tt in its operating point: dynamic
and true gmin stepping failed before source stepping converged.

## Cause
Not isolated. That deck made HOLD follow the supply by a behavioural source (v(vdd)
times an envelope) and left the periphery's read latches to the DC solve, which can
land them on their metastable point (standby-metastable-read-latches.md). Both were
changed at once, and the deck was not run with one change alone.

## Fix
HOLD is a PWL source with the same corners as VDD and its fall 1 us after VDD is back,
and the read latches are held at 0 through the operating point by
spice/latches_ic.spice. The operating point then converged by dynamic gmin stepping in
about 70 s at tt.
