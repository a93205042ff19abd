* func_ext  checkerboard and inverse in words 0 5 10 15, hold before read back
.include ../spice/hb_periphery.spice
.include ../spice/hb_array.spice
.include ../spice/hutbit_body.spice
.include ../spice/hb_bist_reset.spice
.include pins.spice
.include ../spice/cells_ic.spice
.include ../spice/latches_ic.spice
.param vhigh={vdd}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* start from the inverse pattern
.param q_even=0 q_odd=1
.param input_delay=3.5n

* stimulus
* Cycle k rises at 10 + 20k ns. A, D and WE move at 1.5 ns + input_delay after each
* CLK fall, 5 ns by default and exactly t_h with input_delay = 0. Writes in cycles 0-3 and
* 10-13, reads in 6-9 and 16-19, words 0 5 10 15 in turn. HOLD rises 0.1 ns after the
* fall that ends the last write, well inside t_h, and falls 8 ns before the next read.
vclk  clk_src  0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vwe   we_src   0 pwl(0 {vdd} 81.5n {vdd} 81.7n 0 201.5n 0 201.7n {vdd} 281.5n {vdd} 281.7n 0) td={input_delay}
vhold hold_src 0 pwl(0 0 80.1n 0 80.3n {vdd} 122n {vdd} 122.2n 0 280.1n 0 280.3n {vdd} 322n {vdd} 322.2n 0)
va0   a0_src 0 pwl(0 0 21.5n 0 21.7n {vdd} 41.5n {vdd} 41.7n 0 61.5n 0 61.7n {vdd}
+ 121.5n {vdd} 121.7n 0 141.5n 0 141.7n {vdd} 161.5n {vdd} 161.7n 0 181.5n 0 181.7n {vdd}
+ 201.5n {vdd} 201.7n 0 221.5n 0 221.7n {vdd} 241.5n {vdd} 241.7n 0 261.5n 0 261.7n {vdd}
+ 321.5n {vdd} 321.7n 0 341.5n 0 341.7n {vdd} 361.5n {vdd} 361.7n 0 381.5n 0 381.7n {vdd}) td={input_delay}
va1   a1_src 0 pwl(0 0 41.5n 0 41.7n {vdd} 121.5n {vdd} 121.7n 0 161.5n 0 161.7n {vdd}
+ 201.5n {vdd} 201.7n 0 241.5n 0 241.7n {vdd} 321.5n {vdd} 321.7n 0 361.5n 0 361.7n {vdd}) td={input_delay}
ea2   a2_src 0 a0_src 0 1
ea3   a3_src 0 a1_src 0 1
vd_e  d_even_src 0 pwl(0 {vdd} 21.5n {vdd} 21.7n 0 41.5n 0 41.7n {vdd} 61.5n {vdd} 61.7n 0
+ 221.5n 0 221.7n {vdd} 241.5n {vdd} 241.7n 0 261.5n 0 261.7n {vdd}) td={input_delay}
vd_o  d_odd_src 0 pwl(0 0 21.5n 0 21.7n {vdd} 41.5n {vdd} 41.7n 0 61.5n 0 61.7n {vdd}
+ 221.5n {vdd} 221.7n 0 241.5n 0 241.7n {vdd} 261.5n {vdd} 261.7n 0) td={input_delay}

.control
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15) v(wwl15) v(xperiph.wpre_n) v(act)
tran 0.5n 406n
let half = v(vdd)[0]/2
set digits = ( 0 1 2 3 4 5 6 7 8 9 a b c d e f )

* start state
let sample = 0
let sign_even = -1
let sign_odd = 1
.include ../spice/cells_retained.spice
let start_bits = retained_bits
echo "start_bits = $&start_bits"
* linearize starts a new plot, so the count goes on in a shell variable
set start_held = "$&start_bits"

* wordline overlap
* Time during which the far WWL is above VDD/2 while the BL precharge or the
* footers are already on; a hold entry right after a write must leave it at 0.
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let wwl_high = v(wwl15)[0,points-2] gt half
let guard_on = (v(xperiph.wpre_n)[0,points-2] lt half) + (v(act)[0,points-2] lt half) gt 0
let overlap_ns = mean(wwl_high*guard_on*step)*(points - 1)/1n
echo "overlap_ns = $&overlap_ns"

* wordline margins, for the comparison of a cut with the fixed uncut run
* Word 15 is written in cycles 3 and 13, and each write is followed by a hold
* entry. The gaps run from the far WWL falling through VDD/2 to the BL precharge
* (WPRE_N) and the footers' release (ACT) crossing VDD/2 after it; the smaller of
* the two writes is printed.
meas tran wwl_up1 when v(wwl15)=half rise=1
meas tran wwl_down1 when v(wwl15)=half fall=1
meas tran pre_on1 when v(xperiph.wpre_n)=half fall=1 from=wwl_up1
meas tran act_off1 when v(act)=half fall=1 from=wwl_up1
meas tran wwl_up2 when v(wwl15)=half rise=2
meas tran wwl_down2 when v(wwl15)=half fall=2
meas tran pre_on2 when v(xperiph.wpre_n)=half fall=1 from=wwl_up2
meas tran act_off2 when v(act)=half fall=1 from=wwl_up2
let pre_gap1 = pre_on1 - wwl_down1
let pre_gap2 = pre_on2 - wwl_down2
let act_gap1 = act_off1 - wwl_down1
let act_gap2 = act_off2 - wwl_down2
let pre_gap_ns = (pre_gap1 + pre_gap2 - abs(pre_gap1 - pre_gap2))/2/1n
let act_gap_ns = (act_gap1 + act_gap2 - abs(act_gap1 - act_gap2))/2/1n
echo "wwl_pre_gap_ns = $&pre_gap_ns"
echo "wwl_act_gap_ns = $&act_gap_ns"

* words written
echo wrote word 0: 0x5555
echo wrote word 5: 0xaaaa
echo wrote word 10: 0x5555
echo wrote word 15: 0xaaaa
echo wrote word 0: 0xaaaa
echo wrote word 5: 0x5555
echo wrote word 10: 0xaaaa
echo wrote word 15: 0x5555

* read back
* Q is sampled 4 ns after each read's CLK fall, with its latch closed.
linearize
let half = v(vdd)[0]/2
compose read_cycle values 6 7 8 9 16 17 18 19
compose read_word  values 0 5 10 15 0 5 10 15
let bits_read = 0
let read = 0
while read < 8
  let sample = floor((24n + 20n*read_cycle[read])/0.5n + 0.5)
  let inverse = floor(read/4)
  let word = read_word[read]
  let value = 0
  let expected = 0
  let bit = 0
  while bit < 16
    let even = 1 - (word + bit - 2*floor((word + bit)/2))
    let want = abs(even - inverse)
    let got = v(q$&bit)[sample] gt half
    let bits_read = bits_read + (got eq want)
    let value = value + got*2^bit
    let expected = expected + want*2^bit
    let bit = bit + 1
  end
  let d3 = floor(value/4096) + 1
  let d2 = floor(value/256) - 16*floor(value/4096) + 1
  let d1 = floor(value/16) - 16*floor(value/256) + 1
  let d0 = value - 16*floor(value/16) + 1
  let e3 = floor(expected/4096) + 1
  let e2 = floor(expected/256) - 16*floor(expected/4096) + 1
  let e1 = floor(expected/16) - 16*floor(expected/256) + 1
  let e0 = expected - 16*floor(expected/16) + 1
  echo read word $&word: 0x$digits[$&d3]$digits[$&d2]$digits[$&d1]$digits[$&d0], expected 0x$digits[$&e3]$digits[$&e2]$digits[$&e1]$digits[$&e0]
  let read = read + 1
end

* bits_ok counts only from a start state that took hold.
if $start_held = 256
  echo "bits_ok = $&bits_read"
end
.endc
