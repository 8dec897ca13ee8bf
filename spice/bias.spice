* Jamtic bias distribution
.subckt bias VSS IBIAS enb ib_ramp ib_buf ib_cmp ib_reg

* input diode
* L = 2 um keeps the 1:1 copies within about 1 % over their 0.6 to 1.2 V drain range
Xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* one 10 uA sink to each block, same size as the diode
Xramp ib_ramp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf ib_buf IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmp ib_cmp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreg ib_reg IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down pull-down
* The system bias generator is off while EN is low, so the pull-down only holds the
* mirror gates at VSS and never fights a live IBIAS.
Xoff IBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
