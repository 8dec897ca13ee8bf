# Phase generator, timing supply and code register

`phase_gen` turns CLK into the three timing signals of the ramp core (`share`, `share_b`,
`ramp_on`), buffers the comparator output onto OUT and divides it by two. It also makes the
enables `en` and `enb` for the whole macro, the sequencer clock CLK_SEQ and the code register
clock `clk_code`. `vddt_reg` makes the timing rail VDDT (its own note), and `code_reg` registers the Gray code
for the DAC tree.

## How a cycle runs

A static NAND takes CLK and `en` (`xgate`, on the switched timing rail), so with `en` low its
output sits still and nothing behind it toggles. Its output `clkb_gated` is the inverted clock.
The share delay runs from `clkb_gated` and gives `clk_delayed`, the clock delayed by about d.

- `ramp_on` comes from one NOR3 gate (`pg_ramp_gate`), `NOT(share_r OR fired OR cmp)`, with
  the `share_r` PMOS next to the output. `share_r` is `share_b` inverted by a `pg_invfall`, a
  copy of `share` that loads neither `share` nor the bootstrap drive. `ramp_on` rises three
  gates after CLK rise, after `share` has fallen, and falls one gate after `cmp` rises.
  `share_r` has no edge while a ramp runs, so no input of the gate moves between the ramp
  start and the stop. The comparator forces `cmp` low early in the share window (ramp core
  notes), so `cmp` is already low when `share_r` falls and the ramp start follows CLK alone,
  not d. The `fired` latch is
  not in the stop path. It keeps `ramp_on` low if `cmp` drops back before the share window.
  The steering itself does not wait for `ramp_on`: the comparator's `stop` output pulls `g_dump`
  to `vcas` one gate ahead of `cmp` (see the stop path below).
- `share` is `NOR(CLK, clk_delayed, enb)`, one gate with 4.2 um NMOS straight off the CLK pin, so
  it rises at CLK fall plus d and falls at the next CLK rise, 30 to 60 ps before `ramp_on` rises
  (70 and 112 ps after CLK rise at tt). `share_b` is `share` inverted by an x4 inverter. It drives
  the bootstrap pull-downs of the share switch and the comparator's `out2` reset. The NOR3 is also a static gate with the enable
  on one input, so CLK moves no node behind it in power-down.
- The `fired` latch is two NOR gates (0.84 um NMOS), set by `cmp` and cleared by `share_c`, a
  copy of `share` two gates later (`eq_share_b` through a `pg_invfall`). Every gate on `share`
  itself slows the bootstrap drive, and the later clear gives the comparator's reset two gates
  more at ss. In the ramp gate `fired` only pulls `ramp_on` down, so the latch node stays light
  and sets 0.23 to 0.27 ns after `cmp` at every code. The latch and the ramp gate therefore
  switch at the same point of every cycle, and the timing rail's load does not follow the code
  (0.6 to 1.2 uA from code 0 to code 255 in `transfer`, against about 9 uA before). If `cmp` is
  still high while `share` is high (the reservoir above `vth` at wake-up), `fired` is set as soon
  as `share` falls and no ramp is started.
- `eq` is `NOR(share_late, eq_share_b)`. `eq_share_b` is `share` through a small local inverter,
  so `eq` rises about 0.05 to 0.12 ns after `share` (the loaded `share_b` came 0.16 ns late).
  `share_late` is `share` through a long-channel low-Vt inverter (`pg_invslow`) and a
  `pg_invfall`, so `eq` falls 0.33 to 0.41 ns after `share` rises and stays high for 0.27 to
  0.29 ns.
  `share_late` drives the NOR's outer PMOS, so the inner node is already charged when `eq` rises.
- OUT is `cmp` through two skewed inverters: a light one with a strong NMOS (`pg_invfall`),
  then one with a 12.6 um PMOS (`pg_invrise`). Only the rising edge of OUT is the product.
- OUT_DIV2 is a transmission-gate flop (`pg_dffr`) clocked by OUT with its QN fed back, reset
  by `enb`.
- `clk_code` is `clkb_gated` buffered, so it rises at CLK fall and the tree switches during the
  hold and share phases. CLK_SEQ is CLK in phase, gated by `en`.

The share delay d runs on `vddt_gated`, so it follows neither VDD nor its ripple. It is a
`pg_dly` cell (two standard-Vt inverters), a standard-Vt inverter, two long-channel low-Vt
inverters (`pg_invslow`), `pg_invfall`, `pg_inv1_svt` and `pg_invfall` again and a `pg_inv4`
driver, plus the slow rise of the NOR3 through its three series PMOS. d has to follow the
latest stop, which comes 0.14 ns later at 105 C than at -40 C at ss (code 255, 1.62 V), and
it has to leave the comparator's reset time inside the window at the hot end. At 1.45 V
standard-Vt gates are slower in the cold and the long low-Vt gates slower in the heat, and
this mix makes d grow by about 0.16 ns from -40 to 105 C at ss. At the crossings of 1.62 and
1.98 V with -40 and 105 C the share start comes at least 0.18 ns after the code-255 stop at
ss and `cmp` falls at least 46 ps before the CLK rise (scratch whole-circuit runs, design
failures below).

## Leaf cells

Low-Vt cells use nfet_01v8_lvt at L = 0.15 um and pfet_01v8_lvt at L = 0.35 um (the kit's
shortest low-Vt PMOS). The `_svt` cells and `pg_dly` use standard-Vt devices with a 0.35 um
PMOS, and `pg_dffr` is standard-Vt throughout.

| Cell | Use | NMOS W (um) | PMOS W (um) |
|---|---|---|---|
| `pg_nand2x4` | clock gate | 3.36 in series | 5.04 |
| `pg_nor3` | `share` | 4.2 | 10.08 in series |
| `pg_ramp_gate` | `ramp_on` | 0.84 (`share`), 0.42, 2.52 (`cmp`) | 5.04, 3.78, 7.56 in series |
| `pg_nor2` | `fired` latch | 0.42 | 2.52 in series |
| `pg_inv4` | `share_b`, share delay driver | 1.68 | 5.04 |
| `pg_invfall`, `pg_invrise` | OUT driver, `share_r`, share delay | 1.68, 1.68 | 1.26, 12.6 |
| `pg_dly` | share delay, two stages, L = 0.35 um | 0.42 | 0.84 |
| `pg_invslow` | equaliser and share delay, low-Vt, L = 0.45 um | 0.42 | 0.84 |
| `pg_inv1_svt` to `pg_inv8_svt` | enables, clocks, delay buffers | 0.42 to 3.36 | 1.26 to 10.08 |
| `pg_dffr` | divide by two | 0.42 to 0.84 | 0.42 to 2.52 |

## Supplies and power-down

The gates between CLK and `ramp_on`, the share delay, the `share` drivers, the `fired` latch and
the OUT driver are on the rail `vddt_gated`. A 200 um standard-Vt PMOS (`xheader`, gate driven by
the inverse of EN) joins that rail to VDDT, and 9.5 pF of MOS capacitance decouples it. The
switch is needed because a low-Vt PMOS of L = 0.35 um leaks about 0.65 uA per um at ff and
105 C, and the timing gates have about 40 um of it turned off in power-down. Small NMOS clamps,
gated by `enb`, hold `clkb_gated`, `share`, `share_b`, `ramp_on`, `eq`, OUT and the three
equaliser nodes (`eq_share_b`, `eq_delay_mid`, `share_late`) at VSS in power-down,
so neither the VDD gates nor the ramp core see a floating input. In power-down `clk_code` is
low, CLK_SEQ is high, `en` is low and `enb` is high (block testbench, tt).

Everything that stays powered in power-down (enable buffers, clock taps, divider) uses
standard-Vt devices with a 0.35 um PMOS, which leaks a few pA per um at ff and 105 C.

The timing gates used to run on `vddt_filter`, a res_high_po of about 0.81 kOhm from VDD with
49 pF of MOS and MIM decoupling. VDDT then sat 123 to 180 mV under VDD, settled with a 37 to
49 ns constant, passed 10 MHz ripple only 8 to 10 dB down and rose 6.8 mV at ss where the
gates' current fell at the top codes. `vddt_reg` replaced it (regulator note), and its
decoupling became the regulator's output capacitor.

## Code register

`code_reg` forms the Gray code with seven kit XOR gates (g7 is b7, g_i is b_(i+1) xor b_i) and
registers it in eight kit reset flops on the rising edge of `clk_code`. A kit inverter turns
`enb` into the active-low reset, so the register holds code 0 while `enb` is high.

## Ports

| Pin | Dir | Level | Load assumed |
|---|---|---|---|
| CLK, ENABLE (the top's EN) | in | VDD | |
| `cmp` | in | VDDT | about 25 fF presented (AOI211, `fired` latch and OUT driver inputs) |
| `ramp_on` | out | VDDT | 5 fF |
| `share`, `share_b` | out | VDDT | about 20 fF each by estimate: `share` 8.8 um of gate (the share switch's MXNA and MXP, the comparator's `hold_b` inverter), `share_b` 7.3 um (the bootstrap pull-downs, the comparator's `rst` inverter) |
| `eq` | out | VDDT | comparator equaliser gate |
| `en`, `enb` | out | VDD | 100 fF each |
| `clk_code` | out | VDD | `code_reg` |
| OUT, OUT_DIV2 | out | VDDT, VDD | kit buf_2 and 20 fF each |
| CLK_SEQ | out | VDD | 30 fF |

The fifth pin is called ENABLE inside `phase_gen` because ngspice folds case, and a pin called
EN would be the same node as the `en` output.

## Measured figures

Block testbench in build/work/phase (scratch, not a sign-off bench): CLK, EN and the code bits
through kit buf_2 cells, `cmp` from an ideal ramp stand-in through a kit buf_2 (0.42 V/ns while
`ramp_on` is high, pulled to its start voltage through 200 Ohm while `share` is high), the
loads in the table above, `reltol=1e-4`, gear integration. EN rises at 31 ns and figures are
taken over the last 40 ns of a 231 ns run, after VDDT has settled.

| Figure | tt | ss | ff |
|---|---|---|---|
| share delay d (CLK fall to `share` rise) | 0.649 ns | 0.882 ns | 0.550 ns |
| share window | 1.53 ns | 1.40 ns | 1.63 ns |
| CLK rise to `share` fall | 70 ps | 102 ps | 48 ps |
| CLK rise to `ramp_on` rise | 112 ps | 160 ps | 80 ps |
| `cmp` rise to OUT rise | 81 ps | 103 ps | 71 ps |
| gate delay CLK to OUT (sum of the two above) | 193 ps | 262 ps | 151 ps |
| CLK rise to `cmp` rise in the run | 1.90 ns | 2.31 ns | 1.86 ns |
| OUT high time | 1.04 ns | 0.92 ns | 0.92 ns |
| OUT_DIV2 edges with exactly one OUT rise between them | 47 of 47 | 47 of 47 | 47 of 47 |
| VDD current, active, with `code_reg` | 231 uA | 183 uA | 300 uA |
| VDDT below VDD | 103 mV | 86 mV | 127 mV |
| VDDT ripple at 250 MHz, peak to peak | 5.6 mV | 4.6 mV | 6.1 mV |
| Gray code registered correctly | yes | yes | yes |

The tt run takes 186 s of CPU time. The figures of this table and the next predate the share
delay on the timing rail and the ramp gate without a clock input: `ramp_on` now rises after `share_b` and `share_r`, about
0.1 ns later than the table gives and 150 to 220 ps after the share window's end (`share`
bench), and the stop margin in the whole circuit fell accordingly (`transfer`: 0.150, 0.129 and
0.278 ns at tt, ss and ff).

Power-down leakage of `phase_gen`, `vddt_filter` (the RC rail before the regulator) and `code_reg` together at ff, 105 C,
1.98 V, from an operating point with EN low (scratch run): 12.5 nA from VDD and 0.35 nA
through VDDT, the same with CLK high or low.

Supply sensitivity at ss (block testbench, the previous version with a 2.52 um NOR3 and `share`
loaded by 10 fF and 5 fF, VDD raised by 10 mV): VDDT rose by 9.7 mV once settled and the CLK to OUT gate delay moved by 0.02 ps. A
10 MHz sine of 20 mV peak to peak on VDD moved the gate delay by 0.17 ps peak to peak in an
earlier run of the same testbench, before the rail switch was added. Note that CLK and the
stand-in `cmp` come from clean kit buffers, and the input thresholds of the VDDT gates move
with VDDT against those fixed edges, which cancels most of the gate speed-up. In the macro
`cmp` comes from an inverter on VDDT, so the whole-circuit `ripple` bench is the figure that
counts.

## Stop path and cycle timing at the three corners

The comparator's `out2` drives a chain of inverters on `vddt_out`, its own headed VDDT rail:
a light first inverter (`out3`), then `out4` on a 3 um NMOS, and from `out4` two drivers in
parallel. One lifts `cmp` (6 um PMOS, about 45 fF of ramp gate, `fired` latch and OUT driver
inputs). The other lifts `stop` (3 um PMOS), which only drives an 8 um NMOS in
`ramp_steer_drv` that pulls `g_dump` to `vcas`. So the dump device starts to conduct while
`cmp` is still pulling `ramp_on` down, and `ramp_on` falling then lifts `g_ramp` through a
1.5 um PMOS and finishes the hand-over. The order is make-before-break at both edges, and the
ramp device is cut off about 0.1 ns after `g_dump` has passed mid swing.

During the whole share window the comparator also holds `out2` at `vdda` (a 4 um standard-Vt
PMOS on `share_b`), and while `eq` is high it pulls `out3` low. `out2` rests at `vdda` with the
ramp below `vth`, so the reset costs nothing at rest and makes `cmp` fall inside the share
window instead of waiting for the slow recovery of the preamp. The block testbench figures
below were taken before this change, with the reset on `eq` alone.

Block testbench in build/work/h2 (scratch, not a sign-off bench): `bias`, the real `dac_buffer`
(opamp and `dac_load`) fed from the code tap through 3 kOhm, `ramp_source`, `ramp_steer_drv`,
`ramp_comparator`, `phase_gen` and `vddt_filter`, one copy at code 0 and one at code 255, `vth`
at 0.959 V through 3 kOhm, CLK and EN through kit buffers, OUT into a kit buf_2 and 20 fF.
The share switch is a stand-in for the bootstrapped switch, not the cell in `ramp_share`: a
4 um low-Vt NMOS whose gate a behavioural source takes to VDD plus `vres` while `share` is high,
a 2 um dummy on `share_b`, an 8.5 um square MIM ramp capacitor and 6 fF of gate load on `share`.
`reltol=1e-4`, gear, KLU, one thread, schematic netlists. The figures come from the last full
cycle of runs v12 in build/work/h2/runs: 14 cycles at tt (141 s of CPU time), eight at ss and
ff (92 s and 95 s). The rest values come from an operating point of the same core with the
ramp held at each start voltage (runs rest11, ideal VDD, VDDT and `vth`).

| Figure, codes 0 and 255 | tt | ss | ff |
|---|---|---|---|
| share delay d | 0.93 to 0.95 ns | 1.31 to 1.32 ns | 0.76 to 0.78 ns |
| share window | 1.13 to 1.14 ns | 0.77 to 0.78 ns | 1.29 to 1.31 ns |
| CLK rise to `ramp_on` rise | 134 ps | 199 to 201 ps | 111 ps |
| ramp crossing to `cmp` rise (comparator) | 0.53 ns | 0.61 to 0.62 ns | 0.49 ns |
| `cmp` rise to `g_dump` at mid swing | 66 to 68 ps | 67 to 68 ps | 65 to 67 ps |
| `cmp` rise to `ramp_on` fall | 73 to 86 ps | 91 to 97 ps | 64 to 72 ps |
| `cmp` rise to `g_ramp` at mid swing (ramp device off) | 163 to 176 ps | 211 to 215 ps | 142 to 150 ps |
| ramp crossing to `g_ramp` at mid swing | 0.70 to 0.71 ns | 0.83 ns | 0.64 ns |
| stop margin at code 255, `g_ramp` at mid swing to share start | 0.34 ns | 0.27 ns | 0.46 ns |
| hold level above `vth` | 0.29 to 0.30 V | 0.28 V | 0.31 to 0.32 V |
| `com` above its value at the crossing, at the stop | 52 to 57 mV | 50 to 52 mV | 65 to 71 mV |
| `com` below that value, at the ramp start | 11 to 16 mV | 26 to 33 mV | 10 to 22 mV |
| OUT high time, code 255 | 1.28 ns | 1.45 ns | 1.26 ns |
| `share` rise to `eq` rise / fall | 83 / 357 ps | 119 / 414 ps | 56 / 326 ps |
| `eq` high time | 0.27 ns | 0.29 ns | 0.27 ns |
| `eq` fall to `ramp_on` rise | 0.85 to 0.87 ns | 0.49 to 0.50 ns | 1.04 to 1.05 ns |
| `cmp` fall before CLK rise | 0.54 ns | 0.00 ns (75 ps before `share` falls) | 0.81 ns |
| preamp `d1` drift over the last 100 ps before `ramp_on` rise | 4.9, 3.2 mV | 5.1, 4.9 mV | 4.8, 2.2 mV |
| `out2` drift over the same 100 ps | 3.5, 3.3 mV | 4.7, 3.6 mV | 2.3, 2.3 mV |
| distance from rest at `ramp_on` rise, `d1` / `d2` / `out2`, code 0 | 1.2 / 12 / -4.5 mV | 1.8 / 17 / -5.4 mV | -0.1 / 10 / -8.0 mV |
| ramp core supply current (VDD and VDDT, with the 20 uA of bias) | 314 to 341 uA | 275 to 299 uA | 366 to 394 uA |
| `phase_gen` supply current | 208 to 222 uA | 162 to 163 uA | 261 to 262 uA |

Against the previous cut (runs v3, the same testbench) the `com` step at the stop fell from
0.17 V at ss and 0.21 V at ff to 50 to 71 mV, and the hold level from 0.32 to 0.35 V to 0.28 to
0.32 V. The whole testbench draws 7 uA more from VDD at tt for each copy (about 13 uW, runs v3 and
v11), mostly
the `out2` reset and the extra output inverters, and nothing was taken out elsewhere yet.

## Design failures met

- The first share path used a NAND x1 for `share_n` and two more gates before `ramp_on`.
  CLK to `ramp_on` was 400 ps at tt, because a single 1.26 um PMOS of L = 0.35 um charged the
  x8 share driver. `ramp_on` now comes from one AOI21 directly off the clock gate.
- With `share` made by a NAND x4 and an x8 inverter after the clock gate, `share` fell about
  40 ps after `ramp_on` rose, so the ramp current still flowed into the reservoir for a moment.
  `share` now comes from a NOR3 on CLK and falls first. This also cut the VDDT current by about
  15 uA. With the ramp core's real switch (24 um, about 40 fF) the NOR3 was widened to 4.2 um
  NMOS.
- The delay chain was first ten standard-Vt inverters driving the share NAND directly. The
  last small inverter into about 17 fF of gate added 0.4 ns, so d came out at 1.03 ns at tt.
  The chain now has one slow cell and ends in two x2 inverters.
- The pin list puts EN and `en` on the same subcircuit, and ngspice folds case, so the enable
  input was shorted to the `en` driver. The operating point failed with a singular matrix at
  node `en`. The input pin is now called ENABLE inside the subcircuit.
- The kit inverter in `code_reg` was first connected with the output in the VGND position,
  which shorted VDD to VSS through the reset net (7 mA). Pin order is A VGND VNB VPB VPWR Y.
- Power-down leakage at ff and 105 C was 26 uA, 12 uA from VDD and 14 uA through VDDT, all from
  low-Vt PMOS that are off. The always-on gates were moved to standard-Vt devices with a
  0.35 um PMOS, and the low-Vt timing gates were put behind the rail switch. Leakage fell to
  about 13 nA.
- With the default tolerances the ss run stopped at 132.5 ns with a timestep too small at
  the EN source. With `reltol=1e-4` (as in sign-off) or gear integration the same deck runs
  to the end.

- With `ramp_on` from an AOI21 on `fired` alone, the stop took 0.37 to 0.56 ns from `cmp` to
  `ramp_on` falling at ss and another 0.2 ns to the steering, and at ss code 255 the share
  window opened before the stop (stop margin -0.27 ns, block testbench). `cmp` now enters the
  `ramp_on` gate directly, the `ramp_on` inverter and `g_ramp` pull-up in `ramp_steer_drv` were
  widened, and d was lengthened to three delay cells.
- With two delay cells for the equaliser, `eq` stayed high for 0.62 ns at ss and fell within
  0.1 ns of the ramp start, which is the failure the early release is meant to avoid. It is back
  to one cell.
- A comparator second stage cut to a 1:1 mirror, to save current, raised the comparator delay
  from 0.47 to 0.59 ns at tt. It was returned to 2:1.
- The block testbench first named the buffered enable EN inside a subcircuit that also had the
  `en` net, so the two were one node and the ss operating point came up with the macro off.

- An NMOS on `cmp` itself as the `g_dump` pull-down did not make the hand-over
  make-before-break. `cmp` rises slowly under its 45 fF, and at ff `vcas` sits at 0.7 V, so the
  NMOS only conducts once `cmp` is near the rail. `g_dump` and `g_ramp` moved together and `com`
  still rose by 0.13 V at ff. The pull-down now has its own lightly loaded driver (`stop`).
- The first three-inverter output had a 0.84 um PMOS in the middle stage. `cmp` then fell after
  `share` had fallen at ss, the `fired` latch was set at the window's end, and every second
  ramp at ss was lost. The middle PMOS is 2 um, and `out2` is reset during `eq`.
- A 3:1 second stage, a 1.5 um equaliser and a first output inverter with a 0.6 um long NMOS
  (to raise its trip point) each made the comparator 30 to 60 ps slower at ss and ff, because
  they load `d1`, `d2`, `out2` or `out3`. All three were taken back.
- With `g_dump` pulled from the first output inverter (`out3`), the 8 um NMOS gate and its
  Miller charge slowed that node, and the comparator lost about 50 ps.
- `eq` started from the loaded `share_b` came 0.12 to 0.16 ns after `share`, so its high time
  was only 0.12 to 0.17 ns for a 0.32 ns fall. A local inverter on `share` now starts it.
- In the whole circuit at ss (`transfer`, ss, schematic) with the bootstrapped share switch,
  21 cycles at codes 0 to 128 had no OUT edge. The switch closed 0.5 ns into the share window,
  the `eq` pulse and its `out2` reset were over before the ramp had fallen below `vth`, and the
  preamp pulled `out2` down again. `cmp` then fell after `share`, and the `fired` latch skipped
  the next ramp. `out2` is now held for the whole window, `out3` is pulled low during `eq`, and
  the switch closes sooner (see the ramp core notes). `transfer` at ss now has no errors.
- In the same run the code-255 stop came within 0.014 ns of the share start at ss, because
  the comparator took about 0.6 ns there instead of the 0.5 ns of the budget. Two x1 inverters
  were added to d and its driver went to x1, which moved the share start about 0.2 ns later at
  ss and gave a stop margin of 0.29 ns.

- **The clock fall kicked the running ramps.** `ramp_on` came from an AOI211,
  `NOT((clkb_gated AND clkb_delayed) OR fired OR cmp)`, with the `clkb_gated` NMOS next to the
  output. At CLK rise plus d, `clkb_delayed` fell and left the inner node of that series pair
  at VSS; at CLK fall `clkb_gated` rose and shared that node with the high `ramp_on`. The dip
  reached the steering gates and slowed every ramp still running at CLK fall, the codes above
  about 110 at tt. In a bench of the ramp core with the phase generator, the buffer and an
  ideal tap source (17 start voltages, 6 cycles each, tt, reltol 1e-4) the comparator delay
  moved by -0.52 to +0.42 LSB between codes 112 and 144, and the whole-circuit `inl` run had its
  0.43 LSB step between codes 120 and 128. With CLK high for 2.45 ns instead of 1.95 ns the
  feature moved to codes 224 to 240, and with an ideal timing supply on the ramp core it
  stayed, so the path was the gate and not the supply. `ramp_on` now comes from
  `NOT(share OR fired OR cmp)`, whose inputs do not move while a ramp runs, and the
  `clkb_delayed` inverter went. The same bench then shows a smooth bow of 0.58 LSB with no
  step, against 1.05 LSB before.
- **The ramp gate on `share` raised the bootstrap stress.** Its 5 um PMOS on `share` slowed the
  edge that drives the bootstrap, and `bootstrap_stress` at ss went from 54 to 102 mV (`share`,
  ss); a 2.52 um or 1.26 um PMOS gave 77 or 55 mV but let `ramp_on` rise 160 to 240 ps after
  the window's end. The gate now takes `share_r`, `share_b` inverted by its own `pg_invfall`:
  54.7, 31.7 and 21.3 mV at ss, tt and ff, with `ramp_on` rising 150 to 220 ps after the
  window's end (`share` bench).

- **The comparator's reset ran past the share window at ss, 1.62 V and 105 C.** The share
  delay was made of standard-Vt gates on VDD, chosen to grow at ss, but it also grew in the
  heat and shrank at high VDD. Slow and hot at 1.62 V it was 1.55 to 1.57 ns, which left a
  share window of 0.44 to 0.47 ns. The comparator's reset waited for the share switch to pull
  the ramp under `vth`, so `cmp` fell 154 to 181 ps after the CLK rise, `ramp_on` waited for
  it, and the ramp start followed d and with it VDD: `ripple` read 33.6 ps peak to peak there.
  At ss, 1.98 V and -40 C the same chain put the share start 84 ps before the code-255 stop.
  No bench ran slow transistors hot at the low supply. d now runs on the timing rail with the
  mix of stages described above, and the comparator's output is reset from `share` itself
  (ramp core notes). At the crossings of 1.62 and 1.98 V with -40 and 105 C the share start
  now comes 0.18 to 0.31 ns after the code-255 stop at ss, 0.28 to 0.42 ns at tt and 0.44 to
  0.56 ns at ff, and `cmp` falls at least 45 ps before the CLK rise (ss, 1.62 V, 105 C, code
  0); there CLK rise to `ramp_on` differs by 1.5 ps between codes 0 and 255 (scratch
  whole-circuit runs with the 2 um `vcas` follower sink, codes 0 and 255, 14 cycles each).
  `ripple` at ss, 105 C read 8.28 ps with the reset fixed; the rest was the ramp core's own
  supply sensitivity, most of it a starved `vcas` follower, and with its sink widened it reads
  7.38 ps (top-level and ramp core notes). Putting `clk_delayed` on the PMOS next to the NOR3's output, or a two-input NOR
  without the enable, brought `share` up 17 to 60 ps sooner but raised `bootstrap_stress` at
  ss from 68 to 75 and 84 mV (`share` at reltol 1e-4), so neither was kept.

## VDDT levels into VDD gates

VDDT sits 0.53 V under VDD at ff, so a high from a VDDT gate leaves a VDD-domain PMOS with
0.53 V of gate drive. Two such inputs remain, none on the delay path: `clkb_gated` into the
sequencer clock tap (`pg_inv1_svt`) and OUT into the divider's flop (`pg_dffr`). Both are
standard-Vt with 0.35 um PMOS. Driven at 1.45 V with VDD at
1.98 V, ff, 105 C (scratch DC runs of the cells alone), each draws 36 to 49 nA while the input
is high, against 0.03 nA at a full high, and the inverter's output sits 85 uV over VSS. The
levels are clean and the current is nothing against the active power, so no level shifter is
needed. CLK_SEQ and OUT_DIV2 are driven on VDD and swing rail to rail.

OUT itself swings from VSS to VDDT. A kit `buf_2` on VDD as its load (as in the benches) reads
it cleanly and draws 1.1 uA while OUT is high at ff, 105 C, 1.98 V (the same scratch runs).

## Open points

- The timing gates and the ramp core's VDDT circuits now draw 163 to 219 uA from the regulated
  rail (`transfer`, code 128), more than before, because the steering drivers moved onto VDDT.
  The regulator holds that load within its 250 uA design range.
- The `fired` latch sets 0.23 to 0.27 ns after `cmp`, not the 0.15 ns of the plan. It sets at
  the same point of every cycle, which is what the rail needs.
- VDDT-gated outputs fall to VSS in power-down, and the regulator pulls VDDT itself to VSS, so
  wake-up charges the rail and the 9.5 pF behind the rail switch from zero. The wake-up has not
  been run on the regulated rail yet.
- The figures in the tables above come from a stand-in ramp and comparator on the RC rail. The
  whole-circuit figures (`transfer`) are the ones that count.
