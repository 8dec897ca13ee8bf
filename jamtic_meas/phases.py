"""Stop margin and hold level of the ramp in each clock cycle."""

from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, crossings


@dataclass
class Phase:
    start: float          # CLK rise, s
    stop: float           # ramp_on fall, s
    share: float          # share rise, s
    hold_level: float     # highest ramp level over vth between stop and share, V

    @property
    def margin(self):
        return self.share - self.stop


def ramp_phases(time, ramp, vth, ramp_on, share, clk_rises, level):
    """One Phase for each cycle that has a ramp, between consecutive CLK rises.

    ``level`` is the switching level of ramp_on and share, a number or one value for each
    time point: half of the rail they swing on. The stop is the first ramp_on fall after its
    rise in the cycle, so a ramp that the share window cuts off gives a negative margin. A
    cycle without a ramp_on pulse (a skipped ramp, which the edge count already reports) has
    no stop and is left out. Every cycle must have a share rise.
    """
    on_rises = crossings(time, ramp_on - level, 0.0, "rise")
    on_falls = crossings(time, ramp_on - level, 0.0, "fall")
    share_rises = crossings(time, share - level, 0.0, "rise")
    over = ramp - vth

    phases = []
    for start, end in zip(clk_rises[:-1], clk_rises[1:]):
        shares = share_rises[(share_rises > start) & (share_rises < end)]
        if len(shares) != 1:
            raise WaveformError(f"{len(shares)} share rises in the cycle at {start:.4e} s")
        rises = on_rises[(on_rises >= start) & (on_rises < shares[0])]
        if not len(rises):
            continue
        falls = on_falls[on_falls > rises[0]]
        if not len(falls) or falls[0] >= end:
            raise WaveformError(f"ramp_on does not fall in the cycle at {start:.4e} s")
        stop = falls[0]
        first, last = sorted((stop, shares[0]))
        inside = (time > first) & (time < last)
        window = np.concatenate(([np.interp(first, time, over)], over[inside],
                                 [np.interp(last, time, over)]))
        phases.append(Phase(start, stop, shares[0], float(window.max())))
    if not phases:
        raise WaveformError("no cycle has a ramp")
    return phases
