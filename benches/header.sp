* header  self-test rail power-up from TEST, VDD droop and clear
.include ../spice/hutbit_test.spice
.include ../spice/hb_bist_gates.spice
.option gmin=1e-15

* supplies
* The always-on rail reaches the macro through 10 ohm, and its own capacitance
* on VDD is all that holds it up during a step.
.param c_macro=20p
vsupply supply 0 {vdd}
rsupply supply vdd 10
cmacro  vdd 0 {c_macro}
vvss vss 0 0

* pins
* CLK runs at 50 MHz throughout. TEST rises 5 ns after a falling edge.
vclk  clk_src  0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vtest test_src 0 pwl(0 0 45n 0 45.2n {vdd})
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

* read data
* Q stands at 0, what the March C- first reads.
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

* worst power-up states
* The synchroniser and the pass flip-flop of the self-test start at 1.
.ic v(xbist.sync0)={vdd} v(xbist.reset_n)={vdd} v(bist_pass)={vdd}

.control
save v(vdd) v(vddt) v(test) v(ten) v(main_n) v(weak_n) v(test_clear_n) v(test_select)
+ v(xbist.sync0) v(xbist.reset_n) v(bist_pass) v(bist_clk) v(pass) i(vsupply)
tran 1n 3u

* VDDT rise and power-good
let vdd_level = v(vdd)[0]
meas tran test_rise when v(test)=vdd_level/2 rise=1
meas tran vddt_up when v(vddt)=0.9*vdd_level rise=1
meas tran ten_rise when v(ten)=vdd_level/2 rise=1
meas tran select_rise when v(test_select)=vdd_level/2 rise=1
let vddt_rise_us = (vddt_up - test_rise)/1u
let ten_us = (ten_rise - test_rise)/1u

* clear held until power-good
* Each of the three flip-flops counts when its output is low at power-good.
meas tran sync0_ten find v(xbist.sync0) at=ten_rise
meas tran reset_ten find v(xbist.reset_n) at=ten_rise
meas tran pass_ten find v(bist_pass) at=ten_rise
meas tran vddt_ten find v(vddt) at=ten_rise
let cleared_bits = (sync0_ten lt 0.1*vddt_ten) + (reset_ten lt 0.1*vddt_ten) + (pass_ten lt 0.1*vddt_ten)

* always-on rail
meas tran vdd_low min v(vdd) from=test_rise to=3u
let vdd_droop_mv = (vdd_level - vdd_low)*1000

* self-test rail while the March runs
meas tran vddt_low min v(vddt) from=select_rise to=3u
meas tran vdd_run avg v(vdd) from=select_rise to=3u
let vddt_drop_mv = (vdd_run - vddt_low)*1000

echo "vddt_rise_us = $&vddt_rise_us"
echo "ten_us = $&ten_us"
echo "cleared_bits = $&cleared_bits"
echo "vdd_droop_mv = $&vdd_droop_mv"
echo "vddt_drop_mv = $&vddt_drop_mv"
wrdata header.dat v(vdd) v(vddt) v(main_n) v(ten) v(test_select) v(xbist.reset_n) v(bist_pass)
.endc
