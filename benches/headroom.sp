Jamtic DAC buffer DC loop gain at both ends of the DAC range

* tap voltages of codes 0 and 255
.param vcode0=0.739 vcode255=0.200

* The share load is a 180 fF ramp taken to 1.10 V and shared every 4 ns, so its average
* is a conductance of 180 fF times 250 MHz to 1.10 V.
.param rshare={1/(180f*250meg)} vhold=1.10

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
VHOLD hold 0 {vhold}
VC0 c0 0 {vcode0}
VC255 c255 0 {vcode255}
VAC inj 0 dc 0 ac 1

* code 0, share switch off
I1 ib1 0 {ibias}
X1 vdd 0 en enb ib1 c0 fb1 out1 dac_opamp
L1 out1 fb1 1T
C1 fb1 inj 1T
XL1 out1 res1 0 dac_load
R1 res1 hold {rshare}
XS1 ramp1 0 res1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XC1 ramp1 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1

* code 255, share switch off
I3 ib3 0 {ibias}
X3 vdd 0 en enb ib3 c255 fb3 out3 dac_opamp
L3 out3 fb3 1T
C3 fb3 inj 1T
XL3 out3 res3 0 dac_load
R3 res3 hold {rshare}
XS3 ramp3 0 res3 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XC3 ramp3 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1

.control
set num_threads=1
op
ac dec 10 1 100

let loop1 = db(v(out1)/v(fb1))
let loop3 = db(v(out3)/v(fb3))
meas ac gain1 find loop1 at=10
meas ac gain3 find loop3 at=10
let low = gain1
if gain3 < low
  let low = gain3
end
echo "loop_gain_db = $&low"
.endc
.end
