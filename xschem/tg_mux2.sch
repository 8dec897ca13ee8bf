v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS carries the DAC range; PMOS at the 0.35 um minimum of its model} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=MNA L=0.15 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=sb}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -180 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=y}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -50 0 0 {name=MPA L=0.35 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l5 lab=s}
C {lab_pin.sym} 20 -50 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 -20 0 0 {name=l7 lab=a}
C {lab_pin.sym} 20 -80 0 0 {name=l8 lab=y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -150 0 0 {name=MNB L=0.15 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l9 lab=s}
C {lab_pin.sym} 320 -150 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 320 -180 0 0 {name=l11 lab=b}
C {lab_pin.sym} 320 -120 0 0 {name=l12 lab=y}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -50 0 0 {name=MPB L=0.35 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -50 0 0 {name=l13 lab=sb}
C {lab_pin.sym} 320 -50 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 320 -20 0 0 {name=l15 lab=b}
C {lab_pin.sym} 320 -80 0 0 {name=l16 lab=y}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=s}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=a}
C {iopin.sym} -400 200 0 0 {name=p6 lab=b}
C {iopin.sym} -400 240 0 0 {name=p7 lab=y}
