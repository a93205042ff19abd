v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_tail.sch  Word tail, footer and VGND clamp} -400 -460 0 0 0.4 0.4 {}
T {footer} -20 -380 0 0 0.3 0.3 {}
T {W = 4 um pulls a word's VGND from its hold level to VSS in under a nanosecond.} -20 -350 0 0 0.2 0.2 {}
T {clamp} 300 -380 0 0 0.3 0.3 {}
T {Long and narrow so that VGND rises a few hundred millivolts in hold before the
diode current matches the word's leakage.} 300 -350 0 0 0.2 0.2 {}
C {iopin.sym} -380 -300 0 0 {name=p1 lab=VGND}
C {iopin.sym} -380 -270 0 0 {name=p2 lab=ACT}
C {iopin.sym} -380 -240 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MFOOT W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l1 lab=ACT}
C {lab_pin.sym} 20 -280 0 1 {name=l2 lab=VGND}
C {lab_pin.sym} 20 -250 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -220 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -250 0 0 {name=MCLAMP W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -250 0 0 {name=l5 lab=VGND}
C {lab_pin.sym} 340 -280 0 1 {name=l6 lab=VGND}
C {lab_pin.sym} 340 -250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 -220 0 1 {name=l8 lab=VSS}
