v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AND of two predecoded lines: NAND with 1 um stacked NMOS, then an inverter that drives a select line of at most about 100 fF (16 switch gates and the wire); standard Vt, PMOS at 0.35 um to keep the power-down leakage low} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=b}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=x}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPA L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=a}
C {lab_pin.sym} 220 -30 0 0 {name=l10 lab=n}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=VDDS}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VDDS}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPB L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l13 lab=b}
C {lab_pin.sym} 220 70 0 0 {name=l14 lab=n}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=VDDS}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=VDDS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNI L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=n}
C {lab_pin.sym} 420 -30 0 0 {name=l18 lab=y}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPI L=0.35 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l21 lab=n}
C {lab_pin.sym} 420 70 0 0 {name=l22 lab=y}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=VDDS}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=VDDS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDS}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=a}
C {ipin.sym} -400 120 0 0 {name=p4 lab=b}
C {opin.sym} -400 160 0 0 {name=p5 lab=y}
