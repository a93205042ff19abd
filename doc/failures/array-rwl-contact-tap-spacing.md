# RWL poly contact too close to the substrate tap

## Symptom
Magic's full rules on the first drawn rows of `hb_array` reported "poly contact
spacing to P-diffusion < 0.235um (licon.9 + psdm.5a)" at the RWL poly contact of
every bit cell, next to the VSS rail.

## Cause
The contact had been placed 0.21 um from the p-tap strip under the VSS rail, which
meets the 0.19 um rule for a poly contact to diffusion (licon.14). A p-tap counts as
P-diffusion, so the larger spacing to the PSDM implant applies there as well.

## Fix
The RWL contact, its li pad and the RWL metal1 track moved 0.03 um away from the rail,
so the contact sits 0.24 um from the tap.
