* pass_isolated  PASS through its isolation, with every self-test output high
.include ../spice/hutbit_test.spice
.include ../spice/hb_bist_high.spice
.option gmin=1e-15

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* pins
* CLK runs at 50 MHz. TEST rises at 45 ns, 5 ns after a falling edge, and falls at
* 1.5 us, long after the select at every corner; the run ends 0.5 us later.
vclk  clk_src  0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vtest test_src 0 pwl(0 0 45n 0 45.2n {vdd} 1.5u {vdd} 1.5002u 0)
rclk  clk_src  clk  50
rtest test_src test 50
va3 a3 0 0
va2 a2 0 0
va1 a1 0 0
va0 a0 0 0
vwe   we   0 0
vhold hold 0 0
vdpins d0 0 0
rd1  d0 d1  1
rd2  d0 d2  1
rd3  d0 d3  1
rd4  d0 d4  1
rd5  d0 d5  1
rd6  d0 d6  1
rd7  d0 d7  1
rd8  d0 d8  1
rd9  d0 d9  1
rd10 d0 d10 1
rd11 d0 d11 1
rd12 d0 d12 1
rd13 d0 d13 1
rd14 d0 d14 1
rd15 d0 d15 1
cpass pass 0 20f
vq q0 0 0
rq1  q0 q1  1
rq2  q0 q2  1
rq3  q0 q3  1
rq4  q0 q4  1
rq5  q0 q5  1
rq6  q0 q6  1
rq7  q0 q7  1
rq8  q0 q8  1
rq9  q0 q9  1
rq10 q0 q10 1
rq11 q0 q11 1
rq12 q0 q12 1
rq13 q0 q13 1
rq14 q0 q14 1
rq15 q0 q15 1

.save v(vdd) v(vddt) v(test) v(ten) v(test_select) v(bist_pass) v(pass)

.control
tran 1n 2u
let vdd_level = v(vdd)[0]
let low = 0.1*vdd_level
let high = 0.9*vdd_level

meas tran test_rise when v(test)=vdd_level/2 rise=1
meas tran ten_rise when v(ten)=vdd_level/2 rise=1
meas tran select_rise when v(test_select)=vdd_level/2 rise=1
meas tran test_fall when v(test)=vdd_level/2 fall=1
meas tran ten_fall when v(ten)=vdd_level/2 fall=1
let clamp_back = ten_fall + 5n

* four states of the isolation
* 1. TEN low while VDDT charges: PASS stays 0.
meas tran pass_charging max v(pass) from=0 to=ten_rise
meas tran bist_charging max v(bist_pass) from=0 to=ten_rise
* 2. TEN high, clear still applied, select low: PASS stays 0.
meas tran pass_clear max v(pass) from=ten_rise to=select_rise
* 3. select high: PASS follows the self-test's 1.
let follow_from = select_rise + 5n
meas tran pass_follow min v(pass) from=follow_from to=test_fall
* 4. TEN low again, VDDT still up as the clamp returns: PASS is back at 0 within 5 ns.
meas tran pass_after max v(pass) from=clamp_back to=2u
meas tran vddt_after find v(vddt) at=clamp_back

let checks_ok = (pass_charging lt low) + (pass_clear lt low) + (pass_follow gt high) + (pass_after lt low)
let pass_low = (pass_charging + pass_clear + abs(pass_charging - pass_clear))/2
let pass_low = (pass_low + pass_after + abs(pass_low - pass_after))/2
let pass_low_mv = 1000*pass_low
let bist_charging_mv = 1000*bist_charging
let vddt_after_mv = 1000*vddt_after
echo "pass_low_mv = $&pass_low_mv"
echo "bist_charging_mv = $&bist_charging_mv"
echo "vddt_after_mv = $&vddt_after_mv"
echo "checks_ok = $&checks_ok"
wrdata pass_isolated.dat v(vddt) v(ten) v(test_select) v(bist_pass) v(pass)
.endc
