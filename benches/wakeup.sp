* Jamtic wake-up: delay settling after EN rises from power-down, codes 255 and 0

.include fixture.inc
.include ../spice/jamtic.spice

.param wake_code=255

Vdd VDD 0 {vdd}
Vref vref_src 0 {vref}
Ribias IBIAS 0 10Meg

* EN rises at 1.5 ns while CLK is high. The bias generator starts with EN and takes its
* full 50 ns start-up time to reach 10 uA.
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Ven en_src 0 pwl(0 0 1.5n 0 1.55n {vdd})
Ibias 0 IBIAS pwl(0 0 1.5n 0 51.5n {ibias})
Vcode code_sched 0 {wake_code}
Vbit0 code_in0 0 {vdd * (floor(wake_code / 1) - 2 * floor(wake_code / 2))}
Vbit1 code_in1 0 {vdd * (floor(wake_code / 2) - 2 * floor(wake_code / 4))}
Vbit2 code_in2 0 {vdd * (floor(wake_code / 4) - 2 * floor(wake_code / 8))}
Vbit3 code_in3 0 {vdd * (floor(wake_code / 8) - 2 * floor(wake_code / 16))}
Vbit4 code_in4 0 {vdd * (floor(wake_code / 16) - 2 * floor(wake_code / 32))}
Vbit5 code_in5 0 {vdd * (floor(wake_code / 32) - 2 * floor(wake_code / 64))}
Vbit6 code_in6 0 {vdd * (floor(wake_code / 64) - 2 * floor(wake_code / 128))}
Vbit7 code_in7 0 {vdd * (floor(wake_code / 128) - 2 * floor(wake_code / 256))}

* the reservoir has leaked to VSS during a long power-down
.ic v(Xdut.vres)=0

* 140 cycles, so a settling time of up to 460 ns leaves the 100 ns of settled delay that
* the post script asks for
.tran 100p 562n

.control
set num_threads=1
save CLK OUT OUT_DIV2 code_sched EN
run
rusage time totiter accept
wrdata wakeup_code255.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)
alterparam wake_code=0
reset
run
rusage time totiter accept
wrdata wakeup_code0.txt v(CLK) v(OUT) v(OUT_DIV2) v(code_sched) v(EN)
.endc

.end
