# Hutbit

Hutbit is a 16-word by 16-bit always-on register memory for a SKY130 power-management
IC. It keeps trim and sequencing state through sleep, so its figure of merit is hold
leakage. Each bit is a 10T cell: a cross-coupled latch on a per-word virtual ground
(VGND), its own write access pair, and a private three-transistor read stack on a
single-ended read bitline (RBL). Each word shares a tail, the tenth transistor of the
cell, made of a wide footer that shorts VGND to VSS in operation and opens in hold,
and a diode-connected NMOS that clamps VGND about 0.1 V above VSS when hot and 0.25 V
when cold. The periphery is plain static CMOS on the kit's hvt pull-ups. The array,
the column slices, the row slices and the control block are drawn in Magic at the
array's pitch and extracted, and they abut into one core with its LEF. A March C- self-test with a checkerboard tail in
SystemVerilog sits on its own switched rail (VDDT) behind a two-stage header, so that in
sleep it draws nothing; when TEST is high and the rail is up it reaches the memory
through 22 kit mux2 cells and reports on PASS through an isolation cell. The memory
holds its data with the always-on rail down at a 1.2 V retention level. A real-number
SystemVerilog model covers records too long for the transistors. The datasheet is doc/datasheet.rst.

## 1. Block diagram

```
                   TEST       CLK               VDD (always on)
                    |          |                 |
              +-----v----------v--+     +--------v--------+
              | hb_pgood, clear   | ON  | hb_header       |
              | and select flops  |---->| weak, main,     |
              | TEN, SELECT       |     | discharge, 5 pF |
              +--+-----------+----+     +--------+--------+
        SELECT   |           | TEN, clear        | VDDT (switched)
  A[3:0] D[15:0] WE HOLD     |     +-------------v-------------+
     |      |     |   |      |     | hb_bist, March C-, on VDDT|<--- Q[15:0]
  +--v------v-----v---v--+   +---->| gated CLK, clear           |
  | test mux, 22 mux2_1  |<--------|                           |
  | S = SELECT           |         +-------------+-------------+
  +----------+-----------+                       | BIST_PASS
             |                  lpflow_inputiso0n_1, SLEEP_B = SELECT ---> PASS
             |
             v  A[3:0], D[15:0], WE and HOLD of the core

            A[3:0]              CLK  WE  HOLD
              |                   |   |   |
      +-------v-------------------v---v---v-------------------+
      | hb_ctl [drawn]: hb_predec x2, hb_ctrl (clock gate,    |
      | WL-down replica, gated hold) and hb_tailctl           |
      +---+----------------+-----------------+----------+-----+
          | PL_N, PH_N     | REN, WEN        | PRE_N,   | ACT
      +---v----------------v---+             | WPRE_N,  |
      | hb_row x16 [drawn]     |             | WEN, LE  |
      +---+--------------+-----+             |          |
      RWL |          WWL |                   |          |
      +---v--------------v-------------------|----------v-----+
      | hb_array [drawn]: 16 x 16 hb_bitcell, one hb_tail      |
      | a word                                                 |
      +---+----------------+-----------------|-----------------+
      RBL |        BL, BLB |                 |
      +---v----------------v-----------------v--------+
      | hb_col x16 [drawn]: hb_pre, hb_sense,         |<---- D[15:0]
      | hb_olatch and hb_wdrv of one bit              |----> Q[15:0]
      +-----------------------------------------------+
```

Blocks marked [drawn] are drawn in Magic and simulated from their extraction: the
array and the three periphery blocks, which abut into `hb_core`. The test mux, the
self-test's header, power-good detector and PASS isolation stay SPICE, and the
self-test keeps the routed GDS of its flow as a second block on VDDT; neither is part
of the drawn core.

## 2. Results

The table below lists every row of the specification and the project's own rows. The
figures come from one `.ci/run` on a clean clone of revision fe9b515 ("Self-test bench in four parts, compiled with a part define and run side by side; logs in case order and one summed verdict"), with an
empty HOME, run here on 2026-12-26 with nothing beside it. It exited 0 in 35.7 minutes
of wall time, with `SIGNOFF PASS` for all seven configurations (`signoff/hb_array.toml`,
`hb_col.toml`, `hb_row.toml`, `hb_ctl.toml`, `hb_core.toml`, `hutbit.toml` with 36 row
items and 4 planted faults, and `hutbit_standby.toml` with the 3 standby rows), an
empty pending list, and `signoff lock` passing. At the digits shown, every figure of the
tables below is the one that the run of 6b79bd2 gave, but for the retention SNM at sf
and -40 C, 204.50 mV then and 204.69 mV now. Section 2.2 compares the run with the fixed
uncut run of 05bfaac.

The netlist column says what each row ran on. "Drawn" means the drawn array and the
drawn periphery (column slices, row slices and control block), each extracted by Magic
with capacitance only, with the estimated loads of the core's straps and the test level
in SPICE. "Drawn array only" means the drawn array with a schematic periphery, "drawn
periphery" benches of one column or one word that hold schematic bit cells, and
"schematic" xschem netlists with estimated wire loads. The worst corner is given for
rows that run at several, and doc/datasheet.rst gives the figure at each corner.

| Row                        | Limit          | Figure    | Worst corner                       | Netlist   | Status    |
|----------------------------|----------------|-----------|------------------------------------|-----------|-----------|
| function_tt                | 128 bits       | 128 bits  | tt                                 | drawn     | met       |
| function                   | 128 bits       | 128 bits  | all five                           | drawn     | met       |
| function_all_words         | 512 bits       | 512 bits  | all five                           | schematic array, drawn periphery | met |
| read_access                | 8 ns or less   | 4.39 ns   | ss                                 | drawn     | met       |
| hold_snm                   | 100 mV or more | 442 mV    | sf, 1.62 V, -40 C, 30 samples, DC butterfly | schematic | met |
| write_2ns                  | 2 ns or less   | 0.966 ns  | ss                                 | drawn     | met       |
| hold_leakage               | 500 nA or less | 1.63 nA   | ff                                 | drawn     | met       |
| hold_leakage_stretch       | 100 nA or less | 1.63 nA   | ff                                 | drawn     | met (stretch) |
| power_10mhz                | 100 uW or less | 45.1 uW   | tt                                 | drawn     | met       |
| array_hold_leakage         | 500 nA or less | 1.63 nA   | ff, array alone                    | drawn array only | met |
| model_read_access          | 15 % or less   | 0.73 %    | tt                                 | model against drawn | met |
| bist_bench                 | 0 failed checks | 0        | model, typical parameters          | model     | met       |
| bist_reset                 | 0 unknowns     | 0         | Icarus                             | RTL       | met       |
| flow_violations            | 0              | 0         | routed self-test                   | routed    | met       |
| flow_setup_slack           | 0 ns or more   | 1.794 ns  | slow, 5 % derate                   | routed    | met       |
| flow_hold_slack            | 0 ns or more   | 0.251 ns  | fast, 5 % derate                   | routed    | met       |
| function_hold_time (project)     | 128 bits     | 128 bits | ss and ff                     | drawn     | met       |
| write_2ns_fs (project)           | 2 ns or less | 0.684 ns | fs                            | drawn     | met       |
| hold_retained_bits (project)     | 256 bits     | 256 bits | ff, fewest of three patterns  | drawn     | met       |
| array_retained_bits (project)    | 256 bits     | 256 bits | ff, array alone               | drawn array only | met |
| hold_leakage_temperature (project) | 500 nA or less | 0.720 nA | ff, 70 C (0.375 nA at 55 C) | drawn     | met       |
| hold_snm_start_bits (project)    | 16 bits      | 16 bits  | every corner, 30 samples      | schematic | met       |
| powerup (project)                | 32 bits      | 32 bits  | tt, ss and ff at 1.62 V       | drawn     | met       |
| read_column_bits_fs_ss (project) | 2 bits       | 2 bits   | fs and ss, 30 samples         | drawn periphery | met |
| read_column_access_fs_ss (project) | 8 ns or less | 2.73 ns | ss, 30 samples              | drawn periphery | met |
| write_column_fs (project)        | 2 ns or less | 0.651 ns | fs, 30 samples                | drawn periphery | met |
| wl_replica_overlap (project)     | 0 ns         | 0 ns     | ss and ff, 30 samples         | drawn periphery | met |

#### Drawn blocks (project rows)

Each drawn block has a configuration of its own with rows on that block alone (doc/layout.rst).

| Row            | Limit          | Figure     | Worst corner | Netlist            | Status |
|----------------|----------------|------------|--------------|--------------------|--------|
| col_read_bits  | 2 bits         | 2 bits     | every corner | drawn column slice | met    |
| col_read_ns    | 2.5 ns or less | 2.13 ns    | ss           | drawn column slice | met    |
| row_select_ok  | 3 checks       | 3 checks   | every corner | drawn row slice    | met    |
| row_wl_ns      | 1.0 ns or less | 0.474 ns   | ss           | drawn row slice    | met    |
| ctl_checks     | 13 checks      | 13 checks  | every corner | drawn control block | met   |
| ctl_pre_ns     | 5 ns or less   | 3.47 ns    | ss           | drawn control block | met   |
| core_bits      | 64 bits        | 64 bits    | tt           | drawn core, extracted whole | met |

#### Retention mode and standby (project rows)

| Row                        | Limit           | Figure    | Worst corner                          | Netlist   | Status |
|----------------------------|-----------------|-----------|---------------------------------------|-----------|--------|
| macro_standby              | 20 nA or less   | 19.3 nA   | ff (0.41 nA at tt), the self-test's 223 gates behind the header | drawn | met |
| macro_standby_retention    | 10 nA or less   | 8.23 nA   | ff at vret = 1.26 V                   | drawn     | met    |
| hold_leakage_corners       | 500 nA or less  | 1.97 nA   | sf (1.61 nA at ff)                    | drawn     | met    |
| retention_leakage          | 100 nA or less  | 1.34 nA   | ff at 1.26 V, 85 C                    | drawn     | met    |
| retention_bits             | 64 bits         | 64 bits   | every corner, all 256 latches held    | drawn     | met    |
| retention_wordline_mv      | 100 mV or less  | 0.0033 mV | sf                                    | drawn     | met    |
| retention_snm              | 100 mV or more  | 205 mV    | sf, -40 C, 30 samples, worst of three hold states, DC butterfly | schematic | met |
| retention_snm_start_bits   | 16 bits         | 16 bits   | every corner, 30 samples, hold points at 1.62 V, 1.98 V and vret | schematic | met |
| retention_floor            | 100 mV or more  | 143 mV    | sf, -40 C, 1.0 V, 30 samples, VGND lagging from 1.98 V | schematic | met |
| test_power_up              | 16 mV or less   | 8.26 mV   | ff (3.55 mV at ss)                    | schematic | met    |
| test_power_up_clear        | 3 bits          | 3 bits    | ss and ff                             | schematic | met    |
| pass_isolated              | 4 checks        | 4 checks  | ss and ff                             | schematic | met    |
| bist_power_up              | 0 cases failed  | 0         | twelve power-up cases                 | RTL       | met    |
| bist_hold_settle           | 10.48 ms or less | 9.04 ms  | ss, 1.62 V, 27 C; half of one 2^20-cycle hold at 50 MHz | schematic | met |
| bist_hold_settle_start_bits | 16 bits        | 16 bits   | ss, 1.62 V, 27 C                      | schematic | met    |

Every SNM figure is a DC butterfly, taken at two gmin levels and counted once the lower
one moves it by less than 2 mV (doc/datasheet.rst, section 6.3). A 1 ms transient
sweep, which the benches used before, is not quasi-static cold (doc/snm_methods.rst),
so the retention SNM's worst case, on the schematic cell, moved from 286 mV at sf and
85 C (transient, clean-clone run of 07e874f) to 204 mV at sf and -40 C (DC, run of
05bfaac), where the lagging VGND from 1.98 V leaves the latch the least supply. The hold
SNM at 1.62 V moved from 449 to 442 mV between the same two runs. The new row retention_floor holds the retention
SNM 0.14 V below the lowest retention level; `make retention-voltage` takes the
data-retention voltage at every corner (datasheet, section 6.6). In its whole run on the
schematic cell at e8c3f94, hot, every corner held down to its lowest step of 0.64 V;
cold, sf is the worst corner, with its retention floor (mean - 3 sigma of 100 mV) at 0.94 V and its
data-retention voltage (mean - 4.5 sigma above 0) at 0.74 V.

The drawn periphery costs margin in three figures, each still inside its limit. The
read access at ss is 4.39 ns (2.26 ns with the schematic periphery), power at tt
45.1 uW (28.4 uW), and the whole macro's standby at ff 19.3 nA (11.5 nA), 0.7 nA under
its row. The first two come from the wiring of the control block's small gates, the
third from the drawn blocks' larger junctions; doc/failures has a note on each.

Hutbit holds no feedback amplifier and no self-biased block, so it has no stability or
start-up row. The hold leakage is the worst of the checkerboard, all ones and all zeros,
each taken after a 2 ms hold with all 256 bits retained and VGND15 settled. The
mismatch benches are described in doc/mismatch.rst, and the supply, temperature and
passive crossings in doc/crossings.rst. Its section 13 records the whole run on the
drawn array and periphery, every group at every crossing: no block stopped working and
every row judged there was met, but for the hold leakage at the five cold crossings,
where VGND was still settling at the end of the leak bench's 2 ms hold, as before, and
retention_leakage there, whose 0.0017 nA signoff sim doubted as a figure in nA.

The read bench also confirms the pin timing at every corner. Its figures from the same
run are listed below, in ns. t_wake runs from the HOLD pin falling, through the test
mux, to VGND within 10 mV of VSS, starting from the DC hold state, and the wordline
fall from CLK falling to the far wordline at VDD/2. Every func_ext run printed an
overlap of 0 ns between the far WWL and the precharge or footers; the far WWL fell
through VDD/2 at least 0.69 ns before the bitline precharge and 1.17 ns before the
footers' release (ff, with inputs at t_h for the second), and 1.50 and 2.84 ns at ss.

| Corner | Read access | t_wake | RWL fall | WWL fall |
|--------|-------------|--------|----------|----------|
| tt     | 2.56        | 1.35   | 1.21     | 1.19     |
| ss     | 4.39        | 2.31   | 1.98     | 1.95     |
| ff     | 1.89        | 0.99   | 0.93     | 0.91     |
| sf     | 3.08        | 1.72   | 1.50     | 1.48     |
| fs     | 3.37        | 1.61   | 1.43     | 1.40     |

The wake stays below the 5 ns limit. At ss the far wordlines fall 1.95 to 1.98 ns after
CLK, later than t_h = 1.5 ns: inputs that move at t_h are harmless only because REN and
WEN have fallen by then, and function_hold_time shows it at ss and ff with about
0.13 ns to spare (doc/failures, "Control path twice as slow on the drawn periphery").

### 2.1 Areas

The array is drawn by `layout/hb_array.tcl`, the periphery by `layout/hb_col.tcl`,
`layout/hb_row.tcl` and `layout/hb_ctl.tcl`, and `layout/hb_core.tcl` places them
(doc/layout.rst). The areas below are from the drawn cells and the built GDS.

| Item                        | Size (um)      | Area (um2) |
|-----------------------------|----------------|------------|
| bit cell                    | 2.98 x 4.27    | 12.72      |
| tail                        | 3.4 x 4.27     | 14.52      |
| array with tails, bounding box | 51.48 x 68.86 | 3545    |
| column slice, array edge to its lower rail | 2.98 x 34.48 | 102.8 |
| row slice                   | 23.26 x 4.27   | 99.3       |
| control block               | 29.5 x 34.48   | 1017       |
| core, bounding box and LEF size | 80.78 x 103.14 | 8332   |

The bit cell is 6 % over the plan's goal of 12 um2. The core is inside the plan's
budget of about 110 x 110 um. Each block and the whole core pass the kit's KLayout DRC
deck and Magic's full rules with no error. LVS matches 2,336 devices and 83 ports in the
array, 26 devices in the column slice, 16 in the row slice,
97 in the control block and 3,105 devices and 41 ports in the core. The core's LEF has
41 pins and leaves no metal outside a pin or an obstruction.

![Drawn core](doc/hb_core.png)

### 2.2 Run time and memory

The clean-clone run of bef80bf, whose benches, scripts and configurations are those of
fe9b515 (it changes only the datasheet), was run here on 2026-12-26 as `HOME=$(mktemp -d)
CI=true bash .ci/run` under `/usr/bin/time`, with a copy of shared beside the clone and
nothing else running. It exited 0 in 24.0 minutes of wall time on 8 cores and 162
CPU-minutes (9,346 s user and 367 s system), with `SIGNOFF PASS` for all seven
configurations, 81 tests passed, an empty pending list, and every row figure of the
tables of section 2 equal at the digits shown to that of the run of fe9b515. On two cores, with two simulations at a time, 162 CPU-minutes need at least 81
minutes of wall time; no run on two cores was made.

The run of fe9b515 itself took 35.7 minutes of wall time and 252 CPU-minutes on the same
sources, against 48.8 minutes and 318 CPU-minutes for the run of e8ae1f1 and 63.4
minutes for the fixed uncut run of 05bfaac. The cause of the gap between the two runs
of the same sources was not traced; the stage and bench times below are those of
fe9b515. Its stages took 2.0 minutes for the build, the tests and the five drawn blocks side by side, 30.2 minutes for the rows of `signoff/hutbit.toml` and 1.6 minutes for its four planted faults, and 2.0 minutes for `signoff/hutbit_standby.toml`.

Memory sets how many simulations can run at once. A run of the whole circuit peaks at
2.5 GB and a standby run at 4.2 GB, and the peak comes as ngspice reads the netlist,
whatever the run saves: each kit transistor is a subcircuit that holds its model's
bins, and ngspice copies them for every instance, about 670 KB a transistor (an
inverter chain of 500 and 1,000 transistors on the kit's models, with the sign-off's
start-up file, peaked at 354 and 687 MB). No run of the whole circuit therefore fits in
2 GB. The standby rows have a configuration of their own, `signoff/hutbit_standby.toml`,
which runs five at a time (21 GB), and the rest of the sign-off runs eight at a time
(20 GB), or as many as the machine has cores. The whole-circuit runs also share the
memory bandwidth: the func_all deck cut to 120 ns at tt took 58.7 s of CPU alone, 65.6
to 71.5 s with five copies at once and 73.2 to 93.1 s with eight, so eight at a time
give about 6.1 times the throughput of one, and five 4.3 times.

The table gives each bench's time in the run of fe9b515, in minutes a corner, summed over
the runs at that corner and taken as the wall time of each run from its deck to the end
of its log, with eight runs at a time. The command benches are timed from the first to
the last file of their run folders.

| Bench         | tt    | ss    | ff    | sf    | fs    | Runs and notes |
|---------------|-------|-------|-------|-------|-------|----------------|
| func_all      | 12.73 | 12.76 | 12.12 | 11.56 | 12.02 | 5 |
| func_ext      | 4.96  | 9.98  | 10.18 | 4.35  | 4.83  | 7: ss and ff run twice, for function_hold_time too |
| read          | 4.75  | 4.58  | 4.62  | 4.38  | 4.51  | 5 |
| write         |       | 5.40  |       |       | 5.20  | 2 |
| leak          |       |       | 8.56  |       |       | 4: 85 C, 55 C and 70 C, and 85 C at vret, three patterns each |
| power         | 4.71  |       |       |       |       | 1 |
| powerup       | 2.36  | 2.73  | 2.32  |       |       | 3, at 1.62 V |
| retention     | 2.03  | 1.99  | 1.91  | 2.04  | 1.78  | 5 |
| header        |       | 5.50  | 3.76  |       |       | 2, each with two transients |
| pass_isolated |       | 0.43  | 0.42  |       |       | 2 |
| hold_settle   |       | 0.02  |       |       |       | 1, at 27 C |
| snm           | 1.13  | 1.12  | 1.12  | 1.11  | 1.12  | 300: 30 samples at two temperatures a corner |
| retention_snm | 3.44  | 3.03  | 3.12  | 2.80  | 2.55  | 300: 30 samples at two temperatures a corner |
| read_column   |       | 3.34  |       |       | 3.31  | 60 |
| write_column  |       |       |       |       | 2.21  | 30 |
| wl_replica    |       | 7.43  | 7.27  |       |       | 60 |
| model         | 8.98  |       |       |       |       | command, two ngspice runs at a time |
| bist          | 2.77  |       |       |       |       | command, four Icarus processes at a time |
| flow          | 3.77  |       |       |       |       | command |

The standby configuration's five runs took 1.5 to 1.8 minutes each, side by side.
bist_reset and bist_power_up were not timed, as their folders hold copied files. The
planted faults took 1.6 minutes in all, most of it bist_tail_no_inverse.

This step's cuts, each compared with the fixed uncut run in the table below:

- Start states. ngspice applies .ic by clearing each such node's matrix row against
  every node of the circuit at every Newton iteration of the operating point, which
  cost each whole-circuit run about a minute at tt and 2.6 minutes at ss for the 544
  nodes of the start states. They are now sources that force the same values at the
  operating point only (doc/failures, "Whole-macro runs spent a minute on their start
  state").
- Butterflies from the point before. The sign-off's compatibility mode made ngspice's
  dc solve every point of a butterfly as a new operating point, 30 to 70 Newton
  iterations a point; the butterfly include clears that mode for its sweeps only
  (doc/failures, "DC butterflies thirty times slower than the transient ones").
- The self-test bench ends once every self-test has settled in DONE, counts hold
  lengths from one clock counter in place of waking every case on every edge, and runs
  its fourteen cases as four Icarus processes side by side. The fault that shortens the
  holds now ends in seconds.
- The standby rows in their own configuration, so that the rest runs eight at a time,
  and the five drawn blocks' configurations side by side before the whole circuit.

A cut tried and taken back: one func_ext run at ss and ff with the inputs at t_h, to
serve the function and hold-time rows at once, hid the smaller of the far WWL's gaps to
the precharge, which comes with the later inputs (doc/failures, "One function run for
two input timings hid the smaller margin").

What is left over 30 minutes, and why it was not cut here:

- func_all, read and func_ext are about half of the rows' time. func_all is edge-bound:
  its 64 accesses take some 30,000 Newton iterations at tt, 5.2 a time point with 12 %
  of the points rejected, and neither a coarser maximum step nor the solver's options
  took much off. On its first 300 ns at tt, against 6,573 iterations: reltol 2e-3 5,410,
  gear 8,441, bypass 6,564, abstol 1e-10 6,548, vntol 1e-4 with bypass 6,259. None was
  kept, since each loosens the accuracy of every figure for a fifth at most. read and
  wl_replica are bound by their maximum steps (50 and 20 ps), which their timing
  figures need: wl_replica at 50 ps moved its edge times by 1.6 to 2.3 %.
- The self-test's two runs and the planted faults together take about 4.4 minutes of
  wall time, each part of the self-test bench a quarter of fourteen 3.1-million-cycle
  self-tests in Icarus.
- On a machine of two cores, CI runs two simulations at a time. From the run's
  252 CPU-minutes, taken with eight runs at a time, and the throughput above, it would
  take about 100 to 110 minutes there, inside the 120-minute cut but with little to spare;
  no run on two cores was made.

Peak memory of each bench, measured as the largest resident size of any process under
`/usr/bin/time -v signoff sim ... -j 1` at the corner given, outside CI, on the benches of
revision 74a9bc6 (snm, retention_snm and bist on those of f5a9f5c), each on the view
that its configuration gives (extracted for the whole circuit and the drawn blocks,
schematic for the SNM word). The start sources of this step add no device: the whole
run of fe9b515 peaked at 4,089 MiB, in a standby run, and the func_all deck cut to 1 ns
at tt at 2,451 MiB.

| Bench         | Peak (MiB) | Corner | Bench          | Peak (MiB) | Corner |
|---------------|-----------|--------|----------------|-----------|--------|
| func_ext      | 2482      | tt     | snm            | 141       | sf, -40 C |
| func_all      | 2483      | tt     | retention_snm  | 123       | sf, -40 C |
| read          | 2483      | tt     | read_column    | 156       | fs     |
| write         | 2484      | ss     | write_column   | 156       | fs     |
| leak          | 2453      | ff     | wl_replica     | 213       | ss     |
| power         | 2480      | tt     | model          | 2494      | tt     |
| powerup       | 2473      | tt     | bist           | 101       | none   |
| standby       | 4089      | sf, ss | bist_reset     | 101       | none   |
| retention     | 2476      | tt     | bist_power_up  | 101       | none   |
| header        | 1893      | ss     | flow           | 646       | none   |
| pass_isolated | 246       | ss     | array_leak     | 1690      | ff (hb_array) |
| hold_settle   | 124       | ss     | core_func      | 2252      | tt (hb_core) |
| col_read      | 105       | tt (hb_col) | row_wl    | 105       | tt (hb_row) |
| ctl_cycle     | 107       | tt (hb_ctl) |           |           |        |

snm and retention_snm were measured on their decks before the nodesets left them; the
word is the same 170-transistor circuit either way.

#### Cuts against the fixed uncut run

Every cut is compared with one fixed run, the clean-clone run of 05bfaac, and with no
later run (design review, R22). This step's cuts come first. Where this step's decks
were not run beside the uncut ones at a corner, the comparison rests on the figures
that the uncut run's values.csv gave, as the earlier rows of this table and the README
of 6b79bd2 record them, and on the decks of the benches left uncut being the same
since 05bfaac but for their start states. read, standby and func_ext run on the whole
circuit with the drawn array and periphery extracted; snm and retention_snm on the
schematic cell; bist on the model.

| Cut | Bench | Time, uncut to cut | Row figures against the uncut run | Margins and other printed figures |
|-----|-------|--------------------|-----------------------------------|-----------------------------------|
| start states forced by sources at the operating point only, in place of .ic | every whole-circuit bench | one read at ss 386 to 230 s of CPU, one standby at tt 398 to 97 s (this machine, other runs beside them) | standby, run at every corner with the decks of 05bfaac: macro_standby within 0.17 % (fs, 0.0908539 to 0.0910119 nA), hold_leakage_corners within 0.002 %, macro_standby_retention the same at ff and sf and within 0.27 % at tt, but 2.6 % lower at ss (3.618 to 3.524 pA) and 4.4 % lower at fs (5.305 to 5.073 pA); the array's share and VDDT the same there, so the difference is in the periphery's current at vret, a fraction of a picoampere, and its cause was not traced. read at ss: every printed figure the same as with .ic. Every other row: the figures of the run of fe9b515 equal those of the run of 6b79bd2 at the digits that the README gives | the operating point of func_all at tt: all 1,587 printed node voltages within 2e-11 V of the .ic point; read margins, VGND at the wake and the far WWL's gaps as in the run of 6b79bd2 (section 2) |
| butterflies swept from the point before, with the sign-off's compatibility mode cleared for the dc sweeps | snm, retention_snm | a run at sf, -40 C: snm 6.8 to 1.0 s, retention_snm 23.8 to 2.5 s (uncut decks) | outside CI, every one of 30 samples against the uncut decks at sf and ss at -40 C and at ff and sf at 85 C: SNM figures within 0.64 % (the floor at sf, -40 C, sample 14, 169.1 to 168.0 mV), VGND levels within 0.54 %, start_bits the same; in CI, every row figure within 0.06 % of the run of 8049629 on the decks of the earlier cut | no state needed the second grid; the gmin steps of every figure under the 2 mV rule (1.28 mV at most) |
| self-test bench: ends once every self-test has settled, hold lengths from one counter, then four Icarus processes side by side | bist (command) | the row run 780 to 347 s of CPU with the early end, then 7.2 to 1.7 minutes of wall time in four processes; bist_hold_low_byte 28 minutes to 1 s; bist_tail_no_inverse 5.9 to 1.7 minutes of wall time (this machine, other runs beside them) | bist_bench 0 failed checks; the faults caught with 90 and 18 failed checks, as before | every case's lines in the bench's log the same as before, in the same order, for the row and both faults |
| standby rows in a configuration of their own at five runs at a time, the rest at eight; the drawn blocks' configurations side by side | all | the run of e8ae1f1 at five at a time: 48.8 minutes; fe9b515: 35.7 minutes | the same decks, the same figures | none |
| hold point at vret solved first, the one at VDD started from it (earlier step) | standby | 4.1 to 8.5, to 1.7 to 2.2 CPU-minutes a corner | macro_standby: largest change 0.052 % (ss, 0.0708274 to 0.0707905 nA); macro_standby_retention and hold_leakage_corners the same to every digit; 256 bits retained in both states at every corner | VGND drift in the check window 5.1e-5 mV or less at every corner in both runs; VDDT the same to every digit |
| 50 ps maximum step in place of 20 ps (earlier step; 6,216 to 2,556 time points at tt) | read | 6.7 to 7.0, to 3.5 to 3.6 CPU-minutes a corner | read_access: largest change 0.29 % (ff, 1.88282 to 1.88831 ns); start_bits 256 at every corner | t_wake at ff 0.9857 to 0.9948 ns (+0.92 %), elsewhere within 0.25 %; RWL and WWL fall within 0.30 %; VGND at the wake (vgnd_hold_mv) the same at every corner. RBL at the sense trip 453.7 to 454.9 mV at tt and 217.0 to 217.1 mV at ss; sense trip to LE 8.755 to 8.756 ns at tt and 7.776 to 7.771 ns at ss; lowest RBL kept 1799.7 mV at tt and 1619.8 mV at ss in both |
| nodesets out of the decks that take the hold point from a transient (earlier step) | snm, retention_snm | snm 3.0 to 3.7, to 1.5 to 2.2; retention_snm 10.7 to 11.9, to 5.2 to 6.7 CPU-minutes a corner | hold_snm 0.026 %, retention_snm 0.091 %, retention_floor 0.36 % (ff, -40 C, 196.07 to 195.37 mV), start_bits 16 in every sample | outside CI, each of the 600 samples against 05bfaac: SNM figures within 0.70 %, VGND hold levels within 0.82 mV |
| the checks of each rising edge in one process; the model's figures follow CLK only outside hold (earlier step) | bist (command) | 8.3 to 5.2 minutes a run | bist_bench 0 failed checks; the faults caught with 90 and 18 failed checks | the bench's log the same in all fourteen cases |

The standby retention current at ss and fs is the one figure of this step outside 1 %
of the uncut run. It is 3.5 and 5.1 pA against the row's 10 nA, a few times ngspice's
default current tolerance (abstol, 1 pA). Run again outside CI with abstol at 1e-15,
the cut deck gave 3.607 pA at ss, 0.31 % under the uncut deck's 3.618 pA, which the
tighter tolerance left as it was, but 5.070 pA at fs, still 4.4 % under the uncut
5.305 pA. The cause at fs was not traced, and the figure is recorded here as moved,
not as within the rule.

func_ext is not cut. Its deck prints the far WWL's gaps to the precharge and to the
footers beside overlap_ns: 0.69 ns to the precharge and 1.17 ns to the footers at ff, 1.50 and 2.84 ns at ss, the second of each from the variant with the inputs at t_h, in the run of fe9b515 as in that of 6b79bd2. The run of 05bfaac printed overlap_ns only, 0 at
every corner, as now.

Trials that were not kept, each run at one corner against the uncut deck: the read at a
100 ps maximum step (1,341 time points, read access +0.8 % and RBL at the sense trip
+1.1 % at tt) and at 250 ps with trtol = 1 (t_wake +0.9 %); the standby bench with
gminfactor = 100 (20 % faster, the retention current 0.6 % off); wl_replica at 50 ps
(edge times +1.6 to +2.3 %); func_all with the solver options listed above.

### 2.3 Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project.
The two circuit faults change the xschem leaf and the drawn slice alike, so both views
stay equal. The table gives each fault's catch in the run of d75239b; the runs of 05bfaac,
6b79bd2 and fe9b515 caught each the same way (the same counts for the two self-test
faults and pass_isolated).

| Fault                  | Slip                                                      | Configuration | Caught by |
|------------------------|-----------------------------------------------------------|---------------|-----------|
| layout_shared_vgnd     | the tail's VGND strap reaches the shared VDD edge, so mirrored words share one VGND | hb_array | LVS of hb_array |
| layout_col_keeper_gate | the column slice's keeper has its gate pad on the RBL track in place of SO | hb_col | LVS of hb_col |
| wdrv_data_gate         | the BL pull-down of `hb_wdrv` is gated by D instead of DN, so no 0 is written | hutbit | write_column_fs: no write in any of 30 samples |
| sense_keeper_length    | the keeper of `hb_sense` is drawn at L = 0.15 um in place of 1 um | hb_col | col_read_ns: 4.46 ns at fs, limit 2.5 ns, 2 of 5 corners outside |
| bist_hold_low_byte     | the hold elements of `hb_bist` end on the low byte of their counter, 256 cycles | hutbit | bist_bench: 90 failed checks |
| bist_tail_no_inverse   | the checkerboard tail writes and reads CB where it should use ~CB, so each cell holds one value in both of the tail's holds | hutbit | bist_bench: 18 failed checks; retention_loses_0 and coupling_in_word go uncaught |
| iso_sleep_inverted     | the PASS isolation takes TEN inverted in place of the select, so it passes PASS outside test and clamps it in test | hutbit | pass_isolated: 0 of 4 checks at ss |

In the run of 07e874f, sense_keeper_length was still listed in `signoff/hutbit.toml` against
read_column_bits_fs_ss, and it was not caught there: on the drawn periphery every one of
the 60 samples at fs and ss still read both bits. The slowest read went from 1.86 to
2.16 ns at fs to 2.61 to 5.80 ns, and from 2.42 to 2.73 ns at ss to 2.78 to 3.52 ns,
inside the 8 ns read limit. The slip is now caught by the
column slice's own row col_read_ns, which holds its read to the plan's budget of 2.5 ns. The slip also moves the model: the model
bench at tt on a patched copy, run by hand, gave T_WL_Q_NS = 1.735 ns against 1.319 ns
(read access 2.958 ns in the model against 2.983 ns on the transistors).

## 3. Pins and timing

The pins are listed below. Inputs other than CLK are static. A, D, WE and HOLD are
stable from t_su = 1 ns before CLK rises until t_h = 1.5 ns after CLK falls. HOLD rises
and falls while CLK is low, and falls at least t_wake = 5 ns before the next rise. TEST
may rise at any point of the cycle, with WE and HOLD held low on the pins.

| Pin     | Direction | Function                                   |
|---------|-----------|--------------------------------------------|
| VDD     | supply    | 1.62 to 1.98 V                             |
| VSS     | supply    | ground and substrate                       |
| CLK     | input     | up to 50 MHz, 50 % duty                    |
| A[3:0]  | input     | word address                               |
| D[15:0] | input     | write data                                 |
| WE      | input     | 1 writes, 0 reads                          |
| HOLD    | input     | 1 retains data with the tails open         |
| TEST    | input     | 1 runs the March C- self-test, 0 holds it in reset |
| Q[15:0] | output    | last word read                             |
| PASS    | output    | 1 once the self-test has finished with no miscompare |

## 4. Self-test

`rtl/hb_bist.sv` runs March C- on solid backgrounds in the order {w0}, up(r0,w1), hold,
up(r1,w0), down(r0,w1), down(r1,w0), {r0}, then a checkerboard tail: {w CB}, hold,
{r CB, w ~CB}, hold, {r ~CB}, where CB is 0x5555 in even words and 0xAAAA in odd words.
It launches and compares on the falling CLK edge and raises PASS at the end if nothing
miscompared. Every cell holds 1 twice and 0 once, and the write of ~CB over CB moves
every bit against its neighbour in the word, so a cell that loses either value in hold
and a coupling inside a word fail the test. Each hold lasts 2^20 CLK cycles (21 ms at
50 MHz), twice the time that one word's VGND takes to come within 10 mV of its hold
level at ss, 1.62 V and the production test temperature of 27 C (row bist_hold_settle);
the whole test takes 62.9 ms at 50 MHz. A tester colder than 27 C stops CLK low during
each hold for longer, since the hold counts CLK cycles.

The self-test sits on VDDT behind `hb_header` (a weak and a main pfet_01v8_hvt, 5 pF of
decoupling and a discharge device that empties VDDT while TEST is low). On VDD, beside
the mux, `hb_pgood` senses VDDT and makes TEN = TEST and power-good; TEN holds the
self-test's clear, a falling CLK edge later releases it, and one more hands the core to
the self-test and opens the `lpflow_inputiso0n_1` on PASS (`spice/hutbit_test.spice`,
and `model/hb_testctl.sv` in the model). The self-test alone goes through the stock
flow, on one supply that is VDDT at the top.

The self-test is checked in CI by the bist bench (on the model, with injected memory
faults), bist_reset (unknowns after reset in Icarus), bist_power_up (twelve power-up
states in Icarus with power-good after TEST: PASS stays 0 until the last read), flow
(the kit's stock OpenROAD flow on sky130hd with the memory's pin timing in
`flow/hb_bist.sdc`), and on transistors by the standby and header benches, which run
its synthesised gates (`spice/hb_bist_gates.spice`, typed by
`scripts/hb_bist_gates.tcl`), and pass_isolated, which uses a view with every output
high (`spice/hb_bist_high.spice`). The benches of the access cycle hold TEST low with a
view at the reset level (`spice/hb_bist_reset.spice`). `make cosim`, outside CI, runs
the whole March C- through d_cosim on the transistor memory (doc/cosim.rst); it was not
repeated after the switched rail.

## 5. Model

`model/hutbit_model.sv` is a real-number model of the whole macro with the test mux and
the self-test. Its nine parameters (access, wordline fall, wake, write, read and write
energy, hold current, VGND settling) come from block simulations that the model bench
(`tools/model.tcl`) makes at tt on the drawn core, and the same bench compares the
model's read access with a transistor read of the whole circuit: 2.543 ns against
2.562 ns in the run of d75239b. doc/datasheet.rst lists the parameters.

## 6. Tools

The project needs the following, all present on the build machine: ngspice 45 with its
XSPICE code models, xschem 3.4, Magic 8.3, Netgen and KLayout (which signoff runs for
DRC and LVS), Icarus Verilog 13, Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, Tcl 8.6 with tcltest, GNU make, the SKY130 kit
under `$PDK_ROOT` (sky130A), and `signoff`, the sign-off command that judges every row.
The layout pictures need KLayout's Python module in `$PYTHON_EXE` (`make layout-png`),
and the datasheet plots need gnuplot from Debian (`make plots`), both outside CI. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list in signoff/pending.

## 7. Commands

The main job builds the netlists and the drawn blocks, runs the typical function bench
on the extracted array and prints the words written and read, in hexadecimal:

    make func

The tests, which CI also runs, are:

    make test

`bash .ci/run` installs what Debian provides, builds every netlist and the layout from
source, checks that the typed netlists equal their script's output, runs the tests and
then `signoff run` on each configuration in signoff/ (hb_array.toml, hb_col.toml,
hb_row.toml and hb_ctl.toml for the drawn blocks, hb_core.toml for the drawn core and
its LEF, hutbit.toml for the whole circuit, the model and the self-test, and
hutbit_standby.toml for the whole macro's standby), and prints the open items. The
standby configuration runs five simulations at a time and the others eight, or as many
as the machine has cores (section 2.2). Outside CI, `make crossings` reruns the supply, temperature and passive
crossings of doc/crossings.rst (and `tclsh scripts/crossings_tables.tcl` prints their
tables from the run logs), `make cosim` runs the whole self-test on transistors,
`make retention-voltage` takes the data-retention voltage and the retention floor at
every corner and both temperature ends (its table is in the datasheet, section 6.6),
and `make plots RUN=DIR` draws the datasheet's plots from the build/signoff/hutbit
folder of a whole sign-off run; `tclsh scripts/standby_plots.tcl TEMP_RUNS SUPPLY_RUN`
draws the standby plots from sweeps of the standby bench (its header gives them).

## 8. Files

| Path                        | Contents                                                        |
|-----------------------------|-----------------------------------------------------------------|
| xschem/                     | leaf cells, one block a file, netlisted into build/xschem       |
| layout/                     | the drawn array, column slice, row slice, control block and core in Magic, built into build/layout (the core's LEF into build/lef); layout/draw.tcl holds their shared drawing procedures |
| spice/hb_col.spice, spice/hb_row.spice, spice/hb_ctl.spice | the drawn periphery blocks' schematics, composites of the xschem leaves |
| spice/hb_core.spice, spice/hb_periphery_drawn.spice | the core's view for its LVS, and the periphery without its estimated wire loads, typed by scripts/hb_netlists.tcl |
| spice/hb_periphery.spice    | the periphery: control block, row slices and column slices, with the straps' estimated loads |
| spice/hutbit.spice          | top level, with its instances in spice/hutbit_body.spice and the test mux in spice/hutbit_test.spice |
| spice/hb_bist_reset.spice, spice/hb_bist_high.spice, spice/hb_bist_cosim.spice | the self-test held in reset, with every output high, and its RTL through d_cosim |
| spice/hb_bist_gates.spice   | the self-test's synthesised gates, typed by scripts/hb_bist_gates.tcl (Yosys) |
| rtl/hb_bist.sv              | the self-test: March C- and its checkerboard tail               |
| model/                      | the real-number model and its typical parameters               |
| flow/                       | the self-test's stock flow settings, SDC and script             |
| scripts/hb_netlists.tcl     | types hb_array, hb_array_sch, hutbit_sch, their bodies, the start states and the retained-bit count in spice/ |
| scripts/                    | crossings and their tables, whole-test co-simulation, data-retention voltage, layout pictures, datasheet and standby plots |
| benches/                    | ngspice decks and SystemVerilog benches, one a bench, and their shared parts: pin drivers, hold-pattern control lines, the core wired with its array ammeter (core_ammeters.spice), the SNM word (word.spice) and its DC butterflies (butterfly.spice) |
| tools/                      | the command benches (model, bist, bist_reset, bist_power_up), their measurement and parameter readers, and the butterfly hold SNM with its gmin steps |
| signoff/                    | sign-off configurations, the locked limits and open items; hutbit.benches.toml holds the cells, views and benches that hutbit.toml and hutbit_standby.toml share |
| tests/                      | tests of the measurement and parameter scripts, their cases and the planted faults |
| doc/                        | datasheet, design review, layout, mismatch, crossings, co-simulation, the record of transient against DC butterflies (snm_methods.rst), design and failure notes |
