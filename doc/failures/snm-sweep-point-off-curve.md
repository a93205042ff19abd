# SNM butterfly point off the curve

## Symptom
In the whole crossings run on the drawn design, the snm bench stopped at one mismatch
sample of 30 at a cold crossing at 1.98 V, and the SNM script refused the curve as
not monotone. With the word's .nodeset cards moved out of the transient-based decks
(a cut under trial), crossing 5 (fs, 1.98 V, -40 C) failed at sample 28: at gmin
1e-17 one point of the Q sweep, at Q = 0.93 V, read QB = 0.66 V between two points
at 1.98 V. With the nodesets back, crossing 5 passed and crossing 6 (ss, 1.98 V,
-40 C) failed at sample 20: one point of the QB sweep, at QB = 1.84 V, read
Q = 0.62 V between points at 0.32 V. Both logs show dynamic gmin stepping failing at
that point and true gmin stepping completing. The CI corners (1.62 V and vret) had
given no such point in 600 runs.

## Cause
Newton failed at that bias point, and the gmin stepping that ngspice falls back on
converged to another solution of the word, with the cell under test off its curve.
The point belongs to the bias, not to the sweep: taken again at 200 and at 300 points,
whose grids hold the same QB = 1.8414 V, and taken downwards on the same points, the
sweep left its curve at that point by the same amount. The nodesets decide only which
samples meet it.

## Fix
benches/butterfly.spice checks each curve after its sweep. An inverter's curve never
rises, so a rise of more than 10 mV between two points marks such a point; the run log
says so, and every sweep of that state, at every gmin level, is taken again on a grid
of 101 steps in place of 100, which misses the point and keeps the gmin levels on one
grid (a first fix that swept only the failing curve again on 101 points left the two
levels 2.3 mV apart at crossing 5, sample 28, from the grids alone, and the SNM script
refused the state). Crossing 5, sample 28 then gave 680.219 mV at both gmin levels,
and crossing 6, sample 20 passed. Where no curve leaves its line the sweeps are those
of before, and three samples of snm and retention_snm at sf and -40 C gave the same
figures to every printed digit. A curve still off on the second grid goes to the SNM
script, which refuses it, so the row fails rather than taking a figure from it. With
the check in place the nodesets left the decks that take their hold point from a
transient (word_nodeset.spice holds them for the decks that solve it with op), which
halved the time of a DC butterfly run: 5.4 against 11 CPU-minutes a corner for
retention_snm and 1.7 against 3.4 for snm (runs at every corner, the 600 runs of both
rows, against the clean-clone run of 05bfaac; the new runs shared the machine, so their
times are upper bounds).
