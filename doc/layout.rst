=========================
Hutbit array layout
=========================

1. Design
=========

The drawn array ``hb_array`` holds 256 ``hb_bitcell`` instances in 16 rows of 16 and one
``hb_tail`` at the right end of each row. ``layout/hb_array.tcl`` paints both cells in
Magic under the kit's logic rules and places them, and ``make layout`` writes
``build/layout/hb_array.gds`` with the ``.mag`` views beside it. Instances carry the
netlist's names (``xc<word>_<bit>`` and ``xt<word>``). Even rows stand upright with VSS
below, and odd rows are flipped, so each row shares its VSS rail with one neighbour and
its VDD rail with the other. The VGND rail of every word runs inside its own row and
reaches only that word's tail.

The cell is a symmetric latch. Its pull-ups are pfet_01v8_hvt of W = 0.5 um and
L = 0.5 um, its pull-downs nfet_01v8 of W = 0.84 um and L = 0.3 um. Both pull-downs
share one VGND contact and both pull-ups share one VDD contact. Each access device
shares its drain contact with the pull-down beside it. The read stack lies on its own diffusion strip below the latch, and its middle
gate is the QB gate of the latch continued downwards. A p-tap strip runs under every VSS
rail and an n-tap strip under every VDD rail, in the bit cells and the tails alike, so
the wells are tied inside the array.

.. image:: hb_bitcell.png

2. Floorplan
============

The layers that carry each line are listed below. Heights are measured from the cell's
VSS edge and apply to upright rows.

=========  ===============  ==========  ==============================================
Line       Layer            Direction   Place in the cell
=========  ===============  ==========  ==============================================
VSS        metal1, p-tap    across      rail centred on the lower edge, 0.34 um wide
RWL        metal1, poly     across      metal1 at 0.355 to 0.585 um, strapped once a cell
                                        to a poly bar at 0.20 to 0.35 um
VGND       metal1           across      1.675 to 1.905 um, one rail a word
WWL        metal1           across      2.58 to 2.81 um, strapped to both access gates
VDD        metal1, n-tap    across      rail centred on the upper edge, 0.34 um wide
BL         metal2           down        x = 0.15 to 0.41 um
RBL        metal2           down        x = 1.585 to 1.845 um
BLB        metal2           down        x = 2.57 to 2.83 um
Q, QB      li               local       cross-coupling and gate contacts
ACT        metal2           down        tail column, x = 0.315 to 0.575 um in the tail
VSS, VDD   metal2           down        tail straps that join the rails of all rows
=========  ===============  ==========  ==============================================

The tail holds the footer as two fingers of W = 2 um and L = 0.15 um, gated by ACT,
and the clamp of W = 0.42 um and L = 2 um with its gate and drain on VGND. The n-well
and the VDD rail pass through the tail, whose devices sit in the substrate below it.

Every port is labelled on metal in the top cell: WWL, RWL, VDD and VSS at the left
edge in metal1, and BL, BLB, RBL and ACT at the bottom edge in metal2. VGND0 to VGND15
are labelled on each tail's VGND rail but are not ports. The bit cell labels Q and QB
in li, so the extracted nets keep the schematic's names.

3. Pitches and areas
====================

The pitches and areas below are those of the drawn cells, from
``layout/hb_array.tcl``. The bounding box is that of ``build/layout/hb_array.gds``,
including the n-well margin and the implant overhang at the edges, and equals the
``hb_array.area_um2`` figure of the sign-off run.

===========================  ==================  ===========
Item                         Size (um)           Area (um2)
===========================  ==================  ===========
bit cell pitch               2.98 x 4.27         12.72
tail pitch                   3.4 x 4.27          14.52
array pitch with tails       51.08 x 68.32       3490
array bounding box           51.48 x 68.86       3545
===========================  ==================  ===========

The bit cell is 6 % over its goal of 12 um2. Its height is set by two poly contact
rows between the latch strips, by the poly spacing of the read stack's RWL gates to
the pull-down gates above them, and by the pull-up width. The pull-ups' p-diffusion
starts 0.235 um above the QB gate contact and runs 0.5 um up, and the n-tap strip under
the VDD rail sits 0.27 um above it, so the 0.5 um pull-ups make the cell 0.08 um taller
than the 0.42 um ones of the first drawing (4.19 um). A trial at 4.26 um failed the
diffusion-to-tap spacing (difftap.3) in both DRC decks.

.. image:: hb_array.png

4. Verification
===============

The checks below were run on the whole array with the commands given, after the
pull-ups were widened to W = 0.5 um. DRC runs both the kit's KLayout deck and Magic's
full rules, and LVS compares the flattened extraction with ``spice/hb_array.spice``,
``build/xschem/hb_bitcell.spice`` and ``build/xschem/hb_tail.spice``.

=========================================================================  ====================================
Command                                                                    Result
=========================================================================  ====================================
``make layout``                                                            GDS written in about 1 s
``signoff run signoff/hb_array.toml -j 3``                                 DRC: no violation in either deck
                                                                           LVS: 2336 devices and 83 ports match,
                                                                           pull-ups extracted at W = 0.5 um
                                                                           and L = 0.5 um
                                                                           PEX: 1420 fF of wiring capacitance
                                                                           array_hold_leakage 1.63 nA at ff on
                                                                           the extracted array, 256 bits
                                                                           retained in each pattern
                                                                           faults: planted fault caught by LVS
                                                                           SIGNOFF PASS in 82 s
``signoff extract signoff/hb_array.toml hb_array``                         nets ``xc15_15_q``, ``xc15_15_qb``
                                                                           and ``vgnd15`` present
``make layout-png``                                                        ``doc/hb_array.png`` 112 kB,
                                                                           ``doc/hb_bitcell.png`` 31 kB
=========================================================================  ====================================

The device count is after parallel merging, so each tail's two footer fingers count
as one device. The extracted netlist ``build/extracted/hb_array.spice`` names the inner
nets in lower case (``vgnd15`` for VGND15), which ngspice does not distinguish. The
hold current is the worst of three patterns (all zeros, 1.63 nA; checkerboard 1.61 nA;
all ones 1.60 nA), with VGND15 at 113 mV.

The planted fault ``tests/faults/layout_shared_vgnd.patch`` draws the tail's VGND strap
in metal2 up to the VDD edge of the cell, so each pair of mirrored tails joins two words'
VGND rails across the shared VDD rail. On a patched copy,
``signoff run signoff/hb_array.toml --only drc,lvs -j 2`` found no violation in either
DRC deck, and LVS reported eight merged VGND nets (1115 nets in the layout against 1123
in the schematic).

5. Column slice
===============

``layout/hb_col.tcl`` draws ``hb_col``, the read and write periphery of one bit at the
bit-cell pitch of 2.98 um: the RBL precharge (``hb_pre``), the sense inverter with its
keeper (``hb_sense``), the output latch (``hb_olatch``) and the write driver with its BL
and BLB precharge (``hb_wdrv``). Its schematic, ``spice/hb_col.spice``, is a composite of
those four xschem leaves, so every device keeps its one file and its size comment. The
slice hangs below the array. Its top edge is the array's bottom edge, where the VSS rail
is shared and RBL, BL and BLB meet the array's metal2 at the same x. Sixteen slices abut
side by side. Their full-width metal1 lines (VSS, VDD, WEN, WPRE_N, PRE_N and LE) then
run across the whole column row.

Devices lie on their side. Diffusion runs down the slice, and every gate is a horizontal
poly line with its contact pad at the left edge. Each gate or diffusion-contact row
carries one short metal1 run to its net. Gates of one net with nothing between them are
joined by a poly spine beside the pads. The sense pfet and the Q driver pfet, W = 2 um
in the schematic, are drawn as two fingers of 1 um, so that the right margin stays free
for li bars. The write pull-downs keep one finger of 2 um. The slice is laid out in
three bands from the top:

- the write pull-downs and the data inverter's nfet, in the substrate under the array's
  VSS rail;
- every pfet in one n-well: the bitline and RBL precharges, the data inverter, the keeper,
  the sense pfet and the latch's pfets, with n-taps beside the upper VDD contacts and a
  tap rail below;
- the latch's nfets and the sense nfet, above a VSS rail at the bottom edge.

.. image:: hb_col.png

The lines that cross the slice vertically are listed below. The x positions are measured
from the slice's left edge.

==========  ========  =============  ==============================================
Net         Layer     x (um)         Extent
==========  ========  =============  ==============================================
BL          metal2    0.15 to 0.41   array edge to the bitline precharge
VDD         metal2    0.15 to 0.41   the n-well's VDD contacts and its tap rail
Q           metal2    0.15 to 0.41   latch output to the bottom edge
VSS         metal2    0.55 to 0.81   top rail to bottom rail
DN, SO      metal2    0.95 to 1.21   DN in the write band, SO from the keeper down
RBL         metal2    1.585 to 1.845 array edge to the sense nfet
D           metal2    1.985 to 2.245 data gates to the bottom edge
BLB, LE     metal2    2.57 to 2.83   BLB in the write band, LE in the latch band
X, Y, LEB   li        1.71 to 2.56   three bars through the latch band
Q           li        2.73 to 2.90   from the Q driver pfets to the Q driver nfet
==========  ========  =============  ==============================================

Every port is labelled on metal in the slice's top cell: BL, RBL and BLB at the top
edge and D and Q at the bottom edge in metal2, and WEN, WPRE_N, PRE_N, LE, VDD and VSS
at the left edge in metal1. The slice is 2.98 um wide and 34.48 um from the array edge
to the centre of its bottom rail, 113.3 um2 in its bounding box (the ``hb_col.area_um2``
figure of the sign-off run).

6. Column slice verification
============================

The checks below were run with the commands given. ``signoff/hb_col.toml`` (kind
analog) holds the slice's own corners, the same five as the specification's, and two
rows on the slice alone from ``benches/col_read.sp``. That bench reads a stored 1, then
a stored 0, through the read stacks of sixteen cells on RBL, drawn as kit nfets the size
of the bit cell's, with the array's RBL wire estimate and 20 fF on Q.

=========================================================================  ====================================
Command                                                                    Result
=========================================================================  ====================================
``make layout``                                                            ``build/layout/hb_col.gds``
``signoff run signoff/hb_col.toml -v``                                     DRC: no violation in either deck
                                                                           LVS: 26 devices and 11 ports match
                                                                           PEX: 52.3 fF of wiring capacitance
                                                                           col_read_bits 2 at every corner
                                                                           col_read_ns 2.13 ns at ss (limit
                                                                           2.5 ns, the read budget from the
                                                                           far RWL to Q)
                                                                           faults: planted fault caught by LVS
                                                                           SIGNOFF PASS
Magic, outside the project: the array with sixteen slices abutted below   full rules: no error
=========================================================================  ====================================

The array's bottom row and the sixteen slices were placed by hand in a scratch Magic
session (not committed) to check the abutment before the core is drawn. The core
script, its LVS across the joins and the LEF are not built yet.

The planted fault ``tests/faults/layout_col_keeper_gate.patch`` gives the keeper's gate
pad to the RBL track in place of SO. LVS of ``hb_col`` reports the unmatched nets.

The circuit fault ``tests/faults/sense_keeper_length.patch`` draws the keeper at
L = 0.15 um in the leaf and in the slice alike. It is listed in ``signoff/hb_col.toml``,
whose col_read_ns it breaks (4.46 ns at fs against 2.5 ns).

7. Row slice
============

``layout/hb_row.tcl`` draws ``hb_row``, one word's wordline drivers (``hb_wldrv``: the
select NOR of PA_N and PB_N, the two NAND gates with REN and WEN, and the RWL and WWL
drivers), in the periphery's strip style on a slice 4.27 um wide. The slice's top edge
meets the array's left edge, and the core places it a quarter turn clockwise (Magic's
orientation 90, mirrored as 90v in odd words), so that across the slice x runs down the
word. VDD runs along the slice's left edge and VSS along its right edge, each on metal1
and shared with the mirrored word beside it. RWL and WWL leave the top edge on metal1
at the array's wordline heights (0.355 to 0.585 um and 2.58 to 2.81 um above the
word's VSS rail). REN and WEN cross the slice on metal3 at one row each, so that in the
core they run through all sixteen words. PA_N and PB_N leave the bottom edge on metal2.
The driver pfets (W = 2 um in the schematic) are drawn as two fingers of 1 um. The slice
is 23.26 um long and 113.2 um2 in its bounding box.

``signoff/hb_row.toml`` runs ``benches/row_wl.sp`` on the slice alone. The bench drives
the selects and enables through 50 ohm, loads each wordline with the sixteen cells'
gates as one kit device and the array's wire estimate, and checks that both wordlines
rise with the word selected and that RWL stays below 100 mV with PA_N high. Its second
row holds the slower enable-to-wordline time to 1.0 ns, the plan's read budget from the
decoder to the far RWL.

8. Control block
================

``layout/hb_ctl.tcl`` draws ``hb_ctl`` in the core's lower left corner: below the row
slices, left of the column slices, 29.5 um by 34.48 um. Its schematic,
``spice/hb_ctl.spice``, is a composite of ``hb_ctrl``, ``hb_tailctl`` and two
``hb_predec``. The block is five sub-slices of strips side by side: the low and the
high predecoder, and ``hb_ctrl`` in three parts (clock enable and the two NAND gates;
the REN, WEN and LE drivers with the replica's NOR and its load; the replica's
inverters, the gated hold and the precharge NAND gates). The tail control's first
inverter sits in the third part and its last two stages below the first part. Each
sub-slice keeps its n-well 0.65 um inside its edges, so the wells of two sub-slices
never come closer than 1.3 um. Nets that pass from one sub-slice to another take
metal3, and every metal2 track lies on a 0.45 um pitch, so that any track can take a
via2. A VDD rail crosses the block at the height of the column slices' n-tap rail and
meets it.

The edges are fixed by the blocks around it. ``layout/hb_col.tcl`` and
``layout/hb_row.tcl`` each write the positions that the block meets
(``build/layout/hb_col.edge.tcl`` and ``hb_row.edge.tcl``), and the block reads them.

- Right edge: WEN, WPRE_N, PRE_N and LE on metal1 at the heights of the column slices'
  lines, and ACT on metal3.
- Top edge: REN and WEN on metal3 under the row slices' lines, and the eight
  predecoded lines on metal3, 0.75 um apart, at the foot of the predecoder channel.
- Bottom edge: CLK, WE, HOLD and A0 to A3 on metal2.

``signoff/hb_ctl.toml`` runs ``benches/ctl_cycle.sp`` on the block alone, with the
gates that each of its lines drives in the core as kit devices and the wires estimated.
Four cycles at four addresses check that each predecoder pulls exactly one line low, a
read and a write time the enables, and HOLD, raised with CLK low, must hold REN and WEN
low, both precharges on and ACT low (13 checks). Its second row holds the replica's
wordline-down time, CLK falling to PRE_N falling, to 5 ns, half of the low phase at
50 MHz.

9. Core
=======

``layout/hb_core.tcl`` places the array at the origin, the sixteen column slices below
it, the sixteen row slices left of it and the control block in the corner, all by
abutment. The only wires that it draws are straps:

- the eight predecoded lines on metal3 up a channel 0.5 um left of the row slices, and
  each word's two metal2 taps from its PA_N and PB_N pins to its lines (word w takes
  PL(w mod 4) and PH(w / 4));
- ACT on metal3 under the column slices from the control block to below the tail
  column, then metal2 up to the array's ACT pin;
- VDD on metal2 from the tail column's supply strap down to the column slices' n-tap
  rail.

Every pin of the core is labelled on metal at an edge: CLK, WE, HOLD, A0 to A3 and D0
to D15 and Q0 to Q15 on metal2 at the lower edge, and VDD and VSS on the tail column's
metal2 straps at the upper edge. Magic writes ``build/lef/hb_core.lef`` with the pins
on their own metal and an obstruction over the rest. The core is checked against
``spice/hb_core.spice``, which joins ``hb_periphery_drawn`` (the periphery typed without
its estimated wire loads, which the core draws as straps) and ``hb_array``.

.. image:: hb_core.png
