v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_olatch.sch  Read latch and Q buffer} -400 -660 0 0 0.4 0.4 {}
T {enable inverter} -20 -580 0 0 0.3 0.3 {}
T {input clocked inverter, open while LE is high} 300 -580 0 0 0.3 0.3 {}
T {storage inverter} 700 -580 0 0 0.3 0.3 {}
T {feedback clocked inverter, closed while LE is low} 1000 -580 0 0 0.3 0.3 {}
T {Q buffer} 1400 -580 0 0 0.3 0.3 {}
T {Sized for the 20 fF pin load.} 1400 -550 0 0 0.2 0.2 {}
C {iopin.sym} -380 -500 0 0 {name=p1 lab=SO}
C {iopin.sym} -380 -470 0 0 {name=p2 lab=LE}
C {iopin.sym} -380 -440 0 0 {name=p3 lab=Q}
C {iopin.sym} -380 -410 0 0 {name=p4 lab=VDD}
C {iopin.sym} -380 -380 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -450 0 0 {name=MLP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l1 lab=LE}
C {lab_pin.sym} 20 -480 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -420 0 1 {name=l4 lab=LEB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MLN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=LE}
C {lab_pin.sym} 20 -330 0 1 {name=l6 lab=LEB}
C {lab_pin.sym} 20 -300 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -270 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 -500 0 0 {name=MIP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.1176 pd=2.26 ps=1.12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 300 -500 0 0 {name=l9 lab=SO}
C {lab_pin.sym} 340 -530 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 340 -500 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 340 -470 0 1 {name=l12 lab=NIP}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 -400 0 0 {name=MIP2 W=0.84 L=0.15 nf=1 mult=1 ad=0.1176 as=0.2436 pd=1.12 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 300 -400 0 0 {name=l13 lab=LEB}
C {lab_pin.sym} 340 -430 0 1 {name=l14 lab=NIP}
C {lab_pin.sym} 340 -400 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 340 -370 0 1 {name=l16 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -300 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.0588 pd=1.42 ps=0.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -300 0 0 {name=l17 lab=LE}
C {lab_pin.sym} 340 -330 0 1 {name=l18 lab=X}
C {lab_pin.sym} 340 -300 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 340 -270 0 1 {name=l20 lab=NIN}
C {sky130_fd_pr/nfet_01v8.sym} 320 -200 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.0588 as=0.1218 pd=0.7 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -200 0 0 {name=l21 lab=SO}
C {lab_pin.sym} 340 -230 0 1 {name=l22 lab=NIN}
C {lab_pin.sym} 340 -200 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 340 -170 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -450 0 0 {name=MFP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 700 -450 0 0 {name=l25 lab=X}
C {lab_pin.sym} 740 -480 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 740 -450 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 740 -420 0 1 {name=l28 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 0 {name=MFN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -300 0 0 {name=l29 lab=X}
C {lab_pin.sym} 740 -330 0 1 {name=l30 lab=Y}
C {lab_pin.sym} 740 -300 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 740 -270 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 -500 0 0 {name=MKP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.0588 pd=1.42 ps=0.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1000 -500 0 0 {name=l33 lab=Y}
C {lab_pin.sym} 1040 -530 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1040 -500 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1040 -470 0 1 {name=l36 lab=NKP}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 -400 0 0 {name=MKP2 W=0.42 L=0.15 nf=1 mult=1 ad=0.0588 as=0.1218 pd=0.7 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1000 -400 0 0 {name=l37 lab=LE}
C {lab_pin.sym} 1040 -430 0 1 {name=l38 lab=NKP}
C {lab_pin.sym} 1040 -400 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1040 -370 0 1 {name=l40 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -300 0 0 {name=MKN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.0588 pd=1.42 ps=0.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -300 0 0 {name=l41 lab=LEB}
C {lab_pin.sym} 1040 -330 0 1 {name=l42 lab=X}
C {lab_pin.sym} 1040 -300 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1040 -270 0 1 {name=l44 lab=NKN}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -200 0 0 {name=MKN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.0588 as=0.1218 pd=0.7 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -200 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 1040 -230 0 1 {name=l46 lab=NKN}
C {lab_pin.sym} 1040 -200 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1040 -170 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1420 -450 0 0 {name=MOP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1400 -450 0 0 {name=l49 lab=Y}
C {lab_pin.sym} 1440 -480 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1440 -450 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1440 -420 0 1 {name=l52 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -300 0 0 {name=MON W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -300 0 0 {name=l53 lab=Y}
C {lab_pin.sym} 1440 -330 0 1 {name=l54 lab=Q}
C {lab_pin.sym} 1440 -300 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1440 -270 0 1 {name=l56 lab=VSS}
