=========================
Hutbit crossings
=========================

1. Crossings
============

Hutbit is signed off at five locked corners: tt (1.8 V, 27 C), ss (1.62 V,
-40 C, resistors and capacitors high), ff (1.98 V, 85 C, resistors and capacitors low),
sf (1.62 V, 85 C) and fs (1.62 V, -40 C). The specification allows 1.62 to 1.98 V and
-40 to 85 C with no trim, so each process corner can also meet the other ends of both
ranges, and the kit's passives can sit at the end opposite to the transistors. Before the
corners count as closed, the shortest bench of each block was run once at the nine
crossings below, outside CI. The passive corner scales ``sw_fox_cap``, and with it every
estimated wire load, by 1.19 (high) or 0.81 (low). The sf and fs corners take the kit's
nominal passives.

=========  =======  ==========  ===========  ================  =====================
Crossing   Process  Supply (V)  Temperature  Resistors and     Configuration and
                                (C)          capacitors        corner
=========  =======  ==========  ===========  ================  =====================
1          ss       1.62        -40          high              hutbit.toml, ss
2          ff       1.62        85           low               hutbit.toml, ff
3          ff       1.98        -40          low               hutbit.toml, ff
4          ss       1.98        85           high              hutbit.toml, ss
5          fs       1.98        -40          nominal           hutbit.toml, fs
6          ss       1.98        -40          high              hutbit.toml, ss
7          sf       1.98        85           nominal           hutbit.toml, sf
8          ff       1.98        85           high              crossings.toml,
                                                               ff_res_cap_high
9          ss       1.62        -40          low               crossings.toml,
                                                               ss_res_cap_low
=========  =======  ==========  ===========  ================  =====================

Crossing 1 is the locked ss corner itself. Crossings 1 to 7 move the supply and the
temperature of a locked corner with ``--at``. Crossings 8 and 9 need the passives at the
other end, so ``doc/crossings.toml`` includes ``signoff/hutbit.toml`` and adds the corners
ff_res_cap_high and ss_res_cap_low. It lies outside ``signoff/``, so CI does not run it,
and ``signoff validate doc/crossings.toml`` accepts it.

2. Benches
==========

The benches and the blocks that each holds are listed below. The short benches simulate
the xschem netlists of the leaf cells with their estimated wire loads. The read and leak
benches hold the whole circuit, with the array extracted from its layout (capacitance
only) and the periphery on its schematic. The layout is the one redrawn for the W = 0.5 um
pull-ups, with a bit cell of 2.98 x 4.27 um.

============  ==========================================  ===========  ============================
Bench         Blocks                                      View         Figures judged
============  ==========================================  ===========  ============================
snm           hb_bitcell, hb_tail (one word in hold)      schematic    hold_snm_mv >= 100 mV,
                                                                       start_bits = 16
settle        hb_bitcell, hb_tail (one word in hold)      schematic    start_bits = 16,
                                                                       end_bits = 16
read_column   hb_wldrv, hb_pre, hb_sense, hb_olatch,      schematic    bits_ok = 2,
              hb_wdrv, 16 cells                                        access_ns <= 8 ns
write_column  hb_wdrv, hb_wldrv, 16 cells                 schematic    write_ns <= 2.0 ns,
                                                                       bits_ok = 2
wl_replica    hb_ctrl, hb_tailctl, hb_wldrv, word 15      schematic    overlap_ns = 0
read          whole circuit, the only bench besides the   extracted    access_ns <= 8 ns,
              function benches that holds hb_predec       array        t_wake_ns <= 5 ns,
                                                                       start_bits = 256
leak          whole circuit in hold                       extracted    hold_na <= 500 nA,
                                                          array        retained_bits = 256,
                                                                       vgnd_drift_mv < 1
============  ==========================================  ===========  ============================

The limits on hold SNM, read access, the 2 ns write and hold leakage are the
specification's, and t_wake_ns is held to the 5 ns wake time of the pin timing. The
specification sets hold leakage at ff, 1.98 V and 85 C only, and hold SNM at 1.62 V, so
at the other crossings these limits are applied as bars, not as rows that are due there.

3. Commands
===========

Every run was made from the project root. ``make crossings`` builds the netlists and the
layout and then runs ``tclsh scripts/crossings.tcl``. The script's table holds the
crossings of section 1, four groups of benches and the crossings at which each group runs.
It makes one ``signoff sim`` command for each crossing and group, 31 in all, writes the run
to ``build/crossings/crossingN_GROUP`` and the printed output to
``build/crossings/crossingN_GROUP.txt``, and goes on after a command that ends with status
1, as one does when a row is missed or not measured. Group names given to the script
(short, read, leak and mismatch) run those groups alone. At crossing 1 the script runs the
four commands below::

    signoff sim signoff/hutbit.toml snm settle read_column write_column wl_replica --corner ss --at vdd=1.62 --at temp=-40 --samples 0 -j 3 --out build/crossings/crossing1_short
    signoff sim signoff/hutbit.toml read --corner ss --at vdd=1.62 --at temp=-40 -j 3 --out build/crossings/crossing1_read
    signoff sim signoff/hutbit.toml leak --corner ss --at vdd=1.62 --at temp=-40 -j 3 --out build/crossings/crossing1_leak
    signoff sim signoff/hutbit.toml snm read_column --corner ss --at vdd=1.62 --at temp=-40 --samples 30 -j 3 --out build/crossings/crossing1_mismatch

The other crossings change ``--corner`` and ``--at`` as in section 1, and crossings 8 and 9
name ``doc/crossings.toml`` in place of ``signoff/hutbit.toml``. The mismatch group runs at
crossings 1, 4, 5 and 6.

``make crossings`` was not run as a whole for the figures below. The short and mismatch
groups were run by ``tclsh scripts/crossings.tcl short mismatch``, and crossing 1's read and
leak by the script itself. The read and leak at crossings 2 to 9 were run with the script's
commands but with ``-j 1``, four commands at a time in the order below, and their printed
output was kept in the same .txt files::

    signoff sim signoff/hutbit.toml read --corner ff --at vdd=1.62 --at temp=85 -j 1 --out build/crossings/crossing2_read
    signoff sim signoff/hutbit.toml read --corner ff --at vdd=1.98 --at temp=-40 -j 1 --out build/crossings/crossing3_read
    signoff sim signoff/hutbit.toml read --corner ss --at vdd=1.98 --at temp=85 -j 1 --out build/crossings/crossing4_read
    signoff sim signoff/hutbit.toml read --corner fs --at vdd=1.98 --at temp=-40 -j 1 --out build/crossings/crossing5_read
    signoff sim signoff/hutbit.toml read --corner ss --at vdd=1.98 --at temp=-40 -j 1 --out build/crossings/crossing6_read
    signoff sim signoff/hutbit.toml read --corner sf --at vdd=1.98 --at temp=85 -j 1 --out build/crossings/crossing7_read
    signoff sim doc/crossings.toml read --corner ff_res_cap_high --at vdd=1.98 --at temp=85 -j 1 --out build/crossings/crossing8_read
    signoff sim doc/crossings.toml read --corner ss_res_cap_low --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/crossing9_read
    signoff sim signoff/hutbit.toml leak --corner ff --at vdd=1.62 --at temp=85 -j 1 --out build/crossings/crossing2_leak
    signoff sim signoff/hutbit.toml leak --corner ff --at vdd=1.98 --at temp=-40 -j 1 --out build/crossings/crossing3_leak
    signoff sim signoff/hutbit.toml leak --corner ss --at vdd=1.98 --at temp=85 -j 1 --out build/crossings/crossing4_leak
    signoff sim signoff/hutbit.toml leak --corner fs --at vdd=1.98 --at temp=-40 -j 1 --out build/crossings/crossing5_leak
    signoff sim signoff/hutbit.toml leak --corner ss --at vdd=1.98 --at temp=-40 -j 1 --out build/crossings/crossing6_leak
    signoff sim signoff/hutbit.toml leak --corner sf --at vdd=1.98 --at temp=85 -j 1 --out build/crossings/crossing7_leak
    signoff sim doc/crossings.toml leak --corner ff_res_cap_high --at vdd=1.98 --at temp=85 -j 1 --out build/crossings/crossing8_leak
    signoff sim doc/crossings.toml leak --corner ss_res_cap_low --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/crossing9_leak

Every run took the bit cell with W = 0.5 um pull-ups. The cell netlist of every short and
mismatch run and the extracted array of every read and leak run hold pfet_01v8_hvt
pull-ups of W = 0.5 um and L = 0.5 um, and the 18 read and leak runs took the same
extracted array.

``--at`` takes one name a flag. The form ``--at vdd=1.98,temp=-40`` is refused with
"at.vdd takes numbers", so supply and temperature are given as two flags. Given both,
they replace those of a row's own ``at`` (1.62 V and both temperature ends for the SNM
rows). The first line of every run deck names the corner, supply, temperature and
passives that it ran at, and every one matched section 1.

``--samples 0`` runs a bench without mismatch and leaves out the rows that have samples.
The snm, read_column, write_column and wl_replica rows all have samples, so for the short
benches ``signoff sim`` printed every figure but judged none (settle has no row). Their
figures are compared with the limits of section 2 by hand below. The read and leak rows
have no samples, so ``signoff sim`` judged read_access, hold_leakage, hold_leakage_stretch
and hold_retained_bits at every crossing. The mismatch runs use seeds 1 to 30, and there
``signoff sim`` judged the rows themselves.

4. Short benches on the schematic
=================================

Every figure in this section comes from the schematic without mismatch, from the command
``crossingN_short`` of section 3, and was read from the run logs. Columns are crossings.

4.1 Hold SNM
------------

The snm bench printed the figures below.

==============  ====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====
Figure          Unit  Limit   1      2      3      4      5      6      7      8      9
==============  ====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====
start_bits      bits  16      16     16     16     16     16     16     16     16     16
vgnd_mv         mV            248.2  83.3   286.6  99.7   342.4  324.2  117.0  104.9  248.2
hold_snm_mv     mV    >= 100  518.3  579.9  648.7  696.5  689.1  632.7  637.4  684.1  518.3
vgnd_gmin12_mv  mV            297.7  99.6   309.0  144.7  356.6  341.3  128.6  122.3  297.7
==============  ====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====

The hold SNM stays above 500 mV at every crossing. It is lowest at ss, 1.62 V and
-40 C (crossings 1 and 9), which is the locked ss corner, and the passives do not move
it. vgnd_gmin12_mv is VGND solved again at the default gmin of 1e-12 per junction, for
comparison. The first runs, with W = 0.42 um pull-ups, gave 400.3 mV at crossings 1 and 9
and VGND of 453 to 693 mV at the ss crossings, from the invalid model bin of section 7.

4.2 VGND settling
-----------------

The settle bench printed the figures below. t_fast and t_slow are the times at which VGND
first rises through 90 % of its DC level, in a 300 us window with 0.1 us steps and a 100 ms
window with 20 us steps. The bench lists both as measures that may fail, and "none" marks
a miss.

===========  ====  =====  =====  ====  =====  ====  =====  =====  =====  =====  =====
Figure       Unit  Limit  1      2     3      4     5      6      7      8      9
===========  ====  =====  =====  ====  =====  ====  =====  =====  =====  =====  =====
start_bits   bits  16     16     16    16     16    16     16     16     16     16
vgnd_dc_mv   mV           248.2  83.3  286.6  99.7  342.4  324.2  117.0  104.9  248.2
t_fast       us           none   none  none   none  none   none   none   none   none
t_slow       ms           30.5   none  2.30   none  3.88   3.19   none   none   29.2
vgnd_end_mv  mV           248.1  83.3  286.6  99.7  342.4  324.2  117.0  104.9  248.1
end_bits     bits  16     16     16    16     16    16     16     16     16     16
===========  ====  =====  =====  ====  =====  ====  =====  =====  =====  =====  =====

Every latch holds its pattern at the start and after 100 ms, and VGND ends within 0.12 mV
of its DC level at every crossing. t_fast is missed at every crossing. At the cold
crossings (1, 3, 5, 6 and 9) the rise takes longer than the 300 us window, and t_slow puts
it at 2.3 to 30.5 ms. At the hot crossings (2, 4, 7 and 8) neither window records a rise
through 90 %, and the cause was not looked into in these runs. In the first runs VGND at
crossing 2 was already above its DC level at the first stored point and settled from
above, and crossings 7 and 8 gave t_fast of 18.1 and 23.2 us.

4.3 Read column
---------------

The read_column bench printed the figures below. Access is measured from REN rising, so
the path from CLK to REN (clk_to_ren_ns in section 4.5) adds to it.

==========  ====  =====  ======  ======  ======  ======  ======  ======  ======  ======  ======
Figure      Unit  Limit  1       2       3       4       5       6       7       8       9
==========  ====  =====  ======  ======  ======  ======  ======  ======  ======  ======  ======
access1_ns  ns           0.514   0.288   0.196   0.303   0.249   0.304   0.223   0.206   0.514
access0_ns  ns           1.525   0.857   0.555   1.034   0.750   0.926   0.709   0.681   1.369
access_ns   ns    <= 8   1.525   0.857   0.555   1.034   0.750   0.926   0.709   0.681   1.369
bits_ok     bits  2      2       2       2       2       2       2       2       2       2
rbl_low_mv  mV           1619.8  1618.1  1974.9  1978.7  1976.8  1979.6  1977.6  1975.5  1619.8
==========  ====  =====  ======  ======  ======  ======  ======  ======  ======  ======  ======

Both reads are correct at every crossing. The slowest, 1.525 ns at crossing 1, plus
0.595 ns from CLK to REN, stays far inside 8 ns.

4.4 Write column
----------------

The write_column bench printed the figures below.

============  ====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====
Figure        Unit  Limit   1      2      3      4      5      6      7      8      9
============  ====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====
write0_ns     ns            0.789  0.444  0.275  0.450  0.329  0.415  0.355  0.312  0.765
write1_ns     ns            0.753  0.427  0.264  0.434  0.318  0.399  0.341  0.302  0.730
write_ns      ns    <= 2.0  0.789  0.444  0.275  0.450  0.329  0.415  0.355  0.312  0.765
wwl_pulse_ns  ns            2.020  1.988  2.033  2.029  2.012  2.050  2.048  1.992  2.038
bits_ok       bits  2       2      2      2      2      2      2      2      2      2
============  ====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====

Both writes complete at every crossing. The slowest takes 0.789 ns of its 2 ns wordline
pulse, at crossing 1, against 0.523 ns in the first runs with W = 0.42 um pull-ups.

4.5 Wordline replica
--------------------

The wl_replica bench printed the figures below.

=============  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Figure         Unit  Limit  1      2      3      4      5      6      7      8      9
=============  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
overlap_ns     ns    0      0.000  0.000  0.000  0.000  0.000  0.000  0.000  0.000  0.000
wpre_gap_ns    ns           0.689  0.445  0.312  0.446  0.329  0.423  0.388  0.328  0.692
holdi_gap_ns   ns           0.748  0.443  0.318  0.460  0.347  0.450  0.383  0.318  0.760
pre_gap_ns     ns           0.674  0.428  0.304  0.441  0.323  0.414  0.378  0.322  0.674
wwl_fall_ns    ns           0.913  0.610  0.459  0.649  0.499  0.622  0.560  0.494  0.889
clk_to_ren_ns  ns           0.595  0.394  0.273  0.379  0.296  0.366  0.322  0.297  0.580
ren_edge_ns    ns           0.349  0.253  0.191  0.226  0.170  0.222  0.221  0.218  0.320
wen_edge_ns    ns           0.550  0.399  0.311  0.345  0.268  0.349  0.346  0.337  0.516
=============  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

No crossing shows an overlap. The bitline precharge, HOLDI and the read precharge start
at least 0.30 ns after the far wordline falls through VDD/2.

5. Whole circuit on the extracted array
=======================================

Every figure in this section comes from the whole circuit with the extracted array and
the schematic periphery, without mismatch, from the commands ``crossingN_read`` and
``crossingN_leak`` of section 3, and was read from the run logs.

5.1 Read
--------

The read bench printed the figures below.

============  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Figure        Unit  Limit  1      2      3      4      5      6      7      8      9
============  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
start_bits    bits  256    256    256    256    256    256    256    256    256    256
vgnd_hold_mv  mV           248.1  91.6   286.6  134.1  342.4  324.2  125.8  113.1  248.1
t_wake_ns     ns    <= 5   0.862  0.551  0.446  0.563  0.480  0.579  0.496  0.440  0.850
access0_ns    ns           2.259  1.404  0.945  1.474  1.139  1.364  1.123  1.028  2.238
access1_ns    ns           1.150  0.694  0.480  0.688  0.537  0.676  0.563  0.517  1.121
access_ns     ns    <= 8   2.259  1.404  0.945  1.474  1.139  1.364  1.123  1.028  2.238
rwl_fall_ns   ns           0.889  0.573  0.425  0.607  0.464  0.586  0.519  0.451  0.877
wwl_fall_ns   ns           0.918  0.599  0.446  0.631  0.482  0.609  0.544  0.472  0.905
============  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

``signoff sim`` reported read_access as met at every crossing. The slowest access,
2.259 ns, is at crossing 1, and the longest wake, 0.862 ns, is at crossing 1 as well.
Every latch holds its pattern at the start.

5.2 Hold leakage
----------------

The leak bench printed the figures below. Each pattern line gives the array's current
over the last tenth of its 2 ms hold, and hold_na is the worst of the three, printed only
when every bit is retained and VGND drifts less than 1 mV over that tenth.

====================  ====  ======  ======  =====  ======  =====  ======  ======  =====  =====  ======
Figure                Unit  Limit   1       2      3       4      5       6       7      8      9
====================  ====  ======  ======  =====  ======  =====  ======  ======  =====  =====  ======
hold, checkerboard    nA            0.0183  1.41   0.0531  0.821  0.0594  0.0557  2.24   1.61   0.0183
hold, all ones        nA            0.0187  1.39   0.0548  0.821  0.0616  0.0578  2.22   1.60   0.0187
hold, all zeros       nA            0.0179  1.43   0.0513  0.821  0.0571  0.0535  2.25   1.63   0.0179
VGND15, checkerboard  mV            23.2    91.6   208.1   133.9  206.7   214.5   125.8  113.2  23.3
retained_bits         bits  256     256     256    256     256    256     256     256    256    256
vgnd_drift_mv         mV    < 1     3.327   0.012  12.558  0.435  12.690  13.134  0.036  0.033  3.261
hold_na               nA    <= 500  none    1.43   none    0.821  none    none    2.25   1.63   none
====================  ====  ======  ======  =====  ======  =====  ======  ======  =====  =====  ======

Every bit is retained at every crossing. ``signoff sim`` reported hold_leakage and
hold_leakage_stretch as met at crossings 2, 4, 7 and 8, with at most 2.25 nA, and as not
measured at crossings 1, 3, 5, 6 and 9, where VGND is still rising 3.3 to 13.1 mV over the
last tenth. Cold, VGND settles over milliseconds (2.3 to 30.5 ms in section 4.2), which
is longer than the run, and the current there was 0.018 to 0.062 nA when the run ended.

6. Mismatch
===========

The snm and read_column benches were run with 30 mismatch samples at crossings 1, 4, 5
and 6, on the schematic, from the commands ``crossingN_mismatch`` of section 3. The table
gives the mean, the worst sample and the standard deviation over the 30 samples, from the
run logs. The worst is the smallest value for hold_snm_mv and the counts, and the largest
for times and VGND.

========  ===========  ===========  ====  =====  =====  ======  ==============
Crossing  Bench        Figure       Unit  Mean   Worst  Sigma   Mean - 3 sigma
========  ===========  ===========  ====  =====  =====  ======  ==============
1         snm          hold_snm_mv  mV    513.3  495.7  7.16    491.8
1         snm          start_bits   bits  16     16     0
1         snm          vgnd_mv      mV    247.9  258.0  4.84
1         read_column  access_ns    ns    1.543  1.727  0.0734
1         read_column  access1_ns   ns    0.510  0.562  0.0203
1         read_column  bits_ok      bits  2      2      0
4         snm          hold_snm_mv  mV    690.4  674.1  7.53    667.8
4         snm          start_bits   bits  16     16     0
4         snm          vgnd_mv      mV    101.0  107.7  3.23
4         read_column  access_ns    ns    1.041  1.135  0.0364
4         read_column  access1_ns   ns    0.300  0.335  0.0134
4         read_column  bits_ok      bits  2      2      0
5         snm          hold_snm_mv  mV    683.5  665.7  7.09    662.2
5         snm          start_bits   bits  16     16     0
5         snm          vgnd_mv      mV    342.1  353.1  5.23
5         read_column  access_ns    ns    0.755  0.824  0.0264
5         read_column  access1_ns   ns    0.247  0.279  0.0119
5         read_column  bits_ok      bits  2      2      0
6         snm          hold_snm_mv  mV    627.3  609.5  7.19    605.8
6         snm          start_bits   bits  16     16     0
6         snm          vgnd_mv      mV    323.9  334.9  5.21
6         read_column  access_ns    ns    0.933  1.014  0.0314
6         read_column  access1_ns   ns    0.301  0.335  0.0140
6         read_column  bits_ok      bits  2      2      0
========  ===========  ===========  ====  =====  =====  ======  ==============

``signoff sim`` reported hold_snm, hold_snm_start_bits, read_column_bits_fs_ss and
read_column_access_fs_ss as met at each of these crossings.

7. Misses
=========

No block stopped working at any crossing. Every read and write was correct, every latch
held its data, and no wordline overlapped a precharge. No row was missed. The rows
hold_leakage and hold_leakage_stretch were not measured at the five crossings below,
because VGND was still rising at the end of the leak run. The table gives the run folder
that holds each.

========  ========================================  ======  ==============================
Crossing  Figure                                    Limit   Run folder
========  ========================================  ======  ==============================
1         leak.hold_na not printed, drift 3.33 mV   500 nA  build/crossings/crossing1_leak
3         leak.hold_na not printed, drift 12.56 mV  500 nA  build/crossings/crossing3_leak
5         leak.hold_na not printed, drift 12.69 mV  500 nA  build/crossings/crossing5_leak
6         leak.hold_na not printed, drift 13.13 mV  500 nA  build/crossings/crossing6_leak
9         leak.hold_na not printed, drift 3.26 mV   500 nA  build/crossings/crossing9_leak
========  ========================================  ======  ==============================

The settle bench's t_fast and t_slow have no row, and their misses are described in
section 4.2.

The first runs, with W = 0.42 um pull-ups, found misses that are now gone. The leak bench
gave 7106 nA at crossing 4, over 500 nA, and 237 nA at crossing 6, over the 100 nA stretch
bar, and one mismatch sample of the snm word at crossing 4 settled VGND at 703.6 mV, over
the 700 mV of the row hold_vgnd_level. The kit's ss section narrows that pull-up by 45 nm,
out of the range of its model bin, where Dsub and Pclm turn negative and the off device's
threshold fell to 55 mV. ngspice's model check refuses those values, but the start-up file
of ``signoff sim`` turns the check off (failure note "Pull-up model bin invalid at ss",
sections Cause and Fix, and finding R12 of the design review). With W = 0.5 um the array
at crossing 4 draws 0.821 nA and the snm word's VGND sits at 99.7 mV. Crossing 6 is now
among the crossings not measured, with 0.053 to 0.058 nA when the run ended. The row
hold_vgnd_level was taken out of ``signoff/hutbit.toml`` in the same change, so these runs
did not judge it, and the highest VGND of any mismatch sample is 353.1 mV, at crossing 5.

8. Run time
===========

``signoff sim`` prints no times, so each ngspice run's time was taken from its run folder,
from the writing of its deck (run.sp) to the last write of its run.log. Every ngspice run
is single-threaded, so this bounds its CPU time from above and comes close to it when the
run had a core to itself. The table below gives, in seconds, the sum over the runs of each
command, with the time from its first deck to its last log in parentheses where the
command ran several runs at once. The short and mismatch commands ran up to three runs at
once (``-j 3``), the read and leak commands at crossings 2 to 9 ran four commands at once,
and each mismatch command ran 60 runs.

========  =============  ====  ====  ========
Crossing  Short benches  Read  Leak  Mismatch
========  =============  ====  ====  ========
1         16 (8)         290   80    141 (49)
2         17 (9)         297   114   not run
3         18 (9)         349   279   not run
4         17 (8)         314   131   142 (50)
5         16 (9)         322   130   167 (58)
6         16 (8)         338   68    153 (53)
7         17 (8)         309   106   not run
8         15 (8)         325   119   not run
9         17 (8)         330   78    not run
========  =============  ====  ====  ========

Measured this way, the runs took 78.8 minutes in all. A short bench run takes 1.0 to
5.6 s, a read run 4.8 to 5.8 minutes and a leak run 1.1 to 4.7 minutes.

9. Test mux
===========

The test mux (22 kit mux2 cells) and the reset view of the self-test came after the
runs above. Their shortest bench on the whole circuit, powerup, was run once at each of
the nine crossings with TEST low, on the extracted array, three runs at a time::

    signoff sim CONFIG powerup --corner CORNER --at vdd=V --at temp=T -j 1

Every crossing wrote and read back all 32 bits after the rail ramp. The nine runs took
11.4 minutes in all. The other benches were not run again at the crossings after the
mux was added.

10. Not run
===========

Mismatch was run only at crossings 1, 4, 5 and 6. The write_column, wl_replica and settle
benches ran without mismatch only. The leak bench was not run long enough to settle VGND
cold (crossings 1, 3, 5, 6 and 9). The cause of the t_fast and t_slow misses at the hot
crossings was not looked into. ``make crossings`` was not run as a whole. The tt corner
and the function and power benches were not run at any crossing, and power-up only
as section 9 gives. Section 13 runs every group at every crossing of its table on the
drawn design.

11. Run after the switched self-test rail
=========================================

After the self-test moved to its switched rail (header, power-good, enable and PASS
isolation on VDD in ``spice/hutbit_test.spice``), the script was started again on
2026-12-24 as four processes at once, one a group (``tclsh scripts/crossings.tcl short``,
``read``, ``leak`` and ``mismatch``), rather than as ``make crossings``. The short and
mismatch groups ran at all their crossings. The read group ran at crossings 1 to 4 and the
leak group, after a fix to its deck, at crossing 2 only; both were then stopped to leave
the machine's memory to the clean-clone CI run, and were not started again in this
session. The leak group's first start ended at every crossing with "the deck of bench leak
never uses {vdd}", from a deck that took its supply only through a conditional parameter;
the deck now sets its supply from ``{vdd}`` (doc/failures has no note for it, since no
figure came from that deck).

What ran gave the same figures as the tables above to every printed digit that was
compared: hold_snm_mv, t_slow, access_ns, write_ns and overlap_ns of the short benches at
all nine crossings; access_ns of the read bench at crossings 1 to 4 (2.259, 1.404, 0.945
and 1.474 ns); hold_na at crossing 2 (1.43 nA); and the mean less three sigma of
hold_snm_mv and the worst access_ns of read_column at crossings 1, 4, 5 and 6. The leaf
cells and the array did not change in this step, so no change was expected; the read
runs show that the whole circuit with the new test level still reads at those crossings.
The read bench at crossings 5 to 9 and the leak bench at crossings 1 and 3 to 9 were not
run with the new test level.

12. Drawn periphery blocks
==========================

Once the column slice, the row slice and the control block were drawn, the shortest
bench of each was run on its extraction at all nine crossings with
``tclsh scripts/crossings.tcl column row control``, outside CI, on 2026-12-25. The
script runs each block's configuration (``signoff/hb_col.toml``, ``hb_row.toml`` and
``hb_ctl.toml``) at the locked corners with ``--at``, and for crossings 8 and 9 a
configuration that it writes in ``build/crossings``, which includes the block's
configuration and ``doc/crossings_corners.toml`` (the two crossed passive corners, also
included by ``doc/crossings.toml``). The benches and their rows are those of the blocks'
own configurations: col_read (a read of 1 and of 0 into sixteen read stacks, limit
2.5 ns), row_wl (select checks and both wordlines into a row of gates, limit 1.0 ns) and
ctl_cycle (13 decode and hold checks, and the replica's wordline-down time, limit 5 ns).

========  ==========  ===========  ======  =============  ==========  ===========
Crossing  col_read    col_read_ns  row_wl  row_wl_ns      ctl_cycle   ctl_pre_ns
          bits                     checks  (ns)           checks      (ns)
========  ==========  ===========  ======  =============  ==========  ===========
1         2           2.128        3       0.474          13          3.579
2         2           1.165        3       0.308          13          2.050
3         2           0.803        3       0.221          13          1.491
4         2           1.477        3       0.320          13          2.158
5         2           1.105        3       0.253          13          1.628
6         2           1.330        3       0.313          13          2.138
7         2           1.002        3       0.267          13          1.825
8         2           0.904        3       0.250          13          1.542
9         2           2.008        3       0.441          13          3.546
========  ==========  ===========  ======  =============  ==========  ===========

Every row was met at every crossing, and no block stopped working. The slowest
crossings are 1 and 9, slow transistors at 1.62 V and -40 C. The whole-circuit groups
(short, read, leak and mismatch) were not run again on the drawn periphery.

13. Whole run on the drawn array and periphery
==============================================

With the column slice, the row slice and the control block drawn, every group of
``scripts/crossings.tcl`` was run at every crossing of its table on 2026-12-25, outside
CI, on the benches and netlists of revision 6b79bd2 for the groups below (the read, leak,
column, row and control groups ran before the last SNM commits, which touch none of
their decks). The views are those of ``signoff/hutbit.toml`` and the blocks'
configurations: the read and leak benches hold the whole circuit with the drawn array
and the drawn periphery, each extracted with capacitance only, and the self-test's
level in SPICE; snm and settle hold the schematic word; read_column, write_column and
wl_replica hold one column or one word of schematic cells with the drawn periphery
blocks; the column, row and control groups run each block's own configuration on its
extraction.

It was not started as one ``make crossings`` but as the script with group names, some
at once, each writing to ``build/crossings`` as section 3 gives:

- ``tclsh scripts/crossings.tcl read``, all nine crossings, with the read bench's 50 ps
  step and its sense margins;
- ``tclsh scripts/crossings.tcl leak``, all nine crossings. At crossings 8 and 9 every
  run stopped with "Undefined parameter [vret]", because the crossed passive corners
  carried no retention level (doc/failures, "Crossed passive corners without a
  retention level"). With vret added, the script's two commands for crossings 8 and 9
  were run again by hand, and their runs are the ones below;
- ``tclsh scripts/crossings.tcl short mismatch column row control``, all crossings of
  each group. The short and mismatch groups were then run again three times with
  ``tclsh scripts/crossings.tcl short mismatch`` as the SNM decks changed, and the
  tables below hold the last of those runs. In each of the three earlier runs the snm
  bench stopped at one sample, on a butterfly point off its curve: crossing 5,
  sample 28 (twice) and crossing 6, sample 20. The last run's decks sweep such a state
  again on another grid (doc/failures, "SNM butterfly point off the curve"), and
  crossing 5, sample 28 did so there.

The tables were printed by ``tclsh scripts/crossings_tables.tcl`` from the run logs
in ``build/crossings``: each figure is the last value that its run printed, "none" a
figure that the run did not print. Columns are crossings.

13.1 Results
------------

No block stopped working at any crossing. Every read and write was correct, every
latch held its data, no wordline overlapped a precharge or the footers, and every row
that ``signoff sim`` judged was met, but for these, which are listed and not mended:

- hold_leakage, hold_leakage_stretch and hold_leakage_temperature were not measured at
  crossings 1, 3, 5, 6 and 9, where VGND still rose by 3.3 to 13.2 mV over the last
  tenth of the 2 ms hold, as in section 5.2: cold, VGND settles over milliseconds.
  Every bit was retained there.
- retention_leakage was reported as not measured at the same five cold crossings, with
  "hold_na is 0.0017 against at most 100 nA, so it seems not to be printed in nA":
  the bench printed 0.0017 to 0.0024 nA with all 256 bits retained and VGND drifting
  0.23 mV or less, and ``signoff sim`` doubts a figure that far under its limit. No
  ``as_printed`` key was added for it, since CI runs this row at ff only.
- settle's t_fast is missed at every crossing and t_slow at the hot ones (2, 4, 7 and
  8), as in section 4.2; neither has a row, and the cause was not looked into.

The drawn periphery is slower than the schematic one of sections 4 and 5. At crossing 1
(ss, 1.62 V, -40 C), the slowest, the read access on the whole circuit is 4.39 ns in
place of 2.259 ns and the wake 2.31 ns in place of 0.862 ns, both inside their 8 ns and
5 ns; there the sense output trips with RBL at 217 mV, 7.77 ns before LE closes the
output latch, where the other crossings trip it at 423 to 682 mV. The hold SNM at
crossing 1 is 503.9 mV against 518.3 mV in section 4.1, from the DC butterfly, which
replaced the transient one after those runs.

13.2 Hold SNM (short group, no mismatch)
----------------------------------------

==============  =====  =====  =====  =====  =====  =====  =====  =====  =====
Figure          1      2      3      4      5      6      7      8      9
==============  =====  =====  =====  =====  =====  =====  =====  =====  =====
start_bits      16     16     16     16     16     16     16     16     16
vgnd_mv         247.9  83.3   286.1  99.76  342.2  324    117.4  105.2  247.9
hold_snm_mv     503.9  580.1  647    691.9  688.2  629.5  635.4  683.4  504
vgnd_gmin12_mv  297.7  99.57  309.2  144.8  356.9  341.5  128.9  122.6  297.7
==============  =====  =====  =====  =====  =====  =====  =====  =====  =====

13.3 VGND settling (short group); t_slow in seconds
---------------------------------------------------

===========  =======  =====  ========  =====  ========  ========  ====  =====  =======
Figure       1        2      3         4      5         6         7     8      9
===========  =======  =====  ========  =====  ========  ========  ====  =====  =======
start_bits   16       16     16        16     16        16        16    16     16
vgnd_dc_mv   248.2    83.27  286.6     99.73  342.4     324.2     117   104.9  248.2
t_fast       none     none   none      none   none      none      none  none   none
t_slow       0.03045  none   0.002296  none   0.003884  0.003192  none  none   0.02922
vgnd_end_mv  248.1    83.27  286.6     99.73  342.4     324.2     117   104.9  248.1
end_bits     16       16     16        16     16        16        16    16     16
===========  =======  =====  ========  =====  ========  ========  ====  =====  =======

13.4 Read column (short group)
--------------------------------------------------

==========  =====  ======  ======  ======  ======  ======  ======  ======  =====
Figure      1      2       3       4       5       6       7       8       9
==========  =====  ======  ======  ======  ======  ======  ======  ======  =====
access1_ns  1.172  0.6247  0.4605  0.6935  0.5558  0.7043  0.5367  0.4576  1.172
access0_ns  2.57   1.409   0.9495  1.73    1.258   1.566   1.209   1.092   2.401
access_ns   2.57   1.409   0.9495  1.73    1.258   1.566   1.209   1.092   2.401
bits_ok     2      2       2       2       2       2       2       2       2
rbl_low_mv  1614   1615    1975    1974    1975    1974    1974    1976    1613
==========  =====  ======  ======  ======  ======  ======  ======  ======  =====

13.5 Write column (short group)
-------------------------------

============  ======  ======  ======  ======  ======  ======  ======  ======  ======
Figure        1       2       3       4       5       6       7       8       9
============  ======  ======  ======  ======  ======  ======  ======  ======  ======
write0_ns     0.829   0.4558  0.2866  0.4714  0.3462  0.4383  0.367   0.3209  0.8042
write1_ns     0.7925  0.4384  0.2752  0.4555  0.3354  0.4218  0.3532  0.3101  0.7679
write_ns      0.829   0.4558  0.2866  0.4714  0.3462  0.4383  0.367   0.3209  0.8042
wwl_pulse_ns  2.097   2.021   2.055   2.037   2.031   2.067   2.059   2.017   2.115
bits_ok       2       2       2       2       2       2       2       2       2
============  ======  ======  ======  ======  ======  ======  ======  ======  ======

13.6 Wordline replica (short group)
--------------------------------------------------------

=============  ======  ======  ======  ======  ======  ======  ======  ======  ======
Figure         1       2       3       4       5       6       7       8       9
=============  ======  ======  ======  ======  ======  ======  ======  ======  ======
overlap_ns     0       0       0       0       0       0       0       0       0
wpre_gap_ns    1.626   0.9309  0.6653  0.9583  0.714   0.9422  0.8211  0.669   1.631
holdi_gap_ns   2.046   1.114   0.8108  1.189   0.8946  1.184   0.9826  0.7976  2.064
pre_gap_ns     1.726   0.9718  0.6963  1.015   0.7549  0.9982  0.8638  0.7069  1.725
wwl_fall_ns    1.704   1.054   0.7993  1.096   0.8586  1.091   0.9508  0.8364  1.673
clk_to_ren_ns  1.265   0.7961  0.5647  0.7699  0.603   0.7549  0.6614  0.5887  1.249
ren_edge_ns    0.5014  0.3729  0.2809  0.3351  0.2529  0.3242  0.3241  0.3116  0.4717
wen_edge_ns    0.6761  0.4954  0.3842  0.4414  0.3391  0.4356  0.4348  0.4148  0.6409
=============  ======  ======  ======  ======  ======  ======  ======  ======  ======

13.7 Read on the whole drawn circuit (read group)
-------------------------------------------------

=============  =====  =====  ======  =====  ======  =====  =====  ======  =====
Figure         1      2      3       4      5       6      7      8       9
=============  =====  =====  ======  =====  ======  =====  =====  ======  =====
start_bits     256    256    256     256    256     256    256    256     256
vgnd_hold_mv   248.1  91.64  286.6   134.1  342.4   324.2  125.8  113.1   248.1
t_wake_ns      2.314  1.316  0.9994  1.422  1.099   1.416  1.211  1       2.303
access0_ns     4.39   2.605  1.804   2.752  2.131   2.604  2.135  1.888   4.39
access1_ns     2.929  1.684  1.205   1.665  1.323   1.679  1.38   1.22    2.929
access_ns      4.39   2.605  1.804   2.752  2.131   2.604  2.135  1.888   4.39
rwl_fall_ns    1.975  1.218  0.9002  1.267  0.9841  1.247  1.083  0.9268  1.975
wwl_fall_ns    1.949  1.197  0.8904  1.235  0.9609  1.225  1.065  0.9125  1.949
rbl_trip_mv    217.1  481.4  500.4   619.8  585     422.9  543.3  681.8   217.1
trip_to_le_ns  7.771  8.727  9.16    8.662  8.967   8.752  9.017  9.124   7.771
rbl_kept_mv    1620   1620   1980    1980   1980    1980   1980   1980    1620
=============  =====  =====  ======  =====  ======  =====  =====  ======  =====

13.8 Hold leakage on the whole drawn circuit (leak group, 2 ms hold at the crossing's supply)
---------------------------------------------------------------------------------------------

=============  ====  =======  =====  ======  =====  ====  ======  ======  ====
Figure         1     2        3      4       5      6     7       8       9
=============  ====  =======  =====  ======  =====  ====  ======  ======  ====
retained_bits  256   256      256    256     256    256   256     256     256
vgnd_drift_mv  3.31  0.03984  12.93  0.4162  13.21  12.2  0.0788  0.0406  3.37
hold_na        none  1.43     none   0.8225  none   none  2.254   1.628   none
=============  ====  =======  =====  ======  =====  ====  ======  ======  ====

13.9 Hold leakage at the retention level (leak group, VDD = vret)
-----------------------------------------------------------------

=============  ========  ======  ========  ======  ========  ========  =======  =======  ========
Figure         1         2       3         4       5         6         7        8        9
=============  ========  ======  ========  ======  ========  ========  =======  =======  ========
retained_bits  256       256     256       256     256       256       256      256      256
vgnd_drift_mv  0.02111   0.1535  0.2264    0.7503  0.07278   0.02111   0.01176  0.00018  0.03302
hold_na        0.001698  1.342   0.002371  0.6067  0.001701  0.001698  1.821    1.342    0.001699
=============  ========  ======  ========  ======  ========  ========  =======  =======  ========

13.10 Column slice (column group, signoff/hb_col.toml)
------------------------------------------------------

=========  =====  =====  ======  =====  =====  ====  =====  ======  =====
Figure     1      2      3       4      5      6     7      8       9
=========  =====  =====  ======  =====  =====  ====  =====  ======  =====
bits_ok    2      2      2       2      2      2     2      2       2
access_ns  2.128  1.165  0.8025  1.477  1.105  1.33  1.002  0.9041  2.008
=========  =====  =====  ======  =====  =====  ====  =====  ======  =====

13.11 Row slice (row group, signoff/hb_row.toml)
------------------------------------------------

=========  ======  ======  =====  ======  ======  =====  ======  ======  ======
Figure     1       2       3      4       5       6      7       8       9
=========  ======  ======  =====  ======  ======  =====  ======  ======  ======
select_ok  3       3       3      3       3       3      3       3       3
wl_ns      0.4743  0.3082  0.221  0.3203  0.2534  0.313  0.2666  0.2499  0.4412
=========  ======  ======  =====  ======  ======  =====  ======  ======  ======

13.12 Control block (control group, signoff/hb_ctl.toml)
--------------------------------------------------------

=========  =====  =====  ====  =====  =====  =====  =====  =====  ====
Figure     1      2      3     4      5      6      7      8      9
=========  =====  =====  ====  =====  =====  =====  =====  =====  ====
checks_ok  13     13     13    13     13     13     13     13     13
pre_ns     3.472  1.994  1.45  2.104  1.586  2.079  1.778  1.501  3.44
=========  =====  =====  ====  =====  =====  =====  =====  =====  ====

13.13 Mismatch (mismatch group, 30 samples, seeds 1 to 30)
----------------------------------------------------------

========  ===========  ===========  =======  ======  ======  =======
Crossing  Bench        Figure       Samples  Mean    Worst   Sigma
========  ===========  ===========  =======  ======  ======  =======
1         snm          hold_snm_mv  30       501.6   487.4   6.397
1         snm          start_bits   30       16      16      0
1         snm          vgnd_mv      30       247.7   257.8   4.845
1         read_column  access_ns    30       2.586   2.735   0.09575
1         read_column  access1_ns   30       1.181   1.3     0.05577
1         read_column  bits_ok      30       2       2       0
4         snm          hold_snm_mv  30       687.7   666.5   8.257
4         snm          start_bits   30       16      16      0
4         snm          vgnd_mv      30       101.1   107.8   3.231
4         read_column  access_ns    30       1.733   1.814   0.04953
4         read_column  access1_ns   30       0.6976  0.7548  0.02664
4         read_column  bits_ok      30       2       2       0
5         snm          hold_snm_mv  30       677.8   659.3   8.789
5         snm          start_bits   30       16      16      0
5         snm          vgnd_mv      30       341.9   352.9   5.237
5         read_column  access_ns    30       1.261   1.321   0.03608
5         read_column  access1_ns   30       0.5595  0.6047  0.02177
5         read_column  bits_ok      30       2       2       0
6         snm          hold_snm_mv  30       623.1   602.2   8.661
6         snm          start_bits   30       16      16      0
6         snm          vgnd_mv      30       323.7   334.7   5.205
6         read_column  access_ns    30       1.569   1.632   0.04217
6         read_column  access1_ns   30       0.7085  0.7636  0.02666
6         read_column  bits_ok      30       2       2       0
========  ===========  ===========  =======  ======  ======  =======
