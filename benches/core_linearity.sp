* Jamtic ramp core linearity: delay against start voltage at 33 start voltages, endpoint fit
* The core runs with its phase generator and a stiff reservoir (20 Ohm and 2 pF from an ideal
* tap source), so only the core's own bend is left: the ramp capacitance, the source current
* against the ramp level, the share switch's turn-off and the comparator. A design bench with
* no row of its own until the drawn core has its configuration; make long BENCH=core_linearity.

.include ../spice/ramp_core.spice
.include ../spice/phase_gen.spice

.include core_fixture.inc

* code taps at the buffer input, code 0 to 255
.param tap0=0.739 tap255=0.200

* start voltage source, stiff, and a stiff reservoir in place of the buffer and dac_load
Vtap tap 0 {tap0}
Rtap tap vdac 1
Rres vdac vres 20
Cres vres 0 2p

.control
set num_threads=1

* four cycles at each start voltage, the last one measured
let n = 33
let period = 4e-9
let cycles = 4
let t_last = 1e-9 + period * cycles
let t_stop = t_last + 0.2e-9

* unfilled entries stay far out, so a failed measure cannot pass
let vs = vector(33) * 0 + 1e3
let core = vector(33) * 0 + 1e3
let taps = vector(33)
save VDD CLK ramp_on cmp xramp.ramp
let k = 0
while k < n
  let tap_now = 0.739 - (0.739 - 0.200) * k / (n - 1)
  let taps[k] = tap_now
  alter vtap dc = $&tap_now
  tran 10p $&t_stop 0
  let vh = v(VDD)[0] / 2
  let tc = t_last - period
  meas tran t_clk when v(CLK)=$&vh rise=1 td=$&tc
  meas tran t_on when v(ramp_on)=$&vh rise=1 td=$&t_clk
  meas tran t_cmp when v(cmp)=$&vh rise=1 td=$&t_on
  meas tran v_on find v(xramp.ramp) at=$&t_on
  let vs[k] = v_on
  let core[k] = t_cmp - t_on
  let k = k + 1
end
print taps vs core

* endpoint fit of the delay against the start voltage, in the LSB of this span
let lsb = (core[n - 1] - core[0]) / 255
let line = core[0] + (core[n - 1] - core[0]) * (vs - vs[0]) / (vs[n - 1] - vs[0])
let dev = (core - line) / lsb
let core_inl_lsb = vecmax(abs(dev))
let core_inl_signed_lsb = dev[0]
let k = 1
while k < n
  if abs(dev[k]) > abs(core_inl_signed_lsb)
    let core_inl_signed_lsb = dev[k]
  end
  let k = k + 1
end

* start voltage against the line through the end taps, in the start-voltage LSB
let vlsb = (vs[0] - vs[n - 1]) / 255
let vline = vs[0] + (vs[n - 1] - vs[0]) * (taps - taps[0]) / (taps[n - 1] - taps[0])
let vstart_bend_lsb = vecmax(abs(vs - vline)) / vlsb
let lsb_ps = lsb * 1e12
let vstart0_v = vs[0]
let vstart255_v = vs[n - 1]
echo "core_inl_lsb = $&core_inl_lsb"
echo "core_inl_signed_lsb = $&core_inl_signed_lsb"
echo "lsb_ps = $&lsb_ps"
echo "vstart_bend_lsb = $&vstart_bend_lsb"
echo "vstart0_v = $&vstart0_v"
echo "vstart255_v = $&vstart255_v"
.endc
.end
