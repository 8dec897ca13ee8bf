"""Cycle-by-cycle analysis of the macro's output against its clock."""

from dataclasses import dataclass

import numpy as np

from .waveform import crossings


@dataclass
class Cycle:
    start: float          # CLK rise at the macro pin, s
    code: int             # code in force for this cycle's ramp
    out_rises: int        # OUT rising edges within the cycle
    delay: float          # first OUT rise minus CLK rise, s (nan without an edge)
    div2_ok: bool         # OUT_DIV2 toggled exactly once before the next OUT edge
    end: float = np.nan   # next CLK rise, s


def analyse(time, clk, out, div2, code, vdd, enable=None):
    """Split the run into clock cycles and measure each one.

    ``code`` is the code schedule sampled on the same time axis; the code of a cycle
    is the one in force at its CLK rise. Cycles that start while ``enable`` is low
    are left out, and so is the last, unfinished cycle. OUT_DIV2 is right in a cycle
    when it toggles exactly once between the cycle's OUT rise and the next one.
    """
    level = vdd / 2
    clk_rises = crossings(time, clk, level, "rise")
    if enable is not None:
        clk_rises = clk_rises[np.interp(clk_rises, time, enable) > level]
    out_rises = crossings(time, out, level, "rise")
    div2_edges = crossings(time, div2, level, "both")

    cycles = []
    for start, end in zip(clk_rises[:-1], clk_rises[1:]):
        in_cycle = out_rises[(out_rises >= start) & (out_rises < end)]
        delay = in_cycle[0] - start if len(in_cycle) else np.nan
        div2_ok = False
        if len(in_cycle) == 1:
            later = out_rises[out_rises > in_cycle[0]]
            until = later[0] if len(later) else in_cycle[0] + (end - start)
            toggles = div2_edges[(div2_edges > in_cycle[0]) & (div2_edges < until)]
            div2_ok = len(toggles) == 1
        cycle_code = int(round(np.interp(start, time, code)))
        cycles.append(Cycle(start, cycle_code, len(in_cycle), delay, div2_ok, end))
    return cycles


def code_runs(cycles):
    """Runs of equal codes in the order of the schedule, as (code, [cycles])."""
    runs = []
    for cycle in cycles:
        if runs and runs[-1][0] == cycle.code:
            runs[-1][1].append(cycle)
        else:
            runs.append((cycle.code, [cycle]))
    return runs


def settled_delays(cycles, last=2):
    """Mean delay of the last ``last`` cycles of each run of equal codes, in code order of the run."""
    result = []
    for code, run in code_runs(cycles):
        if len(run) < last:
            raise ValueError(f"code {code} held for {len(run)} cycles, fewer than {last}")
        result.append((code, float(np.mean([c.delay for c in run[-last:]]))))
    return result


def count_errors(cycles, settled):
    """Cycles without exactly one OUT edge or with a bad OUT_DIV2 toggle, plus code steps
    whose settled delay does not rise."""
    errors = sum(1 for c in cycles if c.out_rises != 1 or not c.div2_ok)
    ordered = sorted(settled)
    errors += sum(1 for (c0, d0), (c1, d1) in zip(ordered, ordered[1:])
                  if not (c1 > c0 and d1 > d0))
    return errors
