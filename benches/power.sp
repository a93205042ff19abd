* power  alternating write and read at 10 MHz from a written array
.include ../spice/hutbit.spice
.include pins.spice
.include ic_checker.spice

xdut vdd vss clk a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ we hold
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ hutbit

* stimulus
* Cycle k rises at 50 + 100k ns and inputs move at 25 + 100k ns. Cycles write word 0
* with 0xFFFF, read word 1, write word 2 with 0x0000, read word 0, write word 4 with
* 0xFFFF, read word 3, write word 6 with 0x0000 and read word 2.
vclk  clk_src    0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
vhold hold_src   0 dc 0
vwe   we_src     0 pulse({vdd} 0 125n 0.2n 0.2n 99.8n 200n)
va0   a0_src     0 pwl(0 0 125n 0 125.2n {vdd} 225n {vdd} 225.2n 0 525n 0 525.2n {vdd} 625n {vdd} 625.2n 0)
va1   a1_src     0 pwl(0 0 225n 0 225.2n {vdd} 325n {vdd} 325.2n 0 525n 0 525.2n {vdd})
va2   a2_src     0 pwl(0 0 425n 0 425.2n {vdd} 525n {vdd} 525.2n 0 625n 0 625.2n {vdd} 725n {vdd} 725.2n 0)
va3   a3_src     0 dc 0
vd_e  d_even_src 0 pulse({vdd} 0 225n 0.2n 0.2n 199.8n 400n)
vd_o  d_odd_src  0 pulse({vdd} 0 225n 0.2n 0.2n 199.8n 400n)

.control
save v(vdd) i(vvdd)
tran 0.5n 800n
let supply_power = -v(vdd)*i(vvdd)
meas tran avg_w avg supply_power from=0 to=800n
meas tran i_start find i(vvdd) at=1n
let avg_uw = avg_w/1u
let i_1ns_ua = -i_start/1u
echo "avg_uw = $&avg_uw"
echo "i_1ns_ua = $&i_1ns_ua"
.endc
