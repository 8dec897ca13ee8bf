v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {share switch W = 24 um for about 0.5 kOhm at 0.77 V, ss; half-size dummy; MIM of 7.9 um square (130 fF) so the node totals about 185 fF at tt} -80 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=MSW L=0.15 W=24 nf=1 mult=1 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=share}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -180 0 0 {name=l3 lab=ramp}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vres}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 10 0 0 {name=MDUM L=0.15 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 10 0 0 {name=l5 lab=share_b}
C {lab_pin.sym} 20 10 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 -20 0 0 {name=l7 lab=ramp}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 170 0 0 {name=CCRAMP model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 140 0 0 {name=l9 lab=ramp}
C {lab_pin.sym} 0 200 0 0 {name=l10 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=share}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=share_b}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=ramp}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vres}
