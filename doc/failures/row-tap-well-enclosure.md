# Row slice n-tap strip at the ends of its n-well

## Symptom
Magic's full rules reported "N-well overlap of N-tap < 0.18um (diff/tap.10)" at both
ends of the n-tap strip along the row slice's VDD rail.

## Cause
The strip ran over the whole height of the pfet strips, up to the n-well's own edges.

## Fix
The strip stops 0.18 um inside the n-well at both ends.
