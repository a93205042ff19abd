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
only) and the periphery on its schematic.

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

Every run was made from the project root after ``make netlists layout``. Crossing 1 took
the four commands below. The other crossings change ``--corner`` and ``--at`` as in
section 1, crossings 8 and 9 name ``doc/crossings.toml`` in place of
``signoff/hutbit.toml``, and the out folder is named after the crossing::

    signoff sim signoff/hutbit.toml snm settle read_column write_column wl_replica --corner ss --at vdd=1.62 --at temp=-40 --samples 0 -j 3 --out build/crossings/crossing1_short
    signoff sim signoff/hutbit.toml read --corner ss --at vdd=1.62 --at temp=-40 -j 3 --out build/crossings/crossing1_read
    signoff sim signoff/hutbit.toml leak --corner ss --at vdd=1.62 --at temp=-40 -j 3 --out build/crossings/crossing1_leak
    signoff sim signoff/hutbit.toml snm read_column --corner ss --at vdd=1.62 --at temp=-40 --samples 30 -j 3 --out build/crossings/crossing1_mismatch

The mismatch command was run at crossings 1, 5 and 6, and at crossing 4 with the snm
bench alone. ``make crossings`` reruns all 31 commands, one after another, into
``build/crossings-make/``, which takes about 75 minutes. Each of its lines ignores the
exit status, because a missed row ends ``signoff sim`` with status 1. It was run once
after the recorded runs and stopped during the read at crossing 6. The 14 commands that
it finished (the short benches at every crossing and the read at crossings 1 to 5)
printed exactly the figures recorded here.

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
``crossingN_short`` of section 3. Columns are crossings.

4.1 Hold SNM
------------

The snm bench printed the figures below.

==============  ====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====
Figure          Unit  Limit   1      2      3      4      5      6      7      8      9
==============  ====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====
start_bits      bits  16      16     16     16     16     16     16     16     16     16
vgnd_mv         mV            452.9  82.8   283.7  692.9  339.7  585.4  115.8  103.1  452.9
hold_snm_mv     mV    >= 100  400.3  577.9  649.0  429.5  691.4  489.3  632.4  679.6  400.3
vgnd_gmin12_mv  mV            452.1  99.1   308.0  692.9  355.5  585.4  127.6  120.8  452.1
==============  ====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====

The hold SNM stays above 400 mV at every crossing. It is lowest at ss, 1.62 V and
-40 C (crossings 1 and 9), which is the locked ss corner, and the passives do not move
it. vgnd_gmin12_mv is VGND solved again at the default gmin of 1e-12 per junction, for
comparison.

4.2 VGND settling
-----------------

The settle bench printed the figures below. t_fast and t_slow are the times at which VGND
first rises through 90 % of its DC level, in a 300 us window with 0.1 us steps and a 100 ms
window with 20 us steps. The bench lists both as measures that may fail, and "none" marks
a miss.

===========  ====  =====  =====  ====  =====  ======  =====  =====  =====  =====  =====
Figure       Unit  Limit  1      2     3      4       5      6      7      8      9
===========  ====  =====  =====  ====  =====  ======  =====  =====  =====  =====  =====
start_bits   bits  16     16     16    16     16      16     16     16     16     16
vgnd_dc_mv   mV           452.9  82.8  283.7  692.9   339.7  585.4  115.8  103.1  452.9
t_fast       us           11.4   none  none   0.0220  none   0.310  18.1   23.2   11.0
t_slow       us           11.3   none  2489   none    4169   0.469  18.1   22.9   10.9
vgnd_end_mv  mV           452.9  82.8  283.7  692.9   339.7  585.4  115.8  103.1  452.9
end_bits     bits  16     16     16    16     16      16     16     16     16     16
===========  ====  =====  =====  ====  =====  ======  =====  =====  =====  =====  =====

Every latch holds its pattern at the start and after 100 ms. The misses have three
causes. At crossings 3 and 5 the cold rise takes longer than the 300 us window. At
crossing 4 the rise takes 22 ns, which ends before the first stored point of the 100 ms
window (0.2 us, where VGND is already at 649 mV). At crossing 2 VGND is already at
106 mV at the first stored point (1 ns), above its DC level of 82.8 mV, and settles from
above, so it never rises through the target. Both were seen in copies of the run decks
that also wrote VGND out, run with ngspice alone.

4.3 Read column
---------------

The read_column bench printed the figures below. Access is measured from REN rising, so
the path from CLK to REN (clk_to_ren_ns in section 4.5) adds to it.

==========  ====  =====  ======  ======  ======  ======  ======  ======  ======  ======  ======
Figure      Unit  Limit  1       2       3       4       5       6       7       8       9
==========  ====  =====  ======  ======  ======  ======  ======  ======  ======  ======  ======
access1_ns  ns           0.514   0.288   0.196   0.303   0.249   0.304   0.223   0.206   0.514
access0_ns  ns           1.525   0.857   0.556   1.034   0.750   0.926   0.709   0.681   1.369
access_ns   ns    <= 8   1.525   0.857   0.556   1.034   0.750   0.926   0.709   0.681   1.369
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
write0_ns     ns            0.523  0.462  0.287  0.375  0.342  0.323  0.370  0.323  0.503
write1_ns     ns            0.508  0.442  0.275  0.365  0.329  0.314  0.355  0.310  0.488
write_ns      ns    <= 2.0  0.523  0.462  0.287  0.375  0.342  0.323  0.370  0.323  0.503
wwl_pulse_ns  ns            2.020  1.988  2.033  2.029  2.012  2.050  2.048  1.992  2.038
bits_ok       bits  2       2      2      2      2      2      2      2      2      2
============  ====  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====

Both writes complete at every crossing. The slowest takes 0.523 ns of its 2 ns wordline
pulse, at crossing 1.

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
``crossingN_leak`` of section 3.

5.1 Read
--------

The read bench printed the figures below.

============  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Figure        Unit  Limit  1      2      3      4      5      6      7      8      9
============  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
start_bits    bits  256    256    256    256    256    256    256    256    256    256
vgnd_hold_mv  mV           452.9  91.2   283.7  692.9  339.7  585.4  124.6  111.4  452.9
t_wake_ns     ns    <= 5   0.925  0.546  0.440  0.917  0.472  0.657  0.489  0.434  0.914
access0_ns    ns           2.255  1.402  0.944  1.471  1.136  1.362  1.121  1.027  2.234
access1_ns    ns           1.150  0.694  0.480  0.688  0.537  0.676  0.563  0.517  1.121
access_ns     ns    <= 8   2.255  1.402  0.944  1.471  1.136  1.362  1.121  1.027  2.234
rwl_fall_ns   ns           0.889  0.573  0.425  0.607  0.464  0.586  0.519  0.451  0.877
wwl_fall_ns   ns           0.917  0.599  0.446  0.631  0.482  0.609  0.544  0.472  0.905
============  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

``signoff sim`` reported read_access as met at every crossing. The slowest access,
2.255 ns, is at crossing 1, and the longest wake, 0.925 ns, is at crossing 1 as well.
Every latch holds its pattern at the start.

5.2 Hold leakage
----------------

The leak bench printed the figures below. Each pattern line gives the array's current
over the last tenth of its 2 ms hold, and hold_na is the worst of the three, printed only
when every bit is retained and VGND drifts less than 1 mV over that tenth.

====================  ====  ======  =====  =====  ======  =====  ======  =====  =====  =====  =====
Figure                Unit  Limit   1      2      3       4      5       6      7      8      9
====================  ====  ======  =====  =====  ======  =====  ======  =====  =====  =====  =====
hold, checkerboard    nA            4.61   1.41   0.0516  7106   0.0586  237    2.22   1.59   4.61
hold, all ones        nA            4.61   1.39   0.0534  7106   0.0608  237    2.20   1.58   4.61
hold, all zeros       nA            4.61   1.43   0.0498  7106   0.0564  237    2.23   1.61   4.61
VGND15, checkerboard  mV            452.7  91.2   199.0   692.8  197.4   585.6  124.7  111.4  452.7
retained_bits         bits  256     256    256    256     256    256     256    256    256    256
vgnd_drift_mv         mV    < 1     0.191  0.013  12.478  0.008  12.517  0.192  0.037  0.031  0.303
hold_na               nA    <= 500  4.61   1.43   none    7106   none    237    2.23   1.61   4.61
====================  ====  ======  =====  =====  ======  =====  ======  =====  =====  =====  =====

Every bit is retained at every crossing. ``signoff sim`` reported hold_leakage as met at
crossings 1, 2, 6, 7, 8 and 9 and missed at crossing 4, and reported it as not measured
at crossings 3 and 5, where VGND is still rising 12.5 mV over the last tenth. Cold, VGND
settles over milliseconds, which is longer than the run, and the current there was
0.05 to 0.06 nA when the run ended. hold_leakage_stretch was missed at crossings 4 and
6.

6. Mismatch
===========

The snm and read_column benches were run with 30 mismatch samples at crossings 1, 5 and
6, and the snm bench alone at crossing 4, all on the schematic, from the commands
``crossingN_mismatch`` of section 3. The table gives the mean, the worst sample and the
standard deviation over the 30 samples. The worst is the smallest value for hold_snm_mv
and the counts, and the largest for times and VGND.

========  ===========  ===========  ====  =====  =====  ======  ==============
Crossing  Bench        Figure       Unit  Mean   Worst  Sigma   Mean - 3 sigma
========  ===========  ===========  ====  =====  =====  ======  ==============
1         snm          hold_snm_mv  mV    395.3  385.3  4.53    381.7
1         snm          start_bits   bits  16     16     0
1         snm          vgnd_mv      mV    453.4  464.4  4.59
1         read_column  access_ns    ns    1.543  1.727  0.0734
1         read_column  access1_ns   ns    0.510  0.562  0.0203
1         read_column  bits_ok      bits  2      2      0
4         snm          hold_snm_mv  mV    424.2  412.0  5.18    408.7
4         snm          start_bits   bits  16     16     0
4         snm          vgnd_mv      mV    692.9  703.6  4.32
5         snm          hold_snm_mv  mV    685.3  667.4  7.12    664.0
5         snm          start_bits   bits  16     16     0
5         snm          vgnd_mv      mV    339.4  350.4  5.23
5         read_column  access_ns    ns    0.755  0.824  0.0264
5         read_column  access1_ns   ns    0.247  0.279  0.0119
5         read_column  bits_ok      bits  2      2      0
6         snm          hold_snm_mv  mV    483.8  472.2  4.92    469.1
6         snm          start_bits   bits  16     16     0
6         snm          vgnd_mv      mV    585.5  596.8  4.68
6         read_column  access_ns    ns    0.933  1.014  0.0314
6         read_column  access1_ns   ns    0.301  0.335  0.0140
6         read_column  bits_ok      bits  2      2      0
========  ===========  ===========  ====  =====  =====  ======  ==============

``signoff sim`` reported hold_snm, hold_snm_start_bits, read_column_bits_fs_ss and
read_column_access_fs_ss as met at each of these crossings. At crossing 4 it reported
hold_vgnd_level (VGND of at most 700 mV) as missed, because sample 30 settles at
703.6 mV. That row is due at ss and 1.62 V only.

7. Misses
=========

No block stopped working at any crossing. Every read and write was correct, every latch
held its data, and no wordline overlapped a precharge. The misses are listed below,
with the run folder that holds each.

==========  =================================  ===========  ===========================================
Crossing    Figure                             Limit        Run folder
==========  =================================  ===========  ===========================================
4           leak.hold_na = 7106 nA             500 nA       build/crossings/crossing4_leak
4           snm.vgnd_mv = 703.6 mV, sample 30  700 mV       build/crossings/crossing4_mismatch
6           leak.hold_na = 237 nA              100 nA       build/crossings/crossing6_leak
                                               (stretch)
3, 5        leak.hold_na not printed           500 nA       build/crossings/crossing3_leak,
                                                            build/crossings/crossing5_leak
==========  =================================  ===========  ===========================================

The hold current at the ss crossings is far above that of the other crossings at the same
supply and temperature. Crossing 4 draws 7106 nA against 2.23 nA at crossing 7 (sf) and
1.61 nA at crossing 8 (ff), and crossing 6 draws 237 nA against less than 0.1 nA at
crossings 3 and 5. The current does not depend on the pattern. An operating point of the
snm word at crossing 4, solved in a copy of its run deck with ngspice alone, shows the off
pull-up of cell 0 (pfet_01v8_hvt, W = 0.42 um, L = 0.5 um) carrying 27.8 nA with 1.29 V
across it and a threshold of 0.055 V, against 0.92 V for the on pull-up. Sixteen such
cells carry 445 nA, which is the clamp's current and one sixteenth of 7106 nA. ngspice's
model check refuses the kit's ss parameters for that device's bin (phighvt_model.45, L of
0.5 to 1 um and W of 0.42 to 0.55 um) with "Dsub = -0.0586 is negative" and "Pclm = -0.145
is not positive". The start-up file of ``signoff sim`` sets ``ng_nomodcheck``, so its runs
go on with those values. The check fails in the snm deck of every ss crossing (1, 4, 6 and
9) and passes at the ff, fs and sf crossings. The same current sets VGND at 453 to 693 mV
at the ss crossings, against 83 to 340 mV at the others. The circuit was not changed here.

8. Run time
===========

Each ``signoff sim`` command's CPU time (user and system) and its wall time come from
``/usr/bin/time``. They are listed below in seconds, with the wall time in parentheses.
At most three ngspice runs ran at once. Crossing 4's mismatch command ran the snm bench
alone (30 runs), and the others both benches (60 runs).

========  =============  =========  =========  ========
Crossing  Short benches  Read       Leak       Mismatch
========  =============  =========  =========  ========
1         15 (8)         269 (269)  124 (124)  139 (48)
2         15 (8)         273 (272)  119 (119)  not run
3         16 (8)         313 (313)  278 (277)  not run
4         17 (8)         278 (277)  128 (128)  31 (12)
5         16 (8)         299 (299)  131 (131)  149 (51)
6         15 (8)         289 (289)  68 (68)    133 (46)
7         16 (8)         268 (267)  121 (121)  not run
8         16 (8)         281 (281)  116 (116)  not run
9         15 (8)         270 (270)  134 (133)  not run
========  =============  =========  =========  ========

The commands took 72.5 CPU-minutes in all. A short bench run takes 1 to 5 s, a read run
4.4 to 5.2 minutes and a leak run 1.1 to 4.6 minutes.

9. Not run
==========

Mismatch was run only at crossings 1, 4, 5 and 6, and at crossing 4 only on the snm
bench. The write_column, wl_replica and settle benches ran without mismatch only. The
leak bench was not run long enough to settle VGND cold (crossings 3 and 5). The tt corner
and the function, power and power-up benches were not run at any crossing.
