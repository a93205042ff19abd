=========================================
Hold SNM: transient against DC butterflies
=========================================

This record compares the two ways that the SNM benches have taken a butterfly, on the
retention SNM's lagging states. It was run once, outside CI, and is not a row.

1. Run
======

``signoff sim signoff/hutbit.toml snm_methods --corner ss,fs --at temp=-40 --at
vret=0.9,1.14 -j 2 --out build/snm_methods``, with the benches of revision e5378ab (schematic
cells, nominal sample, no mismatch).

``benches/snm_methods.sp`` solves the SNM word's hold at 1.62 V and at 1.98 V, holds each
VGND level with VDD and the parked bitlines at vret, and takes cell 0's butterfly four
ways: the 1 ms transient sweep with gear integration that the SNM benches used before,
and the DC sweep of ``benches/butterfly.spice`` that they use now (100 points a curve),
each at gmin 1e-15 and 1e-17. The margins come from ``tools/snm.tcl``.

2. Figures
==========

Hold SNM in mV. "Lagging 1.62" is VGND settled at 1.62 V and left there at vret,
"lagging 1.98" the same from 1.98 V.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner, -40 C, VDD
     - State
     - Transient, 1e-15
     - Transient, 1e-17
     - DC, 1e-15
     - DC, 1e-17
   * - ss, 1.14 V
     - lagging 1.62
     - 391.2
     - 391.2
     - 289.2
     - 289.4
   * - ss, 1.14 V
     - lagging 1.98
     - 334.6
     - 334.7
     - 260.1
     - 260.3
   * - ss, 0.9 V
     - lagging 1.62
     - 226.8
     - 227.0
     - 166.4
     - 176.7
   * - ss, 0.9 V
     - lagging 1.98
     - 159.3
     - 159.5
     - 113.1
     - 148.1
   * - fs, 1.14 V
     - lagging 1.62
     - 359.2
     - 359.3
     - 351.3
     - 351.3
   * - fs, 1.14 V
     - lagging 1.98
     - 284.1
     - 284.2
     - 319.9
     - 320.0
   * - fs, 0.9 V
     - lagging 1.62
     - 175.7
     - 175.8
     - 232.3
     - 239.1
   * - fs, 0.9 V
     - lagging 1.98
     - 106.2
     - 106.4
     - 191.3
     - 208.0

3. Reading
==========

- The 1 ms transient is not quasi-static cold. At ss it overstates the margin by 74 to
  102 mV at 1.14 V, as the design review found (391 against 289 mV). At fs it
  understates it by up to 102 mV, so a transient figure is not even a safe bound: the
  sweep outruns the latch in either direction.
- gmin does not move the transient figures, because the sweep's error is set by the
  latch's slowness, not by gmin.
- The DC figures at 1.14 V agree at 1e-15 and 1e-17 within 0.3 mV. At 0.9 V they do
  not: 1e-15 lowers them by 7 to 35 mV, because the current that holds a node high
  there is of the order of gmin times VDD (about 1 fA); the bench logs print the two
  side by side. So the SNM benches step gmin (``tools/snm.tcl``): each state is swept
  at two levels, and the figure counts only once the lower level moves it by less than
  2 mV. The hold SNM at 1.62 V takes 1e-16 and 1e-17, the retention states 3.2e-17 and
  1e-17, and the data-retention bench, which goes down to 0.64 V, adds 3.2e-18 and
  1e-18, each read only where the two levels above it differ by 2 mV or more.
- gmin below 1e-17 is not free: at ss, -40 C and 1.62 V, sweeps at 1e-19, and at
  1e-18 once at 1.14 V and once at 1.0 V, held single DC points that ngspice accepted
  after a failed dynamic gmin step, which the SNM script refuses as curves that travel
  back. The benches therefore lower gmin only as far as the figures need.
