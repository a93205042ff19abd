* cosim  March C- self-test through d_cosim on the schematic array
.include ../spice/hb_periphery.spice
.include ../spice/hb_array_sch.spice
.include ../spice/hutbit_sch_body.spice
.include ../spice/hb_bist_cosim.spice
.include ../spice/cells_ic.spice
.include ../spice/latches_ic.spice
.param vhigh={vdd}

* The deck supplies vdd, hold_cycles_log2 (as compiled into hb_bist.vvp) and
* cut_time, which ends the run early when above 0.
.csparam hold_log2 = {hold_cycles_log2}
.csparam cut      = {cut_time}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* start from all ones, so that {w0} flips every cell
.param q_even=1 q_odd=1

* stimulus
* CLK rises at 10 + 20k ns. The falling edges at 20, 40 and 60 ns clear the
* self-test while TEST is low, because Icarus sees no TEST edge at time 0.
vclk  clk_src  0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vtest test_src 0 pwl(0 0 65n 0 65.2n {vdd})
vlow  low_src  0 0

* drivers
rclk  clk_src  clk  50
rtest test_src test 50
rwe   low_src  we   50
rhold low_src  hold 50
ra0   low_src  a0   50
ra1   low_src  a1   50
ra2   low_src  a2   50
ra3   low_src  a3   50
rd0   low_src  d0   50
rd1   low_src  d1   50
rd2   low_src  d2   50
rd3   low_src  d3   50
rd4   low_src  d4   50
rd5   low_src  d5   50
rd6   low_src  d6   50
rd7   low_src  d7   50
rd8   low_src  d8   50
rd9   low_src  d9   50
rd10  low_src  d10  50
rd11  low_src  d11  50
rd12  low_src  d12  50
rd13  low_src  d13  50
rd14  low_src  d14  50
rd15  low_src  d15  50

* loads
cq0   q0   0 20f
cq1   q1   0 20f
cq2   q2   0 20f
cq3   q3   0 20f
cq4   q4   0 20f
cq5   q5   0 20f
cq6   q6   0 20f
cq7   q7   0 20f
cq8   q8   0 20f
cq9   q9   0 20f
cq10  q10  0 20f
cq11  q11  0 20f
cq12  q12  0 20f
cq13  q13  0 20f
cq14  q14  0 20f
cq15  q15  0 20f
cpass pass 0 20f

.control
* XSPICE devices drop trtol to 1, which cost 1.7 times the transient CPU time
* here with the same edges within 15 ps, so the default of the other benches
* is kept.
set xtrtol=7

* March C- timeline
* The registers leave reset on the falling edge at 100 ns, so access k of the
* self-test rises at 130 + 20k ns. Accesses 0-15 are {w0} and 16-47 up(r0,w1).
* HOLD is high for the next 2^hold_log2 rising edges, and the remaining 112
* accesses follow. PASS is launched 30 ns after the last access rises.
let hold_cycles = 2^hold_log2
let resume = 48 + hold_cycles
let last = resume + 111
let pass_due = 130n + 20n*last + 30n
let stop = pass_due + 30n
if cut > 0
  let stop = cut
end
echo "hold_cycles = $&hold_cycles"

save v(vdd) v(clk) v(test) v(pass) v(core_hold) v(act) v(xarray.vgnd15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15)
tran 0.5n $&stop
rusage time trantime tranpoints

linearize
let half = v(vdd)[0]/2
let final = length(v(pass)) - 1
let pass_end = v(pass)[final]
echo "stop = $&stop"
echo "pass_end = $&pass_end"

* PASS and the hold
if pass_end > half
  meas tran pass_rise when v(pass)=$&half rise=1
  meas tran test_rise when v(test)=$&half rise=1
  let cycles = floor((pass_rise - 10n)/20n) - floor((test_rise - 10n)/20n)
  echo "pass_due = $&pass_due"
  echo "cycles = $&cycles"
end
if stop > 130n + 20n*resume
  meas tran hold_rise when v(core_hold)=$&half rise=1
  meas tran hold_fall when v(core_hold)=$&half fall=1
  meas tran act_fall when v(act)=$&half fall=1
  meas tran act_rise when v(act)=$&half rise=1
  meas tran vgnd_peak max v(xarray.vgnd15) from=$&hold_rise to=$&hold_fall
  let wake = 130n + 20n*resume - hold_fall
  echo "wake = $&wake"
end

* read back
* Every read of the march is checked at the pins, 14 ns after its CLK rises
* with the output latch closed, as an account independent of the self-test's
* own compare.
let bits_read = 0
let bits_checked = 0
let read = 0
while read < 80
  let element = floor(read/16)
  let word = read - 16*element
  let access = 16 + 2*word
  let want = 0
  if element = 1
    let access = resume + 2*word
    let want = 1
  end
  if element = 2
    let access = resume + 32 + 2*word
  end
  if element = 3
    let access = resume + 64 + 2*word
    let want = 1
  end
  if element = 4
    let access = resume + 96 + word
  end
  let sample = floor((144n + 20n*access)/0.5n + 0.5)
  if sample <= final
    let bit = 0
    while bit < 16
      let got = v(q$&bit)[sample] gt half
      let bits_read = bits_read + (got eq want)
      let bits_checked = bits_checked + 1
      let bit = bit + 1
    end
  end
  let read = read + 1
end
echo "bits_ok = $&bits_read of $&bits_checked"
.endc
