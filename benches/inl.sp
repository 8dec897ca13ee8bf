* Jamtic INL: settled delay at the 33 test codes, endpoint fit in the post script

.include fixture.inc
.include ../spice/jamtic.spice

Vdd VDD 0 {vdd}
Vref vref_src 0 {vref}
Ibias 0 IBIAS {ibias}
Ribias IBIAS 0 10Meg

* 12 cycles at code 0, then ten at each test code. An 8-code step reaches the delay over two
* cycles and then settles by about half of what is left each cycle, so six cycles a code were
* not enough.
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Ven en_src 0 {vdd}
* code sources written by tools/code_schedule.py 0:12 8:10 16:10 24:10 32:10 40:10 48:10 56:10 64:10 72:10 80:10 88:10 96:10 104:10 112:10 120:10 128:10 135:10 143:10 151:10 159:10 167:10 175:10 183:10 191:10 199:10 207:10 215:10 223:10 231:10 239:10 247:10 255:10
Vcode code_sched 0 pwl(0.0000n 0 49.5000n 0 49.5010n 8 89.5000n 8 89.5010n 16 129.5000n 16
+ 129.5010n 24 169.5000n 24 169.5010n 32 209.5000n 32 209.5010n 40 249.5000n 40 249.5010n 48
+ 289.5000n 48 289.5010n 56 329.5000n 56 329.5010n 64 369.5000n 64 369.5010n 72 409.5000n 72
+ 409.5010n 80 449.5000n 80 449.5010n 88 489.5000n 88 489.5010n 96 529.5000n 96 529.5010n 104
+ 569.5000n 104 569.5010n 112 609.5000n 112 609.5010n 120 649.5000n 120 649.5010n 128 689.5000n
+ 128 689.5010n 135 729.5000n 135 729.5010n 143 769.5000n 143 769.5010n 151 809.5000n 151
+ 809.5010n 159 849.5000n 159 849.5010n 167 889.5000n 167 889.5010n 175 929.5000n 175 929.5010n
+ 183 969.5000n 183 969.5010n 191 1009.5000n 191 1009.5010n 199 1049.5000n 199 1049.5010n 207
+ 1089.5000n 207 1089.5010n 215 1129.5000n 215 1129.5010n 223 1169.5000n 223 1169.5010n 231
+ 1209.5000n 231 1209.5010n 239 1249.5000n 239 1249.5010n 247 1289.5000n 247 1289.5010n 255)
Vbit0 code_in0 0 pwl(0.0000n 0 689.5000n 0 689.5500n {vdd})
Vbit1 code_in1 0 pwl(0.0000n 0 689.5000n 0 689.5500n {vdd})
Vbit2 code_in2 0 pwl(0.0000n 0 689.5000n 0 689.5500n {vdd})
Vbit3 code_in3 0 pwl(0.0000n 0 49.5000n 0 49.5500n {vdd} 89.5000n {vdd} 89.5500n 0 129.5000n 0
+ 129.5500n {vdd} 169.5000n {vdd} 169.5500n 0 209.5000n 0 209.5500n {vdd} 249.5000n {vdd}
+ 249.5500n 0 289.5000n 0 289.5500n {vdd} 329.5000n {vdd} 329.5500n 0 369.5000n 0 369.5500n {vdd}
+ 409.5000n {vdd} 409.5500n 0 449.5000n 0 449.5500n {vdd} 489.5000n {vdd} 489.5500n 0 529.5000n 0
+ 529.5500n {vdd} 569.5000n {vdd} 569.5500n 0 609.5000n 0 609.5500n {vdd} 649.5000n {vdd}
+ 649.5500n 0 729.5000n 0 729.5500n {vdd} 769.5000n {vdd} 769.5500n 0 809.5000n 0 809.5500n {vdd}
+ 849.5000n {vdd} 849.5500n 0 889.5000n 0 889.5500n {vdd} 929.5000n {vdd} 929.5500n 0 969.5000n 0
+ 969.5500n {vdd} 1009.5000n {vdd} 1009.5500n 0 1049.5000n 0 1049.5500n {vdd} 1089.5000n {vdd}
+ 1089.5500n 0 1129.5000n 0 1129.5500n {vdd} 1169.5000n {vdd} 1169.5500n 0 1209.5000n 0
+ 1209.5500n {vdd} 1249.5000n {vdd} 1249.5500n 0 1289.5000n 0 1289.5500n {vdd})
Vbit4 code_in4 0 pwl(0.0000n 0 89.5000n 0 89.5500n {vdd} 169.5000n {vdd} 169.5500n 0 249.5000n
+ 0 249.5500n {vdd} 329.5000n {vdd} 329.5500n 0 409.5000n 0 409.5500n {vdd} 489.5000n {vdd}
+ 489.5500n 0 569.5000n 0 569.5500n {vdd} 649.5000n {vdd} 649.5500n 0 769.5000n 0 769.5500n {vdd}
+ 849.5000n {vdd} 849.5500n 0 929.5000n 0 929.5500n {vdd} 1009.5000n {vdd} 1009.5500n 0
+ 1089.5000n 0 1089.5500n {vdd} 1169.5000n {vdd} 1169.5500n 0 1249.5000n 0 1249.5500n {vdd})
Vbit5 code_in5 0 pwl(0.0000n 0 169.5000n 0 169.5500n {vdd} 329.5000n {vdd} 329.5500n 0
+ 489.5000n 0 489.5500n {vdd} 649.5000n {vdd} 649.5500n 0 849.5000n 0 849.5500n {vdd} 1009.5000n
+ {vdd} 1009.5500n 0 1169.5000n 0 1169.5500n {vdd})
Vbit6 code_in6 0 pwl(0.0000n 0 329.5000n 0 329.5500n {vdd} 649.5000n {vdd} 649.5500n 0
+ 1009.5000n 0 1009.5500n {vdd})
Vbit7 code_in7 0 pwl(0.0000n 0 649.5000n 0 649.5500n {vdd})
* schedule ends at 1329.5 ns
* code register holding the first code at the operating point
.ic v(Xdut.Xcode.xreg0.a_761_289#)=0 v(Xdut.Xcode.xreg0.a_543_47#)={vdd} v(Xdut.Xcode.xreg0.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg1.a_761_289#)=0 v(Xdut.Xcode.xreg1.a_543_47#)={vdd} v(Xdut.Xcode.xreg1.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg2.a_761_289#)=0 v(Xdut.Xcode.xreg2.a_543_47#)={vdd} v(Xdut.Xcode.xreg2.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg3.a_761_289#)=0 v(Xdut.Xcode.xreg3.a_543_47#)={vdd} v(Xdut.Xcode.xreg3.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg4.a_761_289#)=0 v(Xdut.Xcode.xreg4.a_543_47#)={vdd} v(Xdut.Xcode.xreg4.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg5.a_761_289#)=0 v(Xdut.Xcode.xreg5.a_543_47#)={vdd} v(Xdut.Xcode.xreg5.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg6.a_761_289#)=0 v(Xdut.Xcode.xreg6.a_543_47#)={vdd} v(Xdut.Xcode.xreg6.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg7.a_761_289#)=0 v(Xdut.Xcode.xreg7.a_543_47#)={vdd} v(Xdut.Xcode.xreg7.a_1108_47#)=0

* one cycle past the schedule, so the last code keeps ten whole cycles
.tran 50p 1334n

.control
set num_threads=1
save CLK OUT OUT_DIV2 code_sched EN
save Xdut.g0 Xdut.g1 Xdut.g2 Xdut.g3 Xdut.g4 Xdut.g5 Xdut.g6 Xdut.g7
run
rusage time totiter accept
wrdata inl.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)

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
