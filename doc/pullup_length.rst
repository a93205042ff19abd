==========================
Bit cell pull-up size
==========================

The pull-up length was set from the cell_leak bench before the array was built. The
bench holds one ``hb_bitcell`` storing 1 with both bitlines and RBL at VDD and both
wordlines low, and beside it three off pfet_01v8_hvt devices whose drain sits at VGND.
The first study used devices of W = 0.42 um; that bin of the kit is refused by ngspice's
model check at ss (doc/failures/pullup-model-bin-at-ss.md), and the bench now studies the
cell's own width, W = 0.5 um. The figures below are from that bench on the schematic, run
with ``signoff sim signoff/hutbit.toml cell_leak --corner ff``, again with
``--at vgnd_hold=0.1`` (near the level that the leak bench finds in hold), and with
``--corner ss``. They are in pA.

============================  ================  ==================  =================
Path                          ff, VGND = 0 V    ff, VGND = 0.1 V    ss, VGND = 0 V
============================  ================  ==================  =================
off pull-up, L = 0.15 um      31.1              27.5                0.563
off pull-up, L = 0.5 um       2.30              1.43                0.195
off pull-up, L = 1 um         3.03              1.83                0.229
cell from VDD, L = 0.5 um     7.63              4.31                0.199
cell from the bitlines        14.7              2.77                0.005
============================  ================  ==================  =================

At L = 0.5 um the off pull-up is thirteen times below a minimum-length one at ff, and a
longer device gains nothing, because the drain junction then dominates. The pull-ups are
therefore L = 0.5 um, the least length that the design review allows. The kit's ngspice
models give far less off current than its hd Liberty suggests, so the whole cell leaks
about 8 pA in hold at ff, against a budget of 1.2 nA a cell.

The width was raised from 0.42 um to 0.5 um after the first cell. At ss the kit narrows
every device by 45 nm, and its model bin for W = 0.42 um and L = 0.5 um then has a negative
Dsub and Pclm, which ngspice's model check refuses, and an off current near 18 nA in this
bench. At W = 0.5 um the check passes at every corner.
