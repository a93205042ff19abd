v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_bitcell.sch  Hutbit 10T bit cell, latch on VGND} -400 -560 0 0 0.4 0.4 {}
T {latch} -400 -480 0 0 0.3 0.3 {}
T {Pull-ups are hvt with L = 0.5 um, set from the one-cell hold leakage run at ff, 1.98 V, 85 C.
The off pull-up carries most of the hold current, and the raised VGND barely cuts it.
W = 0.5 um, not 0.42 um: ss narrows the device by 45 nm, and the kit's bin for W = 0.42 um
then has a negative Dsub and Pclm, which ngspice refuses and gives a 28 nA off current.} -400 -450 0 0 0.2 0.2 {}
T {Pull-downs at W = 0.84 um, L = 0.3 um keep the threshold sigma near 12 mV for the hold SNM.} -400 -60 0 0 0.2 0.2 {}
T {write access} 400 -480 0 0 0.3 0.3 {}
T {read stack, RBL falls for a stored 0} 800 -480 0 0 0.3 0.3 {}
T {Both RWL devices are off in hold, so two off devices stack between RBL and VSS.} 800 -450 0 0 0.2 0.2 {}
C {iopin.sym} -380 -380 0 0 {name=p1 lab=WWL}
C {iopin.sym} -380 -350 0 0 {name=p2 lab=RWL}
C {iopin.sym} -380 -320 0 0 {name=p3 lab=BL}
C {iopin.sym} -380 -290 0 0 {name=p4 lab=BLB}
C {iopin.sym} -380 -260 0 0 {name=p5 lab=RBL}
C {iopin.sym} -380 -230 0 0 {name=p6 lab=VGND}
C {iopin.sym} -380 -200 0 0 {name=p7 lab=VDD}
C {iopin.sym} -380 -170 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MPU1 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=QB}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MPD1 W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l5 lab=QB}
C {lab_pin.sym} 20 -180 0 1 {name=l6 lab=Q}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -300 0 0 {name=MPU2 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 220 -330 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -300 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l12 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MPD2 W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -150 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 220 -180 0 1 {name=l14 lab=QB}
C {lab_pin.sym} 220 -150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -120 0 1 {name=l16 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MAX1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l17 lab=WWL}
C {lab_pin.sym} 420 -330 0 1 {name=l18 lab=BL}
C {lab_pin.sym} 420 -300 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -270 0 1 {name=l20 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MAX2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -150 0 0 {name=l21 lab=WWL}
C {lab_pin.sym} 420 -180 0 1 {name=l22 lab=BLB}
C {lab_pin.sym} 420 -150 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -120 0 1 {name=l24 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 800 -350 0 0 {name=MRD1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.0588 pd=1.42 ps=0.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -350 0 0 {name=l25 lab=RWL}
C {lab_pin.sym} 820 -380 0 1 {name=l26 lab=RBL}
C {lab_pin.sym} 820 -350 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 -320 0 1 {name=l28 lab=RS1}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MRD2 W=0.42 L=0.15 nf=1 mult=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -250 0 0 {name=l29 lab=QB}
C {lab_pin.sym} 820 -280 0 1 {name=l30 lab=RS1}
C {lab_pin.sym} 820 -250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 -220 0 1 {name=l32 lab=RS2}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MRD3 W=0.42 L=0.15 nf=1 mult=1 ad=0.0588 as=0.1218 pd=0.7 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l33 lab=RWL}
C {lab_pin.sym} 820 -180 0 1 {name=l34 lab=RS2}
C {lab_pin.sym} 820 -150 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 -120 0 1 {name=l36 lab=VSS}
