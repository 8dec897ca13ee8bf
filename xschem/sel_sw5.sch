v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {selection switch, W = 5 um: taps of groups 0 and 1 (0.74 to 0.68 V): 9.2 kOhm um at ss at 0.74 V; wider adds group-line C} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=s}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p2 lab=s}
C {iopin.sym} -400 80 0 0 {name=p3 lab=a}
C {iopin.sym} -400 120 0 0 {name=p4 lab=b}
