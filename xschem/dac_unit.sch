v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 28 Ohm (28.3 at tt, op run), so the string carries about 75 uA and its Thevenin resistance stays at most 3.4 kOhm; wide so the head and its mismatch stay small} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=20.5 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=p}
C {iopin.sym} -400 40 0 0 {name=p2 lab=m}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
