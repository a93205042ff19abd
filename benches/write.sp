* write  2 ns wordline pulse at the far word and bit, both values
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
* Word 15 starts at 0xAAAA, so bit 15 holds 1. Cycle 0 writes 0x0000, cycle 1 writes
* 0xFFFF and cycle 2 reads it back. CLK is high for 2 ns, 50 % to 50 %.
vclk  clk_src    0 pulse(0 {vdd} 10n 0.2n 0.2n 1.8n 20n)
vhold hold_src   0 dc 0
vwe   we_src     0 pwl(0 {vdd} 45n {vdd} 45.2n 0)
va0   a0_src     0 dc {vdd}
va1   a1_src     0 dc {vdd}
va2   a2_src     0 dc {vdd}
va3   a3_src     0 dc {vdd}
vd_e  d_even_src 0 pwl(0 0 25n 0 25.2n {vdd})
vd_o  d_odd_src  0 pwl(0 0 25n 0 25.2n {vdd})

.control
save v(vdd) v(clk) v(q15) v(wwl15) v(xarray.xc15_15.q) v(xarray.xc15_15.qb)
tran 0.02n 56n
let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]

* start state
let sample = 0
let sign_even = 1
let sign_odd = -1
.include ../spice/cells_retained.spice
let start_bits = retained_bits
echo "start_bits = $&start_bits"

* write 0 then 1
* The written node is the one that rises, since it ends on the weak pull-up.
meas tran wwl_rise0 when v(wwl15)=half rise=1
meas tran wwl_fall0 when v(wwl15)=half fall=1
meas tran node0     when v(xarray.xc15_15.qb)=high rise=1 from=10n to=30n
meas tran wwl_rise1 when v(wwl15)=half rise=2
meas tran wwl_fall1 when v(wwl15)=half fall=2
meas tran node1     when v(xarray.xc15_15.q)=high rise=1 from=30n to=50n
let write0_ns = (node0 - wwl_rise0)/1n
let write1_ns = (node1 - wwl_rise1)/1n
let write_ns = (write0_ns + write1_ns + abs(write0_ns - write1_ns))/2
let pulse0_ns = (wwl_fall0 - wwl_rise0)/1n
let pulse1_ns = (wwl_fall1 - wwl_rise1)/1n
let wwl_pulse_ns = (pulse0_ns + pulse1_ns - abs(pulse0_ns - pulse1_ns))/2

* read back
meas tran q_read find v(q15) at=55n
let readback_ok = q_read gt half

echo "write0_ns = $&write0_ns"
echo "write1_ns = $&write1_ns"
if start_bits = 256
  echo "write_ns = $&write_ns"
end
echo "wwl_pulse_ns = $&wwl_pulse_ns"
echo "readback_ok = $&readback_ok"
.endc
