# DC butterflies thirty times slower than the transient ones

## Symptom
The first DC cut of the retention_snm bench took 77 s a run against about 1.7 s for
its transient sweeps, which over the row's 300 runs is some 6 CPU-hours. The same deck
ran in 3 s outside the sign-off's start-up file.

## Cause
The sign-off starts ngspice with `set ngbehavior=hsa`. In that mode the DC sweep of
this word needed about 32 Newton iterations a point, with dynamic gmin stepping at
some of them, against about 2.5 without it; each point cost about as much as an
operating point of the word. The .nodeset cards of the word's 32 latch nodes doubled
that. A one-cell deck needs the same iterations, so the cost grows with the fifteen
other cells, which do not move while VGND is held.

## Fix
Three cuts, none of them to the sign-off's settings: 100 points a curve in place of
400 (no figure moved by more than 1 mV at sf, -40 C and 0.9 V), `.options bypass=1`
(every figure of the check run equal to the run without it, 119.68 mV in both), and
gmin levels of 1e-16 and 1e-17 only, as far as the figures need. A retention_snm run,
with its three states at vret and three at the 1.0 V floor, takes about 27 s. A
second circuit of the one cell, or `.if` around the word, would cut it further, but
`.if` makes ngspice read the kit's resistor models before the parameters that they
use, and a second circuit would need the corner's model files, which only the
sign-off writes. The remaining cost is stated in the README.

Later, the nodesets left the decks that take the word's hold point from a transient
(retention_snm, retention_drv and snm), once each sweep was checked for a point off
its curve (note "SNM butterfly point off the curve"); that roughly halved a run.

The larger part of the cost was the sign-off's HSPICE compatibility mode itself
(ngbehavior=hsa), in which ngspice's dc solves every point as a new operating point
from the junction guesses: 32 to 49 Newton iterations a point on the 101-point
curves and 39 to 71 on the floor's 51-point ones, against 2.9 to 3.8 from the point
before. benches/butterfly.spice now clears the mode for its sweeps and restores it
after them (ngspice reads it again only when it reads a file, so an empty file is
sourced each time); the circuit is still read in the sign-off's mode, and the forced
node leaves each curve one solution. A retention_snm run at sf and -40 C took 2.5 s
against 11.1 s, and snm 1.0 s against 6.8 s for the fixed uncut deck. Against the
uncut decks, at sf and ss at -40 C and at sf and ff at 85 C with all 30 samples, no
SNM figure moved by more than 0.64 % (the floor at sf, -40 C, sample 14, 169.1 to
168.0 mV), no VGND level by more than 0.54 %, and start_bits stayed equal.
