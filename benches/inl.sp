* Jamtic INL: settled delay at the 33 test codes, endpoint fit in the post script

.include fixture.inc
.include ../spice/jamtic.spice

Vdd VDD 0 {vdd}
Vref vref_src 0 {vref}
Ibias 0 IBIAS {ibias}
Ribias IBIAS 0 10Meg

* eight cycles at code 0, then six at each test code, enough for an 8-code step to settle
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Ven en_src 0 {vdd}
* code sources written by tools/code_schedule.py 0:8 8:6 16:6 24:6 32:6 40:6 48:6 56:6 64:6 72:6 80:6 88:6 96:6 104:6 112:6 120:6 128:6 135:6 143:6 151:6 159:6 167:6 175:6 183:6 191:6 199:6 207:6 215:6 223:6 231:6 239:6 247:6 255:6
Vcode code_sched 0 pwl(0.0000n 0 33.5000n 0 33.5010n 8 57.5000n 8 57.5010n 16 81.5000n 16
+ 81.5010n 24 105.5000n 24 105.5010n 32 129.5000n 32 129.5010n 40 153.5000n 40 153.5010n 48
+ 177.5000n 48 177.5010n 56 201.5000n 56 201.5010n 64 225.5000n 64 225.5010n 72 249.5000n 72
+ 249.5010n 80 273.5000n 80 273.5010n 88 297.5000n 88 297.5010n 96 321.5000n 96 321.5010n 104
+ 345.5000n 104 345.5010n 112 369.5000n 112 369.5010n 120 393.5000n 120 393.5010n 128 417.5000n
+ 128 417.5010n 135 441.5000n 135 441.5010n 143 465.5000n 143 465.5010n 151 489.5000n 151
+ 489.5010n 159 513.5000n 159 513.5010n 167 537.5000n 167 537.5010n 175 561.5000n 175 561.5010n
+ 183 585.5000n 183 585.5010n 191 609.5000n 191 609.5010n 199 633.5000n 199 633.5010n 207
+ 657.5000n 207 657.5010n 215 681.5000n 215 681.5010n 223 705.5000n 223 705.5010n 231 729.5000n
+ 231 729.5010n 239 753.5000n 239 753.5010n 247 777.5000n 247 777.5010n 255)
Vbit0 code_in0 0 pwl(0.0000n 0 417.5000n 0 417.5500n {vdd})
Vbit1 code_in1 0 pwl(0.0000n 0 417.5000n 0 417.5500n {vdd})
Vbit2 code_in2 0 pwl(0.0000n 0 417.5000n 0 417.5500n {vdd})
Vbit3 code_in3 0 pwl(0.0000n 0 33.5000n 0 33.5500n {vdd} 57.5000n {vdd} 57.5500n 0 81.5000n 0
+ 81.5500n {vdd} 105.5000n {vdd} 105.5500n 0 129.5000n 0 129.5500n {vdd} 153.5000n {vdd}
+ 153.5500n 0 177.5000n 0 177.5500n {vdd} 201.5000n {vdd} 201.5500n 0 225.5000n 0 225.5500n {vdd}
+ 249.5000n {vdd} 249.5500n 0 273.5000n 0 273.5500n {vdd} 297.5000n {vdd} 297.5500n 0 321.5000n 0
+ 321.5500n {vdd} 345.5000n {vdd} 345.5500n 0 369.5000n 0 369.5500n {vdd} 393.5000n {vdd}
+ 393.5500n 0 441.5000n 0 441.5500n {vdd} 465.5000n {vdd} 465.5500n 0 489.5000n 0 489.5500n {vdd}
+ 513.5000n {vdd} 513.5500n 0 537.5000n 0 537.5500n {vdd} 561.5000n {vdd} 561.5500n 0 585.5000n 0
+ 585.5500n {vdd} 609.5000n {vdd} 609.5500n 0 633.5000n 0 633.5500n {vdd} 657.5000n {vdd}
+ 657.5500n 0 681.5000n 0 681.5500n {vdd} 705.5000n {vdd} 705.5500n 0 729.5000n 0 729.5500n {vdd}
+ 753.5000n {vdd} 753.5500n 0 777.5000n 0 777.5500n {vdd})
Vbit4 code_in4 0 pwl(0.0000n 0 57.5000n 0 57.5500n {vdd} 105.5000n {vdd} 105.5500n 0 153.5000n
+ 0 153.5500n {vdd} 201.5000n {vdd} 201.5500n 0 249.5000n 0 249.5500n {vdd} 297.5000n {vdd}
+ 297.5500n 0 345.5000n 0 345.5500n {vdd} 393.5000n {vdd} 393.5500n 0 465.5000n 0 465.5500n {vdd}
+ 513.5000n {vdd} 513.5500n 0 561.5000n 0 561.5500n {vdd} 609.5000n {vdd} 609.5500n 0 657.5000n 0
+ 657.5500n {vdd} 705.5000n {vdd} 705.5500n 0 753.5000n 0 753.5500n {vdd})
Vbit5 code_in5 0 pwl(0.0000n 0 105.5000n 0 105.5500n {vdd} 201.5000n {vdd} 201.5500n 0
+ 297.5000n 0 297.5500n {vdd} 393.5000n {vdd} 393.5500n 0 513.5000n 0 513.5500n {vdd} 609.5000n
+ {vdd} 609.5500n 0 705.5000n 0 705.5500n {vdd})
Vbit6 code_in6 0 pwl(0.0000n 0 201.5000n 0 201.5500n {vdd} 393.5000n {vdd} 393.5500n 0
+ 609.5000n 0 609.5500n {vdd})
Vbit7 code_in7 0 pwl(0.0000n 0 393.5000n 0 393.5500n {vdd})
* schedule ends at 801.5 ns

* Start the timing supply near its loaded level, about 0.1 V under VDD, because the
* operating point sees no switching current and the filter settles with a 40 ns constant.
.ic v(Xdut.VDDT)={vdd - 0.103 - 0.114 * (vdd - 1.8)}
+ v(Xdut.Xphase.vddt_gated)={vdd - 0.103 - 0.114 * (vdd - 1.8)}

.tran 50p 802n

.control
set num_threads=1
save CLK OUT OUT_DIV2 code_sched EN
run
wrdata inl.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)
.endc

.end
