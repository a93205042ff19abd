* standby  whole macro in hold, self-test gates on VDDT behind the open header
.include ../spice/hb_periphery.spice
.include ../spice/hb_array.spice
.include ../spice/hutbit_test.spice
.include ../spice/hb_bist_gates.spice
.include pins.spice
.include ../spice/cells_hold.spice
.include ../spice/latches_ic.spice
.option gmin=1e-15

* supply
* The control lines solve the hold at the corner's VDD and then at its retention
* level vret, each time from that supply, so VGND is the one that settles there.
* vref carries vret to them.
.param vhigh={vdd}
vvdd vdd 0 {vdd}
vref ret_ref 0 {vret}

* entry=1 (set by hand, --at entry=1) enters the hold as the leak bench does, for
* the cold end of the datasheet's curve, where the DC hold point of the whole
* macro does not converge: the operating point is solved with the footers on,
* HOLD rises at 2 ns, and the currents are read once VGND has settled, over the
* last tenth of a 40 ms run. Only the pass at the corner's VDD is run.
.param entry=0
vflag entry_flag 0 {entry}
vvss vss 0 0

* periphery and array, the array's VSS on varray
* VDD's ammeter carries the whole macro: array, periphery, test mux, enable,
* isolation, and the header's off current into the self-test.
.include core_ammeters.spice

* pins in sleep
* HOLD high with the rail, CLK stopped low, TEST low, every input low. The
* operating point is the DC hold point of the checkerboard: each latch's high
* node is held at the supply through it (cells_hold.spice) and released at 0, and
* the read latches are held at 0 (latches_ic.spice), which a DC point of their own
* may leave metastable.
vclk  clk_src    0 0
vwe   we_src     0 0
va0   a0_src     0 0
va1   a1_src     0 0
va2   a2_src     0 0
va3   a3_src     0 0
vd_e  d_even_src 0 0
vd_o  d_odd_src  0 0
vhold hold_src   0 dc {vdd*(1 - entry)} pwl(0 {vdd*(1 - entry)} 2n {vdd*(1 - entry)} 2.2n {vdd})

.save v(vdd) v(vddt) i(vvdd) i(varray)
+ v(xarray.vgnd0) v(xarray.vgnd1) v(xarray.vgnd2) v(xarray.vgnd3)
+ v(xarray.vgnd4) v(xarray.vgnd5) v(xarray.vgnd6) v(xarray.vgnd7)
+ v(xarray.vgnd8) v(xarray.vgnd9) v(xarray.vgnd10) v(xarray.vgnd11)
+ v(xarray.vgnd12) v(xarray.vgnd13) v(xarray.vgnd14) v(xarray.vgnd15)

.control
* Two hold points: at the retention level vret (pass 2), then at the corner's VDD
* (pass 1). Each is followed by a short transient, 2 us, long enough to see VGND
* move if the point were not its DC level (about 1 mV/us at the clamp's current).
* vret goes first: from no start point its operating point took about 40 s at tt
* where the one at VDD took about 200 s, and after the reset ngspice starts the
* VDD point from the vret one (109 s for the run against 289 s, figures within
* 0.02 %; README, "Cuts against the fixed uncut run").
let vret_level = @vref[dc]
set vret_v = "$&vret_level"
let vdd_level = @vvdd[dc]
set vdd_v = "$&vdd_level"
let entry_mode = @vflag[dc]
set passes = ( 2 1 )
if entry_mode > 0.5
  set passes = ( 1 )
end
foreach pass $passes
  * each pass builds the circuit again at its own level; the entry run keeps the
  * deck's own sources
  if $pass = 2
    set level_v = $vret_v
  else
    set level_v = $vdd_v
  end
  if entry_mode < 0.5
    alterparam vhigh=$level_v
    reset
    alter vvdd dc = $level_v
    alter vhold dc = $level_v
    alter vhold pwl = [ 0 $level_v 1 $level_v ]
  end
  if entry_mode > 0.5
    tran 1u 40m 0 200u
    let window_start = 36m
    let window_end = 40m
  else
    tran 10n 2u 0 20n
    let window_start = 1u
    let window_end = 2u
  end

  * state
  let sample = length(time) - 1
  let first = 0
  if entry_mode > 0.5
    let first = floor(length(time)*0.9)
  end
  let sign_even = 1
  let sign_odd = -1
.include ../spice/cells_retained.spice
  let widest_drift_mv = 0
  let word = 0
  while word < 16
    let drift_mv = abs(v(xarray.vgnd$&word)[sample] - v(xarray.vgnd$&word)[first])*1000
    if drift_mv > widest_drift_mv
      let widest_drift_mv = drift_mv
    end
    let word = word + 1
  end
  let vdd_mv = v(vdd)[sample]*1000
  let vgnd_mv = v(xarray.vgnd15)[sample]*1000
  let vddt_mv = v(vddt)[sample]*1000

  * currents over the second microsecond, or the last tenth of the entry run
  meas tran array_a avg i(varray) from=$&window_start to=$&window_end
  meas tran vdd_a avg i(vvdd) from=$&window_start to=$&window_end
  let array_na = array_a/1n
  let macro_na = -vdd_a/1n

  * The currents are printed only from a retained and settled state, so that a
  * missing figure fails the row when either is not met. The second pass's
  * figures carry _ret.
  if $pass = 1
    set tag = ""
  else
    set tag = "_ret"
  end
  echo "vdd{$tag}_mv = $&vdd_mv"
  echo "retained{$tag}_bits = $&retained_bits"
  echo "vgnd{$tag}_drift_mv = $&widest_drift_mv"
  echo "vgnd{$tag}_mv = $&vgnd_mv"
  echo "vddt{$tag}_mv = $&vddt_mv"
  if retained_bits = 256
    if widest_drift_mv < 1
      echo "array{$tag}_na = $&array_na"
      echo "macro{$tag}_na = $&macro_na"
    end
  end
end
.endc
