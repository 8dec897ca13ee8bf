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
C {lab_pin.sym} 20 -180 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=ib_cmp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 10 0 0 {name=MCBC L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 10 0 0 {name=l5 lab=ib_cmp}
C {lab_pin.sym} 20 10 0 0 {name=l6 lab=vdda}
C {lab_pin.sym} 20 -20 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 170 0 0 {name=MCBN L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 170 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 20 170 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 140 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 330 0 0 {name=MCOFF L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 330 0 0 {name=l13 lab=en}
C {lab_pin.sym} 20 330 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} 20 300 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 20 360 0 0 {name=l16 lab=ib_cmp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 490 0 0 {name=MNOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 490 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 20 490 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 20 460 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 20 520 0 0 {name=l20 lab=VSS}
T {preamp: low-Vt pair W = 2 um (smallest that keeps 0.12 V on the tail at ss), diode loads with 5 uA bleeders so they never starve; minimum equaliser on eq} 320 -260 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 170 0 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l29 lab=eq}
C {lab_pin.sym} 420 170 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 420 140 0 0 {name=l31 lab=d1}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=d2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 330 0 0 {name=MLD1 L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 330 0 0 {name=l33 lab=d1}
C {lab_pin.sym} 420 330 0 0 {name=l34 lab=vdda}
C {lab_pin.sym} 420 300 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 420 360 0 0 {name=l36 lab=d1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 490 0 0 {name=MLD2 L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l37 lab=d2}
C {lab_pin.sym} 420 490 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 420 460 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 420 520 0 0 {name=l40 lab=d2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 650 0 0 {name=MBLD1 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 650 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 420 650 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 420 620 0 0 {name=l43 lab=d1}
C {lab_pin.sym} 420 680 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 810 0 0 {name=MBLD2 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 810 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 420 810 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 420 780 0 0 {name=l47 lab=d2}
C {lab_pin.sym} 420 840 0 0 {name=l48 lab=VSS}
T {tail: four 10 uA units} 720 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -150 0 0 {name=MTAIL1 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 820 -150 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 820 -180 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 820 -120 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 10 0 0 {name=MTAIL2 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 10 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 820 10 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 820 -20 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 820 40 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 170 0 0 {name=MTAIL3 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 820 170 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 820 140 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 820 200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 330 0 0 {name=MTAIL4 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 330 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} 820 330 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 820 360 0 0 {name=l64 lab=VSS}
T {second stage: MS2P copies the ramp side 2:1 into out2, MS2Q copies the vth side 0.34:1 into the n1 diode and MS2N mirrors it 4:1 as the sink, so out2 rises where the ramp side carries 0.68 of the vth side, about 20 mV under vth at ss and 60 mV at ff, the same at every code. The small vth-side arm keeps the rest current near 25 uA. The sink is a mirror and not a vbn copy, because out2 swinging on a vbn-gated drain kicked vbn and moved the trip with the code} 1120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -150 0 0 {name=MS2P L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l65 lab=d1}
C {lab_pin.sym} 1220 -150 0 0 {name=l66 lab=vdda}
C {lab_pin.sym} 1220 -180 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 1220 -120 0 0 {name=l68 lab=out2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 10 0 0 {name=MS2Q L=0.35 W=0.68 nf=1 mult=1 ad=0.1972 pd=1.94 as=0.1972 ps=1.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 10 0 0 {name=l69 lab=d2}
C {lab_pin.sym} 1220 10 0 0 {name=l70 lab=vdda}
C {lab_pin.sym} 1220 -20 0 0 {name=l71 lab=vdda}
C {lab_pin.sym} 1220 40 0 0 {name=l72 lab=n1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 170 0 0 {name=MS2D L=0.3 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l73 lab=n1}
C {lab_pin.sym} 1220 170 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1220 140 0 0 {name=l75 lab=n1}
C {lab_pin.sym} 1220 200 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 330 0 0 {name=MS2N L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 330 0 0 {name=l77 lab=n1}
C {lab_pin.sym} 1220 330 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l79 lab=out2}
C {lab_pin.sym} 1220 360 0 0 {name=l80 lab=VSS}
T {output on vddt_out, a 16 um standard-Vt header that opens in power-down. out2 rests at VSS and out3 trips on its 4 um NMOS near the NMOS threshold, so rest and trip are both referred to VSS; MO3P is minimum so that out3 falls early. MO3S (standard-Vt, so a gate at VSS cuts it with its source kicked below VSS) opens the pull-down while hold_b is low. cmp (9 um PMOS, about 45 fF of logic) and stop (3 um PMOS, the dump pull-downs in the steering driver) both rise from out3} 1520 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=MOUTH L=0.35 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -150 0 0 {name=l81 lab=enb}
C {lab_pin.sym} 1620 -150 0 0 {name=l82 lab=VDDT}
C {lab_pin.sym} 1620 -180 0 0 {name=l83 lab=VDDT}
C {lab_pin.sym} 1620 -120 0 0 {name=l84 lab=vddt_out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 10 0 0 {name=MO3P L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 10 0 0 {name=l85 lab=out2}
C {lab_pin.sym} 1620 10 0 0 {name=l86 lab=VDDT}
C {lab_pin.sym} 1620 -20 0 0 {name=l87 lab=vddt_out}
C {lab_pin.sym} 1620 40 0 0 {name=l88 lab=out3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 170 0 0 {name=MO3N L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l89 lab=out2}
C {lab_pin.sym} 1620 170 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1620 140 0 0 {name=l91 lab=out3}
C {lab_pin.sym} 1620 200 0 0 {name=l92 lab=o3s}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 330 0 0 {name=MO4P L=0.35 W=9 nf=1 mult=1 ad=2.61 pd=18.58 as=2.61 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 330 0 0 {name=l93 lab=out3}
C {lab_pin.sym} 1620 330 0 0 {name=l94 lab=VDDT}
C {lab_pin.sym} 1620 300 0 0 {name=l95 lab=vddt_out}
C {lab_pin.sym} 1620 360 0 0 {name=l96 lab=cmp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 490 0 0 {name=MO4N L=0.15 W=1.8 nf=1 mult=1 ad=0.522 pd=4.18 as=0.522 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 490 0 0 {name=l97 lab=out3}
C {lab_pin.sym} 1620 490 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1620 460 0 0 {name=l99 lab=cmp}
C {lab_pin.sym} 1620 520 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 650 0 0 {name=MSTOPP L=0.35 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 650 0 0 {name=l101 lab=out3}
C {lab_pin.sym} 1620 650 0 0 {name=l102 lab=VDDT}
C {lab_pin.sym} 1620 620 0 0 {name=l103 lab=vddt_out}
C {lab_pin.sym} 1620 680 0 0 {name=l104 lab=stop}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 810 0 0 {name=MSTOPN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 810 0 0 {name=l105 lab=out3}
C {lab_pin.sym} 1620 810 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1620 780 0 0 {name=l107 lab=stop}
C {lab_pin.sym} 1620 840 0 0 {name=l108 lab=VSS}
T {reset in the share window: hold_b (share through a local inverter with a low trip point) opens MO3S and lifts out3 through MRST3, so cmp falls about 0.35 ns after share rises at ss and 105 C whether or not the ramp has come below vth yet; eq lifts out3 through eq_n as well (MRST3E) and pulls out2 low (MRSTE), and rst (share_b inverted) holds out2 low for the whole window. Every reset PMOS sits on vddt_out, so its VDDT gate turns it fully off} 1920 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -150 0 0 {name=MRSTE L=0.15 W=0.6 nf=1 mult=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 -150 0 0 {name=l109 lab=eq}
C {lab_pin.sym} 2020 -150 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 2020 -180 0 0 {name=l111 lab=out2}
C {lab_pin.sym} 2020 -120 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 10 0 0 {name=MEQIP L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 10 0 0 {name=l113 lab=eq}
C {lab_pin.sym} 2020 10 0 0 {name=l114 lab=VDDT}
C {lab_pin.sym} 2020 -20 0 0 {name=l115 lab=vddt_out}
C {lab_pin.sym} 2020 40 0 0 {name=l116 lab=eq_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 170 0 0 {name=MEQIN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 170 0 0 {name=l117 lab=eq}
C {lab_pin.sym} 2020 170 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 2020 140 0 0 {name=l119 lab=eq_n}
C {lab_pin.sym} 2020 200 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 330 0 0 {name=MRST3E L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 330 0 0 {name=l121 lab=eq_n}
C {lab_pin.sym} 2020 330 0 0 {name=l122 lab=VDDT}
C {lab_pin.sym} 2020 300 0 0 {name=l123 lab=vddt_out}
C {lab_pin.sym} 2020 360 0 0 {name=l124 lab=out3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 490 0 0 {name=MRSTP L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 490 0 0 {name=l125 lab=share_b}
C {lab_pin.sym} 2020 490 0 0 {name=l126 lab=VDDT}
C {lab_pin.sym} 2020 460 0 0 {name=l127 lab=vddt_out}
C {lab_pin.sym} 2020 520 0 0 {name=l128 lab=rst}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 650 0 0 {name=MRSTN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 650 0 0 {name=l129 lab=share_b}
C {lab_pin.sym} 2020 650 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 2020 620 0 0 {name=l131 lab=rst}
C {lab_pin.sym} 2020 680 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 810 0 0 {name=MRST L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 810 0 0 {name=l133 lab=rst}
C {lab_pin.sym} 2020 810 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 2020 780 0 0 {name=l135 lab=out2}
C {lab_pin.sym} 2020 840 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 970 0 0 {name=MRST3 L=0.35 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 970 0 0 {name=l137 lab=hold_b}
C {lab_pin.sym} 2020 970 0 0 {name=l138 lab=VDDT}
C {lab_pin.sym} 2020 940 0 0 {name=l139 lab=vddt_out}
C {lab_pin.sym} 2020 1000 0 0 {name=l140 lab=out3}
T {power-down clamps, minimum size: every inner node of the output is held low} 2320 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -150 0 0 {name=MS2OFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -150 0 0 {name=l141 lab=enb}
C {lab_pin.sym} 2420 -150 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 2420 -180 0 0 {name=l143 lab=out2}
C {lab_pin.sym} 2420 -120 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 10 0 0 {name=MRSTOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 10 0 0 {name=l145 lab=enb}
C {lab_pin.sym} 2420 10 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 2420 -20 0 0 {name=l147 lab=rst}
C {lab_pin.sym} 2420 40 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 170 0 0 {name=MEQNOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 170 0 0 {name=l149 lab=enb}
C {lab_pin.sym} 2420 170 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 2420 140 0 0 {name=l151 lab=eq_n}
C {lab_pin.sym} 2420 200 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 330 0 0 {name=MOUT3OFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 330 0 0 {name=l153 lab=enb}
C {lab_pin.sym} 2420 330 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 2420 300 0 0 {name=l155 lab=out3}
C {lab_pin.sym} 2420 360 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 490 0 0 {name=MCMPOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 490 0 0 {name=l157 lab=enb}
C {lab_pin.sym} 2420 490 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 2420 460 0 0 {name=l159 lab=cmp}
C {lab_pin.sym} 2420 520 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 650 0 0 {name=MSTOPOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 650 0 0 {name=l161 lab=enb}
C {lab_pin.sym} 2420 650 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 2420 620 0 0 {name=l163 lab=stop}
C {lab_pin.sym} 2420 680 0 0 {name=l164 lab=VSS}
T {vth decoupling, 1.5 pF of gate oxide, inverted at 0.96 V} 2720 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -150 0 0 {name=MVTH1 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 -150 0 0 {name=l165 lab=vth}
C {lab_pin.sym} 2820 -150 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 2820 -180 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2820 -120 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 10 0 0 {name=MVTH2 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 10 0 0 {name=l169 lab=vth}
C {lab_pin.sym} 2820 10 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 2820 -20 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 2820 40 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 170 0 0 {name=MVTH3 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 170 0 0 {name=l173 lab=vth}
C {lab_pin.sym} 2820 170 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 2820 140 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 330 0 0 {name=MVTH4 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 330 0 0 {name=l177 lab=vth}
C {lab_pin.sym} 2820 330 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 2820 300 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 2820 360 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 970 0 0 {name=MO3S L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l181 lab=hold_b}
C {lab_pin.sym} 1620 970 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1620 940 0 0 {name=l183 lab=o3s}
C {lab_pin.sym} 1620 1000 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1130 0 0 {name=MHBP L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1130 0 0 {name=l185 lab=share}
C {lab_pin.sym} 2020 1130 0 0 {name=l186 lab=VDDT}
C {lab_pin.sym} 2020 1100 0 0 {name=l187 lab=vddt_out}
C {lab_pin.sym} 2020 1160 0 0 {name=l188 lab=hold_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1290 0 0 {name=MHBN L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1290 0 0 {name=l189 lab=share}
C {lab_pin.sym} 2020 1290 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 2020 1260 0 0 {name=l191 lab=hold_b}
C {lab_pin.sym} 2020 1320 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 810 0 0 {name=MHBOFF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 810 0 0 {name=l193 lab=enb}
C {lab_pin.sym} 2420 810 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 2420 780 0 0 {name=l195 lab=hold_b}
C {lab_pin.sym} 2420 840 0 0 {name=l196 lab=VSS}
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
C {ipin.sym} -400 360 0 0 {name=p15 lab=share}
