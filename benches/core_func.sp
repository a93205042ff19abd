* core_func  drawn core: checkerboard and inverse in words 0 and 15
.include ../spice/hb_core.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* pins
* Cycle k rises at 10 + 20k ns, and the pins move 5 ns after each CLK fall.
* Cycles 0 and 1 write the checkerboard into words 0 and 15, cycles 2 and 3 read
* them, cycles 4 to 7 do the same with the inverse. Word 0 holds 0x5555 in the
* checkerboard and word 15 0xAAAA, so D of even bits is 1, 0, 0, 1 in the four
* writes and D of odd bits the opposite.
rclk clk_src  clk  50
rwe  we_src   we   50
rhld hold_src hold 50
ra   a_src    a    50
rde  de_src   d_even 50
rdo  do_src   d_odd  50
vclk clk_src  0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vwe  we_src   0 pwl(0 {vdd} 45n {vdd} 45.2n 0 85n 0 85.2n {vdd} 125n {vdd} 125.2n 0)
vhld hold_src 0 0
va   a_src    0 pwl(0 0 25n 0 25.2n {vdd} 45n {vdd} 45.2n 0 65n 0 65.2n {vdd} 85n {vdd} 85.2n 0
+ 105n 0 105.2n {vdd} 125n {vdd} 125.2n 0 145n 0 145.2n {vdd})
vde  de_src   0 pwl(0 {vdd} 25n {vdd} 25.2n 0 85n 0 85.2n 0 105n 0 105.2n {vdd})
vdo  do_src   0 pwl(0 0 25n 0 25.2n {vdd} 85n {vdd} 85.2n {vdd} 105n {vdd} 105.2n 0)

xcore vdd vss clk we hold a a a a
+ d_odd d_even d_odd d_even d_odd d_even d_odd d_even
+ d_odd d_even d_odd d_even d_odd d_even d_odd d_even
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 hb_core
cq0  q0  0 20f
cq1  q1  0 20f
cq2  q2  0 20f
cq3  q3  0 20f
cq4  q4  0 20f
cq5  q5  0 20f
cq6  q6  0 20f
cq7  q7  0 20f
cq8  q8  0 20f
cq9  q9  0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f

.control
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15)
tran 0.5n 170n
let half = v(vdd)[0]/2

* each read's word, sampled in the low phase after its CLK fall
* The even bits should read 1, 0, 0, 1 in the four reads and the odd bits the
* opposite.
let bits_ok = 0
let read = 0
foreach t 57n 77n 137n 157n
  let even = (read eq 0) + (read eq 3)
  let bit = 0
  while bit < 16
    meas tran qv find v(q$&bit) at=$t
    let want = (bit % 2 eq 0)*even + (bit % 2 eq 1)*(1 - even)
    let bits_ok = bits_ok + ((qv gt half) eq want)
    let bit = bit + 1
  end
  let read = read + 1
end
echo "bits_ok = $&bits_ok"
.endc
