* leak  array hold current, worst of checkerboard, all ones and all zeros
.include ../spice/hb_periphery.spice
.include ../spice/hb_array.spice
.include ../spice/hutbit_test.spice
.include ../spice/hb_bist_reset.spice
.include pins.spice
.include ../spice/cells_ic.spice
.include ../spice/latches_ic.spice
.option gmin=1e-15 noinit

* supplies
* The supply is the corner's VDD. retention=1 makes the control lines take its
* retention level vret instead, through vflag and vref.
.param retention=0
.param vsup={vdd}
.param vhigh={vsup}
vvdd vdd 0 {vsup}
vflag ret_flag 0 {retention}
vref  ret_ref  0 {vret}
vvss vss 0 0

.param q_even=1 q_odd=0

* periphery and array, the array's VSS on varray
.include core_ammeters.spice

* stimulus
* The part's own way into hold: the operating point is solved with the footers on
* and every latch written, HOLD rises at 2 ns with CLK low, and VGND then rises to
* its hold level over the rest of the run.
vclk  clk_src    0 0
vwe   we_src     0 0
va0   a0_src     0 0
va1   a1_src     0 0
va2   a2_src     0 0
va3   a3_src     0 0
vd_e  d_even_src 0 0
vd_o  d_odd_src  0 0
vhold hold_src   0 pwl(0 0 2n 0 2.2n {vsup})

* A save command in .control is dropped by reset, so the saves are cards.
.save v(vdd) v(hold) i(varray)

.control
let retention_mode = @vflag[dc]
* vhigh follows vsup: ngspice evaluates a dependent parameter again at the reset,
* in the start sources too (checked on a two-node deck with alterparam and reset).
if retention_mode > 0.5
  let vret_level = @vref[dc]
  alterparam vsup=$&vret_level
end
.include hold_patterns.spice
.endc
