Jamtic timing-rail regulator loop, supply rejection and wake-up

.options klu reltol=1e-4 trtol=3

.param iload_light=20u iload_heavy=250u iload_average=130u
.param t_en=20n rload_average={1.45/130u}
.csparam t_en={t_en} iload_average={iload_average}

* What hangs on VDDT in the macro: the phase generator's 200 um rail switch with the 9.5 pF
* behind it, where the timing gates draw their current, and the comparator's 16 um header.
.subckt rail_load vddt vss vgated vout header_gate
Xheader vgated header_gate vddt vddt sky130_fd_pr__pfet_01v8 L=0.35 W=200 nf=10 ad=58.0 as=58.0 pd=405.8 ps=405.8
Xdecap0 vss vgated vss vss sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xdecap1 vss vgated vss vss sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xdecap2 vss vgated vss vss sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xdecap3 vss vgated vss vss sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xcmp_header vout header_gate vddt vddt sky130_fd_pr__pfet_01v8 L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Ccmp_chain vout vss 50f
.ends

Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Ven en 0 {vdd}
Venb enb 0 0

* Each regulator has its own supply, bias mirror and load. The loop is opened at the pass
* gate: copy a (closed, current into VDDT) gives the path from VDDT to the gate, copy b the
* path from the gate back to VDDT. In copy b, 1 F from an AC source holds the gate, which the
* deck reaches by its flattened net name (xreg_lb.gate), so the operating point is untouched.

* light load
Vdd_la vdd_la 0 {vdd}
Ibias_la vdd ibias_la {ibias}
Xbias_la 0 ibias_la enb vdd vdd vdd ib_la bias
Rref_la vref_src vref_la 50
Xreg_la vdd_la 0 vref_la en enb ib_la vddt_la vddt_reg
Xload_la vddt_la 0 vg_la vo_la 0 rail_load
Iload_la vg_la 0 {iload_light}
Iinj_la 0 vddt_la dc 0 ac 1

Vdd_lb vdd_lb 0 {vdd}
Ibias_lb vdd ibias_lb {ibias}
Xbias_lb 0 ibias_lb enb vdd vdd vdd ib_lb bias
Rref_lb vref_src vref_lb 50
Xreg_lb vdd_lb 0 vref_lb en enb ib_lb vddt_lb vddt_reg
Xload_lb vddt_lb 0 vg_lb vo_lb 0 rail_load
Iload_lb vg_lb 0 {iload_light}
Vinj_lb inj_lb 0 dc 0 ac 1
Chold_lb xreg_lb.gate inj_lb 1

* heavy load
Vdd_ha vdd_ha 0 {vdd}
Ibias_ha vdd ibias_ha {ibias}
Xbias_ha 0 ibias_ha enb vdd vdd vdd ib_ha bias
Rref_ha vref_src vref_ha 50
Xreg_ha vdd_ha 0 vref_ha en enb ib_ha vddt_ha vddt_reg
Xload_ha vddt_ha 0 vg_ha vo_ha 0 rail_load
Iload_ha vg_ha 0 {iload_heavy}
Iinj_ha 0 vddt_ha dc 0 ac 1

Vdd_hb vdd_hb 0 {vdd}
Ibias_hb vdd ibias_hb {ibias}
Xbias_hb 0 ibias_hb enb vdd vdd vdd ib_hb bias
Rref_hb vref_src vref_hb 50
Xreg_hb vdd_hb 0 vref_hb en enb ib_hb vddt_hb vddt_reg
Xload_hb vddt_hb 0 vg_hb vo_hb 0 rail_load
Iload_hb vg_hb 0 {iload_heavy}
Vinj_hb inj_hb 0 dc 0 ac 1
Chold_hb xreg_hb.gate inj_hb 1

* average load: loop, output resistance, own current
Vdd_aa vdd_aa 0 {vdd}
Ibias_aa vdd ibias_aa {ibias}
Xbias_aa 0 ibias_aa enb vdd vdd vdd ib_aa bias
Rref_aa vref_src vref_aa 50
Xreg_aa vdd_aa 0 vref_aa en enb ib_aa vddt_aa vddt_reg
Xload_aa vddt_aa 0 vg_aa vo_aa 0 rail_load
Iload_aa vg_aa 0 {iload_average}
Iinj_aa 0 vddt_aa dc 0 ac 1

Vdd_ab vdd_ab 0 {vdd}
Ibias_ab vdd ibias_ab {ibias}
Xbias_ab 0 ibias_ab enb vdd vdd vdd ib_ab bias
Rref_ab vref_src vref_ab 50
Xreg_ab vdd_ab 0 vref_ab en enb ib_ab vddt_ab vddt_reg
Xload_ab vddt_ab 0 vg_ab vo_ab 0 rail_load
Iload_ab vg_ab 0 {iload_average}
Vinj_ab inj_ab 0 dc 0 ac 1
Chold_ab xreg_ab.gate inj_ab 1

* average load, supply rejection
Vdd_r vdd_r 0 dc {vdd} ac 1
Ibias_r vdd ibias_r {ibias}
Xbias_r 0 ibias_r enb vdd vdd vdd ib_r bias
Rref_r vref_src vref_r 50
Xreg_r vdd_r 0 vref_r en enb ib_r vddt_r vddt_reg
Xload_r vddt_r 0 vg_r vo_r 0 rail_load
Iload_r vg_r 0 {iload_average}

* wake-up: EN rises at t_en and the bias ramps to 10 uA over the next 50 ns. The timing gates
* are a resistor that draws the average load at 1.45 V, so that they start with the rail.
Ven_w en_w 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
Venb_w enb_w 0 pwl(0 {vdd} {t_en} {vdd} {t_en+100p} 0)
Vdd_w vdd_w 0 {vdd}
Ibias_w vdd ibias_w pwl(0 0 {t_en} 0 {t_en+50n} {ibias})
Xbias_w 0 ibias_w enb_w vdd vdd vdd ib_w bias
Rref_w vref_src vref_w 50
Xreg_w vdd_w 0 vref_w en_w enb_w ib_w vddt_w vddt_reg
Xload_w vddt_w 0 vg_w vo_w enb_w rail_load
Rload_w vg_w 0 {rload_average}

.control
set num_threads=1

op
let vddt_v = v(vddt_aa)
let vddt_light_v = v(vddt_la)
let vddt_heavy_v = v(vddt_ha)
let own_current_ua = (-i(vdd_aa) - iload_average)*1e6
echo "vddt_v = $&vddt_v"
echo "vddt_light_v = $&vddt_light_v"
echo "vddt_heavy_v = $&vddt_heavy_v"
echo "own_current_ua = $&own_current_ua"

ac dec 40 1k 2g

* loop gain at each load, opened at the pass gate
let loop_light = -v(xreg_la.gate)/v(vddt_la)*v(vddt_lb)/v(xreg_lb.gate)
let loop_heavy = -v(xreg_ha.gate)/v(vddt_ha)*v(vddt_hb)/v(xreg_hb.gate)
let loop_average = -v(xreg_aa.gate)/v(vddt_aa)*v(vddt_ab)/v(xreg_ab.gate)
let mag_light = db(loop_light)
let mag_heavy = db(loop_heavy)
let mag_average = db(loop_average)
let phase_light = 180/pi*cph(loop_light)
let phase_heavy = 180/pi*cph(loop_heavy)
let phase_average = 180/pi*cph(loop_average)
meas ac fu_light when mag_light=0
meas ac fu_heavy when mag_heavy=0
meas ac fu_average when mag_average=0
meas ac ph_light find phase_light at=fu_light
meas ac ph_heavy find phase_heavy at=fu_heavy
meas ac ph_average find phase_average at=fu_average
let pm_light = 180 + ph_light
let pm_heavy = 180 + ph_heavy
let pm_average = 180 + ph_average
let phase_margin_deg = pm_light
if pm_heavy < phase_margin_deg
  let phase_margin_deg = pm_heavy
end
let crossover_light_mhz = fu_light/1e6
let crossover_heavy_mhz = fu_heavy/1e6
let crossover_average_mhz = fu_average/1e6

* output resistance well under the crossover, rejection at the ripple frequency
let zout = mag(v(vddt_aa))
meas ac rout_ohm find zout at=10k
let rejection = db(v(vddt_r))
meas ac rejection_db find rejection at=10meg
echo "phase_margin_deg = $&phase_margin_deg"
echo "rejection_db = $&rejection_db"
echo "phase_margin_light_deg = $&pm_light"
echo "phase_margin_heavy_deg = $&pm_heavy"
echo "phase_margin_average_deg = $&pm_average"
echo "crossover_light_mhz = $&crossover_light_mhz"
echo "crossover_heavy_mhz = $&crossover_heavy_mhz"
echo "crossover_average_mhz = $&crossover_average_mhz"
echo "rout_ohm = $&rout_ohm"

tran 0.2n 600n
meas tran vddt_final avg v(vddt_w) from=580n to=600n
let deviation = abs(v(vddt_w) - vddt_final)
meas tran t_settled when deviation=0.2m fall=last
let settle_ns = (t_settled - t_en - 50n)*1e9
echo "settle_ns = $&settle_ns"
.endc
.end
