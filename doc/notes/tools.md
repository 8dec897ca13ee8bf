# Tool and kit traps met on this project

These add to the kit notes the project started from. Each cost a run or more.

- pfet_01v8_lvt has no model below L = 0.35 um, and ngspice then stops with "could not find a
  valid modelname". The low-Vt PMOS of every cell here are 0.35 um long.
- Low-Vt PMOS leak about 0.65 uA per um of width with zero gate drive at ff and 105 C, and a
  standard-Vt pfet_01v8 at L = 0.15 um still leaks about 0.1 uA per um. Anything left on VDD in
  power-down is standard-Vt with L = 0.35 um, or sits behind a standard-Vt header.
- ngspice folds case, so a port EN and a net en are one node. Internal nets never reuse a port
  name in another case.
- Trapezoidal integration stopped with "timestep too small" at a clock edge of the bench
  fixture. Every bench runs with `method=gear`.
- ngspice spends 65 to 75 s expanding the kit's subcircuits for the whole circuit before the
  first time point, and then 70 to 130 ms a point. Plan whole-circuit runs in CPU-minutes,
  not seconds.
- `signoff sim` on a bench that a row with `samples` uses also runs the mismatch samples,
  unless `--samples 0` is given. Two runs of the same bench at once need their own `--out`.
- A row in `signoff/pending` under which nothing fails is itself a failure
  (`pending/ROW`), so the list must follow the last run exactly.
- In a `.control` block `eq`, `ne`, `gt`, `lt`, `ge`, `le`, `and`, `or` and `not` are operators,
  so `v(eq)` of a net called `eq` is a syntax error and `wrdata` writes nothing. Probe such a net
  through another name or leave it out.
- `reset` reloads the deck's options, so an `option` given before it is lost. Once `option
  sparse` has been set, a later run in the same deck cannot go back to KLU.
- A whole-circuit time point costs about 38 ms when ngspice runs alone and 85 to 100 ms when
  eight whole-circuit runs share the machine (transfer and numerics at tt, ss and ff at once).
  Plan a sign-off run by that loaded cost, not by the core count.
- `signoff` inlines a deck's `.include` files, including the ones they include in turn, and
  drops the copies of listed cells. The top level can therefore include the hand-written blocks
  while only leaf cells are listed.
- The kit's MOSFET subcircuits take a `mult` parameter and do nothing with it. xschem writes
  `m=` beside it, which ngspice applies to the instance, but a hand-written line with `mult=4`
  alone simulates one device.
- `show m.x1.msky130_fd_pr__nfet_01v8 : cgg` at an operating point reads about 2.1 fF/um2 for an
  nfet_01v8 in inversion, while an AC run of the same gate reads about 7.8 fF/um2 (0.63 against
  2.34 pF for 30 by 10 um). Size MOS capacitors from an AC run.
- Paths as written in a deck are read from the deck's own folder, so a scratch copy of a bench
  in `build/work/NAME/` includes `../../../spice/...`.
- `signoff run --only faults` first runs the whole clean specification to learn which checks
  pass without the fault, so it costs as much as a whole sign-off run.
- A later `.options reltol=...` line in a deck overrides the one in an included fixture.
- A supply split is only as clean as the nets that cross it. A mirror gate (`ib_cmp`) or an
  enable (`en`) driven from the rippled group into devices on the clean copy moves their
  gate-source voltage by the full ripple, which the whole circuit never does, so such a part
  reads larger than it is.
- `signoff sim ... --at temp=105` also judges the rows without an `at`, such as
  `supply_ripple`, at that crossing, while `signoff run` takes them at the configured corners
  only.
