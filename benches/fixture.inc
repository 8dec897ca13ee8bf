* Jamtic bench fixture: drivers, loads and the macro
* The deck supplies VDD (counted), clk_src, en_src, the code bits code_in0 to code_in7,
* code_sched (the code as a number, for the post script), the VREF source into vref_src
* and the IBIAS source into IBIAS.

* Tolerances aimed at 0.1 LSB of numerical error on a delay, which the numerics bench
* measures: at reltol 5e-5 and trtol 2, KLU, Sparse and KLU at half the reltol agree within
* 0.048 LSB at tt and 0.062 LSB at ff (scratch signoff sim runs, schematic). Looser settings
* and their figures are in the top-level notes.
.options klu reltol=5e-5 trtol=2

* driver supply, never counted
Vdrv vdrv 0 {vdd}

* reference through its source resistance
Rvref vref_src VREF 50

* clock and enable through kit buffers
Xclk_drv clk_src 0 0 vdrv vdrv CLK sky130_fd_sc_hd__buf_4
Xen_drv en_src 0 0 vdrv vdrv EN sky130_fd_sc_hd__buf_2

* code bits from the deck's schedule sources, each through a kit buffer
Xcode_drv0 code_in0 0 0 vdrv vdrv CODE0 sky130_fd_sc_hd__buf_2
Xcode_drv1 code_in1 0 0 vdrv vdrv CODE1 sky130_fd_sc_hd__buf_2
Xcode_drv2 code_in2 0 0 vdrv vdrv CODE2 sky130_fd_sc_hd__buf_2
Xcode_drv3 code_in3 0 0 vdrv vdrv CODE3 sky130_fd_sc_hd__buf_2
Xcode_drv4 code_in4 0 0 vdrv vdrv CODE4 sky130_fd_sc_hd__buf_2
Xcode_drv5 code_in5 0 0 vdrv vdrv CODE5 sky130_fd_sc_hd__buf_2
Xcode_drv6 code_in6 0 0 vdrv vdrv CODE6 sky130_fd_sc_hd__buf_2
Xcode_drv7 code_in7 0 0 vdrv vdrv CODE7 sky130_fd_sc_hd__buf_2

* the macro
Xdut VDD 0 VREF IBIAS CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 OUT OUT_DIV2
+ CLK_SEQ jamtic

* output loads: a kit buffer and 20 fF each, the sequencer clock about 30 fF
Xout_load OUT 0 0 vdrv vdrv out_buffered sky130_fd_sc_hd__buf_2
Xdiv2_load OUT_DIV2 0 0 vdrv vdrv div2_buffered sky130_fd_sc_hd__buf_2
Cout OUT 0 20f
Cdiv2 OUT_DIV2 0 20f
Cclk_seq CLK_SEQ 0 30f
