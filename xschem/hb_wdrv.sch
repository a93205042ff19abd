v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_wdrv.sch  Write driver and BL/BLB precharge} -400 -560 0 0 0.4 0.4 {}
T {precharge} -20 -480 0 0 0.3 0.3 {}
T {data inverter} 300 -480 0 0 0.3 0.3 {}
T {pull-down stacks} 600 -480 0 0 0.3 0.3 {}
T {W = 2 um stacks let a write finish 0.51 ns after the wordline rises at ss, 1.62 V, -40 C.} 600 -450 0 0 0.2 0.2 {}
C {iopin.sym} -380 -400 0 0 {name=p1 lab=D}
C {iopin.sym} -380 -370 0 0 {name=p2 lab=WEN}
C {iopin.sym} -380 -340 0 0 {name=p3 lab=WPRE_N}
C {iopin.sym} -380 -310 0 0 {name=p4 lab=BL}
C {iopin.sym} -380 -280 0 0 {name=p5 lab=BLB}
C {iopin.sym} -380 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -380 -220 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -380 0 0 {name=MPBL W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -380 0 0 {name=l1 lab=WPRE_N}
C {lab_pin.sym} 20 -410 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -380 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -350 0 1 {name=l4 lab=BL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -250 0 0 {name=MPBLB W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l5 lab=WPRE_N}
C {lab_pin.sym} 20 -280 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -220 0 1 {name=l8 lab=BLB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 -380 0 0 {name=MDP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 300 -380 0 0 {name=l9 lab=D}
C {lab_pin.sym} 340 -410 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 340 -380 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 340 -350 0 1 {name=l12 lab=DN}
C {sky130_fd_pr/nfet_01v8.sym} 320 -250 0 0 {name=MDN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -250 0 0 {name=l13 lab=D}
C {lab_pin.sym} 340 -280 0 1 {name=l14 lab=DN}
C {lab_pin.sym} 340 -250 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 340 -220 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -380 0 0 {name=MNBL1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.28 pd=4.58 ps=2.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -380 0 0 {name=l17 lab=WEN}
C {lab_pin.sym} 640 -410 0 1 {name=l18 lab=BL}
C {lab_pin.sym} 640 -380 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 640 -350 0 1 {name=l20 lab=SBL}
C {sky130_fd_pr/nfet_01v8.sym} 620 -250 0 0 {name=MNBL2 W=2 L=0.15 nf=1 mult=1 ad=0.28 as=0.58 pd=2.28 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -250 0 0 {name=l21 lab=DN}
C {lab_pin.sym} 640 -280 0 1 {name=l22 lab=SBL}
C {lab_pin.sym} 640 -250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 640 -220 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 -380 0 0 {name=MNBLB1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.28 pd=4.58 ps=2.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -380 0 0 {name=l25 lab=WEN}
C {lab_pin.sym} 840 -410 0 1 {name=l26 lab=BLB}
C {lab_pin.sym} 840 -380 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 840 -350 0 1 {name=l28 lab=SBLB}
C {sky130_fd_pr/nfet_01v8.sym} 820 -250 0 0 {name=MNBLB2 W=2 L=0.15 nf=1 mult=1 ad=0.28 as=0.58 pd=2.28 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -250 0 0 {name=l29 lab=D}
C {lab_pin.sym} 840 -280 0 1 {name=l30 lab=SBLB}
C {lab_pin.sym} 840 -250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 840 -220 0 1 {name=l32 lab=VSS}
