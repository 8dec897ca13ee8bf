* Jamtic numerics: codes 0 and 255 with KLU, Sparse and KLU at half the reltol

.include fixture.inc
.include ../spice/jamtic.spice

Vdd VDD 0 {vdd}
Vref vref_src 0 {vref}
Ibias 0 IBIAS {ibias}
Ribias IBIAS 0 10Meg

Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Ven en_src 0 {vdd}
* code sources written by tools/code_schedule.py 0:8 255:10
Vcode code_sched 0 pwl(0.0000n 0 33.5000n 0 33.5010n 255)
Vbit0 code_in0 0 pwl(0.0000n 0 33.5000n 0 33.5500n {vdd})
Vbit1 code_in1 0 pwl(0.0000n 0 33.5000n 0 33.5500n {vdd})
Vbit2 code_in2 0 pwl(0.0000n 0 33.5000n 0 33.5500n {vdd})
Vbit3 code_in3 0 pwl(0.0000n 0 33.5000n 0 33.5500n {vdd})
Vbit4 code_in4 0 pwl(0.0000n 0 33.5000n 0 33.5500n {vdd})
Vbit5 code_in5 0 pwl(0.0000n 0 33.5000n 0 33.5500n {vdd})
Vbit6 code_in6 0 pwl(0.0000n 0 33.5000n 0 33.5500n {vdd})
Vbit7 code_in7 0 pwl(0.0000n 0 33.5000n 0 33.5500n {vdd})
* schedule ends at 73.5 ns
* code register holding the first code at the operating point
.ic v(Xdut.Xcode.xreg0.a_761_289#)=0 v(Xdut.Xcode.xreg0.a_543_47#)={vdd} v(Xdut.Xcode.xreg0.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg1.a_761_289#)=0 v(Xdut.Xcode.xreg1.a_543_47#)={vdd} v(Xdut.Xcode.xreg1.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg2.a_761_289#)=0 v(Xdut.Xcode.xreg2.a_543_47#)={vdd} v(Xdut.Xcode.xreg2.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg3.a_761_289#)=0 v(Xdut.Xcode.xreg3.a_543_47#)={vdd} v(Xdut.Xcode.xreg3.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg4.a_761_289#)=0 v(Xdut.Xcode.xreg4.a_543_47#)={vdd} v(Xdut.Xcode.xreg4.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg5.a_761_289#)=0 v(Xdut.Xcode.xreg5.a_543_47#)={vdd} v(Xdut.Xcode.xreg5.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg6.a_761_289#)=0 v(Xdut.Xcode.xreg6.a_543_47#)={vdd} v(Xdut.Xcode.xreg6.a_1108_47#)=0
.ic v(Xdut.Xcode.xreg7.a_761_289#)=0 v(Xdut.Xcode.xreg7.a_543_47#)={vdd} v(Xdut.Xcode.xreg7.a_1108_47#)=0

.tran 50p 74n

.control
set num_threads=1
save CLK OUT OUT_DIV2 code_sched EN
save Xdut.g0 Xdut.g1 Xdut.g2 Xdut.g3 Xdut.g4 Xdut.g5 Xdut.g6 Xdut.g7

* bench tolerances, KLU
run
rusage time totiter accept
wrdata numerics_klu.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)

* code register over the first CLK rise, for the post script's start check
set run = $curplot
let last = floor(mean(time le 2.5n) * length(time)) - 1
setplot new
let time = {$run}.time[0,{$run}.last]
foreach bit 0 1 2 3 4 5 6 7
  let g$bit = {$run}.v(xdut.g$bit)[0,{$run}.last]
end
setscale time
wrdata numerics_klu_register.txt g0 g1 g2 g3 g4 g5 g6 g7
setplot $run

* An option set before reset is lost when the deck is loaded again, so each run sets its
* own after reset. Half of the fixture's reltol of 5e-5.
reset
option reltol=2.5e-5
run
rusage time totiter accept
wrdata numerics_half.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)

* code register over the first CLK rise, for the post script's start check
set run = $curplot
let last = floor(mean(time le 2.5n) * length(time)) - 1
setplot new
let time = {$run}.time[0,{$run}.last]
foreach bit 0 1 2 3 4 5 6 7
  let g$bit = {$run}.v(xdut.g$bit)[0,{$run}.last]
end
setscale time
wrdata numerics_half_register.txt g0 g1 g2 g3 g4 g5 g6 g7
setplot $run

reset
option sparse
run
rusage time totiter accept
wrdata numerics_sparse.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)

* code register over the first CLK rise, for the post script's start check
set run = $curplot
let last = floor(mean(time le 2.5n) * length(time)) - 1
setplot new
let time = {$run}.time[0,{$run}.last]
foreach bit 0 1 2 3 4 5 6 7
  let g$bit = {$run}.v(xdut.g$bit)[0,{$run}.last]
end
setscale time
wrdata numerics_sparse_register.txt g0 g1 g2 g3 g4 g5 g6 g7
setplot $run
.endc

.end
