=========================
Self-test co-simulation
=========================

1. Design
=========

The self-test runs on the transistor memory only outside CI. ``make cosim`` runs the
whole self-test, March C- and its checkerboard tail, once on the whole circuit in
ngspice at tt, 1.8 V and 27 C, with the
self-test's RTL (``rtl/hb_bist.sv``) running in Icarus through the XSPICE d_cosim model
(``simulation="ivlng"``). The memory is the schematic top of the all-words bench: the
typed schematic array with its wire loads (``spice/hb_array_sch.spice``), the test mux
of 22 kit ``mux2_1`` cells and the periphery, all at the deck's top level.

``spice/hb_bist_cosim.spice`` is a second view of ``hb_bist`` with exactly the pins of
``spice/hb_bist_reset.spice``, so either view fits ``spice/hutbit_test.spice``. Its
parts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Function
   * - adc_bridge
     - CLK, TEST and Q[15:0] against VSS, threshold VDD/2, 1 ps delay
   * - d_cosim
     - ``hb_bist.vvp``, compiled from ``rtl/hb_bist.sv`` with its 1 ns/1 ps
       timescale, 1 ps output delay
   * - dac_bridge
     - A[3:0], D[15:0], WE, HOLD and PASS, 0 V and VDD with 0.2 ns edges, VDD/2 while
       unknown
   * - output stages
     - three kit ``dlygate4sd3_1`` and one ``buf_2`` on each of the 23 outputs, so
       that the memory sees real edges and drive

The bridges and d_cosim default to 1 ns of delay each, and are set to 1 ps so that the
launch delay comes from transistors. The RTL launches its outputs on the falling CLK
edge with no delay, while the memory needs them unchanged for t_h = 1.5 ns after that
edge. The routed self-test (``build/flow``, ``6_final.v``) meets this with three or
four ``dlygate4sd3_1`` and a ``clkdlybuf4s15_1`` behind each output register, and the
view keeps three of them ahead of a ``buf_2``. In a 300 ns development run of this
bench with extra saved nodes, CORE_WE and CORE_A0 at the mux outputs moved 1.49 ns
after CLK fell through VDD/2, and the written wordline fell 0.50 ns after it.

d_cosim hands Icarus the module's ports in declaration order, inputs to its input
vector and outputs to its output vector, each bus from its most significant bit. This
was checked with a small probe module of a 4-bit input and output before the view was
written. Icarus sees no TEST edge at time 0, so the self-test's reset comes from the
falling CLK edges while TEST is low.

The view adds 690 MOSFETs, which brings the whole circuit to 4,059 (2,336 in the
array, 769 in the periphery, 264 in the test mux).

2. Bench
========

``benches/cosim.sp`` drives every pin through 50 ohm with 0.2 ns edges and loads Q and
PASS with 20 fF. CLK runs at 50 MHz and rises at 10 + 20k ns. A, D, WE and HOLD are
held low, and TEST rises at 65 ns. Every cell starts at 1, so that {w0} flips each of
them, and every read latch starts at 0 (``spice/latches_ic_sch.spice``, with the
schematic periphery's hierarchical names). Both are set by start sources, which force
their nodes at the operating point only, as .ic does, at a small part of its cost in
ngspice.

TEST powers the self-test's rail; TEN follows once VDDT is up and power-good has
risen, and the clear flip-flop lets go on the next falling CLK edge. The bench
measures that release on TEST_CLEAR_N, and the self-test's two-stage synchroniser
releases its registers two falling edges later, at R. Its access k then rises at
R + 30 + 20k ns, and the bench counts every access from there, so the timeline follows
the run and not a fixed clear. The march runs as listed below, with H =
2^HOLD_CYCLES_LOG2.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Element
     - Accesses
     - Reads checked at the pins
   * - {w0}
     - 0 to 15
     - none
   * - up(r0,w1)
     - 16 to 47
     - 0 in each word
   * - hold
     - H rising edges
     - none
   * - up(r1,w0)
     - 48 + H to 79 + H
     - 1 in each word
   * - down(r0,w1)
     - 80 + H to 111 + H
     - 0 in each word
   * - down(r1,w0)
     - 112 + H to 143 + H
     - 1 in each word
   * - {r0}
     - 144 + H to 159 + H
     - 0 in each word
   * - {w CB}
     - 160 + H to 175 + H
     - none
   * - hold
     - H rising edges
     - none
   * - {r CB, w ~CB}
     - 176 + 2H to 207 + 2H
     - CB in each word: 0x5555 in even words, 0xAAAA in odd ones
   * - hold
     - H rising edges
     - none
   * - {r ~CB}
     - 208 + 3H to 223 + 3H
     - ~CB in each word

The self-test samples Q on the falling edge after each read and compares it one cycle
later, so PASS is launched 30 ns after the last access rises. Besides PASS, the bench
checks Q at the pins 14 ns after every read's CLK rise, with the output latch closed,
which gives an account of the 112 reads (1,792 bits) that does not rely on the
self-test's own compare. It also prints the edges of CORE_HOLD and ACT in the first
hold and of CORE_HOLD in the other two, the peak of VGND15 in the first hold and the
time from HOLD falling to the next CLK rise. The transient runs to the PASS that a
release as late as 1 us would give; a later release fails the run.

3. Hold length
==============

The self-test holds three times for 2^20 CLK cycles, 21 ms at 50 MHz each, so that VGND
reaches its hold level before the cells are read back. That is 63 ms of toggling CLK on
the whole circuit's MOSFETs, far beyond what ngspice can run here, so ``make cosim`` compiles the RTL
with ``-Phb_bist.HOLD_CYCLES_LOG2=4``, holds of 16 cycles (0.32 us). The run log and
this note state the shortened length.

The run therefore checks the entry and exit of each hold on transistors: HOLD rising
right after the last write of the element before it, the footers opening, CLK toggling
while the part is in hold, HOLD falling in the low phase, and the first reads after the
wake, in March C- and in the tail. It does not check retention at a settled VGND,
because VGND rises for only 0.32 us. The leak bench, the retention SNM rows and the
model's hold checks cover retention, and the shortened holds stand in for the real
ones in no claim.

4. Commands
===========

The run is made from the project root::

    make cosim

which builds the netlists and runs ``tclsh scripts/cosim.tcl``. The script compiles
the RTL into ``build/cosim/hb_bist.vvp``, copies every subcircuit that the run's
netlist places and does not define from the kit's ``sky130_fd_sc_hd`` SPICE library
into ``build/cosim/cells.spice`` (the clear and select flip-flops, the clock gate's
and2, the PASS isolation cell, the test mux's mux2 cells and the delay cells and
buffers of the self-test's view), and stops with the cell's name where the kit has
none. It writes ``build/cosim/run.sp`` with the kit's combined tt models loaded file by
file as the sign-off decks do, ``.option klu`` and ``set num_threads=1``, and runs
ngspice once in ``build/cosim``. The log is ``build/cosim/cosim.log``. The options
``-hold LOG2`` (4 unless given) and ``-cut NS`` change the hold length and end the
transient early, and ``-report`` prints the outcome of the last run again.

The script exits non-zero if ngspice fails or its outcome can't be read. A self-test
that fails (PASS low at the end) is an outcome, which the script prints as FAILED and
still exits 0, because the run itself completed.

ngspice lowers trtol to 1 when XSPICE devices are present. The bench sets it back to
the default of 7 used by every other bench, because 1 took 1.7 times the transient CPU
time in a 300 ns development run while the edges above moved by less than 15 ps.

5. Results
==========

Both runs below used the benches, scripts and RTL of revision e5378ab, on the
schematic: the typed schematic array with its estimated wire loads, the xschem
periphery from ``build/xschem`` and the kit cells, at tt, 1.8 V and 27 C. Their CPU
times are those of one single-threaded ngspice process with the Icarus image that it
loads, as the script prints them.

A cut-down run, with holds of 64 cycles, stopped at 800 ns to check the netlist and the
release::

    tclsh scripts/cosim.tcl -hold 6 -cut 800

It found R, the falling edge on which the self-test's registers leave reset, at
540 ns, in 468 CPU-seconds (4.46 s a cycle of transient). The whole run then ran once::

    make cosim

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Figure
     - Whole run, holds of 16 cycles
   * - Simulated time
     - 0 to 6510 ns (325.5 cycles)
   * - CPU time
     - 2014 s (33.6 min), wall 2348 s beside other runs
   * - Setup, initial point, transient
     - 8 s, 41 s, 1965 s (6.04 s a cycle)
   * - R, registers out of reset
     - CLK fall at 540 ns
   * - Holds (CORE_HOLD high)
     - 1521.77 to 1842.10 ns, 4401.77 to 4722.10 ns, 5361.77 to 5682.10 ns
   * - ACT low in the first hold
     - 1521.77 to 1842.22 ns
   * - Wake
     - HOLD fell 7.90 ns before the next CLK rise
   * - Pin reads as the test expects
     - 1,792 of 1,792 bits
   * - PASS at the end
     - 1.800 V

The whole run passed. PASS rose through VDD/2 at 6021.76 ns, 1.76 ns after the falling
CLK edge at 6020 ns that launches it, 298 CLK cycles after TEST rose: 25 cycles of
power-up, clear and reset release, 224 accesses, three holds of 16 cycles and one cycle
of compare. Each hold began 0.77 ns after a falling edge, as the first one does, and
lasted 16 cycles. The self-test found no miscompare, and every one of the 112 reads
checked at the pins returned what the test expects. The run's log gives 5990 ns as the
launch edge: the bench of that revision left out the 30 ns from the last access to the
launch of PASS, which the bench now adds; the edge above is the one that the timeline
of section 2 gives.

6. Open items
=============

The run covers tt only. The other corners would cost about 34 CPU-minutes each and
were not run. The launch delay of the view's output stages stands in for the routed
self-test's hold buffers, and the routed netlist itself was not simulated.
