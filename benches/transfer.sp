* Jamtic transfer: delay against code, output edges, divider and active power

.include fixture.inc
.include ../spice/jamtic.spice

* macro supply, reference and bias
Vdd VDD 0 {vdd}
Vref vref_src 0 {vref}
Ibias 0 IBIAS {ibias}
Ribias IBIAS 0 10Meg

* stimulus: 250 MHz clock, EN high, codes stepping 0.5 ns after a CLK rise
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Ven en_src 0 {vdd}
* code sources written by tools/code_schedule.py 0:20 1:8 64:8 127:8 128:8 192:8 254:8 255:8
Vcode code_sched 0 pwl(0.0000n 0 81.5000n 0 81.5010n 1 113.5000n 1 113.5010n 64 145.5000n 64
+ 145.5010n 127 177.5000n 127 177.5010n 128 209.5000n 128 209.5010n 192 241.5000n 192 241.5010n
+ 254 273.5000n 254 273.5010n 255)
Vbit0 code_in0 0 pwl(0.0000n 0 81.5000n 0 81.5500n {vdd} 113.5000n {vdd} 113.5500n 0 145.5000n
+ 0 145.5500n {vdd} 177.5000n {vdd} 177.5500n 0 273.5000n 0 273.5500n {vdd})
Vbit1 code_in1 0 pwl(0.0000n 0 145.5000n 0 145.5500n {vdd} 177.5000n {vdd} 177.5500n 0
+ 241.5000n 0 241.5500n {vdd})
Vbit2 code_in2 0 pwl(0.0000n 0 145.5000n 0 145.5500n {vdd} 177.5000n {vdd} 177.5500n 0
+ 241.5000n 0 241.5500n {vdd})
Vbit3 code_in3 0 pwl(0.0000n 0 145.5000n 0 145.5500n {vdd} 177.5000n {vdd} 177.5500n 0
+ 241.5000n 0 241.5500n {vdd})
Vbit4 code_in4 0 pwl(0.0000n 0 145.5000n 0 145.5500n {vdd} 177.5000n {vdd} 177.5500n 0
+ 241.5000n 0 241.5500n {vdd})
Vbit5 code_in5 0 pwl(0.0000n 0 145.5000n 0 145.5500n {vdd} 177.5000n {vdd} 177.5500n 0
+ 241.5000n 0 241.5500n {vdd})
Vbit6 code_in6 0 pwl(0.0000n 0 113.5000n 0 113.5500n {vdd} 177.5000n {vdd} 177.5500n 0
+ 209.5000n 0 209.5500n {vdd})
Vbit7 code_in7 0 pwl(0.0000n 0 177.5000n 0 177.5500n {vdd})
* schedule ends at 305.5 ns

* Start the timing supply near its loaded level, about 0.1 V under VDD, because the
* operating point sees no switching current and the filter settles with a 40 ns constant.
.ic v(Xdut.VDDT)={vdd - 0.103 - 0.114 * (vdd - 1.8)}
+ v(Xdut.Xphase.vddt_gated)={vdd - 0.103 - 0.114 * (vdd - 1.8)}

.tran 50p 306n

.control
set num_threads=1
save CLK OUT OUT_DIV2 code_sched EN VDD vref_src IBIAS vdd#branch vref#branch
run
wrdata transfer.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)
wrdata transfer_supply.txt v(VDD) vdd#branch v(vref_src) vref#branch v(IBIAS)
.endc

.end
