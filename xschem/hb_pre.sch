v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_pre.sch  Read bitline precharge} -400 -460 0 0 0.4 0.4 {}
T {W = 1 um restores RBL, about 15 fF with its wire, well inside the low phase, and parks it in hold.} -20 -350 0 0 0.2 0.2 {}
C {iopin.sym} -380 -300 0 0 {name=p1 lab=PRE_N}
C {iopin.sym} -380 -270 0 0 {name=p2 lab=RBL}
C {iopin.sym} -380 -240 0 0 {name=p3 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -250 0 0 {name=MPRE W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l1 lab=PRE_N}
C {lab_pin.sym} 20 -280 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -250 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -220 0 1 {name=l4 lab=RBL}
