v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference: two 5 uA units, W/L = 4 for about 0.2 V overdrive, and a cascode replica at 2/15 of the steering width so its drain sits where com does} -80 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MREF1 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=ib_ramp}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=xref}
C {lab_pin.sym} 20 -180 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 10 0 0 {name=MREF2 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 10 0 0 {name=l5 lab=ib_ramp}
C {lab_pin.sym} 20 10 0 0 {name=l6 lab=vdda}
C {lab_pin.sym} 20 40 0 0 {name=l7 lab=xref}
C {lab_pin.sym} 20 -20 0 0 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 170 0 0 {name=MREFC L=0.5 W=1.33 nf=1 mult=1 ad=0.3857 pd=3.24 as=0.3857 ps=3.24 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 170 0 0 {name=l9 lab=vcas}
C {lab_pin.sym} 20 170 0 0 {name=l10 lab=vdda}
C {lab_pin.sym} 20 200 0 0 {name=l11 lab=ib_ramp}
C {lab_pin.sym} 20 140 0 0 {name=l12 lab=xref}
T {output: 15 units for 75 uA (ratio 7.5); L = 3 um keeps the current within 0.2 % over the ramp swing} 320 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=MOUT1 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -150 0 0 {name=l13 lab=ib_ramp}
C {lab_pin.sym} 420 -150 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} 420 -120 0 0 {name=l15 lab=com}
C {lab_pin.sym} 420 -180 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 10 0 0 {name=MOUT2 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 10 0 0 {name=l17 lab=ib_ramp}
C {lab_pin.sym} 420 10 0 0 {name=l18 lab=vdda}
C {lab_pin.sym} 420 40 0 0 {name=l19 lab=com}
C {lab_pin.sym} 420 -20 0 0 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 170 0 0 {name=MOUT3 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l21 lab=ib_ramp}
C {lab_pin.sym} 420 170 0 0 {name=l22 lab=vdda}
C {lab_pin.sym} 420 200 0 0 {name=l23 lab=com}
C {lab_pin.sym} 420 140 0 0 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 330 0 0 {name=MOUT4 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 330 0 0 {name=l25 lab=ib_ramp}
C {lab_pin.sym} 420 330 0 0 {name=l26 lab=vdda}
C {lab_pin.sym} 420 360 0 0 {name=l27 lab=com}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 490 0 0 {name=MOUT5 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l29 lab=ib_ramp}
C {lab_pin.sym} 420 490 0 0 {name=l30 lab=vdda}
C {lab_pin.sym} 420 520 0 0 {name=l31 lab=com}
C {lab_pin.sym} 420 460 0 0 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 650 0 0 {name=MOUT6 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 650 0 0 {name=l33 lab=ib_ramp}
C {lab_pin.sym} 420 650 0 0 {name=l34 lab=vdda}
C {lab_pin.sym} 420 680 0 0 {name=l35 lab=com}
C {lab_pin.sym} 420 620 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 810 0 0 {name=MOUT7 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 810 0 0 {name=l37 lab=ib_ramp}
C {lab_pin.sym} 420 810 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 420 840 0 0 {name=l39 lab=com}
C {lab_pin.sym} 420 780 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 970 0 0 {name=MOUT8 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 970 0 0 {name=l41 lab=ib_ramp}
C {lab_pin.sym} 420 970 0 0 {name=l42 lab=vdda}
C {lab_pin.sym} 420 1000 0 0 {name=l43 lab=com}
C {lab_pin.sym} 420 940 0 0 {name=l44 lab=vdda}
T {output units 9 to 15} 720 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -150 0 0 {name=MOUT9 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l45 lab=ib_ramp}
C {lab_pin.sym} 820 -150 0 0 {name=l46 lab=vdda}
C {lab_pin.sym} 820 -120 0 0 {name=l47 lab=com}
C {lab_pin.sym} 820 -180 0 0 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 10 0 0 {name=MOUT10 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 10 0 0 {name=l49 lab=ib_ramp}
C {lab_pin.sym} 820 10 0 0 {name=l50 lab=vdda}
C {lab_pin.sym} 820 40 0 0 {name=l51 lab=com}
C {lab_pin.sym} 820 -20 0 0 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 170 0 0 {name=MOUT11 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l53 lab=ib_ramp}
C {lab_pin.sym} 820 170 0 0 {name=l54 lab=vdda}
C {lab_pin.sym} 820 200 0 0 {name=l55 lab=com}
C {lab_pin.sym} 820 140 0 0 {name=l56 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 330 0 0 {name=MOUT12 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 330 0 0 {name=l57 lab=ib_ramp}
C {lab_pin.sym} 820 330 0 0 {name=l58 lab=vdda}
C {lab_pin.sym} 820 360 0 0 {name=l59 lab=com}
C {lab_pin.sym} 820 300 0 0 {name=l60 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 490 0 0 {name=MOUT13 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 490 0 0 {name=l61 lab=ib_ramp}
C {lab_pin.sym} 820 490 0 0 {name=l62 lab=vdda}
C {lab_pin.sym} 820 520 0 0 {name=l63 lab=com}
C {lab_pin.sym} 820 460 0 0 {name=l64 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 650 0 0 {name=MOUT14 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 650 0 0 {name=l65 lab=ib_ramp}
C {lab_pin.sym} 820 650 0 0 {name=l66 lab=vdda}
C {lab_pin.sym} 820 680 0 0 {name=l67 lab=com}
C {lab_pin.sym} 820 620 0 0 {name=l68 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 810 0 0 {name=MOUT15 L=3 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 810 0 0 {name=l69 lab=ib_ramp}
C {lab_pin.sym} 820 810 0 0 {name=l70 lab=vdda}
C {lab_pin.sym} 820 840 0 0 {name=l71 lab=com}
C {lab_pin.sym} 820 780 0 0 {name=l72 lab=vdda}
T {steering pair, also the cascode: W/L = 20 saturates at 0.9 V ramp at ss; dump diode W = 4 holds the off branch near 0.6 V} 1120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -150 0 0 {name=MSTR L=0.5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l73 lab=g_ramp}
C {lab_pin.sym} 1220 -150 0 0 {name=l74 lab=vdda}
C {lab_pin.sym} 1220 -120 0 0 {name=l75 lab=ramp}
C {lab_pin.sym} 1220 -180 0 0 {name=l76 lab=com}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 10 0 0 {name=MSTD L=0.5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 10 0 0 {name=l77 lab=g_dump}
C {lab_pin.sym} 1220 10 0 0 {name=l78 lab=vdda}
C {lab_pin.sym} 1220 40 0 0 {name=l79 lab=dump}
C {lab_pin.sym} 1220 -20 0 0 {name=l80 lab=com}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 170 0 0 {name=MDUMP L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l81 lab=dump}
C {lab_pin.sym} 1220 170 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1220 140 0 0 {name=l83 lab=dump}
C {lab_pin.sym} 1220 200 0 0 {name=l84 lab=VSS}
T {vcas reference: diode L = 2 um sets vcas about 1.3 V under VDD at 10 uA; replica of the follower device for its gate} 1520 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -150 0 0 {name=MCASD L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -150 0 0 {name=l85 lab=vcas_ref}
C {lab_pin.sym} 1620 -150 0 0 {name=l86 lab=vdda}
C {lab_pin.sym} 1620 -120 0 0 {name=l87 lab=vcas_ref}
C {lab_pin.sym} 1620 -180 0 0 {name=l88 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 10 0 0 {name=MCASN1 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 10 0 0 {name=l89 lab=vbn}
C {lab_pin.sym} 1620 10 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1620 -20 0 0 {name=l91 lab=vcas_ref}
C {lab_pin.sym} 1620 40 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 170 0 0 {name=MCASN2 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 1620 170 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1620 140 0 0 {name=l95 lab=vcas_ref}
C {lab_pin.sym} 1620 200 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 330 0 0 {name=MFVFRP L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 330 0 0 {name=l97 lab=ib_cmp}
C {lab_pin.sym} 1620 330 0 0 {name=l98 lab=vdda}
C {lab_pin.sym} 1620 360 0 0 {name=l99 lab=vcas_gate}
C {lab_pin.sym} 1620 300 0 0 {name=l100 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 490 0 0 {name=MFVFRN L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 490 0 0 {name=l101 lab=vcas_gate}
C {lab_pin.sym} 1620 490 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1620 460 0 0 {name=l103 lab=vcas_gate}
C {lab_pin.sym} 1620 520 0 0 {name=l104 lab=vcas_ref}
T {flipped follower holds vcas and sinks the gate drivers' charge. Standard-Vt sink, W/L = 1: at ss, 1.62 V, 105 C it takes the follower's bias and that charge with its gate 0.33 V under vdda, at ff, 1.98 V, -40 C its gate sits 0.22 V above vcas so MFVFN stays saturated, and a wider sink (more gate capacitance on vcas_loop) lets the loop ring} 1920 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -150 0 0 {name=MFVFP L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 -150 0 0 {name=l105 lab=ib_cmp}
C {lab_pin.sym} 2020 -150 0 0 {name=l106 lab=vdda}
C {lab_pin.sym} 2020 -120 0 0 {name=l107 lab=vcas_loop}
C {lab_pin.sym} 2020 -180 0 0 {name=l108 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 10 0 0 {name=MFVFN L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 10 0 0 {name=l109 lab=vcas_gate}
C {lab_pin.sym} 2020 10 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 2020 -20 0 0 {name=l111 lab=vcas_loop}
C {lab_pin.sym} 2020 40 0 0 {name=l112 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2000 170 0 0 {name=MFVFS L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 170 0 0 {name=l113 lab=vcas_loop}
C {lab_pin.sym} 2020 170 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 2020 140 0 0 {name=l115 lab=vcas}
C {lab_pin.sym} 2020 200 0 0 {name=l116 lab=VSS}
T {power-down: standard-Vt header W = 80 um (about 25 mV drop) cuts vdda, because low-Vt PMOS leak about 0.6 uA/um at ff, 105 C; minimum pull devices; 0.4 pF on vbp and 1.8 pF on vcas to vdda. vcas goes to VSS, not VDD: the steering drivers sit on VDDT, which is pulled to VSS in power-down, and their PMOS to vcas would forward-bias into that n-well} 2320 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -150 0 0 {name=MOFF L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -150 0 0 {name=l117 lab=en}
C {lab_pin.sym} 2420 -150 0 0 {name=l118 lab=vdda}
C {lab_pin.sym} 2420 -120 0 0 {name=l119 lab=ib_ramp}
C {lab_pin.sym} 2420 -180 0 0 {name=l120 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 10 0 0 {name=MCASOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 10 0 0 {name=l121 lab=enb}
C {lab_pin.sym} 2420 10 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 2420 -20 0 0 {name=l123 lab=vcas}
C {lab_pin.sym} 2420 40 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 170 0 0 {name=MGATEOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 170 0 0 {name=l125 lab=enb}
C {lab_pin.sym} 2420 170 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 2420 140 0 0 {name=l127 lab=vcas_gate}
C {lab_pin.sym} 2420 200 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 330 0 0 {name=MLOOPOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 330 0 0 {name=l129 lab=enb}
C {lab_pin.sym} 2420 330 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 2420 300 0 0 {name=l131 lab=vcas_loop}
C {lab_pin.sym} 2420 360 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 490 0 0 {name=MHDR L=0.35 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 490 0 0 {name=l133 lab=enb}
C {lab_pin.sym} 2420 490 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 2420 520 0 0 {name=l135 lab=vdda}
C {lab_pin.sym} 2420 460 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 650 0 0 {name=MDECB L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 650 0 0 {name=l137 lab=ib_ramp}
C {lab_pin.sym} 2420 650 0 0 {name=l138 lab=vdda}
C {lab_pin.sym} 2420 680 0 0 {name=l139 lab=vdda}
C {lab_pin.sym} 2420 620 0 0 {name=l140 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 810 0 0 {name=MDECC1 L=6 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 810 0 0 {name=l141 lab=vcas}
C {lab_pin.sym} 2420 810 0 0 {name=l142 lab=vdda}
C {lab_pin.sym} 2420 840 0 0 {name=l143 lab=vdda}
C {lab_pin.sym} 2420 780 0 0 {name=l144 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 970 0 0 {name=MDECC2 L=6 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 970 0 0 {name=l145 lab=vcas}
C {lab_pin.sym} 2420 970 0 0 {name=l146 lab=vdda}
C {lab_pin.sym} 2420 1000 0 0 {name=l147 lab=vdda}
C {lab_pin.sym} 2420 940 0 0 {name=l148 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1130 0 0 {name=MDECC3 L=6 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 1130 0 0 {name=l149 lab=vcas}
C {lab_pin.sym} 2420 1130 0 0 {name=l150 lab=vdda}
C {lab_pin.sym} 2420 1160 0 0 {name=l151 lab=vdda}
C {lab_pin.sym} 2420 1100 0 0 {name=l152 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1290 0 0 {name=MDECC4 L=6 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 1290 0 0 {name=l153 lab=vcas}
C {lab_pin.sym} 2420 1290 0 0 {name=l154 lab=vdda}
C {lab_pin.sym} 2420 1320 0 0 {name=l155 lab=vdda}
C {lab_pin.sym} 2420 1260 0 0 {name=l156 lab=vdda}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=enb}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 0 0 0 {name=p6 lab=ib_cmp}
C {iopin.sym} -400 40 0 0 {name=p7 lab=ib_ramp}
C {opin.sym} -400 80 0 0 {name=p8 lab=vdda}
C {ipin.sym} -400 120 0 0 {name=p9 lab=g_ramp}
C {ipin.sym} -400 160 0 0 {name=p10 lab=g_dump}
C {iopin.sym} -400 200 0 0 {name=p11 lab=vcas}
C {iopin.sym} -400 240 0 0 {name=p12 lab=ramp}
