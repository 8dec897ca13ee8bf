* Jamtic INL: settled delay at the 33 test codes, endpoint fit in the post script

.include fixture.inc
.include ../spice/jamtic.spice

Vdd VDD 0 {vdd}
Vref vref_src 0 {vref}
Ibias 0 IBIAS {ibias}
Ribias IBIAS 0 10Meg

* 8 cycles at code 0, then seven at each test code. An 8-code step reaches the delay over two
* cycles and then settles by about half of what is left each cycle through R_iso and the
* reservoir; the post script fails the run if a code's last two cycles differ by more than
* 0.05 LSB or VDDT's cycle mean moved by 0.05 mV or more between them.
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Ven en_src 0 {vdd}
* code sources written by tools/code_schedule.py 0:8 8:7 16:7 24:7 32:7 40:7 48:7 56:7 64:7 72:7 80:7 88:7 96:7 104:7 112:7 120:7 128:7 135:7 143:7 151:7 159:7 167:7 175:7 183:7 191:7 199:7 207:7 215:7 223:7 231:7 239:7 247:7 255:7
Vcode code_sched 0 pwl(0.0000n 0 33.5000n 0 33.5010n 8 61.5000n 8 61.5010n 16 89.5000n 16
+ 89.5010n 24 117.5000n 24 117.5010n 32 145.5000n 32 145.5010n 40 173.5000n 40 173.5010n 48
+ 201.5000n 48 201.5010n 56 229.5000n 56 229.5010n 64 257.5000n 64 257.5010n 72 285.5000n 72
+ 285.5010n 80 313.5000n 80 313.5010n 88 341.5000n 88 341.5010n 96 369.5000n 96 369.5010n 104
+ 397.5000n 104 397.5010n 112 425.5000n 112 425.5010n 120 453.5000n 120 453.5010n 128 481.5000n
+ 128 481.5010n 135 509.5000n 135 509.5010n 143 537.5000n 143 537.5010n 151 565.5000n 151
+ 565.5010n 159 593.5000n 159 593.5010n 167 621.5000n 167 621.5010n 175 649.5000n 175 649.5010n
+ 183 677.5000n 183 677.5010n 191 705.5000n 191 705.5010n 199 733.5000n 199 733.5010n 207
+ 761.5000n 207 761.5010n 215 789.5000n 215 789.5010n 223 817.5000n 223 817.5010n 231 845.5000n
+ 231 845.5010n 239 873.5000n 239 873.5010n 247 901.5000n 247 901.5010n 255)
Vbit0 code_in0 0 pwl(0.0000n 0 481.5000n 0 481.5500n {vdd})
Vbit1 code_in1 0 pwl(0.0000n 0 481.5000n 0 481.5500n {vdd})
Vbit2 code_in2 0 pwl(0.0000n 0 481.5000n 0 481.5500n {vdd})
Vbit3 code_in3 0 pwl(0.0000n 0 33.5000n 0 33.5500n {vdd} 61.5000n {vdd} 61.5500n 0 89.5000n 0
+ 89.5500n {vdd} 117.5000n {vdd} 117.5500n 0 145.5000n 0 145.5500n {vdd} 173.5000n {vdd}
+ 173.5500n 0 201.5000n 0 201.5500n {vdd} 229.5000n {vdd} 229.5500n 0 257.5000n 0 257.5500n {vdd}
+ 285.5000n {vdd} 285.5500n 0 313.5000n 0 313.5500n {vdd} 341.5000n {vdd} 341.5500n 0 369.5000n 0
+ 369.5500n {vdd} 397.5000n {vdd} 397.5500n 0 425.5000n 0 425.5500n {vdd} 453.5000n {vdd}
+ 453.5500n 0 509.5000n 0 509.5500n {vdd} 537.5000n {vdd} 537.5500n 0 565.5000n 0 565.5500n {vdd}
+ 593.5000n {vdd} 593.5500n 0 621.5000n 0 621.5500n {vdd} 649.5000n {vdd} 649.5500n 0 677.5000n 0
+ 677.5500n {vdd} 705.5000n {vdd} 705.5500n 0 733.5000n 0 733.5500n {vdd} 761.5000n {vdd}
+ 761.5500n 0 789.5000n 0 789.5500n {vdd} 817.5000n {vdd} 817.5500n 0 845.5000n 0 845.5500n {vdd}
+ 873.5000n {vdd} 873.5500n 0 901.5000n 0 901.5500n {vdd})
Vbit4 code_in4 0 pwl(0.0000n 0 61.5000n 0 61.5500n {vdd} 117.5000n {vdd} 117.5500n 0 173.5000n
+ 0 173.5500n {vdd} 229.5000n {vdd} 229.5500n 0 285.5000n 0 285.5500n {vdd} 341.5000n {vdd}
+ 341.5500n 0 397.5000n 0 397.5500n {vdd} 453.5000n {vdd} 453.5500n 0 537.5000n 0 537.5500n {vdd}
+ 593.5000n {vdd} 593.5500n 0 649.5000n 0 649.5500n {vdd} 705.5000n {vdd} 705.5500n 0 761.5000n 0
+ 761.5500n {vdd} 817.5000n {vdd} 817.5500n 0 873.5000n 0 873.5500n {vdd})
Vbit5 code_in5 0 pwl(0.0000n 0 117.5000n 0 117.5500n {vdd} 229.5000n {vdd} 229.5500n 0
+ 341.5000n 0 341.5500n {vdd} 453.5000n {vdd} 453.5500n 0 593.5000n 0 593.5500n {vdd} 705.5000n
+ {vdd} 705.5500n 0 817.5000n 0 817.5500n {vdd})
Vbit6 code_in6 0 pwl(0.0000n 0 229.5000n 0 229.5500n {vdd} 453.5000n {vdd} 453.5500n 0
+ 705.5000n 0 705.5500n {vdd})
Vbit7 code_in7 0 pwl(0.0000n 0 453.5000n 0 453.5500n {vdd})
* schedule ends at 929.5 ns
* code register holding the first code at the operating point
.ic v(Xdut.Xcode.xreg0.a_761_289#)=0 v(Xdut.Xcode.xreg0.a_543_47#)={vdd} v(Xdut.Xcode.xreg0.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg1.a_761_289#)=0 v(Xdut.Xcode.xreg1.a_543_47#)={vdd} v(Xdut.Xcode.xreg1.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg2.a_761_289#)=0 v(Xdut.Xcode.xreg2.a_543_47#)={vdd} v(Xdut.Xcode.xreg2.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg3.a_761_289#)=0 v(Xdut.Xcode.xreg3.a_543_47#)={vdd} v(Xdut.Xcode.xreg3.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg4.a_761_289#)=0 v(Xdut.Xcode.xreg4.a_543_47#)={vdd} v(Xdut.Xcode.xreg4.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg5.a_761_289#)=0 v(Xdut.Xcode.xreg5.a_543_47#)={vdd} v(Xdut.Xcode.xreg5.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg6.a_761_289#)=0 v(Xdut.Xcode.xreg6.a_543_47#)={vdd} v(Xdut.Xcode.xreg6.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg7.a_761_289#)=0 v(Xdut.Xcode.xreg7.a_543_47#)={vdd} v(Xdut.Xcode.xreg7.a_1108_47#)=0
* code register holding the first code at the operating point
.ic v(Xdut.Xcode.xreg0.a_761_289#)=0 v(Xdut.Xcode.xreg0.a_543_47#)={vdd} v(Xdut.Xcode.xreg0.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg1.a_761_289#)=0 v(Xdut.Xcode.xreg1.a_543_47#)={vdd} v(Xdut.Xcode.xreg1.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg2.a_761_289#)=0 v(Xdut.Xcode.xreg2.a_543_47#)={vdd} v(Xdut.Xcode.xreg2.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg3.a_761_289#)=0 v(Xdut.Xcode.xreg3.a_543_47#)={vdd} v(Xdut.Xcode.xreg3.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg4.a_761_289#)=0 v(Xdut.Xcode.xreg4.a_543_47#)={vdd} v(Xdut.Xcode.xreg4.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg5.a_761_289#)=0 v(Xdut.Xcode.xreg5.a_543_47#)={vdd} v(Xdut.Xcode.xreg5.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg6.a_761_289#)=0 v(Xdut.Xcode.xreg6.a_543_47#)={vdd} v(Xdut.Xcode.xreg6.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg7.a_761_289#)=0 v(Xdut.Xcode.xreg7.a_543_47#)={vdd} v(Xdut.Xcode.xreg7.a_1108_47#)=0

* one cycle past the schedule, so the last code keeps seven whole cycles
.tran 50p 934n

.control
set num_threads=1
save CLK OUT OUT_DIV2 code_sched EN
save Xdut.VDDT
save Xdut.g0 Xdut.g1 Xdut.g2 Xdut.g3 Xdut.g4 Xdut.g5 Xdut.g6 Xdut.g7
run
rusage time totiter accept
wrdata inl.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)
wrdata inl_rail.txt v(Xdut.VDDT)

* code register over the first CLK rise, for the post script's start check
set run = $curplot
let last = floor(mean(time le 2.5n) * length(time)) - 1
setplot new
let time = {$run}.time[0,{$run}.last]
foreach bit 0 1 2 3 4 5 6 7
  let g$bit = {$run}.v(xdut.g$bit)[0,{$run}.last]
end
setscale time
wrdata inl_register.txt g0 g1 g2 g3 g4 g5 g6 g7
setplot $run
.endc

.end
