# Column slice pfets too far from a well tap

## Symptom
Magic's full rules reported "P-diff distance to N-tap must be < 15.0um (LU.3)" at the
bitline and RBL precharge pfets at the top of the slice's n-well.

## Cause
The n-well's only tap was the rail at its lower edge, about 18 um below those pfets.

## Fix
The two upper pfet strips got an n-tap island beside each VDD contact row, 0.28 um right
of the diffusion and under the row's VDD metal1. A first try butted the tap against the
p-diffusion and failed the butted-junction rules (nsd.5a and nsd.5b) and the tap
contact's enclosure (licon.7), so the tap now stands apart.
