* ----------------------------------------------------------------------------
* hold_patterns.spice  Hold current over three data patterns
* ----------------------------------------------------------------------------
* Control lines shared by the leak and array_leak benches. The deck names the
* array xarray, its VSS ammeter varray, and falls into hold 2 ns into each run.
* run length and its last tenth
let settle = 2e-3
let step = settle/200
let early = 0.9*settle
let worst_na = 0
let fewest_bits = 256
let widest_drift_mv = 0

* three patterns
foreach pattern 1 2 3
  if $pattern = 1
    set name = checkerboard
    alterparam q_even=1
    alterparam q_odd=0
    let sign_even = 1
    let sign_odd = -1
  end
  if $pattern = 2
    set name = ones
    alterparam q_even=1
    alterparam q_odd=1
    let sign_even = 1
    let sign_odd = 1
  end
  if $pattern = 3
    set name = zeros
    alterparam q_even=0
    alterparam q_odd=0
    let sign_even = -1
    let sign_odd = -1
  end
  reset
  tran 1n $&settle 0 $&step

  * settled hold
  let sample = length(time) - 1
.include ../spice/cells_retained.spice
  meas tran hold_a avg i(varray) from=$&early to=$&settle
  meas tran vgnd_early find v(xarray.vgnd15) at=$&early
  meas tran vgnd_late  find v(xarray.vgnd15) at=$&settle
  let pattern_na = hold_a/1n
  let drift_mv = abs(vgnd_late - vgnd_early)*1000
  let vgnd_mv = vgnd_late*1000
  echo "$name: hold $&pattern_na nA, $&retained_bits bits retained, VGND15 $&vgnd_mv mV, drift $&drift_mv mV"
  if pattern_na > worst_na
    let worst_na = pattern_na
  end
  if retained_bits < fewest_bits
    let fewest_bits = retained_bits
  end
  if drift_mv > widest_drift_mv
    let widest_drift_mv = drift_mv
  end
end

* figures
* hold_na is printed only from a retained and settled state, so that a missing
* figure fails the row when either is not met.
echo "retained_bits = $&fewest_bits"
echo "vgnd_drift_mv = $&widest_drift_mv"
if fewest_bits = 256
  if widest_drift_mv < 1
    echo "hold_na = $&worst_na"
  end
end
