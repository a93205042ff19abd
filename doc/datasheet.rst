=====================================================
Hutbit 16 x 16 always-on register memory, SKY130
=====================================================

1. Description
==============

Hutbit is a 16-word by 16-bit register memory for the always-on domain of a SKY130
power-management IC. It keeps trim and sequencing state through sleep with the clock
stopped, so its figure of merit is the current that it draws while retaining data.
Each bit is a 10T cell with a cross-coupled latch, its own write access pair on
complementary bitlines, and a private three-transistor read stack on a single-ended read
bitline. The latches of each word return to a virtual ground (VGND). In operation a
wide footer shorts VGND to VSS, and in hold the footer opens and a diode-connected
NMOS clamps VGND about 0.1 V above VSS when hot and 0.25 V when cold. The raised VGND
cuts the leakage of the array to about 1.6 nA at ff, 1.98 V and 85 C.

The periphery is static CMOS: a predecoded 4-to-16 NAND-NOR decoder, clocked precharge
of each read bitline, a skewed sense inverter with a keeper, a write driver of two
NMOS pull-downs with the bitlines precharged high, and an inverter chain from the hold
input to the footers. A March C- self-test in SystemVerilog reaches the memory through
22 kit mux2 cells when TEST is high and reports on PASS. The memory core is drawn in
Magic: the bit-cell array with its tails, sixteen column slices, sixteen row slices and
the control block, abutted into ``hb_core`` with its LEF. The leaf cells are xschem
schematics, and the drawn blocks' schematics are hand-written SPICE composites of them.
The test mux, the self-test's header, power-good detector and PASS isolation stay SPICE
beside the core, and the self-test keeps the routed GDS of its stock flow as a second
block on its own rail; neither is part of the drawn core.

Every figure in this sheet names where it comes from: the drawn core (array and
periphery extracted by Magic with capacitance only), the extracted array with the
periphery on its schematic, the schematic (xschem netlists with estimated wire loads),
or the real-number model. Sections 1 to 5, the rows of section 6.5 and section 8 come
from one ``.ci/run`` on a clean clone of revision 07e874f, run here on 2026-12-25 with an
empty HOME, on the drawn core, except the SNM rows, which are all by DC butterfly from
the run of d75239b, and the rows that name that run. The per-corner table of the
whole macro's standby current in section 6.4 comes from the earlier clean-clone run of
revision 0a8a7cb (2026-12-24), on the extracted array with the periphery on its
schematic, and says so where it stands; it was not taken again on the drawn core. The
README's results table gives every row from the later clean-clone run of fe9b515
(2026-12-26), which ended ``SIGNOFF PASS`` for every configuration; sections 3.3, 6.3,
6.5, 6.6 and 9 give the retention step's figures and the runs that made them.

2. Pins
=======

The pins are listed below. Every input but CLK is static.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V, one domain; in hold it may fall to the retention level vret
       (1.14 to 1.26 V, section 6.5)
   * - VSS
     - supply
     - ground and substrate
   * - CLK
     - input
     - clock from the tester or the system, up to 50 MHz, 50 % duty
   * - A[3:0]
     - input
     - word address
   * - D[15:0]
     - input
     - write data
   * - WE
     - input
     - 1 writes, 0 reads
   * - HOLD
     - input
     - 1 retains data with the footers open, wordlines low and bitlines parked high
   * - TEST
     - input
     - 1 powers the self-test's rail and runs the March C- self-test; 0 switches the
       rail off and clears the self-test
   * - Q[15:0]
     - output
     - last word read, specified into 20 fF
   * - PASS
     - output
     - 1 once the self-test has finished with no miscompare, 0 whenever the self-test
       is off or still in its clear; specified into 20 fF

3. Operation
============

3.1 Access cycle
----------------

While CLK is low every read bitline and both write bitlines of each column are
precharged, all wordlines are low and the decoder settles on A. When CLK rises the read
or write wordline of the addressed word rises. A read discharges the read bitline of
every bit that stores 0, the sense inverter trips, and the output latch, which is open
only in the high phase of a read, passes the word to Q. Q holds at all other times. A
write pulls BL or BLB of each column low while the write wordline is high. When CLK
falls the wordlines fall first, and the precharges start only once a replica of the
wordline driver is low, so that a precharge never overlaps a high write wordline.

3.2 Hold
--------

HOLD rises while CLK is low. The control block passes it on only once the wordlines are
down, then holds every wordline low and every precharge on, and the tail control opens
the footers. Each VGND then rises until the leakage of its 16 cells equals the clamp
current. CLK is ignored in hold. HOLD falls while CLK is low, the footers pull VGND down,
and the first access may start t_wake later.

3.3 Self-test
-------------

The self-test sits on its own rail, VDDT, behind a header from VDD, and everything
that decides when it may act is on VDD (section 6.4). While TEST is low the header is
off, a discharge device holds VDDT at VSS, the self-test draws nothing, and the mux and
PASS are held on the pins' side. TEST rising turns on a weak header device, and once
VDDT is within about a threshold of VDD the main device follows. A power-good detector
on VDD then raises the enable TEN, which held the self-test's clear until then. The
first falling CLK edge after TEN releases the clear, and the next one hands the core to
the self-test and opens the PASS isolation, so TEST may rise at any point of the cycle
and no power-up state of the self-test reaches the core or PASS. From TEST rising to
TEN takes 0.43 to 0.67 us at ff and ss (section 6.4), so a tester keeps CLK running and
WE and HOLD low on the pins while it raises TEST. TEST falling drops TEN at once, which
clears the select and clamps PASS to 0, and an access in progress at that moment is
undefined. Once selected, the self-test drives A, D, WE and HOLD through the test mux
and runs March C- on solid backgrounds followed by a checkerboard tail:

.. list-table::
   :header-rows: 1
   :widths: 8 30 22 40

   * - Step
     - Element
     - CLK cycles at 50 MHz
     - What it holds or checks
   * - 1
     - {w0}
     - 16
     - every cell written 0
   * - 2
     - up(r0,w1)
     - 32
     - reads 0, writes 1, word 0 to 15
   * - 3
     - hold
     - 2^20 (20.97 ms)
     - every cell holds 1
   * - 4 to 6
     - up(r1,w0), down(r0,w1), down(r1,w0)
     - 96
     - March C-'s transitions in both address orders
   * - 7
     - {r0}
     - 16
     - reads 0
   * - 8
     - {w CB}
     - 16
     - CB: 0x5555 in even words, 0xAAAA in odd words
   * - 9
     - hold
     - 2^20 (20.97 ms)
     - every cell holds its CB value; each bit's neighbours in its word and column
       hold the other
   * - 10
     - {r CB, w ~CB}
     - 32
     - reads CB, writes ~CB, so every bit moves against its neighbour in the word
   * - 11
     - hold
     - 2^20 (20.97 ms)
     - every cell holds its ~CB value
   * - 12
     - {r ~CB}
     - 16
     - reads ~CB

Every cell thus holds 1 twice and 0 once, each for 2^20 CLK cycles with the tails
engaged. Each hold is entered and left as the first one is: HOLD rises right after the
last write of the element before it, A is held at word 0 and CLK keeps counting, and
HOLD falls in a low phase so that the next access starts t_wake later. The hold length
is twice the slowest settling of VGND at the production test temperature of 27 C: one
word and its tail at ss and 1.62 V bring VGND within 10 mV of its hold level in 9.04 ms
(row bist_hold_settle, limit 10.48 ms, half of one hold). A tester colder than 27 C
stops CLK low during each hold for longer, since the hold counts CLK cycles. The
self-test launches and compares on the falling edge of CLK and compares each read one
cycle after it is sampled; PASS rises after the last read of {r ~CB} only if nothing
miscompared, and stays low otherwise.

The whole test takes the three holds (3 x 2^20 cycles), 224 access cycles and a few
cycles of reset release and compare: about 3,145,960 CLK cycles, 62.92 ms at 50 MHz.

Faults that the sequence covers, each with a case of the bist bench that PASS low
catches (section 9.1): a stuck-at bit, a transition fault, a coupling fault between two
words, an address fault, a cell that loses its 1 in hold, a cell that loses its 0 in
hold, a coupling between two bits of one word, and a cell that loses its 0 only while
it holds CB's 0 in the tail's first hold. In the bist bench the model's energy count
stood at 1,176 pJ when PASS rose on the good memory.

4. Timing
=========

The pin timing is listed below. The figures are from the read bench on the drawn core
at each corner of the run of 07e874f. The read access limit is the specification's, and
the others follow from the pin timing below.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 10 16

   * - Parameter
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
   * - read access, CLK rise to the last Q crossing (ns)
     - 2.56
     - 4.39
     - 1.88
     - 3.08
     - 3.37
     - 8 at most
   * - t_wake, HOLD fall to VGND within 10 mV of VSS (ns)
     - 1.35
     - 2.31
     - 0.99
     - 1.72
     - 1.60
     - 5 at most
   * - RWL fall, CLK fall to the far RWL at VDD/2 (ns)
     - 1.21
     - 1.98
     - 0.93
     - 1.50
     - 1.43
     - none
   * - WWL fall, CLK fall to the far WWL at VDD/2 (ns)
     - 1.19
     - 1.95
     - 0.91
     - 1.48
     - 1.40
     - none

A, D, WE and HOLD must be stable from t_su = 1 ns before CLK rises until t_h = 1.5 ns
after CLK falls. HOLD rises and falls only while CLK is low, and falls at least 5 ns
before the next rise. t_wake runs from the HOLD pin through the test mux, from the DC
hold state. On the drawn core the far wordlines fall up to 1.98 ns after CLK falls, at
ss, later than t_h. Inputs that move at t_h are harmless because the wordline drivers
gate the selects with REN and WEN, which have fallen by then. The project row
function_hold_time moves A, D and WE exactly t_h after each fall at ss and ff and reads
back every bit. The margin at ss is small, about 0.13 ns in 30 mismatch samples of
the replica bench (doc/failures, "Control path twice as slow on the drawn periphery").
The drawn control block is about twice as slow as its schematic under the same loads
(0.74 against 0.36 ns from CLK to REN at tt), since the wires of its small gates are
several times their gate load.

5. Electrical characteristics
=============================

The run of 07e874f on the drawn core gave, at the worst corner of each row: read
access 4.39 ns (ss), write 0.966 ns (ss), hold leakage 1.63 nA (ff), power at 10 MHz
45.1 uW (tt), standby of the whole macro 19.3 nA (ff) and 8.23 nA at vret, model
against transistors 0.73 %. The tables below give every row of that run at each corner
where it runs, except the SNM rows and the rows that name the run of d75239b. The
Netlist column says what each row ran on: "drawn" is the drawn array and periphery
(column slices, row slices and control block), each extracted by Magic with capacitance
only; "drawn array only" the drawn array alone; "drawn periphery" a bench of one column
or one word of drawn periphery around schematic bit cells; "schematic" xschem netlists
with estimated wire loads.

5.1 Specification rows
----------------------

Every row of the specification is listed below with its limit and its figure at each
corner where it runs. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors
and capacitors high), ff (1.98 V, 85 C, resistors and capacitors low), sf (fast nfets,
slow pfets, 1.62 V, 85 C) and fs (slow nfets, fast pfets, 1.62 V, -40 C).

.. list-table::
   :header-rows: 1
   :widths: 22 12 8 8 8 8 8 14 12

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - Netlist
     - Status
   * - function_tt, function (bits)
     - 128
     - 128
     - 128
     - 128
     - 128
     - 128
     - drawn
     - met
   * - function_all_words (bits)
     - 512
     - 512
     - 512
     - 512
     - 512
     - 512
     - schematic array, drawn periphery
     - met
   * - read_access (ns)
     - 8 at most
     - 2.56
     - 4.39
     - 1.88
     - 3.08
     - 3.37
     - drawn
     - met
   * - hold_snm, mean - 3 sigma, 1.62 V, worse of -40 C and 85 C, DC butterfly, run of d75239b (mV)
     - 100 at least
     - 487
     - 482
     - 498
     - 442
     - 538
     - schematic
     - met
   * - write_2ns (ns)
     - 2 at most
     -
     - 0.966
     -
     -
     -
     - drawn
     - met
   * - hold_leakage, ff, 1.98 V, 85 C (nA)
     - 500 at most
     -
     -
     - 1.63
     -
     -
     - drawn
     - met
   * - hold_leakage_stretch (nA)
     - 100 at most
     -
     -
     - 1.63
     -
     -
     - drawn
     - met (stretch)
   * - array_hold_leakage, array alone (nA)
     - 500 at most
     -
     -
     - 1.63
     -
     -
     - drawn array only
     - met
   * - power_10mhz (uW)
     - 100 at most
     - 45.1
     -
     -
     -
     -
     - drawn
     - met
   * - model_read_access (%)
     - 15 at most
     - 0.73
     -
     -
     -
     -
     - model against drawn
     - met
   * - bist_bench (failed checks)
     - 0
     - 0
     -
     -
     -
     -
     - model
     - met
   * - bist_reset (unknown outputs)
     - 0
     - 0
     -
     -
     -
     -
     - RTL
     - met
   * - flow_violations
     - 0
     - 0
     -
     -
     -
     -
     - routed
     - met
   * - flow_setup_slack (ns)
     - 0 at least
     - 1.613
     -
     -
     -
     -
     - routed, slow and fast
     - met
   * - flow_hold_slack (ns)
     - 0 at least
     - 0.248
     -
     -
     -
     -
     - routed, slow and fast
     - met

The hold leakage is the worst of the checkerboard, all ones and all zeros, each after a
2 ms hold with all 256 bits retained. The hold SNM was lowest at -40 C at every corner.
The slack rows come from the routed self-test at its slow and fast corners, not from a
transistor corner, and are listed under tt because that is where signoff places them.

5.2 Project rows
----------------

The project adds the rows below, from its design review and its mismatch benches.

.. list-table::
   :header-rows: 1
   :widths: 30 14 26 16 14

   * - Row
     - Limit
     - Figure (corner)
     - Netlist
     - Status
   * - function_hold_time (bits)
     - 128
     - 128 (ss and ff)
     - drawn
     - met
   * - write_2ns_fs (ns)
     - 2 at most
     - 0.684 (fs)
     - drawn
     - met
   * - hold_retained_bits (bits)
     - 256
     - 256 (ff)
     - drawn
     - met
   * - array_retained_bits (bits)
     - 256
     - 256 (ff, array alone)
     - drawn array only
     - met
   * - hold_leakage_temperature (nA)
     - 500 at most
     - 0.375 (ff, 55 C), 0.720 (ff, 70 C)
     - drawn
     - met
   * - hold_snm_start_bits (bits)
     - 16
     - 16 (every corner, 30 samples)
     - schematic
     - met
   * - powerup (bits)
     - 32
     - 32 (tt, ss, ff at 1.62 V)
     - drawn
     - met
   * - read_column_bits_fs_ss (bits)
     - 2
     - 2 (fs and ss, 30 samples)
     - drawn periphery
     - met
   * - read_column_access_fs_ss (ns)
     - 8 at most
     - 2.73 (ss, 30 samples)
     - drawn periphery
     - met
   * - write_column_fs (ns)
     - 2 at most
     - 0.651 (fs, 30 samples)
     - drawn periphery
     - met
   * - wl_replica_overlap (ns)
     - 0
     - 0 (ss and ff, 30 samples)
     - drawn periphery
     - met
   * - macro_standby (nA)
     - 20 at most
     - 19.3 (ff), 0.41 (tt)
     - drawn
     - met
   * - macro_standby_retention (nA)
     - 10 at most
     - 8.23 (ff, 1.26 V)
     - drawn
     - met
   * - hold_leakage_corners (nA)
     - 500 at most
     - 1.97 (sf)
     - drawn
     - met
   * - retention_leakage (nA)
     - 100 at most
     - 1.34 (ff, 1.26 V)
     - drawn
     - met
   * - retention_bits (bits)
     - 64
     - 64 (every corner)
     - drawn
     - met
   * - retention_wordline_mv (mV)
     - 100 at most
     - 0.0033 (sf)
     - drawn
     - met
   * - retention_snm, DC butterfly, run of d75239b (mV)
     - 100 at least
     - 204 (sf, -40 C, 30 samples)
     - schematic
     - met
   * - retention_snm_start_bits, run of d75239b (bits)
     - 16
     - 16 (every corner, 30 samples)
     - schematic
     - met
   * - retention_floor, 1.0 V, DC butterfly, run of d75239b (mV)
     - 100 at least
     - 143 (sf, -40 C, 30 samples)
     - schematic
     - met
   * - bist_hold_settle, ss, 1.62 V, 27 C, run of d75239b (ms)
     - 10.48 at most
     - 9.04
     - schematic
     - met
   * - test_power_up (mV)
     - 16 at most
     - 8.26 (ff, run of d75239b)
     - schematic
     - met
   * - test_power_up_clear (bits)
     - 3
     - 3 (ss and ff)
     - schematic
     - met
   * - pass_isolated (checks)
     - 4
     - 4 (ss and ff)
     - schematic
     - met
   * - bist_power_up (cases)
     - 0 at most
     - 0 (Icarus)
     - RTL
     - met

6. Retention
============

6.1 Hold current
----------------

The hold current of the array, with tails and parked bitlines and without the
periphery, is taken after each of three patterns (checkerboard, all ones, all zeros)
has been written, HOLD has risen and VGND has settled for 2 ms. It counts only with
all 256 bits retained and VGND15 moving less than 1 mV over the last 0.2 ms. The plot
shows the worst pattern at ff and 1.98 V against temperature. Below about 50 C, VGND
needs longer than the bench's 2 ms hold to settle at ff, so the bench gives no figure
there and the plot stops at 55 C. Section 6.4 gives the hold current from the DC hold
point from -40 C to 85 C.

.. image:: plots/hold_leakage_temperature.png

6.2 VGND settling
-----------------

The plot shows the VGND of one word after HOLD rises at tt, 1.8 V and 27 C, from the
model bench's tail run (schematic cells with the extracted VGND capacitance). VGND
reaches 90 % of its DC hold level of 164 mV in 2.37 ms. At ss and -40 C the settle bench, run by
hand on the schematic, gives 30 ms.

.. image:: plots/vgnd_settling.png

6.3 Hold static noise margin
----------------------------

The hold SNM is taken on one word of schematic cells in hold at 1.62 V, with its VGND at
the DC hold level, from the butterfly of one cell, and reported as the mean less three
standard deviations of 30 fixed-seed mismatch samples. Every SNM figure is a DC
butterfly (``benches/butterfly.spice``): VDD and VGND are solved, VGND is held, and one
storage node is forced by a ``dc`` sweep of 100 points while the other is read, then
the other way round. Each butterfly is swept at gmin 1e-16 and 1e-17 (3.2e-17 and
1e-17 for the retention states), and the figure counts only once the lower gmin moves
it by less than 2 mV; each run's log gives gmin
times VDD beside the current of the pull-up that holds Q high. A 1 ms transient sweep,
which the benches used before, is not quasi-static cold and erred by up to 102 mV
either way at 1.14 V (doc/snm_methods.rst). The plot shows the 30 butterflies at sf
and -40 C.

.. image:: plots/hold_butterfly.png

6.4 Standby current of the whole macro
--------------------------------------

In sleep the macro holds data with HOLD high, CLK stopped and TEST low. The self-test
then sits on its own rail VDDT behind the header ``hb_header``, whose discharge device
holds VDDT at VSS, so the self-test's 223 gates draw nothing and the header leaks
across the whole supply. Everything that stays on VDD is the array, the periphery, the
test mux, the power-good detector ``hb_pgood``, the clear and select flip-flops, the
clock gate and the PASS isolation cell.

The standby bench takes the whole macro (the drawn core: array and periphery extracted)
with the self-test as the gates of the project's synthesis of ``rtl/hb_bist.sv``,
typed into ``spice/hb_bist_gates.spice`` by ``scripts/hb_bist_gates.tcl`` (CI retypes
it and compares). That netlist is the synthesis alone: the stock flow's port buffers,
hold-delay cells and clock tree are not in it. The bench solves the DC hold point of
the checkerboard with each latch's high node and each read latch held through it,
runs 2 us, and prints the array's current and the whole macro's current from VDD only
when all 256 bits are retained and no VGND moved by 1 mV. It does so at vret and then
at the corner's VDD, starting that operating point from the one at vret (README,
section 2.2).

Starting point. On revision b3a4754, whose self-test sat on VDD with TEST as its only
clear, the same bench (run by hand on a copy of that revision with this bench and gate
netlist added, ``signoff sim signoff/hutbit.toml standby``) gave:

==============================  ==============  ==============
Corner                          array (nA)      whole macro (nA)
==============================  ==============  ==============
ff, 1.98 V, 85 C                1.61            34.5
tt, 1.8 V, 27 C                 0.063           0.913
==============================  ==============  ==============

The self-test's gates in reset were thus 23.7 nA of the 34.5 nA at ff. The plan's
estimate of about 246 nA counted the routed block's 318 cells, a third of them
hold-delay and clock buffers that this netlist does not hold, each with its inputs low.

With the self-test switched off, the clean-clone run of 0a8a7cb gave the figures below
at each corner. That run had the extracted array with the periphery on its schematic,
and its whole-macro figures are lower than those of the macro as shipped: on the drawn
core (clean-clone run of 07e874f) the whole macro draws 19.3 nA at ff and 8.23 nA at
ff's vret, against the table's 11.5 and 5.83 nA, and 0.41 nA at tt, against 0.288 nA.
The array's own figures at ff and sf are the same in both runs. The other corners were
not taken on the drawn core.

==========================  ===========  ============  ===============  ===============
Corner                      array (nA)   macro (nA)    array at vret    macro at vret
                                                       (nA)             (nA)
==========================  ===========  ============  ===============  ===============
tt, 1.8 V, 27 C             0.063        0.288         0.012            0.028
ss, 1.62 V, -40 C           0.0074       0.058         0.0017           0.0018
ff, 1.98 V, 85 C            1.61         11.5          1.32             5.83
sf, 1.62 V, 85 C            1.97         5.53          1.80             4.25
fs, 1.62 V, -40 C           0.0064       0.060         0.0017           0.0051
==========================  ===========  ============  ===============  ===============

The rows are macro_standby (20 nA or less), macro_standby_retention (10 nA or less) and
hold_leakage_corners (the array, 500 nA or less), all met at every corner in both runs.
vret is 1.2 V at tt, 1.14 V at ss, sf and fs, and 1.26 V at ff. At ff the drawn core's
19.3 nA is the array's 1.6 nA and about 17.7 nA of periphery, test mux, enable,
isolation and header (doc/failures, "Standby current up on the drawn periphery").

The plot shows the worst case, ff at 1.98 V, against temperature, from the standby bench
run by hand on revision cfed114 (``signoff sim signoff/hutbit.toml standby --corner ff
--at temp=0,27,55,85``, drawn core). Unlike the leak bench of section 6.1, it takes
the hold from the DC point, so it needs no settling time. At ff and -40 C that DC point
of the whole macro does not converge (ngspice was still in gmin stepping after 13
minutes), so that point enters the hold as the leak bench does (``--at temp=-40 --at
entry=1``): the operating point is solved with the footers on, HOLD rises at 2 ns, and
the currents are read over the last 4 ms of a 40 ms run, once all 256 bits are retained
and no VGND moves by 1 mV. It gave 1.25 nA for the whole macro and 0.083 nA for the
array, with VGND15 at 286 mV. The ff curve: 1.25 nA at -40 C, 1.34 nA at 0 C, 1.60 nA
at 27 C, 3.51 nA at 55 C and 19.3 nA at 85 C. The typical standby current of the whole
macro, tt, 1.8 V and 27 C, is 0.41 nA on the drawn core (clean-clone run of 07e874f).
The -40 C figures at ss and fs in the table above are the schematic periphery's.

.. image:: plots/standby_temperature.png

Entering test. TEST rising turns on the header's weak device (W = 0.42 um, L = 1 um),
which charges VDDT and its 5 pF of decoupling over about half a microsecond; once VDDT
is within about a threshold of VDD a long nfet turns the main device (W = 50 um, L = 0.5
um) on over some 100 ns, and the second detector raises TEN with VDDT within about 0.4 V
of VDD. The header bench feeds VDD through 10 ohm with 1.9 pF, the macro's own VDD
capacitance (AC analysis of the whole macro in hold at tt, rounded down), and runs
the self-test's gates on VDDT at 50 MHz (clean-clone run of d75239b, with the 223
gates of the self-test with its checkerboard tail):

==========================================  ========  ========
Figure                                      ss        ff
==========================================  ========  ========
TEST rising to VDDT at 90 % of VDD (us)     0.680     0.425
TEST rising to TEN (us)                     0.670     0.425
VDD droop when TEST rises (mV)              3.55      8.26
VDDT droop at the self-test's clock edges   52.5      122.8
(mV)
VDDT where the clear lets go (% of VDD)     99.2      99.8
flip-flops low as the clear lets go         3 of 3    3 of 3
==========================================  ========  ========

The VDD droop when TEST rises has a limit of 16 mV, 1 % of the lowest supply, so that
the always-on loads that share the rail see no more than that when a tester raises
TEST; the row test_power_up holds it at ss and ff. The VDDT droop is the dip at the
clock edges of the running self-test, recovered within a few ns through the main
device.

6.5 Retention mode
------------------

The always-on rail may fall to a retention level vret (1.14 to 1.26 V) while the macro
holds. The sequence:

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Step
     - Pins
     - Condition
   * - 1
     - HOLD rises, CLK low, TEST low
     - VDD within 1.62 to 1.98 V; HOLD timing as in section 4
   * - 2
     - VDD falls to vret; HOLD stays high and TEST low, both with the rail
     - slew 0.1 V/us or less
   * - 3
     - VDD at vret
     - any time
   * - 4
     - VDD rises back into 1.62 to 1.98 V
     - slew 0.1 V/us or less
   * - 5
     - HOLD falls, CLK low
     - t_ret = 1 us or more after VDD is back in range
   * - 6
     - first access
     - t_wake after HOLD falls (section 4)

The rows (clean-clone run of 07e874f, drawn core for the whole circuit; the SNM rows
from the run of d75239b, schematic cells, DC butterflies):

==============================  ===============  ==========================================
Row                             Limit            Figure
==============================  ===============  ==========================================
retention_bits                  64 bits          64 bits at every corner, with all 256
                                                 latches held at the end of the stay
retention_wordline_mv           100 mV or less   3.3 uV at most (sf), every corner
retention_snm                   100 mV or more   204 mV (sf, -40 C), mean - 3 sigma of 30
                                                 samples, DC; 235 to 404 mV at the other
                                                 corners and ends
retention_snm_start_bits        16 bits          16 bits at every hold point, every sample
retention_floor                 100 mV or more   143 mV (sf, -40 C), 1.0 V, mean - 3 sigma
                                                 of 30 samples, DC; 165 to 333 mV at the
                                                 other corners and ends
retention_leakage               100 nA or less   1.34 nA, ff, 1.26 V, 85 C, 256 bits
                                                 retained
macro_standby_retention         10 nA or less    8.23 nA, ff (section 6.4)
==============================  ===============  ==========================================

The retention bench runs step 1 from the DC hold point of the checkerboard at the
corner's VDD, ramps at 0.1 V/us to vret, stays 20 us, ramps back, lets HOLD fall 1 us
later and reads words 0, 5, 10 and 15 (64 bits); it counts all 256 latches from their
nodes at the end of the stay. The retention SNM is the worst of three states at vret:
the hold settled there, and the hold solved at either end of the access supply (1.62
and 1.98 V, since HOLD may rise anywhere in that range) with VGND left at that level, as
it is after a ramp (VGND moves by 1 mV/us or less through the clamp). VGND settles
higher at 1.98 V, so that state is the worst at every corner; retention_floor takes it
at 1.0 V. One ss
run outside CI (``signoff sim signoff/hutbit.toml retention_ramp --corner ss --at
vdd=1.62``, schematic word, nominal) holds for 2 ms at 1.62 V from VGND at 0 V, where
VGND reached 25.6 mV, and then ramps to 1.14 V: the ramp coupled VGND down to -200 mV
through the cells, and the DC butterfly there gives 430.8 mV (revision e1256d4). The lagging state of the row,
VGND held at its settled access-supply level, is thus the harder of the two.

The periphery at the retention floor. The whole circuit's retention bench was run once
outside CI with vret = 1.0 V, 0.14 V below the lowest retention level, at ss and ff
(``signoff sim signoff/hutbit.toml retention --corner ss,ff --at vret=1.0``, drawn array
and periphery extracted with capacitance, revision e5378ab): every one of the 256
latches held through the ramps and the stay, the four words read back after the wake
(64 bits), and no wordline rose above 6.0 uV at ss or 4.5 uV at ff.

The plot shows the hold current against the supply at ff and 85 C, from the standby
bench run by hand on revision cfed114 (``signoff sim signoff/hutbit.toml standby
--corner ff --at vdd=1.26,1.4,1.62,1.8,1.98``, drawn core): the whole macro draws
8.23 nA at 1.26 V, 9.59 nA at 1.4 V, 12.3 nA at 1.62 V, 15.2 nA at 1.8 V and 19.3 nA at
1.98 V.

.. image:: plots/standby_supply.png

6.6 Data-retention voltage
--------------------------

``make retention-voltage``, outside CI, takes the retention SNM of one cell by DC
butterfly (``benches/retention_drv.sp``: 50 points a curve, gmin 3.2e-17 and 1e-17, then
3.2e-18 and 1e-18, each read only where the two levels above it differ by 2 mV or more)
with VGND lagging from the higher of its 1.62 V and 1.98 V levels, the worse state at
every corner in the retention_snm rows. It runs 30 mismatch samples at VDD in hold from
1.14 V down in 50 mV steps, at every corner and both temperature ends, and stops a
corner at the first step that fails the data-retention test, or at 0.64 V. Two figures
are given for each:

- the data-retention voltage: the lowest VDD at which mean - 4.5 sigma of the SNM is
  above 0, one part in a thousand with a failing bit among 256 cells;
- the retention floor: the lowest VDD at which mean - 3 sigma is 100 mV or more, the
  margin that the specification asks of the hold at 1.62 V.

A sample that gives no figure fails its step. "Or lower" marks a corner whose last step,
0.64 V, still passed.

The table comes from one whole run of ``make retention-voltage`` on revision e8c3f94,
which ran every chain to its end in 48 minutes on 8 cores, with 30 samples at every step.
The figures are schematic (xschem cell and tail).

.. list-table::
   :header-rows: 1
   :widths: 10 10 18 18 44

   * - Corner
     - Temp.
     - Data-retention voltage
     - Retention floor
     - Where each corner stopped
   * - tt
     - -40 C
     - 0.79 V
     - 0.84 V
     - at 0.74 V one sample of 30 gave no figure: its SNM still moved 2.0 mV from gmin
       3.2e-18 to 1e-18. The other 29 gave mean - 4.5 sigma 50 mV, so the figure is
       bounded by the bench, not by the cell
   * - tt
     - 85 C
     - 0.64 V or lower
     - 0.64 V or lower
     - lowest step (mean - 4.5 sigma 99 mV at 0.64 V)
   * - ss
     - -40 C
     - 0.84 V
     - 0.89 V
     - at 0.79 V two samples of 30 gave no figure (2.4 and 2.9 mV from 3.2e-18 to
       1e-18); the other 28 gave mean - 4.5 sigma 63 mV, bounded by the bench as at tt
   * - ss
     - 85 C
     - 0.64 V or lower
     - 0.64 V or lower
     - lowest step (mean - 4.5 sigma 94 mV)
   * - ff
     - -40 C
     - 0.64 V or lower
     - 0.84 V
     - lowest step (mean - 4.5 sigma 19 mV)
   * - ff
     - 85 C
     - 0.64 V or lower
     - 0.64 V or lower
     - lowest step (mean - 4.5 sigma 104 mV)
   * - sf
     - -40 C
     - 0.74 V
     - 0.94 V
     - at 0.69 V four samples of 30 gave curves that are not inverter curves, and the
       other 26 gave mean 16.5 mV and mean - 4.5 sigma -21 mV: the cell fails here
   * - sf
     - 85 C
     - 0.64 V or lower
     - 0.79 V
     - lowest step (mean - 4.5 sigma 35 mV)
   * - fs
     - -40 C
     - 0.84 V
     - 0.84 V
     - at 0.79 V one sample of 30 gave no figure (2.8 mV from 3.2e-18 to 1e-18); the
       other 29 gave mean - 4.5 sigma 126 mV, bounded by the bench as at tt
   * - fs
     - 85 C
     - 0.64 V or lower
     - 0.64 V or lower
     - lowest step (mean - 4.5 sigma 163 mV)

Hot, every corner keeps its data down to the lowest step of 0.64 V. Cold, the SNM falls
by about 23 mV for each 50 mV of VDD, set by the VGND that lags from 1.98 V (260 to
340 mV), and sf is the worst corner: its floor is 0.94 V, 0.06 V under the row
retention_floor's 1.0 V, and its data-retention voltage is 0.74 V, where mean - 4.5 sigma
is 10 mV; at 0.69 V it fails. At tt, ss and fs, cold, the bench bounds the figure: one or
two samples at the next step still moved by 2 mV or more at gmin 1e-18, so the step
counts as failed, and those figures are conservative (the other samples of those steps
pass with 50 mV or more). In the run before this one, with three gmin levels, the same
happened at ss at 0.94 V and at fs at 0.84 V, and tt, ff and sf cold were stopped by hand
at 0.74 V. ``build/retention_voltage/steps.dat`` holds every step's mean and sigma.

The plot shows the mean and mean - 4.5 sigma against VDD in hold at sf, the corner with
the lowest cold SNM, at both temperature ends; its point at 0.69 V and -40 C is of the
26 samples that gave a figure.

.. image:: plots/retention_voltage.png

7. Real-number model
====================

``model/hutbit_model.sv`` models the whole macro, test mux and self-test included, for
records too long for the transistors. Its parameters are listed below with the values
that the model bench wrote at tt in the run of 07e874f, from block simulations of the
drawn core (the extracted array, column slice, row slice and control block).

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Parameter
     - Value
     - Block simulation
   * - T_CLK_WL_NS
     - 1.224
     - CLK rise to the far read wordline at VDD/2: periphery, test mux and a cut of the extracted array (the far word and bit whole, every tail)
   * - T_WL_Q_NS
     - 1.319
     - far read wordline to Q into 20 fF, worst of 0 after 1 and 1 after 0: one column with its wordline driver, precharge, sense and output latch on the array cut
   * - T_WL_FALL_NS
     - 1.204
     - CLK fall to the far wordline at VDD/2, worse of RWL and WWL
   * - T_WAKE_NS
     - 1.346
     - HOLD pin fall to VGND15 within 10 mV of VSS
   * - T_WRITE_NS
     - 0.137
     - write wordline at VDD/2 to the latch crossing, worse of writing 1 and 0
   * - E_READ_PJ
     - 6.09
     - supply energy of the whole circuit over one 20 ns read cycle
   * - E_WRITE_PJ
     - 3.80
     - supply energy of the whole circuit over one 20 ns write cycle that flips all 16 bits
   * - I_HOLD_NA
     - 0.0645
     - sixteen times the settled hold current of one word (schematic cells, extracted VGND capacitance)
   * - T_SETTLE_US
     - 2368
     - HOLD rise to VGND at 90 % of its DC hold level, the same word

The block runs took 374 s of CPU and the transistor read 406 s. The bist bench reads
the same set from ``model/hutbit_typical.params``, a copy of the file that the model bench
writes.

The read access of the model is T_CLK_WL_NS + T_WL_Q_NS. The model gives X on Q, or
writes X, for an access that starts less than T_WAKE_NS after HOLD falls. A hold
shorter than T_SETTLE_US keeps the data, prints a note and leaves the flag
``vgnd_reached_hold`` low. At tt the model's read access is 2.543 ns against
2.562 ns for the transistor read of the whole circuit (drawn core), an error of
0.73 %, against the specification's 15 %.

8. Layout
=========

The core is drawn in Magic by one script a block (doc/layout.rst): the array with its
tails (``layout/hb_array.tcl``), the column slice at the bit pitch
(``layout/hb_col.tcl``), the row slice at the word pitch (``layout/hb_row.tcl``), the
control block (``layout/hb_ctl.tcl``), and the core that abuts them and draws the
straps between them (``layout/hb_core.tcl``). Each block and the whole core pass the
kit's KLayout DRC deck and Magic's full rules with no error and match their schematics
in LVS; the core matches 3,105 devices and 41 ports. Magic writes the core's LEF
(``build/lef/hb_core.lef``), with the pins on their own metal and an obstruction over
the rest. The sizes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Block
     - Size (um)
     - Area (um2)
   * - column slice, bit pitch, array edge to its lower rail
     - 2.98 x 34.48
     - 102.8
   * - row slice, word pitch
     - 23.26 x 4.27
     - 99.3
   * - control block
     - 29.5 x 34.48
     - 1,017
   * - core, bounding box (LEF size)
     - 80.78 x 103.14
     - 8,332

The core is 80.78 um wide (the control block and row slices 29.5 um, the array with its
tails 51.08 um, and the n-well margin) and 103.14 um tall (the array 68.32 um, the
column slices 34.48 um, and the rails' and wells' overhang), against the plan's budget
of about 110 x 110 um. The array's own sizes follow.

.. image:: hb_core.png

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Size (um)
     - Area (um2)
   * - bit cell
     - 2.98 x 4.27
     - 12.72
   * - tail
     - 3.4 x 4.27
     - 14.52
   * - array with tails, bounding box
     - 51.48 x 68.86
     - 3,545

.. image:: hb_array.png

9. Verification
===============

9.1 Self-test logic
-------------------

The self-test was taken through the kit's stock OpenROAD flow on sky130hd at 50 MHz,
with the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries, a 5 % derate,
and its outputs held to the memory's t_su and t_h. In the run by hand on revision
e1256d4 (``tclsh flow/flow.tcl``) it placed and routed 370 cells (503 with taps), with
no routing, DRC or antenna violation and no unrouted net among its 400 routed nets. The
worst setup slack, 1.794 ns, was at the slow corner, and the worst hold slack, 0.251 ns,
at the fast corner. The slack comes from the flow's own extraction, used at both timing
corners. The clean-clone run's figures are in the README.

The self-test bench runs the self-test on the model at 50 MHz with the typical
parameters. PASS rises on the good memory after three holds of exactly 2^20 cycles, each
entered after its element (up(r0,w1), {w CB}, {r CB, w ~CB}) and each one in which the
model's VGND reached its hold level, and with TEST raised 1 ns and 0.1 ns before, at, and
0.1 ns and 1 ns after a falling edge. PASS stays low for each injected memory fault: a
stuck-at bit, a transition fault, a coupling fault between two words, an address fault,
a cell that loses its 1 during a hold, a cell that loses its 0 during a hold, a rise of
one bit that sets its neighbour in the word, and a cell that loses its 0 in the tail's
first hold alone (where it holds CB's 0; it holds 1 in the other two holds). The last
three are caught only by the checkerboard tail. No case of the bench is a listed miss.
The self-test compares Q with ``!=``, so an unknown Q from the model counts as a match
in its own verdict, and the bench catches it with its own check of Q at every compare.
The reset test in Icarus counted no unknown output after reset, and the twelve
power-up cases of bist_power_up kept PASS at 0 until the last read of {r ~CB}.

9.2 Whole test on transistors
-----------------------------

``make cosim``, outside CI, runs the whole self-test, March C- and its checkerboard tail,
in ngspice at tt, 1.8 V and 27 C on the schematic memory (typed schematic array with
wire loads, xschem periphery, test level with the self-test's rail), with the
self-test's RTL in Icarus through d_cosim and kit delay cells and buffers on its
outputs (doc/cosim.rst). Each of the three holds is shortened to 16 CLK cycles, because
3 x 2^20 cycles of a toggling clock on the whole circuit is far beyond ngspice here, so
the run checks the entry and exit of each hold on transistors and not retention at a
settled VGND. The one whole run (benches of revision e5378ab) passed: PASS rose at
6021.76 ns, 1.76 ns after its launch edge and 298 CLK cycles after TEST, the self-test
found no miscompare, and all 1,792 bits of the 112 reads matched the test at the pins.
The holds began 0.77 ns after their falling edges, and HOLD fell 7.90 ns before the
next CLK rise. The run took 33.6 CPU-minutes. No other corner was run.

9.3 Planted faults
------------------

Each planted fault is a patch that signoff applies to a copy of the project. All seven
were caught in the clean-clone run of d75239b. The write-driver fault left every one of
30 samples at fs without a write of 0, the hold-length fault gave 90 failed checks in
the bist bench, and the tail fault 18: 16 accesses out of the test's order in each of
its fourteen cases, and in retention_loses_0 and coupling_in_word a fault that never
acted and PASS high at the end (the breakdown is from the same patch run by hand with
``tclsh tools/bist.tcl`` on a clone with the same RTL and bench, which also gave 18).

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Fault
     - Slip
     - Caught by
   * - layout_shared_vgnd
     - the tail's VGND strap reaches the shared VDD edge, so mirrored words share one VGND
     - LVS of hb_array
   * - wdrv_data_gate
     - the BL pull-down of ``hb_wdrv`` is gated by D instead of DN, so no 0 is written
     - write_column_fs
   * - layout_col_keeper_gate
     - the column slice's keeper has its gate pad on the RBL track in place of SO
     - LVS of hb_col
   * - sense_keeper_length
     - the keeper of ``hb_sense`` is drawn at L = 0.15 um in place of 1 um, in the leaf
       and in the column slice
     - col_read_ns of the column slice
   * - bist_hold_low_byte
     - the hold elements of ``hb_bist`` end on the low byte of their counter, 256 cycles
     - bist_bench
   * - bist_tail_no_inverse
     - the checkerboard tail writes and reads CB where it should use ~CB, so each cell
       holds one value in both of the tail's holds and no bit moves against its
       neighbour
     - bist_bench
   * - iso_sleep_inverted
     - the PASS isolation takes TEN inverted in place of the select, so it passes PASS
       outside test and clamps it in test
     - pass_isolated

The keeper fault also moves the model. The model bench run at tt on a copy of the
project with that patch applied (``signoff sim signoff/hutbit.toml model --corner tt``,
outside CI, on the drawn core) gave T_WL_Q_NS = 1.735 ns against 1.319 ns, and a read
access of 2.958 ns in the model against 2.983 ns on the transistors. read_error_pct
stays at 0.83 %, because the model and the transistors move together. On the drawn core
every read under mismatch still returns the right bit with the patch, so the fault is
caught by the column slice's read budget: ``signoff run signoff/hb_col.toml --only
faults`` gave col_read_ns = 4.46 ns at fs against its 2.5 ns limit, as the clean-clone
run of d75239b did. Before the
periphery was drawn, 8 of the read column's 60 samples at fs and ss gave no read of 0
with the patch applied.

10. Limitations
===============

The points below bound what this sheet claims.

* The memory core (array and periphery) is drawn, and every transistor bench
  simulates the drawn blocks from their extractions. The wires between blocks that the
  core draws as straps (ACT and the eight predecoded lines) are not in any block's
  extraction, so the whole-circuit benches carry estimated loads for them. The test
  mux, the header, the detector and the PASS isolation are simulated from their SPICE,
  and the self-test from its gates or RTL; the self-test was placed and routed only as
  a block on its own.
* The transistor benches of the access cycle hold TEST low and use a view of the
  self-test at its reset level, kit tie cells on every output
  (``spice/hb_bist_reset.spice``). The standby and header benches run the self-test as
  its synthesised gates on VDDT, and the isolation bench as a view with every output
  high. The whole self-test runs on transistors only in ``make cosim``, outside CI, at
  tt, with each of its three holds shortened to 16 cycles (section 9.2).
* The level that joins the self-test, the header, the detector and the mux is SPICE;
  its LVS with VDDT as a net of its own waits for it to be drawn.
* The model holds one parameter set for one corner and has no supply or temperature
  input. CI makes the set at tt only. The model does not check t_su and t_h at the pins.
* At ff the leak bench gives no hold current below about 50 C, and at the cold
  corners none at all, because VGND needs longer than its 2 ms hold to settle (about
  30 ms at ss and -40 C). The standby bench takes the hold current from the DC hold
  point at every corner and temperature instead (section 6.4).
* The bit cell is 12.72 um2, 6 % over the plan's goal of 12 um2.
* The self-test's slack is taken with the flow's own extraction at both timing
  corners, with no separate minimum and maximum RC.
* The retention mode is shown for ramps of exactly 0.1 V/us and a 20 us stay; a slower
  ramp or a longer stay is covered by the DC hold points at vret (standby bench,
  retention SNM), not by a transient.
* Each SNM is the butterfly of one cell of its word, taken at the VGND levels that the
  word's hold points give. A word solved again with VGND held at a lagging level does
  not converge in every sample, so the other fifteen cells are checked at the hold
  points only, not at vret with VGND lagging. The retention floor's curves have 50
  points, which at sf and -40 C gave 4.7 mV less than 100 points.
* The data-retention voltage is judged in 50 mV steps of VDD in hold, on 30 samples,
  at 50 points a curve, with the VGND lagging from the access supply; below 0.64 V no
  step was run (section 6.6).
* ff at -40 C reaches its standby hold point only through the leak bench's entry
  (section 6.4); its DC hold point does not converge.
