# Power-good released the clear on a half-charged rail

## Symptom
In the header bench at ss (1.62 V, -40 C), TEN rose with VDDT at 0.87 V, and the
synchroniser and pass flip-flops, started at 1, were still at 1 there (cleared_bits = 0).

## Cause
The first detector made TEN from MAIN_N alone, the NAND of TEST and VDDT whose
standard-threshold pfet lets go once VDDT is within its threshold of VDD, 0.75 V at ss
and -40 C. MAIN_N then fell slowly through its long nfet, so TEN came while the main
header was only half on. The kit's flip-flop, with hvt pfets, does not act on its reset
at 0.87 V when cold. The bench also counted the flip-flops at TEN rather than where the
clear lets go.

## Fix
`hb_pgood` gained a second detector: an inverter of VDDT on VDD with a low-threshold
pfet (W = 1 um, L = 0.35 um) against a long nfet (W = 0.42 um, L = 8 um), whose output
PG_N falls only with VDDT within about 0.4 V of VDD. TEN is now the NOR of WEAK_N,
MAIN_N and PG_N. The header bench counts the three flip-flops, and reads VDDT, where
the clear lets go: after the fix VDDT stood at 99.5 % of VDD there at ss and 99.8 % at
ff, and all three flip-flops were low.
