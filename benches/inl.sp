* Jamtic INL: settled delay at the 33 test codes, endpoint fit in the post script

.include fixture.inc
.include ../spice/jamtic.spice

Vdd VDD 0 {vdd}
Vref vref_src 0 {vref}
Ibias 0 IBIAS {ibias}
Ribias IBIAS 0 10Meg

* 13 cycles at code 0, then six at each test code. Code 0 takes about 12 cycles to settle
* from the operating point.
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Ven en_src 0 {vdd}
* code sources written by tools/code_schedule.py 0:13 8:6 16:6 24:6 32:6 40:6 48:6 56:6 64:6 72:6 80:6 88:6 96:6 104:6 112:6 120:6 128:6 135:6 143:6 151:6 159:6 167:6 175:6 183:6 191:6 199:6 207:6 215:6 223:6 231:6 239:6 247:6 255:6
Vcode code_sched 0 pwl(0.0000n 0 53.5000n 0 53.5010n 8 77.5000n 8 77.5010n 16 101.5000n 16
+ 101.5010n 24 125.5000n 24 125.5010n 32 149.5000n 32 149.5010n 40 173.5000n 40 173.5010n 48
+ 197.5000n 48 197.5010n 56 221.5000n 56 221.5010n 64 245.5000n 64 245.5010n 72 269.5000n 72
+ 269.5010n 80 293.5000n 80 293.5010n 88 317.5000n 88 317.5010n 96 341.5000n 96 341.5010n 104
+ 365.5000n 104 365.5010n 112 389.5000n 112 389.5010n 120 413.5000n 120 413.5010n 128 437.5000n
+ 128 437.5010n 135 461.5000n 135 461.5010n 143 485.5000n 143 485.5010n 151 509.5000n 151
+ 509.5010n 159 533.5000n 159 533.5010n 167 557.5000n 167 557.5010n 175 581.5000n 175 581.5010n
+ 183 605.5000n 183 605.5010n 191 629.5000n 191 629.5010n 199 653.5000n 199 653.5010n 207
+ 677.5000n 207 677.5010n 215 701.5000n 215 701.5010n 223 725.5000n 223 725.5010n 231 749.5000n
+ 231 749.5010n 239 773.5000n 239 773.5010n 247 797.5000n 247 797.5010n 255)
Vbit0 code_in0 0 pwl(0.0000n 0 437.5000n 0 437.5500n {vdd})
Vbit1 code_in1 0 pwl(0.0000n 0 437.5000n 0 437.5500n {vdd})
Vbit2 code_in2 0 pwl(0.0000n 0 437.5000n 0 437.5500n {vdd})
Vbit3 code_in3 0 pwl(0.0000n 0 53.5000n 0 53.5500n {vdd} 77.5000n {vdd} 77.5500n 0 101.5000n 0
+ 101.5500n {vdd} 125.5000n {vdd} 125.5500n 0 149.5000n 0 149.5500n {vdd} 173.5000n {vdd}
+ 173.5500n 0 197.5000n 0 197.5500n {vdd} 221.5000n {vdd} 221.5500n 0 245.5000n 0 245.5500n {vdd}
+ 269.5000n {vdd} 269.5500n 0 293.5000n 0 293.5500n {vdd} 317.5000n {vdd} 317.5500n 0 341.5000n 0
+ 341.5500n {vdd} 365.5000n {vdd} 365.5500n 0 389.5000n 0 389.5500n {vdd} 413.5000n {vdd}
+ 413.5500n 0 461.5000n 0 461.5500n {vdd} 485.5000n {vdd} 485.5500n 0 509.5000n 0 509.5500n {vdd}
+ 533.5000n {vdd} 533.5500n 0 557.5000n 0 557.5500n {vdd} 581.5000n {vdd} 581.5500n 0 605.5000n 0
+ 605.5500n {vdd} 629.5000n {vdd} 629.5500n 0 653.5000n 0 653.5500n {vdd} 677.5000n {vdd}
+ 677.5500n 0 701.5000n 0 701.5500n {vdd} 725.5000n {vdd} 725.5500n 0 749.5000n 0 749.5500n {vdd}
+ 773.5000n {vdd} 773.5500n 0 797.5000n 0 797.5500n {vdd})
Vbit4 code_in4 0 pwl(0.0000n 0 77.5000n 0 77.5500n {vdd} 125.5000n {vdd} 125.5500n 0 173.5000n
+ 0 173.5500n {vdd} 221.5000n {vdd} 221.5500n 0 269.5000n 0 269.5500n {vdd} 317.5000n {vdd}
+ 317.5500n 0 365.5000n 0 365.5500n {vdd} 413.5000n {vdd} 413.5500n 0 485.5000n 0 485.5500n {vdd}
+ 533.5000n {vdd} 533.5500n 0 581.5000n 0 581.5500n {vdd} 629.5000n {vdd} 629.5500n 0 677.5000n 0
+ 677.5500n {vdd} 725.5000n {vdd} 725.5500n 0 773.5000n 0 773.5500n {vdd})
Vbit5 code_in5 0 pwl(0.0000n 0 125.5000n 0 125.5500n {vdd} 221.5000n {vdd} 221.5500n 0
+ 317.5000n 0 317.5500n {vdd} 413.5000n {vdd} 413.5500n 0 533.5000n 0 533.5500n {vdd} 629.5000n
+ {vdd} 629.5500n 0 725.5000n 0 725.5500n {vdd})
Vbit6 code_in6 0 pwl(0.0000n 0 221.5000n 0 221.5500n {vdd} 413.5000n {vdd} 413.5500n 0
+ 629.5000n 0 629.5500n {vdd})
Vbit7 code_in7 0 pwl(0.0000n 0 413.5000n 0 413.5500n {vdd})
* schedule ends at 821.5 ns

* Start the timing supply near its loaded level, about 0.1 V under VDD, because the
* operating point sees no switching current and the filter settles with a 40 ns constant.
.ic v(Xdut.VDDT)={vdd - 0.103 - 0.114 * (vdd - 1.8)}
+ v(Xdut.Xphase.vddt_gated)={vdd - 0.103 - 0.114 * (vdd - 1.8)}

* one cycle past the schedule, so the last code keeps six whole cycles
.tran 50p 826n

.control
set num_threads=1
save CLK OUT OUT_DIV2 code_sched EN
run
rusage time totiter accept
wrdata inl.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)
.endc

.end
