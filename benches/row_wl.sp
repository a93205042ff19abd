* row_wl  drawn row slice: select, and both wordlines into a row of cells
.include ../spice/hb_row.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* controls
* Cycle 0 reads at 10 ns, cycle 1 writes at 30 ns, both with the word selected;
* cycle 2 reads at 50 ns with PA_N high, so the word must stay down. REN and WEN
* take 0.4 ns edges, as hb_ctrl gives them at ss.
rren ren_src ren  50
rwen wen_src wen  50
rpa  pa_src  pa_n 50
rpb  pb_src  pb_n 50
vren ren_src 0 pwl(0 0 10n 0 10.4n {vdd} 20n {vdd} 20.4n 0 50n 0 50.4n {vdd} 60n {vdd} 60.4n 0)
vwen wen_src 0 pwl(0 0 30n 0 30.4n {vdd} 40n {vdd} 40.4n 0)
vpa  pa_src  0 pwl(0 0 45n 0 45.2n {vdd})
vpb  pb_src  0 0

xrow pa_n pb_n ren wen rwl wwl vdd vss hb_row

* row load
* The sixteen cells' read-stack and access gates on each wordline, as one kit
* device each, and the array's wire estimate.
xrl vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=2 ad=1.949 as=3.898 pd=14.02 ps=28.04
xwl vss wwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=2 ad=1.949 as=3.898 pd=14.02 ps=28.04
crwl rwl vss {12.8f*sw_fox_cap}
cwwl wwl vss {12.8f*sw_fox_cap}
cren ren vss {5f*sw_fox_cap}
cwen wen vss {5f*sw_fox_cap}

.control
save v(vdd) v(ren) v(wen) v(rwl) v(wwl)
tran 0.01n 65n
let half = v(vdd)[0]/2

* select to wordline at VDD/2
* A wordline that never rises keeps its guard and reads as 100 ns.
let rwl_up = 110n
let wwl_up = 130n
meas tran ren_up when v(ren)=half rise=1
meas tran wen_up when v(wen)=half rise=1
meas tran rwl_up when v(rwl)=half rise=1 from=10n to=20n
meas tran wwl_up when v(wwl)=half rise=1 from=30n to=40n
let rwl_ns = (rwl_up - ren_up)/1n
let wwl_ns = (wwl_up - wen_up)/1n
let wl_ns = (rwl_ns + wwl_ns + abs(rwl_ns - wwl_ns))/2

* wordline levels: both high when selected, RWL low when not
meas tran rwl_on  find v(rwl) at=19n
meas tran wwl_on  find v(wwl) at=39n
meas tran rwl_off max v(rwl) from=45n to=65n
let rwl_off_mv = rwl_off*1000
let select_ok = (rwl_on gt half) + (wwl_on gt half) + (rwl_off lt 0.1)

echo "rwl_ns = $&rwl_ns"
echo "wwl_ns = $&wwl_ns"
echo "wl_ns = $&wl_ns"
echo "rwl_off_mv = $&rwl_off_mv"
echo "select_ok = $&select_ok"
.endc
