* Jamtic supply ripple: mid-code delay under 20 mV peak-to-peak at 10 MHz on VDD

.include fixture.inc
.include ../spice/jamtic.spice

* 10 mV amplitude on the macro supply only; the drivers keep their clean supply
Vdd VDD 0 dc {vdd} sin({vdd} 10m 10Meg 41n)
Vref vref_src 0 {vref}
Ibias 0 IBIAS {ibias}
Ribias IBIAS 0 10Meg

Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Ven en_src 0 {vdd}
Vcode code_sched 0 128
Vbit0 code_in0 0 0
Vbit1 code_in1 0 0
Vbit2 code_in2 0 0
Vbit3 code_in3 0 0
Vbit4 code_in4 0 0
Vbit5 code_in5 0 0
Vbit6 code_in6 0 0
Vbit7 code_in7 0 {vdd}

* ten cycles to settle from the operating point, then two ripple periods
* Start the timing supply near its loaded level, about 0.1 V under VDD, because the
* operating point sees no switching current and the filter settles with a 40 ns constant.
.ic v(Xdut.VDDT)={vdd - 0.103 - 0.114 * (vdd - 1.8)}
+ v(Xdut.Xphase.vddt_gated)={vdd - 0.103 - 0.114 * (vdd - 1.8)}

.tran 50p 242n

.control
set num_threads=1
save CLK OUT OUT_DIV2 code_sched EN
run
rusage time totiter accept
wrdata ripple.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)
.endc

.end
