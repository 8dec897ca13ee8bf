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
with the 4 pF reservoir and so sets the next start voltage (about 0.70 V at code 0 and 0.21 V
at code 255 at tt after the switch's injection, from taps of 0.739 and 0.200 V).

## Results

Every figure below is a schematic figure: the blocks are transistors with junction areas
and estimated wire loads, and nothing is drawn yet. Unless the row says otherwise, each comes
from the whole `signoff run` of a clean clone on this machine (`bash .ci/run`, 63 minutes of wall
time) on the named bench at the named corner (tt is 1.8 V and 27 C, ss 1.62 V and -40 C with high
resistors and capacitors, ff 1.98 V and 105 C with low ones). Rows that are not met, or not
built yet, are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| function (cycles in error) | 0 | 0 | 0 | 0 | `transfer` |
| full-scale span | 1.0 to 1.6 ns | 1.174 ns | 1.361 ns | 1.022 ns | `transfer` |
| LSB | about 5 ps | 4.60 ps | 5.34 ps | 4.01 ps | `transfer` |
| active power at 250 MHz | 1.5 mW at tt | 1.446 mW | 1.145 mW | 1.856 mW | `transfer` |
| INL, endpoint fit, 33 codes | 1 LSB | 1.85 LSB, unmet (outside CI) | not run | not run | `inl` |
| supply ripple, code 128 | 8 ps | 18.6 ps, unmet | 39.6 ps, unmet | 14.1 ps, unmet | `ripple` |
| power-down current | 5 uA at ff | | | 0.064 uA | `powerdown` |
| wake-up, codes 0 and 255 | 500 ns | 336 ns, run too short (outside CI) | not run | not run | `wakeup` |
| buffer phase margin | 60 deg | 75.7 deg | 78.6 deg | 64.0 deg | `buffer_loop` |
| buffer unity-gain frequency | 50 MHz | 77.7 MHz | 101.6 MHz | 62.1 MHz | `buffer_loop` |
| buffer loop gain, codes 0 and 255 | 70 dB | 81.8 dB | 83.8 dB | 75.1 dB | `headroom` |
| numerical agreement of three solver runs | 0.1 LSB | 0.112 LSB, unmet | 0.32 LSB, unmet | 0.170 LSB, unmet | `numerics` |
| stop margin before the share window | 0.1 ns | 0.290 ns | 0.288 ns | 0.406 ns | `transfer` |
| hold level above `vth` | 0.25 V | 0.270 V, unmet | 0.266 V, unmet | 0.293 V, unmet | `transfer` |
| ramp settling in the share window | 0.1 LSB | 0.089 LSB | 0.064 LSB | 0.165 LSB, unmet | `share` |
| bootstrap stress above VDD | 50 mV | 31.1 mV | 53.5 mV, unmet | 19.8 mV | `share` |
| non-linear share injection | 0.1 LSB | 0.003 LSB | 0.172 LSB, unmet | 0.003 LSB | `share` |
| ramp node capacitance change | 0.5 fF | 2.84 fF, unmet | 2.77 fF, unmet | 3.04 fF, unmet | `ramp_cv` |
| toggle gain spread, 11 pairs | 0.1 % | 57.2 %, unmet | 49.7 %, unmet | 71.1 %, unmet | `toggle` |
| random jitter, estimate from .noise (stretch) | 0.5 ps | 3.8 ps | 8.8 ps | 3.2 ps | `jitter` |

The INL and wake-up rows come from one run each at tt outside CI (`make long`), made beside the
CI run. The INL bench's post script failed that run as unsettled at code 255, because the deck
ended one cycle early at the last code (mended since), and the figure is the endpoint fit of
the last cycle of each code. The wake-up figure is the later of the two codes (308 ns at code 0),
but the 402 ns run leaves only 60 ns of settled delay after it, so the post script fails it.
The numerics figure at ss comes from the CI run's waveforms with the mended post script, because
in that run the CLK edge itself moved by 1.4 ps between the three solver runs and the post
script of the time stopped. The jitter figure is an estimate from three .noise runs (ramp
current over the longest ramp, kT/C of the ramp when the share switch opens, and the
comparator preamp at its trip point, integrated from 1 kHz), because ngspice has no periodic
noise analysis. The power-down figure counts VDD, VREF and IBIAS with 24 kit reset flops
standing in for the sequencer.

### Simulation cost

CPU time of each bench in the CI run above (one ngspice thread a run, eight runs and the two
runs outside CI sharing the 8 cores). The analysis time is ngspice's own figure and leaves out
the 65 to 75 s it spends expanding the kit's subcircuits; where a deck does not report it, the
wall time of the run is given. A whole-circuit time point costs about 38 ms when ngspice runs
alone and 85 to 100 ms with the machine loaded.

| Bench | Simulated | Time at tt | Time points | ms per point |
|---|---|---|---|---|
| `transfer` | 60 cycles | 1835 s | 19340 | 95 |
| `ripple` | 60 cycles | 1762 s | 18672 | 94 |
| `numerics` | 3 x 24 cycles | 1801 s | 25782 | 70 |
| `inl` (outside CI) | 205 cycles | 5347 s | 65246 | 82 |
| `wakeup` (outside CI) | 2 x 100 cycles | 4637 s | 59617 | 78 |
| `toggle` | 1584 ns of the DAC path | 2037 s wall | | |
| `powerdown` (at ff) | 60 ns | 139 s wall | | |
| `share` | 3 x 6 cycles of the ramp core | 147 s wall | | |
| `buffer_loop`, `headroom`, `ramp_cv`, `jitter` | AC, DC and noise | a few seconds each | | |

The whole `signoff run` took 3680 s in its spec check and 94 s in its fault check. `inl` at
three corners and five mismatch samples (eight runs of about 90 CPU-minutes) and `wakeup` at
three corners would add about 16 CPU-hours, which does not fit the two-hour CI limit, so both
run outside CI and their rows stay in `signoff/pending`.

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
