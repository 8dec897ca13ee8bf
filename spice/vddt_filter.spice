* Jamtic timing supply filter
.subckt vddt_filter VDD VSS VDDT

* series resistor, about 0.8 kOhm
* Kept under 1 kOhm because the timing gates draw about 125 uA at 250 MHz, so VDDT sits 85 to
* 130 mV under VDD. The capacitance is raised to hold the corner under 5 MHz at ff.
xres VDD VDDT VSS sky130_fd_pr__res_high_po w=1.41 l=2.3

* MOS decoupling, 17 x 300 um2, about 40 pF
* Thin-oxide NMOS in inversion gives four times the MIM density. Source, drain and body sit at VSS,
* so only gate leakage remains in power-down.
xmos0 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmos1 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmos2 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmos3 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmos4 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmos5 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmos6 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmos7 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmos8 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmos9 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmos10 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmos11 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmos12 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmos13 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmos14 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmos15 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmos16 VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* MIM decoupling, 5 x 900 um2, about 9 pF, placed over the MOS array
xmim0 VDDT VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xmim1 VDDT VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xmim2 VDDT VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xmim3 VDDT VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xmim4 VDDT VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
