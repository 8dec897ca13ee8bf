v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A is share_r (share_b inverted), next to Y, so B and C keep the upper stack charged and ramp_on rises as share_r falls; 5.04 um as the one clock PMOS that raised ramp_on before; C is 3.78 um to keep the cmp load small. share_r has no edge while a ramp runs, so no gate input of ramp_on moves between its rise and the stop} -40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPA L=0.35 W=5.04 nf=1 mult=1 ad=1.4616 pd=10.66 as=1.4616 ps=10.66 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=Y}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=mid2}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MPB L=0.35 W=7.56 nf=1 mult=1 ad=2.1924 pd=15.7 as=2.1924 ps=15.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=mid1}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=B}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MPC L=0.35 W=3.78 nf=1 mult=1 ad=1.0962 pd=8.14 as=1.0962 ps=8.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l25 lab=mid2}
C {lab_pin.sym} 800 -30 0 0 {name=l26 lab=mid1}
C {lab_pin.sym} 760 0 0 0 {name=l27 lab=C}
C {lab_pin.sym} 800 0 0 0 {name=l28 lab=VDD}
T {C pulls Y down alone, W = 2.52 for a fast stop into about 20 fF of steering driver; A at 0.84 um stops a ramp that its comparator has not stopped when the share window opens} -40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 20 330 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l15 lab=A}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 300 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 540 330 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 500 300 0 0 {name=l23 lab=B}
C {lab_pin.sym} 540 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 300 0 0 {name=MNC L=0.15 W=2.52 nf=1 mult=1 ad=0.7308 pd=5.62 as=0.7308 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 800 330 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 760 300 0 0 {name=l31 lab=C}
C {lab_pin.sym} 800 300 0 0 {name=l32 lab=VSS}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=B}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=C}
C {opin.sym} -400 -40 0 0 {name=p5 lab=Y}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p7 lab=VSS}
