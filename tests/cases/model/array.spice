* hb_array, extracted by Magic, cut down to three cells and two tails
.subckt hb_array WWL15 WWL2 RWL15 RWL2 BL15 BL3 BLB15 BLB3 RBL15 RBL3 ACT VDD VSS
X0 xc15_3_q WWL15 BL3 VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.22 as=0.12 ps=1.41 w=0.42 l=0.15
X1 xc2_15_q WWL2 BL15 VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.22 as=0.12 ps=1.41 w=0.42 l=0.15
X2 xc2_3_q WWL2 BL3 VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.22 as=0.12 ps=1.41 w=0.42 l=0.15
X3 vgnd15 ACT VSS VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=0.15
X4 VSS vgnd2 vgnd2 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.41 as=0.12 ps=1.41 w=0.42 l=2
Cw0 RBL15 BL15 2.5e-15
Cw1 xc2_3_q RWL15 1f
Cw2 xc2_3_q BL3 3e-16
Cw3 RWL15 VSS
+ 4.0e-15
Cw4 vgnd15 VSS 1.2e-15
.ends hb_array
