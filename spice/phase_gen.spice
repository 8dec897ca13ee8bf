* Jamtic phase generator
* The enable input is named ENABLE here because SPICE folds case, and EN would join the en output.
.subckt phase_gen VDD VDDT VSS CLK ENABLE cmp ramp_on share share_b eq en enb clk_code OUT OUT_DIV2 CLK_SEQ

* enable buffers, about 100 fF each across the macro
xen_in ENABLE en_n VDD VSS pg_inv1_svt
xen_drv en_n en VDD VSS pg_inv8_svt
xenb_pre en_n en_p VDD VSS pg_inv2_svt
xenb_drv en_p enb VDD VSS pg_inv8_svt
xheader_drv en_p header_gate VDD VSS pg_inv4_svt

* timing rail switch
* The timing gates are low-Vt and their PMOS leak about 0.65 uA/um at ff and 105 C, so their rail
* vddt_gated is switched off in power-down. 200 um of standard-Vt PMOS is about 50 Ohm at ss and
* leaks under 1 nA at ff. With the local decoupling it is a second pole after the VDDT filter.
xheader vddt_gated header_gate VDDT VDDT sky130_fd_pr__pfet_01v8 L=0.35 W=200 nf=10 ad=58.0 as=58.0 pd=405.8 ps=405.8

* local decoupling, 4 x 300 um2, about 9.5 pF
xdecap0 VSS vddt_gated VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdecap1 VSS vddt_gated VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdecap2 VSS vddt_gated VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdecap3 VSS vddt_gated VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* power-down clamps
* Every node that leaves the switched rail is held at VSS while enb is high, so no VDD gate or
* ramp core input sees a floating level. Minimum size, they only hold a level.
xclamp_clkb_gated clkb_gated enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_share share enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_share_b share_b enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_ramp_on ramp_on enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_eq eq enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_out OUT enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_eq_share_b eq_share_b enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_eq_delay_mid eq_delay_mid enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_share_r share_r enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_share_late share_late enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_share_c share_c enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clock gate
* A static NAND takes the clock, so nothing behind it toggles while en is low.
xgate CLK en clkb_gated vddt_gated VSS pg_nand2x4

* share delay d
* On the switched timing rail, so d follows neither VDD nor its ripple. The standard-Vt stages
* slow down in the cold and the long low-Vt stages in the heat, and this mix makes d grow by
* about 0.16 ns from -40 to 105 C at ss, close to the 0.14 ns of the code-255 stop. That keeps
* the stop margin at the cold end and the comparator's reset inside the window at the hot end.
xdelay1 clkb_gated delay1 vddt_gated VSS pg_dly
xdelay2 delay1 delay2 vddt_gated VSS pg_inv1_svt
xdelay3 delay2 delay3 vddt_gated VSS pg_invslow
xdelay4 delay3 delay4 vddt_gated VSS pg_invslow
xdelay5 delay4 delay5 vddt_gated VSS pg_invfall
xdelay6 delay5 delay6 vddt_gated VSS pg_inv1_svt
xdelay7 delay6 delay7 vddt_gated VSS pg_invfall
xdelay_drv delay7 clk_delayed vddt_gated VSS pg_inv4

* share window, CLK fall + d to CLK rise
* share comes straight from CLK, so the switch opens before ramp_on rises.
xshare CLK clk_delayed enb share vddt_gated VSS pg_nor3
xshare_b_drv share share_b vddt_gated VSS pg_inv4

* comparator equaliser, the first 0.3 to 0.4 ns of the share window
* A local inverter starts eq on share, because share_b is late behind its 20 fF. The end comes from
* a long-channel low-Vt inverter, whose delay moves less over the corners than the standard-Vt
* cells. share_late sits on the NOR's outer PMOS, so the inner node is already charged when eq rises.
xeq_share_b share eq_share_b vddt_gated VSS pg_invfall
xeq_delay share eq_delay_mid vddt_gated VSS pg_invslow
xeq_delay_drv eq_delay_mid share_late vddt_gated VSS pg_invfall
xeq share_late eq_share_b eq vddt_gated VSS pg_nor2

* fired latch, set by cmp and cleared by share_c
* The clear input is share_c, a copy of share two gates later, because every gate on share slows
* the bootstrap drive. It also keeps the latch cleared for two gates after the window
* closes, which gives the comparator reset that much more time at ss.
xshare_c eq_share_b share_c vddt_gated VSS pg_invfall
xfired_set cmp fired fired_b vddt_gated VSS pg_nor2
xfired_clear share_c fired_b fired vddt_gated VSS pg_nor2

* ramp steering, ramp_on = NOT(share_r OR fired OR cmp), share_r being share_b inverted
* ramp_on rises three gates after CLK rise, after share has fallen, so the switch is open before
* the ramp starts, and share_r has no edge while a ramp runs. share_r is its own copy of share,
* because the ramp gate's 5 um PMOS on share itself slowed the bootstrap drive and raised the
* bootstrap stress at ss from 54 to 102 mV. A clock input here would move at CLK fall, in the middle
* of the ramps of the upper codes, and kick ramp_on through the gate's inner node (design note
* of the phase generator). cmp also enters the gate directly, so the stop does not wait for the
* fired latch. The latch keeps ramp_on low if cmp drops back before the share window; fired only
* pulls down in the gate, so the latch node stays light and sets 0.23 to 0.27 ns after cmp at every
* code, and the timing rail load does not depend on where the stop falls in the cycle.
xshare_r share_b share_r vddt_gated VSS pg_invfall
xramp share_r fired cmp ramp_on vddt_gated VSS pg_ramp_gate

* output driver
xout_pre cmp cmp_n vddt_gated VSS pg_invfall
xout_drv cmp_n OUT vddt_gated VSS pg_invrise

* divide by two, held in reset while en is low
xdivider OUT divider_qn enb divider_q divider_qn VDD VSS pg_dffr
xdivider_drv divider_qn OUT_DIV2 VDD VSS pg_inv4_svt

* sequencer and code register clocks
xclk_tap clkb_gated clk_tap VDD VSS pg_inv1_svt
xclk_code clk_tap clk_code VDD VSS pg_inv2_svt
xclk_seq_pre clk_tap clk_seq_n VDD VSS pg_inv2_svt
xclk_seq_drv clk_seq_n CLK_SEQ VDD VSS pg_inv4_svt
.ends
