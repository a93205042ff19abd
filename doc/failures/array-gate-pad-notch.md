# Poly notch at the Q gate contact of the bit cell

## Symptom
Magic's full rules reported "poly spacing < 0.21um (poly.2)" in every bit cell,
in a 0.07 um gap on the gate that is driven by Q (PD2 and PU2).

## Cause
That gate is 0.3 um wide at the pull-down and 0.5 um wide at the pull-up. The pad of
its poly contact, drawn between the two strips, ended 0.07 um below the wide pull-up
part, and the gap between the pad and the wider poly above counts as a notch.

## Fix
The pad runs up to the wide part and has the same left edge, so the gate's outline
has no notch.
