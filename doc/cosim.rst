=========================
Self-test co-simulation
=========================

1. Design
=========

The self-test runs on the transistor memory only outside CI. ``make cosim`` runs the
whole March C- once on the whole circuit in ngspice at tt, 1.8 V and 27 C, with the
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
held low, and TEST rises at 65 ns, after three falling CLK edges. Every cell starts at
1 from .ic, so that {w0} flips each of them, and every read latch starts at 0 from .ic.

The self-test leaves reset on the falling edge at 100 ns, and its access k rises at
130 + 20k ns. The march runs as listed below, with H = 2^HOLD_CYCLES_LOG2.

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

The self-test samples Q on the falling edge after each read and compares it one cycle
later, so PASS is launched 30 ns after the last access rises. Besides PASS, the bench
checks Q at the pins 14 ns after every read's CLK rise, with the output latch closed,
which gives an account of the 80 reads (1,280 bits) that does not rely on the
self-test's own compare. It also prints the edges of CORE_HOLD and ACT, the peak of
VGND15 in the hold and the time from HOLD falling to the next CLK rise.

3. Hold length
==============

The self-test holds for 2^18 CLK cycles, 5.2 ms at 50 MHz, so that VGND reaches its
hold level before the cells are read back. That is 5.2 ms of toggling CLK on 4,059
MOSFETs, far beyond what ngspice can run here, so ``make cosim`` compiles the RTL with
``-Phb_bist.HOLD_CYCLES_LOG2=6``, a hold of 64 cycles (1.28 us). The run log and this
note state the shortened length.

The run therefore checks the hold entry and exit sequence on transistors: HOLD rising
right after the last write of up(r0,w1), the footers opening, CLK toggling while the
part is in hold, HOLD falling in the low phase, and the first reads after the wake. It
does not check retention at a settled VGND, because VGND rises for only 1.28 us. The
leak bench and the model's hold check cover retention, and the shortened hold stands
in for the real one in no claim.

4. Commands
===========

The run is made from the project root::

    make cosim

which builds the netlists and runs ``tclsh scripts/cosim.tcl``. The script compiles
the RTL into ``build/cosim/hb_bist.vvp``, copies ``mux2_1``, ``dlygate4sd3_1`` and
``buf_2`` from the kit's ``sky130_fd_sc_hd`` SPICE library into
``build/cosim/cells.spice``, writes ``build/cosim/run.sp`` with the kit's combined tt
models loaded file by file as the sign-off decks do, ``.option klu`` and
``set num_threads=1``, and runs ngspice once in ``build/cosim``. The log is
``build/cosim/cosim.log``. The options ``-hold LOG2`` and ``-cut NS`` change the hold
length and end the transient early, and ``-report`` prints the outcome of the last run
again.

The script exits non-zero if ngspice fails or its outcome can't be read. A self-test
that fails (PASS low at the end) is an outcome, which the script prints as FAILED and
still exits 0, because the run itself completed.

ngspice lowers trtol to 1 when XSPICE devices are present. The bench sets it back to
the default of 7 used by every other bench, because 1 took 1.7 times the transient CPU
time in a 300 ns development run while the edges above moved by less than 15 ps.

5. Results
==========

Both runs below are on the schematic: the typed schematic array with its estimated
wire loads, the xschem periphery from ``build/xschem`` and the kit cells, at tt, 1.8 V
and 27 C, with a hold of 64 CLK cycles. Their CPU times are those of one
single-threaded ngspice process with the Icarus image that it loads, as the script
prints them. Setup is the netlist expansion before the initial point, which every run
pays once.

The cut-down run stopped after the first two elements, to measure the time a cycle::

    tclsh scripts/cosim.tcl -cut 1090

The whole run then ran once, on the netlists that ``make cosim`` had just built::

    tclsh scripts/cosim.tcl

The figures of both runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Cut-down run
     - Whole run
   * - Simulated time
     - 0 to 1090 ns (54.5 cycles)
     - 0 to 4650 ns (232.5 cycles)
   * - CPU time
     - 757 s (12.6 min)
     - 1675 s (27.9 min)
   * - Setup, initial point
     - 334 s, 32 s
     - 330 s, 31 s
   * - Transient
     - 392 s, 7.19 s a cycle
     - 1313 s, 5.65 s a cycle
   * - Pin reads as the march expects
     - 256 of 256 bits
     - 1,280 of 1,280 bits
   * - PASS at the end
     - 0 V (not yet due)
     - 1.800 V

The whole run passed. PASS rose through VDD/2 at 4621.71 ns, 1.7 ns after the falling
CLK edge at 4620 ns that launches it, 228 CLK cycles after TEST rose. That is the
count of the timeline in section 2, with three cycles of reset release, 160 accesses,
64 cycles of hold and one cycle of compare. The self-test found no miscompare, and
every one of the 80 reads checked at the pins returned what the march expects. The
process held about 3.9 GB resident from the end of the setup onwards.

The script of the whole run stopped with a Tcl error after it had printed the CPU
time, PASS and the pin reads, because it misread the format of ngspice's measure
lines. The other figures here were read from that run's log. The corrected script
prints the same figures with ``-report`` from a copy of that log, to which the exit
status and CPU time that the earlier revision printed but did not log were added.

The hold entry and exit are listed below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time or level
   * - CLK falls after the last write of up(r0,w1)
     - 1080 ns
   * - CORE_HOLD rises through VDD/2
     - 1081.74 ns
   * - ACT falls through VDD/2, footers off
     - 1081.81 ns
   * - CORE_HOLD falls through VDD/2
     - 2361.79 ns
   * - ACT rises through VDD/2, footers on
     - 2362.05 ns
   * - First CLK rise after the hold
     - 2370 ns, 8.21 ns after CORE_HOLD fell (t_wake limit 5 ns)
   * - Highest VGND15 during the hold
     - -8.6 mV

CORE_HOLD stayed high for 1280.05 ns, which is 64 cycles, and every read of
up(r1,w0) returned the 1s written before the hold. VGND15 never rose above VSS during
the hold. At 27 C a word leaks far too little to lift VGND within 1.28 us (90 %
settling takes 2.37 ms at tt, doc/datasheet.rst section 6.2), so this run shows that the tails
open and close around the hold in the right order and that the data survive the
sequence, and nothing about retention at the hold level of VGND.

A first attempt through ``make cosim`` was stopped by the kernel's out-of-memory
killer at 1.01 us of simulated time, while other simulations held most of the
machine's 23 GB. It produced no outcome of the self-test.

6. Open items
=============

The run covers tt only. The other corners would cost the same 28 CPU-minutes each
and were not run. The launch delay of the view's output stages stands in for the
routed self-test's hold buffers, and the routed netlist itself was not simulated.
