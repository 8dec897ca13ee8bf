v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local inverters on VDDT: ramp_off for the dump side and the g_ramp PMOS, stop_n for the early cut and the g_dump PMOS} -80 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MINVP L=0.35 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=ramp_on}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=VDDT}
C {lab_pin.sym} 20 -180 0 0 {name=l3 lab=VDDT}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=ramp_off}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 10 0 0 {name=MINVN L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 10 0 0 {name=l5 lab=ramp_on}
C {lab_pin.sym} 20 10 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 -20 0 0 {name=l7 lab=ramp_off}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 170 0 0 {name=MSINVP L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 170 0 0 {name=l9 lab=stop}
C {lab_pin.sym} 20 170 0 0 {name=l10 lab=VDDT}
C {lab_pin.sym} 20 140 0 0 {name=l11 lab=VDDT}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=stop_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 330 0 0 {name=MSINVN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 330 0 0 {name=l13 lab=stop}
C {lab_pin.sym} 20 330 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l15 lab=stop_n}
C {lab_pin.sym} 20 360 0 0 {name=l16 lab=VSS}
T {g_ramp swings from vcas to VDDT, which at 1.45 V is the off level above com (1.25 to 1.40 V). At ff vcas sits at 0.7 V and an NMOS gated by ramp_on conducts only near the top of its swing, so MRAMPN is 8 um and the 3 um PMOS MRAMPD, on ramp_off, first takes g_ramp down to about vcas plus a threshold. MRAMPP (4 um) cuts the ramp device off when ramp_on falls; MCUT (1.5 um, stop_n) starts the cut one gate after stop and is weak enough that the dump conducts first} 320 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 0 {name=MRAMPN L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -150 0 0 {name=l17 lab=ramp_on}
C {lab_pin.sym} 420 -150 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 420 -180 0 0 {name=l19 lab=g_ramp}
C {lab_pin.sym} 420 -120 0 0 {name=l20 lab=vcas}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 10 0 0 {name=MRAMPD L=0.35 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 10 0 0 {name=l21 lab=ramp_off}
C {lab_pin.sym} 420 10 0 0 {name=l22 lab=VDDT}
C {lab_pin.sym} 420 -20 0 0 {name=l23 lab=g_ramp}
C {lab_pin.sym} 420 40 0 0 {name=l24 lab=vcas}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 170 0 0 {name=MRAMPP L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l25 lab=ramp_on}
C {lab_pin.sym} 420 170 0 0 {name=l26 lab=VDDT}
C {lab_pin.sym} 420 140 0 0 {name=l27 lab=VDDT}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=g_ramp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 330 0 0 {name=MCUT L=0.35 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 330 0 0 {name=l29 lab=stop_n}
C {lab_pin.sym} 420 330 0 0 {name=l30 lab=VDDT}
C {lab_pin.sym} 420 300 0 0 {name=l31 lab=VDDT}
C {lab_pin.sym} 420 360 0 0 {name=l32 lab=g_ramp}
T {g_dump: MDUMPP is weak (1 um, L = 0.4 um), so the dump turns off after the ramp device is on; at ff the 1.45 V PMOS is strong against the NMOS side and a shorter channel let com rise at the ramp start. At the stop MSTOP (8 um, stop) and MSTOPD (3 um PMOS, stop_n) pull g_dump to vcas, the PMOS for ff, where vcas leaves the NMOS little drive} 720 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -150 0 0 {name=MDUMPP L=0.4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l33 lab=ramp_off}
C {lab_pin.sym} 820 -150 0 0 {name=l34 lab=VDDT}
C {lab_pin.sym} 820 -180 0 0 {name=l35 lab=VDDT}
C {lab_pin.sym} 820 -120 0 0 {name=l36 lab=g_dump}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 10 0 0 {name=MDUMPN L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 10 0 0 {name=l37 lab=ramp_off}
C {lab_pin.sym} 820 10 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 820 -20 0 0 {name=l39 lab=g_dump}
C {lab_pin.sym} 820 40 0 0 {name=l40 lab=vcas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 170 0 0 {name=MSTOP L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l41 lab=stop}
C {lab_pin.sym} 820 170 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 820 140 0 0 {name=l43 lab=g_dump}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=vcas}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 330 0 0 {name=MSTOPD L=0.35 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 330 0 0 {name=l45 lab=stop_n}
C {lab_pin.sym} 820 330 0 0 {name=l46 lab=VDDT}
C {lab_pin.sym} 820 300 0 0 {name=l47 lab=g_dump}
C {lab_pin.sym} 820 360 0 0 {name=l48 lab=vcas}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VDDT}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vcas}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=ramp_on}
C {opin.sym} -400 0 0 0 {name=p6 lab=g_ramp}
C {opin.sym} -400 40 0 0 {name=p7 lab=g_dump}
C {ipin.sym} -400 80 0 0 {name=p8 lab=stop}
