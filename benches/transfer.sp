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
* Code 0 holds for 12 cycles while the timing rail leaves its unloaded operating point (the
* regulator's loop is slow at light load). A code counts in the rising-delay check once its
* last two cycles agree within 0.2 LSB. After a step of about 64 codes the reservoir settles by
* about half of what is left each cycle, and the selected tap carries a tail of its own: the
* buffer input and the group line jump by some 130 mV and take their charge from the tap, which
* the string's distributed capacitance (about 9 ns at ss) gives back slowly. At ss that needs
* ten cycles; a one-code step settles in seven.
* code sources written by tools/code_schedule.py 0:12 1:9 64:10 127:10 128:7 192:10 254:10 255:7
Vcode code_sched 0 pwl(0.0000n 0 49.5000n 0 49.5010n 1 85.5000n 1 85.5010n 64 125.5000n 64
+ 125.5010n 127 165.5000n 127 165.5010n 128 193.5000n 128 193.5010n 192 233.5000n 192 233.5010n
+ 254 273.5000n 254 273.5010n 255)
Vbit0 code_in0 0 pwl(0.0000n 0 49.5000n 0 49.5500n {vdd} 85.5000n {vdd} 85.5500n 0 125.5000n 0
+ 125.5500n {vdd} 165.5000n {vdd} 165.5500n 0 273.5000n 0 273.5500n {vdd})
Vbit1 code_in1 0 pwl(0.0000n 0 125.5000n 0 125.5500n {vdd} 165.5000n {vdd} 165.5500n 0
+ 233.5000n 0 233.5500n {vdd})
Vbit2 code_in2 0 pwl(0.0000n 0 125.5000n 0 125.5500n {vdd} 165.5000n {vdd} 165.5500n 0
+ 233.5000n 0 233.5500n {vdd})
Vbit3 code_in3 0 pwl(0.0000n 0 125.5000n 0 125.5500n {vdd} 165.5000n {vdd} 165.5500n 0
+ 233.5000n 0 233.5500n {vdd})
Vbit4 code_in4 0 pwl(0.0000n 0 125.5000n 0 125.5500n {vdd} 165.5000n {vdd} 165.5500n 0
+ 233.5000n 0 233.5500n {vdd})
Vbit5 code_in5 0 pwl(0.0000n 0 125.5000n 0 125.5500n {vdd} 165.5000n {vdd} 165.5500n 0
+ 233.5000n 0 233.5500n {vdd})
Vbit6 code_in6 0 pwl(0.0000n 0 85.5000n 0 85.5500n {vdd} 165.5000n {vdd} 165.5500n 0 193.5000n
+ 0 193.5500n {vdd})
Vbit7 code_in7 0 pwl(0.0000n 0 165.5000n 0 165.5500n {vdd})
* schedule ends at 301.5 ns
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

.tran 50p 306n

.control
set num_threads=1
* drain current of the timing rail regulator's pass device
set rail_current = "@m.xdut.xreg.xmpass.msky130_fd_pr__pfet_01v8[id]"
save CLK OUT OUT_DIV2 code_sched EN VDD vref_src IBIAS vdd#branch vref#branch
save Xdut.Xramp.ramp Xdut.vth Xdut.ramp_on Xdut.share Xdut.cmp Xdut.VDDT $rail_current
save Xdut.g0 Xdut.g1 Xdut.g2 Xdut.g3 Xdut.g4 Xdut.g5 Xdut.g6 Xdut.g7
run
rusage time totiter accept
wrdata transfer.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)
wrdata transfer_supply.txt v(VDD) vdd#branch v(vref_src) vref#branch v(IBIAS)
wrdata transfer_ramp.txt v(Xdut.Xramp.ramp) v(Xdut.vth) v(Xdut.ramp_on) v(Xdut.share) v(Xdut.cmp)
wrdata transfer_rail.txt v(Xdut.VDDT) $rail_current

* code register over the first CLK rise, for the post script's start check
set run = $curplot
let last = floor(mean(time le 2.5n) * length(time)) - 1
setplot new
let time = {$run}.time[0,{$run}.last]
foreach bit 0 1 2 3 4 5 6 7
  let g$bit = {$run}.v(xdut.g$bit)[0,{$run}.last]
end
setscale time
wrdata transfer_register.txt g0 g1 g2 g3 g4 g5 g6 g7
setplot $run
.endc

.end
