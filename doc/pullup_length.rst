==========================
Bit cell pull-up size
==========================

The pull-up length was set from the cell_leak bench before the array was built. The
bench holds one ``hb_bitcell`` storing 1 with both bitlines and RBL at VDD and both
wordlines low, and beside it three off pfet_01v8_hvt devices of W = 0.42 um whose drain
sits at VGND. It was run on the schematic at ff, 1.98 V and 85 C with
``signoff sim signoff/hutbit.toml cell_leak --corner ff``, with VGND at 0 V and again
with ``--at vgnd_hold=0.1`` (the level the leak bench finds in hold).

The currents are listed below, in pA.

============================  ===========  =============
Path                          VGND = 0 V   VGND = 0.1 V
============================  ===========  =============
off pull-up, L = 0.15 um      22.2         18.6
off pull-up, L = 0.5 um       2.06         1.29
off pull-up, L = 1 um         2.40         1.47
cell from VDD, L = 0.5 um     7.39         4.17
cell from the bitlines        14.7         2.77
============================  ===========  =============

At L = 0.5 um the off pull-up is ten times below a minimum-length one, and a longer
device gains nothing, because the drain junction then dominates. The pull-ups are
therefore L = 0.5 um, the least length that the design review allows. The kit's
ngspice models give far less off current than its hd Liberty suggests, so the
whole cell leaks about 7 pA in hold, against a budget of 1.2 nA a cell. The figures
above are from the first cell, whose pull-ups were W = 0.42 um.

The width was later raised to 0.5 um. At ss the kit narrows every device by 45 nm, and
its model bin for W = 0.42 um and L = 0.5 um then has a negative Dsub and Pclm, which
ngspice's model check refuses, and an off current near 28 nA
(doc/failures/pullup-model-bin-at-ss.md). At W = 0.5 um the check passes at every
corner, and the off current scales with width, so the cell's hold current grows by
about a fifth.
