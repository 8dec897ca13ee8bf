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
            |      |                      +------------+               |  source, 150 fF    |
            |      +---------------------------------------------->   |  ramp, share       |
            |                                                          |  switch, comparator|
            |                        share, ramp_on                    +---------+----------+
            |             +------------------------------------------------+     | cmp
    CODE[7:0]-->code_reg  |                                                |     v
    (Gray, registered)    |     +---------------------------------------------------+
                          +-----| phase_gen: clock gate with EN, share window,     |--> OUT
    CLK, EN ------------------->| fired latch, output driver, divide-by-two        |--> OUT_DIV2
                                | (timing gates on VDDT from vddt_filter)          |--> CLK_SEQ
                                +---------------------------------------------------+
```

## Results

RESULTS_TABLE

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
| `make sim` | netlists the cells and runs the typical transfer bench (`signoff sim`) |
| `make test` | runs the unit tests of the measurement code (`python3 -m pytest -q tests`) |

`make signoff` runs the whole sign-off, and `bash .ci/run` does what CI does: it installs the
Python packages (numpy, scipy, pytest, matplotlib from PyPI), builds every netlist from
source, runs the tests and the whole sign-off, and prints the open items.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted by `make cells` into `build/cells/` |
| `spice/` | hand-written blocks above them and the top level `jamtic` |
| `benches/` | plain ngspice decks, one per sign-off bench, and their shared fixture |
| `jamtic_meas/` | delay extraction, endpoint INL and the benches' post scripts |
| `tools/` | generators of netlists and bench sources (their outputs say so) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the block notes with their design failures |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
