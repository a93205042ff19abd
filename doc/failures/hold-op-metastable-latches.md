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
Three attempts, in order:
1. Each hold solved with `alterparam vdd` at its supply and `reset`, so that the
   nodesets follow the supply (the reset keeps the run's mismatch draw: a device's
   threshold read before and after it agreed to eleven digits). The same sample then
   gave 408 mV, but the nodesets still decide each solve.
2. The nodesets' low nodes at VSS in place of 0.2 V. At fs, 85 C and 1.98 V, 4 of 30
   samples then fell into gmin stepping and the same metastable state, so the
   nodesets went back to 0.2 V.
3. The retention benches solve each hold point by a 20 ns transient whose first
   point holds every latch's high node at the supply (benches/word_hold.spice), the
   way the standby bench reaches its hold point, and read VGND and the latches at its
   end. With it, 30 of 30 samples held all sixteen latches at fs and 85 C (1.14 V),
   at sf and -40 C (1.09 V) and at tt and 85 C (0.69 V).

The hold points that give VGND its levels count the latches that hold their pattern,
and start_bits takes the fewest. A word with VGND held at a lagging level is no longer
solved: there Newton failed for 2 of 30 samples at sf, -40 C and 1.09 V, and the gmin
steps that followed, which drop the nodesets, found every latch metastable; the
butterfly of the cell under test needs no such point. The data-retention run was
started again on these benches. The hold SNM bench at 1.62 V keeps its operating point
from the nodesets, as in the earlier clean-clone runs, where all 300 samples held.
