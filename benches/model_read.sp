* model_read  far-word read on transistors, for the model comparison
.include ../spice/hb_periphery.spice
.include ../spice/hb_array.spice
.include ../spice/hutbit_body.spice
.include ../spice/hb_bist_reset.spice
.include pins.spice
.include ../spice/cells_ic.spice
.include ../spice/latches_ic.spice
.option gmin=1e-15
.param vhigh={vdd}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* checkerboard, read latches at 0
.param q_even=1 q_odd=0

* stimulus
* Cycle k rises at 10 + 20k ns and inputs move at 5 + 20k ns. Word 15 is written
* with 0xFFFF, read, written with 0x0000 and read, so Q15 rises in the first read
* and falls in the second, each from a written cell.
vclk  clk_src    0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vhold hold_src   0 dc 0
vwe   we_src     0 pwl(0 {vdd} 25n {vdd} 25.2n 0 45n 0 45.2n {vdd} 65n {vdd} 65.2n 0)
va0   a0_src     0 dc {vdd}
va1   a1_src     0 dc {vdd}
va2   a2_src     0 dc {vdd}
va3   a3_src     0 dc {vdd}
vd_e  d_even_src 0 pwl(0 {vdd} 45n {vdd} 45.2n 0)
vd_o  d_odd_src  0 pwl(0 {vdd} 45n {vdd} 45.2n 0)

.control
save v(vdd) v(clk) v(q15)
tran 0.02n 90n
let half = v(vdd)[0]/2

* start state
let sample = 0
let sign_even = 1
let sign_odd = -1
.include ../spice/cells_retained.spice
let start_bits = retained_bits

* access
* From CLK at VDD/2 to the last Q15 crossing before the next rise.
meas tran clk_read1 when v(clk)=half rise=2
meas tran q_up      when v(q15)=half cross=last from=30n to=50n
meas tran clk_read0 when v(clk)=half rise=4
meas tran q_down    when v(q15)=half cross=last from=70n to=90n
let access1_ns = (q_up - clk_read1)/1n
let access0_ns = (q_down - clk_read0)/1n

* values
* Q15 4 ns after each read's CLK fall, with the latch closed.
meas tran q_read1 find v(q15) at=44n
meas tran q_read0 find v(q15) at=84n
let bits_ok = (q_read1 gt half) + (q_read0 lt half)

echo "start_bits = $&start_bits"
echo "access1_ns = $&access1_ns"
echo "access0_ns = $&access0_ns"
echo "bits_ok = $&bits_ok"
.endc
