# Standby current up on the drawn periphery

## Symptom
In the clean-clone run of 07e874f the whole macro drew 19.3 nA in hold at ff, 1.98 V
and 85 C, against 11.5 nA with the schematic periphery and a row limit of 20 nA, and
8.23 nA at vret (5.83 nA, limit 10 nA). The array's share stayed at 1.61 nA.

## Cause
The rise is in the periphery and the test level, 9.9 nA before and 17.7 nA now. The
strip style gives each device long diffusion: every contact row is 0.29 um of diffusion
with 0.35 um to the gate on either side, so the drawn drains and sources are larger
than the schematic's, which assume 0.29 um per um of width. In the control block the
extracted drain areas sum to 63 um2, against about 35 um2 in its leaves' schematics.
Junction leakage at 85 C grows with that area and perimeter. The split of the current
between the blocks was not measured.

## Status
Not fixed in this step; both rows are met, macro_standby with 0.7 nA in hand. Shorter
contact rows in the strips, or the sleep rail for the periphery that the plan proposes
after the drawn core, would take it back down.
