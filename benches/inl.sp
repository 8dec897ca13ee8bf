* Jamtic INL: settled delay at the 33 test codes, endpoint fit in the post script

.include fixture.inc
.include ../spice/jamtic.spice

Vdd VDD 0 {vdd}
Vref vref_src 0 {vref}
Ibias 0 IBIAS {ibias}
Ribias IBIAS 0 10Meg

* 14 cycles at code 0, then eleven at each test code. An 8-code step settles by about half of
* what is left each cycle at tt and by about 0.6 at ss, through R_iso and the reservoir, and the
* post script fails the run if a code's last two cycles differ by more than 0.05 LSB or VDDT's
* cycle mean moved by 0.05 mV or more between them. Seven cycles a code left up to 0.27 LSB
* at ss and eight at code 0 up to 0.2 LSB.
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Ven en_src 0 {vdd}
* code sources written by tools/code_schedule.py 0:14 8:11 16:11 24:11 32:11 40:11 48:11 56:11 64:11 72:11 80:11 88:11 96:11 104:11 112:11 120:11 128:11 135:11 143:11 151:11 159:11 167:11 175:11 183:11 191:11 199:11 207:11 215:11 223:11 231:11 239:11 247:11 255:11
Vcode code_sched 0 pwl(0.0000n 0 57.5000n 0 57.5010n 8 101.5000n 8 101.5010n 16 145.5000n 16
+ 145.5010n 24 189.5000n 24 189.5010n 32 233.5000n 32 233.5010n 40 277.5000n 40 277.5010n 48
+ 321.5000n 48 321.5010n 56 365.5000n 56 365.5010n 64 409.5000n 64 409.5010n 72 453.5000n 72
+ 453.5010n 80 497.5000n 80 497.5010n 88 541.5000n 88 541.5010n 96 585.5000n 96 585.5010n 104
+ 629.5000n 104 629.5010n 112 673.5000n 112 673.5010n 120 717.5000n 120 717.5010n 128 761.5000n
+ 128 761.5010n 135 805.5000n 135 805.5010n 143 849.5000n 143 849.5010n 151 893.5000n 151
+ 893.5010n 159 937.5000n 159 937.5010n 167 981.5000n 167 981.5010n 175 1025.5000n 175 1025.5010n
+ 183 1069.5000n 183 1069.5010n 191 1113.5000n 191 1113.5010n 199 1157.5000n 199 1157.5010n 207
+ 1201.5000n 207 1201.5010n 215 1245.5000n 215 1245.5010n 223 1289.5000n 223 1289.5010n 231
+ 1333.5000n 231 1333.5010n 239 1377.5000n 239 1377.5010n 247 1421.5000n 247 1421.5010n 255)
Vbit0 code_in0 0 pwl(0.0000n 0 761.5000n 0 761.5500n {vdd})
Vbit1 code_in1 0 pwl(0.0000n 0 761.5000n 0 761.5500n {vdd})
Vbit2 code_in2 0 pwl(0.0000n 0 761.5000n 0 761.5500n {vdd})
Vbit3 code_in3 0 pwl(0.0000n 0 57.5000n 0 57.5500n {vdd} 101.5000n {vdd} 101.5500n 0 145.5000n
+ 0 145.5500n {vdd} 189.5000n {vdd} 189.5500n 0 233.5000n 0 233.5500n {vdd} 277.5000n {vdd}
+ 277.5500n 0 321.5000n 0 321.5500n {vdd} 365.5000n {vdd} 365.5500n 0 409.5000n 0 409.5500n {vdd}
+ 453.5000n {vdd} 453.5500n 0 497.5000n 0 497.5500n {vdd} 541.5000n {vdd} 541.5500n 0 585.5000n 0
+ 585.5500n {vdd} 629.5000n {vdd} 629.5500n 0 673.5000n 0 673.5500n {vdd} 717.5000n {vdd}
+ 717.5500n 0 805.5000n 0 805.5500n {vdd} 849.5000n {vdd} 849.5500n 0 893.5000n 0 893.5500n {vdd}
+ 937.5000n {vdd} 937.5500n 0 981.5000n 0 981.5500n {vdd} 1025.5000n {vdd} 1025.5500n 0
+ 1069.5000n 0 1069.5500n {vdd} 1113.5000n {vdd} 1113.5500n 0 1157.5000n 0 1157.5500n {vdd}
+ 1201.5000n {vdd} 1201.5500n 0 1245.5000n 0 1245.5500n {vdd} 1289.5000n {vdd} 1289.5500n 0
+ 1333.5000n 0 1333.5500n {vdd} 1377.5000n {vdd} 1377.5500n 0 1421.5000n 0 1421.5500n {vdd})
Vbit4 code_in4 0 pwl(0.0000n 0 101.5000n 0 101.5500n {vdd} 189.5000n {vdd} 189.5500n 0
+ 277.5000n 0 277.5500n {vdd} 365.5000n {vdd} 365.5500n 0 453.5000n 0 453.5500n {vdd} 541.5000n
+ {vdd} 541.5500n 0 629.5000n 0 629.5500n {vdd} 717.5000n {vdd} 717.5500n 0 849.5000n 0 849.5500n
+ {vdd} 937.5000n {vdd} 937.5500n 0 1025.5000n 0 1025.5500n {vdd} 1113.5000n {vdd} 1113.5500n 0
+ 1201.5000n 0 1201.5500n {vdd} 1289.5000n {vdd} 1289.5500n 0 1377.5000n 0 1377.5500n {vdd})
Vbit5 code_in5 0 pwl(0.0000n 0 189.5000n 0 189.5500n {vdd} 365.5000n {vdd} 365.5500n 0
+ 541.5000n 0 541.5500n {vdd} 717.5000n {vdd} 717.5500n 0 937.5000n 0 937.5500n {vdd} 1113.5000n
+ {vdd} 1113.5500n 0 1289.5000n 0 1289.5500n {vdd})
Vbit6 code_in6 0 pwl(0.0000n 0 365.5000n 0 365.5500n {vdd} 717.5000n {vdd} 717.5500n 0
+ 1113.5000n 0 1113.5500n {vdd})
Vbit7 code_in7 0 pwl(0.0000n 0 717.5000n 0 717.5500n {vdd})
* schedule ends at 1465.5 ns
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
* code register holding the first code at the operating point
.ic v(Xdut.Xcode.xreg0.a_761_289#)=0 v(Xdut.Xcode.xreg0.a_543_47#)={vdd} v(Xdut.Xcode.xreg0.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg1.a_761_289#)=0 v(Xdut.Xcode.xreg1.a_543_47#)={vdd} v(Xdut.Xcode.xreg1.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg2.a_761_289#)=0 v(Xdut.Xcode.xreg2.a_543_47#)={vdd} v(Xdut.Xcode.xreg2.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg3.a_761_289#)=0 v(Xdut.Xcode.xreg3.a_543_47#)={vdd} v(Xdut.Xcode.xreg3.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg4.a_761_289#)=0 v(Xdut.Xcode.xreg4.a_543_47#)={vdd} v(Xdut.Xcode.xreg4.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg5.a_761_289#)=0 v(Xdut.Xcode.xreg5.a_543_47#)={vdd} v(Xdut.Xcode.xreg5.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg6.a_761_289#)=0 v(Xdut.Xcode.xreg6.a_543_47#)={vdd} v(Xdut.Xcode.xreg6.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg7.a_761_289#)=0 v(Xdut.Xcode.xreg7.a_543_47#)={vdd} v(Xdut.Xcode.xreg7.a_1108_47#)=0

* one cycle past the schedule, so the last code keeps eleven whole cycles
.tran 50p 1470n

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
