* Jamtic numerics: codes 0 and 255 with KLU, Sparse and KLU at half the reltol

.include fixture.inc
.include ../spice/jamtic.spice

Vdd VDD 0 {vdd}
Vref vref_src 0 {vref}
Ibias 0 IBIAS {ibias}
Ribias IBIAS 0 10Meg

Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Ven en_src 0 {vdd}
* code sources written by tools/code_schedule.py 0:12 255:12
Vcode code_sched 0 pwl(0.0000n 0 49.5000n 0 49.5010n 255)
Vbit0 code_in0 0 pwl(0.0000n 0 49.5000n 0 49.5500n {vdd})
Vbit1 code_in1 0 pwl(0.0000n 0 49.5000n 0 49.5500n {vdd})
Vbit2 code_in2 0 pwl(0.0000n 0 49.5000n 0 49.5500n {vdd})
Vbit3 code_in3 0 pwl(0.0000n 0 49.5000n 0 49.5500n {vdd})
Vbit4 code_in4 0 pwl(0.0000n 0 49.5000n 0 49.5500n {vdd})
Vbit5 code_in5 0 pwl(0.0000n 0 49.5000n 0 49.5500n {vdd})
Vbit6 code_in6 0 pwl(0.0000n 0 49.5000n 0 49.5500n {vdd})
Vbit7 code_in7 0 pwl(0.0000n 0 49.5000n 0 49.5500n {vdd})
* schedule ends at 97.5 ns

* Start the timing supply near its loaded level, about 0.1 V under VDD, because the
* operating point sees no switching current and the filter settles with a 40 ns constant.
.ic v(Xdut.VDDT)={vdd - 0.103 - 0.114 * (vdd - 1.8)}
+ v(Xdut.Xphase.vddt_gated)={vdd - 0.103 - 0.114 * (vdd - 1.8)}

.tran 50p 98n

.control
set num_threads=1
save CLK OUT OUT_DIV2 code_sched EN

* bench tolerances, KLU
run
rusage time totiter accept
wrdata numerics_klu.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)

* An option set before reset is lost when the deck is loaded again, so each run sets its
* own after reset. Half of the fixture's reltol of 1e-4.
reset
option reltol=5e-5
run
rusage time totiter accept
wrdata numerics_half.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)

reset
option sparse
run
rusage time totiter accept
wrdata numerics_sparse.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)
.endc

.end
