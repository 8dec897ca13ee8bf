v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {low-Vt with L = 0.45 um: the equaliser delay, which must land near 0.35 ns at every corner, and low-Vt delay moves less over the corners than standard Vt} -40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=0.45 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=Y}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MN1 L=0.45 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=A}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {opin.sym} -400 -160 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
