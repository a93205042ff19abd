# Self-test blind to a lost 0 and short of VGND's settling

## Symptom
The bist bench kept two listed misses: a cell that loses its 0 in hold, and a rise of
one bit that sets its neighbour in the word. The design review also found that the one
hold, 2^18 CLK cycles (5.24 ms at 50 MHz), ends before VGND settles at ss and 27 C
(about 10 ms).

## Cause
March C- on solid backgrounds holds only once, after up(r0,w1), so every cell holds 1
in it, and solid backgrounds write every bit of a word alike. The hold length was
sized from the 90 % settling time at tt.

## Fix
A checkerboard tail after March C-: {w CB}, hold, {r CB, w ~CB}, hold, {r ~CB}, with CB
0x5555 in even words and 0xAAAA in odd words. Each hold lasts 2^20 cycles, twice the
9.04 ms that the new hold_settle bench gives for one word's VGND to come within 10 mV
of its level at ss, 1.62 V and 27 C (row bist_hold_settle). Both misses and a third
case that only the tail's first hold can catch are now caught, and the planted fault
bist_tail_no_inverse fails the bench. The test takes 62.9 ms at 50 MHz.
