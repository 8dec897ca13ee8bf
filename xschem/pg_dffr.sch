v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock phases, minimum size, the flop runs at 125 MHz} -40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPC1 L=0.35 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPC2 L=0.35 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=ckb}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=ckb}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
T {master input gate, open while CLK is low} -40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=m}
C {lab_pin.sym} 20 330 0 0 {name=l18 lab=D}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=ckb}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 300 0 0 {name=MPT1 L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l21 lab=m}
C {lab_pin.sym} 280 270 0 0 {name=l22 lab=D}
C {lab_pin.sym} 240 300 0 0 {name=l23 lab=ck}
C {lab_pin.sym} 280 300 0 0 {name=l24 lab=VDD}
T {master NOR with reset, minimum size} -40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPM1 L=0.35 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l25 lab=mmid}
C {lab_pin.sym} 20 570 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l27 lab=R}
C {lab_pin.sym} 20 600 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MPM2 L=0.35 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l29 lab=mq}
C {lab_pin.sym} 280 570 0 0 {name=l30 lab=mmid}
C {lab_pin.sym} 240 600 0 0 {name=l31 lab=m}
C {lab_pin.sym} 280 600 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNM1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l33 lab=mq}
C {lab_pin.sym} 540 630 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 500 600 0 0 {name=l35 lab=m}
C {lab_pin.sym} 540 600 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MNM2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l37 lab=mq}
C {lab_pin.sym} 800 630 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 760 600 0 0 {name=l39 lab=R}
C {lab_pin.sym} 800 600 0 0 {name=l40 lab=VSS}
T {master feedback, open while CLK is high, minimum size} -40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPF1 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l41 lab=mf}
C {lab_pin.sym} 20 870 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l43 lab=mq}
C {lab_pin.sym} 20 900 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 900 0 0 {name=MNF1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l45 lab=mf}
C {lab_pin.sym} 280 930 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 240 900 0 0 {name=l47 lab=mq}
C {lab_pin.sym} 280 900 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l49 lab=m}
C {lab_pin.sym} 540 930 0 0 {name=l50 lab=mf}
C {lab_pin.sym} 500 900 0 0 {name=l51 lab=ck}
C {lab_pin.sym} 540 900 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 900 0 0 {name=MPT2 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l53 lab=m}
C {lab_pin.sym} 800 870 0 0 {name=l54 lab=mf}
C {lab_pin.sym} 760 900 0 0 {name=l55 lab=ckb}
C {lab_pin.sym} 800 900 0 0 {name=l56 lab=VDD}
T {slave input gate, open while CLK is high} -40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNT3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l57 lab=s}
C {lab_pin.sym} 20 1230 0 0 {name=l58 lab=mq}
C {lab_pin.sym} -20 1200 0 0 {name=l59 lab=ck}
C {lab_pin.sym} 20 1200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=MPT3 L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1230 0 0 {name=l61 lab=s}
C {lab_pin.sym} 280 1170 0 0 {name=l62 lab=mq}
C {lab_pin.sym} 240 1200 0 0 {name=l63 lab=ckb}
C {lab_pin.sym} 280 1200 0 0 {name=l64 lab=VDD}
T {slave NOR with reset, drives Q} -40 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPS1 L=0.35 W=2.52 nf=1 mult=1 ad=0.7308 pd=5.62 as=0.7308 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l65 lab=smid}
C {lab_pin.sym} 20 1470 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l67 lab=R}
C {lab_pin.sym} 20 1500 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1500 0 0 {name=MPS2 L=0.35 W=2.52 nf=1 mult=1 ad=0.7308 pd=5.62 as=0.7308 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1530 0 0 {name=l69 lab=Q}
C {lab_pin.sym} 280 1470 0 0 {name=l70 lab=smid}
C {lab_pin.sym} 240 1500 0 0 {name=l71 lab=s}
C {lab_pin.sym} 280 1500 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1500 0 0 {name=MNS1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1470 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 540 1530 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 500 1500 0 0 {name=l75 lab=s}
C {lab_pin.sym} 540 1500 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1500 0 0 {name=MNS2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 800 1530 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 760 1500 0 0 {name=l79 lab=R}
C {lab_pin.sym} 800 1500 0 0 {name=l80 lab=VSS}
T {slave feedback, open while CLK is low, its output is QN} -40 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPF2 L=0.35 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l81 lab=QN}
C {lab_pin.sym} 20 1770 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l83 lab=Q}
C {lab_pin.sym} 20 1800 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1800 0 0 {name=MNF2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l85 lab=QN}
C {lab_pin.sym} 280 1830 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 240 1800 0 0 {name=l87 lab=Q}
C {lab_pin.sym} 280 1800 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=MNT4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l89 lab=s}
C {lab_pin.sym} 540 1830 0 0 {name=l90 lab=QN}
C {lab_pin.sym} 500 1800 0 0 {name=l91 lab=ckb}
C {lab_pin.sym} 540 1800 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 1800 0 0 {name=MPT4 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1830 0 0 {name=l93 lab=s}
C {lab_pin.sym} 800 1770 0 0 {name=l94 lab=QN}
C {lab_pin.sym} 760 1800 0 0 {name=l95 lab=ck}
C {lab_pin.sym} 800 1800 0 0 {name=l96 lab=VDD}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=D}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=R}
C {opin.sym} -400 -80 0 0 {name=p4 lab=Q}
C {opin.sym} -400 -40 0 0 {name=p5 lab=QN}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p7 lab=VSS}
