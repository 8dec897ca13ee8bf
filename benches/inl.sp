* Jamtic INL: settled delay at the 33 test codes, endpoint fit in the post script

.include fixture.inc
.include ../spice/jamtic.spice

Vdd VDD 0 {vdd}
Vref vref_src 0 {vref}
Ibias 0 IBIAS {ibias}
Ribias IBIAS 0 10Meg

* 25 cycles at code 0, then ten at each test code. Code 0 took more than 13 cycles to settle
* from the operating point at ss, and an 8-code step reaches the delay over two cycles and then
* settles by about half of what is left each cycle, so six cycles a code were not enough.
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Ven en_src 0 {vdd}
Vcode code_sched 0 pwl(0.0000n 0 101.5000n 0 101.5010n 8 141.5000n 8 141.5010n 16 181.5000n 16
+ 181.5010n 24 221.5000n 24 221.5010n 32 261.5000n 32 261.5010n 40 301.5000n 40 301.5010n 48
+ 341.5000n 48 341.5010n 56 381.5000n 56 381.5010n 64 421.5000n 64 421.5010n 72 461.5000n 72
+ 461.5010n 80 501.5000n 80 501.5010n 88 541.5000n 88 541.5010n 96 581.5000n 96 581.5010n 104
+ 621.5000n 104 621.5010n 112 661.5000n 112 661.5010n 120 701.5000n 120 701.5010n 128 741.5000n
+ 128 741.5010n 135 781.5000n 135 781.5010n 143 821.5000n 143 821.5010n 151 861.5000n 151
+ 861.5010n 159 901.5000n 159 901.5010n 167 941.5000n 167 941.5010n 175 981.5000n 175 981.5010n
+ 183 1021.5000n 183 1021.5010n 191 1061.5000n 191 1061.5010n 199 1101.5000n 199 1101.5010n 207
+ 1141.5000n 207 1141.5010n 215 1181.5000n 215 1181.5010n 223 1221.5000n 223 1221.5010n 231
+ 1261.5000n 231 1261.5010n 239 1301.5000n 239 1301.5010n 247 1341.5000n 247 1341.5010n 255)
Vbit0 code_in0 0 pwl(0.0000n 0 741.5000n 0 741.5500n {vdd})
Vbit1 code_in1 0 pwl(0.0000n 0 741.5000n 0 741.5500n {vdd})
Vbit2 code_in2 0 pwl(0.0000n 0 741.5000n 0 741.5500n {vdd})
Vbit3 code_in3 0 pwl(0.0000n 0 101.5000n 0 101.5500n {vdd} 141.5000n {vdd} 141.5500n 0
+ 181.5000n 0 181.5500n {vdd} 221.5000n {vdd} 221.5500n 0 261.5000n 0 261.5500n {vdd} 301.5000n
+ {vdd} 301.5500n 0 341.5000n 0 341.5500n {vdd} 381.5000n {vdd} 381.5500n 0 421.5000n 0 421.5500n
+ {vdd} 461.5000n {vdd} 461.5500n 0 501.5000n 0 501.5500n {vdd} 541.5000n {vdd} 541.5500n 0
+ 581.5000n 0 581.5500n {vdd} 621.5000n {vdd} 621.5500n 0 661.5000n 0 661.5500n {vdd} 701.5000n
+ {vdd} 701.5500n 0 781.5000n 0 781.5500n {vdd} 821.5000n {vdd} 821.5500n 0 861.5000n 0 861.5500n
+ {vdd} 901.5000n {vdd} 901.5500n 0 941.5000n 0 941.5500n {vdd} 981.5000n {vdd} 981.5500n 0
+ 1021.5000n 0 1021.5500n {vdd} 1061.5000n {vdd} 1061.5500n 0 1101.5000n 0 1101.5500n {vdd}
+ 1141.5000n {vdd} 1141.5500n 0 1181.5000n 0 1181.5500n {vdd} 1221.5000n {vdd} 1221.5500n 0
+ 1261.5000n 0 1261.5500n {vdd} 1301.5000n {vdd} 1301.5500n 0 1341.5000n 0 1341.5500n {vdd})
Vbit4 code_in4 0 pwl(0.0000n 0 141.5000n 0 141.5500n {vdd} 221.5000n {vdd} 221.5500n 0
+ 301.5000n 0 301.5500n {vdd} 381.5000n {vdd} 381.5500n 0 461.5000n 0 461.5500n {vdd} 541.5000n
+ {vdd} 541.5500n 0 621.5000n 0 621.5500n {vdd} 701.5000n {vdd} 701.5500n 0 821.5000n 0 821.5500n
+ {vdd} 901.5000n {vdd} 901.5500n 0 981.5000n 0 981.5500n {vdd} 1061.5000n {vdd} 1061.5500n 0
+ 1141.5000n 0 1141.5500n {vdd} 1221.5000n {vdd} 1221.5500n 0 1301.5000n 0 1301.5500n {vdd})
Vbit5 code_in5 0 pwl(0.0000n 0 221.5000n 0 221.5500n {vdd} 381.5000n {vdd} 381.5500n 0
+ 541.5000n 0 541.5500n {vdd} 701.5000n {vdd} 701.5500n 0 901.5000n 0 901.5500n {vdd} 1061.5000n
+ {vdd} 1061.5500n 0 1221.5000n 0 1221.5500n {vdd})
Vbit6 code_in6 0 pwl(0.0000n 0 381.5000n 0 381.5500n {vdd} 701.5000n {vdd} 701.5500n 0
+ 1061.5000n 0 1061.5500n {vdd})
Vbit7 code_in7 0 pwl(0.0000n 0 701.5000n 0 701.5500n {vdd})
* schedule ends at 1381.5 ns

* Start the timing supply near its loaded level, about 0.1 V under VDD, because the
* operating point sees no switching current and the filter settles with a 40 ns constant.
.ic v(Xdut.VDDT)={vdd - 0.103 - 0.114 * (vdd - 1.8)}
+ v(Xdut.Xphase.vddt_gated)={vdd - 0.103 - 0.114 * (vdd - 1.8)}

* one cycle past the schedule, so the last code keeps ten whole cycles
.tran 50p 1386n

.control
set num_threads=1
save CLK OUT OUT_DIV2 code_sched EN
run
rusage time totiter accept
wrdata inl.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)
.endc

.end
