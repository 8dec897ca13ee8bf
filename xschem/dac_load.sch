v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RISO W=1.41 L=3.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vres}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {about 1 kOhm, sets a linear RC with the reservoir} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CRES model=cap_mim_m3_1 W=44.5 L=44.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l4 lab=vres}
C {lab_pin.sym} 300 30 0 0 {name=l5 lab=VSS}
T {4 pF reservoir, top plate on vres} 320 -10 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=out}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vres}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
