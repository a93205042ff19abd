# Gate pads of the column slice too close to p-diffusion

## Symptom
The first drawing of `hb_col` failed Magic's full rules with "poly contact spacing to
P-diffusion < 0.235um (licon.9 + psdm.5a)" at every gate pad of the n-well band. The
KLayout deck did not flag it.

## Cause
The pads' poly contacts sat 0.23 um from the diffusion's left edge. That clears the
licon-to-diffusion spacing of an nfet but not the p-implant's enclosure rule that Magic
adds for a pfet.

## Fix
The pads, their contacts and the poly spines moved 0.02 um left, to 0.25 um from the
diffusion. The neighbouring slice's widest gate still clears them by 0.33 um.
