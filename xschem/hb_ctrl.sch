v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_ctrl.sch  Clock gating, wordline-down replica and gated hold} -400 -900 0 0 0.4 0.4 {}
T {clock gate} -20 -800 0 0 0.3 0.3 {}
T {HOLD blocks the clock at once, so a CLK edge in hold fires no wordline.} -20 -770 0 0 0.2 0.2 {}
T {enables} 600 -800 0 0 0.3 0.3 {}
T {WEN carries sixteen select gates and 32 stack gates of 2 um, about 150 fF.} 600 -770 0 0 0.2 0.2 {}
T {wordline-down replica} 1800 -800 0 0 0.3 0.3 {}
T {A copy of one wordline driver with twice the gate load of a wordline, so the replica falls after
the slowest wordline. WLD rises only once it is low, through a low-trip inverter and two more stages.} 1800 -770 0 0 0.2 0.2 {}
T {gated hold and precharge} 2800 -800 0 0 0.3 0.3 {}
T {Precharge and HOLDI wait for WLD, so neither can overlap a wordline that is still high.} 2800 -770 0 0 0.2 0.2 {}
C {iopin.sym} -380 -700 0 0 {name=p1 lab=CLK}
C {iopin.sym} -380 -670 0 0 {name=p2 lab=WE}
C {iopin.sym} -380 -640 0 0 {name=p3 lab=HOLD}
C {iopin.sym} -380 -610 0 0 {name=p4 lab=PRE_N}
C {iopin.sym} -380 -580 0 0 {name=p5 lab=WPRE_N}
C {iopin.sym} -380 -550 0 0 {name=p6 lab=REN}
C {iopin.sym} -380 -520 0 0 {name=p7 lab=WEN}
C {iopin.sym} -380 -490 0 0 {name=p8 lab=LE}
C {iopin.sym} -380 -460 0 0 {name=p9 lab=HOLDI}
C {iopin.sym} -380 -430 0 0 {name=p10 lab=VDD}
C {iopin.sym} -380 -400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -450 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -480 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -420 0 1 {name=l4 lab=CLKB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 -330 0 1 {name=l6 lab=CLKB}
C {lab_pin.sym} 20 -300 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -270 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -500 0 0 {name=MP2B W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l9 lab=HOLD}
C {lab_pin.sym} 220 -530 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -500 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -470 0 1 {name=l12 lab=NEN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -400 0 0 {name=MP2A W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l13 lab=CLKB}
C {lab_pin.sym} 220 -430 0 1 {name=l14 lab=NEN}
C {lab_pin.sym} 220 -400 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 220 -370 0 1 {name=l16 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MN2A W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l17 lab=CLKB}
C {lab_pin.sym} 220 -330 0 1 {name=l18 lab=EN}
C {lab_pin.sym} 220 -300 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 -270 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MN2B W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l21 lab=HOLD}
C {lab_pin.sym} 220 -230 0 1 {name=l22 lab=EN}
C {lab_pin.sym} 220 -200 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 -170 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -450 0 0 {name=MP3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 380 -450 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 420 -480 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 420 -450 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 420 -420 0 1 {name=l28 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 420 -330 0 1 {name=l30 lab=ENB}
C {lab_pin.sym} 420 -300 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 -270 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -450 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 580 -450 0 0 {name=l33 lab=WE}
C {lab_pin.sym} 620 -480 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 620 -450 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 620 -420 0 1 {name=l36 lab=WEB}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l37 lab=WE}
C {lab_pin.sym} 620 -330 0 1 {name=l38 lab=WEB}
C {lab_pin.sym} 620 -300 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 -270 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -500 0 0 {name=MP5A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 820 -530 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 820 -500 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 820 -470 0 1 {name=l44 lab=RENN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -400 0 0 {name=MP5B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l45 lab=WEB}
C {lab_pin.sym} 820 -430 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 820 -400 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 820 -370 0 1 {name=l48 lab=RENN}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MN5A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 820 -330 0 1 {name=l50 lab=RENN}
C {lab_pin.sym} 820 -300 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 820 -270 0 1 {name=l52 lab=NRE}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MN5B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l53 lab=WEB}
C {lab_pin.sym} 820 -230 0 1 {name=l54 lab=NRE}
C {lab_pin.sym} 820 -200 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 820 -170 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -450 0 0 {name=MP6 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 -450 0 0 {name=l57 lab=RENN}
C {lab_pin.sym} 1020 -480 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1020 -450 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1020 -420 0 1 {name=l60 lab=REN}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MN6 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l61 lab=RENN}
C {lab_pin.sym} 1020 -330 0 1 {name=l62 lab=REN}
C {lab_pin.sym} 1020 -300 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 -270 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -500 0 0 {name=MP7A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1180 -500 0 0 {name=l65 lab=EN}
C {lab_pin.sym} 1220 -530 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1220 -500 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1220 -470 0 1 {name=l68 lab=WENN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -400 0 0 {name=MP7B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l69 lab=WE}
C {lab_pin.sym} 1220 -430 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1220 -400 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1220 -370 0 1 {name=l72 lab=WENN}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MN7A W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l73 lab=EN}
C {lab_pin.sym} 1220 -330 0 1 {name=l74 lab=WENN}
C {lab_pin.sym} 1220 -300 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 -270 0 1 {name=l76 lab=NWE}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MN7B W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l77 lab=WE}
C {lab_pin.sym} 1220 -230 0 1 {name=l78 lab=NWE}
C {lab_pin.sym} 1220 -200 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 -170 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -450 0 0 {name=MP8 W=6 L=0.15 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 -450 0 0 {name=l81 lab=WENN}
C {lab_pin.sym} 1420 -480 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1420 -450 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1420 -420 0 1 {name=l84 lab=WEN}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MN8 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l85 lab=WENN}
C {lab_pin.sym} 1420 -330 0 1 {name=l86 lab=WEN}
C {lab_pin.sym} 1420 -300 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 -270 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -450 0 0 {name=MP9 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1580 -450 0 0 {name=l89 lab=RENN}
C {lab_pin.sym} 1620 -480 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1620 -450 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1620 -420 0 1 {name=l92 lab=LE}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MN9 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l93 lab=RENN}
C {lab_pin.sym} 1620 -330 0 1 {name=l94 lab=LE}
C {lab_pin.sym} 1620 -300 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1620 -270 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -500 0 0 {name=MP10B W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1780 -500 0 0 {name=l97 lab=WEN}
C {lab_pin.sym} 1820 -530 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1820 -500 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1820 -470 0 1 {name=l100 lab=NRP}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -400 0 0 {name=MP10A W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=l101 lab=REN}
C {lab_pin.sym} 1820 -430 0 1 {name=l102 lab=NRP}
C {lab_pin.sym} 1820 -400 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1820 -370 0 1 {name=l104 lab=RPLN}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MN10A W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l105 lab=REN}
C {lab_pin.sym} 1820 -330 0 1 {name=l106 lab=RPLN}
C {lab_pin.sym} 1820 -300 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1820 -270 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MN10B W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l109 lab=WEN}
C {lab_pin.sym} 1820 -230 0 1 {name=l110 lab=RPLN}
C {lab_pin.sym} 1820 -200 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1820 -170 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -450 0 0 {name=MP11 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1980 -450 0 0 {name=l113 lab=RPLN}
C {lab_pin.sym} 2020 -480 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 2020 -450 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2020 -420 0 1 {name=l116 lab=RPL}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MN11 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -300 0 0 {name=l117 lab=RPLN}
C {lab_pin.sym} 2020 -330 0 1 {name=l118 lab=RPL}
C {lab_pin.sym} 2020 -300 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 -270 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=MLOAD W=28 L=0.15 nf=4 mult=1 ad=4.06 as=6.09 pd=29.16 ps=43.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -300 0 0 {name=l121 lab=RPL}
C {lab_pin.sym} 2220 -330 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 2220 -300 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2220 -270 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 -450 0 0 {name=MP12 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2380 -450 0 0 {name=l125 lab=RPL}
C {lab_pin.sym} 2420 -480 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 2420 -450 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 2420 -420 0 1 {name=l128 lab=WLDN}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=MN12 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -300 0 0 {name=l129 lab=RPL}
C {lab_pin.sym} 2420 -330 0 1 {name=l130 lab=WLDN}
C {lab_pin.sym} 2420 -300 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2420 -270 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 -450 0 0 {name=MP13 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2580 -450 0 0 {name=l133 lab=WLDN}
C {lab_pin.sym} 2620 -480 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 2620 -450 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 2620 -420 0 1 {name=l136 lab=WLDB}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=MN13 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -300 0 0 {name=l137 lab=WLDN}
C {lab_pin.sym} 2620 -330 0 1 {name=l138 lab=WLDB}
C {lab_pin.sym} 2620 -300 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2620 -270 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 -450 0 0 {name=MP14 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2780 -450 0 0 {name=l141 lab=WLDB}
C {lab_pin.sym} 2820 -480 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 2820 -450 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 2820 -420 0 1 {name=l144 lab=WLD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=MN14 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -300 0 0 {name=l145 lab=WLDB}
C {lab_pin.sym} 2820 -330 0 1 {name=l146 lab=WLD}
C {lab_pin.sym} 2820 -300 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 2820 -270 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 -500 0 0 {name=MP15A W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2980 -500 0 0 {name=l149 lab=HOLD}
C {lab_pin.sym} 3020 -530 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 3020 -500 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 3020 -470 0 1 {name=l152 lab=HOLDIN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 -400 0 0 {name=MP15B W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2980 -400 0 0 {name=l153 lab=WLD}
C {lab_pin.sym} 3020 -430 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 3020 -400 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 3020 -370 0 1 {name=l156 lab=HOLDIN}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -300 0 0 {name=MN15A W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -300 0 0 {name=l157 lab=HOLD}
C {lab_pin.sym} 3020 -330 0 1 {name=l158 lab=HOLDIN}
C {lab_pin.sym} 3020 -300 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 3020 -270 0 1 {name=l160 lab=NHI}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -200 0 0 {name=MN15B W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -200 0 0 {name=l161 lab=WLD}
C {lab_pin.sym} 3020 -230 0 1 {name=l162 lab=NHI}
C {lab_pin.sym} 3020 -200 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 3020 -170 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 -450 0 0 {name=MP16 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3180 -450 0 0 {name=l165 lab=HOLDIN}
C {lab_pin.sym} 3220 -480 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 3220 -450 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 3220 -420 0 1 {name=l168 lab=HOLDI}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -300 0 0 {name=MN16 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -300 0 0 {name=l169 lab=HOLDIN}
C {lab_pin.sym} 3220 -330 0 1 {name=l170 lab=HOLDI}
C {lab_pin.sym} 3220 -300 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 3220 -270 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3400 -500 0 0 {name=MP17A W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3380 -500 0 0 {name=l173 lab=ENB}
C {lab_pin.sym} 3420 -530 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 3420 -500 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 3420 -470 0 1 {name=l176 lab=PRE_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3400 -400 0 0 {name=MP17B W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3380 -400 0 0 {name=l177 lab=WLD}
C {lab_pin.sym} 3420 -430 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 3420 -400 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 3420 -370 0 1 {name=l180 lab=PRE_N}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -300 0 0 {name=MN17A W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 -300 0 0 {name=l181 lab=ENB}
C {lab_pin.sym} 3420 -330 0 1 {name=l182 lab=PRE_N}
C {lab_pin.sym} 3420 -300 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 3420 -270 0 1 {name=l184 lab=NPR}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -200 0 0 {name=MN17B W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 -200 0 0 {name=l185 lab=WLD}
C {lab_pin.sym} 3420 -230 0 1 {name=l186 lab=NPR}
C {lab_pin.sym} 3420 -200 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 3420 -170 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 -500 0 0 {name=MP18A W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3580 -500 0 0 {name=l189 lab=ENB}
C {lab_pin.sym} 3620 -530 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 3620 -500 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 3620 -470 0 1 {name=l192 lab=WPRE_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 -400 0 0 {name=MP18B W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3580 -400 0 0 {name=l193 lab=WLD}
C {lab_pin.sym} 3620 -430 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 3620 -400 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 3620 -370 0 1 {name=l196 lab=WPRE_N}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -300 0 0 {name=MN18A W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 -300 0 0 {name=l197 lab=ENB}
C {lab_pin.sym} 3620 -330 0 1 {name=l198 lab=WPRE_N}
C {lab_pin.sym} 3620 -300 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 3620 -270 0 1 {name=l200 lab=NWP}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=MN18B W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 -200 0 0 {name=l201 lab=WLD}
C {lab_pin.sym} 3620 -230 0 1 {name=l202 lab=NWP}
C {lab_pin.sym} 3620 -200 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 3620 -170 0 1 {name=l204 lab=VSS}
