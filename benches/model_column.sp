* model_column  far bit of the far word: read and write

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* controls
* Cycle k has its CLK at VDD/2 at 10.1 + 20k ns. Cycle 0 writes 1, cycle 1 reads it,
* cycle 2 writes 0 and cycle 3 reads it. Each control replays the delay after CLK
* and the 10 to 90 % edge that the row run measured at this corner: REN and LE
* ren_*, WEN wen_*, and both precharges pre_*, which switch in every cycle.
.param ren_ramp = {ren_edge/0.8}
.param wen_ramp = {wen_edge/0.8}
.param pre_ramp = {pre_edge/0.8}
rren  ren_src  ren    50
rle   ren_src  le     50
rwen  wen_src  wen    50
rpre  pre_src  pre_n  50
rwpre pre_src  wpre_n 50
rd    d_src    d      50
rpa   sel_src  pa_n   50
rpb   sel_src  pb_n   50
vren  ren_src 0 pwl(0 0
+ {30.1n+ren_rise-ren_ramp/2} 0 {30.1n+ren_rise+ren_ramp/2} {vdd}
+ {40.1n+ren_fall-ren_ramp/2} {vdd} {40.1n+ren_fall+ren_ramp/2} 0
+ {70.1n+ren_rise-ren_ramp/2} 0 {70.1n+ren_rise+ren_ramp/2} {vdd}
+ {80.1n+ren_fall-ren_ramp/2} {vdd} {80.1n+ren_fall+ren_ramp/2} 0)
vwen  wen_src 0 pwl(0 0
+ {10.1n+wen_rise-wen_ramp/2} 0 {10.1n+wen_rise+wen_ramp/2} {vdd}
+ {20.1n+wen_fall-wen_ramp/2} {vdd} {20.1n+wen_fall+wen_ramp/2} 0
+ {50.1n+wen_rise-wen_ramp/2} 0 {50.1n+wen_rise+wen_ramp/2} {vdd}
+ {60.1n+wen_fall-wen_ramp/2} {vdd} {60.1n+wen_fall+wen_ramp/2} 0)
vpre  pre_src 0 pwl(0 0
+ {10.1n+pre_rise-pre_ramp/2} 0 {10.1n+pre_rise+pre_ramp/2} {vdd}
+ {20.1n+pre_fall-pre_ramp/2} {vdd} {20.1n+pre_fall+pre_ramp/2} 0
+ {30.1n+pre_rise-pre_ramp/2} 0 {30.1n+pre_rise+pre_ramp/2} {vdd}
+ {40.1n+pre_fall-pre_ramp/2} {vdd} {40.1n+pre_fall+pre_ramp/2} 0
+ {50.1n+pre_rise-pre_ramp/2} 0 {50.1n+pre_rise+pre_ramp/2} {vdd}
+ {60.1n+pre_fall-pre_ramp/2} {vdd} {60.1n+pre_fall+pre_ramp/2} 0
+ {70.1n+pre_rise-pre_ramp/2} 0 {70.1n+pre_rise+pre_ramp/2} {vdd}
+ {80.1n+pre_fall-pre_ramp/2} {vdd} {80.1n+pre_fall+pre_ramp/2} 0)
vd    d_src    0 pwl(0 {vdd} 45n {vdd} 45.2n 0)
vsel  sel_src  0 0

* word 15 row slice
xwl15  pa_n pb_n ren wen rwl wwl vdd vss  hb_row

* far row and far column
* The cells of word 15 and of bit 15 with every tail, cut from hb_array with their
* wire capacitance. The other wordlines are low, the other bitlines parked at VDD
* and the footers on.
xarray
+ wwl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ rwl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ bl vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ blb vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rbl vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vss hb_array_cut

* drawn column slice
xcol d q pre_n wpre_n wen le rbl bl blb vdd vss hb_col
cq   q 0 20f

* control wire loads
* The slice carries its own share of the column controls; the rest stands for
* the other fifteen columns and, on WEN and REN, the run down the rows.
cren  ren    vss {10f*sw_fox_cap}
cle   le     vss {13f*sw_fox_cap}
cwen  wen    vss {23f*sw_fox_cap}
cpre  pre_n  vss {13f*sw_fox_cap}
cwpre wpre_n vss {13f*sw_fox_cap}
cpa   pa_n   vss {10f*sw_fox_cap}
cpb   pb_n   vss {10f*sw_fox_cap}

* start state
* Word 15 and bit 15 hold the checkerboard, except the far cell, which starts at 0,
* and the read latch starts at 0.
.ic v(xarray.xc15_15.qb)={vdd} v(xcol.xlatch_x)=0 v(xcol.xlatch_y)={vdd}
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

.control
save v(vdd) v(rwl) v(wwl) v(q) v(xarray.xc15_15.q) v(xarray.xc15_15.qb)
tran 0.02n 90n
let half = v(vdd)[0]/2

* write
* From the write wordline at VDD/2 to the crossing of the cell's two nodes.
meas tran wwl_up1 when v(wwl)=half rise=1
meas tran flip1   when v(xarray.xc15_15.q)=v(xarray.xc15_15.qb) cross=1 from=10n to=30n
meas tran wwl_up0 when v(wwl)=half rise=2
meas tran flip0   when v(xarray.xc15_15.q)=v(xarray.xc15_15.qb) cross=1 from=50n to=70n
let write1_ns = (flip1 - wwl_up1)/1n
let write0_ns = (flip0 - wwl_up0)/1n

* read
* From the read wordline at VDD/2 to the last Q crossing before the next cycle.
* Q may rise before the wordline when a 1 follows a 0, since the latch opens on a
* precharged bitline.
meas tran rwl_up1 when v(rwl)=half rise=1
meas tran q_up    when v(q)=half cross=last from=30n to=50n
meas tran rwl_up0 when v(rwl)=half rise=2
meas tran q_down  when v(q)=half cross=last from=70n to=90n
let wl_q1_ns = (q_up - rwl_up1)/1n
let wl_q0_ns = (q_down - rwl_up0)/1n

* values
* Each cell value 8 ns after its write, each Q 4 ns after its read.
meas tran cell1 find v(xarray.xc15_15.q) at=28n
meas tran cell0 find v(xarray.xc15_15.q) at=68n
meas tran q_read1 find v(q) at=44n
meas tran q_read0 find v(q) at=84n
let bits_ok = (cell1 gt half) + (cell0 lt half) + (q_read1 gt half) + (q_read0 lt half)

echo "write1_ns = $&write1_ns"
echo "write0_ns = $&write0_ns"
echo "wl_q1_ns = $&wl_q1_ns"
echo "wl_q0_ns = $&wl_q0_ns"
echo "bits_ok = $&bits_ok"
.endc
