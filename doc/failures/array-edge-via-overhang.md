# Supply via overhanging the strap at the array edge

## Symptom
With the array complete, Magic's full rules reported "Metal2 overlap of Via1 < 0.03um
in one direction" at the bottom and top edges of the tail column only.

## Cause
The tail's metal2 VSS and VDD straps stopped at the cell edge, while the via onto the
rail is centred on that edge. Inside the array the mirrored neighbour's strap covers
the other half of the via. At the first and last rows no neighbour exists.

## Fix
Both straps extend 0.16 um past each cell edge, so every tail covers its own vias.
