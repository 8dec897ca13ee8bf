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

`vcas` must be stiff, because each falling gate edge dumps the charge of a steering gate into it. By estimate (gate area times 8.5 fF/um2 times 1.3 V) that is about 55 fC, or about 27 uA on average at 250 MHz. A long PMOS diode at 10 uA sets `vcas_ref` about 1.3 V under VDD, which tracks the source's own gate drive over the corners. A flipped voltage follower (NMOS follower with a standard-Vt sink, W = 1 um, L = 2 um) copies `vcas_ref` to `vcas` with low output resistance and sinks the driver charge, and 1.8 pF of PMOS gate decouples it. A plain diode with a current sink would let the driver charge shift `vcas`, and a PMOS follower does not fit at ss, where `vcas` is only 0.27 V.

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
| MBST | pfet_01v8, 2 / 0.15, n-well on `top` | joins `top` to `boost` while `xg` is low |
| MXNA, MXNB | nfet_01v8_lvt, 1 / 0.15, in series | pull `xg` to `bot` while `share` and `on` are high, so MBST sees exactly the capacitor voltage |
| MXP, MXPH | pfet_01v8, 0.42 / 0.15 | hold `xg` at VDD, MXP from `share` (fast at turn-off), MXPH from `on` (until MXNA takes over) |
| MCAS, MOFF | nfet_01v8_lvt, 2 / 0.15 and 1 / 0.15 | pull `boost` to VSS while `share_b` is high; the cascode gate on VDD keeps MOFF within VDD |
| MONP, MONN | pfet_01v8 and nfet_01v8, 1 / 0.15 | `on` = NOT `share_b` |

The cell keeps its ports (VDD, VSS, `share`, `share_b`, `ramp`, `vres`), so `ramp_core` is unchanged apart from the cell's content. The standard-Vt PMOS see a gate at VDDT (about 0.1 V under VDD) as off, and in power-down (`share` and `share_b` clamped to VSS) every path from VDD ends in an off standard-Vt or low-Vt NMOS, so no low-Vt PMOS leaks from VDD. The power-down current has not been simulated with this cell.

The cycle at the share switch:

1. `share` rises. MXP lets go of `xg`. `share_b` falls one gate later and releases the `boost` pull-down and MBOT.
2. `on` rises, MXNA and MXNB pull `xg` to `bot`, MBST opens, and `top` charges `boost`. MIN then puts `vres` on `bot`, and `boost` settles at about `vres` + 0.9 VDD.
3. `share` falls at CLK rise. MXP pulls `xg` up and MBST closes. `share_b` rises, the cascode pulls `boost` to VSS and opens the switch, and MBOT pulls `bot` down, so `top` returns to VDD.

We use VDD to charge the capacitor and not VDDT. The 20 mV ripple on VDD moves the gate drive by about 18 mV, which changes the injected charge by about 0.1 LSB at most, and charging from VDDT would draw about 10 uA of code-dependent current from the timing rail.

The MIM ramp capacitor is 9.05 um square. With the 8 um switch in place of the 24 um switch and its 12 um dummy, the ramp node totals 185.6 fF at tt, 209.6 fF at ss and 163.1 fF at ff.

### Share switch figures

From `signoff sim signoff/jamtic.toml share` at each corner (schematic, one scratch run a corner). The testbench drives the ramp core with the real phase generator, DAC buffer and timing supply filter, codes 0, 128 and 255 for six cycles each, and measures the last cycle:

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| `share_settle_lsb` | 0.1 | 0.071 | 0.069 | 0.097 |
| `bootstrap_stress_mv` | 50 | 116.7, unmet | 144.0, unmet | 87.5, unmet |
| `share_injection_lsb` | 0.1 | 0.013 | 0.001 | 0.035 |
| `switch_gate_peak_v` (above VDD) | | 0.585 | 0.617 | 0.548 |
| `preamp_rest_mv` (code 0 / code 255) | 1 | 8.7 / 2.7, unmet | 9.2 / 3.8, unmet | 13.8 / 3.5, unmet |
| `lsb_mv` at the ramp | | 1.966 | 1.946 | 1.984 |
| `vstart_bend_lsb` | | 0.99 | 2.35 | 0.19 |
| CPU time (s) | 180 | 117 | 111 | 114 |

The settling figure is mostly tracking lag. The ramp settles to within a few tenths of a mV of `vres` in about 0.3 ns, and then follows the recovering reservoir about 20 ps behind it. The lag is proportional to the reservoir's slope and so nearly linear in the code.

The injection is read as the change of `ramp` minus `vres` from the share falling edge to the `ramp_on` rising edge, so it contains the steering kick that starts within that time as well. It is 3.4 to 7.2 mV over the corners and codes.

The preamp rest is read against two more ramp cores in the testbench, held static just below and just above the expected start voltage, interpolated at the measured one. The preamp is still 9 to 14 mV from rest at code 0 when `ramp_on` rises. The switch opens only about 0.1 ns before `ramp_on`, and the injection step reaches the preamp input inside that time.

`vstart_bend_lsb` is the start voltage of code 128 against the line through codes 0 and 255, as taps of 0.739, 0.4685 and 0.200 V give them. It carries no row. It holds everything between the tap and the ramp start (buffer, sharing, injection and the hold level), and we have not separated these. Runs with a smaller ramp capacitor (8.65 um) read 1.09 LSB at ss, so it depends on the ramp slope, which points at the hold level.

### ramp_cv

From `ramp_cv` on a scratch copy of the testbench with the comparator's new `eq` port tied to VSS (the testbench itself does not run, see below):

| Corner | delta_ff | ramp_node_ff |
|---|---|---|
| tt | 3.39 | 185.6 |
| ss | 3.80 | 209.6 |
| ff | 3.25 | 163.1 |

The switch's n+ junction on the ramp is now small, so the figure is mostly the steering drain (about +2.9 fF) and the comparator gate (about +1.4 fF) rising with the ramp, against about 1 fF lost in the switch. By (dC/C) x 255/8 it bends the transfer by about 0.58 LSB at tt. A balancing junction must now lose capacitance as the ramp rises: an n+ to p-substrate diode on the ramp, which at about 1 fF/um2 (zero bias) loses roughly a quarter of its capacitance from 0.2 to 0.8 V, so about 13 um2 would cancel 3.4 fF. It would add about 13 fF to the node, which the MIM capacitor would give back.

### Design failures met

- A first cut with a 5 um switch left the ramp 0.17 LSB from `vres` at tt and 0.15 LSB at ss, because the ramp trails the recovering reservoir by its time constant. The switch is now 8 um.
- With `xg` pulled to `bot` by one NMOS gated by `share`, `xg` fell while `share_b` still held the `boost` pull-down on, so MBST and the pull-down fought and drained the capacitor. The `on` inverter now holds MXNA off until `share_b` has fallen.
- `boost` takes its first charge from the floating capacitor before MIN conducts, so `top` and `bot` fell together and `bot` reached -0.44 V at ss. MXNB and MXNA then saw up to 0.26 V over VDD. A second inverter that held MBOT on a little longer removed the dip, but its weak output was pushed 0.2 V over VDD by its own input. CBOT (about 70 fF) on `bot` now holds the dip to about -0.1 V.
- With CBOT, a weak MBOT (W = 0.84 um) let `top` stay near 1.9 V after `boost` had fallen at turn-off, so MCHG saw 0.3 V over VDD. MBOT is now 4 um.
- With `xg` held only by MXP, it floated once `share` rose and was kicked to 0.19 V over VDD at ss by the `on` edge. MXPH now holds it until MXNA conducts, which brought the peak to 0.14 V over VDD. The rest is open.

### Open items at the share switch

- `bootstrap_stress` is unmet at every corner. The largest term is MBST's gate to drain while `boost` is still at VSS: `xg` is pushed about 0.14 V over VDD at `share` rise by the edges coupled through MXP, MXNA and the `on` inverter, and `boost` dips about 0.05 V below VSS through MOFF's overlap. MCHG at turn-off and MXNA near the `bot` dip follow at about 0.06 to 0.12 V.
- `share_settle` holds at ff with little margin (0.097 LSB), because the ff share window ends while the reservoir still recovers quickly. A wider switch would cut the lag in proportion.
- The switch opens only about 0.1 ns before `ramp_on` rises at ss, because `ramp_on` follows `share` by one gate in the phase generator of this tree.
- `vstart_bend_lsb` is 2.35 LSB at ss and has not been traced.
- The internal nets of the cell carry no wire-load estimate, and the MIM bottom plate's capacitance to the substrate is not in the kit model.

## Comparator

The preamp is a low-Vt NMOS pair (W = 2 um, L = 0.15 um) on a 40 uA tail, with diode loads. A 5 uA bleeder on each load keeps it from starving while the ramp is far below `vth`. The second stage mirrors both loads at twice their current into a push-pull node (`out2`), and an inverter on VDDT drives `cmp`. The pair is as small as the tail allows: at ss, -40 C the tail node sits at 0.12 V at the crossing (a 1 um pair left only 0.08 V). Four NMOS gates of W = 10 um, L = 5 um decouple `vth` with 1.5 pF.

## Power-down

With en low and enb high the header opens, the bias nodes are pulled off, `vcas` goes to VDD (both steering devices off), and `cmp` is held low. The core leaks 0.85 nA at ff, 105 C, 1.98 V (scratch power-down run, schematic).

## Measured figures

`ramp_cv` (signoff sim, schematic). The ramp is held by a source at 13 points from 0.2 to 0.8 V in the ramp-phase state and the capacitance is read from a 100 MHz AC current:

| Corner | delta_ff | ramp_node_ff | ramp_current_ua | current_change_pct | com_shift_mv |
|---|---|---|---|---|---|
| tt | 3.41 | 186.2 | 76.56 | 0.19 | 22.4 |
| ss | 4.67 | 206.5 | 74.64 | 0.34 | 22.1 |
| ff | 3.07 | 166.5 | 77.94 | 0.08 | 22.5 |

The run takes 1.9 CPU seconds at tt.

Block testbench (scratch, `build/work/ramp/blk.sp`, schematic, ideal supplies, `ramp_on` from a kit NOR2 of `share` and `cmp`, reservoir as 1 kOhm and 4 pF, third cycle). The delay is from `ramp_on` rising to `cmp` rising. The reservoir source is set to 0.20, 0.50 and 0.77 V, the reservoir settles at about 0.24, 0.53 and 0.79 V because of the share current in the 1 kOhm, and the slope is taken against the settled values:

| Corner | delay at vstart 0.20 / 0.50 / 0.77 V (ps) | slope (ps/V) | largest residual of a line fit (ps) | middle point against the end-point line (ps) | ramp at 0.9 V to cmp (ps) |
|---|---|---|---|---|---|
| tt | 2078 / 1421 / 826 | 2299 | 1.1 | +1.7 | 356 / 356 / 352 |
| ss | 2253 / 1573 / 938 | 2421 | 7.0 | +10.5 | 381 / 381 / 381 |
| ff | 1990 / 1338 / 767 | 2240 | 5.4 | -8.2 | 343 / 343 / 335 |

At tt the slope is 5.1 ps per 2.235 mV LSB. The supply current at tt is 282 to 317 uA (VDD and VDDT, including the bench's 10 uA bias source), and `vth` moves 0.26 mV peak to peak each cycle. One run of the three start voltages takes about 40 CPU seconds.

## Open items

- `ramp_cv` misses its 0.5 fF limit at every corner (3.1 to 4.7 fF). The share cell loses 6.9 fF from 0.2 to 0.8 V at tt (n+ junctions of the 24 um switch and the fading channel of the dummy), while the steering drain gains about 2.9 fF and the comparator input about 1.4 fF at the top. A p+ balance junction of 16 um2 brought the figure to 1.8 to 2.1 fF, but it made the delay line worse (tt +3.9 ps, ss +13.3 ps at the middle), because the share injection bends the delay the other way. We left it out.
- The delay is not straight enough at ss and ff (about 2 LSB at the middle). At ss the cause is the share switch. Its injected charge, after the dummy, falls from 11 mV to 0 over the code range and bends by 3.2 mV at the middle (scratch injection run), because the switch nears cut-off at the top of the range. At ff the comparator fires 8 ps early at vstart 0.77 V, because the pair is already partly on 0.11 V below `vth` at 105 C. A constant-Vgs (bootstrapped) share gate would remove both the ss on-resistance problem and most of the injection bend, but it changes the share switch interface and needs a review first.
- `vth` kickback is 0.26 mV peak to peak against the 0.1 mV aim, with 1.5 pF and a 3 kOhm source.
- The supply current is 280 to 320 uA at tt (with the bench's 10 uA bias source) against a budget of about 205 uA. The second stage takes up to 100 uA and the `vcas` generator 30 uA.
- The comparator delay is 340 to 380 ps. Code 255 at ss reaches `cmp` 2.25 ns after `ramp_on`, before the phase generator's own delays.
- With 20 mV peak to peak at 10 MHz on VDD (VDDT and `vth` clean, vstart 0.5 V, 26 cycles after settling, scratch ripple run), the delay moves 2.8 ps peak to peak at tt, 4.8 ps at ss and 1.9 ps at ff, against 3 ps for the ramp current and the comparator front end together. At ss 4.0 ps of it is already in the ramp crossing, so the current source is the part to fix. Held at 0.5 V without switching, the ramp current moves only 0.12 % peak to peak (about 1.8 ps), so most of it comes from the switching kicks on `vcas` and `vdda` meeting the ripple. Longer `vcas_ref` sinks and decoupling on `vcas_ref` or `vbn` were tried and did not help.

## Design failures met

- A `vcas` diode of L = 4 um gave `vcas` = 0.14 V at tt, so the steering device worked as a switch in triode and the ramp current fell 1.4 % over the swing. The diode was resized for the cascode level.
- With a diode and current sink as the `vcas` generator, the driver charge (about 27 uA by estimate) would have to come out of the diode current and would shift `vcas`. A PMOS follower shunt was tried next. It cannot hold 0.27 V at ss, and with its pull-up current taken from the ramp mirror the circuit had a second operating point with `vbp` at ground. The flipped NMOS follower with its bias from `ib_cmp` replaced both.
- The ideal 10 uA sink on `ib_ramp` let the operating point find `ib_ramp` at -307 V. The testbenches model the sinks as kit NMOS mirrors.
- A comparator with a mirror-loaded preamp took 0.7 ns to fire, because the high-impedance preamp output had to slew 0.9 V on 20 uA. Diode loads with bleeders and a push-pull second stage brought it to about 0.35 ns. Cross-coupled loads made it slower and added Miller capacitance on the ramp.
- The first steering drivers had equal pull-up and pull-down. `g_dump` rose faster than `g_ramp` fell, both devices were briefly off, `com` jumped 70 mV at ramp start, and the ramp ran up to 38 % fast over its first 0.5 ns. That bent the crossing time by about 10 ps at tt, because code 0 crosses inside the transient. Weak pull-ups and strong pull-downs cut the jump to about 30 mV, and the bend to under 1 ps.
- The first power-down run drew 5 uA at ff, 105 C. Low-Vt PMOS with zero gate drive leak about 0.65 uA per um there, and pull-ups to VDD on p+ drains in the `vdda` well forward-biased them. The header, pulls to `vdda` and a standard-Vt output header brought it to 0.85 nA.
- At 1 MHz the `ramp_cv` reading at ff was 20 fF, because slow bias loops of the comparator act as capacitance. At 10 and 100 MHz it is 2.8 to 3.1 fF, and the bench reads at 100 MHz.
