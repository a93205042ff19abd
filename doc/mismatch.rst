=========================
Mismatch benches
=========================

1. Design
=========

Matching decides the outcome in three places besides the hold SNM: the read stack
against the keeper and the sense trip point, the write access devices against the
pull-ups, and the wordlines-down replica in ``hb_ctrl`` against the far wordline
driver. Each gets a short bench of a few hundred devices at most, so that a project
row can run 30 fixed-seed mismatch samples at its worst corners in a few CPU-minutes.
Every bench uses the leaf netlists from ``build/xschem`` with the estimated wire loads
of ``spice/hb_periphery.spice`` and ``scripts/hb_netlists.tcl``, scaled by
``sw_fox_cap``. The wire loads are capacitance only, so a cell "at the end" of its
lines sits on the same node as the others. Bench inputs are driven through 50 ohm.
Every latch starts from .ic, from a start source that acts like .ic at the operating
point only, or from a write.

2. Benches
==========

The benches and what each holds are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Bench
     - Circuit
     - Stimulus and figures
   * - read_column
     - Word 15's ``hb_wldrv`` with its RWL and WWL, each loaded by the cell that is
       read, one device of W = 12.6 um for the gates of the other fifteen cells of
       the row, and 12.8 fF of wire. Sixteen cells on one RBL, where words 0 to 14
       store 0 so that their read stacks pull on RBL while a 1 is read, then
       ``hb_pre``, ``hb_sense``, ``hb_olatch`` into 20 fF and ``hb_wdrv`` on BL and
       BLB. 192 devices.
     - The cell starts at 1 and the latch at 0. The bench reads the 1, writes 0 and
       reads it, so Q moves both ways. REN and LE take 0.4 ns edges and WEN 0.6 ns,
       close to what ``hb_ctrl`` gives them at ss. access_ns runs from REN rising to
       the last Q crossing, 50 % to 50 %, the worse of both reads. bits_ok counts the
       correct reads (2).
   * - write_column
     - Word 15's ``hb_wldrv`` with the same row loads, ``hb_wdrv``, and the written
       cell with the other fifteen cells of the column on BL and BLB (a
       checkerboard, wordlines low). 174 devices.
     - A wordline pulse of 2.00 ns at 50 % writes 0 and then 1. write_ns runs from
       WWL rising to the written node at 90 % of VDD, the worse of both writes, as
       in the write bench. bits_ok counts the values kept after each pulse (2).
   * - wl_replica
     - ``hb_ctrl`` and ``hb_tailctl`` driven from CLK, WE and HOLD, word 15's
       ``hb_wldrv`` with its sixteen cells and tail, and the gates of the other
       words and columns on REN, WEN, LE, PRE_N, WPRE_N and ACT as one device each
       with source and drain on its rail. The cells' bitlines sit as a write of 1
       leaves them. 229 devices.
     - A read, a write, and a write with HOLD rising 0.1 ns after its CLK fall, as
       in func_ext. WE moves exactly t_h after the read. overlap_ns is the time the
       far WWL spends above VDD/2 while WPRE_N is low or HOLDI is high. The gaps
       from the far WWL (or RWL) falling through VDD/2 to WPRE_N falling, HOLDI
       rising and PRE_N falling are printed as well.

3. Rows
=======

The rows are listed below. Each runs 30 samples with seeds 1 to 30 at each of its
corners, and every sample must meet the limit.

.. list-table::
   :header-rows: 1
   :widths: 30 26 14 30

   * - Row
     - Figure
     - Limit
     - Corners
   * - read_column_bits_fs_ss
     - read_column.bits_ok
     - 2 bits or more
     - fs and ss
   * - read_column_access_fs_ss
     - read_column.access_ns
     - 8 ns or less
     - fs and ss
   * - write_column_fs
     - write_column.write_ns
     - 2.0 ns or less
     - fs (1.62 V, -40 C)
   * - wl_replica_overlap
     - wl_replica.overlap_ns
     - 0 ns or less
     - ss and ff

The read limit is the specification's 8 ns for read access, clock to data. The read
column starts its clock at REN, so it leaves out the path from CLK to REN, which the
wl_replica bench prints as clk_to_ren_ns. The overlap is a sum of non-negative
steps, so a clean run prints exactly 0.

A sample's draw depends on the order of the deck. Adding one wire capacitor whose
value uses ``sw_fox_cap`` above the read periphery changed the draws of the devices
below it, so an edit to a deck gives a new set of samples.

4. Results
==========

The figures below are from the schematic, with estimated wire loads, and come from
these commands, run from the project root with the bit cell's pull-ups at
W = 0.5 um::

    signoff sim signoff/hutbit.toml read_column --corner fs,ss --samples 30 -j 3 --out build/signoff-mm/read_column
    signoff sim signoff/hutbit.toml write_column --corner fs --samples 30 -j 3 --out build/signoff-mm/write_column
    signoff sim signoff/hutbit.toml wl_replica --corner ss,ff --samples 30 -j 3 --out build/signoff-mm/wl_replica

Every row was met in all 30 samples at each of its corners. The table gives the mean,
the worst sample and the standard deviation over the 30 samples. The worst is the
largest value for times and the smallest for gaps and counts.

.. list-table::
   :header-rows: 1
   :widths: 18 8 22 13 13 13 13

   * - Bench
     - Corner
     - Figure
     - Mean
     - Worst
     - Sigma
     - Unit
   * - read_column
     - fs
     - access_ns
     - 1.209
     - 1.370
     - 0.064
     - ns
   * - read_column
     - fs
     - access1_ns (1 after 0)
     - 0.384
     - 0.430
     - 0.018
     - ns
   * - read_column
     - fs
     - bits_ok
     - 2
     - 2
     - 0
     - bits
   * - read_column
     - ss
     - access_ns
     - 1.543
     - 1.727
     - 0.073
     - ns
   * - read_column
     - ss
     - access1_ns (1 after 0)
     - 0.510
     - 0.562
     - 0.020
     - ns
   * - read_column
     - ss
     - bits_ok
     - 2
     - 2
     - 0
     - bits
   * - write_column
     - fs
     - write_ns
     - 0.553
     - 0.611
     - 0.025
     - ns
   * - write_column
     - fs
     - write0_ns
     - 0.552
     - 0.603
     - 0.024
     - ns
   * - write_column
     - fs
     - write1_ns
     - 0.534
     - 0.611
     - 0.027
     - ns
   * - write_column
     - fs
     - bits_ok
     - 2
     - 2
     - 0
     - bits
   * - wl_replica
     - ss
     - overlap_ns
     - 0
     - 0
     - 0
     - ns
   * - wl_replica
     - ss
     - wpre_gap_ns
     - 0.688
     - 0.649
     - 0.016
     - ns
   * - wl_replica
     - ss
     - holdi_gap_ns
     - 0.745
     - 0.691
     - 0.026
     - ns
   * - wl_replica
     - ss
     - pre_gap_ns
     - 0.674
     - 0.642
     - 0.017
     - ns
   * - wl_replica
     - ss
     - clk_to_ren_ns
     - 0.597
     - 0.615
     - 0.011
     - ns
   * - wl_replica
     - ff
     - overlap_ns
     - 0
     - 0
     - 0
     - ns
   * - wl_replica
     - ff
     - wpre_gap_ns
     - 0.331
     - 0.320
     - 0.004
     - ns
   * - wl_replica
     - ff
     - holdi_gap_ns
     - 0.326
     - 0.309
     - 0.009
     - ns
   * - wl_replica
     - ff
     - pre_gap_ns
     - 0.322
     - 0.313
     - 0.005
     - ns

The slowest read, 1.73 ns at ss from REN, leaves 6.27 ns of margin to the 8 ns
limit, and adding the slowest CLK to REN of wl_replica at ss (0.62 ns) gives 2.34 ns. The reads of 0 set the access time in every sample. While the 1 is read,
RBL never fell more than 0.3 mV below VDD at either corner, because the unselected
stacks leak almost nothing cold. The slowest write takes 0.61 ns of its 2 ns pulse
(the wordline pulse measured 1.99 to 2.02 ns). The replica releases the bitline
precharge and HOLDI at least 0.31 ns after the far WWL falls through VDD/2. At ff,
where the gaps are shortest, the mean gap is more than 35 times its standard
deviation.

Before the pull-ups were widened from W = 0.42 um to 0.5 um, the same benches were
run once without mismatch at ss, fs and ff with
``--samples 0 --out build/signoff-mm/nominal``, to compare them with the whole-circuit
benches of that revision on the schematic array, which start from CLK. The figures
below are in ns and were not taken again after the change.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Corner
     - Short bench
     - Whole circuit
   * - read access (read_column from REN, plus clk_to_ren_ns)
     - ss
     - 1.525 + 0.595
     - 2.10
   * - write (write_column, write)
     - fs
     - 0.569
     - 0.558
   * - write (write_column, write)
     - ss
     - 0.523
     - 0.509
   * - WWL fall after CLK falls (wl_replica, read)
     - ss
     - 0.913
     - 0.92
   * - WWL fall after CLK falls (wl_replica, read)
     - ff
     - 0.479
     - 0.46

5. Run time
===========

Each run is one single-threaded ngspice process. Its time is taken from its deck to
the end of its log, averaged over the 30 samples of the first runs (pull-ups at
W = 0.42 um), and is listed
below in seconds. The whole ``signoff sim`` command's CPU time, from
``/usr/bin/time``, is given beside it.

.. list-table::
   :header-rows: 1
   :widths: 20 12 20 20 28

   * - Bench
     - Corner
     - Mean a run
     - Slowest run
     - Command, CPU
   * - read_column
     - fs
     - 3.5
     - 4.5
     - 205 s for 60 runs
   * - read_column
     - ss
     - 3.3
     - 3.6
     -
   * - write_column
     - fs
     - 2.1
     - 3.3
     - 64 s for 30 runs
   * - wl_replica
     - ss
     - 4.8
     - 6.9
     - 283 s for 60 runs
   * - wl_replica
     - ff
     - 4.6
     - 5.2
     -

The four rows therefore add about 9 CPU-minutes to a whole CI run.

6. Limits of the benches
========================

The row loads beside the measured cell are lumped gates with source and drain on a
rail. Such a gate is fully inverted whenever it is on, which slightly overstates the
load. The written cell has a whole word tail to itself, so the VGND bounce of
sixteen cells written at once is not present. The write bench still agrees with the
whole-circuit write within 0.02 ns. The read column leaves out ``hb_ctrl``, so REN,
LE and both precharges come from sources with edges close to those that wl_replica
measures at ss. No bench holds wire resistance, since the estimated wire loads are
capacitance only. The benches were run only at the corners of their rows and, for
the comparison above, once without mismatch at ss, fs and ff.
