* Jamtic share switch: settling, bootstrap stress, injection and comparator rest

.include ../spice/ramp_core.spice
.include ../spice/phase_gen.spice
.include ../spice/dac_buffer.spice

.include core_fixture.inc

* The injection and settling figures are differences of some 10 to 100 uV, which the fixture's
* reltol of 1e-4 does not resolve. On the circuit before the share delay moved onto the timing
* rail the injection read 0.081 LSB at tt and 0.087 at ff at 1e-4, against 0.039 and 0.112 at
* 5e-6 and 0.114 at 2e-5 (ff).
.options reltol=5e-6

* code taps at the buffer input, codes 0, 128 and 255
.param tap0=0.739 tap128=0.4685 tap255=0.200

* code tap through a string-like source resistance, the buffer and its bias sink
Vtap tap 0 {tap0}
Rtap tap vdac 10k
Xmirror_buf ib_buf nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuffer VDD 0 en_core enb_core ib_buf vdac vres dac_buffer

* comparator rest references
* Two more ramp cores sit with the share switch closed and the ramp off, their ramps held
* just under and over the expected start voltage. The preamp rest at the measured start
* voltage is interpolated between them. Their bias, vth and vres sources are their own.
Xrest_bias_lo ib_rest_lo nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrest_cmp_lo icmp_rest_lo nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrest_bias_hi ib_rest_hi nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrest_cmp_hi icmp_rest_hi nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vrest_lo rest_lo_src 0 {tap0}
Vrest_hi rest_hi_src 0 {tap0}
Rrest_lo rest_lo_src vres_lo 1k
Rrest_hi rest_hi_src vres_hi 1k
Vvth_rest vth_rest_tap 0 0.959
Rvth_rest vth_rest_tap vth_rest 3.5k
Xrest_lo VDD VDDT 0 en_core enb_core ib_rest_lo icmp_rest_lo vres_lo vth_rest 0 VDDT 0 0 cmp_lo
+ ramp_core
Xrest_hi VDD VDDT 0 en_core enb_core ib_rest_hi icmp_rest_hi vres_hi vth_rest 0 VDDT 0 0 cmp_hi
+ ramp_core

.control
set num_threads=1

* six cycles a code, the last one measured
let period = 4e-9
let cycles = 6
let t_last = 1e-9 + period * cycles
let t_stop = t_last + 0.8e-9
let t_from = 1e-9 + period * 2
let v_supply = 0
let v_half = 0

* taps and the reference levels around each expected start voltage
let taps = vector(3)
let taps[0] = 0.739
let taps[1] = 0.4685
let taps[2] = 0.200
let rest_lo = vector(3)
let rest_hi = vector(3)
let rest_lo[0] = 0.739
let rest_lo[1] = 0.46
let rest_lo[2] = 0.20
let rest_hi[0] = 0.80
let rest_hi[1] = 0.52
let rest_hi[2] = 0.26

* unfilled entries stay far out, so a failed measure cannot pass
let vstart = vector(3) * 0 + 1e3
let vres_at = vector(3) * 0 + 1e3
let settle = vector(3) * 0 + 1e3
let step = vector(3) * 0 + 1e3
let rest_mv = vector(3) * 0 + 1e3
let stress = vector(3) * 0 + 1e3
let gate_peak = vector(3) * 0 + 1e3

save CLK share ramp_on vres VDD VDDT share_b
+ xramp.ramp xramp.xshare.boost xramp.xshare.top xramp.xshare.bot xramp.xshare.xg
+ xramp.xshare.mid
+ xramp.xcmp.d1 xramp.xcmp.d2
+ xrest_lo.ramp xrest_lo.xcmp.d1 xrest_lo.xcmp.d2
+ xrest_hi.ramp xrest_hi.xcmp.d1 xrest_hi.xcmp.d2

let k = 0
while k < 3
  let tap_now = taps[k]
  let lo_now = rest_lo[k]
  let hi_now = rest_hi[k]
  alter vtap dc = $&tap_now
  alter vrest_lo dc = $&lo_now
  alter vrest_hi dc = $&hi_now
  tran 20p $&t_stop 0

  let v_supply = v(VDD)[0]
  let v_half = v(VDDT)[length(v(VDDT)) - 1] / 2

  * end of the last share window and the ramp start after it
  let t_end = -1
  let t_on = -1
  let t_window = t_last - 0.5e-9
  meas tran t_end when v(share)=$&v_half fall=1 td=$&t_window
  meas tran t_on when v(ramp_on)=$&v_half rise=1 td=$&t_end
  let gap = v(xramp.ramp) - v(vres)
  let pre_dut = v(xramp.xcmp.d1) - v(xramp.xcmp.d2)
  let pre_lo_v = v(xrest_lo.xcmp.d1) - v(xrest_lo.xcmp.d2)
  let pre_hi_v = v(xrest_hi.xcmp.d1) - v(xrest_hi.xcmp.d2)
  if t_end > 0
    meas tran gap_end find gap at=$&t_end
    meas tran vres_end find v(vres) at=$&t_end
    let settle[k] = abs(gap_end)
    let vres_at[k] = vres_end
    if t_on > t_end
      meas tran gap_on find gap at=$&t_on
      meas tran ramp_on_v find v(xramp.ramp) at=$&t_on
      meas tran pre find pre_dut at=$&t_on
      meas tran pre_lo find pre_lo_v at=$&t_on
      meas tran pre_hi find pre_hi_v at=$&t_on
      meas tran in_lo find v(xrest_lo.ramp) at=$&t_on
      meas tran in_hi find v(xrest_hi.ramp) at=$&t_on
      let vstart[k] = ramp_on_v
      let step[k] = gap_on - gap_end
      let rest = pre_lo + (pre_hi - pre_lo) * (ramp_on_v - in_lo) / (in_hi - in_lo)
      let rest_mv[k] = abs(pre - rest) * 1000
      echo "code tap $&tap_now: vstart $&ramp_on_v, references $&in_lo and $&in_hi, ramp_on $&t_on"
    end
  end

  * gate-source and gate-drain voltages of the bootstrap devices, from the third cycle on
  let top = v(xramp.xshare.top)
  let bot = v(xramp.xshare.bot)
  let boost = v(xramp.xshare.boost)
  let xg = v(xramp.xshare.xg)
  let mid = v(xramp.xshare.mid)
  let ramp_v = v(xramp.ramp)
  let vres_v = v(vres)
  let sh = v(share)
  let shb = v(share_b)
  let worst = abs(shb - bot)
  let worst = (worst + abs(boost - top) + abs(worst - abs(boost - top))) / 2
  let worst = (worst + abs(boost - v_supply) + abs(worst - abs(boost - v_supply))) / 2
  let worst = (worst + abs(boost - vres_v) + abs(worst - abs(boost - vres_v))) / 2
  let worst = (worst + abs(boost - bot) + abs(worst - abs(boost - bot))) / 2
  let worst = (worst + abs(xg - boost) + abs(worst - abs(xg - boost))) / 2
  let worst = (worst + abs(xg - top) + abs(worst - abs(xg - top))) / 2
  let worst = (worst + abs(sh - bot) + abs(worst - abs(sh - bot))) / 2
  let worst = (worst + abs(sh - xg) + abs(worst - abs(sh - xg))) / 2
  let worst = (worst + abs(sh - v_supply) + abs(worst - abs(sh - v_supply))) / 2
  let worst = (worst + abs(v_supply - boost) + abs(worst - abs(v_supply - boost))) / 2
  let worst = (worst + abs(v_supply - mid) + abs(worst - abs(v_supply - mid))) / 2
  let worst = (worst + abs(shb - mid) + abs(worst - abs(shb - mid))) / 2
  let worst = (worst + abs(boost - ramp_v) + abs(worst - abs(boost - ramp_v))) / 2
  let worst = (worst + abs(shb) + abs(worst - abs(shb))) / 2
  let worst = (worst + abs(shb - v_supply) + abs(worst - abs(shb - v_supply))) / 2
  let window = time ge t_from
  let stress[k] = vecmax(worst * window) - v_supply
  let gate_peak[k] = vecmax(boost * window) - v_supply
  let k = k + 1
end

print vstart settle step rest_mv stress gate_peak

* one LSB at the ramp, from the measured start voltages of codes 0 and 255
* Where a ramp never starts (a missed edge), the reservoir at the end of the share window
* stands in, so a missing start voltage cannot shrink the settling figure.
let lsb = (vstart[0] - vstart[2]) / 255
if (vstart[0] > 10) | (vstart[2] > 10)
  let lsb = (vres_at[0] - vres_at[2]) / 255
end
let share_settle_lsb = vecmax(settle) / lsb

* injected step, the middle code against the line through the end codes
let line_mid = step[0] + (step[2] - step[0]) * (vstart[1] - vstart[0]) / (vstart[2] - vstart[0])
let share_injection_lsb = abs(step[1] - line_mid) / lsb

* a device exactly at VDD reads zero
let stress_mv = vecmax(stress) * 1000
let bootstrap_stress_mv = (stress_mv + abs(stress_mv)) / 2
let switch_gate_peak_v = vecmax(gate_peak)

let preamp_rest_code0_mv = rest_mv[0]
let preamp_rest_code255_mv = rest_mv[2]
let preamp_rest_mv = (rest_mv[0] + rest_mv[2] + abs(rest_mv[0] - rest_mv[2])) / 2
let lsb_mv = lsb * 1000
let vstart0_v = vstart[0]
let vstart255_v = vstart[2]

* start voltage of the middle code against the line through the end codes
let tap_line = vstart[0] + (vstart[2] - vstart[0]) * (taps[1] - taps[0]) / (taps[2] - taps[0])
let vstart_bend_lsb = (vstart[1] - tap_line) / lsb
echo "lsb_mv = $&lsb_mv"
echo "vstart_bend_lsb = $&vstart_bend_lsb"
echo "vstart0_v = $&vstart0_v"
echo "vstart255_v = $&vstart255_v"
echo "share_settle_lsb = $&share_settle_lsb"
echo "share_injection_lsb = $&share_injection_lsb"
echo "bootstrap_stress_mv = $&bootstrap_stress_mv"
echo "switch_gate_peak_v = $&switch_gate_peak_v"
echo "preamp_rest_code0_mv = $&preamp_rest_code0_mv"
echo "preamp_rest_code255_mv = $&preamp_rest_code255_mv"
echo "preamp_rest_mv = $&preamp_rest_mv"
.endc
.end
