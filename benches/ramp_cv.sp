* Jamtic ramp node capacitance over the DAC range

* The ramp node has no port on ramp_core, so the bench joins the core's leaf
* cells exactly as spice/ramp_core.spice does and holds the ramp with a source.

vdd VDD 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* timing rail from its regulator, which also gives the logic level of the phase inputs
vref vref 0 {vref}
xreg VDD 0 vref en enb ib_reg VDDT vddt_reg

* bias sinks as the bias block makes them, so the operating point cannot pull
* ib_ramp below ground
ibias VDD nbias {ibias}
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmramp ib_ramp nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcmp ib_cmp nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmreg ib_reg nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* string tap through its source resistance
vtap tap 0 0.959
rtap tap vth 5k
* vres sits under the sweep. The share switch's capacitance near zero drain
* voltage moves with vstart for every code, so it adds delay but no bend.
vres vres 0 0.15

* ramp phase: share open, current steered to the ramp
vshare share 0 0
veq eq 0 0

vramp ramp 0 dc 0.2 ac 1

Xsource VDD 0 en enb vbn ib_cmp ib_ramp vdda g_ramp g_dump vcas ramp ramp_source
Xsteer VDD VDDT 0 vcas VDDT g_ramp g_dump stop ramp_steer_drv
Xshare VDD 0 share VDDT ramp vres ramp_share
Xcmp VDD VDDT 0 en enb vdda ib_cmp ramp vth vbn cmp eq stop VDDT 0 ramp_comparator
Cload cmp 0 5f

.control
set num_threads=1
* 100 MHz is near the ramp's own time scale. At 1 MHz the slow bias loops of
* the comparator show up as tens of fF of apparent capacitance at ff, 105 C.
let f = 1e8
let points = 13
* unfilled points stay far out, so a failed analysis cannot pass
let cap = vector(points) * 1e6 + 1e6
let cur = vector(points) * 1e6 + 1e6
let com = vector(points) * 1e6 + 1e6
let k = 0
while k < points
  let vr = 0.2 + 0.05 * k
  alter vramp dc = vr
  ac lin 1 1e8 1e8
  let ac_current = i(vramp)
  let cap[k] = -imag(ac_current) / (2 * pi * f) * 1e15
  op
  let dc_current = i(vramp)
  let cur[k] = dc_current * 1e6
  let com_now = v(xsource.com)
  let com[k] = com_now
  let k = k + 1
end
let cmax = vecmax(cap)
let cmin = vecmin(cap)
let delta_ff = cmax - cmin
let total_ff = mean(cap)
let imax = vecmax(cur)
let imin = vecmin(cur)
let current_ua = mean(cur)
let current_change_pct = (imax - imin) / current_ua * 100
* the steering device must hold com while the ramp rises, or com's own
* capacitance joins the ramp node
let com_shift_mv = (vecmax(com) - vecmin(com)) * 1000
print cap cur com
echo "delta_ff = $&delta_ff"
echo "ramp_node_ff = $&total_ff"
echo "ramp_current_ua = $&current_ua"
echo "current_change_pct = $&current_change_pct"
echo "com_shift_mv = $&com_shift_mv"
.endc
.end
