* header  self-test rail power-up from TEST, VDD droop and clear
.include ../spice/hutbit_test.spice
.include ../spice/hb_bist_gates.spice
.option gmin=1e-15

* supplies
* The always-on rail reaches the macro through 10 ohm, and its own capacitance on
* VDD is all that holds it up during a step: 1.9 pF, from an AC analysis of the
* whole macro in hold at tt (extracted array, periphery on its schematic, the
* self-test on VDDT), rounded down.
.param c_macro=1.9p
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

* start states
* Run 1 starts from the empty rail that the discharge device leaves while TEST is
* low. Run 2 starts with VDDT part-charged and the synchroniser and pass
* flip-flops at 1 in their slave latches, the worst state they can power up in.
.param vddt_start=0 flop_start=0
.ic v(vddt)={vddt_start}
.ic v(xbist.xreg_sync0.a_1108_47#)={flop_start} v(xbist.xreg_sync0.a_1283_21#)=0
.ic v(xbist.xreg_reset_n.a_1108_47#)={flop_start} v(xbist.xreg_reset_n.a_1283_21#)=0
.ic v(xbist.xreg_pass.a_1108_47#)={flop_start} v(xbist.xreg_pass.a_1283_21#)=0

.save v(vdd) v(vddt) v(test) v(ten) v(main_n) v(weak_n) v(test_clear_n) v(test_select)
+ v(xbist.sync0) v(xbist.reset_n) v(bist_pass) v(bist_clk) v(pass)

.control
let vdd_level = @vsupply[dc]

* run 1: empty rail
* It stops when the select rises; the self-test is still in clear until then.
let stop_level = 0.95*vdd_level
stop when v(test_select) > $&stop_level
tran 1n 5u
meas tran test_rise when v(test)=vdd_level/2 rise=1
meas tran vddt_up when v(vddt)=0.9*vdd_level rise=1
meas tran ten_rise when v(ten)=vdd_level/2 rise=1
meas tran select_rise when v(test_select)=vdd_level/2 rise=1
meas tran vdd_low min v(vdd) from=test_rise to=select_rise
let vddt_rise_us = (vddt_up - test_rise)/1u
let ten_us = (ten_rise - test_rise)/1u
let vdd_droop_mv = (vdd_level - vdd_low)*1000
let run_end = select_rise + 200n
wrdata header_empty.dat v(vdd) v(vddt) v(main_n) v(ten) v(test_select)
* a new run starts a new plot, so run 1's figures go on in shell variables
set vddt_rise_us = "$&vddt_rise_us"
set ten_us = "$&ten_us"
set vdd_droop_mv = "$&vdd_droop_mv"
set run_end = "$&run_end"

* run 2: part-charged rail, flip-flops at 1
* It runs 200 ns past run 1's select, which comes later than its own, so that
* the self-test sees about ten clock edges on its rail.
delete all
let half_level = vdd_level/2
alterparam vddt_start=$&half_level
alterparam flop_start=$&half_level
reset
tran 1n $run_end
meas tran ten_rise2 when v(ten)=vdd_level/2 rise=1
meas tran select_rise2 when v(test_select)=vdd_level/2 rise=1

* clear held until power-good
* Each of the three flip-flops counts when its output is low as the clear lets go,
* and VDDT there must be up.
meas tran clear_rise2 when v(test_clear_n)=vdd_level/2 rise=1
meas tran sync0_clear find v(xbist.sync0) at=clear_rise2
meas tran reset_clear find v(xbist.reset_n) at=clear_rise2
meas tran pass_clear find v(bist_pass) at=clear_rise2
meas tran vddt_clear find v(vddt) at=clear_rise2
let cleared_bits = (sync0_clear lt 0.1*vddt_clear) + (reset_clear lt 0.1*vddt_clear) + (pass_clear lt 0.1*vddt_clear)
let vddt_clear_pct = 100*vddt_clear/vdd_level

* self-test rail while the March runs
meas tran vddt_low min v(vddt) from=select_rise2 to=$run_end
meas tran vdd_run avg v(vdd) from=select_rise2 to=$run_end
let vddt_drop_mv = (vdd_run - vddt_low)*1000

echo "vddt_rise_us = $vddt_rise_us"
echo "ten_us = $ten_us"
echo "cleared_bits = $&cleared_bits"
echo "vddt_clear_pct = $&vddt_clear_pct"
echo "vdd_droop_mv = $vdd_droop_mv"
echo "vddt_drop_mv = $&vddt_drop_mv"
wrdata header.dat v(vdd) v(vddt) v(main_n) v(ten) v(test_select) v(test_clear_n) v(xbist.reset_n) v(bist_pass)
.endc
