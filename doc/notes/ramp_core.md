# Ramp core

The ramp core turns a start voltage into a delay. A cascoded PMOS source charges the ramp node at a constant 75 uA from the start voltage that the share phase left on it, and a low-Vt NMOS-input comparator fires when the ramp crosses `vth`. The source never stops. Outside the ramp phase its current is steered into a dump diode, so its drain and bias are the same at every ramp start.

`spice/ramp_core.spice` joins four xschem leaf cells:

| Cell | Content |
|---|---|
| `ramp_source` | mirror reference on `ib_ramp`, 15 output units, steering pair, dump diode, `vcas` generator, analog supply header, decoupling |
| `ramp_steer_drv` | `ramp_on` inverter and the two steering gate drivers |
| `ramp_share` | bootstrapped share switch, its bootstrap capacitor and drivers, MIM ramp capacitor |
| `ramp_comparator` | bias from `ib_cmp`, preamp, second stage, output inverter, `vth` decoupling |

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | analog supply and ground |
| VDDT | supply | timing supply, for the `ramp_on` inverter and the output inverter |
| en, enb | in | power-down, VDD levels, en high is active |
| ib_ramp, ib_cmp | in | 10 uA each, sunk by the bias block |
| vres | inout | reservoir, the far side of the share switch |
| vth | in | string tap, decoupled here |
| ramp_on | in | VDDT logic, high steers the current onto the ramp |
| share, share_b | in | VDDT logic, share high closes the share switch |
| cmp | out | VDDT logic, rises when the ramp crosses `vth` |

## Current source

The reference is a PMOS diode of two units on `ib_ramp` (W = 12 um, L = 3 um each, 5 uA a unit) with a cascode replica below it, and the output has 15 such units, so the ratio is 7.5. The replica is 2/15 of a steering device and shares its gate (`vcas`), so the reference drain sits where the output drain (`com`) sits.

The steering pair is the cascode. Each steering PMOS (W = 10 um, L = 0.5 um) has its gate at either `vcas` (on, in saturation) or VDD (off). The drivers are inverters between VDD and `vcas`. Their NMOS (W = 4 um) pulls a gate to `vcas` in about 0.1 ns and their PMOS (W = 1 um) pulls the other gate to VDD slowly, so the two devices hand over make-before-break at both edges. The `g_dump` driver is one inverter later than `g_ramp`, which gives the same order at ramp start.

`vcas` must be stiff, because each falling gate edge dumps the charge of a steering gate into it. By estimate (gate area times 8.5 fF/um2 times 1.3 V) that is about 55 fC, or about 27 uA on average at 250 MHz. A long PMOS diode at 10 uA sets `vcas_ref` about 1.3 V under VDD, which tracks the source's own gate drive over the corners. A flipped voltage follower (NMOS follower with a standard-Vt sink, W = 2 um, L = 2 um) copies `vcas_ref` to `vcas` with low output resistance and sinks the driver charge, and 1.8 pF of PMOS gate decouples it. A plain diode with a current sink would let the driver charge shift `vcas`, and a PMOS follower does not fit at ss, where `vcas` is only 0.27 V.

All the analog PMOS sit on `vdda`, which a standard-Vt PMOS header (W = 80 um, L = 0.35 um) takes from VDD. In power-down the header opens. Low-Vt PMOS leak about 0.65 uA per um of width with zero gate drive at ff and 105 C, and the power-down row cannot carry that, so none of them reaches VDD directly.

Operating points of the `ramp_cv` testbench circuit (scratch operating-point run, schematic), ramp held at 0.2 and 0.9 V:

| Corner | `vcas` (V) | `com` (V) | ramp current (uA) | current change 0.2 to 0.9 V |
|---|---|---|---|---|
| tt | 0.48 | 1.31 to 1.34 | 76.6 | 0.26 % |
| ss | 0.27 | 1.25 to 1.28 | 74.7 | 0.47 % |
| ff | 0.70 | 1.38 to 1.40 | 78.0 | 0.06 % |

At 0.9 V the comparator has switched, and its current step moves `vdda` by a few mV through the header, which is part of the change in the last column.

## Share switch and ramp capacitor

The share switch is a low-Vt NMOS of W = 8 um, L = 0.15 um, with its drain on `ramp` and its source on `vres`. Its gate (`boost`) is bootstrapped. While `share` is low, a 10.5 um square MIM capacitor (about 220 fF) is charged to VDD, with its bottom plate at VSS and its top plate charged through a standard-Vt PMOS. While `share` is high, the bottom plate is put on `vres` and the top plate on `boost`, so the gate sits about 0.9 VDD above `vres` at every code. The on-resistance and the channel charge then hardly change over the code range, so the switch needs no dummy. The capacitor is about ten times the `boost` node (about 25 fF of gates and junctions), and it is recharged in every off phase.

The devices, as in the schematic:

| Device | Kind, W / L (um) | Job |
|---|---|---|
| MSW | nfet_01v8_lvt, 8 / 0.15 | share switch |
| CBOOT | cap_mim_m3_1, 10.5 x 10.5 | bootstrap capacitor, `top` over `bot` |
| MCHG | pfet_01v8, 1 / 0.15, n-well on `top` | charges `top` to VDD while `boost` is low |
| MBOT | nfet_01v8, 4 / 0.15 | pulls `bot` to VSS while `share_b` is high |
| CBOT | cap_mim_m3_1, 6 x 6 | load on `bot`, see below |
| MIN | nfet_01v8_lvt, 2 / 0.15 | puts `vres` on `bot` while `boost` is high |
| MBST | pfet_01v8, 4 / 0.15, n-well on `top` | joins `top` to `boost` while `xg` is low |
| MXNA | nfet_01v8_lvt, 1 / 0.15 | pulls `xg` to `bot` while `share` is high, so MBST sees exactly the capacitor voltage |
| MXP | pfet_01v8, 0.84 / 0.15 | holds `xg` at VDD while `share` is low |
| MCAS, MOFF | nfet_01v8_lvt, 4 / 0.15 and 2 / 0.15 | pull `boost` to VSS while `share_b` is high; the cascode gate on VDD keeps MOFF within VDD |

The cell keeps its ports (VDD, VSS, `share`, `share_b`, `ramp`, `vres`), so `ramp_core` is unchanged apart from the cell's content. The standard-Vt PMOS see a gate at VDDT (about 0.1 V under VDD) as off, and in power-down (`share` and `share_b` clamped to VSS) every path from VDD ends in an off standard-Vt or low-Vt NMOS, so no low-Vt PMOS leaks from VDD. The power-down current has not been simulated with this cell.

The cycle at the share switch:

1. `share` rises. MXP lets go of `xg`, MXNA pulls `xg` to `bot`, MBST opens, and `top` starts to charge `boost`. `share_b` falls one gate later and releases the `boost` pull-down and MBOT. For those 0.1 ns the pull-down drains a few percent of the capacitor's charge.
2. MIN puts `vres` on `bot`, and `boost` settles at about `vres` + 0.9 VDD.
3. `share` falls at CLK rise. MXP pulls `xg` up and MBST closes. `share_b` rises, the cascode pulls `boost` to VSS and opens the switch, and MBOT pulls `bot` down, so `top` returns to VDD.

We use VDD to charge the capacitor and not VDDT. The 20 mV ripple on VDD moves the gate drive by about 18 mV, which changes the injected charge by about 0.1 LSB at most, and charging from VDDT would draw about 10 uA of code-dependent current from the timing rail.

The MIM ramp capacitor is 9.05 um square. With the 8 um switch in place of the 24 um switch and its 12 um dummy, the ramp node totals 185.6 fF at tt, 209.6 fF at ss and 163.1 fF at ff.

### Share switch figures

From the `share` bench in the whole `signoff run` of this design (schematic, one run a corner). The testbench drives the ramp core with the real phase generator, DAC buffer and timing supply filter, codes 0, 128 and 255 for six cycles each, and measures the last cycle:

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| `share_settle_lsb` | 0.1 | 0.079 | 0.058 | 0.152, unmet |
| `bootstrap_stress_mv` | 50 | 32.1 | 55.6, unmet | 21.7 |
| `share_injection_lsb` | 0.1 | 0.011 | 0.009 | 0.065 |
| `switch_gate_peak_v` (above VDD) | | 0.556 | 0.611 | 0.459 |
| `preamp_rest_mv` (codes 0 / 255) | | 20.3 / 6.9 | 32.4 / 13.4 | 36.5 / 10.5 |
| `lsb_mv` at the ramp | | 1.926 | 1.886 | 1.952 |
| `vstart_bend_lsb` | | -0.11 | -0.04 | -0.19 |
| `vstart0_v` / `vstart255_v` | | 0.697 / 0.206 | 0.709 / 0.228 | 0.687 / 0.189 |

These figures are at trtol = 3. At the default trtol the same circuit read 0.150 LSB of
settling at ff, 54.4 mV of stress at ss and 0.021, 0.008 and 0.054 LSB of injection, so the
step control alone moves the stress by about 1 mV and the injection by about 0.01 LSB.

The fixture's reltol of 1e-4 does not resolve the injection, which is a difference of some
10 to 100 uV between three runs. On the circuit before the share delay moved onto the timing
rail the bench read 0.081 and 0.087 LSB at tt and ff at reltol 1e-4, and 0.039 and 0.112 LSB
at 5e-6 (0.114 at 2e-5, ff), while settling and stress moved by under 0.01 LSB and 3 mV. The
bench now runs at reltol 5e-6. The current circuit reads 0.061, 0.048 and 0.154 LSB of
settling, 39.6, 68.3 and 30.0 mV of stress and 0.037, 0.019 and 0.114 LSB of injection at tt,
ss and ff (CI run, schematic), so `share_injection` misses at ff as well.

A run takes under 2 CPU-minutes at tt.

The settling figure is mostly tracking lag. The ramp settles to within a few tenths of a mV of `vres` in about 0.3 ns, and then follows the recovering reservoir about 20 ps behind it. The lag is proportional to the reservoir's slope, which is steepest at ff.

The injection is read as the change of `ramp` minus `vres` from the share falling edge to the `ramp_on` rising edge, so it contains the steering kick that starts within that time as well. Now that `ramp_on` rises after the switch has opened, it holds the whole turn-off droop: 36.9, 34.3 and 31.7 mV at codes 0, 128 and 255 at tt, 28.8 to 24.0 mV at ss and 46.4 to 40.1 mV at ff (CI run). Before, `ramp_on` rose while `boost` was still falling, so only part of the droop was in it (5 to 7.6 mV) and the ramp current ran into the reservoir for a moment. At turn-off MBST stays on until MXP has lifted `xg` from `bot`, which sits at `vres`, and the switch opens once `boost` has fallen to about `vres` plus a threshold, so the droop moves with the code; its straight part only moves the gain.

The preamp rest is read against two more ramp cores in the testbench, held static just below and just above the expected start voltage, interpolated at the measured one.

`vstart_bend_lsb` is the start voltage of code 128 against the line through codes 0 and 255, as taps of 0.739, 0.4685 and 0.200 V give them. It carries no row. It holds everything between the tap and the ramp start (buffer, sharing, injection and the hold level).

### Design failures met

- A first cut with a 5 um switch left the ramp 0.17 LSB from `vres` at tt and 0.15 LSB at ss, because the ramp trails the recovering reservoir by its time constant. The switch is now 8 um.
- With `xg` pulled to `bot` by one NMOS gated by `share`, `xg` fell while `share_b` still held the `boost` pull-down on, so MBST and the pull-down fought and drained the capacitor. An `on` inverter then held MXNA off until `share_b` had fallen. It went out again later, see below, because the whole circuit needed the faster turn-on more than the charge.
- `boost` takes its first charge from the floating capacitor before MIN conducts, so `top` and `bot` fell together and `bot` reached -0.44 V at ss. MXNB and MXNA then saw up to 0.26 V over VDD. A second inverter that held MBOT on a little longer removed the dip, but its weak output was pushed 0.2 V over VDD by its own input. CBOT (about 70 fF) on `bot` now holds the dip to about -0.1 V.
- With CBOT, a weak MBOT (W = 0.84 um) let `top` stay near 1.9 V after `boost` had fallen at turn-off, so MCHG saw 0.3 V over VDD. MBOT is now 4 um.
- With `xg` held only by MXP, it floated once `share` rose and was kicked to 0.19 V over VDD at ss by the `on` edge. A second PMOS (MXPH) then held it until MXNA conducted, which brought the peak to 0.14 V over VDD.
- In the whole circuit at ss the switch closed 0.5 ns into the 0.78 ns share window, behind `share_b`, the `on` inverter, two 1 um series NMOS and a 2 um MBST. The ramp fell below `vth` only 0.25 ns before CLK rise, `cmp` stayed high past it, and the fired latch skipped every other ramp at codes 0 to 128 (`transfer`, ss, 21 errors). MXNA is now gated by `share` itself and MBST is 4 um. The pull-down overlap this allows is about 0.1 ns and costs a few percent of the capacitor's charge, and the switch closes about 0.1 ns sooner at ss.
- Gating MXNA by `share` made the `xg` kick worse with two 2 um NMOS in series (0.10 V over VDD at ss). One 1 um NMOS has half the overlap and brought it to 0.05 V. MXPH, the `on` inverter and MXNB went out with the change.
- With MXP at 0.42 um, MBST stayed on for a while at turn-off while `xg` rose from `vres`, so the switch opened later at the low codes and the injection bent by 0.28 LSB at ss. MXP is now 0.84 um, which gave 0.18 LSB in that run.

### Open items at the share switch

- `bootstrap_stress` is about 55 mV at ss against 50 mV (55.6 mV at trtol = 3, 54.4 mV at the default). The largest term is MBST's gate to drain as `share` rises: `xg` is pushed about 0.05 V over VDD through the overlaps of MXP and MXNA while `boost` is still at VSS. Three attempts are recorded: the first cut read 117 to 144 mV, gating MXNA by `share` with one 1 um device gave 53.5 mV, and a third, MXP back at 0.42 um with the stronger `boost` pull-down, gave 53.9 mV at ss (scratch copy, `share`, schematic). That third run also read `share_settle` of 0.109 LSB at ff (0.150 with MXP at 0.84 um) but `share_injection` of 0.091 LSB at ff (0.054), so MXP stayed at 0.84 um.
- `share_settle` is 0.152 LSB at ff (0.150 at the default trtol), because the short ff share window ends while the reservoir still recovers quickly. Three attempts are recorded: the first cut's 5 um switch (0.17 LSB at tt), MXP at 0.42 um (0.109 LSB at ff, see above) and a 12 um switch in place of the 8 um one (scratch copy, `share`, schematic), which read 0.125 LSB at ff, with `share_injection` up from 0.054 to 0.093 LSB at ff and `bootstrap_stress` up from 54.4 to 56.5 mV at ss. The lag fell by less than the width ratio, and the injection nearly reached its limit, so MSW stayed at 8 um.
- `share_injection` was 0.172 LSB at ss from the turn-off order described above. With `ramp_on` later than the switch's turn-off and the stronger `boost` pull-down it is 0.021, 0.008 and 0.054 LSB.
- The internal nets of the cell carry no wire-load estimate, and the MIM bottom plate's capacitance to the substrate is not in the kit model.

## Comparator

The preamp is a low-Vt NMOS pair (W = 2 um, L = 0.15 um) on a 40 uA tail, with diode loads. A 5 uA bleeder on each load keeps it from starving while the ramp is far below `vth`. The pair is as small as the tail allows: at ss, -40 C the tail node sits at 0.12 V at the crossing (a 1 um pair left only 0.08 V). Four NMOS gates of W = 10 um, L = 5 um decouple `vth` with 1.5 pF.

The second stage rests low. `out2` is pulled down by a mirror of the `vth` side (the 0.68 um PMOS `MS2Q` into the diode `MS2D`, copied by the 2 um `MS2N`) and pulled up by a 4 um PMOS on the ramp side (`MS2P`). While the ramp is below `vth` the pull-down wins and `out2` sits at VSS. When the ramp crosses, `out2` rises only as far as the trip point of `out3`, a skewed inverter (0.42 um PMOS, 4 um NMOS) whose trip point is set by its NMOS threshold, a few hundred mV above VSS. The rest level and the trip point are both tied to VSS, so neither follows VDD or VDDT, and the node swings a few hundred mV instead of most of the supply. The arms are unequal (0.68 to 1), so the comparator trips about 20 mV under `vth` at ss and about 65 mV under it at ff. That offset is the same at every code and only moves the delay.

`out3` drives two outputs on `vddt_out`, the comparator's own VDDT rail behind a 16 um standard-Vt header that opens in power-down: `cmp` through a 9 um PMOS (about 45 fF of phase generator inputs) and `stop` through a 3 um PMOS, which pulls `g_dump` to `vcas` in `ramp_steer_drv`. So the chain from `out2` to `cmp` is two inverters, and the dump device conducts while `cmp` is still pulling `ramp_on` down.

The output is reset at the start of the share window, whether or not the ramp has come below `vth` yet. `hold_b` is `share` through a local inverter with a low trip point (5 um NMOS, 1 um PMOS), so it falls on the slow rising edge of `share` about 0.1 ns after `share` passes mid swing at ss, 105 C. While `hold_b` is low, a standard-Vt NMOS (`MO3S`, 8 um) under `out3`'s 4 um NMOS opens its pull-down, and a 5 um PMOS (`MRST3`) lifts `out3`, so `cmp` falls through a 1.8 um NMOS about 0.35 ns after `share` rises at ss and 105 C. `MO3S` is standard-Vt because `out2` falling kicks its source about 0.19 V under VSS, where a low-Vt device with its gate at VSS still conducted. In the ramp phase the reset devices add about 3 ps to the comparator at ss, -40 C and 10 ps at ff, 105 C (350 against 340 ps from the crossing to `cmp`, code 255, scratch whole-circuit runs). The preamp recovers as the ramp falls below `vth`. While `eq` is high, a 0.6 um NMOS pulls `out2` to VSS and `out3` is pulled up through `eq_n` as well, for the rest of the window `rst` (`share_b` inverted) holds `out2` low, and a minimum NMOS (`MEQ`) shorts `d1` and `d2` while `eq` is high. Every reset device sits on the rail of the node it holds and is driven from VDDT logic, so none of them is a VDD-domain PMOS with its gate at VDDT.

| Figure (scratch core bench, 1.45 V rail, codes 0/128/255) | tt | ss | ff |
|---|---|---|---|
| ramp crossing to `cmp` | 0.41 ns | 0.49 ns | 0.34 ns |
| ramp crossing to `ramp_on` fall | 0.55 ns | 0.65 ns | 0.46 ns |
| ramp crossing to the ramp device off (`g_ramp` at mid swing) | 0.61 ns | 0.72 ns | 0.52 ns |
| hold level above `vth`, worst | 0.236 V | 0.235 V | 0.243 V |
| stop margin at code 255 (`ramp_on` fall, `g_ramp` mid swing) | 0.21, 0.15 ns | 0.22, 0.15 ns | 0.37, 0.31 ns |
| VDDT current at codes 0, 128 and 255 | 170.9, 170.7, 170.1 uA | 154.6, 154.3, 153.8 uA | 208.9, 209.6, 210.0 uA |

The bench is a scratch copy of `share` in which VDDT comes from a 1.45 V source through 150 Ohm with 49 pF, six cycles a code, last cycle measured. With the previous cells the same bench read 0.70 ns from the crossing to `cmp` at ss, a hold level of 0.285 V, 0.075 ns of stop margin and a VDDT current that fell by 10.4 uA (tt) and 9.3 uA (ss) from code 0 to code 255.

At tt, code 128, the ramp core draws 244.8 uA from VDD and 54.6 uA from VDDT, 0.539 mW (0.604 mW before). The comparator gave back 0.065 mW, but the steering drivers' current moved onto VDDT, so the core stays 0.02 mW over its 0.52 mW line in the plan's power table, and the macro as a whole is within it (`transfer`).

## Steering drivers

The drivers of the two steering gates run on VDDT, so 1.45 V is the off level of both steering devices at every corner, above `com` (1.25 to 1.40 V). On VDD they would have had a low-Vt PMOS with its gate at VDDT logic levels, half on at ff. Each gate has an 8 um (ramp) or 4 um (dump) NMOS pull-down to `vcas`, a PMOS pull-up to VDDT, and a PMOS helper from `vcas` that finishes the fall, because an NMOS with a 1.45 V gate into `vcas` at 0.7 V (ff) conducts well only near the top of its gate swing. `stop` pulls `g_dump` down through an 8 um NMOS with the same kind of helper, and `stop_n` lifts `g_ramp` through `MCUT`, so the ramp device is cut one gate after the comparator, without waiting for `ramp_on`. At ff the off device lets about 40 nA through, 0.28 mV over a 1.1 ns hold, and the ramp current stays about 75 uA. `com` sits at 1.38 to 1.39 V at ff during the ramp and peaks at 1.53 V at the stop.

## Power-down

With en low and enb high the header opens, the bias nodes are pulled off, `vcas` is pulled to VSS by an NMOS (`MCASOFF`), and `cmp` is held low. `vcas` went to VDD in the earlier circuit, which with the drivers on VDDT (pulled to VSS in power-down) forward-biased the drivers' PMOS junctions into their grounded well and drew 95 uA at ff. The core leaks 0.85 nA at ff, 105 C, 1.98 V (scratch power-down run, schematic).

## Measured figures

`ramp_cv` (`signoff sim`, schematic, the final ramp core). The ramp is held by a source at 13 points from 0.2 to 0.8 V in the ramp-phase state and the capacitance is read from a 100 MHz AC current:

| Corner | delta_ff | ramp_node_ff | ramp_current_ua | current_change_pct | com_shift_mv |
|---|---|---|---|---|---|
| tt | 2.84 | 185.5 | 76.56 | 0.18 | 23.6 |
| ss | 2.77 | 209.4 | 74.64 | 0.33 | 23.1 |
| ff | 3.04 | 163.0 | 77.93 | 0.09 | 23.8 |

The run takes about 2 CPU seconds at tt.

## Core linearity

`benches/core_linearity.sp` runs the ramp core with its phase generator and a stiff reservoir
(20 Ohm and 2 pF from an ideal tap source) at 33 start taps from 0.739 to 0.200 V, four cycles
each, and reads the last cycle. `core_inl_lsb` is the time from `ramp_on` rise to `cmp` rise
against the measured start voltage, endpoint fit, in the LSB of its own span; `vstart_bend_lsb`
is the start voltage against the line through the end taps. It has no row yet (the drawn core's
configuration will carry one) and runs outside CI: `make long BENCH=core_linearity CORNER=tt`,
about 6 CPU-minutes.

| Run (tt, schematic) | `core_inl_lsb` | `vstart_bend_lsb` | `lsb_ps` |
|---|---|---|---|
| `boost` pull-down 2 / 1 um (MCAS / MOFF) | 0.257 | 0.306 | 4.943 |
| as above, share switch body on `vres` (not kept) | 0.478 | 0.330 | 4.938 |
| as above, MXP 1.68 um (not kept) | 0.262 | 0.319 | 4.941 |
| `boost` pull-down 4 / 2 um, final | 0.292 | 0.150 | 4.953 |
| `boost` pull-down 8 / 4 um (not kept) | 0.244 | 0.178 | |

The final core at the three corners (`make long BENCH=core_linearity`, one run a corner):

| Corner | `core_inl_lsb` | `vstart_bend_lsb` | `lsb_ps` | start voltages, code 0 / 255 |
|---|---|---|---|---|
| tt | 0.292 | 0.150 | 4.953 | 0.697 / 0.164 V |
| ss | 0.375 | 0.082 | 5.740 | 0.707 / 0.172 V |
| ff | 0.059 | 0.247 | 4.260 | 0.686 / 0.155 V |

With the stiff reservoir of this bench the start voltages sit lower than in the whole circuit,
where the share current lifts the reservoir.

The start voltage falls about 39 mV after `share` falls, while `boost` is pulled from about
2.1 V to VSS over some 150 ps and the switch's channel charge and overlap kick the ramp. With a
stiff reservoir that droop bent by 0.31 LSB over the range with the first `boost` pull-down.
Putting the switch's body on `vres` (a deep n-well device) to remove the body effect left the
bend at 0.33 LSB and made the core's own bend worse, because the drain junction then sees the
code, and a wider MXP changed nothing. The bend comes from the turn-off itself: the switch
opens when `boost` has fallen to about `vres` plus a threshold, which it reaches sooner at the
high codes, so the split of its channel charge moves with the code. A pull-down of twice the
width halved the bend. With it the `share` bench reads `share_injection` of 0.021, 0.008 and
0.054 LSB at tt, ss and ff (0.080, 0.075 and 0.092 before), with `share_settle` and
`bootstrap_stress` as before (scratch copies, `signoff sim`, schematic).

## Open items

- `ramp_cv` misses its 0.5 fF limit at every corner (2.8 to 3.0 fF). The steering drain and the comparator gate gain capacitance as the ramp rises, and the small share switch no longer offsets them. A balancing n+ junction of about 13 um2 is the planned fix.
- The preamp is 32 to 51 mV (differential) from its rest at code 0 when `ramp_on` rises (`share` bench, 20 to 37 mV with the previous comparator), far from the 1 mV aim, because the off side of the preamp settles on its 5 uA bleeder.
- On the 1.45 V rail MXP, the standard-Vt PMOS that holds `xg` at VDD, has its gate at VDDT logic levels. At ff, with VDD at 1.98 V, it conducts against MXNA during the share window. With a 1 um MXNA, `xg` sat about 0.3 V over the bottom plate, the switch's drive followed `vres`, `share_settle` at ff read 0.187 LSB and `share_injection` at ff moved between 0.07 and 0.11 LSB from run to run of nearly the same circuit. Four variants of MXP were tried first (a high-Vt device, L = 0.25 um, its source switched through a level shifter, a level-shifted holder), each worse at ss or ff, and a boost pull-down of twice the width made the injection worse (0.144, 0.015 and 0.184 LSB at tt, ss and ff). A 2 um MXNA holds `xg` near the bottom plate instead: `share` reads 0.050, 0.053 and 0.141 LSB of settling, 0.081, 0.027 and 0.087 LSB of injection and 39.2, 65.1 and 28.7 mV of stress at tt, ss and ff (scratch copy, `signoff sim`, schematic). The stress at ss rose from 55.6 mV, because the wider device's overlap kicks `xg` further as `share` rises.
- The time from `ramp_on` rise to `cmp` bends by 4.2 ps over codes 0, 128 and 255 at ff (scratch core bench), about 1 LSB there. With the previous cells at 1.45 V it bent by 43 ps, because the ramp ran fast while `com` recovered from a slow steering hand-over.
- `vth` kickback was 0.26 mV peak to peak with the first comparator, against the 0.1 mV aim. It has not been measured again.
- With 20 mV peak to peak at 10 MHz on VDD the first ramp core's delay moved 1.9 to 4.8 ps (scratch ripple run), most of it from switching kicks on `vcas` and `vdda` meeting the ripple.

## Design failures met

- A `vcas` diode of L = 4 um gave `vcas` = 0.14 V at tt, so the steering device worked as a switch in triode and the ramp current fell 1.4 % over the swing. The diode was resized for the cascode level.
- With a diode and current sink as the `vcas` generator, the driver charge (about 27 uA by estimate) would have to come out of the diode current and would shift `vcas`. A PMOS follower shunt was tried next. It cannot hold 0.27 V at ss, and with its pull-up current taken from the ramp mirror the circuit had a second operating point with `vbp` at ground. The flipped NMOS follower with its bias from `ib_cmp` replaced both.
- The ideal 10 uA sink on `ib_ramp` let the operating point find `ib_ramp` at -307 V. The testbenches model the sinks as kit NMOS mirrors.
- A comparator with a mirror-loaded preamp took 0.7 ns to fire, because the high-impedance preamp output had to slew 0.9 V on 20 uA. Diode loads with bleeders and a push-pull second stage brought it to about 0.35 ns. Cross-coupled loads made it slower and added Miller capacitance on the ramp.
- The first steering drivers had equal pull-up and pull-down. `g_dump` rose faster than `g_ramp` fell, both devices were briefly off, `com` jumped 70 mV at ramp start, and the ramp ran up to 38 % fast over its first 0.5 ns. That bent the crossing time by about 10 ps at tt, because code 0 crosses inside the transient. Weak pull-ups and strong pull-downs cut the jump to about 30 mV, and the bend to under 1 ps.
- The first power-down run drew 5 uA at ff, 105 C. Low-Vt PMOS with zero gate drive leak about 0.65 uA per um there, and pull-ups to VDD on p+ drains in the `vdda` well forward-biased them. The header, pulls to `vdda` and a standard-Vt output header brought it to 0.85 nA.
- At 1 MHz the `ramp_cv` reading at ff was 20 fF, because slow bias loops of the comparator act as capacitance. At 10 and 100 MHz it is 2.8 to 3.1 fF, and the bench reads at 100 MHz.
- On the 1.45 V rail the previous comparator took 0.70 ns from the crossing to `cmp` at ss. A second stage that sank a copy of `vbn` was fast, but its swinging drain kicked `vbn` by about 15 mV, and the comparator's delay then moved with the code, by 17 ps at ss and 60 ps at ff. The pull-down is now a mirror of the `vth` side through `n1`. Balanced arms gave 0.66 ns at ss, and a 60 uA tail with a wider pair 0.59 to 0.61 ns, so the arms are set 0.68 to 1.
- With its reset only through `share_b` (122 ps after `share`) and a weak pull-up on `out3`, `cmp` fell after the share window at ss, `fired` latched, and no ramp ran. `eq` now resets `out2` and `out3` as well, and the `fired` latch clears from `share_c`, which ends two gates after `share`.
- At ss, 1.62 V and 105 C the reset still waited for the share switch to pull the ramp below `vth`, and `cmp` fell up to 181 ps after the share window closed (phase generator notes). Cutting `out3`'s pull-down with a low-Vt NMOS on `share_b` did not open it, because `out2` falling kicked that device's source under VSS, and `share_b` itself came too late on the slow edge of `share`. The cut is now standard-Vt on `hold_b`, and `out3`'s reset PMOS went from 0.84 to 5 um. A first cut of it with a 4 um `MO3S` and a 2.4 um `cmp` pull-down slowed the comparator by 22 ps at ff, 105 C, and `transfer` read a hold level of 0.251 V there against 0.25 V. An 8 um `MO3S` and a 1.8 um pull-down took 12 ps of it back; moving the `out2` reset onto `share` itself instead was slower still.
- An NMOS pull-down to `vcas` (0.7 V at ff) with a 1.45 V gate conducts only near the top of `ramp_on`, so the hand-over was slow, `com` rose and the ramp ran up to 20 % fast at ff. A PMOS helper from `vcas`, a wider NMOS pull-down and a faster ramp gate fixed it, with MDUMPP at L = 0.4 um. A NOR-gated pull-down, a self-timed dump release and a second local buffer each made it worse.
- With `vcas` pulled to VDD in power-down and the drivers on VDDT, which the regulator pulls to VSS, the drivers' PMOS junctions to `vcas` were forward-biased into their well, and `powerdown` read 95 uA at ff. `vcas` is now pulled to VSS (0.068 uA at ff).
- At ss, 1.62 V and 105 C the follower's sink (then W = 1 um, L = 2 um) could not take the follower's bias and the drivers' charge: its gate `vcas_loop` sat 70 mV under `vdda`, `vcas` rose 60 mV over `vcas_ref`, and the delay still drifted by -35 ps/us after 12 cycles. Under 10 mV of 10 MHz ripple `vcas` moved 6.4 mV with a 32 degree lead, the output mirror's source-drain voltage 4.6 mV, and the ramp current 0.27 % (scratch core-level ripple deck: the ramp core, its phase generator and regulator with ideal bias sinks and a stiff reservoir, ripple on the core's VDD alone, schematic). At W = 2 um the loop regulates there (`vcas` on `vcas_ref`, drift -4.5 ps/us) and the whole circuit's `ripple` at that crossing reads 7.38 ps (CI run; 7.32 ps with W = 4 um, scratch run). At W = 4 um the loop rang: code 0 of `transfer` at ss, 1.98 V, -40 C still moved 0.2 LSB between its last two cycles, and the core deck showed a ring of 0.9 ps decaying over some ten cycles. L = 1 um at W = 2 um and L = 0.5 um at W = 1 um rang longer still, alternating cycle by cycle.
- Two other cuts at the ramp core's supply sensitivity at ss, 1.62 V, 105 C were tried in the core-level deck and not kept. A lower `vcas` diode drop (`MCASD` at W = 1.25 um) gave the steering device more room at the top of the ramp, and the whole circuit read 6.49 ps of ripple, with the W = 4 um sink, but `transfer` at ff read a hold level of 0.2513 V and a span of 0.998 ns. Cascodes on the comparator's second-stage PMOS (their gate on `vcas`, or on an ideal source 0.75 V under `vdda`) slowed the crossing-to-`cmp` time from 0.51 ns to between 0.63 and 0.96 ns and raised the ripple, because those mirrors' own output conductance sets part of `out2`'s drive.
