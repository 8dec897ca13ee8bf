* Jamtic ramp core
.subckt ramp_core VDD VDDT VSS en enb ib_ramp ib_cmp vres vth ramp_on share share_b eq cmp

Xsource VDD VSS en enb vbn ib_cmp ib_ramp vdda g_ramp g_dump vcas ramp ramp_source
Xsteer VDD VDDT VSS vcas ramp_on g_ramp g_dump stop ramp_steer_drv
Xshare VDD VSS share share_b ramp vres ramp_share
Xcmp VDD VDDT VSS en enb vdda ib_cmp ramp vth vbn cmp eq stop share_b share ramp_comparator

* estimated wire loads until the core is drawn
Cw_ramp ramp VSS 3f
.ends ramp_core
