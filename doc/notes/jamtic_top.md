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
The settled delay of a code is the mean of its last two cycles. The first three cycles after
the operating point are left out while the logic states resolve.

## Accuracy

One LSB is about 5 ps, and ngspice's default tolerances leave several picoseconds of
numerical error on a whole-circuit delay. The fixture therefore sets `.options klu
reltol=5e-5 trtol=2` for every bench that includes it; the ramp core's fixture keeps reltol =
1e-4 and trtol = 3 (see below).
KLU costs about half of what Sparse does for the same points. It is not used for `.noise`,
and `jitter` does not include the fixture. The configuration's `method=gear` stays.

The setting comes from scratch runs of the whole circuit at tt, 45 ns at code 0 from the
operating point, compared cycle by cycle from the third cycle on against a run at reltol = 1e-5
(8426 points, 424 s):

| Setting | Largest difference | Time points | Analysis time |
|---|---|---|---|
| reltol 1e-4 | 1.26 ps | 3559 | 216 s |
| reltol 5e-5 | 0.26 ps | 4618 | 275 s |
| reltol 2.5e-5 | 0.18 ps | 5981 | 328 s |
| reltol 1e-4, trtol 3 | 0.18 ps | 4894 | 297 s |
| reltol 1e-4, trtol 1 | 0.11 ps | 7366 | 368 s |
| reltol 1e-4, trapezoidal | 0.46 ps | 2550 | 170 s |

Most of the error is the step control, not the Newton tolerance, so trtol buys accuracy more
cheaply than reltol. With trtol = 3 the three runs that `numerics` compares (KLU, KLU at half
the reltol, Sparse) differed by at most 0.20 ps in the same scratch run.

The `numerics` bench shows that the setting is good enough. It runs codes 0 and 255 (8 and
10 cycles) three times in one deck: KLU, KLU at half the reltol, and Sparse. `diff_lsb` is
the largest delay difference between any two of the runs over the compared cycles, in the
smaller LSB of the two, where each run's LSB comes from its own settled code-0 and code-255
delays. `solver_lsb` and `half_reltol_lsb` give the two parts. The solver pair shows the
cycle-to-cycle scatter that INL sees, and the halved tolerance shows a bias that moves the
span. The own row holds `diff_lsb` to 0.1 LSB.

With the regulated rail, trtol = 3 no longer held the row: the CI run of the circuit with the
2 um MXNA read 0.102 LSB at tt, and a scratch run at ff 0.102 LSB, nearly all of it KLU at half
the reltol reading code 255 about 0.35 ps early in its last cycles. Three settings were run
through `numerics` at every corner (scratch copies, `signoff sim`, schematic, one thread each,
ten runs sharing the machine):

| Setting | tt | ss | ff | KLU run at tt: points, iterations |
|---|---|---|---|---|
| gear, reltol 1e-4, trtol 3 (before) | 0.102 LSB (CI) | 0.082 LSB | 0.102 LSB | 7611, 39512 (at ff) |
| gear, reltol 1e-4, trtol 2 | 0.047 LSB | 0.066 LSB | 0.081 LSB | 8842, 44714 |
| gear, reltol 7e-5, trtol 3 | 0.091 LSB | 0.078 LSB | 0.096 LSB | 8683, 44582 |
| trap, reltol 7e-5, trtol 3 | 0.070 LSB | 0.147 LSB | 0.084 LSB | 6224, 33171 |

The halved-reltol run of each setting is the largest part at every corner except trap at ss,
where KLU at half the reltol read code 255 up to 0.61 ps early. Trapezoidal integration costs
0.74 times the iterations of gear at trtol 2 but misses the row at ss, so gear stays, and the
fixture takes trtol = 2 for about 1.17 times the points of trtol = 3. The ramp core's fixture
keeps trtol = 3: `numerics` measures the whole circuit only, and the core benches' rows were
set at trtol = 3 (ramp core notes).

Note that ngspice reloads the deck's options on `reset`, and an `option` given before it is
lost. Each run of `numerics` therefore sets its option after `reset`. Sparse cannot be
switched back to KLU in the same deck, so the Sparse run comes last. The post script checks
the solver line that ngspice writes for every analysis (KLU, KLU, SPARSE) and fails on two
identical runs.

The first four cycles of each run are left out of the comparison. They settle from the
operating point, which no figure uses, and there the runs differ most.

With the share delay on the timing rail and the comparator's early reset the row no longer
held at tt: 0.124 LSB (0.060 before), 0.073 at ss and 0.106 at ff (CI run). At tt it is all
KLU at half the reltol. In the first CI run of that change (0.137 LSB) the halved reltol read
code 255 0.1 to 0.35 ps early once settled and 0.63 ps early in the second cycle after the step
from code 0, while KLU against Sparse stayed within 0.2 ps. The part that moved has not been
split; the shorter share window at tt (about 0.78 ns against 0.85 ns) is one candidate, since
the ramp is still far from the reservoir at the end of the window right after the step. In a
scratch `signoff sim` run of the same circuit (0.1236 LSB) KLU at half the reltol read every
cycle 0.09 to 0.56 ps early, most in the cycle after the step. The fixture now runs at reltol
5e-5 and `numerics` halves it to 2.5e-5, for about 1.3 times the points (12032 against 9291
for the KLU run at tt). The CI run of the widened `vcas` follower sink reads 0.048, 0.028 and
0.062 LSB at tt, ss and ff; with a 4 um sink scratch runs had read 0.050, 0.033 and
0.072 LSB.

## Benches

Every whole-circuit bench is sized in clock cycles. The run starts from the operating point
at the first code of its schedule. `tools/code_schedule.py` writes initial conditions that
hold the code register at that code (without them the register's latches settle in any
state, and at code 0 the reservoir started near 0.38 V and took about 60 ns to arrive). Each
post script checks that the register outputs hold the Gray code of the first code at the first
CLK rise, because ngspice ignores an initial condition on a node that no longer exists. VDDT
starts at the regulator's unloaded level, about 57 mV above its loaded one, and comes down
over about 12 cycles once the clock runs (regulator note), so every whole-circuit bench holds
its first code for 12 cycles and `ripple` starts its sine after them.
Note that the register takes a new code at the first CLK fall after it is applied (its clock
`clk_code` rises at the CLK fall), and the delay then settles over several cycles, because the
reservoir and the selected tap settle by only part of what is left each cycle (DAC notes).

| Bench | Cycles | Stimulus | Figures |
|---|---|---|---|
| `transfer` | 75 | codes 0, 1, 64, 127, 128, 192, 254, 255 (12, 9, 10, 10, 7, 10, 10 and 7 cycles) | `errors`, `span_ns`, `lsb_ps`, `unsettled_codes`, `power_mw`, `stop_margin_ns`, `hold_level_v`, `crossing_to_cmp_ns`, `rail_shift_mv`, `rail_ua_codeN`, `rail_change_ua` |
| `inl` (`make long`) | 366 | code 0 for 14 cycles, then the other 32 test codes for 11 cycles each, and one cycle to finish the last | `inl_lsb`, `inl_signed_lsb`, `lsb_ps`, `settle_change_lsb`, `settle_rail_mv` |
| `numerics` | 3 x 18 | code 0 for 8 cycles, then 255 for 10 | `diff_lsb`, `solver_lsb`, `half_reltol_lsb`, `lsb_ps` |
| `wakeup` | 2 x 140 | wake-up at code 0 and at code 255 | `settle_ns`, `settle_code0_ns`, `settle_code255_ns` |
| `ripple` | 62 | code 128, 10 mV at 10 MHz on VDD from 49 ns | `delay_pp_ps`, `sine_amplitude_ps`, `drift_ps_per_us`, `fit_residual_rms_ps` |

On the binary tree a step that toggled its lowest level (codes 0 to 1 and 254 to 255) kicked
the string, and at ss the delay dipped by up to 15 ps and recovered over about five cycles, so
`transfer` holds those codes for at least seven cycles. Codes 64, 127, 192 and 254 follow steps
of about 64 codes. On the one-hot selection they moved by 0.24 to 0.63 LSB between their last
two of eight cycles at ss (the reservoir and the tap's own tail, DAC notes), so they now hold
ten.

`errors` counts the cycles without exactly one OUT edge, the cycles with a wrong OUT_DIV2
toggle, and the code steps whose settled delay does not rise. A code takes part in that check
only once its last two cycles agree within 0.2 LSB; a code that has not settled is left out and
counted in `unsettled_codes`, but a pair of codes one apart (0 and 1, 127 and 128, 254 and 255)
with an unsettled member counts as an error. Power is the mean over the last four cycles at
code 128. `crossing_to_cmp_ns` is the longest time from the ramp crossing `vth` to `cmp` rising
through half of VDDT over the last two cycles of each code. `rail_shift_mv` is the largest
difference of the cycle mean of VDDT between the codes, each taken over the code's last cycle,
and `rail_ua_codeN` the mean current of the regulator's pass device over the same cycle.

The stop of a cycle is the fall of `ramp_on` and the share start is the rise of `share`,
both at half of VDDT, the rail they swing on (read from the same run). OUT also swings on
VDDT, but its delay is read at VDD/2 like CLK, because the user's receiver sits on VDD and
switches there. `stop_margin_ns` is the smallest share start minus stop over all cycles, so a
ramp that the share window cuts off gives a negative figure. `hold_level_v` is the highest
level of `Xramp.ramp` over `vth` between the stop and the share start, over all cycles. A
cycle without a `ramp_on` pulse (a skipped ramp) has no stop and is already counted in
`errors`.

In `inl` a code counts as settled when its last two cycles differ by at most 0.05 LSB and the
cycle mean of VDDT moved by less than 0.05 mV between them, and the bench fails otherwise (the
rule was 0.1 LSB, without the rail, until the one-hot selection). After an 8-code step the first circuit's delay moved by about 18,
11.5, 5, 1.7 and 0.3 ps in the following cycles, so each cycle takes at most about a third
of what is left. At 0.1 LSB between the last two cycles, the rest is then about 0.05 LSB and
the mean of the last two stays within 0.1 LSB of the settled value. Six cycles a code were
meant to be enough for that.

They are not for this circuit. In the three runs with the clock-free ramp gate (`make long`,
tt, ss and ff, about 87 CPU-minutes each) the step of 8 codes reached the delay over two
cycles (about 16 and 14 ps at tt, 12 and 20 ps at ss) and then settled by about half of what
was left each cycle, so the last two cycles of a code still differed by a median of 0.19 LSB
at tt and ff and 0.27 LSB at ss, and every run failed the rule. At ss code 0 was still moving
by 7 ps a cycle after its 11 cycles from the operating point. The slow parts are the reservoir
(R_iso times C_res, 4 ns) and, at ss, the tree path (see the DAC notes). Read from the last
cycle of each code, unsettled, the endpoint fit gave 1.69 LSB at tt (a bow highest near code
112), 4.47 LSB at ss, where the unsettled code-0 endpoint tilts the whole line, and 0.87 LSB at
ff. The ramp core alone bends by 0.29 LSB (`core_linearity`, tt), so most of the bow comes
from the DAC side and from the unsettled ends.

Those runs, and a later one at ss with 25 cycles at code 0 (2.11 LSB, nearly settled), also
started the timing rail 40 mV or more above its loaded level, so every code's delay carried a
drift of the rail (see the design failures below). Taken out with the fitted rail and the
measured -1.2 ps/mV, the ss run leaves about 1.5 LSB, a bow highest near code 175 that falls
steeply over the top 60 codes (an estimate from its waveform, not a run). The deck now starts
at the loaded rail and the first code, and holds code 0 for 12 cycles. Its ss run (`make long`, 333
cycles) settles by the rule, at most 0.077 LSB between the last two cycles of a code, and reads
1.43 LSB with an LSB of 5.18 ps, the bow of the estimate above. The tt and ff runs of the same
deck settle too and read 0.84 LSB (highest near code 159) and 0.29 LSB.

Split by segment, that bow was the timing rail (design review, F26): where `cmp` came close to
the share start, the timing gates drew less, the RC rail rose and the gate path sped up. On the
regulated rail the same deck at ss reads 0.34 LSB (a copy of `inl` that also saves `ramp_on`,
`ramp`, `vth`, `cmp`, VDDT, `vdac` and `vres`, `signoff sim` at ss, schematic, the circuit
with the 2 um MXNA, the fixture still at trtol 3; 9779 s of analysis for 128494 points). It
settles by the rule (at most 0.083 LSB between the last two cycles of a code), with an LSB of
5.21 ps. Each segment is the mean of the last two cycles of a code, fitted end to end like the
delay:

| Segment | Largest INL | Where |
|---|---|---|
| CLK rise to `ramp_on` rise | -0.045 LSB | code 80 |
| `ramp_on` rise to the crossing of `vth` (ramp time) | +0.450 LSB | code 120, a smooth bow |
| crossing to `cmp` rise | -0.157 LSB | code 128, a bow of the other sign |
| `cmp` rise to OUT rise | +0.044 LSB | code 56 |
| CLK rise to OUT rise | +0.344 LSB | code 88 |

The gate path (CLK to `ramp_on` and `cmp` to OUT) is flat within 0.05 LSB, against 0.85 LSB on
the RC rail, and VDDT moves by 0.037 mV over the 33 codes (6.8 mV before). The start voltage
falls by 14.95 to 15.29 mV each 8 codes and stays within 0.4 mV (0.21 LSB) of its end-to-end
line. What is left is the ramp core's own bend (0.37 LSB at
ss on `core_linearity`), part of which the comparator's crossing time takes back. The tt and ff
runs of that circuit were not made.

On the one-hot selection `inl` holds each code eleven cycles under the rule of 0.05 LSB and
0.05 mV. Three `make long` runs (one ngspice thread each, with the machine loaded by a CI run,
about 4900 s of analysis and 170,000 points a run) read:

| Corner | INL, endpoint fit | Codes over the settling rule | Largest change between the last two cycles |
|---|---|---|---|
| tt | 0.171 LSB | 3 | 0.056 LSB |
| ss | 0.154 LSB | 2 | 0.075 LSB |
| ff | 1.091 LSB | 22 | 0.123 LSB |

So no run passes the bench's rule, and the figures are those of the runs as they stand (the
mean of the last four cycles gives 0.168, 0.163 and 1.080 LSB). At ff the change between the
last two cycles no longer falls below about 0.06 LSB, the size of the `numerics` figure there
(0.08 LSB), so more cycles would not help. The ff INL bows by -1.09 LSB with its deepest
point near code 90, a start voltage near 0.55 V. Its parts have not been split yet; the ramp
node capacitance change of 3.05 fF at ff alone bends the line by about 0.55 LSB by the rule of
the plan's budget.

`wakeup` raises EN at 1.5 ns while CLK is high, with the reservoir at 0 V and IBIAS ramping
from 0 to 10 uA over the next 50 ns. The settling time is measured from EN to the end of the
last cycle whose delay is missing or more than 1 LSB from the mean of the last three cycles.
The run must go on for at least 100 ns after that, or it fails as unsettled. A run of 140
cycles can show up to about 460 ns, and a slower design needs a longer run.

`ripple` fits an offset, a linear drift and a 10 MHz sine to the delays of the two ripple
periods by least squares. `delay_pp_ps` is the peak-to-peak of the delays once the offset and
drift are taken out, and `sine_amplitude_ps` is the fitted amplitude. A residual well above
the numerical scatter means that something other than the ripple moves the delay.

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
  VDDT starts at VDD and droops with a 40 ns time constant once the clock runs. The first
  benches set VDDT at VDD less 0.103 V (less 0.114 V for each volt of VDD above 1.8 V), a fit
  to the `phase_gen` block testbench. In the present circuit the timing gates draw more, and
  code-0 runs of 160 to 200 ns settled 42, 40 and 97 mV lower at tt, ss and ff (exponential
  fit of the cycle means, scratch runs). The delay follows VDDT by -0.47, -1.2 and -0.32 ps/mV,
  so `inl` at ss still found code 0 rising by about 0.9 ps a cycle after 25 cycles, and every
  bench measured its first codes on a drifting rail. For a while `benches/start_state.inc`
  started both timing rails at fitted levels. The regulated rail replaced that: `vddt_reg`
  holds VDDT at the same level at every load, and from the operating point it comes within
  0.1 mV in about 12 cycles (it starts about 57 mV high, being slow at light load), so
  `transfer` and `inl` hold their first code, and `ripple` its clean supply, for 12 cycles, and
  the start state file is gone.
  The code register still starts at the first code, and each post script checks it.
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
- **Code 0 and 1 missed edges at ss.** The first circuit's `transfer` at ss had 19 cycles
  without an OUT edge at codes 0 and 1. On the nodes the rail-driven share switch was below
  threshold at -40 C, the ramp stayed above `vth`, `cmp` stayed high and `fired` skipped the
  next ramp. With the bootstrapped switch and the comparator resets, `transfer` has no errors
  at tt, ss and ff.
- **The INL and wake-up benches do not fit CI.** A whole-circuit cycle costs 25 to
  30 CPU-seconds at reltol = 1e-4 with eight runs sharing the machine, so eight `inl` runs of
  205 cycles and three `wakeup` runs of 280 cycles alone would take over two hours of wall
  time. Both benches moved to `benches/long.toml`, run by `make long`, and their rows stand in
  `signoff/pending`.
- **The first wake-up deck was too short.** 100 cycles a code left only 60 ns of settled delay
  after the 336 ns it showed at tt, under the 100 ns the post script asks for. The deck now runs
  140 cycles a code. On the circuit before the ramp gate change it read 343.6, 287.7 and
  387.6 ns at tt, ss and ff (the later of codes 0 and 255; code 0 at 311.6, 267.7 and
  343.6 ns), about 95 CPU-minutes a corner (`make long BENCH=wakeup`). On the final circuit the
  code-255 halves read 339.6, 291.7 and 383.6 ns, judged with the LSB of the CI transfer run.

## Supply ripple by path

The `ripple` figure splits cleanly by supply path. In a scratch copy of the top level each
block's VDD pin is its own port. One group at a time takes the rippled VDD (10 mV amplitude at
10 MHz), the rest a clean copy at the same DC level, and the 10 MHz sine of the delay is fitted
as in `ripple`. The run below is at ss, code 128, on the circuit with the regulated rail, the
new comparator and the 1 um MXNA (scratch runs of the `ripple` deck through `signoff sim`,
schematic). The share switch's MXNA went to 2 um after these runs.

| Path | Amplitude | Phase | Before the regulated rail |
|---|---|---|---|
| the tree's VDD (select drivers and PMOS n-wells) | 7.00 ps | -173 deg | 7.0 ps |
| the regulator's VDD, the only way into VDDT | 0.35 ps | 171 deg | 3.6 ps (the RC rail) |
| the ramp core's VDD | 2.43 ps | -150 deg | 2.7 ps |
| buffer, phase generator and code register | 0.50 ps | 21 deg | 0.6 ps |
| sum of the parts as phasors | 9.11 ps | -168 deg | 11.1 ps |
| whole, ripple on every path (`ripple`) | 9.20 ps (19.6 ps peak to peak) | -168 deg | 11.25 ps (22.8 ps) |

The regulator took the timing rail's part from 3.6 to 0.35 ps. The tree's VDD is now more than
three quarters of the whole, through `vdac`, which the select drivers and the PMOS n-wells move
by capacitive coupling into the string. The one-hot selection off the raw supply, with its
wells on a quiet rail, is the fix for that part.

The same split on the one-hot selection (the selection's VDD feeds only its decoder filter),
again at ss, code 128, schematic, with the same scratch top level through `signoff sim`
(853 s of analysis for the selection's run):

| Path | Amplitude at ss, selection | Peak to peak | On the binary tree |
|---|---|---|---|
| the selection's VDD (decoders behind 5 kOhm and 10 pF) | 0.16 ps | 0.60 ps | 7.00 ps |
| the regulator's VDD | 0.29 ps | 0.78 ps | 0.35 ps |
| the ramp core's VDD | 2.41 ps | 4.94 ps | 2.43 ps |
| buffer, phase generator and code register | 0.50 ps | 1.31 ps | 0.50 ps |

The selection's part fell from 7.0 to 0.16 ps: no switch well sits on the string, and the
select lines carry VDD's ripple about 10 dB down onto NMOS gates that touch a string four times
stiffer than before. The ramp core's VDD is now the largest part.

Slow transistors at 1.62 V and 105 C give the largest figure of all. The split below is at
that crossing, code 128, on the circuit with the share delay on the timing rail and the first
cut of the comparator's early reset (4 um `MO3S`, 2.4 um `cmp` pull-down; scratch runs of the `ripple` deck through `signoff sim`,
schematic; the code register's and the buffer's parts were not run). The phase is that of the
fitted sine. Inside the ramp core some nodes cross from the rippled group to the clean one (the
`ib_cmp` mirror gate, `en`), so those three parts are less clean than the others, and they add
to 3.14 ps against the core's 3.71 ps.

| Path at ss, 1.62 V, 105 C | Amplitude | Phase |
|---|---|---|
| the regulator's VDD | 0.38 ps | 147 deg |
| the selection's VDD | 0.22 ps | 80 deg |
| the phase generator's VDD | 0.26 ps | 58 deg |
| the ramp core's VDD | 3.71 ps | -157 deg |
| in the core, the share switch's bootstrap | 0.85 ps | 5 deg |
| in the core, the ramp source on `vdda` | 1.46 ps | 163 deg |
| in the core, the comparator on a header of its own | 2.87 ps | -147 deg |
| whole, ripple on every path (`ripple`) | 3.83 ps (8.52 ps peak to peak) | -161 deg |

So the rest of the figure is the ramp core's own sensitivity to VDD. At DC (scratch runs at
1.62 and 1.98 V, ss, 105 C, code 255) the comparator's crossing-to-`cmp` time moves by
-0.11 ps/mV and the ramp from `ramp_on` to the crossing by -0.11 ps/mV. Three changes aimed at
it were tried in scratch copies (`ripple`, ss, 105 C): cascodes on the ramp's and the
comparator's bias sinks with their gates on VREF read 8.50 ps, the comparator's bias mirror
(`MCBD`, `MCBC`) at L = 3 um 8.36 ps, and its preamp loads and second stage at L = 0.5 um
9.11 ps. None was kept. With the final reset devices the whole read 8.28 ps (3.73 ps of
amplitude, CI run).

A core-level deck then split the core's part by segment (scratch: the ramp core with its phase
generator and regulator, kit NMOS bias sinks, a stiff reservoir at the code-128 tap, 10 mV at
10 MHz on the core's VDD alone, ss, 1.62 V, 105 C, schematic). It reads 3.25 ps of amplitude
against the 3.71 ps of the core's path in the whole circuit: 1.66 ps from `ramp_on` to the
crossing, 1.51 ps from the crossing to `cmp`, under 0.1 ps elsewhere. The ramp's part is its
current: the time over the middle 250 mV of the ramp moved with an amplitude of 0.27 %, while
the start voltage moved only 0.3 mV, against it. The current moved because `vcas` did not follow `vdda`. The
follower's sink had run out of gate drive (`vcas_loop` 70 mV under `vdda`), so `vcas` sat
60 mV over `vcas_ref` and moved 6.4 mV at a 32 degree lead, and the output mirror's
source-drain voltage moved 4.6 mV. With the sink at W = 2 um the loop regulates, the core deck
reads 3.11 ps (and a drift of -4.5 against -35 ps/us), and `ripple` at that crossing reads
7.38 ps (scratch `signoff sim` run and the CI run of that change, schematic, fixture at
reltol 5e-5). In the same deck, the
comparator's preamp loads and second-stage PMOS on a clean copy of `vdda` took its part from
1.51 to 0.80 ps: the output conductance of those mirrors is most of the rest, and cascodes on
them slowed the comparator (ramp core notes). The source is most sensitive over the last
150 mV before the crossing (0.43 to 0.65 % against 0.22 to 0.32 % lower down), where the
steering device comes near the edge of saturation.
- **The regulated rail took `numerics` over its limit.** With trtol = 3, the circuit with the
  regulated rail read 0.102 LSB at tt (the CI run of the 2 um MXNA) and at ff (scratch run),
  nearly all of it KLU at half the reltol reading code 255 about 0.35 ps early once the code had
  run a few cycles. The fixture now sets trtol = 2, which gives 0.047, 0.066 and 0.081 LSB for
  about 1.17 times the points; trapezoidal integration at reltol 7e-5 missed at ss (see
  Accuracy above).
- **The hold level counted the share switch's turn-on at ff.** `transfer` took the stop and the
  share start at VDD/2, as when the timing gates ran on a rail 0.1 V under VDD. On the
  regulated rail `share` swings to 1.45 V, so at ff VDD/2 (0.99 V) lies two thirds of the way
  up its edge, and the share switch had already kicked the ramp about 10 mV up. The first CI
  run of this circuit read 0.2566 V of hold level at ff against 0.25 V, while the hold plateau
  itself sat at 0.241 V. Both edges are now taken at half of VDDT, and a unit test holds a kick
  between the two levels. The same run re-read that way gives 0.234, 0.229 and 0.245 V of hold
  level and 0.201, 0.215 and 0.354 ns of stop margin at tt, ss and ff (0.268, 0.240 and
  0.478 ns at VDD/2, which took the stop early).
