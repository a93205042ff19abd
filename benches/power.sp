* power  alternating write and read at 10 MHz from a written array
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

* checkerboard
.param q_even=1 q_odd=0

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

* start state
let sample = 0
let sign_even = 1
let sign_odd = -1
.include ../spice/cells_retained.spice
let start_bits = retained_bits
echo "start_bits = $&start_bits"
if start_bits = 256
  echo "avg_uw = $&avg_uw"
end
echo "i_1ns_ua = $&i_1ns_ua"
.endc
