* ctl_cycle  drawn control block: decode, a read and a write cycle, and a hold
.include ../spice/hb_ctl.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* pins
* CLK has a 20 ns period from 10 ns. Cycle 0 reads address 0, cycle 1 writes
* address 5, cycle 2 reads address 10, cycle 3 address 15. HOLD rises at 85 ns
* with CLK low and stays. The pins move 5 ns after CLK falls.
rclk  clk_src  clk  50
rwe   we_src   we   50
rhold hold_src hold 50
ra0   a0_src   a0   50
ra1   a1_src   a1   50
ra2   a2_src   a2   50
ra3   a3_src   a3   50
vclk  clk_src  0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0
+ 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
vwe   we_src   0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0)
vhold hold_src 0 pwl(0 0 85n 0 85.1n {vdd})
va0   a0_src   0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd})
va1   a1_src   0 pwl(0 0 45n 0 45.1n {vdd})
va2   a2_src   0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd})
va3   a3_src   0 pwl(0 0 45n 0 45.1n {vdd})

xctl clk we hold a3 a2 a1 a0 pre_n wpre_n ren wen le act
+ pl0_n pl1_n pl2_n pl3_n ph0_n ph1_n ph2_n ph3_n vdd vss hb_ctl

* loads
* The gates that each line drives in the core, as one kit device each: the 16
* column slices (RBL precharge, bitline precharges, latch enables, write
* pull-downs), the 16 row slices (wordline NANDs and select NORs, four words a
* predecoded line) and the 16 footers. The wires of the column and row slices
* and the core's straps are estimated at 0.2 fF/um.
xlpre  vdd pre_n  vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xlwpre vdd wpre_n vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xlle   vss le     vss vss sky130_fd_pr__nfet_01v8     L=0.15 W=20.2 nf=4 ad=2.93 as=4.39 pd=21.66 ps=32.5
xllep  vdd le     vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20.2 nf=4 ad=2.93 as=4.39 pd=21.66 ps=32.5
xlwen  vss wen    vss vss sky130_fd_pr__nfet_01v8     L=0.15 W=77.4 nf=8 ad=11.2 as=14 pd=82.4 ps=103
xlwenp vdd wen    vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=13.4 nf=4 ad=1.95 as=2.92 pd=14.4 ps=21.6
xlren  vss ren    vss vss sky130_fd_pr__nfet_01v8     L=0.15 W=13.4 nf=4 ad=1.95 as=2.92 pd=14.4 ps=21.6
xlrenp vdd ren    vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=13.4 nf=4 ad=1.95 as=2.92 pd=14.4 ps=21.6
xlact  vss act    vss vss sky130_fd_pr__nfet_01v8     L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=68.6 ps=85.8
cpre   pre_n  vss {10f*sw_fox_cap}
cwpre  wpre_n vss {10f*sw_fox_cap}
cle    le     vss {10f*sw_fox_cap}
cwen   wen    vss {25f*sw_fox_cap}
cren   ren    vss {15f*sw_fox_cap}
cact   act    vss {10f*sw_fox_cap}
xlpl0 vss pl0_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.7 ps=3.7
xlpl1 vss pl1_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.7 ps=3.7
xlpl2 vss pl2_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.7 ps=3.7
xlpl3 vss pl3_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.7 ps=3.7
xlph0 vss ph0_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.7 ps=3.7
xlph1 vss ph1_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.7 ps=3.7
xlph2 vss ph2_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.7 ps=3.7
xlph3 vss ph3_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=3.7 ps=3.7
cpl0 pl0_n vss {10f*sw_fox_cap}
cpl1 pl1_n vss {10f*sw_fox_cap}
cpl2 pl2_n vss {10f*sw_fox_cap}
cpl3 pl3_n vss {10f*sw_fox_cap}
cph0 ph0_n vss {10f*sw_fox_cap}
cph1 ph1_n vss {10f*sw_fox_cap}
cph2 ph2_n vss {10f*sw_fox_cap}
cph3 ph3_n vss {10f*sw_fox_cap}

.control
save v(vdd) v(clk) v(ren) v(wen) v(pre_n) v(wpre_n) v(le) v(act) v(hold)
+ v(pl0_n) v(pl1_n) v(pl2_n) v(pl3_n) v(ph0_n) v(ph1_n) v(ph2_n) v(ph3_n)
tran 0.01n 100n
let half = v(vdd)[0]/2

* clock to the controls
meas tran clk_up0  when v(clk)=half rise=1
meas tran clk_dn0  when v(clk)=half fall=1
meas tran clk_up1  when v(clk)=half rise=2
meas tran ren_up   when v(ren)=half rise=1
meas tran wen_up   when v(wen)=half rise=1
meas tran pre_dn   when v(pre_n)=half fall=1 from=19n
let ren_ns = (ren_up - clk_up0)/1n
let wen_ns = (wen_up - clk_up1)/1n
let pre_ns = (pre_dn - clk_dn0)/1n

* Each cycle's one low line of each predecoder, sampled in the high phase;
* HOLD then keeps the wordlines off, both precharges on and the footers off.
let decode_ok = 0
let i = 0
foreach t 15n 35n 55n 75n
  meas tran l0 find v(pl0_n) at=$t
  meas tran l1 find v(pl1_n) at=$t
  meas tran l2 find v(pl2_n) at=$t
  meas tran l3 find v(pl3_n) at=$t
  meas tran h0 find v(ph0_n) at=$t
  meas tran h1 find v(ph1_n) at=$t
  meas tran h2 find v(ph2_n) at=$t
  meas tran h3 find v(ph3_n) at=$t
  let want = (i eq 0)*0 + (i eq 1)*1 + (i eq 2)*2 + (i eq 3)*3
  let low = (l0 lt half)*(want eq 0) + (l1 lt half)*(want eq 1) + (l2 lt half)*(want eq 2) + (l3 lt half)*(want eq 3)
  let lows = (l0 lt half) + (l1 lt half) + (l2 lt half) + (l3 lt half)
  let high = (h0 lt half)*(want eq 0) + (h1 lt half)*(want eq 1) + (h2 lt half)*(want eq 2) + (h3 lt half)*(want eq 3)
  let highs = (h0 lt half) + (h1 lt half) + (h2 lt half) + (h3 lt half)
  let decode_ok = decode_ok + low*(lows eq 1) + high*(highs eq 1)
  let i = i + 1
end
meas tran ren_hold  max v(ren)    from=90n to=100n
meas tran wen_hold  max v(wen)    from=90n to=100n
meas tran pre_hold  max v(pre_n)  from=90n to=100n
meas tran wpre_hold max v(wpre_n) from=90n to=100n
meas tran act_hold  max v(act)    from=90n to=100n
let hold_ok = (ren_hold lt 0.1) + (wen_hold lt 0.1) + (pre_hold lt 0.1) + (wpre_hold lt 0.1) + (act_hold lt 0.1)
let checks_ok = decode_ok + hold_ok

echo "ren_ns = $&ren_ns"
echo "wen_ns = $&wen_ns"
echo "pre_ns = $&pre_ns"
echo "decode_ok = $&decode_ok"
echo "hold_ok = $&hold_ok"
echo "checks_ok = $&checks_ok"
.endc
