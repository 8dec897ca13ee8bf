v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias from the 10 uA that ib_buf sinks} -400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MB0 L=1.0 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=ib_buf}
C {lab_pin.sym} 20 -600 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=ib_buf}
C {lab_pin.sym} 20 -630 0 0 {name=l4 lab=VDD}
T {10 uA reference diode} 40 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MB1 L=1.0 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l5 lab=ib_buf}
C {lab_pin.sym} 20 -400 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 20 -430 0 0 {name=l8 lab=VDD}
T {1:1 into the sink diode} 40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MB2 L=1.0 W=4.0 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 -230 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 20 -170 0 0 {name=l12 lab=VSS}
T {sink diode, unit of the folded sinks} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MB3 L=1.0 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=l13 lab=ib_buf}
C {lab_pin.sym} 420 -600 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 420 -570 0 0 {name=l15 lab=vbcn}
C {lab_pin.sym} 420 -630 0 0 {name=l16 lab=VDD}
T {1:1 into the cascode diode} 440 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=MB4 L=1.0 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l17 lab=vbcn}
C {lab_pin.sym} 420 -400 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 420 -430 0 0 {name=l19 lab=vbcn}
C {lab_pin.sym} 420 -370 0 0 {name=l20 lab=VSS}
T {low-Vt diode tracks the cascodes, puts the fold near 0.2 V} 440 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MB6 L=1.0 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -600 0 0 {name=l21 lab=vbcp}
C {lab_pin.sym} 820 -600 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 820 -570 0 0 {name=l23 lab=vbcp}
C {lab_pin.sym} 820 -630 0 0 {name=l24 lab=VDD}
T {narrow diode for the PMOS cascode gate} 840 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MB5 L=1.0 W=4.0 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 820 -400 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 820 -430 0 0 {name=l27 lab=vbcp}
C {lab_pin.sym} 820 -370 0 0 {name=l28 lab=VSS}
T {10 uA for the PMOS cascode diode} 840 -410 0 0 0.2 0.2 {}
T {input pair in its own well} -400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MT L=1.0 W=64.0 nf=1 mult=1 ad=18.56 pd=128.58 as=18.56 ps=128.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l29 lab=ib_buf}
C {lab_pin.sym} 20 100 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 20 130 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 20 70 0 0 {name=l32 lab=VDD}
T {40 uA tail, keeps 0.15 V across at 0.77 V in, ss} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=0.5 W=20.0 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=tail}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=fl}
C {lab_pin.sym} 20 270 0 0 {name=l36 lab=tail}
T {wide low-Vt pair, 2 to 3 fF of input capacitance in unity gain} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M2 L=0.5 W=20.0 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 420 300 0 0 {name=l38 lab=tail}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=fr}
C {lab_pin.sym} 420 270 0 0 {name=l40 lab=tail}
T {matched to M1} 440 290 0 0 0.2 0.2 {}
T {folded cascode} -400 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M3 L=1.0 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 20 700 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 20 670 0 0 {name=l43 lab=fl}
C {lab_pin.sym} 20 730 0 0 {name=l44 lab=VSS}
T {40 uA sink, 4 units} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M4 L=1.0 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 420 700 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 420 670 0 0 {name=l47 lab=fr}
C {lab_pin.sym} 420 730 0 0 {name=l48 lab=VSS}
T {matched to M3} 440 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M5 L=1.0 W=24.0 nf=1 mult=1 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l49 lab=vbcn}
C {lab_pin.sym} 20 900 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 20 870 0 0 {name=l51 lab=x}
C {lab_pin.sym} 20 930 0 0 {name=l52 lab=fl}
T {low overdrive so o1 can sit at one Vgs} 40 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 900 0 0 {name=M6 L=1.0 W=24.0 nf=1 mult=1 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l53 lab=vbcn}
C {lab_pin.sym} 420 900 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 420 870 0 0 {name=l55 lab=o1}
C {lab_pin.sym} 420 930 0 0 {name=l56 lab=fr}
T {matched to M5} 440 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M7 L=1.0 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l57 lab=x}
C {lab_pin.sym} 20 1100 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 20 1130 0 0 {name=l59 lab=pl}
C {lab_pin.sym} 20 1070 0 0 {name=l60 lab=VDD}
T {20 uA mirror, gates on x for a low-voltage cascode} 40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=M8 L=1.0 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1100 0 0 {name=l61 lab=x}
C {lab_pin.sym} 420 1100 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 420 1130 0 0 {name=l63 lab=pr}
C {lab_pin.sym} 420 1070 0 0 {name=l64 lab=VDD}
T {matched to M7} 440 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M9 L=1.0 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l65 lab=vbcp}
C {lab_pin.sym} 20 1300 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 20 1330 0 0 {name=l67 lab=x}
C {lab_pin.sym} 20 1270 0 0 {name=l68 lab=pl}
T {mirror cascode} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=M10 L=1.0 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1300 0 0 {name=l69 lab=vbcp}
C {lab_pin.sym} 420 1300 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 420 1330 0 0 {name=l71 lab=o1}
C {lab_pin.sym} 420 1270 0 0 {name=l72 lab=pr}
T {matched to M9} 440 1290 0 0 0.2 0.2 {}
T {output stage and compensation} -400 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MS L=1.0 W=128.0 nf=1 mult=1 ad=37.12 pd=256.58 as=37.12 ps=256.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l73 lab=ib_buf}
C {lab_pin.sym} 20 1600 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 20 1630 0 0 {name=l75 lab=out}
C {lab_pin.sym} 20 1570 0 0 {name=l76 lab=VDD}
T {source for the output stage, 8 units (80 uA); MO sinks the share current on top} 40 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MO L=0.3 W=80.0 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l77 lab=o1}
C {lab_pin.sym} 20 1800 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 20 1770 0 0 {name=l79 lab=out}
C {lab_pin.sym} 20 1830 0 0 {name=l80 lab=VSS}
T {wide for gm against the 1 kOhm load, sinks up to 40 uA of share current} 40 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1800 0 0 {name=RZ W=1.41 L=24.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1770 0 0 {name=l81 lab=o1}
C {lab_pin.sym} 400 1830 0 0 {name=l82 lab=cz}
C {lab_pin.sym} 380 1800 0 0 {name=l83 lab=VSS}
T {about 6 kOhm nulling resistor} 420 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1800 0 0 {name=CC model=cap_mim_m3_1 W=12.05 L=12.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1770 0 0 {name=l84 lab=cz}
C {lab_pin.sym} 700 1830 0 0 {name=l85 lab=out}
T {0.3 pF Miller capacitor} 720 1790 0 0 0.2 0.2 {}
T {power-down pulls every gate to its off rail} -400 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MPD0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l86 lab=en}
C {lab_pin.sym} 20 2100 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 20 2130 0 0 {name=l88 lab=ib_buf}
C {lab_pin.sym} 20 2070 0 0 {name=l89 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 2100 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 2100 0 0 {name=l90 lab=en}
C {lab_pin.sym} 270 2100 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 270 2130 0 0 {name=l92 lab=x}
C {lab_pin.sym} 270 2070 0 0 {name=l93 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 2100 0 0 {name=MPD2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2100 0 0 {name=l94 lab=en}
C {lab_pin.sym} 520 2100 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 520 2130 0 0 {name=l96 lab=vbcp}
C {lab_pin.sym} 520 2070 0 0 {name=l97 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=MND0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2300 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 20 2300 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 2270 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 20 2330 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 2300 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 2300 0 0 {name=l102 lab=enb}
C {lab_pin.sym} 270 2300 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 270 2270 0 0 {name=l104 lab=vbcn}
C {lab_pin.sym} 270 2330 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2300 0 0 {name=MND2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2300 0 0 {name=l106 lab=enb}
C {lab_pin.sym} 520 2300 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 520 2270 0 0 {name=l108 lab=o1}
C {lab_pin.sym} 520 2330 0 0 {name=l109 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib_buf}
C {ipin.sym} -400 200 0 0 {name=p6 lab=inp}
C {ipin.sym} -400 240 0 0 {name=p7 lab=inn}
C {opin.sym} -400 280 0 0 {name=p8 lab=out}
