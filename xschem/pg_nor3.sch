v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wide NMOS so share opens one gate after CLK rise into about 45 fF of share switch and wire} -40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPC L=0.35 W=10.08 nf=1 mult=1 ad=2.9232 pd=20.74 as=2.9232 ps=20.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=mid1}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=C}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MPB L=0.35 W=10.08 nf=1 mult=1 ad=2.9232 pd=20.74 as=2.9232 ps=20.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=mid2}
C {lab_pin.sym} 280 -30 0 0 {name=l6 lab=mid1}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=B}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MPA L=0.35 W=10.08 nf=1 mult=1 ad=2.9232 pd=20.74 as=2.9232 ps=20.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=mid2}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=A}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MNA L=0.15 W=4.2 nf=1 mult=1 ad=1.218 pd=8.98 as=1.218 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=A}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MNB L=0.15 W=4.2 nf=1 mult=1 ad=1.218 pd=8.98 as=1.218 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=B}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MNC L=0.15 W=4.2 nf=1 mult=1 ad=1.218 pd=8.98 as=1.218 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=C}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=C}
C {opin.sym} -400 -80 0 0 {name=p4 lab=Y}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
