v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_header.sch  Self-test rail header and decoupling} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -380 -590 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -560 0 0 {name=p2 lab=VDDT}
C {iopin.sym} -380 -530 0 0 {name=p3 lab=WEAK_N}
C {iopin.sym} -380 -500 0 0 {name=p4 lab=MAIN_N}
C {iopin.sym} -380 -470 0 0 {name=p5 lab=VSS}
T {weak header} -20 -560 0 0 0.3 0.3 {}
T {On first, from TEST. L = 1 um keeps its current to a few uA, which charges VDDT and its
decoupling to power-good in 0.41 us at ff and 0.66 us at ss, so the always-on rail sees no step.} -20 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -420 0 0 {name=MWEAK W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -420 0 0 {name=l1 lab=WEAK_N}
C {lab_pin.sym} 20 -450 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -420 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -390 0 1 {name=l4 lab=VDDT}
T {main header} 280 -560 0 0 0.3 0.3 {}
T {Sized for the self-test's average current, about 35 uA at tt and 50 MHz: 50 um at L = 0.5 um
drops under 20 mV at ss, and leaks about 20 pA at ff and 85 C with its gate at VDD.} 280 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -420 0 0 {name=MMAIN W=50 L=0.5 nf=10 mult=1 ad=7.25 as=7.25 pd=52.9 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 -420 0 0 {name=l5 lab=MAIN_N}
C {lab_pin.sym} 320 -450 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 320 -420 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -390 0 1 {name=l8 lab=VDDT}
T {decoupling} 640 -560 0 0 0.3 0.3 {}
T {About 5 pF of gate, for one clock edge of the self-test (0.4 pC, tt) at under 60 mV.
Thirty fingers at L = 2 um keep the channel resistance near 30 ohm.} 640 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -420 0 0 {name=MCAP W=300 L=2 nf=30 mult=1 ad=43.5 as=43.5 pd=308.7 ps=308.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -420 0 0 {name=l9 lab=VDDT}
C {lab_pin.sym} 680 -450 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 680 -420 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 680 -390 0 1 {name=l12 lab=VSS}
T {discharge} 980 -560 0 0 0.3 0.3 {}
T {On while TEST is low: holds VDDT at VSS, so the self-test draws nothing and every
power-up starts from an empty rail. The header then leaks across the whole supply, about
20 pA at ff and 85 C. L = 1 um empties 5 pF in about a microsecond after TEST falls.} 980 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -420 0 0 {name=MDIS W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -420 0 0 {name=l13 lab=WEAK_N}
C {lab_pin.sym} 1020 -450 0 1 {name=l14 lab=VDDT}
C {lab_pin.sym} 1020 -420 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1020 -390 0 1 {name=l16 lab=VSS}
