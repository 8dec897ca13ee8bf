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
* Codes 1 and 255 hold for seven cycles because a step that toggles the tree's lowest level
* kicks the string, and the delay dips by up to 15 ps and recovers over about five cycles at ss.
* code sources written by tools/code_schedule.py 0:7 1:7 64:6 127:6 128:7 192:5 254:6 255:7
Vcode code_sched 0 pwl(0.0000n 0 29.5000n 0 29.5010n 1 57.5000n 1 57.5010n 64 81.5000n 64
+ 81.5010n 127 105.5000n 127 105.5010n 128 133.5000n 128 133.5010n 192 153.5000n 192 153.5010n
+ 254 177.5000n 254 177.5010n 255)
Vbit0 code_in0 0 pwl(0.0000n 0 29.5000n 0 29.5500n {vdd} 57.5000n {vdd} 57.5500n 0 81.5000n 0
+ 81.5500n {vdd} 105.5000n {vdd} 105.5500n 0 177.5000n 0 177.5500n {vdd})
Vbit1 code_in1 0 pwl(0.0000n 0 81.5000n 0 81.5500n {vdd} 105.5000n {vdd} 105.5500n 0 153.5000n
+ 0 153.5500n {vdd})
Vbit2 code_in2 0 pwl(0.0000n 0 81.5000n 0 81.5500n {vdd} 105.5000n {vdd} 105.5500n 0 153.5000n
+ 0 153.5500n {vdd})
Vbit3 code_in3 0 pwl(0.0000n 0 81.5000n 0 81.5500n {vdd} 105.5000n {vdd} 105.5500n 0 153.5000n
+ 0 153.5500n {vdd})
Vbit4 code_in4 0 pwl(0.0000n 0 81.5000n 0 81.5500n {vdd} 105.5000n {vdd} 105.5500n 0 153.5000n
+ 0 153.5500n {vdd})
Vbit5 code_in5 0 pwl(0.0000n 0 81.5000n 0 81.5500n {vdd} 105.5000n {vdd} 105.5500n 0 153.5000n
+ 0 153.5500n {vdd})
Vbit6 code_in6 0 pwl(0.0000n 0 57.5000n 0 57.5500n {vdd} 105.5000n {vdd} 105.5500n 0 133.5000n
+ 0 133.5500n {vdd})
Vbit7 code_in7 0 pwl(0.0000n 0 105.5000n 0 105.5500n {vdd})
* schedule ends at 205.5 ns
* code register holding the first code at the operating point
.ic v(Xdut.Xcode.xreg0.a_761_289#)=0 v(Xdut.Xcode.xreg0.a_543_47#)={vdd} v(Xdut.Xcode.xreg0.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg1.a_761_289#)=0 v(Xdut.Xcode.xreg1.a_543_47#)={vdd} v(Xdut.Xcode.xreg1.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg2.a_761_289#)=0 v(Xdut.Xcode.xreg2.a_543_47#)={vdd} v(Xdut.Xcode.xreg2.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg3.a_761_289#)=0 v(Xdut.Xcode.xreg3.a_543_47#)={vdd} v(Xdut.Xcode.xreg3.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg4.a_761_289#)=0 v(Xdut.Xcode.xreg4.a_543_47#)={vdd} v(Xdut.Xcode.xreg4.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg5.a_761_289#)=0 v(Xdut.Xcode.xreg5.a_543_47#)={vdd} v(Xdut.Xcode.xreg5.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg6.a_761_289#)=0 v(Xdut.Xcode.xreg6.a_543_47#)={vdd} v(Xdut.Xcode.xreg6.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg7.a_761_289#)=0 v(Xdut.Xcode.xreg7.a_543_47#)={vdd} v(Xdut.Xcode.xreg7.a_1108_47#)=0

.include start_state.inc

.tran 50p 206n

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
