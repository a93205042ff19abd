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
digits), and the nodesets start each latch's low node at VSS in place of 0.2 V, which
at 0.69 V and 85 C had left two latches of a word in the other state. Every hold point
that gives VGND a level counts the latches that hold their pattern, and start_bits
takes the fewest. A word with VGND held at a lagging level is no longer solved: there
Newton failed for 2 of 30 samples at sf, -40 C and 1.09 V, and the gmin steps that
followed, which drop the nodesets, found every latch metastable; the butterfly of the
cell under test needs no such point. The same 30 samples at fs and 85 C then gave 408
to 436 mV with VGND at 85 to 95 mV, and the data-retention run was started again.
