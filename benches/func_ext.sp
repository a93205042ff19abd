* func_ext  checkerboard and inverse in words 0 5 10 15, hold before read back
.include ../spice/hutbit.spice
.include pins.spice
.include ic_inverse.spice

.param input_delay=3.5n

xdut vdd vss clk a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ we hold
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ hutbit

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
echo wrote words 0 5 10 15: 21845 43690 21845 43690, then 43690 21845 43690 21845
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wwl15) v(xdut.xperiph.wpre_n) v(xdut.act)
tran 0.5n 406n
let half = v(vdd)[0]/2

* wordline overlap
* Time during which the far WWL is above VDD/2 while the BL precharge or the
* footers are already on; a hold entry right after a write must leave it at 0.
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let wwl_high = v(xdut.wwl15)[0,points-2] gt half
let guard_on = (v(xdut.xperiph.wpre_n)[0,points-2] lt half) + (v(xdut.act)[0,points-2] lt half) gt 0
let overlap_ns = mean(wwl_high*guard_on*step)*(points - 1)/1n
echo "overlap_ns = $&overlap_ns"

* read back
* Q is sampled 4 ns after each read's CLK fall, with its latch closed.
linearize
let half = v(vdd)[0]/2
compose read_cycle values 6 7 8 9 16 17 18 19
compose read_word  values 0 5 10 15 0 5 10 15
let bits_ok = 0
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
    let bits_ok = bits_ok + (got eq want)
    let value = value + got*2^bit
    let expected = expected + want*2^bit
    let bit = bit + 1
  end
  echo read word $&word: $&value, expected $&expected
  let read = read + 1
end

echo "bits_ok = $&bits_ok"
.endc
