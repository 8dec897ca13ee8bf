# Top level and whole-circuit benches

`spice/jamtic.spice` joins the blocks and adds estimated wire loads (about 0.1 fF per um of
metal 2 and 3 over the planned floorplan: 15 fF on each code-register output and on
`clk_code`, 30 fF on each enable, 3 to 12 fF on the analog nets). The internal enables are
called `en_core` and `enb_core`.

The whole-circuit benches (`transfer`, `inl`, `ripple`, `powerdown`, `wakeup`) share
`benches/fixture.inc`. It drives CLK through a kit buf_4, EN and each code bit through a kit
buf_2, all on their own supply `vdrv` that no figure counts, feeds VREF through 50 Ohm and
loads OUT and OUT_DIV2 with a kit buf_2 and 20 fF each, and CLK_SEQ with 30 fF. IBIAS is an
ideal 10 uA source with 10 MOhm across it. The code schedule of a deck is written by
`tools/code_schedule.py`, one PWL source for each bit and one for the code as a number, which
the post script reads back to know the code of every cycle.

The post script (`python3 -m jamtic_meas.post BENCH`) finds each CLK rise at the macro pin,
counts the OUT rises in that cycle, measures the first one against the CLK rise (both at
VDD/2) and checks that OUT_DIV2 toggles exactly once between that OUT rise and the next one.
The settled delay of a code is the mean of its last two cycles.

## Design failures met

- **EN and `en` were one net.** ngspice folds case, so the top port EN and the internal
  enable `en` were the same node, and the bench's EN buffer and the enable driver in
  `phase_gen` drove it together. It went unnoticed at first because both drive the same
  level. The internal enables are now `en_core` and `enb_core`, and the pin inside
  `phase_gen` is called ENABLE. With the nets apart, `powerdown` at ff gives 0.08 uA
  (`signoff run`, ff, schematic).
- **Trapezoidal integration stalled at clock edges.** A first run of the fixture with a
  stand-in macro stopped with "timestep too small" at a CLK edge. Gear integration ran
  through, so the configuration sets `method=gear` for every bench.
- **The timing supply starts unloaded.** The operating point sees no switching current, so
  VDDT starts at VDD and droops by about 0.1 V with a 40 ns time constant once the clock runs.
  `transfer`, `inl` and `ripple` set an initial condition on VDDT and on the gated timing rail
  at VDD less 0.103 V (less 0.114 V for each volt of VDD above 1.8 V), a fit to the
  `phase_gen` block testbench at the three corners.
- **Simulation cost is far above the plan.** The plan assumed 4.5 ms a time point. A profile
  of `transfer` at tt (40 ns, ngspice `rusage`) is given in the README: the whole circuit
  has about 1,700 MOSFETs, 1,020 of them in the DAC tree, and ngspice spends about 65 s
  expanding the kit's subcircuits before the first point. The INL bench at 33 codes does not
  fit in 5 CPU-minutes, see the README and `signoff/pending`.
- **The divider check was too tight at ss.** The first post script wanted the OUT_DIV2 edge
  within 1 ns of the OUT rise. At ss the divider's flop and driver take 0.98 ns to rise and
  1.23 ns to fall, so every other cycle counted as an error although the divider toggled once
  per OUT edge. The check now asks for exactly one toggle before the next OUT rise, which is
  what the self-test needs, and a unit test holds a divider 1.3 ns behind OUT.
- **Code 0 and 1 miss edges at ss (open).** `transfer` at ss has 19 cycles without an OUT edge
  in the first 30 cycles, all at codes 0 and 1, and none once the code is 64 or more. The
  pattern (one edge, then one or two cycles without) fits a comparator that has not fallen
  back when the next ramp starts, so `fired` is set at once and the ramp is skipped. At code 0
  the start voltage is only 0.13 V under `vth`, and at -40 C the comparator may not recover
  within the 1.40 ns share window. This is not yet confirmed on the comparator's own nodes.
