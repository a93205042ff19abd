# REN and WEN via stacks in the row slice too small

## Symptom
The first row slice failed "via2.5: min. m3 enclosure of via2 of 2 adjacent edges:
0.085um" in the KLayout deck and "Metal2 overlap of via2 < 0.045um in one direction" in
Magic's full rules, at the two rows where REN and WEN go up to metal3.

## Cause
The metal3 line was 0.33 um wide over a via2 that Magic draws 0.28 um wide, and the
via2 sat on a 0.26 um metal2 track with nothing around it. The tracks had also been
placed on a 0.4 um pitch, too tight for a 0.28 um via beside a neighbour.

## Fix
The metal3 lines are 0.45 um wide and each via2 gets a metal2 pad 0.28 by 0.37 um. The
tracks of REN, WEN and their neighbours were spread so that every via2 clears the next
track by 0.18 um.
