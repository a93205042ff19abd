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

The table below lists every row of the specification and the project's own rows, with
the figure from the whole CI run named under it. Every figure comes from the schematic:
the array is not drawn yet, so rows that the specification judges on the extracted
array are met on the schematic only and stay open (see signoff/pending).

RESULTS_TABLE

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

## 4. Tools

The project needs the following, all present on the build machine: ngspice 45, xschem
3.4, Tcl 8.6 with tcltest, GNU make, the SKY130 kit under `$PDK_ROOT` (sky130A), and
`signoff`, the sign-off command that judges every row. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the list in signoff/pending, which is the state of this revision.

## 5. Commands

The main job runs the typical function bench and prints the words written and read:

    make func

The tests, which CI also runs, are:

    make test

`bash .ci/run` installs what Debian provides, builds every netlist from source, runs
the tests and then `signoff run` on each configuration in signoff/, and prints the
open items.

## 6. Files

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
