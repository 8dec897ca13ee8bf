* Jamtic transfer: delay against code, output edges, divider and active power

.include fixture.inc
.include ../spice/jamtic.spice

* macro supply, reference and bias
Vdd VDD 0 {vdd}
Vref vref_src 0 {vref}
Ibias 0 IBIAS {ibias}
Ribias IBIAS 0 10Meg

* 250 MHz clock, EN high, codes stepping 0.5 ns after a CLK rise
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Ven en_src 0 {vdd}
* Code 0 takes about 12 cycles to settle from the operating point, so it is held for 13.
* code sources written by tools/code_schedule.py 0:13 1:6 64:7 127:7 128:8 192:6 254:6 255:7
Vcode code_sched 0 pwl(0.0000n 0 53.5000n 0 53.5010n 1 77.5000n 1 77.5010n 64 105.5000n 64
+ 105.5010n 127 133.5000n 127 133.5010n 128 165.5000n 128 165.5010n 192 189.5000n 192 189.5010n
+ 254 213.5000n 254 213.5010n 255)
Vbit0 code_in0 0 pwl(0.0000n 0 53.5000n 0 53.5500n {vdd} 77.5000n {vdd} 77.5500n 0 105.5000n 0
+ 105.5500n {vdd} 133.5000n {vdd} 133.5500n 0 213.5000n 0 213.5500n {vdd})
Vbit1 code_in1 0 pwl(0.0000n 0 105.5000n 0 105.5500n {vdd} 133.5000n {vdd} 133.5500n 0
+ 189.5000n 0 189.5500n {vdd})
Vbit2 code_in2 0 pwl(0.0000n 0 105.5000n 0 105.5500n {vdd} 133.5000n {vdd} 133.5500n 0
+ 189.5000n 0 189.5500n {vdd})
Vbit3 code_in3 0 pwl(0.0000n 0 105.5000n 0 105.5500n {vdd} 133.5000n {vdd} 133.5500n 0
+ 189.5000n 0 189.5500n {vdd})
Vbit4 code_in4 0 pwl(0.0000n 0 105.5000n 0 105.5500n {vdd} 133.5000n {vdd} 133.5500n 0
+ 189.5000n 0 189.5500n {vdd})
Vbit5 code_in5 0 pwl(0.0000n 0 105.5000n 0 105.5500n {vdd} 133.5000n {vdd} 133.5500n 0
+ 189.5000n 0 189.5500n {vdd})
Vbit6 code_in6 0 pwl(0.0000n 0 77.5000n 0 77.5500n {vdd} 133.5000n {vdd} 133.5500n 0 165.5000n
+ 0 165.5500n {vdd})
Vbit7 code_in7 0 pwl(0.0000n 0 133.5000n 0 133.5500n {vdd})
* schedule ends at 241.5 ns

* Start the timing supply near its loaded level, about 0.1 V under VDD, because the
* operating point sees no switching current and the filter settles with a 40 ns constant.
.ic v(Xdut.VDDT)={vdd - 0.103 - 0.114 * (vdd - 1.8)}
+ v(Xdut.Xphase.vddt_gated)={vdd - 0.103 - 0.114 * (vdd - 1.8)}

.tran 50p 242n

.control
set num_threads=1
save CLK OUT OUT_DIV2 code_sched EN VDD vref_src IBIAS vdd#branch vref#branch
save Xdut.Xramp.ramp Xdut.vth Xdut.ramp_on Xdut.share
run
rusage time totiter accept
wrdata transfer.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)
wrdata transfer_supply.txt v(VDD) vdd#branch v(vref_src) vref#branch v(IBIAS)
wrdata transfer_ramp.txt v(Xdut.Xramp.ramp) v(Xdut.vth) v(Xdut.ramp_on) v(Xdut.share)
.endc

.end
