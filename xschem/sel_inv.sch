v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {complement of a code bit for the predecoders: minimum NMOS, PMOS twice as wide at 0.35 um} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=y}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=a}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=y}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VDDS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDDS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDS}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=a}
C {opin.sym} -400 120 0 0 {name=p4 lab=y}
