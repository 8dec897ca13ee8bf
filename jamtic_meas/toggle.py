"""First-harmonic gain of the DAC path at a twentieth of the clock: ``python3 -m jamtic_meas.toggle``.

The toggle bench steps through the pairs and toggles each between its two codes every HALF clocks.
vres is sampled at the end of every share window. The gain at the toggle frequency is taken
relative to the static step, which is the difference of the last samples of the two halves.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .waveform import WaveformError, read_wrdata

CLOCK = 4e-9
# a pair from each class: steps inside a group at the top, upper middle, middle and bottom
# (0, 64, 135, 254, the last also the two ends' pairs) and steps between groups (15, 127, 239)
PAIRS = (0, 15, 64, 127, 135, 239, 254)
HALF = 10
SETTLE = 16
PERIODS = 1

# the share switch opens a buffer delay after CLK rise, so this sample is still inside the window
SAMPLE_LEAD = 20e-12

DATA_FILE = "toggle.dat"


def segment_length():
    return SETTLE + 2 * HALF * PERIODS


def schedule(pairs=PAIRS):
    """Code for the share window of every clock cycle, pair after pair."""
    # the phase is chosen so that every segment ends with a whole period, high half last
    length = segment_length()
    offset = -length % (2 * HALF)
    codes = []
    for low in pairs:
        for cycle in range(length):
            codes.append(low + ((cycle + offset) // HALF) % 2)
    return np.array(codes)


def sample_times(count):
    return (np.arange(count) + 1) * CLOCK - SAMPLE_LEAD


def first_harmonic(values, bins):
    index = np.arange(len(values))
    return np.sum(values * np.exp(-2j * np.pi * bins * index / len(values)))


def pair_gains(samples, codes, pairs=PAIRS):
    """Complex toggle gain over static step for each pair, from one sample per cycle."""
    length = segment_length()
    if len(samples) != len(codes) or len(codes) != length * len(pairs):
        raise WaveformError(f"{len(samples)} samples for {len(pairs)} pairs of {length} cycles")
    if not np.all(np.isfinite(samples)):
        raise WaveformError("samples are not finite")

    window = 2 * HALF * PERIODS
    gains = []
    for number, low in enumerate(pairs):
        segment = samples[number * length:(number + 1) * length]
        segment_codes = codes[number * length:(number + 1) * length]
        # a half is ten time constants of R_iso and the reservoir, so its end is the static level
        static_low = segment[length - HALF - 1]
        static_high = segment[length - 1]
        step = static_high - static_low
        if step == 0:
            raise WaveformError(f"pair {low}: no static step")
        toggle = first_harmonic(segment[-window:], PERIODS)
        drive = first_harmonic(segment_codes[-window:].astype(float), PERIODS)
        gains.append(toggle / drive / step)
    return np.array(gains)


def spread_pct(values):
    values = np.asarray(values, dtype=float)
    return (values.max() - values.min()) / values.mean() * 100


def measure(path, pairs=PAIRS):
    time, wave = read_wrdata(path, ("vres", "code"))
    codes = schedule(pairs)
    times = sample_times(len(codes))
    if times[-1] > time[-1]:
        raise WaveformError(f"{path}: ends at {time[-1]:.3e} s, the schedule needs {times[-1]:.3e} s")

    # the code vector in the file must follow the schedule
    written = np.interp(times, time, wave["code"])
    if np.any(np.abs(written - codes) > 0.01):
        first = int(np.argmax(np.abs(written - codes) > 0.01))
        raise WaveformError(f"{path}: code {written[first]:.3f} in cycle {first}, expected {codes[first]}")

    gains = pair_gains(np.interp(times, time, wave["vres"]), codes, pairs)
    return gains


def report(gains, pairs=PAIRS):
    inphase = gains.real
    magnitude = np.abs(gains)
    lines = [f"gain_inphase_{low} = {value:.6f}" for low, value in zip(pairs, inphase)]
    lines += [f"gain_magnitude_{low} = {value:.6f}" for low, value in zip(pairs, magnitude)]
    spread_inphase = spread_pct(inphase)
    spread_magnitude = spread_pct(magnitude)
    lines += [
        f"spread_inphase_pct = {spread_inphase:.4f}",
        f"spread_magnitude_pct = {spread_magnitude:.4f}",
        f"spread_pct = {max(spread_inphase, spread_magnitude):.4f}",
    ]
    return lines


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        gains = measure(folder / DATA_FILE)
    except WaveformError as error:
        print(f"toggle: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(gains)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
