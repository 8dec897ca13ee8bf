v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {share switch: low-Vt, W = 8 um; its gate sits one VDD above vres, so tau with the ramp node is under 20 ps at ss. No dummy, because its injected charge hardly changes over the range} -80 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=MSW L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=boost}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -180 0 0 {name=l3 lab=ramp}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vres}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 10 0 0 {name=CRAMP model=cap_mim_m3_1 W=9.05 L=9.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -20 0 0 {name=l5 lab=ramp}
C {lab_pin.sym} 0 40 0 0 {name=l6 lab=VSS}
T {ramp capacitor, 9.05 um square, so the ramp node totals about 185 fF at tt} -80 80 0 0 0.2 0.2 {}
T {bootstrap capacitor, 10.5 um square (about 220 fF), about ten times the boost node; charged to VDD while share is low} 320 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -150 0 0 {name=CBOOT model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=l7 lab=top}
C {lab_pin.sym} 400 -120 0 0 {name=l8 lab=bot}
C {sky130_fd_pr/nfet_01v8.sym} 400 10 0 0 {name=MBOT L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 10 0 0 {name=l9 lab=share_b}
C {lab_pin.sym} 420 10 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 420 -20 0 0 {name=l11 lab=bot}
C {lab_pin.sym} 420 40 0 0 {name=l12 lab=VSS}
T {bottom plate pull-down, W = 4 um, so the plate follows the boost node down at turn-off} 320 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 170 0 0 {name=CBOT model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 140 0 0 {name=l13 lab=bot}
C {lab_pin.sym} 400 200 0 0 {name=l14 lab=VSS}
T {bottom plate load, 6 um square (about 70 fF): the boost node's first charge comes off the floating capacitor, and this keeps the plate from swinging far below VSS before MIN conducts} 320 240 0 0 0.2 0.2 {}
T {charge path: standard-Vt PMOS with its n-well on the top plate, off while the gate is boosted} 720 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MCHG L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l15 lab=boost}
C {lab_pin.sym} 820 -150 0 0 {name=l16 lab=top}
C {lab_pin.sym} 820 -120 0 0 {name=l17 lab=top}
C {lab_pin.sym} 820 -180 0 0 {name=l18 lab=VDD}
T {input device puts vres on the bottom plate; it sees VDD at most} 720 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 10 0 0 {name=MIN L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 10 0 0 {name=l19 lab=boost}
C {lab_pin.sym} 820 10 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 820 -20 0 0 {name=l21 lab=vres}
C {lab_pin.sym} 820 40 0 0 {name=l22 lab=bot}
T {boost PMOS: MXNA joins its gate to the bottom plate, so it sees exactly the capacitor voltage. MXNA is gated by share, so the boost node starts to rise while share_b still holds it down for some 0.1 ns; that costs a few percent of the capacitor charge and closes the switch about 0.1 ns sooner at ss. MXNA is 2 um so that it holds xg near the bottom plate against MXP, which conducts at ff with its gate at VDDT: at 1 um the switch's drive followed vres there and share_injection read up to 0.11 LSB at ff. Its gate overlap kicks xg above VDD as share rises, about 10 mV more than at 1 um at ss. MBST is 4 um so the boost node rises in about 0.1 ns at ss} 1120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MBST L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l23 lab=xg}
C {lab_pin.sym} 1220 -150 0 0 {name=l24 lab=top}
C {lab_pin.sym} 1220 -120 0 0 {name=l25 lab=boost}
C {lab_pin.sym} 1220 -180 0 0 {name=l26 lab=top}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 10 0 0 {name=MXNA L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 10 0 0 {name=l27 lab=share}
C {lab_pin.sym} 1220 10 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1220 -20 0 0 {name=l29 lab=xg}
C {lab_pin.sym} 1220 40 0 0 {name=l30 lab=bot}
C {sky130_fd_pr/pfet_01v8.sym} 1200 330 0 0 {name=MXP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 330 0 0 {name=l35 lab=share}
C {lab_pin.sym} 1220 330 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1220 360 0 0 {name=l37 lab=xg}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=VDD}
T {xg is pulled to VDD by MXP while share is low, so it never floats. Standard-Vt, so a gate at VDDT leaves it off at ss and tt; at ff, with VDDT at 1.45 V and VDD at 1.98 V, it conducts against MXNA, which is sized to hold xg near the bottom plate in the share window} 1120 400 0 0 0.2 0.2 {}
T {boost pull-down: the cascode gate on VDD keeps the lower device within VDD when the node is boosted. 4 um over 2 um, so boost falls faster and the moment the switch opens moves less with the code: with half this size the start voltage bent by 0.31 LSB over the range, with this size by 0.15 LSB (core_linearity, tt)} 1520 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -150 0 0 {name=MCAS L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -150 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1620 -150 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1620 -180 0 0 {name=l45 lab=boost}
C {lab_pin.sym} 1620 -120 0 0 {name=l46 lab=mid}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 10 0 0 {name=MOFF L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 10 0 0 {name=l47 lab=share_b}
C {lab_pin.sym} 1620 10 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1620 -20 0 0 {name=l49 lab=mid}
C {lab_pin.sym} 1620 40 0 0 {name=l50 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=share}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=share_b}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=ramp}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vres}
