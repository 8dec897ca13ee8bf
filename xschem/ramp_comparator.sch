v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: 1:1 copy of ib_cmp into the vbn diode; NMOS units of 10 uA, W/L = 8 for 0.1 V overdrive} -80 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MCBD L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=ib_cmp}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=ib_cmp}
C {lab_pin.sym} 20 -180 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 10 0 0 {name=MCBC L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 10 0 0 {name=l5 lab=ib_cmp}
C {lab_pin.sym} 20 10 0 0 {name=l6 lab=vdda}
C {lab_pin.sym} 20 40 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 20 -20 0 0 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 170 0 0 {name=MCBN L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 170 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 20 170 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 140 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 330 0 0 {name=MCOFF L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 330 0 0 {name=l13 lab=en}
C {lab_pin.sym} 20 330 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} 20 360 0 0 {name=l15 lab=ib_cmp}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 490 0 0 {name=MNOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 490 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 20 490 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 20 460 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 20 520 0 0 {name=l20 lab=VSS}
T {preamp: low-Vt pair W = 2 um (smallest that keeps 0.12 V on the tail at ss), diode loads with 5 uA bleeders so they never starve} 320 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 0 {name=MIN1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -150 0 0 {name=l21 lab=ramp}
C {lab_pin.sym} 420 -150 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 420 -180 0 0 {name=l23 lab=d1}
C {lab_pin.sym} 420 -120 0 0 {name=l24 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 10 0 0 {name=MIN2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 10 0 0 {name=l25 lab=vth}
C {lab_pin.sym} 420 10 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 420 -20 0 0 {name=l27 lab=d2}
C {lab_pin.sym} 420 40 0 0 {name=l28 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -70 0 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -70 0 0 {name=leq1 lab=eq}
C {lab_pin.sym} 580 -100 0 0 {name=leq2 lab=d1}
C {lab_pin.sym} 580 -40 0 0 {name=leq3 lab=d2}
C {lab_pin.sym} 580 -70 0 0 {name=leq4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 170 0 0 {name=MLD1 L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 420 170 0 0 {name=l30 lab=vdda}
C {lab_pin.sym} 420 200 0 0 {name=l31 lab=d1}
C {lab_pin.sym} 420 140 0 0 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 330 0 0 {name=MLD2 L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 330 0 0 {name=l33 lab=d2}
C {lab_pin.sym} 420 330 0 0 {name=l34 lab=vdda}
C {lab_pin.sym} 420 360 0 0 {name=l35 lab=d2}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 490 0 0 {name=MBLD1 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 420 490 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 420 460 0 0 {name=l39 lab=d1}
C {lab_pin.sym} 420 520 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 650 0 0 {name=MBLD2 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 650 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 420 650 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 420 620 0 0 {name=l43 lab=d2}
C {lab_pin.sym} 420 680 0 0 {name=l44 lab=VSS}
T {tail: four 10 uA units} 720 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -150 0 0 {name=MTAIL1 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 820 -150 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 820 -180 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 820 -120 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 10 0 0 {name=MTAIL2 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 10 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 820 10 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 820 -20 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 820 40 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 170 0 0 {name=MTAIL3 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 820 170 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 820 140 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 820 200 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 330 0 0 {name=MTAIL4 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 330 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 820 330 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 820 360 0 0 {name=l60 lab=VSS}
T {second stage mirrors the loads twice into out2; cmp carries about 45 fF, which one inverter took 0.3 ns to lift, so the output is a chain of inverters on vddt_out, a 16 um standard-Vt header that opens in power-down} 1120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -150 0 0 {name=MS2P1 L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l61 lab=d1}
C {lab_pin.sym} 1220 -150 0 0 {name=l62 lab=vdda}
C {lab_pin.sym} 1220 -120 0 0 {name=l63 lab=n1}
C {lab_pin.sym} 1220 -180 0 0 {name=l64 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 10 0 0 {name=MS2N1 L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 10 0 0 {name=l65 lab=n1}
C {lab_pin.sym} 1220 10 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1220 -20 0 0 {name=l67 lab=n1}
C {lab_pin.sym} 1220 40 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 170 0 0 {name=MS2P2 L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l69 lab=d2}
C {lab_pin.sym} 1220 170 0 0 {name=l70 lab=vdda}
C {lab_pin.sym} 1220 200 0 0 {name=l71 lab=out2}
C {lab_pin.sym} 1220 140 0 0 {name=l72 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 330 0 0 {name=MS2N2 L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 330 0 0 {name=l73 lab=n1}
C {lab_pin.sym} 1220 330 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l75 lab=out2}
C {lab_pin.sym} 1220 360 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 490 0 0 {name=MS2OFF L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 490 0 0 {name=l77 lab=en}
C {lab_pin.sym} 1220 490 0 0 {name=l78 lab=vdda}
C {lab_pin.sym} 1220 520 0 0 {name=l79 lab=out2}
C {lab_pin.sym} 1220 460 0 0 {name=l80 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 650 0 0 {name=MCMPOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 650 0 0 {name=l81 lab=enb}
C {lab_pin.sym} 1220 650 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1220 620 0 0 {name=l83 lab=cmp}
C {lab_pin.sym} 1220 680 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 810 0 0 {name=MOUTH L=0.35 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 810 0 0 {name=l85 lab=enb}
C {lab_pin.sym} 1220 810 0 0 {name=l86 lab=VDDT}
C {lab_pin.sym} 1220 840 0 0 {name=l87 lab=vddt_out}
C {lab_pin.sym} 1220 780 0 0 {name=l88 lab=VDDT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 970 0 0 {name=MOUTP L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 970 0 0 {name=l89 lab=out2}
C {lab_pin.sym} 1220 970 0 0 {name=l90 lab=VDDT}
C {lab_pin.sym} 1220 1000 0 0 {name=l91 lab=out3}
C {lab_pin.sym} 1220 940 0 0 {name=l92 lab=vddt_out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1130 0 0 {name=MOUTN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1130 0 0 {name=l93 lab=out2}
C {lab_pin.sym} 1220 1130 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1220 1100 0 0 {name=l95 lab=out3}
C {lab_pin.sym} 1220 1160 0 0 {name=l96 lab=VSS}
T {out2 drives one light inverter (out3), so that it sees little load; out4 falls on a 3 um NMOS and feeds two drivers, cmp (6 um PMOS, about 45 fF of logic) and stop (3 um PMOS, the dump pull-down in the steering driver); cmp must still fall well inside the share window, so the pull-downs are 2 um and 1 um} 1120 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1290 0 0 {name=MOUT2P L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1290 0 0 {name=lMOUT2Pg lab=out3}
C {lab_pin.sym} 1220 1290 0 0 {name=lMOUT2Pb lab=VDDT}
C {lab_pin.sym} 1220 1320 0 0 {name=lMOUT2Pd lab=out4}
C {lab_pin.sym} 1220 1260 0 0 {name=lMOUT2Ps lab=vddt_out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1450 0 0 {name=MOUT2N L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1450 0 0 {name=lMOUT2Ng lab=out3}
C {lab_pin.sym} 1220 1450 0 0 {name=lMOUT2Nb lab=VSS}
C {lab_pin.sym} 1220 1420 0 0 {name=lMOUT2Nd lab=out4}
C {lab_pin.sym} 1220 1480 0 0 {name=lMOUT2Ns lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1610 0 0 {name=MOUT3P L=0.35 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1610 0 0 {name=lMOUT3Pg lab=out4}
C {lab_pin.sym} 1220 1610 0 0 {name=lMOUT3Pb lab=VDDT}
C {lab_pin.sym} 1220 1640 0 0 {name=lMOUT3Pd lab=cmp}
C {lab_pin.sym} 1220 1580 0 0 {name=lMOUT3Ps lab=vddt_out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1770 0 0 {name=MOUT3N L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1770 0 0 {name=lMOUT3Ng lab=out4}
C {lab_pin.sym} 1220 1770 0 0 {name=lMOUT3Nb lab=VSS}
C {lab_pin.sym} 1220 1740 0 0 {name=lMOUT3Nd lab=cmp}
C {lab_pin.sym} 1220 1800 0 0 {name=lMOUT3Ns lab=VSS}
T {the inner output nodes are held low in power-down like cmp} 1120 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1950 0 0 {name=MOUT3OFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1950 0 0 {name=lMOUT3OFFg lab=enb}
C {lab_pin.sym} 1220 1950 0 0 {name=lMOUT3OFFb lab=VSS}
C {lab_pin.sym} 1220 1920 0 0 {name=lMOUT3OFFd lab=out3}
C {lab_pin.sym} 1220 1980 0 0 {name=lMOUT3OFFs lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2110 0 0 {name=MOUT4OFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 2110 0 0 {name=lMOUT4OFFg lab=enb}
C {lab_pin.sym} 1220 2110 0 0 {name=lMOUT4OFFb lab=VSS}
C {lab_pin.sym} 1220 2080 0 0 {name=lMOUT4OFFd lab=out4}
C {lab_pin.sym} 1220 2140 0 0 {name=lMOUT4OFFs lab=VSS}
T {out2 reset: out2 is held at vdda, its rest with the ramp below vth, for the whole share window, and out3 is pulled low while eq is high. At ss the bootstrapped switch takes about 0.35 ns to close, so a reset on eq alone let the preamp pull cmp up again and cmp fell after CLK rise. MRESET is standard-Vt, because its gate only reaches VDDT and a low-Vt device would leak into out2 at ff} 720 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1450 0 0 {name=MOUT3RST L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 1450 0 0 {name=lMOUT3RSTg lab=eq}
C {lab_pin.sym} 820 1450 0 0 {name=lMOUT3RSTb lab=VSS}
C {lab_pin.sym} 820 1420 0 0 {name=lMOUT3RSTd lab=out3}
C {lab_pin.sym} 820 1480 0 0 {name=lMOUT3RSTs lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1770 0 0 {name=MRESET L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1770 0 0 {name=lMRESETg lab=share_b}
C {lab_pin.sym} 820 1770 0 0 {name=lMRESETb lab=vdda}
C {lab_pin.sym} 820 1800 0 0 {name=lMRESETd lab=out2}
C {lab_pin.sym} 820 1740 0 0 {name=lMRESETs lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1290 0 0 {name=MSTOPP L=0.35 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 0 {name=lMSTOPPg lab=out4}
C {lab_pin.sym} 1620 1290 0 0 {name=lMSTOPPb lab=VDDT}
C {lab_pin.sym} 1620 1320 0 0 {name=lMSTOPPd lab=stop}
C {lab_pin.sym} 1620 1260 0 0 {name=lMSTOPPs lab=vddt_out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1450 0 0 {name=MSTOPN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1450 0 0 {name=lMSTOPNg lab=out4}
C {lab_pin.sym} 1620 1450 0 0 {name=lMSTOPNb lab=VSS}
C {lab_pin.sym} 1620 1420 0 0 {name=lMSTOPNd lab=stop}
C {lab_pin.sym} 1620 1480 0 0 {name=lMSTOPNs lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1610 0 0 {name=MSTOPOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1610 0 0 {name=lMSTOPOFFg lab=enb}
C {lab_pin.sym} 1620 1610 0 0 {name=lMSTOPOFFb lab=VSS}
C {lab_pin.sym} 1620 1580 0 0 {name=lMSTOPOFFd lab=stop}
C {lab_pin.sym} 1620 1640 0 0 {name=lMSTOPOFFs lab=VSS}
T {vth decoupling, 1.5 pF of gate oxide, inverted at 0.96 V} 1520 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -150 0 0 {name=MVTH1 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -150 0 0 {name=l97 lab=vth}
C {lab_pin.sym} 1620 -150 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1620 -180 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1620 -120 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 10 0 0 {name=MVTH2 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 10 0 0 {name=l101 lab=vth}
C {lab_pin.sym} 1620 10 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1620 -20 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1620 40 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 170 0 0 {name=MVTH3 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l105 lab=vth}
C {lab_pin.sym} 1620 170 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1620 140 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 330 0 0 {name=MVTH4 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 330 0 0 {name=l109 lab=vth}
C {lab_pin.sym} 1620 330 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1620 360 0 0 {name=l112 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VDDT}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=enb}
C {ipin.sym} -400 0 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p7 lab=ib_cmp}
C {ipin.sym} -400 80 0 0 {name=p8 lab=ramp}
C {ipin.sym} -400 120 0 0 {name=p9 lab=vth}
C {opin.sym} -400 160 0 0 {name=p10 lab=vbn}
C {opin.sym} -400 200 0 0 {name=p11 lab=cmp}
C {ipin.sym} -400 240 0 0 {name=p12 lab=eq}
C {opin.sym} -400 280 0 0 {name=p13 lab=stop}
C {ipin.sym} -400 320 0 0 {name=p14 lab=share_b}
