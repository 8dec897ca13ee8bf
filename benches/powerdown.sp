* Jamtic power-down current: EN low, CLK running, bias source off, sequencer flops in reset

.include fixture.inc
.include ../spice/jamtic.spice

Vdd VDD 0 {vdd}
Vref vref_src 0 {vref}
* the system bias generator is off while EN is low
Ibias 0 IBIAS 0
Ribias IBIAS 0 10Meg

Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Ven en_src 0 0
Vcode code_sched 0 0
Vbit0 code_in0 0 0
Vbit1 code_in1 0 0
Vbit2 code_in2 0 0
Vbit3 code_in3 0 0
Vbit4 code_in4 0 0
Vbit5 code_in5 0 0
Vbit6 code_in6 0 0
Vbit7 code_in7 0 0

* sequencer stand-in: 24 reset kit flops on the macro supply, clocked by CLK_SEQ, reset by
* EN low, the expected size of the sequencer until its netlist takes their place
Xseq0 CLK_SEQ VDD EN 0 0 VDD VDD seq_q0 sky130_fd_sc_hd__dfrtp_1
Xseq1 CLK_SEQ VDD EN 0 0 VDD VDD seq_q1 sky130_fd_sc_hd__dfrtp_1
Xseq2 CLK_SEQ VDD EN 0 0 VDD VDD seq_q2 sky130_fd_sc_hd__dfrtp_1
Xseq3 CLK_SEQ VDD EN 0 0 VDD VDD seq_q3 sky130_fd_sc_hd__dfrtp_1
Xseq4 CLK_SEQ VDD EN 0 0 VDD VDD seq_q4 sky130_fd_sc_hd__dfrtp_1
Xseq5 CLK_SEQ VDD EN 0 0 VDD VDD seq_q5 sky130_fd_sc_hd__dfrtp_1
Xseq6 CLK_SEQ VDD EN 0 0 VDD VDD seq_q6 sky130_fd_sc_hd__dfrtp_1
Xseq7 CLK_SEQ VDD EN 0 0 VDD VDD seq_q7 sky130_fd_sc_hd__dfrtp_1
Xseq8 CLK_SEQ VDD EN 0 0 VDD VDD seq_q8 sky130_fd_sc_hd__dfrtp_1
Xseq9 CLK_SEQ VDD EN 0 0 VDD VDD seq_q9 sky130_fd_sc_hd__dfrtp_1
Xseq10 CLK_SEQ VDD EN 0 0 VDD VDD seq_q10 sky130_fd_sc_hd__dfrtp_1
Xseq11 CLK_SEQ VDD EN 0 0 VDD VDD seq_q11 sky130_fd_sc_hd__dfrtp_1
Xseq12 CLK_SEQ VDD EN 0 0 VDD VDD seq_q12 sky130_fd_sc_hd__dfrtp_1
Xseq13 CLK_SEQ VDD EN 0 0 VDD VDD seq_q13 sky130_fd_sc_hd__dfrtp_1
Xseq14 CLK_SEQ VDD EN 0 0 VDD VDD seq_q14 sky130_fd_sc_hd__dfrtp_1
Xseq15 CLK_SEQ VDD EN 0 0 VDD VDD seq_q15 sky130_fd_sc_hd__dfrtp_1
Xseq16 CLK_SEQ VDD EN 0 0 VDD VDD seq_q16 sky130_fd_sc_hd__dfrtp_1
Xseq17 CLK_SEQ VDD EN 0 0 VDD VDD seq_q17 sky130_fd_sc_hd__dfrtp_1
Xseq18 CLK_SEQ VDD EN 0 0 VDD VDD seq_q18 sky130_fd_sc_hd__dfrtp_1
Xseq19 CLK_SEQ VDD EN 0 0 VDD VDD seq_q19 sky130_fd_sc_hd__dfrtp_1
Xseq20 CLK_SEQ VDD EN 0 0 VDD VDD seq_q20 sky130_fd_sc_hd__dfrtp_1
Xseq21 CLK_SEQ VDD EN 0 0 VDD VDD seq_q21 sky130_fd_sc_hd__dfrtp_1
Xseq22 CLK_SEQ VDD EN 0 0 VDD VDD seq_q22 sky130_fd_sc_hd__dfrtp_1
Xseq23 CLK_SEQ VDD EN 0 0 VDD VDD seq_q23 sky130_fd_sc_hd__dfrtp_1

.tran 200p 60n

.control
set num_threads=1
save vdd#branch vref#branch ibias#branch v(IBIAS)
run
* over five clock cycles after 40 ns
meas tran idd avg vdd#branch from=40n to=60n
meas tran iref avg vref#branch from=40n to=60n
let idd_ua = (-idd - iref) * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end
