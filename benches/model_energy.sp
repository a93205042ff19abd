* model_energy  whole-circuit supply energy of one write and one read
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

* checkerboard, word 15 at 0xAAAA, read latches at 0
.param q_even=1 q_odd=0

* stimulus
* The run starts after a read of word 15. Inputs move at 5 ns for cycle 0, which
* writes 0x5555 into word 15 so that every bit flips, and at 25 ns for cycle 1,
* which reads it back. The address stays at word 15.
vclk  clk_src    0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vhold hold_src   0 dc 0
vwe   we_src     0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
va0   a0_src     0 dc {vdd}
va1   a1_src     0 dc {vdd}
va2   a2_src     0 dc {vdd}
va3   a3_src     0 dc {vdd}
vd_e  d_even_src 0 pwl(0 0 5n 0 5.2n {vdd})
vd_o  d_odd_src  0 dc 0

.control
save v(vdd) i(vvdd) v(q14) v(q15)
tran 0.02n 45n
let half = v(vdd)[0]/2

* start state
let sample = 0
let sign_even = 1
let sign_odd = -1
.include ../spice/cells_retained.spice
let start_bits = retained_bits

* energy
* Each cycle runs from its inputs moving to the next cycle's, so it takes in the
* precharge after CLK falls.
let supply_power = -v(vdd)*i(vvdd)
meas tran e_write integ supply_power from=5n to=25n
meas tran e_read  integ supply_power from=25n to=45n
let e_write_pj = e_write/1p
let e_read_pj = e_read/1p

* values
* Word 15 holds 0x5555 after the write, and Q14 and Q15 show bits 14 and 15 of
* it 4 ns after the read's CLK fall.
meas tran q14 find v(q14) at=44n
meas tran q15 find v(q15) at=44n
let bits_ok = (q14 gt half) + (q15 lt half)

echo "start_bits = $&start_bits"
echo "e_write_pj = $&e_write_pj"
echo "e_read_pj = $&e_read_pj"
echo "bits_ok = $&bits_ok"
.endc
