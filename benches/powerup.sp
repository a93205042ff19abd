* powerup  rail ramp from 0 V in hold, then a write and read of two words
.include ../spice/hutbit.spice
.include ../spice/hb_bist_reset.spice
.include pins.spice

xdut vdd vss clk a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ we hold test
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ pass
+ hutbit

* supplies
* The always-on rail ramps from 0 V to VDD in 10 us, with every node at 0 V at
* the start. HOLD is tied high to the rail during the ramp and CLK is low.
vvdd vdd 0 pwl(0 0 10u {vdd})
vvss vss 0 0

* stimulus
* HOLD falls at 11 us, 9 ns before the first rise. Cycle k rises at 11.02 + 0.02k us
* and inputs move 5 ns before each rise: write word 15 with 0x5555, write word 0
* with 0xaaaa, read word 15, read word 0.
vclk  clk_src    0 pulse(0 {vdd} 11.02u 0.2n 0.2n 9.8n 20n)
vhold hold_src   0 pwl(0 0 10u {vdd} 11u {vdd} 11.0002u 0)
vwe   we_src     0 pwl(0 0 10u {vdd} 11.055u {vdd} 11.0552u 0)
va0   a0_src     0 pwl(0 0 10u {vdd} 11.035u {vdd} 11.0352u 0 11.055u 0 11.0552u {vdd}
+ 11.075u {vdd} 11.0752u 0)
va1   a1_src     0 pwl(0 0 10u {vdd} 11.035u {vdd} 11.0352u 0 11.055u 0 11.0552u {vdd}
+ 11.075u {vdd} 11.0752u 0)
va2   a2_src     0 pwl(0 0 10u {vdd} 11.035u {vdd} 11.0352u 0 11.055u 0 11.0552u {vdd}
+ 11.075u {vdd} 11.0752u 0)
va3   a3_src     0 pwl(0 0 10u {vdd} 11.035u {vdd} 11.0352u 0 11.055u 0 11.0552u {vdd}
+ 11.075u {vdd} 11.0752u 0)
vd_e  d_even_src 0 pwl(0 0 10u {vdd} 11.035u {vdd} 11.0352u 0)
vd_o  d_odd_src  0 pwl(0 0 11.035u 0 11.0352u {vdd})

.control
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15)
tran 1n 11.1u 0 20n uic
set digits = ( 0 1 2 3 4 5 6 7 8 9 a b c d e f )

* read back
* Q is sampled 4 ns after each read's CLK fall, with its latch closed.
echo wrote word 15: 0x5555
echo wrote word 0: 0xaaaa
let half = v(vdd)[length(time) - 1]/2
compose sample_time values 11.074e-6 11.094e-6
compose read_word   values 15 0
let bits_ok = 0
let read = 0
while read < 2
  let word = read_word[read]
  let sample_at = sample_time[read]
  let value = 0
  let bit = 0
  while bit < 16
    meas tran q_sample find v(q$&bit) at=$&sample_at
    let want = 1 - (bit - 2*floor(bit/2))
    if word = 0
      let want = 1 - want
    end
    let got = q_sample gt half
    let bits_ok = bits_ok + (got eq want)
    let value = value + got*2^bit
    let bit = bit + 1
  end
  let d3 = floor(value/4096) + 1
  let d2 = floor(value/256) - 16*floor(value/4096) + 1
  let d1 = floor(value/16) - 16*floor(value/256) + 1
  let d0 = value - 16*floor(value/16) + 1
  echo read word $&word: 0x$digits[$&d3]$digits[$&d2]$digits[$&d1]$digits[$&d0]
  let read = read + 1
end
echo "bits_ok = $&bits_ok"
.endc
