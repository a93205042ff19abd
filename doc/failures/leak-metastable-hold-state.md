# Hold current taken from a metastable operating point

## Symptom
At ff, 1.62 V and 85 C the first leak bench printed a hold current of 2,144 nA with
128 of 256 bits retained and a VGND drift of -105 mV over its 1 us window. With every
cell storing 1 at ff, 1.98 V and 85 C it printed 14,200 nA, with every latch at
Q = QB = 1.25 V. A one-word transient from the written state kept every bit at about
0.13 nA a word at both conditions.

## Cause
The bench took the hold state from one DC operating point of the whole array in hold,
guided only by .nodeset on Q and QB. That point is not unique, and Newton landed on
the metastable point of some or all latches, where the crowbar current of the latch
dominates. Nothing in the bench counted the retained bits, so the figure passed.

## Fix
The leak and array_leak benches now reach hold as the part does. The operating point
is solved with the footers on and every latch set by .ic, HOLD (or ACT) switches 2 ns
into a transient, and VGND settles for 2 ms. The count of latches holding over half of
their own supply (spice/cells_retained.spice) is taken at the end of the run for the
checkerboard, all ones and all zeros. hold_na is the worst of the three and is printed
only when all 256 bits are retained in each pattern and VGND15 moved less than 1 mV over
the last 0.2 ms. The project row hold_retained_bits gates the count at ff.

The same count showed that the read bench, whose DC start in hold was guided by
.nodeset too, had no latch holding its pattern at ss (VGND at 553 mV). It now holds
the high node of every latch at VDD through the operating point (spice/cells_hold.spice),
which leaves one solution, and started with 256 bits held and VGND at 453 mV at ss
(with the first pull-ups, whose model bin was invalid at ss; see
pullup-model-bin-at-ss.md).
The read, snm and settle benches count the latches holding their pattern at their DC
point. The read and settle benches print their main figure only when all of them do,
and the snm bench's count is gated by the row hold_snm_start_bits. The benches that start from .ic count the same at time 0, which also shows
that the start state took hold on the extracted array.

After the fix, and with the first pull-ups of W = 0.42 um,
`signoff sim signoff/hutbit.toml leak --corner ff --at vdd=1.62` gave 1.575, 1.553 and
1.597 nA for the three patterns with 256 bits retained in each, VGND15
at 83 mV and a drift under 0.005 mV (schematic array).
