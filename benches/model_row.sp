* model_row  periphery and far cells: wake and wordline edges
.include ../spice/hb_periphery.spice
.option gmin=1e-15

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* pins
* Every pin is driven through 50 ohm with 0.2 ns edges, as on the tester. The run
* starts in hold at its DC state, HOLD falls at 2 ns, cycle 0 reads word 15 at 10 ns
* and cycle 1 writes 0x0000 into it at 30 ns.
rclk  clk_src  clk  50
rwe   we_src   we   50
rhold hold_src hold 50
ra3   a_src    a3   50
ra2   a_src    a2   50
ra1   a_src    a1   50
ra0   a_src    a0   50
rd15  d_src    d15  50
rd14  d_src    d14  50
rd13  d_src    d13  50
rd12  d_src    d12  50
rd11  d_src    d11  50
rd10  d_src    d10  50
rd9   d_src    d9   50
rd8   d_src    d8   50
rd7   d_src    d7   50
rd6   d_src    d6   50
rd5   d_src    d5   50
rd4   d_src    d4   50
rd3   d_src    d3   50
rd2   d_src    d2   50
rd1   d_src    d1   50
rd0   d_src    d0   50
vclk  clk_src  0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vhold hold_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vwe   we_src   0 pwl(0 0 25n 0 25.2n {vdd})
va    a_src    0 {vdd}
vd    d_src    0 0

* test mux
* HOLD, WE and A reach the core through the kit's mux2 cells with TEST low, as on
* the part. D stays at 0 and goes straight in.
xmux_a3   a3   vss vss vss vss vdd vdd core_a3   sky130_fd_sc_hd__mux2_1
xmux_a2   a2   vss vss vss vss vdd vdd core_a2   sky130_fd_sc_hd__mux2_1
xmux_a1   a1   vss vss vss vss vdd vdd core_a1   sky130_fd_sc_hd__mux2_1
xmux_a0   a0   vss vss vss vss vdd vdd core_a0   sky130_fd_sc_hd__mux2_1
xmux_we   we   vss vss vss vss vdd vdd core_we   sky130_fd_sc_hd__mux2_1
xmux_hold hold vss vss vss vss vdd vdd core_hold sky130_fd_sc_hd__mux2_1

* Q loads
cq15  q15  0 20f
cq14  q14  0 20f
cq13  q13  0 20f
cq12  q12  0 20f
cq11  q11  0 20f
cq10  q10  0 20f
cq9   q9   0 20f
cq8   q8   0 20f
cq7   q7   0 20f
cq6   q6   0 20f
cq5   q5   0 20f
cq4   q4   0 20f
cq3   q3   0 20f
cq2   q2   0 20f
cq1   q1   0 20f
cq0   q0   0 20f

* periphery
xperiph vdd vss clk core_we core_hold core_a3 core_a2 core_a1 core_a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0
+ blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8 blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb0
+ rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1 rbl0
+ act
+ hb_periphery

* far row and far column
* The cells of word 15 and of bit 15 with every tail, cut from hb_array with their
* wire capacitance. The other cells are static in this run and are left out.
xarray
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0
+ blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8 blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb0
+ rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1 rbl0
+ act vdd vss hb_array_cut

* start state
* Word 15 and bit 15 hold the checkerboard (bit 15 of word 15 is 1), and every read
* latch 0.
.ic v(xarray.xc15_15.q)={vdd}
.ic v(xarray.xc15_14.qb)={vdd}
.ic v(xarray.xc15_13.q)={vdd}
.ic v(xarray.xc15_12.qb)={vdd}
.ic v(xarray.xc15_11.q)={vdd}
.ic v(xarray.xc15_10.qb)={vdd}
.ic v(xarray.xc15_9.q)={vdd}
.ic v(xarray.xc15_8.qb)={vdd}
.ic v(xarray.xc15_7.q)={vdd}
.ic v(xarray.xc15_6.qb)={vdd}
.ic v(xarray.xc15_5.q)={vdd}
.ic v(xarray.xc15_4.qb)={vdd}
.ic v(xarray.xc15_3.q)={vdd}
.ic v(xarray.xc15_2.qb)={vdd}
.ic v(xarray.xc15_1.q)={vdd}
.ic v(xarray.xc15_0.qb)={vdd}
.ic v(xarray.xc14_15.qb)={vdd}
.ic v(xarray.xc13_15.q)={vdd}
.ic v(xarray.xc12_15.qb)={vdd}
.ic v(xarray.xc11_15.q)={vdd}
.ic v(xarray.xc10_15.qb)={vdd}
.ic v(xarray.xc9_15.q)={vdd}
.ic v(xarray.xc8_15.qb)={vdd}
.ic v(xarray.xc7_15.q)={vdd}
.ic v(xarray.xc6_15.qb)={vdd}
.ic v(xarray.xc5_15.q)={vdd}
.ic v(xarray.xc4_15.qb)={vdd}
.ic v(xarray.xc3_15.q)={vdd}
.ic v(xarray.xc2_15.qb)={vdd}
.ic v(xarray.xc1_15.q)={vdd}
.ic v(xarray.xc0_15.qb)={vdd}
.ic v(xperiph.xcol15.xlatch_x)=0 v(xperiph.xcol15.xlatch_y)={vdd}
.ic v(xperiph.xcol14.xlatch_x)=0 v(xperiph.xcol14.xlatch_y)={vdd}
.ic v(xperiph.xcol13.xlatch_x)=0 v(xperiph.xcol13.xlatch_y)={vdd}
.ic v(xperiph.xcol12.xlatch_x)=0 v(xperiph.xcol12.xlatch_y)={vdd}
.ic v(xperiph.xcol11.xlatch_x)=0 v(xperiph.xcol11.xlatch_y)={vdd}
.ic v(xperiph.xcol10.xlatch_x)=0 v(xperiph.xcol10.xlatch_y)={vdd}
.ic v(xperiph.xcol9.xlatch_x)=0 v(xperiph.xcol9.xlatch_y)={vdd}
.ic v(xperiph.xcol8.xlatch_x)=0 v(xperiph.xcol8.xlatch_y)={vdd}
.ic v(xperiph.xcol7.xlatch_x)=0 v(xperiph.xcol7.xlatch_y)={vdd}
.ic v(xperiph.xcol6.xlatch_x)=0 v(xperiph.xcol6.xlatch_y)={vdd}
.ic v(xperiph.xcol5.xlatch_x)=0 v(xperiph.xcol5.xlatch_y)={vdd}
.ic v(xperiph.xcol4.xlatch_x)=0 v(xperiph.xcol4.xlatch_y)={vdd}
.ic v(xperiph.xcol3.xlatch_x)=0 v(xperiph.xcol3.xlatch_y)={vdd}
.ic v(xperiph.xcol2.xlatch_x)=0 v(xperiph.xcol2.xlatch_y)={vdd}
.ic v(xperiph.xcol1.xlatch_x)=0 v(xperiph.xcol1.xlatch_y)={vdd}
.ic v(xperiph.xcol0.xlatch_x)=0 v(xperiph.xcol0.xlatch_y)={vdd}

.control
save v(vdd) v(clk) v(hold) v(rwl15) v(wwl15) v(xarray.vgnd15)
+ v(xperiph.ren) v(xperiph.wen) v(xperiph.pre_n)
+ v(xarray.xc15_0.q) v(xarray.xc15_0.qb) v(xarray.xc15_1.q) v(xarray.xc15_1.qb)
+ v(xarray.xc15_2.q) v(xarray.xc15_2.qb) v(xarray.xc15_3.q) v(xarray.xc15_3.qb)
+ v(xarray.xc15_4.q) v(xarray.xc15_4.qb) v(xarray.xc15_5.q) v(xarray.xc15_5.qb)
+ v(xarray.xc15_6.q) v(xarray.xc15_6.qb) v(xarray.xc15_7.q) v(xarray.xc15_7.qb)
+ v(xarray.xc15_8.q) v(xarray.xc15_8.qb) v(xarray.xc15_9.q) v(xarray.xc15_9.qb)
+ v(xarray.xc15_10.q) v(xarray.xc15_10.qb) v(xarray.xc15_11.q) v(xarray.xc15_11.qb)
+ v(xarray.xc15_12.q) v(xarray.xc15_12.qb) v(xarray.xc15_13.q) v(xarray.xc15_13.qb)
+ v(xarray.xc15_14.q) v(xarray.xc15_14.qb) v(xarray.xc15_15.q) v(xarray.xc15_15.qb)
tran 0.02n 50n
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let last = length(time) - 1

* start and end states
* A latch counts when it holds over half of its own supply, VDD less VGND15, so a
* metastable one never counts. The start is the checkerboard, the end 0x0000.
let supply0 = 0.5*(v(vdd)[0] - v(xarray.vgnd15)[0])
let supply1 = 0.5*(v(vdd)[last] - v(xarray.vgnd15)[last])
let start_bits = 0
let end_bits = 0
let start_bits = start_bits + ((v(xarray.xc15_0.qb)[0] - v(xarray.xc15_0.q)[0]) gt supply0)
let start_bits = start_bits + ((v(xarray.xc15_1.q)[0] - v(xarray.xc15_1.qb)[0]) gt supply0)
let start_bits = start_bits + ((v(xarray.xc15_2.qb)[0] - v(xarray.xc15_2.q)[0]) gt supply0)
let start_bits = start_bits + ((v(xarray.xc15_3.q)[0] - v(xarray.xc15_3.qb)[0]) gt supply0)
let start_bits = start_bits + ((v(xarray.xc15_4.qb)[0] - v(xarray.xc15_4.q)[0]) gt supply0)
let start_bits = start_bits + ((v(xarray.xc15_5.q)[0] - v(xarray.xc15_5.qb)[0]) gt supply0)
let start_bits = start_bits + ((v(xarray.xc15_6.qb)[0] - v(xarray.xc15_6.q)[0]) gt supply0)
let start_bits = start_bits + ((v(xarray.xc15_7.q)[0] - v(xarray.xc15_7.qb)[0]) gt supply0)
let start_bits = start_bits + ((v(xarray.xc15_8.qb)[0] - v(xarray.xc15_8.q)[0]) gt supply0)
let start_bits = start_bits + ((v(xarray.xc15_9.q)[0] - v(xarray.xc15_9.qb)[0]) gt supply0)
let start_bits = start_bits + ((v(xarray.xc15_10.qb)[0] - v(xarray.xc15_10.q)[0]) gt supply0)
let start_bits = start_bits + ((v(xarray.xc15_11.q)[0] - v(xarray.xc15_11.qb)[0]) gt supply0)
let start_bits = start_bits + ((v(xarray.xc15_12.qb)[0] - v(xarray.xc15_12.q)[0]) gt supply0)
let start_bits = start_bits + ((v(xarray.xc15_13.q)[0] - v(xarray.xc15_13.qb)[0]) gt supply0)
let start_bits = start_bits + ((v(xarray.xc15_14.qb)[0] - v(xarray.xc15_14.q)[0]) gt supply0)
let start_bits = start_bits + ((v(xarray.xc15_15.q)[0] - v(xarray.xc15_15.qb)[0]) gt supply0)
let end_bits = end_bits + ((v(xarray.xc15_0.qb)[last] - v(xarray.xc15_0.q)[last]) gt supply1)
let end_bits = end_bits + ((v(xarray.xc15_1.qb)[last] - v(xarray.xc15_1.q)[last]) gt supply1)
let end_bits = end_bits + ((v(xarray.xc15_2.qb)[last] - v(xarray.xc15_2.q)[last]) gt supply1)
let end_bits = end_bits + ((v(xarray.xc15_3.qb)[last] - v(xarray.xc15_3.q)[last]) gt supply1)
let end_bits = end_bits + ((v(xarray.xc15_4.qb)[last] - v(xarray.xc15_4.q)[last]) gt supply1)
let end_bits = end_bits + ((v(xarray.xc15_5.qb)[last] - v(xarray.xc15_5.q)[last]) gt supply1)
let end_bits = end_bits + ((v(xarray.xc15_6.qb)[last] - v(xarray.xc15_6.q)[last]) gt supply1)
let end_bits = end_bits + ((v(xarray.xc15_7.qb)[last] - v(xarray.xc15_7.q)[last]) gt supply1)
let end_bits = end_bits + ((v(xarray.xc15_8.qb)[last] - v(xarray.xc15_8.q)[last]) gt supply1)
let end_bits = end_bits + ((v(xarray.xc15_9.qb)[last] - v(xarray.xc15_9.q)[last]) gt supply1)
let end_bits = end_bits + ((v(xarray.xc15_10.qb)[last] - v(xarray.xc15_10.q)[last]) gt supply1)
let end_bits = end_bits + ((v(xarray.xc15_11.qb)[last] - v(xarray.xc15_11.q)[last]) gt supply1)
let end_bits = end_bits + ((v(xarray.xc15_12.qb)[last] - v(xarray.xc15_12.q)[last]) gt supply1)
let end_bits = end_bits + ((v(xarray.xc15_13.qb)[last] - v(xarray.xc15_13.q)[last]) gt supply1)
let end_bits = end_bits + ((v(xarray.xc15_14.qb)[last] - v(xarray.xc15_14.q)[last]) gt supply1)
let end_bits = end_bits + ((v(xarray.xc15_15.qb)[last] - v(xarray.xc15_15.q)[last]) gt supply1)

* wake
meas tran hold_fall when v(hold)=half fall=1
meas tran vgnd_low  when v(xarray.vgnd15)=0.01 fall=1
meas tran vgnd_hold find v(xarray.vgnd15) at=1n

* wordline edges
meas tran clk_rise_read  when v(clk)=half rise=1
meas tran rwl_rise       when v(rwl15)=half rise=1
meas tran clk_fall_read  when v(clk)=half fall=1
meas tran rwl_fall       when v(rwl15)=half fall=1
meas tran clk_fall_write when v(clk)=half fall=2
meas tran wwl_fall       when v(wwl15)=half fall=1

* controls
* Delays from CLK at VDD/2 and 10 to 90 % edges of REN and the read precharge in
* the read, and of WEN in the write, for the column run.
meas tran ren_up    when v(xperiph.ren)=half rise=1
meas tran ren_down  when v(xperiph.ren)=half fall=1
meas tran ren_low   when v(xperiph.ren)=low rise=1
meas tran ren_high  when v(xperiph.ren)=high rise=1
meas tran pre_up    when v(xperiph.pre_n)=half rise=1
meas tran pre_down  when v(xperiph.pre_n)=half fall=1
meas tran pre_low   when v(xperiph.pre_n)=low rise=1
meas tran pre_high  when v(xperiph.pre_n)=high rise=1
meas tran clk_rise_write when v(clk)=half rise=2
meas tran wen_up    when v(xperiph.wen)=half rise=1
meas tran wen_down  when v(xperiph.wen)=half fall=1
meas tran wen_low   when v(xperiph.wen)=low rise=1
meas tran wen_high  when v(xperiph.wen)=high rise=1

let ren_rise_ns = (ren_up - clk_rise_read)/1n
let ren_fall_ns = (ren_down - clk_fall_read)/1n
let ren_edge_ns = (ren_high - ren_low)/1n
let pre_rise_ns = (pre_up - clk_rise_read)/1n
let pre_fall_ns = (pre_down - clk_fall_read)/1n
let pre_edge_ns = (pre_high - pre_low)/1n
let wen_rise_ns = (wen_up - clk_rise_write)/1n
let wen_fall_ns = (wen_down - clk_fall_write)/1n
let wen_edge_ns = (wen_high - wen_low)/1n
let vgnd_hold_mv = vgnd_hold*1000
let t_wake_ns = (vgnd_low - hold_fall)/1n
let t_clk_wl_ns = (rwl_rise - clk_rise_read)/1n
let rwl_fall_ns = (rwl_fall - clk_fall_read)/1n
let wwl_fall_ns = (wwl_fall - clk_fall_write)/1n
echo "start_bits = $&start_bits"
echo "end_bits = $&end_bits"
echo "vgnd_hold_mv = $&vgnd_hold_mv"
echo "t_wake_ns = $&t_wake_ns"
echo "t_clk_wl_ns = $&t_clk_wl_ns"
echo "rwl_fall_ns = $&rwl_fall_ns"
echo "wwl_fall_ns = $&wwl_fall_ns"
echo "ren_rise_ns = $&ren_rise_ns"
echo "ren_fall_ns = $&ren_fall_ns"
echo "ren_edge_ns = $&ren_edge_ns"
echo "pre_rise_ns = $&pre_rise_ns"
echo "pre_fall_ns = $&pre_fall_ns"
echo "pre_edge_ns = $&pre_edge_ns"
echo "wen_rise_ns = $&wen_rise_ns"
echo "wen_fall_ns = $&wen_fall_ns"
echo "wen_edge_ns = $&wen_edge_ns"
.endc
