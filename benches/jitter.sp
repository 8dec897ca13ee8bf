* Jamtic random jitter: an estimate from .noise of the ramp core's leaf cells
* ngspice has no periodic noise analysis, so each source of jitter is taken from a .noise
* run in the state that matters for it and turned into time by the post script: the ramp
* current integrated over the longest ramp, the kT/C left on the ramp when the share switch
* opens, and the comparator preamp's noise at its trip point.

* supplies and bias sources, ideal in this bench, with the macro's own bias mirror
Vdd VDD 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vth vth 0 0.959
Veq eq 0 0
Ibias 0 IBIAS {ibias}
Xbias 0 IBIAS enb ib_ramp VDD ib_cmp ib_reg bias

* timing rail from its regulator, which also gives the logic level of ramp_on and share
Vref vref 0 {vref}
Xreg VDD 0 vref en enb ib_reg VDDT vddt_reg

* ramp phase: current steered to the ramp, ramp held at mid-range through a current probe
Xsource VDD 0 en enb vbn ib_cmp ib_ramp vdda g_ramp g_dump vcas ramp ramp_source
Xsteer VDD VDDT 0 vcas VDDT g_ramp g_dump stop ramp_steer_drv
Vprobe ramp ramp_hold 0
Vhold ramp_hold 0 0.55
Hcurrent current_out 0 Vprobe 1

* Comparator driving the steering as in the macro. Its ramp input sits at the held ramp
* level, under vth, so stop is low and the current goes to the ramp. The comparator run moves
* that input to vth, its trip point, and only that run sees stop high.
Xcmp VDD VDDT 0 en enb vdda ib_cmp ramp_in vth vbn cmp eq stop VDDT 0 ramp_comparator
Vramp_in ramp_in 0 dc 0.55 ac 1

* share switch closed, ramp node free against a reservoir source
Xshare VDD 0 VDDT share_off ramp_shared vres_node ramp_share
Vshare_b share_off 0 0
Vres vres_node 0 0.55

.control
set num_threads=1

op
let ramp_current = i(Vprobe)
wrdata jitter_dc.txt ramp_current

noise v(current_out) Vramp_in dec 20 1k 100G
setplot noise1
wrdata jitter_current.txt onoise_spectrum

noise v(ramp_shared) Vramp_in dec 20 1k 1T
setplot noise3
wrdata jitter_ktc.txt onoise_spectrum

alter Vramp_in dc = 0.959
noise v(Xcmp.d2, Xcmp.d1) Vramp_in dec 20 1k 100G
setplot noise5
wrdata jitter_comparator.txt onoise_spectrum inoise_spectrum
.endc

.end
