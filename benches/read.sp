* read  far word and bit, a 0 after a 1 and a 1 after a 0, wake from hold
.include ../spice/hb_periphery.spice
.include ../spice/hb_array.spice
.include ../spice/hutbit_body.spice
.include ../spice/hb_bist_reset.spice
.include pins.spice
.include ../spice/cells_hold.spice
.option gmin=1e-15
.param vhigh={vdd}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* stimulus
* The run starts in hold at its DC state, so every VGND sits at its settled hold
* level. HOLD falls at 2 ns, 8 ns before the first rise. Word 15 is written with
* 0xFFFF, read, written with 0x0000, read, written with 0xFFFF and read; cycle k
* rises at 10 + 20k ns and inputs move at 5 + 20k ns.
vclk  clk_src    0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vhold hold_src   0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vwe   we_src     0 pwl(0 {vdd} 25n {vdd} 25.2n 0 45n 0 45.2n {vdd} 65n {vdd} 65.2n 0
+ 85n 0 85.2n {vdd} 105n {vdd} 105.2n 0)
va0   a0_src     0 dc {vdd}
va1   a1_src     0 dc {vdd}
va2   a2_src     0 dc {vdd}
va3   a3_src     0 dc {vdd}
vd_e  d_even_src 0 pwl(0 {vdd} 45n {vdd} 45.2n 0 85n 0 85.2n {vdd})
vd_o  d_odd_src  0 pwl(0 {vdd} 45n {vdd} 45.2n 0 85n 0 85.2n {vdd})

.control
save v(vdd) v(clk) v(hold) v(q15) v(rwl15) v(wwl15) v(rbl15) v(xperiph.xcol15.so) v(xperiph.le)
* A 50 ps maximum step. Against the 20 ps of the fixed uncut run it moved no
* timing figure at tt by more than 0.3 %, in half the time; 100 ps moved access0
* by 0.8 % and RBL at the sense trip by 1.1 % (README, "Cuts against the fixed
* uncut run").
tran 0.05n 122n
let half = v(vdd)[0]/2

* start state
* The run starts from the DC hold point of the checkerboard. access_ns stands only
* where every latch of the array holds its pattern there.
let sample = 0
let sign_even = 1
let sign_odd = -1
.include ../spice/cells_retained.spice
let start_bits = retained_bits
echo "start_bits = $&start_bits"

* wake
meas tran hold_fall when v(hold)=half fall=1
meas tran vgnd_hold find v(xarray.vgnd15) at=1n
meas tran vgnd_low when v(xarray.vgnd15)=0.01 fall=1
let t_wake_ns = (vgnd_low - hold_fall)/1n

* access
* Reads rise at 30, 70 and 110 ns. Q15 falls in the second read and rises in the third.
meas tran q_fall when v(q15)=half cross=last from=70n to=80n
meas tran q_rise when v(q15)=half cross=last from=110n to=120n
meas tran clk_read0 when v(clk)=half rise=4
meas tran clk_read1 when v(clk)=half rise=6
let access0_ns = (q_fall - clk_read0)/1n
let access1_ns = (q_rise - clk_read1)/1n
let access_ns = (access0_ns + access1_ns + abs(access0_ns - access1_ns))/2

* wordline fall after CLK falls
meas tran clk_down_read when v(clk)=half fall=4
meas tran rwl_down when v(rwl15)=half fall=2
meas tran clk_down_write when v(clk)=half fall=5
meas tran wwl_down when v(wwl15)=half fall=3
let rwl_fall_ns = (rwl_down - clk_down_read)/1n
let wwl_fall_ns = (wwl_down - clk_down_write)/1n

* sense margins, for the comparison of a cut with the fixed uncut run
* The far column's RBL falls in the second read. rbl_trip_mv is RBL where the
* sense output SO crosses VDD/2, trip_to_le_ns the time from that crossing to LE
* closing the output latch, and rbl_kept_mv the lowest RBL in the third read,
* whose cell leaves RBL to the keeper.
meas tran so_trip when v(xperiph.xcol15.so)=half rise=1 from=70n to=80n
meas tran rbl_trip find v(rbl15) at=so_trip
meas tran le_close when v(xperiph.le)=half fall=1 from=so_trip to=90n
meas tran rbl_kept min v(rbl15) from=110n to=120n
let rbl_trip_mv = rbl_trip*1000
let trip_to_le_ns = (le_close - so_trip)/1n
let rbl_kept_mv = rbl_kept*1000
echo "rbl_trip_mv = $&rbl_trip_mv"
echo "trip_to_le_ns = $&trip_to_le_ns"
echo "rbl_kept_mv = $&rbl_kept_mv"

let vgnd_hold_mv = vgnd_hold*1000
echo "vgnd_hold_mv = $&vgnd_hold_mv"
echo "t_wake_ns = $&t_wake_ns"
echo "access0_ns = $&access0_ns"
echo "access1_ns = $&access1_ns"
if start_bits = 256
  echo "access_ns = $&access_ns"
end
echo "rwl_fall_ns = $&rwl_fall_ns"
echo "wwl_fall_ns = $&wwl_fall_ns"
.endc
