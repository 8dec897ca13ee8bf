v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A is share_r, next to Y. B (fired) is out of the pull-up stack, so two PMOS remain and ramp_on rises fast enough on the 1.45 V rail: MPA 10.08 um, as share_r has no other large load, and MPC 3.78 um to keep the cmp load small} -80 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MPA L=0.35 W=10.08 nf=1 mult=1 ad=2.9232 pd=20.74 as=2.9232 ps=20.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -180 0 0 {name=l3 lab=mid2}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=Y}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 10 0 0 {name=MPC L=0.35 W=3.78 nf=1 mult=1 ad=1.0962 pd=8.14 as=1.0962 ps=8.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 10 0 0 {name=l5 lab=C}
C {lab_pin.sym} 20 10 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 -20 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=mid2}
T {C pulls Y down alone, 2.52 um for the stop. B only pulls down: 3.36 um holds Y under 0.1 V against both PMOS if cmp ever drops before the share window with fired set, and the fired latch drives no PMOS here, so it sets quickly. A at 0.84 um stops a ramp that its comparator has not stopped when the share window opens} 320 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -150 0 0 {name=l9 lab=A}
C {lab_pin.sym} 420 -150 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 420 -180 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 420 -120 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 10 0 0 {name=MNB L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 pd=7.3 as=0.9744 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 10 0 0 {name=l13 lab=B}
C {lab_pin.sym} 420 10 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 420 -20 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 420 40 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 170 0 0 {name=MNC L=0.15 W=2.52 nf=1 mult=1 ad=0.7308 pd=5.62 as=0.7308 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l17 lab=C}
C {lab_pin.sym} 420 170 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 420 140 0 0 {name=l19 lab=Y}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=VSS}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=B}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=C}
C {opin.sym} -400 -40 0 0 {name=p5 lab=Y}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p7 lab=VSS}
