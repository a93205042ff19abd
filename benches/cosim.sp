* cosim  March C- self-test through d_cosim on the schematic array
.include ../spice/hb_periphery.spice
.include ../spice/hb_array_sch.spice
.include ../spice/hutbit_sch_body.spice
.include ../spice/hb_bist_cosim.spice
.include ../spice/cells_ic.spice
.include ../spice/latches_ic_sch.spice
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

* timeline
* TEST rises at 65 ns, TEN follows once VDDT is up and power-good has risen,
* and the clear lets go on the next falling CLK edge. The self-test's two-stage
* synchroniser releases its registers two falling edges after that (R), so its
* access k rises at R + 30 + 20k ns. The run takes R from the clear's release
* and reads everything after it; the transient runs to the PASS due for a
* release as late as release_bound, and a later one fails the run.
* Accesses: {w0} 0-15, up(r0,w1) 16-47, a hold of H = 2^hold_log2 rising edges,
* up(r1,w0), down(r0,w1), down(r1,w0) and {r0} from 48 + H to 159 + H, {w CB}
* 160 + H to 175 + H, a hold, {r CB, w ~CB} 176 + 2H to 207 + 2H, a hold, and
* {r ~CB} 208 + 3H to 223 + 3H. PASS is launched 30 ns after the last access rises.
let hold_cycles = 2^hold_log2
let resume = 48 + hold_cycles
let tail_swap = 176 + 2*hold_cycles
let tail_read = 208 + 3*hold_cycles
let last = tail_read + 15
let release_bound = 1u
let stop = release_bound + 30n + 20n*last + 60n
if cut > 0
  let stop = cut
end
echo "hold_cycles = $&hold_cycles"

save v(vdd) v(clk) v(test) v(test_clear_n) v(pass) v(core_hold) v(act) v(xarray.vgnd15)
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

* R, the falling edge on which the self-test's registers leave reset, from the
* clear's release
meas tran clear_rise when v(test_clear_n)=$&half rise=1
let release = 20n*(floor(clear_rise/20n) + 2)
let pass_due = release + 30n + 20n*last + 30n
echo "release = $&release"
if release > release_bound
  echo "release_late = 1"
end

* PASS and the holds
if pass_end > half
  meas tran pass_rise when v(pass)=$&half rise=1
  meas tran test_rise when v(test)=$&half rise=1
  let cycles = floor((pass_rise - 10n)/20n) - floor((test_rise - 10n)/20n)
  echo "pass_due = $&pass_due"
  echo "cycles = $&cycles"
end
if stop > release + 30n + 20n*resume
  meas tran hold_rise when v(core_hold)=$&half rise=1
  meas tran hold_fall when v(core_hold)=$&half fall=1
  meas tran act_fall when v(act)=$&half fall=1
  meas tran act_rise when v(act)=$&half rise=1
  meas tran vgnd_peak max v(xarray.vgnd15) from=$&hold_rise to=$&hold_fall
  let wake = release + 30n + 20n*resume - hold_fall
  echo "wake = $&wake"
end
if stop > release + 30n + 20n*tail_read
  meas tran hold2_rise when v(core_hold)=$&half rise=2
  meas tran hold2_fall when v(core_hold)=$&half fall=2
  meas tran hold3_rise when v(core_hold)=$&half rise=3
  meas tran hold3_fall when v(core_hold)=$&half fall=3
end

* read back
* Every read is checked at the pins, 14 ns after its CLK rises with the output
* latch closed, as an account independent of the self-test's own compare. The
* expected word is solid (kind 0 or 1), CB (kind 2: 1 in even bits of even
* words, in odd bits of odd words) or ~CB (kind 3).
let bits_read = 0
let bits_checked = 0
let read = 0
while read < 112
  let element = floor(read/16)
  let word = read - 16*element
  let access = 16 + 2*word
  let kind = 0
  if element = 1
    let access = resume + 2*word
    let kind = 1
  end
  if element = 2
    let access = resume + 32 + 2*word
  end
  if element = 3
    let access = resume + 64 + 2*word
    let kind = 1
  end
  if element = 4
    let access = resume + 96 + word
  end
  if element = 5
    let access = tail_swap + 2*word
    let kind = 2
  end
  if element = 6
    let access = tail_read + word
    let kind = 3
  end
  let sample = floor((release + 44n + 20n*access)/0.5n + 0.5)
  if sample <= final
    let bit = 0
    while bit < 16
      let want = kind
      if kind > 1
        let odd_word = word - 2*floor(word/2)
        let odd_bit = bit - 2*floor(bit/2)
        let want = (odd_word eq odd_bit) ne (kind eq 3)
      end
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
