v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_sense.sch  Skewed read sense inverter with keeper} -400 -460 0 0 0.4 0.4 {}
T {sense} -20 -400 0 0 0.3 0.3 {}
T {Strong pull-up against a long pull-down lifts the trip point to 0.78 V at fs, 1.62 V, -40 C,
close to VDD - |Vtp|, the highest that an hvt pull-up allows.} -20 -370 0 0 0.2 0.2 {}
T {keeper} 300 -400 0 0 0.3 0.3 {}
T {L = 1 um keeps the keeper at an eighth of the read stack current at fs, 1.62 V, -40 C
(6 uA against 52 uA), and far above the leakage of fifteen unselected stacks at ff.} 300 -370 0 0 0.2 0.2 {}
C {iopin.sym} -380 -300 0 0 {name=p1 lab=RBL}
C {iopin.sym} -380 -270 0 0 {name=p2 lab=SO}
C {iopin.sym} -380 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -380 -210 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MSP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=RBL}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=SO}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MSN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l5 lab=RBL}
C {lab_pin.sym} 20 -180 0 1 {name=l6 lab=SO}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 -300 0 0 {name=MKEEP W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 300 -300 0 0 {name=l9 lab=SO}
C {lab_pin.sym} 340 -330 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 340 -300 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 340 -270 0 1 {name=l12 lab=RBL}
