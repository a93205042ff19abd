# Control block n-wells too close between sub-slices

## Symptom
The control block failed "nwell.2a: min. nwell spacing (merged if less): 1.27um" in the
KLayout deck, with "N-well overlap of N-tap < 0.18um" and HVI spacing errors in Magic,
where two sub-slices meet.

## Cause
Each sub-slice's n-well ran to its own edges, and the pfet bands of neighbouring
sub-slices lie at different heights. Where two wells met at a corner or overlapped by a
few nanometres, the merged well had notches far below 1.27 um. The tap islands at a
sub-slice's right edge also sat too close to the well's edge.

## Fix
Every sub-slice keeps its n-well 0.65 um inside both of its edges, so two wells are
always 1.3 um apart. Pads and diffusion moved 0.25 um right to keep their enclosure, the
tap islands narrowed to 0.41 um and sit 0.27 um beyond each sub-slice's widest device,
and a sub-slice too narrow for its well stops the script.
