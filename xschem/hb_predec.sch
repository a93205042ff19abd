v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_predec.sch  2-to-4 NAND2 predecoder, active-low outputs} -400 -660 0 0 0.4 0.4 {}
T {address inverters} -20 -580 0 0 0.3 0.3 {}
T {NAND2 decode, each output drives four word selects} 400 -580 0 0 0.3 0.3 {}
C {iopin.sym} -380 -500 0 0 {name=p1 lab=A1}
C {iopin.sym} -380 -470 0 0 {name=p2 lab=A0}
C {iopin.sym} -380 -440 0 0 {name=p3 lab=P0_N}
C {iopin.sym} -380 -410 0 0 {name=p4 lab=P1_N}
C {iopin.sym} -380 -380 0 0 {name=p5 lab=P2_N}
C {iopin.sym} -380 -350 0 0 {name=p6 lab=P3_N}
C {iopin.sym} -380 -320 0 0 {name=p7 lab=VDD}
C {iopin.sym} -380 -290 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -450 0 0 {name=MIP0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l1 lab=A0}
C {lab_pin.sym} 20 -480 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -420 0 1 {name=l4 lab=A0B}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -350 0 0 {name=l5 lab=A0}
C {lab_pin.sym} 20 -380 0 1 {name=l6 lab=A0B}
C {lab_pin.sym} 20 -350 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -320 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -450 0 0 {name=MIP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 180 -450 0 0 {name=l9 lab=A1}
C {lab_pin.sym} 220 -480 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -450 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -420 0 1 {name=l12 lab=A1B}
C {sky130_fd_pr/nfet_01v8.sym} 200 -350 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -350 0 0 {name=l13 lab=A1}
C {lab_pin.sym} 220 -380 0 1 {name=l14 lab=A1B}
C {lab_pin.sym} 220 -350 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -320 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -500 0 0 {name=MP0A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 400 -500 0 0 {name=l17 lab=A1B}
C {lab_pin.sym} 440 -530 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 440 -500 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 440 -470 0 1 {name=l20 lab=P0_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -400 0 0 {name=MP0B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 400 -400 0 0 {name=l21 lab=A0B}
C {lab_pin.sym} 440 -430 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 440 -400 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 440 -370 0 1 {name=l24 lab=P0_N}
C {sky130_fd_pr/nfet_01v8.sym} 420 -300 0 0 {name=MN0A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.1176 pd=2.26 ps=1.12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -300 0 0 {name=l25 lab=A1B}
C {lab_pin.sym} 440 -330 0 1 {name=l26 lab=P0_N}
C {lab_pin.sym} 440 -300 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 440 -270 0 1 {name=l28 lab=S0}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 0 {name=MN0B W=0.84 L=0.15 nf=1 mult=1 ad=0.1176 as=0.2436 pd=1.12 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -200 0 0 {name=l29 lab=A0B}
C {lab_pin.sym} 440 -230 0 1 {name=l30 lab=S0}
C {lab_pin.sym} 440 -200 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 440 -170 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 -500 0 0 {name=MP1A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 600 -500 0 0 {name=l33 lab=A1B}
C {lab_pin.sym} 640 -530 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 640 -500 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 640 -470 0 1 {name=l36 lab=P1_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 -400 0 0 {name=MP1B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 600 -400 0 0 {name=l37 lab=A0}
C {lab_pin.sym} 640 -430 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 640 -400 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 640 -370 0 1 {name=l40 lab=P1_N}
C {sky130_fd_pr/nfet_01v8.sym} 620 -300 0 0 {name=MN1A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.1176 pd=2.26 ps=1.12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -300 0 0 {name=l41 lab=A1B}
C {lab_pin.sym} 640 -330 0 1 {name=l42 lab=P1_N}
C {lab_pin.sym} 640 -300 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 640 -270 0 1 {name=l44 lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 620 -200 0 0 {name=MN1B W=0.84 L=0.15 nf=1 mult=1 ad=0.1176 as=0.2436 pd=1.12 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -200 0 0 {name=l45 lab=A0}
C {lab_pin.sym} 640 -230 0 1 {name=l46 lab=S1}
C {lab_pin.sym} 640 -200 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 640 -170 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 -500 0 0 {name=MP2A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 800 -500 0 0 {name=l49 lab=A1}
C {lab_pin.sym} 840 -530 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 840 -500 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 840 -470 0 1 {name=l52 lab=P2_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 -400 0 0 {name=MP2B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 800 -400 0 0 {name=l53 lab=A0B}
C {lab_pin.sym} 840 -430 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 840 -400 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 840 -370 0 1 {name=l56 lab=P2_N}
C {sky130_fd_pr/nfet_01v8.sym} 820 -300 0 0 {name=MN2A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.1176 pd=2.26 ps=1.12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -300 0 0 {name=l57 lab=A1}
C {lab_pin.sym} 840 -330 0 1 {name=l58 lab=P2_N}
C {lab_pin.sym} 840 -300 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 840 -270 0 1 {name=l60 lab=S2}
C {sky130_fd_pr/nfet_01v8.sym} 820 -200 0 0 {name=MN2B W=0.84 L=0.15 nf=1 mult=1 ad=0.1176 as=0.2436 pd=1.12 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -200 0 0 {name=l61 lab=A0B}
C {lab_pin.sym} 840 -230 0 1 {name=l62 lab=S2}
C {lab_pin.sym} 840 -200 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 840 -170 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 -500 0 0 {name=MP3A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1000 -500 0 0 {name=l65 lab=A1}
C {lab_pin.sym} 1040 -530 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1040 -500 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1040 -470 0 1 {name=l68 lab=P3_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 -400 0 0 {name=MP3B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1000 -400 0 0 {name=l69 lab=A0}
C {lab_pin.sym} 1040 -430 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1040 -400 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1040 -370 0 1 {name=l72 lab=P3_N}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -300 0 0 {name=MN3A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.1176 pd=2.26 ps=1.12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -300 0 0 {name=l73 lab=A1}
C {lab_pin.sym} 1040 -330 0 1 {name=l74 lab=P3_N}
C {lab_pin.sym} 1040 -300 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1040 -270 0 1 {name=l76 lab=S3}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -200 0 0 {name=MN3B W=0.84 L=0.15 nf=1 mult=1 ad=0.1176 as=0.2436 pd=1.12 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -200 0 0 {name=l77 lab=A0}
C {lab_pin.sym} 1040 -230 0 1 {name=l78 lab=S3}
C {lab_pin.sym} 1040 -200 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1040 -170 0 1 {name=l80 lab=VSS}
