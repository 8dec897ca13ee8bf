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
        +------+-------+   taps t0..t255   +------------+  |         +-----+-----+
        | dac_string   |------------------>| dac_select |  |         |   bias    |
        | 256 x        |                   | 16 x 16    |  |         +--+--+--+--+
        | res_high_po  |         g[7:0]--->| one-hot    |  |            |  |  |
        +---+------+---+                   +----+-------+  |   ib_buf   |  |  | ib_ramp, ib_cmp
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
| CODE[7:0] | in | delay code, binary, taken on the falling edge of CLK after it changes; the delay then settles over several cycles (DAC notes) |
| OUT | out | delayed clock, its rising edge is the product; it swings from VSS to the 1.45 V timing rail |
| OUT_DIV2 | out | OUT divided by two, for the self-test spectrum |
| CLK_SEQ | out | CLK gated by EN, for the sequencer |

Inside, CODE is turned into its Gray code and registered on the falling edge of CLK. The
selection decodes the upper four Gray bits into one of 16 groups of taps and the lower four
into one of 16 positions, in boustrophedon order, so adjacent codes move exactly one select
line. A cycle starts at CLK rise: the share
switch opens, 75 uA is steered onto the ramp, and the comparator fires when the ramp crosses
`vth` (a string tap at 0.96 V). The comparator then steers the current to a dump, and the ramp
holds until the share window, which starts a delay d after CLK falls and ends at the next CLK
rise. A bootstrapped switch, whose gate sits one supply above the reservoir, shares the ramp
with the 4 pF reservoir and so sets the next start voltage (about 0.70 V at code 0 and 0.21 V
at code 255 at tt after the switch's injection, from taps of 0.739 and 0.200 V).

Every gate between CLK and OUT runs on VDDT, a 1.45 V rail that `vddt_reg` regulates from VREF
at every corner, and so does the share delay d. The comparator's output is reset as the share
window opens, so the ramp start follows CLK alone and d sets only the start of the window.
The delay follows that rail by about -1.2 ps/mV at ss, so it must not follow VDD, its ripple
or the gates' own load: the regulator passes VDD ripple about 36 dB down at 10 MHz, and the
gates draw the same current at every code (within 1.4 uA), so VDDT moves by well under
0.25 mV over the code range.

## Results

Every figure below is a schematic figure: the blocks are transistors with junction areas and
estimated wire loads, except the kit cells of the code register, whose kit netlists carry no
junction areas, and nothing is drawn yet. Unless the row says otherwise, each comes from
one whole `signoff run` of a clean clone on this machine (`bash .ci/run` on the commit that
widens the `vcas` follower's sink, 49 minutes of wall time with the machine otherwise idle),
on the named
bench at the named corner (tt is 1.8 V and 27 C, ss 1.62 V and -40 C with high resistors and
capacitors, ff 1.98 V and 105 C with low ones). Rows that are not met, or not built yet, are
listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| function (cycles in error) | 0 | 0 | 0 | 0 | `transfer` |
| full-scale span | 1.0 to 1.6 ns | 1.163 ns | 1.326 ns | 1.002 ns | `transfer` |
| LSB | about 5 ps | 4.56 ps | 5.20 ps | 3.93 ps | `transfer` |
| active power at 250 MHz | 1.5 mW at tt | 1.495 mW | 1.236 mW | 1.843 mW | `transfer` |
| INL, endpoint fit, 33 codes | 1 LSB | 0.171 LSB (outside CI) | 0.154 LSB (outside CI) | 1.091 LSB, unmet (outside CI) | `inl` |
| supply ripple, code 128 | 8 ps | 3.17 ps | 4.47 ps | 2.52 ps | `ripple` |
| supply ripple, code 128, ss at 105 C | 8 ps | | 7.38 ps | | `ripple` |
| power-down current | 5 uA at ff | | | 0.067 uA | `powerdown` |
| wake-up, codes 0 and 255 | 500 ns | 351.6 ns | 323.6 ns | 383.6 ns | `wakeup` |
| buffer phase margin | 60 deg | 75.7 deg | 78.6 deg | 64.0 deg | `buffer_loop` |
| buffer unity-gain frequency | 50 MHz | 77.7 MHz | 101.6 MHz | 62.1 MHz | `buffer_loop` |
| buffer loop gain, codes 0 and 255 | 70 dB | 81.8 dB | 83.8 dB | 75.1 dB | `headroom` |
| timing rail phase margin, 20 and 250 uA | 60 deg | 63.2 deg | 63.7 deg | 67.4 deg | `rail_loop` |
| timing rail against VDD at 10 MHz | -20 dB | -38.6 dB | -35.5 dB | -37.5 dB | `rail_loop` |
| timing rail shift over the codes | 0.25 mV | 0.059 mV | 0.190 mV | 0.108 mV | `transfer` |
| numerical agreement of three solver runs | 0.1 LSB | 0.048 LSB | 0.028 LSB | 0.062 LSB | `numerics` |
| stop margin before the share window | 0.1 ns | 0.355 ns | 0.179 ns | 0.562 ns | `transfer` |
| hold level above `vth` | 0.25 V | 0.234 V | 0.229 V | 0.246 V | `transfer` |
| ramp settling in the share window | 0.1 LSB | 0.060 LSB | 0.048 LSB | 0.153 LSB, unmet | `share` |
| bootstrap stress above VDD | 50 mV | 39.5 mV | 68.2 mV, unmet | 30.0 mV | `share` |
| non-linear share injection | 0.1 LSB | 0.038 LSB | 0.021 LSB | 0.117 LSB, unmet | `share` |
| ramp node capacitance change | 0.5 fF | 3.02 fF, unmet | 2.99 fF, unmet | 3.03 fF, unmet | `ramp_cv` |
| toggle gain spread, 7 pairs, real load | 0.1 % | 17.93 %, unmet | 32.22 %, unmet | 10.49 %, unmet | `toggle` |
| random jitter, estimate from .noise (stretch) | 0.5 ps | 4.1 ps, unmet | 4.7 ps, unmet | 3.5 ps, unmet | `jitter` |

The INL row is not judged in CI. Its figures come from three `make long` runs of the `inl`
deck (eleven cycles a code) on an earlier circuit, and none of them passes the deck's settling
rule: 3, 2 and 22 codes moved by more than 0.05 LSB between their last two cycles, by at most
0.056, 0.075 and 0.123 LSB (top-level notes); they predate the share delay on the timing rail
and the comparator's early reset. The row at ss and 105 C is an own row of the supply ripple
at that crossing. The `share` bench runs at reltol 5e-6, where its injection figure is resolved
(ramp core notes). The jitter figure is an estimate from three .noise runs, because ngspice has no
periodic noise analysis. The power-down figure counts VDD, VREF and IBIAS with 24 kit reset
flops standing in for the sequencer. The block notes in `doc/notes/` hold the history of each
row.

### Simulation cost

Time of each bench at tt in the same CI run, one ngspice thread a run and eight runs sharing
the 8 cores: ngspice's own analysis time, without the 6 to 8 s of set-up, or the wall time of
the run where the deck does not report it. With the one-hot selection a whole-circuit time
point costs 15 to 18 ms with the machine loaded, and at the fixture's reltol of 5e-5 a clock
cycle of `transfer` takes about 655 points, 12 CPU-seconds (the binary tree took 71 to 78 ms a
point and 37 s a cycle).

| Bench | Simulated | Analysis time at tt | Time points | ms per point |
|---|---|---|---|---|
| `transfer` | 75 cycles | 879 s | 49155 | 18 |
| `ripple` | 62 cycles | 662 s | 39314 | 17 |
| `numerics` | 3 x 18 cycles | 635 s | 39598 | 16 |
| `wakeup` | 2 x 140 cycles | 2335 s | 156209 | 15 |
| `toggle` | 252 cycles of the DAC path, ramp core and phase generator | 1307 s wall | | |
| `inl` (outside CI, `make long`, an earlier run) | 366 cycles | 4991 s | 169912 | 29 |
| `powerdown` (at ff) | 60 ns | 61 s wall | | |
| `share` | 3 x 6 cycles of the ramp core at reltol 5e-6 | 99 s wall | | |
| `rail_loop`, `buffer_loop`, `headroom`, `ramp_cv`, `jitter` | AC, DC and noise | 8 s wall at most | | |

The whole `signoff run` took 2858 s in its spec check and 98 s in its fault check.
`inl` at three corners and five mismatch samples (eight runs of 366 cycles, about 11
CPU-hours with the machine loaded) does not fit the CI time limit, so it runs outside CI and
its rows stay in `signoff/pending`.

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
| `make sim` | installs the pinned packages of `requirements.txt` into a virtual environment in `build/venv` (once, and again after the file changes), netlists the cells and runs the typical transfer bench (`signoff sim`; 877 s of analysis in the CI run, with the machine loaded) |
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
kept out of CI (`inl`, over the CI time budget, and the design bench `core_linearity` of the
ramp core, which has no row yet; both listed in `benches/long.toml`), or a bench of the
configuration, with a 240-minute limit. `make mutants` applies each deliberate bug in `tests/mutants/` to a copy of
the measurement code and checks that a unit test fails; it is not part of CI. `bash .ci/run`
does what CI does: it builds every netlist from source, installs the Python packages, runs the
tests and the whole sign-off, and prints the open items.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted by `make cells` into `build/cells/` |
| `spice/` | hand-written blocks above them and the top level `jamtic` |
| `benches/` | plain ngspice decks, one per bench, their shared fixtures (`fixture.inc` around the whole macro and `core_fixture.inc` around the ramp core), and `long.toml`, the benches run outside CI |
| `jamtic_meas/` | delay extraction, endpoint INL and the benches' post scripts |
| `tools/` | generators of netlists and bench sources (their outputs say so) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the block notes with their design failures |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
