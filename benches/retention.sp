* retention  hold through a supply ramp to vret and back, then words 0 5 10 15 read
.include ../spice/hb_periphery.spice
.include ../spice/hb_array.spice
.include ../spice/hutbit_body.spice
.include ../spice/hb_bist_reset.spice
.include pins.spice
.include ../spice/cells_hold.spice
.include ../spice/latches_ic.spice
.option gmin=1e-15
.param vhigh={vdd}

* the mode's sequence
* The run starts at the DC hold point of the checkerboard at the corner's VDD. VDD
* falls to vret at 0.1 V/us from 1 us, stays 20 us, and rises back at the same
* slew. HOLD swings with the rail and falls 1 us after VDD is back; the first
* read's CLK rises 8 ns later, and words 0, 5, 10 and 15 are read in turn.
.param slew=0.1e6
.param t_down=1u
.param t_ramp={(vdd - vret)/slew}
.param t_low={t_down + t_ramp}
.param t_back={t_low + 20u}
.param t_up={t_back + t_ramp}
.param t_wake={t_up + 1u}
.param t_clk={t_wake + 8n}
.param t_end={t_clk + 78n}

* supplies
vvdd vdd 0 pwl(0 {vdd} {t_down} {vdd} {t_low} {vret} {t_back} {vret} {t_up} {vdd})
vvss vss 0 0

* pins
* HOLD is the rail until its fall; TEST stays low (pins.spice); CLK, WE and D low.
vhold hold_src 0 pwl(0 {vdd} {t_down} {vdd} {t_low} {vret} {t_back} {vret} {t_up} {vdd}
+ {t_wake} {vdd} {t_wake + 0.2n} 0)
vclk  clk_src  0 pulse(0 {vdd} {t_clk} 0.2n 0.2n 9.8n 20n)
vwe   we_src   0 0
vd_e  d_even_src 0 0
vd_o  d_odd_src  0 0
* Words 0, 5, 10, 15: A0 = A2 and A1 = A3, moving 5 ns before each rise.
va0   a0_src 0 pwl(0 0 {t_clk + 15n} 0 {t_clk + 15.2n} {vdd} {t_clk + 35n} {vdd} {t_clk + 35.2n} 0
+ {t_clk + 55n} 0 {t_clk + 55.2n} {vdd})
va1   a1_src 0 pwl(0 0 {t_clk + 35n} 0 {t_clk + 35.2n} {vdd})
ea2   a2_src 0 a0_src 0 1
ea3   a3_src 0 a1_src 0 1

* The sequence's times, as sources whose values the control lines read.
vt_back t_back 0 {t_back}
vt_wake t_wake 0 {t_wake}
vt_clk  t_clk  0 {t_clk}
vt_end  t_end  0 {t_end}
vt_down t_down 0 {t_down}

.save v(vdd) v(hold) v(clk)
+ v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8)
+ v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
+ v(wwl15) v(wwl14) v(wwl13) v(wwl12) v(wwl11) v(wwl10) v(wwl9) v(wwl8)
+ v(wwl7) v(wwl6) v(wwl5) v(wwl4) v(wwl3) v(wwl2) v(wwl1) v(wwl0)
+ v(rwl15) v(rwl14) v(rwl13) v(rwl12) v(rwl11) v(rwl10) v(rwl9) v(rwl8)
+ v(rwl7) v(rwl6) v(rwl5) v(rwl4) v(rwl3) v(rwl2) v(rwl1) v(rwl0)

.control
* Steps of up to 0.2 us through the static ramps; the corners of the pulse and the
* PWL sources set the fine steps of the reads.
let t_end = @vt_end[dc]
let t_back = @vt_back[dc]
let t_wake = @vt_wake[dc]
let t_clk = @vt_clk[dc]
let t_down = @vt_down[dc]
tran 1n $&t_end 0 0.2u
let half = v(vdd)[0]/2
let sign_even = 1
let sign_odd = -1

* DC hold point
let sample = 0
.include ../spice/cells_retained.spice
let start_bits = retained_bits

* latches at the end of the stay at vret
* The corner of the supply's PWL at the end of the stay is a point of the run.
let before = time le t_back
let sample = floor(mean(before)*length(time) + 0.5) - 1
let t_sampled = time[sample]
.include ../spice/cells_retained.spice
let held_bits = retained_bits
let vret_mv = v(vdd)[sample]*1000

* wordlines over both ramps, until HOLD falls
let wordline = 0
let line = 0
while line < 16
  meas tran wwl_top max v(wwl$&line) from=$&t_down to=$&t_wake
  meas tran rwl_top max v(rwl$&line) from=$&t_down to=$&t_wake
  let wordline = (wordline + wwl_top + abs(wordline - wwl_top))/2
  let wordline = (wordline + rwl_top + abs(wordline - rwl_top))/2
  let line = line + 1
end
let wordline_mv = wordline*1000

* read back
* Q is sampled 4 ns after each read's CLK fall, with its latch closed; the
* checkerboard has Q high where word + bit is even.
compose read_word values 0 5 10 15
let bits_read = 0
let read = 0
while read < 4
  let t_q = t_clk + 20n*read + 14n
  let word = read_word[read]
  let bit = 0
  let got_word = 0
  while bit < 16
    meas tran q_bit find v(q$&bit) at=$&t_q
    let want = 1 - (word + bit - 2*floor((word + bit)/2))
    let got = q_bit gt half
    let bits_read = bits_read + (got eq want)
    let got_word = got_word + got*2^bit
    let bit = bit + 1
  end
  echo "read word $&word: $&got_word"
  let read = read + 1
end

echo "start_bits = $&start_bits"
echo "held_bits = $&held_bits"
echo "vret_mv = $&vret_mv"
echo "wordline_mv = $&wordline_mv"
* bits_ok counts only from a start that held and a stay at vret that kept all 256.
if start_bits = 256
  if held_bits = 256
    echo "bits_ok = $&bits_read"
  end
end
.endc
