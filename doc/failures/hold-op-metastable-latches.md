# Hold point at 1.98 V with half the word metastable

## Symptom
In the first data-retention run, one of 30 samples at fs, 85 C and 1.14 V gave a
retention SNM of 172 mV against 408 to 436 mV for the others, so the spread rose to
85 mV. Its word's VGND, solved at 1.98 V for the lagging state, was 691 mV against
85 to 95 mV in the other samples.

## Cause
The hold states were solved with `alter vvdd dc = 1.98` on a deck whose nodesets hold
each latch's high node at {vdd}, the corner's 1.62 V. In that sample the operating
point fell into a state with ten of the sixteen latches metastable, both nodes near
1.3 V, whose crowbar current lifted VGND. The start-bit count was taken only at vret,
where VGND was then held, and found all sixteen latches holding, so nothing flagged it.

## Fix
The retention_snm and retention_drv benches solve each hold with `alterparam vdd` at
its supply and `reset`, so that the nodesets follow the supply (the reset keeps the
run's mismatch draw: a device's threshold read before and after it agreed to eleven
digits). Each solved state now counts the latches that hold their pattern, and
start_bits and floor_start_bits take the fewest over every state. The same 30 samples
then gave 408 to 436 mV with VGND at 85 to 95 mV. The first data-retention run was
stopped and run again.
