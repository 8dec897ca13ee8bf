* Jamtic ramp core fixture: the core with its phase generator, timing rail regulator, drivers and loads
* The deck supplies the parameter tap0, the code tap into vdac, the reservoir on vres, and
* ib_buf's sink where it has a buffer.

* reltol 1e-4 and trtol 3, where the core benches' rows were set; the whole-circuit fixture is
* tighter, because numerics judges the whole circuit (top-level notes, Accuracy)
.options klu reltol=1e-4 trtol=3

* supplies, the drivers on their own
Vdd VDD 0 {vdd}
Vdrv vdrv 0 {vdd}

* timing rail from the string reference, as in the macro
Vref vref_src 0 {vref}
Rvref vref_src vref 50
Xreg VDD 0 vref en_core enb_core ib_reg VDDT vddt_reg

* clock and enable through kit buffers
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Ven en_src 0 {vdd}
Xclk_drv clk_src 0 0 vdrv vdrv CLK sky130_fd_sc_hd__buf_4
Xen_drv en_src 0 0 vdrv vdrv EN sky130_fd_sc_hd__buf_2

* bias sinks as the bias block makes them
Ibias VDD nbias {ibias}
Xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirror_ramp ib_ramp nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirror_cmp ib_cmp nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirror_reg ib_reg nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vth tap through a string-like source resistance
Vvth vth_tap 0 0.959
Rvth vth_tap vth 3.5k

* the block and its neighbours
Xphase VDD VDDT 0 CLK EN cmp ramp_on share share_b eq en_core enb_core clk_code OUT OUT_DIV2
+ CLK_SEQ phase_gen
Xramp VDD VDDT 0 en_core enb_core ib_ramp ib_cmp vres vth ramp_on share share_b eq cmp ramp_core

* wire loads as in the top level
Cw_vdac vdac 0 8f
Cw_vres vres 0 10f
Cw_vth vth 0 12f
Cw_cmp cmp 0 3f
Cw_ramp_on ramp_on 0 4f
Cw_share share 0 4f
Cw_share_b share_b 0 4f
Cw_eq eq 0 3f
Cw_en en_core 0 30f
Cw_enb enb_core 0 30f

* output loads
Xout_load OUT 0 0 vdrv vdrv out_buffered sky130_fd_sc_hd__buf_2
Xdiv2_load OUT_DIV2 0 0 vdrv vdrv div2_buffered sky130_fd_sc_hd__buf_2
Cout OUT 0 20f
Cdiv2 OUT_DIV2 0 20f
Cclk_seq CLK_SEQ 0 30f
