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
     - Row ``supply_ripple`` (bench ``ripple``) at every corner. Unmet: 23.6, 18.1 and 19.0 ps
       at tt, ss and ff (``ripple``, schematic). The ramp core's own block testbench puts 4 ps
       of it at ss in the ramp current, and the rest is not yet split between blocks.
   * - F2
     - high
     - A low-Vt PMOS input pair reaches only about 0.80 V at ss, -40 C, so codes near 0
       would lose buffer loop gain with a 0.85 V top of range.
     - ``vth`` is a string tap at about 0.90 V and the DAC range is about 0.20 to 0.77 V.
       Every device that handles the signal range is low-Vt.
     - Own row ``headroom`` (bench ``headroom``) at every corner: 82.3, 84.2 and 75.9 dB at
       tt, ss and ff (``headroom``, schematic).
   * - F3
     - high
     - The buffer's output pole moves with the share current (13 to 37 uA), so its gain at
       the self-test rate drifts 0.5 to 1.2 % over the code walk and bows the self-test INL.
     - ``R_iso`` of about 1 kOhm between the opamp output and the 4 pF reservoir, so a
       linear RC sets the response. Feedback is taken at the opamp output.
     - Own row ``toggle`` (bench ``toggle``) at every corner. Unmet: the spread is 47 to 60 %
       over the 11 pairs (``toggle``, schematic).
   * - F4
     - high
     - An INL run with wake-up and ten cycles a code would take about 13 CPU-minutes and
       overrun CI.
     - The ``inl`` bench starts at code 0, settles for 16 cycles and then holds each of the
       33 codes for 7 cycles. CPU times are recorded in the README.
     - Bench ``inl``, CPU time in the README. Unmet: the whole circuit needs about 80 to
       110 ms a time point against the 4.5 ms the plan assumed, so an INL run takes about an
       hour.
   * - F5
     - high
     - A clock-gating latch cell and a bench clock buffer on the measured supply would add
       up to 9 uA in power-down.
     - The first gate on CLK is a static NAND with EN. The ``powerdown`` bench runs its
       clock driver from a supply that is not counted.
     - Row ``powerdown_current`` (bench ``powerdown``) at ff: 0.08 uA with 24 kit reset flops
       standing in for the sequencer (``powerdown``, ff, schematic).
   * - F6
     - medium
     - Junction capacitance on the ramp node changes 16 to 28 % over the range, so 10 fF of
       junction bends the transfer by about 0.35 LSB.
     - Not met yet. The share switch had to grow to 24 um to settle at ss, and its junction
       now loses 6.9 fF over the range. A p+ balance junction brought the change to about
       2 fF but made the delay line worse, so it was left out.
     - Own row ``ramp_cv`` (bench ``ramp_cv``): 3.4, 4.7 and 3.1 fF at tt, ss and ff.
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
     - The share delay d tracks process (about 1.0 ns at ss, 0.45 ns at ff), so OUT stays
       high for at least 0.5 ns at every code and corner.
     - Row ``function`` counts OUT_DIV2 errors at codes 0 and 255 at every corner. The
       ``phase_gen`` block testbench gives d of 0.88 ns and OUT high for 0.92 ns at ss.
   * - F10
     - high
     - At ff, 105 C near code 255 an NMOS mirror load leaves the PMOS pair under 0.13 V, so
       the buffer loses its gain.
     - Folded-cascode first stage with the low-Vt PMOS pair in its own well.
     - Own row ``headroom`` at ff: 75.9 dB (``headroom``, ff, schematic).
   * - F11
     - medium
     - A transmission-gate share switch has a PMOS half that stops conducting inside the code
       range, which injects a hinge of about 0.6 LSB.
     - The share switch is a low-Vt NMOS with a half-size dummy. Transmission gates stay in
       the tree.
     - ``inl`` at every corner.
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
       spread is 47 to 60 %.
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
