v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_pgood.sch  Self-test rail power-good and test enable} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -380 -590 0 0 {name=p1 lab=TEST}
C {iopin.sym} -380 -560 0 0 {name=p2 lab=VDDT}
C {iopin.sym} -380 -530 0 0 {name=p3 lab=WEAK_N}
C {iopin.sym} -380 -500 0 0 {name=p4 lab=MAIN_N}
C {iopin.sym} -380 -470 0 0 {name=p5 lab=TEN}
C {iopin.sym} -380 -440 0 0 {name=p6 lab=VDD}
C {iopin.sym} -380 -410 0 0 {name=p7 lab=VSS}
T {weak header gate} -20 -600 0 0 0.3 0.3 {}
T {L = 0.5 um on the nfet, which is off in standby.} -20 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -450 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l1 lab=TEST}
C {lab_pin.sym} 20 -480 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -420 0 1 {name=l4 lab=WEAK_N}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=TEST}
C {lab_pin.sym} 20 -330 0 1 {name=l6 lab=WEAK_N}
C {lab_pin.sym} 20 -300 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -270 0 1 {name=l8 lab=VSS}
T {VDDT detector and main header gate} 260 -600 0 0 0.3 0.3 {}
T {NAND of TEST and VDDT. The standard-threshold pfet holds MAIN_N up until VDDT is within about
0.4 V of VDD. The long nfet then pulls the main gate down over some 100 ns, so the rest of the
charge comes slowly. MP2 turns the main header off at once when TEST falls.} 260 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 -450 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 240 -450 0 0 {name=l9 lab=TEST}
C {lab_pin.sym} 280 -480 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 280 -450 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 280 -420 0 1 {name=l12 lab=MAIN_N}
C {sky130_fd_pr/pfet_01v8.sym} 460 -450 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -450 0 0 {name=l13 lab=VDDT}
C {lab_pin.sym} 480 -480 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 480 -450 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 480 -420 0 1 {name=l16 lab=MAIN_N}
C {sky130_fd_pr/nfet_01v8.sym} 360 -300 0 0 {name=MN2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -300 0 0 {name=l17 lab=VDDT}
C {lab_pin.sym} 380 -330 0 1 {name=l18 lab=MAIN_N}
C {lab_pin.sym} 380 -300 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 380 -270 0 1 {name=l20 lab=DET}
C {sky130_fd_pr/nfet_01v8.sym} 360 -180 0 0 {name=MN3 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -180 0 0 {name=l21 lab=TEST}
C {lab_pin.sym} 380 -210 0 1 {name=l22 lab=DET}
C {lab_pin.sym} 380 -180 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 380 -150 0 1 {name=l24 lab=VSS}
T {power-good} 700 -600 0 0 0.3 0.3 {}
T {NOR of WEAK_N and MAIN_N, skewed low, so TEN rises only once the main header is on.} 700 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -450 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 680 -450 0 0 {name=l25 lab=WEAK_N}
C {lab_pin.sym} 720 -480 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 720 -450 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 720 -420 0 1 {name=l28 lab=NOR_MID}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -330 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 680 -330 0 0 {name=l29 lab=MAIN_N}
C {lab_pin.sym} 720 -360 0 1 {name=l30 lab=NOR_MID}
C {lab_pin.sym} 720 -330 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 720 -300 0 1 {name=l32 lab=TEN_RAW}
C {sky130_fd_pr/nfet_01v8.sym} 860 -200 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -200 0 0 {name=l33 lab=WEAK_N}
C {lab_pin.sym} 880 -230 0 1 {name=l34 lab=TEN_RAW}
C {lab_pin.sym} 880 -200 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 880 -170 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MN5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l37 lab=MAIN_N}
C {lab_pin.sym} 1020 -230 0 1 {name=l38 lab=TEN_RAW}
C {lab_pin.sym} 1020 -200 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 -170 0 1 {name=l40 lab=VSS}
T {TEN buffer} 1200 -600 0 0 0.3 0.3 {}
T {L = 0.5 um on the first nfet, which is off in standby.} 1200 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -450 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1180 -450 0 0 {name=l41 lab=TEN_RAW}
C {lab_pin.sym} 1220 -480 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1220 -450 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 -420 0 1 {name=l44 lab=TEN_N}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MN6 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l45 lab=TEN_RAW}
C {lab_pin.sym} 1220 -330 0 1 {name=l46 lab=TEN_N}
C {lab_pin.sym} 1220 -300 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 -270 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -450 0 0 {name=MP7 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 -450 0 0 {name=l49 lab=TEN_N}
C {lab_pin.sym} 1420 -480 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1420 -450 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1420 -420 0 1 {name=l52 lab=TEN}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MN7 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l53 lab=TEN_N}
C {lab_pin.sym} 1420 -330 0 1 {name=l54 lab=TEN}
C {lab_pin.sym} 1420 -300 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 -270 0 1 {name=l56 lab=VSS}
