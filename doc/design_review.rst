=========================
Hutbit design review
=========================

1. Scope
========

The plan was reviewed against the specification before design work started, by
reviewers who had no part in it and worked concrete cases through it. A second review
of the plan added the self-test hold case (D1). The first whole circuit was then run
again from a clean clone with cases of the reviewers' own, which added R11, and the
crossings of the supply and temperature ranges added R12. The plan's section on the
standby current and the retention mode added R13 to R17. Each finding is listed below with its
severity, the fix or the reason for none, the test or run that covers it, and whether
that part is built. "Built" means that the test exists and runs in CI today.

2. Findings
===========

The table below holds the findings, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Built
   * - R1
     - HOLD rising just after the CLK fall that ends a write of word 15 opens the
       footers and starts the bitline precharge while the far WWL is still high, so
       the word just written is pushed back. D moving at the fall pulls the other
       bitline under the same wordline.
     - high
     - ``hb_ctrl`` passes HOLD on as HOLDI, and starts both precharges, only once a
       replica of the wordline driver with twice a wordline's gate load is low. The
       pins hold for t_h = 1.5 ns after the fall and set up t_su = 1 ns before the rise.
     - func_ext enters hold 0.1 ns after the last write's fall, prints overlap_ns (the
       far WWL above VDD/2 while WPRE_N or ACT is below it) and reads the word back.
       The project row function_hold_time moves A, D and WE exactly t_h after each
       fall, at ss and ff.
     - yes
   * - R2
     - The self-test launches on the falling edge, so its outputs move inside the
       wordline fall, and after the hold its first access came inside the wake time.
     - high
     - The self-test's SDC gives its outputs the pin hold and setup times, so the flow
       inserts hold delay and the hold-slack row guards it. t_wake is limited to 5 ns.
     - The read bench prints t_wake_ns and the wordline fall after CLK falls at every
       corner. The flow's hold-slack row flow_hold_slack holds the self-test's outputs
       to t_h after the fall and t_su before the rise at its slow and fast corners.
       The model gives X for an access within T_WAKE_NS of HOLD falling, and the bist
       bench counts such accesses and unknown Q at every compare. ``make cosim`` runs
       the whole March C- on the transistor memory, outside CI (doc/cosim.rst).
     - yes
   * - R3
     - The kit's sf section has fast nfets and slow pfets, and fs the reverse, so the
       plan's first corners tested neither the worst write nor the worst retention.
     - high
     - The corners are fs at 1.62 V and -40 C and sf at 1.62 V and 85 C. The write
       ratio and the keeper are sized at fs and cold.
     - The read bench runs at fs with every corner. The project row write_2ns_fs
       runs the write bench at fs.
     - yes
   * - R4
     - func_all at five corners with the plan's per-iteration cost would take most of
       a 2-core CI's 120 minutes.
     - high
     - func_all has no hold. The CI budget is 150 CPU-minutes, and each bench's CPU
       time is recorded. The benches run ngspice with KLU, which cut the transient
       cost per Newton iteration by a factor of three here.
     - The timed CI run whose CPU minutes the README lists.
     - yes
   * - R5
     - Cold, a word leaks picoamperes, so VGND takes milliseconds to settle and a
       transient hold leaves it near VSS, while ngspice's default gmin exceeds the
       real leakage.
     - medium
     - The leak and snm benches take the hold state from a DC solution with every
       latch set by .nodeset and gmin at 1e-15.
     - The snm bench prints VGND at gmin 1e-15 and 1e-12 at every corner and both
       temperature ends. The leak bench prints the VGND drift over a 1 us window.
     - yes
   * - R6
     - A DC point with no mismatch leaves unwritten cells and the read latches
       metastable, drawing crowbar current.
     - medium
     - Every bench starts from a write, an .ic of every cell and read latch, or, for
       the hold benches, a .nodeset of the same. The whole-macro benches set the same
       values through start sources that force them at the operating point only.
     - The power bench prints the supply current at 1 ns next to the average.
     - yes
   * - R7
     - A narrow minimum-length pull-up leaks too much at ff and 85 C.
     - medium
     - Pull-ups are pfet_01v8_hvt with L = 0.5 um, from a one-cell run at ff,
       1.98 V, 85 C.
     - The cell_leak bench (one cell) and the hold_leakage row (the array).
     - yes
   * - R8
     - A minimum pull-down has a threshold sigma near 55 mV, which takes the hold SNM
       below its limit at 3 sigma.
     - medium
     - Pull-downs at W = 0.84 um, L = 0.3 um.
     - The hold_snm row, 30 samples at every corner and both temperature ends.
     - yes
   * - R9
     - Mirrored rows that share a VGND rail merge two words' virtual grounds, so LVS
       finds 8 VGND nets against 16.
     - medium
     - Mirrored rows share only VSS and VDD, and each VGND stays inside its own row.
     - LVS of the drawn array in its own configuration of kind analog, and the
       planted layout fault that joins two mirrored words' VGND rails.
     - yes
   * - R10
     - TEST used directly as the self-test's reset can release flip-flops on
       different edges, so a good part reports FAIL.
     - low
     - A reset synchroniser that asserts at once and releases on a falling edge.
     - The bist bench raises TEST 1 ns and 0.1 ns before, at, and 0.1 ns and 1 ns
       after a falling edge, and PASS must rise each time. The bist_reset test checks
       every output for unknowns after reset and after release at three offsets.
     - yes
   * - D1
     - The self-test's hold has no stated length. A hold of a few cycles ends long
       before VGND rises, so an open clamp or a cell that loses its 1 at the raised
       VGND passes the test and fails in the first real sleep.
     - high
     - The hold lasts at least twice the 90 % settling time of VGND at the test
       temperature. The settle bench gives 2.40 ms at tt and 27 C (30 ms at ss and
       -40 C), so the self-test counts 2^18 CLK cycles (5.2 ms at 50 MHz). A tester
       colder than 27 C stops CLK low for a longer hold at that point. Since R21 each
       of its three holds lasts 2^20 cycles.
     - The settle bench, run by hand at tt, ss and sf with the pull-ups at W = 0.5 um.
       At the hot corners its start from .ic lifts VGND past the 90 % level before
       the first stored point, so they give no settling time. The bist bench checks
       that the hold lasts exactly 2^18 cycles and that the model's VGND reached its
       hold level, and injects a cell that loses its 1 only once it has. The planted
       logic fault that ends the hold after 256 cycles must fail that bench.
     - yes
   * - R11
     - The leak bench took its hold state from one DC operating point set only by
       .nodeset. At ff, 1.62 V and 85 C half the latches sat on their metastable
       point and it printed 2,144 nA with 128 of 256 bits retained. With every cell
       storing 1 at ff, 1.98 V and 85 C it printed 14,200 nA. Only the checkerboard
       was measured, and nothing counted the retained bits. The read bench had the
       same flaw: at ss its DC start had no latch holding its pattern.
     - high
     - The leak and array_leak benches solve the operating point with the footers on
       and every latch set by .ic, enter hold 2 ns into a transient and let VGND
       settle for 2 ms. hold_na is the worst of checkerboard, all ones and all zeros,
       printed only with all 256 bits retained and VGND15 drifting under 1 mV over
       the last 0.2 ms. The read bench holds the high node of every latch through its
       operating point, which leaves one DC solution. Every bench that starts from a
       DC point or an .ic counts the latches holding their pattern there.
     - The project row hold_retained_bits at ff, and hold_snm_start_bits with the SNM
       samples. The leak bench at ff, 1.62 V, 85 C gave 1.60 nA with 256 bits
       retained in every pattern (doc/failures/leak-metastable-hold-state.md).
     - yes
   * - R12
     - At the crossing ss, 1.98 V, 85 C the leak bench gave 7,106 nA, and every
       figure at ss rested on a pull-up model bin with a negative Dsub and Pclm. The
       kit's ss section narrows the W = 0.42 um pull-up by 45 nm, out of the range
       its bin was fitted for, and the off device's threshold fell to 55 mV.
     - high
     - Pull-ups at W = 0.5 um, L = 0.5 um, whose bin passes ngspice's model check at
       every corner. Every other device size of the design passed the check at ss.
     - The crossings (doc/crossings.rst) and every row at ss, run again after the
       change (doc/failures/pullup-model-bin-at-ss.md).
     - yes
   * - R13
     - The self-test's only clear was TEST. With its rail off while TEST is low, TEST
       rising would release the clear as VDDT starts to rise, so its flip-flops could
       power up in any state: the synchroniser at 11 skips the reset, and a pass flag
       that comes up at 1 shows PASS whatever the March finds. The mux would also hand
       the core to the self-test while VDDT is still rising.
     - high
     - ``hb_pgood`` on VDD senses VDDT; TEN = TEST and power-good holds the self-test's
       clear (a kit flip-flop on VDD, reset by TEN, clocked on the falling edge), and
       the mux select and the PASS isolation follow one falling edge later. The
       header's discharge device empties VDDT while TEST is low, so every power-up
       starts from an empty rail. The model carries the same enable
       (``model/hb_testctl.sv``).
     - bist_power_up (Icarus, twelve cases from power-up states with power-good after
       TEST: PASS stays 0 until the last read; row bist_power_up). The header bench at
       ss and ff starts the synchroniser and pass flip-flops at 1 in their latches and
       counts them low as the clear lets go (row test_power_up_clear).
     - yes
   * - R14
     - The stock platform keeps lpflow cells out and ties every cell's VPWR and well to
       one net, so the self-test, header and isolation cannot go through it as one
       block; and ``lpflow_inputiso0p_1`` wired to TEST would clamp in test and pass
       outside it, which no bench holding TEST low with a tie-0 view would see.
     - high
     - The self-test alone through the flow, on one supply that is VDDT at the top.
       The header, the detector, the enable and one ``lpflow_inputiso0n_1`` on PASS
       (X = A and SLEEP_B, SLEEP_B from the select) sit beside the mux on VDD in
       ``spice/hutbit_test.spice``, with VDDT a net of its own.
     - pass_isolated: a view of the self-test with every output high
       (``spice/hb_bist_high.spice``); PASS stays 0 while VDDT charges, in clear and
       after TEST falls, and follows the self-test after the select, at ss and ff. The
       planted fault iso_sleep_inverted is caught by it. LVS of the joining level is
       not run: that level is SPICE until it is drawn.
     - yes, but for the LVS of the joining level
   * - R15
     - A header sized for the clock-edge peak is wide and leaky, and switched into an
       empty VDDT in one step it takes its charge from the always-on rail at once.
       Ideal supplies in the benches would hide the droop.
     - medium
     - ``hb_header``: a weak pfet_01v8_hvt (W = 0.42 um, L = 1 um) from TEST, and a main
       one (W = 50 um, L = 0.5 um) sized for the self-test's average current, turned on
       slowly by a long nfet once VDDT is within about a threshold of VDD; about 5 pF of
       decoupling on VDDT for one clock edge's charge. Power-good comes from VDDT, not
       an edge count.
     - The header bench at ss and ff, VDD through 10 ohm with 1.9 pF: the VDD droop when
       TEST rises (row test_power_up, 16 mV or less), the VDDT rise time and the VDDT
       droop at the clock edges of the running self-test.
     - yes
   * - R16
     - The SNM bench solves its hold at the supply it runs at, so at vret it finds VGND
       settled there. In the mode HOLD rises at the access supply, and VGND cannot
       follow a ramp to vret, so the latch holds vret less the higher VGND.
     - medium
     - retention_snm takes the worse of the two states: the hold settled at vret, and
       the hold solved at the corner's access supply with VGND left there at vret.
     - retention_snm and retention_snm_start_bits, 30 samples, both temperature ends,
       every corner. The ss run that ramps after a 2 ms hold at 1.62 V is listed in
       section 4 below.
     - yes
   * - R17
     - The new benches add CPU time to a run of about 130 CPU-minutes.
     - medium
     - A CPU budget for each new bench (architecture 9.4); retention reads four words
       and counts all 256 latches from their nodes.
     - The README lists each bench's CPU time from the clean-clone run.
     - yes

   * - R18
     - The SNM benches swept the forced node in a 1 ms transient. Cold, the hvt pull-up
       that holds a node high carries femtoamperes, the latch does not follow, and the
       margin is overstated (ss, -40 C, 1.14 V, lagging state: 391 mV by transient,
       289 mV by DC sweep).
     - high
     - Every SNM figure by DC sweep of the forced node: snm, retention_snm,
       retention_ramp and retention_drv take their butterflies from
       ``benches/butterfly.spice``, at two gmin levels (1e-16 and 1e-17 at 1.62 V,
       3.2e-17 and 1e-17 for retention, 3.2e-18 and 1e-18 after them for the
       data-retention voltage), and ``tools/snm.tcl`` takes each state's figure at the first level
       that moves it by less than 2 mV.
       Each run's log prints gmin times VDD beside the current of the pull-up that
       holds Q high.
     - ``doc/snm_methods.rst``: transient against DC at gmin 1e-15 and 1e-17, ss and
       fs, -40 C, 0.9 and 1.14 V. hold_snm and retention_snm keep their limits,
       samples and corners and are taken again in the clean-clone run.
     - yes
   * - R19
     - The lagging VGND was solved at the corner's own VDD, but HOLD may rise anywhere
       in 1.62 to 1.98 V, and VGND settles higher at 1.98 V.
     - medium
     - retention_snm solves the hold at both 1.62 and 1.98 V and at vret, and takes
       the worst of the two lagging states and the settled one at vret; the floor at
       1.0 V takes the worse lagging level (the higher VGND).
     - retention_snm prints each state's figure (settled_snm_mv, lagging_162_snm_mv,
       lagging_198_snm_mv, floor_snm_mv) and both lagging VGND levels, and takes the
       least.
     - yes
   * - R20
     - A data-retention voltage at mean - 3 sigma above 0 per cell leaves about 29 % of
       256-bit parts with a failing bit.
     - medium
     - The data-retention voltage is taken at mean - 4.5 sigma above 0 with the sample
       count beside it; the retention floor at mean - 3 sigma of 100 mV or more.
     - ``make retention-voltage`` (outside CI) and the datasheet's data-retention
       table; the row retention_floor at 1.0 V in CI.
     - yes
   * - R21
     - The self-test held only once, after up(r0,w1), so every cell held 1 in it; and
       each hold of 2^18 cycles (5.24 ms at 50 MHz) ended before VGND settled on slow
       silicon at 27 C.
     - medium
     - A checkerboard tail after March C-: {w CB}, hold, {r CB, w ~CB}, hold,
       {r ~CB}. Each of the three holds lasts 2^20 cycles, twice VGND's slowest
       settling at the production test temperature.
     - Row bist_hold_settle (one word and its tail at ss, 1.62 V and 27 C: VGND within
       10 mV of its hold level in at most half of one hold). The bist bench catches
       retention_loses_0, coupling_in_word and cb_hold_loses_0, which only the tail
       can catch; the planted fault bist_tail_no_inverse (~CB written and read as CB)
       fails it.
     - yes
   * - R22
     - Checking each cut of the simulation time against the run before it lets changes
       of just under 1 % add up over several cuts.
     - low
     - Every cut is compared with one fixed uncut run, the clean-clone CI run of
       05bfaac, and with no later run: the same bits, timing and current within 1 %,
       and the margins that a coarser step can hide (RBL at the sense trip, VGND at the
       wake, the far WWL's gaps to the precharge and the footers) beside them.
     - The README's table "Cuts against the fixed uncut run", from the clean-clone runs
       that it names (6b79bd2 and fe9b515); the read margins from runs of the uncut deck
       at tt and ss, and the standby figures from runs of the uncut deck at every corner.
       The two smallest standby figures, a few picoamperes at ss and fs at vret, moved
       by more than 1 % (section 2.2 of the README).
     - yes

3. Cases of the corners and mismatch step
=========================================

The cases below were added when the corners were closed. Each has a bench and a row
that CI runs.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Bench
     - Row
   * - Single-ended read under mismatch
     - read_column: the far word's ``hb_wldrv`` with its row load, 16 cells on one
       RBL with the unselected cells storing the value that fights the read,
       ``hb_pre``, ``hb_sense`` and ``hb_olatch`` into 20 fF
     - read_column_bits_fs_ss and read_column_access_fs_ss, 30 samples at fs and ss
   * - Write under mismatch
     - write_column: ``hb_wdrv`` and the far word's ``hb_wldrv`` with a 2 ns pulse
     - write_column_fs, 30 samples at fs
   * - R1 under mismatch
     - wl_replica: ``hb_ctrl`` and ``hb_tailctl`` against the far WWL, with a hold
       entry right after a write
     - wl_replica_overlap, 30 samples at ss and ff
   * - Power-up in hold
     - powerup: the rail ramps from 0 V to 1.62 V in 10 us with HOLD high and CLK
       low, then two words are written and read back
     - powerup at tt, ss and ff
   * - Crossings of the supply and temperature ranges
     - each block's shortest bench, run once outside CI (doc/crossings.rst)
     - none; a failing case would be kept as a row or listed

4. Runs outside CI for the retention mode
=========================================

R16 asks for one ss run that enters hold at the access supply and ramps after a 2 ms
hold at 1.62 V. ``benches/retention_ramp.sp`` does so on the SNM bench's word (schematic
cells, nominal sample): the footer opens at 1 ns with VGND at VSS, VDD stays at 1.62 V
for 2 ms, falls to vret at 0.1 V/us, and the butterfly is taken at vret with VGND held
where the run left it. ``signoff sim signoff/hutbit.toml retention_ramp --corner ss --at
vdd=1.62`` gave VGND at 25.6 mV after the 2 ms, VGND at -200 mV after the ramp (the cells
couple it down with the supply, and the clamp does not pull it back up), and a hold SNM
of 434.7 mV by the transient butterfly of that time; the DC butterfly on revision e1256d4
gives 430.8 mV. The row retention_snm's lagging state, VGND held at the level it settles
to at the access supply, is the harder of the two.


For R20, ``make retention-voltage`` runs the retention_drv bench (DC butterfly, 30
samples, VGND lagging from the higher of its 1.62 V and 1.98 V levels) from 1.14 V down
in 50 mV steps at every corner and both temperature ends; its table and plot are in
section 6.6 of the datasheet. Its whole run on revision e8c3f94 found sf at -40 C the
worst corner, with the data-retention voltage at 0.74 V and the retention floor at
0.94 V, under the 1.0 V of the row retention_floor. The whole circuit's retention bench at vret = 1.0 V, at
ss and ff, is in section 6.5 of the datasheet: all 256 latches held, 64 bits read back,
every wordline below 6.0 uV.
