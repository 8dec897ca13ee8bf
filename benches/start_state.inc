* Jamtic bench start: the timing supply at its loaded level
* The operating point sees no switching current, so without this VDDT starts at VDD and falls
* with a 37 to 49 ns constant while the clock runs, and the delay follows it (0.3 to 1.2 ps/mV).
* The levels are the cycle means that 160 to 200 ns runs at code 0 settle to at tt, ss and ff
* (exponential fit from 60 ns on), less the 2.5 to 4.9 mV that the rails gain in the first
* nanosecond before CLK rises, written as a parabola in VDD through the three corners.
.param vddt_start = {1.65151 + 0.83575 * (vdd - 1.8) - 0.19741 * (vdd - 1.8) * (vdd - 1.8)}
.param vddt_gated_start = {1.64606 + 0.83392 * (vdd - 1.8) - 0.21809 * (vdd - 1.8) * (vdd - 1.8)}
.ic v(Xdut.VDDT)={vddt_start} v(Xdut.Xphase.vddt_gated)={vddt_gated_start}
