* leak  array hold current with the checkerboard retained
.include ../spice/hb_periphery.spice
.include ../spice/hb_array.spice
.include nodeset_checker.spice
.option gmin=1e-15

* hutbit with the array's own VSS brought out
.subckt leak_top VDD VSS VSS_ARRAY CLK A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ WE HOLD Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
xperiph VDD VSS CLK WE HOLD A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0
+ BLB15 BLB14 BLB13 BLB12 BLB11 BLB10 BLB9 BLB8 BLB7 BLB6 BLB5 BLB4 BLB3 BLB2 BLB1 BLB0
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
+ ACT
+ hb_periphery
xarray
+ WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0
+ BLB15 BLB14 BLB13 BLB12 BLB11 BLB10 BLB9 BLB8 BLB7 BLB6 BLB5 BLB4 BLB3 BLB2 BLB1 BLB0
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
+ ACT VDD VSS_ARRAY
+ hb_array
.ends leak_top

vvdd vdd 0 {vdd}
vvss vss 0 0
varray vss_array 0 0
vclk clk 0 0
vwe  we 0 0
va   a 0 0
vd   d 0 0
* HOLD falls at 1 us to show the wake from the settled VGND.
vhold hold_src 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
rhold hold_src hold 50

xdut vdd vss vss_array clk a a a a d d d d d d d d d d d d d d d d
+ we hold q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ leak_top
cq0  q0  0 20f
cq1  q1  0 20f
cq2  q2  0 20f
cq3  q3  0 20f
cq4  q4  0 20f
cq5  q5  0 20f
cq6  q6  0 20f
cq7  q7  0 20f
cq8  q8  0 20f
cq9  q9  0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f

.control
* hold state
op
let hold_na = i(varray)/1n
let supply_na = -i(vvdd)/1n
let vgnd_mv = v(xdut.xarray.vgnd15)*1000
* ngspice reads $&bit.q as one variable, so the separators come from variables too.
set under = _
set node_q = .q
set node_qb = .qb
let retained_bits = 0
let word = 0
while word < 16
  let bit = 0
  while bit < 16
    let one = 1 - (word + bit - 2*floor((word + bit)/2))
    let stored = v(xdut.xarray.xc$&word$under$&bit$node_q) gt v(xdut.xarray.xc$&word$under$&bit$node_qb)
    let retained_bits = retained_bits + (stored eq one)
    let bit = bit + 1
  end
  let word = word + 1
end
echo "hold_na = $&hold_na"
echo "supply_na = $&supply_na"
echo "vgnd_mv = $&vgnd_mv"
echo "retained_bits = $&retained_bits"

* drift and wake
save v(vdd) v(hold) v(xdut.xarray.vgnd15)
tran 1n 1.02u
let half = v(vdd)[0]/2
meas tran vgnd_start find v(xdut.xarray.vgnd15) at=1n
meas tran vgnd_end   find v(xdut.xarray.vgnd15) at=999n
meas tran hold_fall  when v(hold)=half fall=1
meas tran vgnd_low   when v(xdut.xarray.vgnd15)=0.01 fall=1
let vgnd_drift_mv = (vgnd_end - vgnd_start)*1000
let t_wake_ns = (vgnd_low - hold_fall)/1n
echo "vgnd_drift_mv = $&vgnd_drift_mv"
echo "t_wake_ns = $&t_wake_ns"
.endc
