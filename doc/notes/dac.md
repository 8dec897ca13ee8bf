# DAC path: string, selection and buffer

The DAC turns the registered Gray code into the start voltage of the ramp. A resistor string
makes 256 taps between about 0.20 V and 0.74 V, a one-hot selection of two switches in series
joins one tap to the buffer input `vdac`, and a two-stage opamp in unity gain copies it onto
a 4 pF reservoir through an isolation resistor. The ramp is shared with the reservoir once a
cycle, so the reservoir node `vres` is what the ramp core sees.

## String (`dac_string`)

The string is 472 identical `dac_unit` cells in series from VREF to an enable switch at the
bottom. Each unit is one res_high_po, W = 20.5 um and L = 0.5 um, 28.3 Ohm at tt (scratch
operating point), so the string carries about 75 uA from the 1.0 V VREF and its Thevenin
resistance is at most about 3.3 kOhm, at mid-string. The first string had units of
W = 6.5 um (89 Ohm, 25 uA, up to 10.5 kOhm). The unit is wide and short because the head
resistance (about 424 Ohm um, from the two widths' resistances) is most of it, and a wide head
keeps its mismatch small. The segments above and below the code taps are built from the same
unit, so every tap is a fixed ratio of VREF at every corner and temperature. No unit uses `m`,
so each one takes its own mismatch draw.

| Segment | Units | Bottom node |
|---|---|---|
| top | 19 | `vth` |
| margin | 103 | unit above `t0` |
| code taps | 256 | `t0` to `t255`, one unit each |
| bottom | 94 | enable switch |

The enable switch is an nfet_01v8, W = 64 um, L = 0.3 um, about 18 Ohm when on, two thirds of
a unit as before.

We keep `vth` about 0.2 V above `t0` so that the comparator sees at least 0.2 V of ramp before
the earliest crossing at every corner, once the share current through `R_iso` has lifted the
start voltage by about 20 mV. The first string put `vth` at 0.90 V, only 0.13 V above `t0`, and
at ff and 105 C the comparator fired 8 ps early at code 0.

The string is also a distributed RC line. The kit gives each res_high_po a capacitance to the
substrate over its length plus the two 2.08 um heads, so a unit of 20.5 by 0.5 um carries about
12 fF, 5.7 pF over the string, nine tenths of it in the heads. Widening a unit lowers its
resistance and raises its capacitance alike, so the 75 uA string has the same line time constant
as the 25 uA one, about 8 ns for its slowest mode (R C / pi^2 with both ends held). A tap's
impedance at 12.5 MHz therefore has a phase of 7 to 20 degrees (scratch AC runs, see the design
failures below).

## Selection (`dac_select`, leaves `sel_sw2` to `sel_sw6`, `sel_and2`, `sel_inv`)

`dac_select` is written by `tools/gen_dac.py`. The 256 taps form 16 groups of 16 in
boustrophedon order: group r holds taps 16 r to 16 r + 15, and position p of the group is tap
16 r + p in even groups and 16 r + 15 - p in odd ones, so the last tap of a group and the first
of the next sit at the same position. Column line j turns on the switch at position j of every
group, joining one tap of each group to its group line `q<r>`, and row line r joins group line
r to `vdac`. Two switches stand in series.

The upper four Gray bits are the Gray code of the group, and the lower four are the Gray code of
the position: since gray(k) = gray(k >> 4) << 4 | (gray(k & 15) ^ 8 (k >> 4 & 1)), and
gray4(15 - c) = gray4(c) ^ 8, the lower bits equal gray4(p) in every group. A one-code step
therefore flips one Gray bit and moves exactly one column line (every group moves to the
neighbouring tap) or one row line (between two groups at the same position, whose taps are
neighbours), and no other line can glitch.

The decoders are static. Eight `sel_inv` make the complements, 16 `sel_and2` predecode each
pair of Gray bits into four one-hot lines, and 32 more `sel_and2` make the 16 column and 16 row
lines. They are standard-Vt with 0.35 um PMOS, because they stay powered in power-down. They
run from `VDDS`, a copy of VDD through about 5 kOhm of res_high_po (W = 1 um, L = 14 um) onto a
10 pF MOS capacitor (nfet_01v8, 60 by 20 um), a pole near 3 MHz that puts 10 MHz ripple about
10 dB down on the select lines. The decoders draw current only at code steps.

The switches are low-Vt NMOS alone. Scratch operating points of one micrometre of each device
with 1 mV across it, gate at VDD (NMOS) or VSS (PMOS, well on VREF), bulk of the NMOS at VSS:

| Source and drain at | NMOS, ss, -40 C | NMOS, tt | NMOS, ff, 105 C | PMOS, ss | PMOS, tt | PMOS, ff |
|---|---|---|---|---|---|---|
| 0.74 V | 9.2 kOhm | 1.8 kOhm | 1.16 kOhm | 66 kOhm | 21 kOhm | 13 kOhm |
| 0.65 V | 3.5 kOhm | 1.4 kOhm | 1.02 kOhm | 236 kOhm | 31 kOhm | 17 kOhm |
| 0.55 V | 2.0 kOhm | 1.13 kOhm | 0.91 kOhm | 2 MOhm | 57 kOhm | 23 kOhm |
| 0.30 V | 0.96 kOhm | 0.80 kOhm | 0.74 kOhm | off | 2.6 MOhm | 79 kOhm |

Over the whole tap range the low-Vt PMOS of a transmission gate carries at most a seventh of
what the NMOS beside it carries, even at ff, and at ss at the top taps it is off, so a PMOS
would add junction and gate capacitance, an n-well on the string and its ripple, and nothing
else. The selection has no PMOS switches and no well on the string. The NMOS junction adds
about 0.7 fF per micrometre to a node with the switch off and 2.3 fF per micrometre (both sides
together) with it on (scratch AC at ss).

Widths follow the on-resistance at ss by group:

| Groups | Taps | Tap switch | Group switch |
|---|---|---|---|
| 0, 1 | 0.74 to 0.68 V | 5 um (`sel_sw5`) | 6 um (`sel_sw6`) |
| 2 to 4 | 0.67 to 0.57 V | 3 um (`sel_sw3`) | 4 um (`sel_sw4`) |
| 5 to 15 | 0.57 to 0.20 V | 2 um (`sel_sw2`) | 2 um (`sel_sw2`) |

A wider tap switch lowers its own resistance but adds 16 junctions to its group line, which the
string's 2.6 to 3.3 kOhm must charge, so 5 um is about the best the top group can do. By the
plan's measure (string Thevenin plus two switches, times the group line, `vdac` and the buffer
input, by estimate from the figures above) the path time constant at code 0 and ss is about
0.7 ns, against 0.5 ns in the plan; at tt it is about 0.4 ns.

The selection is 272 switches and 304 decoder devices, 577 MOSFETs with the filter capacitor,
against the tree's 1084. Off switches leak little: a low-Vt NMOS of 1 um with its gate at VSS,
0.74 V on one side and 0.20 V on the other draws 2 pA at ff and 105 C, because its source sits
at least 0.2 V above its gate.

## Buffer (`dac_buffer`, leaves `dac_opamp` and `dac_load`)

`dac_opamp` is a folded cascode with a low-Vt PMOS input pair in its own well (W = 20 um,
L = 0.5 um, 20 uA each), NMOS folding sinks of 40 uA with low-Vt cascodes, and a low-voltage
cascoded PMOS mirror as the load. The second stage is a low-Vt NMOS common source of
W = 80 um, L = 0.3 um with an 80 uA PMOS source. The Miller capacitor is 0.3 pF of MIM with a
6 kOhm nulling resistor in series. Every bias comes from the 10 uA that the bias block sinks out
of `ib_buf`, through a PMOS diode. The NMOS cascode bias is a low-Vt diode, so the folding nodes
sit near 0.2 V at every corner and the cascodes keep their saturation with the first-stage
output at one NMOS gate voltage.

`dac_load` is the isolation resistor (res_high_po, W = 1.41 um, L = 3.14 um, about 1 kOhm) and
the 4 pF reservoir (cap_mim_m3_1, 44.5 um square). `dac_buffer` closes the loop at the opamp
output, ahead of the isolation resistor.

In power-down (`en` low, `enb` high) the PMOS bias lines and the mirror gate are pulled to VDD
and the NMOS bias lines and the first-stage output to VSS, so every branch is off.

| Port | Direction | Notes |
|---|---|---|
| `ib_buf` | in | 10 uA sunk by the bias block |
| `vdac` | in | selection output |
| `vres` | inout | reservoir, shared with the ramp every cycle |
| `en`, `enb` | in | VDD-level power-down controls |

## Benches

`buffer_loop` and `headroom` break the loop with a 1 TH inductor and inject through a 1 TF
capacitor at the inverting input of `dac_opamp`. The share load is a 22.2 kOhm resistor to
1.10 V, the average conductance of a 180 fF ramp shared at 250 MHz, so the output stage carries
its real average current (14 uA at code 0, 40 uA at code 255). `buffer_loop` adds the share
switch (nfet_01v8_lvt, W = 4 um, L = 0.15 um) with a 150 fF MIM ramp, open and closed, at codes
0 and 255, and prints the worst phase margin and the lowest unity-gain frequency. It also prints
the input capacitance and the supply current of a closed-loop `dac_buffer` at code 0.
`headroom` prints the lower DC loop gain of codes 0 and 255.

`toggle` runs the string, the selection and the buffer with their real load, the ramp core
and the phase generator that drives it, wired as in the macro, on an ideal 1.45 V timing rail
and ideal 10 uA bias currents. The Gray code comes from sources through kit buffers and
changes 0.4 ns after CLK fall, as the code register's outputs do. Each pair (k = 0, 15, 64,
127, 135, 239, 254 with k + 1: steps inside a group at the top, upper middle, middle and
bottom of the range, which are also the two ends, and steps between groups at the top, middle
and bottom) toggles every 10 clocks for 36 clocks, 252 clocks in all. The post-processing
(`python3 -m jamtic_meas.toggle`) samples `vres` at the end of every share window and takes
the first harmonic over the last 20 clocks of each pair, relative to the static step between
the ends of its two halves. It prints the in-phase and magnitude gains of every pair and their
spreads, and `spread_pct` is the larger spread. Until the selection, the bench shared an ideal
ramp load with `vres` and ran 11 pairs.

## Results

From `signoff sim`, schematic:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| `buffer_loop.phase_margin_deg` | 75.7 | 78.6 | 64.0 | at least 60 |
| `buffer_loop.ugb_mhz` | 77.7 | 101.6 | 62.1 | at least 50 |
| `buffer_loop.idd_ua` | 196 | 195 | 197 | |
| `headroom.loop_gain_db` | 81.8 | 83.8 | 75.1 | at least 70 |

These are for the 80 uA output stage. The whole macro drew 1.515 mW at tt with the first
120 uA stage (`transfer`, tt, schematic), over the 1.5 mW row, so the source went from 12 to
8 units. With 120 uA the figures were 77.4 / 78.4 / 67.5 degrees and 82.3 / 84.2 / 75.9 dB.

On the one-hot selection with its real load, the CI run of commit 2c08c4e read a spread of
17.95, 35.16 and 10.33 % at tt, ss and ff over the seven pairs. The magnitudes agree within 5 to
6 %, and the in-phase gains less, so the pairs differ mostly in the lag of their path. About
1960 s of wall time a run with eight runs sharing the machine.

The figures below are from the binary tree, on the earlier deck with an ideal share load, cut
down to three pairs (k = 0, 127, 254), run with ngspice directly on the sign-off header of each
corner and post-processed by `jamtic_meas.toggle`. Each of these runs took about 400 s of CPU.

| Figure, pairs 0, 127, 254 only | tt | ss | ff |
|---|---|---|---|
| in-phase gain, k = 0 / 127 / 254 | 0.816 / 0.871 / 0.816 | 0.718 / 0.887 / 0.859 | 0.836 / 0.853 / 0.774 |
| magnitude, k = 0 / 127 / 254 | 0.936 / 0.962 / 0.984 | 0.993 / 0.966 / 0.938 | 0.925 / 0.960 / 1.011 |
| `spread_pct` | 6.6 | 20.7 | 9.7 |

The limit is 0.1 %, so this row is far from met. The toggle bench itself runs in CI (45-minute
limit).

At the fast and hot corner with the low supply (ff, 105 C, 1.62 V, `--at vdd=1.62`) the loop
gain is 75.7 dB and the phase margin 65.9 degrees at 66.7 MHz.

Power-down at ff, 105 C, 1.98 V with `en` low and the code at 0 (scratch operating point): the
string draws 5 nA from VREF, the tree 5 nA and the buffer 0.7 nA from VDD.

## Design failures met

- The first decoder filter had its MOS capacitor wired with the drain on `VDDS` and the gate
  on VSS, so it was a junction of well under a picofarad. An AC run from VDD to `VDDS` read
  -0.1 dB at 10 MHz, and in a scratch transfer run at ss `VDDS` dipped 150 mV at a 63-code step
  and came back within 3 ns, dragging the on switches' gates with it. The filter is now 4 pF of
  MIM behind 12 kOhm: -11.2 dB at 10 MHz at tt, and a dip of 25 mV at a one-code step and 67 mV
  at a 63-code step (scratch runs at ss).
- A 63-code step did not settle in eight cycles at ss: in the CI run of the selection
  `transfer` left codes 64, 127, 192 and 254 moving by 0.24 to 0.63 LSB between their last two
  cycles, and counted two errors. Split on a scratch run that saved the nodes, the reservoir
  settled by about 0.4 of what was left each cycle, and the selected tap carried a slower tail
  of its own, about 0.65 a cycle: the buffer input and the group line jump by some 130 mV and
  draw their charge from the tap, and the string's distributed capacitance gives it back. With
  the real filter the tap's tail starts at 1.3 mV (2.3 mV before). `transfer` now holds the codes
  after 63-code steps for ten cycles; a one-code step settles in seven.
- The plan's seven cycles a code for `inl` were not enough. With the rule of 0.05 LSB between a
  code's last two cycles, the CI run of the selection failed at every corner and sample with
  0.1 to 0.27 LSB; an 8-code step settles by about 0.5 of what is left each cycle at tt and 0.6
  at ss. The deck now holds each code eleven cycles and code 0 fourteen.
- A scratch AC run of the selection read the phase of the `vdac` impedance at 12.5 MHz as a
  time constant of 2 to 4.5 ns. Most of that phase is the string's own line, not the switches,
  so it is not the plan's path time constant, which is given by estimate above.
- The toggle spread on three pairs is 6.6 % at tt, 20.7 % at ss and 9.7 % at ff against 0.1 %. The in-phase part is
  sensitive to any code-dependent delay in the path, because the reservoir already lags by
  about 17 degrees at 12.5 MHz, and by our estimate 40 ps of delay difference moves it by 0.1 %. Two scratch
  step runs of the tree at tt (code 0 to 1 and back, 20 fF on `vdac`) point at the string.
  On ideal taps the tree output settled to the microvolt within 20 ns. On the real string the
  code 1 level was still moving by 53 uV between 20 and 60 ns after the step, which is 2 % of
  the step. The string is a distributed RC line of 447 units with their poly-to-substrate
  capacitance and the leaf switch junctions on every tap, and the charge that the tree nodes
  draw at a code step comes back through it slowly. The first moment of the step response also
  differed with direction on ideal taps (0.33 ns up, 0.88 ns down), so the select edges still
  inject charge. At the top of the range at ss the 2 um leaf NMOS is about 7.7 kOhm, so the
  eight switches in series are about 60 kOhm, and by estimate the 0.3 ns path time constant
  is not met there either. The fix is open.
- The toggle deck is slow. The tree alone is over 1,000 BSIM4 devices, and one time point costs
  about 20 ms. The share and reset edges need about 70 points a cycle, so 396 cycles do not fit
  in 5 CPU-minutes, and the full deck ran past 30 minutes at tt.
- The first tree drivers used pfet_01v8 at L = 0.15 um. At ff and 105 C in power-down they drew
  11.3 uA, because short PMOS leak about 0.1 uA per um there. The driver PMOS are now 0.35 um
  long, and the tree draws 5 nA.
- pfet_01v8_lvt has no model below L = 0.35 um, so a tree leaf drawn at 0.15 um did not
  simulate. The leaf PMOS are 0.35 um long.
- With a standard-Vt diode for the NMOS cascode bias, the folding nodes sat at 0.30 V at ff and
  105 C and the cascodes left saturation with the first-stage output at 0.56 V. The first-stage
  gain fell to 41 dB and the loop gain to 62 dB at code 255. A low-Vt diode tracks the cascodes
  and gives 76 dB there.
- With a 0.5 pF Miller capacitor the unity-gain frequency at ff was 33 MHz. The second stage
  drives about 1 kOhm at those frequencies, so its gain there is small and the loop follows
  gm1 / Cc only once gm2 is well above 1 mS. The output device was widened to 80 um and the
  capacitor cut to 0.3 pF, and the nulling resistor raised from 2.5 to 6 kOhm for phase margin.

## The tap and the reservoir in the running circuit

A scratch whole-circuit run at tt (schematic, before the ramp gate change of the phase
generator) held codes 0, 64, 128, 192 and 255 for 13, 6, 6, 6 and 6 cycles with `vdac`, `vres`,
`vth`, the ramp and the timing signals saved (37 cycles, 850 s of CPU, 69 ms a point with the
machine loaded). What it showed:

- The tap at the buffer input is not where the string puts it. Over the last cycle of each
  code, `vdac` averaged 0.29, 0.90, 0.75, 0.34 and 0.17 mV above the ideal string at the
  measured VREF (998.8 mV) for codes 0, 64, 128, 192 and 255: a bow of about 0.6 mV, or
  0.3 LSB, highest mid-range, where the string's Thevenin resistance is highest (about 8 kOhm at
  the ends and 10.5 kOhm in the middle, by estimate from the unit count). The string alone is
  linear within 10 uV, so about 0.1 uA flows on average into the selected tap while the
  circuit runs. Its source (the buffer input, the tree's off switches) is not found yet. The
  stiffer string of the next stage cuts this bow with its resistance.
- `vdac` also carries a ripple of 1.4 mV peak to peak at code 0 and 3.1 mV at code 255 within
  each cycle: the share kick reaching the buffer input through the loop.
- The reservoir settles with R_iso times C_res, 4 ns. After each 64-code step `vres` covered
  about 60 % of what was left in each cycle, so the `inl` bench needs six cycles a code. A
  500 Ohm R_iso would halve that, but the buffer's phase margin at ff falls to 55.6 degrees
  (`buffer_loop`, ff, scratch copy), under the 60 degree row, so R_iso stays at 1 kOhm.
