v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_tailctl.sch  Footer gate driver from HOLDI} -400 -560 0 0 0.4 0.4 {}
T {tapered chain, x1 x2.4 x7} -20 -480 0 0 0.3 0.3 {}
T {The last stage drives sixteen 4 um footer gates and their wire, about 120 fF. The wake,
HOLD falling to VGND within 10 mV of VSS, takes 0.49 ns at tt and 0.58 ns at fs.} -20 -450 0 0 0.2 0.2 {}
C {iopin.sym} -380 -380 0 0 {name=p1 lab=HOLDI}
C {iopin.sym} -380 -350 0 0 {name=p2 lab=ACT}
C {iopin.sym} -380 -320 0 0 {name=p3 lab=VDD}
C {iopin.sym} -380 -290 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -350 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -350 0 0 {name=l1 lab=HOLDI}
C {lab_pin.sym} 20 -380 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -350 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -320 0 1 {name=l4 lab=T1}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=HOLDI}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=T1}
C {lab_pin.sym} 20 -200 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -170 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -350 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 180 -350 0 0 {name=l9 lab=T1}
C {lab_pin.sym} 220 -380 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -350 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -320 0 1 {name=l12 lab=T2}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l13 lab=T1}
C {lab_pin.sym} 220 -230 0 1 {name=l14 lab=T2}
C {lab_pin.sym} 220 -200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -170 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -350 0 0 {name=MP3 W=6 L=0.15 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 380 -350 0 0 {name=l17 lab=T2}
C {lab_pin.sym} 420 -380 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 420 -350 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -320 0 1 {name=l20 lab=ACT}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN3 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l21 lab=T2}
C {lab_pin.sym} 420 -230 0 1 {name=l22 lab=ACT}
C {lab_pin.sym} 420 -200 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -170 0 1 {name=l24 lab=VSS}
