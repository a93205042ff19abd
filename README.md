# Hutbit

Hutbit is a 16-word by 16-bit always-on register memory for a SKY130 power-management
IC. It keeps trim and sequencing state through sleep, so its figure of merit is hold
leakage. Each bit is a 10T cell: a cross-coupled latch on a per-word virtual ground
(VGND), its own write access pair, and a private three-transistor read stack on a
single-ended read bitline (RBL). Each word shares a tail, the tenth transistor of the
cell, made of a wide footer that shorts VGND to VSS in operation and opens in hold,
and a diode-connected NMOS that clamps VGND a hundred millivolts or so above VSS. The
periphery is plain static CMOS on the kit's hvt pull-ups.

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
array is not drawn yet, so the rows that the specification judges on the extracted
array are met on the schematic only, and the drawn array stays open in signoff/pending.

The figures come from one `.ci/run` on a clean clone of the revision "Sense and
comment figures from runs; SNM sweeps by slow ramp; pull-up length note", run here on
2026-12-23, which ended `SIGNOFF OPEN`. A second clean-clone run, on the revision that
adds this README, gave the same figures in every row. All are from the schematic, with estimated wire
loads. The worst corner is given for rows that run at several.

| Row                  | Limit          | Figure            | Worst corner             | Netlist   | Status |
|----------------------|----------------|-------------------|--------------------------|-----------|--------|
| function_tt          | 128 bits       | 128 bits          | tt                       | schematic | met on the schematic, open for the extracted array |
| function             | 128 bits       | 128 bits          | all five                 | schematic | met on the schematic, open for the extracted array |
| function_all_words   | 512 bits       | 512 bits          | all five                 | schematic | met |
| read_access          | 8 ns or less   | 2.10 ns           | ss                       | schematic | met on the schematic, open for the extracted array |
| hold_snm             | 100 mV or more | 325 mV            | ss, 1.62 V, 85 C, 30 samples | schematic | met |
| write_2ns            | 2 ns or less   | 0.509 ns          | ss                       | schematic | met on the schematic, open for the extracted array |
| hold_leakage         | 500 nA or less | 1.76 nA           | ff                       | schematic | met on the schematic, open for the extracted array |
| hold_leakage_stretch | 100 nA or less | 1.76 nA           | ff                       | schematic | met on the schematic (stretch) |
| power_10mhz          | 100 uW or less | 25.3 uW           | tt                       | schematic | met |
| model_read_access    | 15 % or less   | none              |                          | model     | not built |
| bist_bench, bist_reset, flow_violations, flow_setup_slack, flow_hold_slack | as locked | none | | logic | not built |
| function_hold_time (project) | 128 bits | 128 bits        | ss and ff                | schematic | met |
| write_2ns_fs (project)       | 2 ns or less | 0.558 ns    | fs                       | schematic | met |

Hutbit holds no feedback amplifier and no self-biased block, so it has no stability or
start-up row.

The read bench also confirms the pin timing at every corner. Its figures from the same
run are listed below, in ns. t_wake runs from HOLD falling to VGND within 10 mV of VSS,
starting from the DC hold state, and the wordline fall from CLK falling to the far
wordline at VDD/2. Every func_ext run printed an overlap of 0 ns between the far WWL
and the precharge or footers.

| Corner | Read access | t_wake | RWL fall | WWL fall |
|--------|-------------|--------|----------|----------|
| tt     | 1.22        | 0.49   | 0.55     | 0.59     |
| ss     | 2.10        | 0.83   | 0.87     | 0.92     |
| ff     | 0.89        | 0.38   | 0.43     | 0.46     |
| sf     | 1.45        | 0.59   | 0.68     | 0.73     |
| fs     | 1.60        | 0.58   | 0.64     | 0.67     |

The wake stays below the 5 ns limit and the wordlines are down well inside t_h = 1.5 ns.

### 2.1 Run time

The same run took 11.6 minutes of wall time and 85.5 CPU-minutes on 8 cores, inside the
150 CPU-minute budget. Each bench's CPU time is listed below, in minutes a corner. It is
taken as the wall time of each single-threaded ngspice run, from its deck to the end of
its log, with at most one run a core.

| Bench    | tt   | ss   | ff   | sf   | fs   | Runs and notes                         |
|----------|------|------|------|------|------|----------------------------------------|
| func_ext | 2.03 | 2.30 | 2.89 | 1.99 | 2.08 | a run; ss and ff run twice, for function_hold_time too |
| func_all | 6.52 | 6.57 | 6.98 | 6.13 | 6.75 |                                        |
| read     | 4.22 | 3.60 | 4.23 | 3.95 | 4.44 |                                        |
| write    |      | 2.93 |      |      | 2.74 |                                        |
| leak     |      |      | 2.33 |      |      |                                        |
| power    | 2.05 |      |      |      |      |                                        |
| snm      |      |      |      |      |      | 300 samples, 5.59 in all               |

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
settling time of a word's VGND at 2.67 ms at tt and 27 C, and at 41 us at sf and 85 C,
so the self-test holds for 2^18 CLK cycles (5.2 ms at 50 MHz). A tester colder than
27 C stops CLK low during the hold for longer.

## 5. Tools

The project needs the following, all present on the build machine: ngspice 45, xschem
3.4, Tcl 8.6 with tcltest, GNU make, the SKY130 kit under `$PDK_ROOT` (sky130A), and
`signoff`, the sign-off command that judges every row. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the list in signoff/pending, which is the state of this revision.

## 6. Commands

The main job runs the typical function bench and prints the words written and read:

    make func

The tests, which CI also runs, are:

    make test

`bash .ci/run` installs what Debian provides, builds every netlist from source, runs
the tests and then `signoff run` on each configuration in signoff/, and prints the
open items.

## 7. Files

| Path                      | Contents                                                     |
|---------------------------|--------------------------------------------------------------|
| xschem/                   | leaf cells, one block a file, netlisted into build/xschem    |
| spice/hb_periphery.spice  | columns, decoder, control and tail control                   |
| spice/hutbit.spice        | top level                                                    |
| scripts/hb_netlists.tcl   | types hb_array, hb_array_sch, hutbit_sch and the start states |
| benches/                  | ngspice decks, one a bench                                   |
| tools/snm.tcl             | butterfly hold SNM from two transfer curves                  |
| signoff/                  | sign-off configuration, the locked limits and open items     |
| doc/                      | design review, design notes and failure notes                |
