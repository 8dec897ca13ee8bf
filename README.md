# Jamtic

Jamtic is an 8-bit digital-to-time converter macro on SKY130. It places the rising edge of a
250 MHz clock in steps of about 5 ps, with a power-down mode and a defined wake-up. It works
by constant-slope charging: a cascoded PMOS source charges a MIM ramp capacitor from a start
voltage set by the code up to a fixed threshold, so the comparator always sees the same edge
rate and its own delay drops out of the linearity.

## Block diagram

```
            VREF 1.0 V                                    VDD          IBIAS 10 uA
               |                                           |               |
        +------+-------+   taps t0..t255   +----------+    |         +-----+-----+
        | dac_string   |------------------>| dac_tree |    |         |   bias    |
        | 256 x        |                   | Gray     |    |         +--+--+--+--+
        | res_high_po  |         g[7:0]--->| selected |    |            |  |  |
        +---+------+---+                   +----+-----+    |   ib_buf   |  |  | ib_ramp, ib_cmp
            |      |                            | vdac     |     +------+  |  +----------+
            |     vth                           v          |     v         |             |
            |      |                      +------------+   |                             v
            |      |                      | dac_buffer |---+-- vres -->+--------------------+
            |      |                      | opamp,     |               | ramp_core          |
            |      |                      | R_iso,4 pF |               |  steered cascode   |
            |      |                      +------------+               |  source, 160 fF    |
            |      +---------------------------------------------->   |  ramp, bootstrapped|
            |                                                          |  share switch,     |
            |                                                          |  comparator        |
            |                     share, ramp_on, eq                   +---------+----------+
            |             +------------------------------------------------+     | cmp
    CODE[7:0]-->code_reg  |                                                |     v
    (Gray, registered)    |     +---------------------------------------------------+
                          +-----| phase_gen: clock gate with EN, share window,     |--> OUT
    CLK, EN ------------------->| fired latch, output driver, divide-by-two        |--> OUT_DIV2
                                | (timing gates on VDDT from vddt_reg)             |--> CLK_SEQ
                                +---------------------------------------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for analog and logic |
| VREF | in | string reference, 1.0 V |
| IBIAS | in | 10 uA sunk into the macro. The system bias generator is off while EN is low and must reach 10 uA within 50 ns after EN rises; the wake-up time includes those 50 ns |
| CLK | in | 250 MHz, 50 % duty |
| EN | in | high for active mode, low for power-down |
| CODE[7:0] | in | delay code, binary, taken on the falling edge of CLK after it changes (one-cycle latency) |
| OUT | out | delayed clock, its rising edge is the product; it swings from VSS to the 1.45 V timing rail |
| OUT_DIV2 | out | OUT divided by two, for the self-test spectrum |
| CLK_SEQ | out | CLK gated by EN, for the sequencer |

Inside, CODE is turned into its Gray code and registered on the falling edge of CLK, so that
adjacent codes switch exactly one level of the DAC tree. A cycle starts at CLK rise: the share
switch opens, 75 uA is steered onto the ramp, and the comparator fires when the ramp crosses
`vth` (a string tap at 0.96 V). The comparator then steers the current to a dump, and the ramp
holds until the share window, which starts a delay d after CLK falls and ends at the next CLK
rise. A bootstrapped switch, whose gate sits one supply above the reservoir, shares the ramp
with the 4 pF reservoir and so sets the next start voltage (about 0.70 V at code 0 and 0.21 V
at code 255 at tt after the switch's injection, from taps of 0.739 and 0.200 V).

Every gate between CLK and OUT runs on VDDT, a 1.45 V rail that `vddt_reg` regulates from VREF
at every corner. The delay follows that rail by about -1.2 ps/mV at ss, so it must not follow
VDD, its ripple or the gates' own load: the regulator passes VDD ripple about 36 dB down at
10 MHz, and the gates draw the same current at every code (within about 1 uA), so VDDT moves by
well under 0.25 mV over the code range.

## Results

Every figure below is a schematic figure: the blocks are transistors with junction areas
and estimated wire loads, and nothing is drawn yet. Unless the row says otherwise, each comes
from the whole `signoff run` of a clean clone on this machine (`bash .ci/run`, 53 minutes of wall
time, on the commit that holds codes 1 and 255 for seven cycles in `transfer`) on the named
bench at the named corner (tt is 1.8 V and 27 C, ss 1.62 V and -40 C with high resistors and
capacitors, ff 1.98 V and 105 C with low ones). Rows that are not met, or not built yet, are
listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| function (cycles in error) | 0 | 0 | 0 | 0 | `transfer` |
| full-scale span | 1.0 to 1.6 ns | 1.170 ns | 1.326 ns | 1.021 ns | `transfer` |
| LSB | about 5 ps | 4.59 ps | 5.20 ps | 4.00 ps | `transfer` |
| active power at 250 MHz | 1.5 mW at tt | 1.436 mW | 1.140 mW | 1.840 mW | `transfer` |
| INL, endpoint fit, 33 codes | 1 LSB | 0.84 LSB (outside CI) | 1.43 LSB, unmet (outside CI) | 0.29 LSB (outside CI) | `inl` |
| supply ripple, code 128 | 8 ps | 17.1 ps, unmet | 22.8 ps, unmet | 14.3 ps, unmet | `ripple` |
| power-down current | 5 uA at ff | | | 0.067 uA | `powerdown` |
| wake-up, codes 0 and 255 | 500 ns | 343.6 ns (outside CI) | 287.7 ns (outside CI) | 387.6 ns (outside CI) | `wakeup` |
| buffer phase margin | 60 deg | 75.7 deg | 78.6 deg | 64.0 deg | `buffer_loop` |
| buffer unity-gain frequency | 50 MHz | 77.7 MHz | 101.6 MHz | 62.1 MHz | `buffer_loop` |
| buffer loop gain, codes 0 and 255 | 70 dB | 81.8 dB | 83.8 dB | 75.1 dB | `headroom` |
| numerical agreement of three solver runs | 0.1 LSB | 0.056 LSB | 0.087 LSB | 0.076 LSB | `numerics` |
| stop margin before the share window | 0.1 ns | 0.149 ns | 0.128 ns | 0.277 ns | `transfer` |
| hold level above `vth` | 0.25 V | 0.267 V, unmet | 0.265 V, unmet | 0.287 V, unmet | `transfer` |
| ramp settling in the share window | 0.1 LSB | 0.079 LSB | 0.058 LSB | 0.152 LSB, unmet | `share` |
| bootstrap stress above VDD | 50 mV | 32.1 mV | 55.6 mV, unmet | 21.7 mV | `share` |
| non-linear share injection | 0.1 LSB | 0.011 LSB | 0.009 LSB | 0.065 LSB | `share` |
| ramp node capacitance change | 0.5 fF | 2.84 fF, unmet | 2.77 fF, unmet | 3.04 fF, unmet | `ramp_cv` |
| toggle gain spread, 11 pairs | 0.1 % | 57.2 %, unmet | 49.7 %, unmet | 71.1 %, unmet | `toggle` |
| random jitter, estimate from .noise (stretch) | 0.5 ps | 3.8 ps | 8.9 ps | 3.2 ps | `jitter` |

The INL and wake-up rows come from runs outside CI (`make long`), one a corner. The wake-up
runs (140 cycles a code) come from the circuit before the ramp gate changed; each shows more
than 100 ns of settled delay after its figure. On the final circuit the code-255 halves of the
same deck read 339.6, 291.7 and 383.6 ns, judged with the LSB of the CI transfer run (the
code-0 halves had not ended when these figures were taken). The INL deck now starts at the first code with the loaded timing rails, holds code 0 for 12
cycles and each other test code for 10 (333 cycles). Its ss run on this circuit (`make long`,
on the commit that added the start state) settled by the bench's rule (at most 0.077 LSB between the
last two cycles of a code) and reads 1.43 LSB in an LSB of 5.18 ps: a smooth bow, highest near
codes 159 to 175, that falls steeply over the top 60 codes. The tt run reads 0.84 LSB (LSB
4.58 ps, a bow highest near code 159) and the ff run 0.29 LSB (LSB 4.00 ps), both settled by
the same rule (at most 0.061 and 0.093 LSB). The row stays open: ss misses it, and no INL runs
in CI.

Until this run every whole-circuit bench started with the code register in an arbitrary state
and the timing rail 40 to 97 mV above its loaded level, and the delay follows that rail by 0.3
to 1.2 ps/mV. The span at ss read 1.356 ns with that start and the default trtol, and reads 1.326 ns now,
and the earlier INL runs drifted through their schedule: at ss the deck with 25 cycles at code
0 read 2.11 LSB, rising steeply over codes 0 to 40. Taking the drift out of that run with the
fitted rail and the measured -1.2 ps/mV leaves about 1.5 LSB, a bow highest near code 175 (an
estimate from the recorded waveform, not a run).

A step that toggles the tree's lowest level (codes 0 to 1 and 254 to 255) kicks the string, and
at ss the delay dips by up to 15 ps and recovers over about five cycles, so `transfer` holds
those codes for seven. The numerics figures are mostly the step from reltol 1e-4 to 5e-5 at
trtol 3 (KLU against Sparse: 0.040, under 0.001 and 0.049 LSB). The jitter figure is an estimate from three .noise runs (ramp
current over the longest ramp, kT/C of the ramp when the share switch opens, and the
comparator preamp at its trip point, integrated from 1 kHz), because ngspice has no periodic
noise analysis. The power-down figure counts VDD, VREF and IBIAS with 24 kit reset flops
standing in for the sequencer.

### Simulation cost

CPU time of each bench in the CI run above (one ngspice thread a run, eight runs sharing the
8 cores) and of the runs outside CI. The analysis time is ngspice's own figure and leaves out
the 65 to 75 s it spends expanding the kit's subcircuits; where a deck does not report it, the
wall time of the run is given. A whole-circuit time point costs about 38 ms when ngspice runs
alone and about 60 ms with the machine loaded (65 to 105 ms in earlier runs that started with
more benches at once). Since trtol went from 7 to 3 a cycle takes about 1.4 times the points.

| Bench | Simulated | Time at tt | Time points | ms per point |
|---|---|---|---|---|
| `transfer` | 51 cycles | 1437 s | 22224 | 65 |
| `ripple` | 55 cycles | 1430 s | 23014 | 62 |
| `numerics` | 3 x 18 cycles | 1564 s | 26560 | 59 |
| `inl` (outside CI, trtol 7, six cycles a code) | 205 cycles | 5210 s | 64866 | 80 |
| `wakeup` (outside CI, trtol 7) | 2 x 140 cycles | 5653 s | 85001 | 67 |
| `toggle` | 1584 ns of the DAC path | 1239 s wall | | |
| `powerdown` (at ff) | 60 ns | 127 s wall | | |
| `share` | 3 x 6 cycles of the ramp core | 111 s wall | | |
| `core_linearity` (outside CI, trtol 7) | 33 x 4 cycles of the ramp core | about 6 minutes wall | | |
| `buffer_loop`, `headroom`, `ramp_cv`, `jitter` | AC, DC and noise | a few seconds each | | |

The whole `signoff run` took 3036 s in its spec check and 105 s in its fault check. `inl` at
three corners and five mismatch samples (eight runs of 333 cycles) and `wakeup` at three
corners would add well over 20 CPU-hours, which does not fit the CI time limit, so both run
outside CI and their rows stay in `signoff/pending`.

## Sign-off

The project's sign-off is the `signoff` command, a tool this project needs and does not
contain (`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, the one list
of what is not met or not built yet, which CI prints at the end of every run.

## Getting started

The tools (ngspice, xschem, signoff), the SKY130 kit under `$PDK_ROOT` and Python 3 with its
`venv` module are expected on the machine. Two commands do all set-up:

| Command | What it does |
|---|---|
| `make sim` | installs the pinned packages of `requirements.txt` into a virtual environment in `build/venv` (once, and again after the file changes), netlists the cells and runs the typical transfer bench (`signoff sim`, about 20 minutes) |
| `make test` | installs the same environment if needed and runs the unit tests of the measurement code (`python3 -m pytest -q tests`) |

`make sim` prints the transfer figures at tt on one line (`transfer tt: errors=0, span_ns=...`),
then one line for each row that a figure misses, and last the netlists it simulated and its
run folder (under `build/signoff/jamtic.sim.transfer/`, with the deck, waveforms and log).
While any row it judges is missed, `signoff sim` exits non-zero, so make stops with an error
after printing all of this. The results table shows which rows are missed today.

Every make target puts `build/venv/bin` first on `PATH`, so the post scripts that `signoff`
starts (`python3 -m jamtic_meas.post ...`) run in the same environment. `make clean` removes
everything under `build/` but the environment, and `make distclean` removes that as well.

`make signoff` runs the whole sign-off. `make long BENCH=inl CORNER=tt` runs one of the benches
kept out of CI (`inl` and `wakeup`, over the CI time budget, and the design bench
`core_linearity` of the ramp core, which has no row yet; all listed in `benches/long.toml`) with
a 240-minute limit. `make mutants` applies each deliberate bug in `tests/mutants/` to a copy of
the measurement code and checks that a unit test fails; it is not part of CI. `bash .ci/run`
does what CI does: it builds every netlist from source, installs the Python packages, runs the
tests and the whole sign-off, and prints the open items.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted by `make cells` into `build/cells/` |
| `spice/` | hand-written blocks above them and the top level `jamtic` |
| `benches/` | plain ngspice decks, one per bench, their shared fixtures (`fixture.inc` around the whole macro, `core_fixture.inc` around the ramp core, `start_state.inc` for the loaded timing rails at the start), and `long.toml`, the benches run outside CI |
| `jamtic_meas/` | delay extraction, endpoint INL and the benches' post scripts |
| `tools/` | generators of netlists and bench sources (their outputs say so) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the block notes with their design failures |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
