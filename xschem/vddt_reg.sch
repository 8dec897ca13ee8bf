v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ib_reg runs through a replica of the pass and of its follower, so the resting level of drive follows both over the corners} -400 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPR L=0.35 W=1.5 nf=1 mult=2 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=ib_reg}
C {lab_pin.sym} 20 -600 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -630 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -570 0 0 {name=l4 lab=ib_reg}
T {pass replica, L as MPASS, 1.5 um units at its density near 130 uA of load} 40 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MCF L=0.35 W=1.5 nf=1 mult=3 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l5 lab=ib_reg}
C {lab_pin.sym} 20 -400 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 -430 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l8 lab=level}
T {three units feed the follower replica, about 6.5 of the 10 uA} 40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MFR L=0.25 W=15 nf=1 mult=1 ad=4.35 pd=30.58 as=4.35 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=level}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 -230 0 0 {name=l11 lab=level}
C {lab_pin.sym} 20 -170 0 0 {name=l12 lab=ib_reg}
T {follower replica at the density of MF, same source level} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MB1 L=0.35 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l13 lab=ib_reg}
C {lab_pin.sym} 620 -600 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 620 -630 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 620 -570 0 0 {name=l16 lab=nbias}
T {one unit, about 2.4 uA into the NMOS diode} 640 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MB2 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 620 -400 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 620 -430 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 620 -370 0 0 {name=l20 lab=VSS}
T {NMOS unit, small so that nbias charges fast at wake-up} 640 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MT L=0.5 W=1 nf=1 mult=24 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 620 -200 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 620 -230 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 620 -170 0 0 {name=l24 lab=tail_source}
T {Widlar tail, 24 units: about 15 uA at tt, rising with temperature so that the gm of the pair holds} 640 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RT W=1.41 L=16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l25 lab=tail_source}
C {lab_pin.sym} 600 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=VSS}
T {about 4 kOhm, sets the tail current} 620 -10 0 0 0.2 0.2 {}
T {first stage: its gain is set by RL and the replica, its pole near 120 MHz by RL and the drive node} -400 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=0.25 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l28 lab=fb}
C {lab_pin.sym} 20 300 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 20 270 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=tail}
T {low-Vt pair, W/L = 40 for gm with little drain capacitance on drive} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2 L=0.25 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l32 lab=VREF}
C {lab_pin.sym} 420 300 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 420 270 0 0 {name=l34 lab=drive}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=tail}
T {matched to M1; the only load on VREF} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MX L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l36 lab=mirror}
C {lab_pin.sym} 20 500 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 20 470 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=l39 lab=mirror}
T {1:1 mirror, 6 um wide: at 2 um its output resistance at ff cost a third of the first-stage gain} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MY L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l40 lab=mirror}
C {lab_pin.sym} 420 500 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 420 470 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 420 530 0 0 {name=l43 lab=drive}
T {matched to MX} 440 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=RL W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 470 0 0 {name=l44 lab=drive}
C {lab_pin.sym} 800 530 0 0 {name=l45 lab=level}
C {lab_pin.sym} 780 500 0 0 {name=l46 lab=VSS}
T {about 50 kOhm: first-stage gain near 7 at tt} 820 490 0 0 0.2 0.2 {}
T {the pass gate is driven by a follower from VDD, so it follows VDD and its pole stays near 200 MHz} -400 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MF L=0.25 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l47 lab=drive}
C {lab_pin.sym} 20 800 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 20 770 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l50 lab=gate}
T {low-Vt follower, keeps drive under VDD at ff with 20 uA of load} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MS L=0.5 W=1 nf=1 mult=3 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 420 800 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 420 770 0 0 {name=l53 lab=gate}
C {lab_pin.sym} 420 830 0 0 {name=l54 lab=VSS}
T {three units, about 7 uA into the 0.15 pF of the pass gate} 440 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPASS L=0.35 W=80 nf=4 mult=1 ad=23.2 pd=162.32 as=23.2 ps=162.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l55 lab=gate}
C {lab_pin.sym} 820 800 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 820 770 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 820 830 0 0 {name=l58 lab=VDDT}
T {standard-Vt, 80 um: still saturated with 0.18 V across at ss and 250 uA, under 1 nA off at ff} 840 790 0 0 0.2 0.2 {}
T {divider: 16 equal units of about 22 kOhm, 5 over 11, for 1.4545 times VREF at 4 uA} -400 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=RD0 W=0.35 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1070 0 0 {name=l59 lab=VDDT}
C {lab_pin.sym} 0 1130 0 0 {name=l60 lab=div1}
C {lab_pin.sym} -20 1100 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1100 0 0 {name=RD1 W=0.35 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1070 0 0 {name=l62 lab=div1}
C {lab_pin.sym} 200 1130 0 0 {name=l63 lab=div2}
C {lab_pin.sym} 180 1100 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1100 0 0 {name=RD2 W=0.35 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1070 0 0 {name=l65 lab=div2}
C {lab_pin.sym} 400 1130 0 0 {name=l66 lab=div3}
C {lab_pin.sym} 380 1100 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1100 0 0 {name=RD3 W=0.35 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1070 0 0 {name=l68 lab=div3}
C {lab_pin.sym} 600 1130 0 0 {name=l69 lab=div4}
C {lab_pin.sym} 580 1100 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1100 0 0 {name=RD4 W=0.35 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1070 0 0 {name=l71 lab=div4}
C {lab_pin.sym} 800 1130 0 0 {name=l72 lab=fb}
C {lab_pin.sym} 780 1100 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1100 0 0 {name=RD5 W=0.35 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1070 0 0 {name=l74 lab=fb}
C {lab_pin.sym} 1000 1130 0 0 {name=l75 lab=div5}
C {lab_pin.sym} 980 1100 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1100 0 0 {name=RD6 W=0.35 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1070 0 0 {name=l77 lab=div5}
C {lab_pin.sym} 1200 1130 0 0 {name=l78 lab=div6}
C {lab_pin.sym} 1180 1100 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 1100 0 0 {name=RD7 W=0.35 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1070 0 0 {name=l80 lab=div6}
C {lab_pin.sym} 1400 1130 0 0 {name=l81 lab=div7}
C {lab_pin.sym} 1380 1100 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=RD8 W=0.35 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 0 {name=l83 lab=div7}
C {lab_pin.sym} 0 1330 0 0 {name=l84 lab=div8}
C {lab_pin.sym} -20 1300 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1300 0 0 {name=RD9 W=0.35 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1270 0 0 {name=l86 lab=div8}
C {lab_pin.sym} 200 1330 0 0 {name=l87 lab=div9}
C {lab_pin.sym} 180 1300 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1300 0 0 {name=RD10 W=0.35 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1270 0 0 {name=l89 lab=div9}
C {lab_pin.sym} 400 1330 0 0 {name=l90 lab=div10}
C {lab_pin.sym} 380 1300 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1300 0 0 {name=RD11 W=0.35 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1270 0 0 {name=l92 lab=div10}
C {lab_pin.sym} 600 1330 0 0 {name=l93 lab=div11}
C {lab_pin.sym} 580 1300 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1300 0 0 {name=RD12 W=0.35 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1270 0 0 {name=l95 lab=div11}
C {lab_pin.sym} 800 1330 0 0 {name=l96 lab=div12}
C {lab_pin.sym} 780 1300 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1300 0 0 {name=RD13 W=0.35 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1270 0 0 {name=l98 lab=div12}
C {lab_pin.sym} 1000 1330 0 0 {name=l99 lab=div13}
C {lab_pin.sym} 980 1300 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1300 0 0 {name=RD14 W=0.35 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l101 lab=div13}
C {lab_pin.sym} 1200 1330 0 0 {name=l102 lab=div14}
C {lab_pin.sym} 1180 1300 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 1300 0 0 {name=RD15 W=0.35 L=21.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1270 0 0 {name=l104 lab=div14}
C {lab_pin.sym} 1400 1330 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1380 1300 0 0 {name=l106 lab=VSS}
T {unit, W = 0.35 um, head resistance equal in every unit} 1640 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1300 0 0 {name=CFF model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l107 lab=VDDT}
C {lab_pin.sym} 1700 1330 0 0 {name=l108 lab=fb}
T {32 fF over the top five units flattens the divider against the gate of M1} 1720 1290 0 0 0.2 0.2 {}
T {output capacitor, the loop's dominant pole} -400 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MDEC L=10 W=30 nf=1 mult=17 ad=8.7 pd=60.58 as=8.7 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l109 lab=VDDT}
C {lab_pin.sym} 20 1600 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 20 1570 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 20 1630 0 0 {name=l112 lab=VSS}
T {17 units of 300 um2 gate oxide, about 40 pF, no leakage path in power-down} 40 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1600 0 0 {name=CMIM model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l113 lab=VDDT}
C {lab_pin.sym} 600 1630 0 0 {name=l114 lab=VSS}
T {five 30 um squares, about 9 pF, over the MOS array} 620 1590 0 0 0.2 0.2 {}
T {power-down pulls every gate to its off rail and VDDT to VSS} -400 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MPD0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1900 0 0 {name=l115 lab=en}
C {lab_pin.sym} 20 1900 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 20 1870 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 20 1930 0 0 {name=l118 lab=ib_reg}
C {sky130_fd_pr/pfet_01v8.sym} 250 1900 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 1900 0 0 {name=l119 lab=en}
C {lab_pin.sym} 270 1900 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 270 1870 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 270 1930 0 0 {name=l122 lab=mirror}
C {sky130_fd_pr/pfet_01v8.sym} 500 1900 0 0 {name=MPD2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1900 0 0 {name=l123 lab=en}
C {lab_pin.sym} 520 1900 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 520 1870 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 520 1930 0 0 {name=l126 lab=drive}
C {sky130_fd_pr/pfet_01v8.sym} 750 1900 0 0 {name=MPD3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 1900 0 0 {name=l127 lab=en}
C {lab_pin.sym} 770 1900 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 770 1870 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 770 1930 0 0 {name=l130 lab=gate}
T {minimum size, they only hold a level} 40 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2150 0 0 {name=MND0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2150 0 0 {name=l131 lab=enb}
C {lab_pin.sym} 20 2150 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 20 2120 0 0 {name=l133 lab=nbias}
C {lab_pin.sym} 20 2180 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 2150 0 0 {name=MND1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 2150 0 0 {name=l135 lab=enb}
C {lab_pin.sym} 270 2150 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 270 2120 0 0 {name=l137 lab=VDDT}
C {lab_pin.sym} 270 2180 0 0 {name=l138 lab=VSS}
T {1 um: empties the output capacitor and holds VDDT at VSS against the pass leakage} 290 2140 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {ipin.sym} -400 160 0 0 {name=p5 lab=enb}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ib_reg}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDDT}
