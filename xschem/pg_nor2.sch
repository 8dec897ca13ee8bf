v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {x2 pull-down, so fired_b falls soon after cmp; P 2.52 um for the series pull-up} -80 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MPA L=0.35 W=2.52 nf=1 mult=1 ad=0.7308 pd=5.62 as=0.7308 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -180 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 10 0 0 {name=MPB L=0.35 W=2.52 nf=1 mult=1 ad=0.7308 pd=5.62 as=0.7308 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 10 0 0 {name=l5 lab=B}
C {lab_pin.sym} 20 10 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 -20 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 170 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 170 0 0 {name=l9 lab=A}
C {lab_pin.sym} 20 170 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 140 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 330 0 0 {name=MNB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 330 0 0 {name=l13 lab=B}
C {lab_pin.sym} 20 330 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 20 360 0 0 {name=l16 lab=VSS}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=B}
C {opin.sym} -400 -120 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
