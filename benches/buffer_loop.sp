Jamtic DAC buffer loop gain with R_iso, reservoir and share load

.include ../spice/dac_buffer.spice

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

* code 0, share switch on
I1 ib1 0 {ibias}
X1 vdd 0 en enb ib1 c0 fb1 out1 dac_opamp
L1 out1 fb1 1T
C1 fb1 inj 1T
XL1 out1 res1 0 dac_load
R1 res1 hold {rshare}
XS1 ramp1 vdd res1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XC1 ramp1 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1

* code 0, share switch off
I2 ib2 0 {ibias}
X2 vdd 0 en enb ib2 c0 fb2 out2 dac_opamp
L2 out2 fb2 1T
C2 fb2 inj 1T
XL2 out2 res2 0 dac_load
R2 res2 hold {rshare}
XS2 ramp2 0 res2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XC2 ramp2 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1

* code 255, share switch on
I3 ib3 0 {ibias}
X3 vdd 0 en enb ib3 c255 fb3 out3 dac_opamp
L3 out3 fb3 1T
C3 fb3 inj 1T
XL3 out3 res3 0 dac_load
R3 res3 hold {rshare}
XS3 ramp3 vdd res3 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XC3 ramp3 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1

* code 255, share switch off
I4 ib4 0 {ibias}
X4 vdd 0 en enb ib4 c255 fb4 out4 dac_opamp
L4 out4 fb4 1T
C4 fb4 inj 1T
XL4 out4 res4 0 dac_load
R4 res4 hold {rshare}
XS4 ramp4 0 res4 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XC4 ramp4 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1

* closed loop at code 0 for input capacitance and supply current
VDD5 vdd5 0 {vdd}
I5 ib5 0 {ibias}
VIN5 vin5 c0 dc 0 ac 1
X5 vdd5 0 en enb ib5 vin5 res5 dac_buffer
R5 res5 hold {rshare}

.control
set num_threads=1
op
let idd = -i(vdd5)*1e6
echo "idd_ua = $&idd"
ac dec 50 1k 2g

let pm = 1000
let ugb = 1e6
foreach n 1 2 3 4
  let gain = db(-v(out$n)/v(fb$n))
  let phase = 180/pi*cph(-v(out$n)/v(fb$n))
  meas ac fu$n when gain=0
  meas ac ph$n find phase at=fu$n
  if (180 + ph$n) < pm
    let pm = 180 + ph$n
  end
  if fu$n/1e6 < ugb
    let ugb = fu$n/1e6
  end
end

let iin5 = imag(i(vin5))
meas ac iin find iin5 at=10meg
let cin = abs(iin)/(2*pi*10meg)*1e15

echo "phase_margin_deg = $&pm"
echo "ugb_mhz = $&ugb"
echo "cin_ff = $&cin"
.endc
.end
