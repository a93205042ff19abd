v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_wldrv.sch  Word select and RWL/WWL drivers} -400 -660 0 0 0.4 0.4 {}
T {NOR2 word select} -20 -580 0 0 0.3 0.3 {}
T {The select settles in the low phase, so the series pull-ups stay small.} -20 -550 0 0 0.2 0.2 {}
T {read wordline, REN on the top input} 400 -580 0 0 0.3 0.3 {}
T {write wordline, WEN on the top input} 900 -580 0 0 0.3 0.3 {}
T {Each driver carries 32 gates and the wire across 16 cells, about 30 fF.} 400 -550 0 0 0.2 0.2 {}
C {iopin.sym} -380 -500 0 0 {name=p1 lab=PA_N}
C {iopin.sym} -380 -470 0 0 {name=p2 lab=PB_N}
C {iopin.sym} -380 -440 0 0 {name=p3 lab=REN}
C {iopin.sym} -380 -410 0 0 {name=p4 lab=WEN}
C {iopin.sym} -380 -380 0 0 {name=p5 lab=RWL}
C {iopin.sym} -380 -350 0 0 {name=p6 lab=WWL}
C {iopin.sym} -380 -320 0 0 {name=p7 lab=VDD}
C {iopin.sym} -380 -290 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -500 0 0 {name=MSP1 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.1764 pd=3.1 ps=1.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l1 lab=PA_N}
C {lab_pin.sym} 20 -530 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -500 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -470 0 1 {name=l4 lab=NS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=MSP2 W=1.26 L=0.15 nf=1 mult=1 ad=0.1764 as=0.3654 pd=1.54 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l5 lab=PB_N}
C {lab_pin.sym} 20 -430 0 1 {name=l6 lab=NS}
C {lab_pin.sym} 20 -400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l8 lab=SEL}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MSN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l9 lab=PA_N}
C {lab_pin.sym} 20 -330 0 1 {name=l10 lab=SEL}
C {lab_pin.sym} 20 -300 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -270 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MSN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l13 lab=PB_N}
C {lab_pin.sym} 220 -330 0 1 {name=l14 lab=SEL}
C {lab_pin.sym} 220 -300 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -270 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -500 0 0 {name=MRPA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 400 -500 0 0 {name=l17 lab=REN}
C {lab_pin.sym} 440 -530 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 440 -500 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 440 -470 0 1 {name=l20 lab=RWL_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -400 0 0 {name=MRPB W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 400 -400 0 0 {name=l21 lab=SEL}
C {lab_pin.sym} 440 -430 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 440 -400 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 440 -370 0 1 {name=l24 lab=RWL_N}
C {sky130_fd_pr/nfet_01v8.sym} 420 -300 0 0 {name=MRNA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.1176 pd=2.26 ps=1.12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -300 0 0 {name=l25 lab=REN}
C {lab_pin.sym} 440 -330 0 1 {name=l26 lab=RWL_N}
C {lab_pin.sym} 440 -300 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 440 -270 0 1 {name=l28 lab=NR}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 0 {name=MRNB W=0.84 L=0.15 nf=1 mult=1 ad=0.1176 as=0.2436 pd=1.12 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -200 0 0 {name=l29 lab=SEL}
C {lab_pin.sym} 440 -230 0 1 {name=l30 lab=NR}
C {lab_pin.sym} 440 -200 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 440 -170 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 -450 0 0 {name=MRDP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 600 -450 0 0 {name=l33 lab=RWL_N}
C {lab_pin.sym} 640 -480 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 640 -450 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 640 -420 0 1 {name=l36 lab=RWL}
C {sky130_fd_pr/nfet_01v8.sym} 620 -300 0 0 {name=MRDN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -300 0 0 {name=l37 lab=RWL_N}
C {lab_pin.sym} 640 -330 0 1 {name=l38 lab=RWL}
C {lab_pin.sym} 640 -300 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 640 -270 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 920 -500 0 0 {name=MWPA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 900 -500 0 0 {name=l41 lab=WEN}
C {lab_pin.sym} 940 -530 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 940 -500 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 940 -470 0 1 {name=l44 lab=WWL_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 920 -400 0 0 {name=MWPB W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 900 -400 0 0 {name=l45 lab=SEL}
C {lab_pin.sym} 940 -430 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 940 -400 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 940 -370 0 1 {name=l48 lab=WWL_N}
C {sky130_fd_pr/nfet_01v8.sym} 920 -300 0 0 {name=MWNA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.1176 pd=2.26 ps=1.12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -300 0 0 {name=l49 lab=WEN}
C {lab_pin.sym} 940 -330 0 1 {name=l50 lab=WWL_N}
C {lab_pin.sym} 940 -300 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 940 -270 0 1 {name=l52 lab=NW}
C {sky130_fd_pr/nfet_01v8.sym} 920 -200 0 0 {name=MWNB W=0.84 L=0.15 nf=1 mult=1 ad=0.1176 as=0.2436 pd=1.12 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -200 0 0 {name=l53 lab=SEL}
C {lab_pin.sym} 940 -230 0 1 {name=l54 lab=NW}
C {lab_pin.sym} 940 -200 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 940 -170 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 -450 0 0 {name=MWDP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1100 -450 0 0 {name=l57 lab=WWL_N}
C {lab_pin.sym} 1140 -480 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1140 -450 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1140 -420 0 1 {name=l60 lab=WWL}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -300 0 0 {name=MWDN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -300 0 0 {name=l61 lab=WWL_N}
C {lab_pin.sym} 1140 -330 0 1 {name=l62 lab=WWL}
C {lab_pin.sym} 1140 -300 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1140 -270 0 1 {name=l64 lab=VSS}
