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
T {weak header gate} -20 -640 0 0 0.3 0.3 {}
T {Inverter of TEST. L = 0.5 um on the nfet, which is off in standby.} -20 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -450 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l_MP1_g lab=TEST}
C {lab_pin.sym} 20 -480 0 1 {name=l_MP1_s lab=VDD}
C {lab_pin.sym} 20 -420 0 1 {name=l_MP1_d lab=WEAK_N}
C {lab_pin.sym} 20 -450 0 1 {name=l_MP1_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l_MN1_g lab=TEST}
C {lab_pin.sym} 20 -330 0 1 {name=l_MN1_d lab=WEAK_N}
C {lab_pin.sym} 20 -270 0 1 {name=l_MN1_s lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l_MN1_b lab=VSS}
T {main header gate} 260 -640 0 0 0.3 0.3 {}
T {NAND of TEST and VDDT. The standard-threshold pfet MP3 holds MAIN_N up until VDDT is
within about its threshold of VDD (0.5 to 0.75 V over the corners). The long nfet MN2 then
pulls the main gate down over some 100 ns, so the main header's share of the charge comes
slowly. MP2 turns the main header off at once when TEST falls.} 260 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 -450 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 240 -450 0 0 {name=l_MP2_g lab=TEST}
C {lab_pin.sym} 280 -480 0 1 {name=l_MP2_s lab=VDD}
C {lab_pin.sym} 280 -420 0 1 {name=l_MP2_d lab=MAIN_N}
C {lab_pin.sym} 280 -450 0 1 {name=l_MP2_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -450 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -450 0 0 {name=l_MP3_g lab=VDDT}
C {lab_pin.sym} 480 -480 0 1 {name=l_MP3_s lab=VDD}
C {lab_pin.sym} 480 -420 0 1 {name=l_MP3_d lab=MAIN_N}
C {lab_pin.sym} 480 -450 0 1 {name=l_MP3_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 -300 0 0 {name=MN2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -300 0 0 {name=l_MN2_g lab=VDDT}
C {lab_pin.sym} 380 -330 0 1 {name=l_MN2_d lab=MAIN_N}
C {lab_pin.sym} 380 -270 0 1 {name=l_MN2_s lab=DET}
C {lab_pin.sym} 380 -300 0 1 {name=l_MN2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 -180 0 0 {name=MN3 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -180 0 0 {name=l_MN3_g lab=TEST}
C {lab_pin.sym} 380 -210 0 1 {name=l_MN3_d lab=DET}
C {lab_pin.sym} 380 -150 0 1 {name=l_MN3_s lab=VSS}
C {lab_pin.sym} 380 -180 0 1 {name=l_MN3_b lab=VSS}
T {VDDT power-good} 700 -640 0 0 0.3 0.3 {}
T {Inverter of VDDT on VDD. The low-threshold pfet holds PG_N up until VDDT is within
about 0.4 V of VDD; against the long, narrow nfet it trips close to that. In standby VDDT is
at VSS, so the nfet is off and nothing flows.} 700 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -450 0 0 {name=MP8 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -450 0 0 {name=l_MP8_g lab=VDDT}
C {lab_pin.sym} 720 -480 0 1 {name=l_MP8_s lab=VDD}
C {lab_pin.sym} 720 -420 0 1 {name=l_MP8_d lab=PG_N}
C {lab_pin.sym} 720 -450 0 1 {name=l_MP8_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MN8 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l_MN8_g lab=VDDT}
C {lab_pin.sym} 720 -330 0 1 {name=l_MN8_d lab=PG_N}
C {lab_pin.sym} 720 -270 0 1 {name=l_MN8_s lab=VSS}
C {lab_pin.sym} 720 -300 0 1 {name=l_MN8_b lab=VSS}
T {enable} 1000 -640 0 0 0.3 0.3 {}
T {NOR of WEAK_N, MAIN_N and PG_N, skewed low: TEN_RAW rises only with TEST high, the
main header fully on and VDDT near VDD.} 1000 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -450 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 -450 0 0 {name=l_MP4_g lab=WEAK_N}
C {lab_pin.sym} 1020 -480 0 1 {name=l_MP4_s lab=VDD}
C {lab_pin.sym} 1020 -420 0 1 {name=l_MP4_d lab=NOR_A}
C {lab_pin.sym} 1020 -450 0 1 {name=l_MP4_b lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -350 0 0 {name=MP5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 -350 0 0 {name=l_MP5_g lab=MAIN_N}
C {lab_pin.sym} 1020 -380 0 1 {name=l_MP5_s lab=NOR_A}
C {lab_pin.sym} 1020 -320 0 1 {name=l_MP5_d lab=NOR_B}
C {lab_pin.sym} 1020 -350 0 1 {name=l_MP5_b lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -250 0 0 {name=MP9 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 -250 0 0 {name=l_MP9_g lab=PG_N}
C {lab_pin.sym} 1020 -280 0 1 {name=l_MP9_s lab=NOR_B}
C {lab_pin.sym} 1020 -220 0 1 {name=l_MP9_d lab=TEN_RAW}
C {lab_pin.sym} 1020 -250 0 1 {name=l_MP9_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -130 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1130 -130 0 0 {name=l_MN4_g lab=WEAK_N}
C {lab_pin.sym} 1170 -160 0 1 {name=l_MN4_d lab=TEN_RAW}
C {lab_pin.sym} 1170 -100 0 1 {name=l_MN4_s lab=VSS}
C {lab_pin.sym} 1170 -130 0 1 {name=l_MN4_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -130 0 0 {name=MN5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -130 0 0 {name=l_MN5_g lab=MAIN_N}
C {lab_pin.sym} 1320 -160 0 1 {name=l_MN5_d lab=TEN_RAW}
C {lab_pin.sym} 1320 -100 0 1 {name=l_MN5_s lab=VSS}
C {lab_pin.sym} 1320 -130 0 1 {name=l_MN5_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -130 0 0 {name=MN9 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 -130 0 0 {name=l_MN9_g lab=PG_N}
C {lab_pin.sym} 1470 -160 0 1 {name=l_MN9_d lab=TEN_RAW}
C {lab_pin.sym} 1470 -100 0 1 {name=l_MN9_s lab=VSS}
C {lab_pin.sym} 1470 -130 0 1 {name=l_MN9_b lab=VSS}
T {TEN buffer} 1600 -640 0 0 0.3 0.3 {}
T {Two inverters. L = 0.5 um on the first nfet, which is off in standby.} 1600 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -450 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1580 -450 0 0 {name=l_MP6_g lab=TEN_RAW}
C {lab_pin.sym} 1620 -480 0 1 {name=l_MP6_s lab=VDD}
C {lab_pin.sym} 1620 -420 0 1 {name=l_MP6_d lab=TEN_N}
C {lab_pin.sym} 1620 -450 0 1 {name=l_MP6_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MN6 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l_MN6_g lab=TEN_RAW}
C {lab_pin.sym} 1620 -330 0 1 {name=l_MN6_d lab=TEN_N}
C {lab_pin.sym} 1620 -270 0 1 {name=l_MN6_s lab=VSS}
C {lab_pin.sym} 1620 -300 0 1 {name=l_MN6_b lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -450 0 0 {name=MP7 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1780 -450 0 0 {name=l_MP7_g lab=TEN_N}
C {lab_pin.sym} 1820 -480 0 1 {name=l_MP7_s lab=VDD}
C {lab_pin.sym} 1820 -420 0 1 {name=l_MP7_d lab=TEN}
C {lab_pin.sym} 1820 -450 0 1 {name=l_MP7_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MN7 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l_MN7_g lab=TEN_N}
C {lab_pin.sym} 1820 -330 0 1 {name=l_MN7_d lab=TEN}
C {lab_pin.sym} 1820 -270 0 1 {name=l_MN7_s lab=VSS}
C {lab_pin.sym} 1820 -300 0 1 {name=l_MN7_b lab=VSS}
