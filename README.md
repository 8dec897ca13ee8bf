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
                                | (timing gates on VDDT from vddt_filter)          |--> CLK_SEQ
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
| OUT | out | delayed clock, its rising edge is the product |
| OUT_DIV2 | out | OUT divided by two, for the self-test spectrum |
| CLK_SEQ | out | CLK gated by EN, for the sequencer |

Inside, CODE is turned into its Gray code and registered on the falling edge of CLK, so that
adjacent codes switch exactly one level of the DAC tree. A cycle starts at CLK rise: the share
switch opens, 75 uA is steered onto the ramp, and the comparator fires when the ramp crosses
`vth` (a string tap at 0.96 V). The comparator then steers the current to a dump, and the ramp
holds until the share window, which starts a delay d after CLK falls and ends at the next CLK
rise. A bootstrapped switch, whose gate sits one supply above the reservoir, shares the ramp
with the 4 pF reservoir and so sets the next start voltage (about 0.73 V at code 0 and 0.24 V
at code 255 after the switch's injection, from taps of 0.739 and 0.200 V).

## Results

Every figure below is a schematic figure: the blocks are transistors with junction areas
and estimated wire loads, and nothing is drawn yet. Each comes from `signoff sim` on the named
bench at the named corner (tt is 1.8 V and 27 C, ss 1.62 V and -40 C with high resistors and
capacitors, ff 1.98 V and 105 C with low ones). Rows that are not met, or not built yet, are
listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| function (cycles in error) | 0 | 0 | 19, unmet | 0 | `transfer` |
| full-scale span | 1.0 to 1.6 ns | 1.218 ns | not measured | 1.066 ns | `transfer` |
| LSB | about 5 ps | 4.78 ps | | 4.18 ps | `transfer` |
| active power at 250 MHz | 1.5 mW at tt | 1.38 mW | 1.09 mW | 1.74 mW | `transfer` |
| INL, endpoint fit, 33 codes | 1 LSB | 2.61 LSB, unmet (outside CI) | not run | not run | `inl` |
| supply ripple, code 128 | 8 ps | 23.6 ps, unmet | 18.1 ps, unmet | 19.0 ps, unmet | `ripple` |
| power-down current | 5 uA at ff | | | 0.08 uA | `powerdown` |
| wake-up, codes 0 and 255 | 500 ns | not finished | not finished | not finished | `wakeup` |
| buffer phase margin | 60 deg | 77.3 deg | 78.0 deg | 67.4 deg | `buffer_loop` |
| buffer unity-gain frequency | 50 MHz | 89.7 MHz | 113.6 MHz | 67.7 MHz | `buffer_loop` |
| buffer loop gain, codes 0 and 255 | 70 dB | 82.3 dB | 84.2 dB | 75.9 dB | `headroom` |
| ramp node capacitance change | 0.5 fF | 3.4 fF, unmet | 4.7 fF, unmet | 3.1 fF, unmet | `ramp_cv` |
| toggle gain spread, 11 pairs | 0.1 % | 47.7 %, unmet | 47.2 %, unmet | 60.1 %, unmet | `toggle` |
| random jitter, estimate from .noise (stretch) | 0.5 ps | 3.2 ps | 3.5 ps | 3.0 ps | `jitter` |

The jitter figure is an estimate from three .noise runs (ramp current over the longest ramp,
kT/C of the ramp when the share switch opens, and the comparator preamp at its trip point,
integrated from 1 kHz), because ngspice has no periodic noise analysis. The power-down figure
counts VDD, VREF and IBIAS with 24 kit reset flops standing in for the sequencer.

### Simulation cost

CPU time of each bench at tt on this machine (one ngspice thread, `signoff sim`). ngspice
spends about 65 to 75 s expanding the kit's subcircuits before the first time point of a
whole-circuit bench, which is included. The time per point is the transient time over the
accepted points.

| Bench | Simulated | CPU time | Time points | ms per point |
|---|---|---|---|---|
| `transfer` | 306 ns | 1139 s | 9517 | 112 |
| `transfer` (profile of the first 40 ns, `rusage`) | 40 ns | 173 s | 1232 | 70 |
| `ripple` (at ss) | 352 ns | 835 s | 10024 | 76 |
| `inl` (outside CI, beside other runs) | 962 ns | 3998 s | 30022 | 131 |
| `wakeup` | 2 x 600 ns | over 2900 s, stopped | | |
| `powerdown` (at ff) | 60 ns | 201 s | | |
| `toggle` | 1584 ns of the DAC path | under 1800 s (finished within the run limit in CI) | | about 20 |
| `buffer_loop`, `headroom`, `ramp_cv`, `jitter` | AC, DC and noise | 1.6 to 2.8 s each | | |

The whole circuit holds about 1,700 MOSFETs, 1,020 of them in the DAC tree, so it runs 15 to 25
times slower a point than the 4.5 ms the plan assumed. The INL bench therefore misses its
5 CPU-minute budget, and `inl` and `wakeup` do not finish within the 30-minute run limit of
a sign-off run, while `toggle` only just does. They stay in `signoff/pending`. The INL figure comes from one run
at tt outside CI with a 150-minute limit (`make long BENCH=inl CORNER=tt`), and the wake-up
run at tt was stopped after 48 CPU-minutes without a figure. A whole `signoff run` on 8 cores
takes about 87 minutes of wall time (5128 s in its spec check), most of it in the benches that
run into the limit, against the 30 minutes CI aims at.

## Sign-off

The project's sign-off is the `signoff` command, a tool this project needs and does not
contain (`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, the one list
of what is not met or not built yet, which CI prints at the end of every run.

## Getting started

The tools (ngspice, xschem, signoff) and the SKY130 kit under `$PDK_ROOT` are expected on
the machine. Two commands do all set-up:

| Command | What it does |
|---|---|
| `make sim` | installs the pinned Python packages of `requirements.txt` if one is missing, netlists the cells and runs the typical transfer bench (`signoff sim`) |
| `make test` | installs the same packages if needed and runs the unit tests of the measurement code (`python3 -m pytest -q tests`) |

`make signoff` runs the whole sign-off. `make long BENCH=inl CORNER=tt` runs one of the benches
that are over the CI time budget (`inl` and `wakeup`, listed in `benches/long.toml`) with a
150-minute limit. `bash .ci/run` does what CI does: it installs the Python packages, builds every
netlist from source, runs the tests and the whole sign-off, and prints the open items.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted by `make cells` into `build/cells/` |
| `spice/` | hand-written blocks above them and the top level `jamtic` |
| `benches/` | plain ngspice decks, one per sign-off bench, their shared fixture, and `long.toml`, the benches run outside CI |
| `jamtic_meas/` | delay extraction, endpoint INL and the benches' post scripts |
| `tools/` | generators of netlists and bench sources (their outputs say so) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the block notes with their design failures |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
