* Jamtic INL: settled delay at the 33 test codes, endpoint fit in the post script

.include fixture.inc
.include ../spice/jamtic.spice

Vdd VDD 0 {vdd}
Vref vref_src 0 {vref}
Ibias 0 IBIAS {ibias}
Ribias IBIAS 0 10Meg

* 16 cycles at code 0, then seven cycles at each test code
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Ven en_src 0 {vdd}
* code sources written by tools/code_schedule.py 0:16 8:7 16:7 24:7 32:7 40:7 48:7 56:7 64:7 72:7 80:7 88:7 96:7 104:7 112:7 120:7 128:7 135:7 143:7 151:7 159:7 167:7 175:7 183:7 191:7 199:7 207:7 215:7 223:7 231:7 239:7 247:7 255:7
Vcode code_sched 0 pwl(0.0000n 0 65.5000n 0 65.5010n 8 93.5000n 8 93.5010n 16 121.5000n 16
+ 121.5010n 24 149.5000n 24 149.5010n 32 177.5000n 32 177.5010n 40 205.5000n 40 205.5010n 48
+ 233.5000n 48 233.5010n 56 261.5000n 56 261.5010n 64 289.5000n 64 289.5010n 72 317.5000n 72
+ 317.5010n 80 345.5000n 80 345.5010n 88 373.5000n 88 373.5010n 96 401.5000n 96 401.5010n 104
+ 429.5000n 104 429.5010n 112 457.5000n 112 457.5010n 120 485.5000n 120 485.5010n 128 513.5000n
+ 128 513.5010n 135 541.5000n 135 541.5010n 143 569.5000n 143 569.5010n 151 597.5000n 151
+ 597.5010n 159 625.5000n 159 625.5010n 167 653.5000n 167 653.5010n 175 681.5000n 175 681.5010n
+ 183 709.5000n 183 709.5010n 191 737.5000n 191 737.5010n 199 765.5000n 199 765.5010n 207
+ 793.5000n 207 793.5010n 215 821.5000n 215 821.5010n 223 849.5000n 223 849.5010n 231 877.5000n
+ 231 877.5010n 239 905.5000n 239 905.5010n 247 933.5000n 247 933.5010n 255)
Vbit0 code_in0 0 pwl(0.0000n 0 513.5000n 0 513.5500n {vdd})
Vbit1 code_in1 0 pwl(0.0000n 0 513.5000n 0 513.5500n {vdd})
Vbit2 code_in2 0 pwl(0.0000n 0 513.5000n 0 513.5500n {vdd})
Vbit3 code_in3 0 pwl(0.0000n 0 65.5000n 0 65.5500n {vdd} 93.5000n {vdd} 93.5500n 0 121.5000n 0
+ 121.5500n {vdd} 149.5000n {vdd} 149.5500n 0 177.5000n 0 177.5500n {vdd} 205.5000n {vdd}
+ 205.5500n 0 233.5000n 0 233.5500n {vdd} 261.5000n {vdd} 261.5500n 0 289.5000n 0 289.5500n {vdd}
+ 317.5000n {vdd} 317.5500n 0 345.5000n 0 345.5500n {vdd} 373.5000n {vdd} 373.5500n 0 401.5000n 0
+ 401.5500n {vdd} 429.5000n {vdd} 429.5500n 0 457.5000n 0 457.5500n {vdd} 485.5000n {vdd}
+ 485.5500n 0 541.5000n 0 541.5500n {vdd} 569.5000n {vdd} 569.5500n 0 597.5000n 0 597.5500n {vdd}
+ 625.5000n {vdd} 625.5500n 0 653.5000n 0 653.5500n {vdd} 681.5000n {vdd} 681.5500n 0 709.5000n 0
+ 709.5500n {vdd} 737.5000n {vdd} 737.5500n 0 765.5000n 0 765.5500n {vdd} 793.5000n {vdd}
+ 793.5500n 0 821.5000n 0 821.5500n {vdd} 849.5000n {vdd} 849.5500n 0 877.5000n 0 877.5500n {vdd}
+ 905.5000n {vdd} 905.5500n 0 933.5000n 0 933.5500n {vdd})
Vbit4 code_in4 0 pwl(0.0000n 0 93.5000n 0 93.5500n {vdd} 149.5000n {vdd} 149.5500n 0 205.5000n
+ 0 205.5500n {vdd} 261.5000n {vdd} 261.5500n 0 317.5000n 0 317.5500n {vdd} 373.5000n {vdd}
+ 373.5500n 0 429.5000n 0 429.5500n {vdd} 485.5000n {vdd} 485.5500n 0 569.5000n 0 569.5500n {vdd}
+ 625.5000n {vdd} 625.5500n 0 681.5000n 0 681.5500n {vdd} 737.5000n {vdd} 737.5500n 0 793.5000n 0
+ 793.5500n {vdd} 849.5000n {vdd} 849.5500n 0 905.5000n 0 905.5500n {vdd})
Vbit5 code_in5 0 pwl(0.0000n 0 149.5000n 0 149.5500n {vdd} 261.5000n {vdd} 261.5500n 0
+ 373.5000n 0 373.5500n {vdd} 485.5000n {vdd} 485.5500n 0 625.5000n 0 625.5500n {vdd} 737.5000n
+ {vdd} 737.5500n 0 849.5000n 0 849.5500n {vdd})
Vbit6 code_in6 0 pwl(0.0000n 0 261.5000n 0 261.5500n {vdd} 485.5000n {vdd} 485.5500n 0
+ 737.5000n 0 737.5500n {vdd})
Vbit7 code_in7 0 pwl(0.0000n 0 485.5000n 0 485.5500n {vdd})
* schedule ends at 961.5 ns

* Start the timing supply near its loaded level, about 0.1 V under VDD, because the
* operating point sees no switching current and the filter settles with a 40 ns constant.
.ic v(Xdut.VDDT)={vdd - 0.103 - 0.114 * (vdd - 1.8)}
+ v(Xdut.Xphase.vddt_gated)={vdd - 0.103 - 0.114 * (vdd - 1.8)}

.tran 50p 962n

.control
set num_threads=1
save CLK OUT OUT_DIV2 code_sched EN
run
wrdata inl.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)
.endc

.end
