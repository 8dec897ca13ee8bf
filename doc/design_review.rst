Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan, and a second set of cases came later from another reading of
the plan. Nothing in either review was simulated. This table keeps each finding by its
name, the fix as built, and the row or run that covers it. Figures are schematic figures
from ``signoff sim`` or ``signoff run`` on the named bench and corner.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Name
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - F1
     - high
     - Kit standard cells on the supply move 0.07 to 0.47 ps/mV at ss, -40 C, so a clock
       gate, share NOR, latch and output buffer made of them move 12 to 26 ps for 20 mV of
       ripple against the 8 ps row.
     - Every gate between CLK and OUT is an own low-Vt gate (``pg_*`` cells) on VDDT, which
       ``vddt_filter`` takes from VDD through about 1 kOhm and 30 pF. The fired latch only
       stops the ramp and is not in the delay path.
     - Row ``supply_ripple`` (bench ``ripple``) at every corner. Unmet: 18.6, 39.6 and 14.1 ps
       at tt, ss and ff (``ripple``, schematic). The first ramp core's own block testbench put
       4 ps of it at ss in the ramp current, and the rest is not yet split between blocks.
   * - F2
     - high
     - A low-Vt PMOS input pair reaches only about 0.80 V at ss, -40 C, so codes near 0
       would lose buffer loop gain with a 0.85 V top of range.
     - ``vth`` is a string tap at 0.959 V and the DAC range is 0.200 to 0.739 V at the
       buffer input. Every device that handles the signal range is low-Vt.
     - Own row ``headroom`` (bench ``headroom``) at every corner: 81.8, 83.8 and 75.1 dB at
       tt, ss and ff (``headroom``, schematic).
   * - F3
     - high
     - The buffer's output pole moves with the share current (13 to 37 uA), so its gain at
       the self-test rate drifts 0.5 to 1.2 % over the code walk and bows the self-test INL.
     - ``R_iso`` of about 1 kOhm between the opamp output and the 4 pF reservoir, so a
       linear RC sets the response. Feedback is taken at the opamp output.
     - Own row ``toggle`` (bench ``toggle``) at every corner. Unmet: the spread is 50 to 71 %
       over the 11 pairs (``toggle``, schematic).
   * - F4
     - high
     - An INL run with wake-up and ten cycles a code would take about 13 CPU-minutes and
       overrun CI.
     - The ``inl`` bench starts at code 0, settles for 13 cycles and then holds each of the
       other 32 codes for 6 cycles. CPU times are recorded in the README.
     - Bench ``inl``, CPU time in the README. Unmet: the whole circuit needs 38 ms a time point
       alone and 85 to 100 ms loaded, against the 4.5 ms the plan assumed, so an INL run takes
       about 90 CPU-minutes and the bench runs outside CI (see F21).
   * - F5
     - high
     - A clock-gating latch cell and a bench clock buffer on the measured supply would add
       up to 9 uA in power-down.
     - The first gate on CLK is a static NAND with EN. The ``powerdown`` bench runs its
       clock driver from a supply that is not counted.
     - Row ``powerdown_current`` (bench ``powerdown``) at ff: 0.064 uA with 24 kit reset flops
       standing in for the sequencer (``powerdown``, ff, schematic).
   * - F6
     - medium
     - Junction capacitance on the ramp node changes 16 to 28 % over the range, so 10 fF of
       junction bends the transfer by about 0.35 LSB.
     - Not met yet. The bootstrapped share switch is 8 um and adds little junction, so the
       steering drain and the comparator gate, which gain capacitance as the ramp rises, are
       left. The balancing n+ junction comes in the next stage.
     - Own row ``ramp_cv`` (bench ``ramp_cv``): 2.84, 2.77 and 3.04 fF at tt, ss and ff.
   * - F7
     - medium
     - Keeping 10 uA in IBIAS during power-down either counts 10 uA or hides it.
     - The bias generator is off while EN is low, so the bench source is zero and the
       figure counts VDD, VREF and IBIAS.
     - Row ``powerdown_current``.
   * - F8
     - medium
     - EN changing while CLK is high cuts a clock pulse short, and a flop that sees it can
       take any state.
     - Every flop of the macro (divider, code register) has an asynchronous reset held while
       EN is low. The sequencer rule is the same and is written into its description.
     - Bench ``wakeup`` raises EN while CLK is high. The sequencer's reset test is not built.
   * - F9
     - medium
     - At code 255 and ss, OUT would be high for only about 0.3 ns, too short for the
       divider's reset flop.
     - The share delay d is built from standard-Vt cells and tracks process, so OUT stays
       high until the share window has pulled the ramp under ``vth``.
     - Row ``function`` counts OUT_DIV2 errors at every code of ``transfer`` at every corner:
       none at tt, ss and ff.
   * - F10
     - high
     - At ff, 105 C near code 255 an NMOS mirror load leaves the PMOS pair under 0.13 V, so
       the buffer loses its gain.
     - Folded-cascode first stage with the low-Vt PMOS pair in its own well.
     - Own row ``headroom`` at ff: 75.1 dB (``headroom``, ff, schematic).
   * - F11
     - medium
     - A transmission-gate share switch has a PMOS half that stops conducting inside the code
       range, which injects a hinge of about 0.6 LSB.
     - The share switch is a bootstrapped low-Vt NMOS (see F14), without a dummy.
       Transmission gates stay in the tree.
     - Own row ``share_injection``: 0.009, 0.183 and 0.027 LSB (``share``), unmet at ss,
       and ``inl``.
   * - F12
     - medium
     - A 9 uA string and slow tree switches give a path time constant near 1 ns, so the gain
       at the self-test rate changes with code by up to 0.3 %.
     - About 25 uA in the string (Thevenin at most 12 kOhm), tree switches sized at 0.77 V
       and ss, and a path time constant of at most 0.3 ns.
     - Own row ``toggle`` at every corner. Unmet: a 1 um low-Vt NMOS measures 15.4 kOhm at
       0.77 V at ss, so the tree's path time constant is over 0.3 ns there.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Name
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - S1
     - high
     - With a binary tree every level shares its code bit, so the 127 to 128 step moves
       about 1540 LSB of node voltage in total and puts a glitch of about 32 LSB ns on vdac.
       The self-test step then reads about 2.7 LSB. A toggle bench at pairs that switch only
       bit 0 would never see it.
     - ``code_reg`` registers the Gray code of CODE, and the tree's leaves are permuted so
       that each level is selected by one Gray bit (alternate subtrees mirrored). Adjacent
       codes then switch one level, and every node moves by at most one tap.
     - Own row ``toggle`` with the pairs 63/64 and 127/128 added. Unmet: the string itself
       recovers slowly after each step and the select edges still inject charge, so the
       spread is 50 to 71 %.
   * - S2
     - high
     - The self-test has no set dwell per code pair and no marker of a new pair, so the
       software cannot tell the pairs apart, and a short dwell leaves too much jitter in each
       step.
     - Not built yet. The sequencer's description holds the rule: at least 4000 clocks per
       pair (a multiple of 20), a marker output at each new pair, and the software discards
       the first toggle period after it.
     - Listed in ``signoff/pending`` with the sequencer and the self-test software.
   * - S3
     - high
     - A steering PMOS driven to VSS enters triode once the ramp passes its threshold, so
       the node above it follows the ramp and adds a capacitance step inside the code range
       (about 1.5 LSB of INL for 5 fF).
     - The steering pair is the cascode. Its conducting gate is driven to a stiff cascode
       bias level that keeps it saturated up to ``vth`` at 1.62 V, never to VSS.
     - Own row ``ramp_cv``, which includes the common node: the ramp current changes by
       0.19 to 0.34 % from 0.2 to 0.9 V (``ramp_cv``, schematic).
   * - S4
     - high
     - ``powerdown`` switches the bias source off, but ``wakeup`` starts with it on, so
       neither bench shows the system bias generator's start inside the 500 ns.
     - IBIAS is zero until EN rises and reaches 10 uA over 50 ns, the start-up time that the
       port table allows the generator. The 50 ns is counted within the 500 ns.
     - Row ``wakeup`` (bench ``wakeup``) at every corner.

Review of the first circuit and of the revised plan
---------------------------------------------------

The first circuit was read as netlists, notes and waveforms, and whole-circuit runs at tt and
ss found the causes in F13 to F18. A reading of the revised plan found F19 to F23. F16, F17 and
F20 concern the selection, the self-test path and supply ripple, which the next stage of the
design answers, so their fixes are not built yet. Figures are schematic figures from
``signoff sim`` on the named bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Name
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - F13
     - high
     - With ngspice's default tolerances a whole-circuit delay was off by up to 6 ps, and KLU
       against Sparse differed by up to 3 ps from cycle to cycle. The first INL figure of
       2.61 LSB had jumps at single codes that were numerical.
     - The whole-circuit benches run KLU at reltol = 5e-5 and trtol = 2
       (``benches/fixture.inc``), the core benches at 1e-4 and 3
       (``benches/core_fixture.inc``). The ``numerics`` bench runs
       the whole circuit at codes 0 and 255 with KLU, with Sparse and with KLU at half the
       reltol. At the default trtol it read 0.255, 0.204 and 0.185 LSB.
     - Own row ``numerics``: 0.048, 0.028 and 0.062 LSB at tt, ss and ff (CI run), most of it
       between reltol 5e-5 and 2.5e-5 (KLU against Sparse 0.025, 0.028 and 0.025 LSB).
   * - F14
     - high
     - At ss the rail-driven share NMOS is below threshold at code 0, the ramp stays above
       ``vth``, and 19 edges are missed at codes 0 and 1.
     - A bootstrapped low-Vt NMOS share switch (``ramp_share``, 8 um), whose gate sits about
       0.9 VDD above ``vres`` while ``share`` is high, without a dummy. ``vth`` is a 0.959 V
       tap. The comparator's output is held reset for the whole share window (F41 for the
       hot end).
     - Row ``function``: no errors at tt, ss and ff (``transfer``). Own rows ``share_settle``
       (0.060, 0.048 and 0.153 LSB, unmet at ff), ``bootstrap_stress`` (39.5, 68.2 and
       30.0 mV, unmet at ss) and ``share_injection`` (0.038, 0.021 and 0.117 LSB, unmet at
       ff), bench ``share`` at reltol 5e-6. The planted fault ``bootstrap_cap_tenth`` reads 792 LSB of ``share_settle``
       at ss, but the fault check cannot judge it while the row already fails at ff, so it is
       listed.
   * - F15
     - high
     - At ss code 255 was still charging when the share window opened, so the window and not
       the comparator stopped the top codes.
     - ``cmp`` enters the ``ramp_on`` gate directly, a lightly loaded copy (``stop``) pulls
       the dump gate one stage after the comparator, and the share delay grew to three
       standard-Vt delay cells and three small inverters.
     - Own row ``stop_margin``: 0.149, 0.128 and 0.277 ns (``transfer``); the ramp gate of
       F24 starts the ramps about 0.1 ns later than before. Own row ``hold_level``: 0.267,
       0.265 and 0.287 V against 0.25 V, unmet, because the comparator takes about 0.6 ns at
       ss. Listed.
   * - F16
     - high
     - The binary tree kicks the string by the level that a step toggles, so the toggle gain
       reads 0.816 at pairs 0/1 and 254/255 against 0.871 at 127/128.
     - ``dac_select``: 16 groups of 16 taps in boustrophedon order on Gray row and column
       lines, so a step inside a group moves one column line in every group and a step
       between groups one row line. ``toggle`` runs it on its real load, the ramp core and the
       phase generator, with a pair from each class.
     - Own row ``toggle``, listed: 17.95, 35.16 and 10.33 % at tt, ss and ff against 0.1 %
       (``toggle``, CI run of the selection), against 57.2, 49.7 and 71.1 % on the tree.
   * - F17
     - medium
     - The ripple figure held numerical error and a settling drift.
     - ``ripple`` runs at the ``numerics`` tolerances from a settled start and takes out a
       linear drift fitted together with the 10 MHz sine. The split between blocks is in the
       top-level notes, and the fix is F40.
     - Row ``supply_ripple``: 2.91, 4.45 and 2.52 ps peak to peak at tt, ss and ff
       (``ripple``, CI run of the selection).
   * - F18
     - medium
     - Parent blocks were listed as cells, which would hide a drawn leaf's layout.
     - ``[library] cells`` lists leaf cells only, and ``spice/jamtic.spice`` includes the
       hand-written blocks above them.
     - Every whole-circuit bench runs through that include.
   * - F19
     - high
     - A wake-up run of 400 ns can end before a design that settles at 420 ns has settled.
     - Each wake-up run must go on for at least 100 ns past the settling it shows, and the post
       script fails a run that ends unsettled.
     - Row ``wakeup``, met at every corner outside CI (``make long``, 140 cycles a code):
       343.6, 287.7 and 387.6 ns at tt, ss and ff, each run with over 100 ns of settled delay
       after it, on the circuit before the ramp gate change. Not judged in CI, so listed.
   * - F20
     - high
     - A 25 uA string and NMOS-only switches give a path time constant of up to 1.1 ns at ss.
     - A 75 uA string (Thevenin at most 3.3 kOhm) and two low-Vt NMOS switches in series,
       5 and 6 um at the top groups. The PMOS of a transmission gate is left out because it
       carries at most a seventh of the NMOS's current over the tap range (DAC notes). By
       estimate the path time constant is about 0.7 ns at code 0 and ss and 0.4 ns at tt,
       over the plan's 0.5 ns. The string is also a distributed line of about 5.7 pF (the
       resistor heads) with a slowest mode near 8 ns, whatever the unit width, and after a
       large code step the selected tap gives back the charge of ``vdac`` and the group line
       through it.
     - Own row ``toggle``, listed; ``transfer`` holds the codes after steps of about 64 codes
       ten cycles.
   * - F21
     - medium
     - The plan's bench cost was sized at default tolerances.
     - Benches are sized in cycles at the accurate cost. A whole-circuit cycle costs about
       25 CPU-seconds with the machine loaded, so ``inl`` and ``wakeup`` run outside CI. The
       start state of F25 shortened the warm-up, which paid for the tighter step control of
       F13: the whole CI run on a clean clone took 53 minutes. With the one-hot selection a
       cycle costs about 18 CPU-seconds in CI, so ``wakeup`` runs in CI (see F32).
     - README, simulation cost table. Listed as ``whole_circuit_run_time``.
   * - F22
     - medium
     - At ff the share current through ``R_iso`` lifts the start voltage and leaves a pedestal
       of 0.17 V.
     - Code taps of 0.200 to 0.739 V at the buffer input and ``vth`` at 0.959 V.
     - The ``share`` bench reads code-0 start voltages of 0.697, 0.709 and 0.687 V at tt, ss
       and ff, pedestals of 0.26, 0.25 and 0.27 V below ``vth``. Row ``function`` at ff: no
       errors.
   * - F23
     - medium
     - An equaliser released at ramp start leaves the preamp settling at the code-0 crossing.
     - ``eq`` is high during the first 0.27 to 0.29 ns of ``share`` (block testbench) and
       shorts the preamp outputs.
     - The ``share`` bench prints the preamp's distance from rest at ``ramp_on`` rise: 16 to
       45 mV (differential), far from the 1 mV aim. No row carries it.

Found while closing the corners
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Name
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - F24
     - high
     - The clock fall kicked every ramp still running at that moment. ``ramp_on`` came from an
       AOI211 with ``clkb_gated`` next to its output, and at CLK fall the inner node of the
       clock pair, left at VSS, was shared with the high ``ramp_on``. The dip slowed the ramps
       of the codes above about 110 at tt, a step of about 0.5 LSB in the transfer, which
       moved with the clock's duty cycle.
     - ``ramp_on`` is ``NOT(share_r OR fired OR cmp)``, where ``share_r`` is ``share_b``
       inverted by its own gate, so no input of the gate moves while a ramp runs.
     - Bench ``core_linearity`` (outside CI, ``make long``): a smooth bow with no step. The
       phase generator notes give the runs before and after.
   * - F25
     - medium
     - Every whole-circuit bench started from an operating point with the code register in an
       arbitrary state (the reservoir near 0.38 V for a code-0 start) and VDDT 40 to 97 mV
       above its loaded level. The delay follows VDDT by 0.3 to 1.2 ps/mV with a 37 to 49 ns
       constant, so the first codes of ``transfer`` and ``numerics`` were measured on a
       drifting rail, and in ``inl`` at ss code 0 still rose by about 0.9 ps a cycle after
       25 cycles.
     - ``tools/code_schedule.py`` writes initial conditions that hold the code register at
       the first code, and ``benches/start_state.inc`` starts VDDT and the gated timing rail at
       the levels that long code-0 runs settle to at tt, ss and ff. The warm-up at the first
       code is 7 cycles in ``transfer``, 8 in ``numerics`` and 12 in ``inl``.
     - Scratch runs of five cycles at code 0 from the new start: the delay moved by 0.49,
       0.35 and 0.71 ps from the fourth to the fifth cycle at tt, ss and ff (the post scripts
       leave the first three out). Rows ``span`` and ``numerics`` in CI. ``inl`` at ss from the
       new start (outside CI) settles by its rule and reads 1.43 LSB, against 2.11 LSB before
       (0.84 and 0.29 LSB at tt and ff).

Review of the circuit after the accurate benches, and of the plan revised for the timing rail
--------------------------------------------------------------------------------------------

Settled whole-circuit runs of the earlier circuit at ss, with ammeters in the timing rail's
branches, found F26 to F34. A reading of the plan revised for the timing rail found F35 to F40,
which changed it. F31, F32 and F40 were answered with the one-hot selection, in the entries
below. A ``ripple`` run at ss, 1.62 V and 105 C found F41. The start-up aid of F38 is not built. Figures are schematic figures at tt, ss and ff
from the whole ``signoff run`` of a clean clone on the commit that takes the stop and the share
start at half of the timing rail, on the named bench, unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Name
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - F26
     - high
     - The timing rail followed the code. Where ``cmp`` came within 0.6 ns of the share start
       (above about code 160 at ss), the ``fired`` latch and the ramp gate drew about 9 uA less,
       and the 0.89 kOhm filter let VDDT rise 6.8 mV. The delay follows VDDT by -1.24 ps/mV at
       ss, so 0.85 LSB of the 1.26 LSB bow at ss was the rail, not the DAC path.
     - ``vddt_reg`` regulates VDDT from VREF, and the timing load no longer follows the code:
       the ``fired`` latch sets 0.23 to 0.27 ns after ``cmp`` at every code and only pulls the
       ramp gate down, and the comparator fires within 0.5 ns at ss.
     - Own row ``rail_shift`` (``transfer``): 0.053, 0.035 and 0.164 mV at tt, ss and ff; the
       rail current changes by 0.54, 0.47 and 1.40 uA over the codes. ``inl`` at ss
       (outside CI, split by segment as before): 0.34 LSB, against 1.26 to 1.43 LSB on the RC
       rail; CLK to ``ramp_on`` 0.05 LSB, ramp time 0.45 LSB, crossing to ``cmp`` -0.16 LSB,
       ``cmp`` to OUT 0.04 LSB, VDDT within 0.04 mV over the codes (top-level notes).
   * - F27
     - high
     - The RC rail passed VDD ripple 9.5 dB down at 10 MHz, so 20 mV of ripple left about
       6.7 mV on VDDT and about 8 ps peak to peak in the gate path alone at ss.
     - The regulator's pass gate follows VDD, and its loop holds VDDT at 10 MHz.
     - Own row ``rail_rejection`` (``rail_loop``): -38.6, -35.5 and -37.5 dB. In the split of
       ``ripple`` by supply path at ss (scratch runs) the timing rail carries 0.35 ps of the 9.2 ps amplitude,
       against 3.6 ps through the RC rail (top-level notes).
   * - F28
     - medium
     - The RC rail's 40 ns mode hid under the INL settling rule, and
       ``benches/start_state.inc`` started the benches at rail levels fitted to one circuit.
     - The regulated rail settles by itself, and the start state file is gone. From the
       operating point VDDT starts about 57 mV high (the regulator is slow at light load) and
       comes within 0.1 mV in about 12 cycles, so the whole-circuit benches hold their first
       code for 12 cycles. Each post script fails when the code register does not hold the
       first code at the first CLK rise.
     - ``rail_loop``: settled to 0.2 mV 61, 81 and 78 ns after the bias arrives. Unit tests of
       the register check.
   * - F29
     - high
     - ``jitter`` joined the ``stop`` nets of the steering driver and of a comparator at its
       trip point, so the ramp carried 31.5 uA instead of 74.6 uA at ss.
     - The steering driver's ``stop`` comes from a comparator with its input under ``vth``, as
       in a ramp, and the post script fails when the ramp current lies outside 70 to 80 uA.
     - ``jitter`` (stretch): 3.91, 4.36 and 3.64 ps with 76.5, 74.6 and 77.9 uA.
   * - F30
     - medium
     - The comparator took 0.63 to 0.66 ns from the crossing to ``cmp`` at ss, so the hold level
       was 0.26 V and the stop came 0.13 ns before the share start at code 255.
     - ``out2`` rests at VSS and trips ``out3``, whose trip point is set by its NMOS, so both
       are tied to VSS and the node swings a few hundred mV. Two inverters to ``cmp``, and
       ``stop_n`` cuts the ramp device one gate after the comparator.
     - Own rows ``hold_level`` (0.234, 0.229 and 0.245 V) and ``stop_margin`` (0.201, 0.215
       and 0.354 ns), ``transfer``, both edges taken at half of VDDT; crossing to ``cmp`` 0.409,
       0.488 and 0.342 ns.
   * - F31
     - medium
     - The 4 ns reservoir settles an 8-code step by about half of what is left each cycle, and
       ``transfer`` judged codes that had not settled.
     - ``transfer`` holds each code 7 to 12 cycles and takes a code into the rising-delay check
       only once its last two cycles agree within 0.2 LSB; a pair of codes one apart with an
       unsettled member counts as an error. ``inl`` holds code 0 for 14 cycles and each test
       code for 11, and fails unless a code's last two cycles agree within 0.05 LSB and the
       cycle mean of VDDT moved by less than 0.05 mV between them. Seven cycles a code, as the
       plan counted, left 0.1 to 0.27 LSB between the last two cycles at every corner (CI run
       of the selection with ``inl`` in it): an 8-code step settles by about 0.5 of what is
       left each cycle at tt and 0.6 at ss. A faster reservoir path is not built.
     - ``transfer``: no errors and no unsettled code at tt, ss and ff (CI run of the
       selection); with eight cycles after the 63-code steps ss counted two errors. ``inl``
       (``make long``, outside CI for cost): 0.171, 0.154 and 1.091 LSB at tt, ss and ff, and
       no run passed the rule (3, 2 and 22 codes over it, by at most 0.056, 0.075 and
       0.123 LSB). At ff the cycle-to-cycle change stays near the ``numerics`` figure.
   * - F32
     - medium
     - Simulation cost: the tree is 1084 of 1719 MOSFETs, and ``method=trap`` promised 1.34 times
       fewer iterations.
     - Trapezoidal integration at reltol 7e-5 held ``numerics`` at ss (0.091 LSB) and ff
       (0.074 LSB) on the circuit before this stage, for the same CPU time as gear at reltol
       1e-4. On the regulated rail gear at trtol 3 read 0.102 LSB at tt and ff, so all three
       corners were run again (scratch copies): trap at reltol 7e-5 read 0.070, 0.147 and
       0.084 LSB, gear at reltol 7e-5 0.091, 0.078 and 0.096 LSB, and gear at trtol 2 0.047,
       0.066 and 0.081 LSB. Trap took 0.74 times the iterations of gear at trtol 2 but misses
       at ss, so gear stays and the fixture takes trtol 2 (about 1.17 times the points of
       trtol 3). The selection comes next.
     - Row ``numerics``: 0.047, 0.066 and 0.081 LSB on the tree. The one-hot selection is
       577 MOSFETs against the tree's 1084, and a whole-circuit point costs 26 to 38 ms in CI
       against 71 to 78 ms before, about 18 CPU-seconds a cycle. ``numerics`` on the selection:
       0.060, 0.041 and 0.105 LSB, listed at ff. README cost table; table in the top-level notes.
   * - F33
     - medium
     - Six one-line changes to the measurement code left every test passing.
     - Tests with known answers for each. ``make mutants`` applies each change, kept as a
       deliberate test bug in ``tests/mutants/``, to a copy and requires a failing test.
     - ``make mutants`` (outside CI): each of the six fails a test.
   * - F34
     - medium
     - ``make sim`` exited non-zero on a missed row without saying so, ``make deps`` needed a
       Python it could install into, and ``.ci/run`` lacked ``patch`` and its ``PDK_ROOT``.
     - The packages go into ``build/venv``, whose bin leads ``PATH`` for the post scripts;
       ``requirements.txt`` pins numpy and pytest only; the README says what ``make sim``
       prints and when it fails; ``.ci/run`` installs ``patch`` and exports ``PDK_ROOT``.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - F35
     - high
     - A 25 Ohm regulator cannot be built on 49 pF and 40 uA.
     - ``vddt_reg`` as the revised plan asks: output-dominant on the 49 pF, standard-Vt pass
       device whose gate follows VDD, 39.0 uA of its own at tt.
     - Locked row ``rail_stability`` (``rail_loop``): 63.2, 63.7 and 67.4 degrees at the worse
       of 20 and 250 uA; crossover at 130 uA 20.8, 22.7 and 16.4 MHz; 130, 115 and 168 Ohm.
   * - F36
     - high
     - Halving ``R_iso`` cost the buffer its phase margin at ff and the share its settling.
     - ``R_iso`` stays at about 1 kOhm.
     - Row ``buffer_stability`` and own row ``share_settle``.
   * - F37
     - high
     - The ripple budget left out the paths that do not pass VDDT, among them ``out2``, which
       rested at VDD and tripped an inverter on VDDT.
     - ``out2`` rests at VSS and ``out3`` trips on its NMOS, so neither follows a supply.
     - Row ``supply_ripple``, listed: 19.7 ps peak to peak at ss. Split by supply path at ss the
       ramp core's VDD carries 2.4 ps of the 9.2 ps amplitude (2.7 ps before), the tree 7.0 ps.
   * - F38
     - high
     - The ramp mirror's bias, not the rail, sets the wake-up.
     - The start-up aid is not built. ``wakeup`` runs in CI, sized as before (140 cycles a
       code, two codes).
     - Row ``wakeup``: 351.6, 323.6 and 383.6 ns at tt, ss and ff (CI run of the selection).
   * - F39
     - medium-high
     - The power table did not close, and VDDT logic 0.53 V under VDD at ff would half turn on
       VDD-domain PMOS gates.
     - The steering drivers run on VDDT, every comparator reset sits on the rail of its node,
       ``vcas`` is pulled to VSS in power-down, and a 2 um MXNA holds the bootstrap gate against
       MXP, which conducts at ff. The comparator gave back 0.065 mW. The two VDDT highs that
       still reach VDD gates (the sequencer clock tap and the divider's flop, both
       standard-Vt with 0.35 um PMOS) are off the delay path and give clean levels.
     - Row ``active_power``: 1.408 mW at tt (``transfer``); ``powerdown_current`` 0.073 uA at
       ff; own row ``share_injection`` 0.037, 0.019 and 0.114 LSB (``share`` at reltol 5e-6). Scratch DC runs of those
       gates at 1.45 V in, ff, 105 C, 1.98 V: 36 to 49 nA each, output 85 uV over VSS (phase
       generator notes).
   * - F40
     - high
     - Most of the ripple came through the tree's VDD (7.0 of 11.25 ps at ss).
     - ``dac_select`` has NMOS switches alone, so no switch well sits on the string, and its
       decoders run from ``VDDS``, VDD through about 12 kOhm onto 4 pF of MIM, about 11 dB
       down at 10 MHz. The select lines drive a string four times stiffer than before.
     - Row ``supply_ripple``: 2.91, 4.45 and 2.52 ps peak to peak (CI
       run). Split by supply path at ss (scratch runs, the decoder filter then passing VDD
       nearly whole) the selection's VDD carries 0.16 ps of amplitude against 7.0 ps, and the
       ramp core's VDD is the largest part, 2.41 ps (top-level notes).
   * - F41
     - high
     - At ss, 1.62 V, 105 C ``cmp`` reset after CLK rise, so the ramp start followed d on VDD:
       33.6 ps of ripple.
     - d on VDDT; ``share`` resets the comparator's output; a 2 um ``vcas`` follower sink.
     - Own row ``ripple_slow_hot``: 7.38 ps (CI run).
