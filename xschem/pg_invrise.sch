v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strong PMOS for a fast rise into the output load} -40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP L=0.35 W=12.6 nf=1 mult=1 ad=3.654 pd=25.78 as=3.654 ps=25.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=Y}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MN L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=A}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {opin.sym} -400 -160 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
