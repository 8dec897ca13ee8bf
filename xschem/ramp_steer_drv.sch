v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp_on inverter on VDDT; g_dump lags g_ramp by this stage, so the source is never left open at ramp start. PMOS W = 2 so that at the stop g_dump reaches vcas before g_ramp cuts the ramp device off} -80 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MINVP L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=ramp_on}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=VDDT}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=ramp_off}
C {lab_pin.sym} 20 -180 0 0 {name=l4 lab=VDDT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 10 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 10 0 0 {name=l5 lab=ramp_on}
C {lab_pin.sym} 20 10 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 -20 0 0 {name=l7 lab=ramp_off}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=VSS}
T {gate drivers swing VDD to vcas: strong NMOS (W = 4) turns a steering device on within 0.1 ns, weaker PMOS turns it off later, so both hand over make-before-break. The g_ramp PMOS is W = 1.5 (g_dump W = 1). At W = 3 it cut the ramp device off before g_dump came down, and com rose by up to 0.2 V} 320 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=MRAMPP L=0.35 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -150 0 0 {name=l9 lab=ramp_on}
C {lab_pin.sym} 420 -150 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -120 0 0 {name=l11 lab=g_ramp}
C {lab_pin.sym} 420 -180 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 10 0 0 {name=MRAMPN L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 10 0 0 {name=l13 lab=ramp_on}
C {lab_pin.sym} 420 10 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 420 -20 0 0 {name=l15 lab=g_ramp}
C {lab_pin.sym} 420 40 0 0 {name=l16 lab=vcas}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 170 0 0 {name=MDUMPP L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l17 lab=ramp_off}
C {lab_pin.sym} 420 170 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l19 lab=g_dump}
C {lab_pin.sym} 420 140 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 330 0 0 {name=MDUMPN L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 330 0 0 {name=l21 lab=ramp_off}
C {lab_pin.sym} 420 330 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l23 lab=g_dump}
C {lab_pin.sym} 420 360 0 0 {name=l24 lab=vcas}
T {stop, a lightly loaded copy of cmp, pulls g_dump to vcas while cmp is still pulling ramp_on down, so the dump conducts before g_ramp rises. W = 8 because vcas sits at 0.7 V at ff and leaves this gate little drive} 320 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 490 0 0 {name=MSTOP L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=lMSTOPg lab=stop}
C {lab_pin.sym} 420 490 0 0 {name=lMSTOPb lab=VSS}
C {lab_pin.sym} 420 460 0 0 {name=lMSTOPd lab=g_dump}
C {lab_pin.sym} 420 520 0 0 {name=lMSTOPs lab=vcas}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VDDT}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vcas}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=ramp_on}
C {opin.sym} -400 0 0 0 {name=p6 lab=g_ramp}
C {opin.sym} -400 40 0 0 {name=p7 lab=g_dump}
C {ipin.sym} -400 80 0 0 {name=p8 lab=stop}
