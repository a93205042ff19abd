# Hutbit

Hutbit is a 16-word by 16-bit always-on register memory for a SKY130 power-management
IC. It keeps trim and sequencing state through sleep, so its figure of merit is hold
leakage. Each bit is a 10T cell: a cross-coupled latch on a per-word virtual ground
(VGND), its own write access pair, and a private three-transistor read stack on a
single-ended read bitline (RBL). Each word shares a tail, the tenth transistor of the
cell, made of a wide footer that shorts VGND to VSS in operation and opens in hold,
and a diode-connected NMOS that clamps VGND about 0.1 V above VSS when hot and 0.25 V
when cold. The array is drawn in Magic and extracted. The periphery is plain static
CMOS on the kit's hvt pull-ups and stays schematic.

## 1. Block diagram

```
            A[3:0]              CLK  WE  HOLD
              |                   |   |   |
      +-------v-------+      +----v---v---v-----+      +------------+
      | hb_predec x2  |      |     hb_ctrl      |----->| hb_tailctl |
      +-------+-------+      | clock gate, WL-  | HOLDI+-----+------+
              | PL_N, PH_N   | down replica,    |            | ACT
      +-------v-------+ REN  | gated hold       |            |
      | hb_wldrv x16  |<-----+ WEN PRE_N WPRE_N |            |
      +--+---------+--+      +--+---------+-----+            |
    RWL  |     WWL |            |         |                  |
      +--v---------v------------|---------|------------------v--+
      |  hb_array: 16 x 16 hb_bitcell, one hb_tail per word      |
      +--+---------------+--------------+------------------------+
     RBL |       BL, BLB |              |
      +--v------------+ +v--------------v-+
      | hb_pre        | | hb_wdrv x16     |<---- D[15:0]
      | hb_sense      | +-----------------+
      | hb_olatch x16 |----> Q[15:0]
      +---------------+
```

## 2. Results

The table below lists every row of the specification and the project's own rows. The
figures come from one `.ci/run` on a clean clone of the revision "Mismatch figures with
the wider pull-ups, review R12, failure notes", with an empty HOME, run here on
2026-12-24. It ended `SIGNOFF PASS` for `signoff/hb_array.toml` and `SIGNOFF OPEN` for
`signoff/hutbit.toml`, whose open rows are the model and the self-test, which are not
built yet. "Extracted" means the drawn array, extracted by Magic with capacitance only,
with the periphery on its schematic. "Schematic" means xschem netlists with estimated
wire loads. The worst corner is given for rows that run at several.

| Row                        | Limit          | Figure    | Worst corner                       | Netlist   | Status    |
|----------------------------|----------------|-----------|------------------------------------|-----------|-----------|
| function_tt                | 128 bits       | 128 bits  | tt                                 | extracted | met       |
| function                   | 128 bits       | 128 bits  | all five                           | extracted | met       |
| function_all_words         | 512 bits       | 512 bits  | all five                           | schematic | met       |
| read_access                | 8 ns or less   | 2.26 ns   | ss                                 | extracted | met       |
| hold_snm                   | 100 mV or more | 449 mV    | sf, 1.62 V, -40 C, 30 samples      | schematic | met       |
| write_2ns                  | 2 ns or less   | 0.922 ns  | ss                                 | extracted | met       |
| hold_leakage               | 500 nA or less | 1.63 nA   | ff                                 | extracted | met       |
| hold_leakage_stretch       | 100 nA or less | 1.63 nA   | ff                                 | extracted | met (stretch) |
| power_10mhz                | 100 uW or less | 27.0 uW   | tt                                 | extracted | met       |
| array_hold_leakage         | 500 nA or less | 1.63 nA   | ff, array alone                    | extracted | met       |
| model_read_access          | 15 % or less   | none      |                                    | model     | not built |
| bist_bench, bist_reset, flow_violations, flow_setup_slack, flow_hold_slack | as locked | none | | logic | not built |
| function_hold_time (project)     | 128 bits     | 128 bits | ss and ff                     | extracted | met       |
| write_2ns_fs (project)           | 2 ns or less | 0.655 ns | fs                            | extracted | met       |
| hold_retained_bits (project)     | 256 bits     | 256 bits | ff, fewest of three patterns  | extracted | met       |
| array_retained_bits (project)    | 256 bits     | 256 bits | ff, array alone               | extracted | met       |
| hold_snm_start_bits (project)    | 16 bits      | 16 bits  | every corner, 30 samples      | schematic | met       |
| powerup (project)                | 32 bits      | 32 bits  | tt, ss and ff at 1.62 V       | extracted | met       |
| read_column_bits_fs_ss (project) | 2 bits       | 2 bits   | fs and ss, 30 samples         | schematic | met       |
| read_column_access_fs_ss (project) | 8 ns or less | 1.73 ns | ss, 30 samples              | schematic | met       |
| write_column_fs (project)        | 2 ns or less | 0.611 ns | fs, 30 samples                | schematic | met       |
| wl_replica_overlap (project)     | 0 ns         | 0 ns     | ss and ff, 30 samples         | schematic | met       |

Hutbit holds no feedback amplifier and no self-biased block, so it has no stability or
start-up row. The hold leakage is the worst of the checkerboard, all ones and all zeros
(1.61, 1.60 and 1.63 nA), each taken after a 2 ms hold with all 256 bits retained and
VGND15 settled at 113 mV. The mismatch benches, their rows and their spread are
described in doc/mismatch.rst, and the supply, temperature and passive crossings in
doc/crossings.rst. The planted faults are described in section 2.3.

The read bench also confirms the pin timing at every corner. Its figures from the same
run are listed below, in ns. t_wake runs from HOLD falling to VGND within 10 mV of VSS,
starting from the DC hold state, and the wordline fall from CLK falling to the far
wordline at VDD/2. Every func_ext run printed an overlap of 0 ns between the far WWL
and the precharge or footers.

| Corner | Read access | t_wake | RWL fall | WWL fall |
|--------|-------------|--------|----------|----------|
| tt     | 1.35        | 0.55   | 0.57     | 0.59     |
| ss     | 2.26        | 0.86   | 0.89     | 0.92     |
| ff     | 1.02        | 0.44   | 0.44     | 0.46     |
| sf     | 1.60        | 0.66   | 0.70     | 0.73     |
| fs     | 1.79        | 0.65   | 0.65     | 0.68     |

The wake stays below the 5 ns limit and the wordlines are down well inside t_h = 1.5 ns.

### 2.1 Array

The array is drawn by `layout/hb_array.tcl` (doc/layout.rst). The areas below are
from the drawn cells and the built GDS.

| Item                        | Size (um)      | Area (um2) |
|-----------------------------|----------------|------------|
| bit cell                    | 2.98 x 4.27    | 12.72      |
| tail                        | 3.4 x 4.27     | 14.52      |
| array with tails, bounding box | 51.48 x 68.86 | 3545    |

The bit cell is 6 % over the plan's goal of 12 um2. The array passes the kit's KLayout
DRC deck and Magic's full rules with no error, and LVS matches 2,336 devices and 83
ports.

![Drawn array](doc/hb_array.png)

### 2.2 Run time

The same run took 15.9 minutes of wall time and 116 CPU-minutes on 8 cores. Each
bench's CPU time is listed below, in minutes a corner, summed over the runs at that
corner. It is taken as the wall time of each single-threaded ngspice run, from its
deck to the end of its log, with at most one run a core.

| Bench        | tt   | ss   | ff   | sf   | fs   | Runs and notes                                  |
|--------------|------|------|------|------|------|-------------------------------------------------|
| func_ext     | 3.57 | 7.10 | 6.99 | 3.35 | 2.69 | ss and ff run twice, for function_hold_time too |
| func_all     | 5.97 | 6.27 | 6.42 | 5.98 | 6.26 |                                                 |
| read         | 5.62 | 5.11 | 5.68 | 4.86 | 5.89 |                                                 |
| write        |      | 3.75 |      |      | 3.74 |                                                 |
| leak         |      |      | 2.14 |      |      | three patterns, 2 ms hold each                  |
| power        | 3.47 |      |      |      |      |                                                 |
| powerup      | 1.08 | 1.15 | 1.05 |      |      | at 1.62 V                                       |
| snm          | 1.05 | 1.17 | 1.04 | 1.07 | 1.09 | 60 runs a corner (30 samples, two temperatures) |
| read_column  |      | 1.79 |      |      | 1.81 | 30 samples                                      |
| write_column |      |      |      |      | 1.09 | 30 samples                                      |
| wl_replica   |      | 2.42 | 3.02 |      |      | 30 samples                                      |
| array_leak   |      |      | 1.16 |      |      | signoff/hb_array.toml                           |

### 2.3 Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project.
Both were caught in the same run.

| Fault                 | Slip                                                      | Caught by |
|-----------------------|-----------------------------------------------------------|-----------|
| layout_shared_vgnd    | the tail's VGND strap reaches the shared VDD edge, so mirrored words share one VGND | LVS of hb_array: 1,115 nets against 1,123 |
| wdrv_data_gate        | the BL pull-down of `hb_wdrv` is gated by D instead of DN, so no 0 is written | write_column_fs: no write in any of 30 samples |

The circuit fault that must move a figure of the model, and the logic fault, come with
the model and the self-test.

## 3. Pins and timing

The pins are listed below. Inputs other than CLK are static. A, D, WE and HOLD are
stable from t_su = 1 ns before CLK rises until t_h = 1.5 ns after CLK falls. HOLD rises
and falls while CLK is low, and falls at least t_wake = 5 ns before the next rise.

| Pin     | Direction | Function                                   |
|---------|-----------|--------------------------------------------|
| VDD     | supply    | 1.62 to 1.98 V                             |
| VSS     | supply    | ground and substrate                       |
| CLK     | input     | up to 50 MHz, 50 % duty                    |
| A[3:0]  | input     | word address                               |
| D[15:0] | input     | write data                                 |
| WE      | input     | 1 writes, 0 reads                          |
| HOLD    | input     | 1 retains data with the tails open         |
| Q[15:0] | output    | last word read                             |

TEST and PASS come with the self-test, which is not built yet.

## 4. Self-test

The self-test is not built yet. It will run March C- on solid backgrounds through 22
kit mux2 cells on A, D, WE and HOLD, in the order {w0}, up(r0,w1), hold, up(r1,w0),
down(r0,w1), down(r1,w0), {r0}, launching and comparing on the falling CLK edge, and
raise PASS at the end if nothing miscompared. The hold between the second and third
elements must last long enough for VGND to reach its hold level, or an open clamp or a
cell that loses its 1 at the raised VGND would pass. The settle bench puts the 90 %
settling time of a word's VGND at 2.40 ms at tt and 27 C and 30 ms at ss and -40 C
(schematic, `signoff sim signoff/hutbit.toml settle --corner tt,sf,ss --samples 0`),
so the self-test holds for 2^18 CLK cycles (5.2 ms at 50 MHz). A tester colder than
27 C stops CLK low during the hold for longer. At the hot corners the bench's start
lifts VGND past its 90 % level before the first stored point, so it gives no time there.

## 5. Tools

The project needs the following, all present on the build machine: ngspice 45, xschem
3.4, Magic 8.3, Netgen and KLayout (which signoff runs for DRC and LVS), Tcl 8.6 with
tcltest, GNU make, the SKY130 kit under `$PDK_ROOT` (sky130A), and `signoff`, the
sign-off command that judges every row. The layout pictures need KLayout's Python
module in `$PYTHON_EXE` (`make layout-png`, outside CI). Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the list in signoff/pending, which is the state of this revision.

## 6. Commands

The main job builds the netlists and the drawn array, runs the typical function bench
on the extracted array and prints the words written and read, in hexadecimal:

    make func

The tests, which CI also runs, are:

    make test

`bash .ci/run` installs what Debian provides, builds every netlist and the layout from
source, checks that the typed netlists equal their script's output, runs the tests and
then `signoff run` on each configuration in signoff/ (hb_array.toml for the drawn
array, hutbit.toml for the whole circuit), and prints the open items. `make crossings`
reruns the supply, temperature and passive crossings of doc/crossings.rst, outside CI.

## 7. Files

| Path                        | Contents                                                        |
|-----------------------------|-----------------------------------------------------------------|
| xschem/                     | leaf cells, one block a file, netlisted into build/xschem       |
| layout/hb_array.tcl         | the drawn array in Magic, built into build/layout               |
| spice/hb_periphery.spice    | columns, decoder, control and tail control                      |
| spice/hutbit.spice          | top level, with its instances in spice/hutbit_body.spice        |
| scripts/hb_netlists.tcl     | types hb_array, hb_array_sch, hutbit_sch, their bodies, the start states and the retained-bit count in spice/ |
| scripts/crossings.tcl       | runs the crossings, outside CI                                  |
| scripts/layout_png.py       | the array and bit-cell pictures in doc/                         |
| benches/                    | ngspice decks, one a bench, and their shared pin drivers and hold-pattern control lines |
| tools/snm.tcl               | butterfly hold SNM from two transfer curves                     |
| signoff/                    | sign-off configurations, the locked limits and open items       |
| tests/                      | tests of the SNM script, its cases and the planted faults       |
| doc/                        | design review, layout, mismatch, crossings, design and failure notes |
