* ----------------------------------------------------------------------------
* hb_periphery_drawn.spice  hb_periphery with no estimated wire loads
* ----------------------------------------------------------------------------
* Typed by scripts/hb_netlists.tcl; edit the script, not this file.
.subckt hb_periphery_drawn VDD VSS CLK WE HOLD A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0
+ BLB15 BLB14 BLB13 BLB12 BLB11 BLB10 BLB9 BLB8 BLB7 BLB6 BLB5 BLB4 BLB3 BLB2 BLB1 BLB0
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
+ ACT

* control block: clock gating, replica, gated hold, tail control, predecoders
xctl CLK WE HOLD A3 A2 A1 A0 PRE_N WPRE_N REN WEN LE ACT
+ PL0_N PL1_N PL2_N PL3_N PH0_N PH1_N PH2_N PH3_N VDD VSS  hb_ctl

* row slices
xwl0  PL0_N PH0_N REN WEN RWL0  WWL0  VDD VSS  hb_row
xwl1  PL1_N PH0_N REN WEN RWL1  WWL1  VDD VSS  hb_row
xwl2  PL2_N PH0_N REN WEN RWL2  WWL2  VDD VSS  hb_row
xwl3  PL3_N PH0_N REN WEN RWL3  WWL3  VDD VSS  hb_row
xwl4  PL0_N PH1_N REN WEN RWL4  WWL4  VDD VSS  hb_row
xwl5  PL1_N PH1_N REN WEN RWL5  WWL5  VDD VSS  hb_row
xwl6  PL2_N PH1_N REN WEN RWL6  WWL6  VDD VSS  hb_row
xwl7  PL3_N PH1_N REN WEN RWL7  WWL7  VDD VSS  hb_row
xwl8  PL0_N PH2_N REN WEN RWL8  WWL8  VDD VSS  hb_row
xwl9  PL1_N PH2_N REN WEN RWL9  WWL9  VDD VSS  hb_row
xwl10 PL2_N PH2_N REN WEN RWL10 WWL10 VDD VSS  hb_row
xwl11 PL3_N PH2_N REN WEN RWL11 WWL11 VDD VSS  hb_row
xwl12 PL0_N PH3_N REN WEN RWL12 WWL12 VDD VSS  hb_row
xwl13 PL1_N PH3_N REN WEN RWL13 WWL13 VDD VSS  hb_row
xwl14 PL2_N PH3_N REN WEN RWL14 WWL14 VDD VSS  hb_row
xwl15 PL3_N PH3_N REN WEN RWL15 WWL15 VDD VSS  hb_row

* columns
xcol0  D0  Q0  PRE_N WPRE_N WEN LE RBL0  BL0  BLB0  VDD VSS  hb_col
xcol1  D1  Q1  PRE_N WPRE_N WEN LE RBL1  BL1  BLB1  VDD VSS  hb_col
xcol2  D2  Q2  PRE_N WPRE_N WEN LE RBL2  BL2  BLB2  VDD VSS  hb_col
xcol3  D3  Q3  PRE_N WPRE_N WEN LE RBL3  BL3  BLB3  VDD VSS  hb_col
xcol4  D4  Q4  PRE_N WPRE_N WEN LE RBL4  BL4  BLB4  VDD VSS  hb_col
xcol5  D5  Q5  PRE_N WPRE_N WEN LE RBL5  BL5  BLB5  VDD VSS  hb_col
xcol6  D6  Q6  PRE_N WPRE_N WEN LE RBL6  BL6  BLB6  VDD VSS  hb_col
xcol7  D7  Q7  PRE_N WPRE_N WEN LE RBL7  BL7  BLB7  VDD VSS  hb_col
xcol8  D8  Q8  PRE_N WPRE_N WEN LE RBL8  BL8  BLB8  VDD VSS  hb_col
xcol9  D9  Q9  PRE_N WPRE_N WEN LE RBL9  BL9  BLB9  VDD VSS  hb_col
xcol10 D10 Q10 PRE_N WPRE_N WEN LE RBL10 BL10 BLB10 VDD VSS  hb_col
xcol11 D11 Q11 PRE_N WPRE_N WEN LE RBL11 BL11 BLB11 VDD VSS  hb_col
xcol12 D12 Q12 PRE_N WPRE_N WEN LE RBL12 BL12 BLB12 VDD VSS  hb_col
xcol13 D13 Q13 PRE_N WPRE_N WEN LE RBL13 BL13 BLB13 VDD VSS  hb_col
xcol14 D14 Q14 PRE_N WPRE_N WEN LE RBL14 BL14 BLB14 VDD VSS  hb_col
xcol15 D15 Q15 PRE_N WPRE_N WEN LE RBL15 BL15 BLB15 VDD VSS  hb_col

.ends hb_periphery_drawn
