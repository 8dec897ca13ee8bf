"""Known answers for the stop margin, hold level, numerics, INL settling and ripple fit."""

import numpy as np
import pytest

from jamtic_meas import post
from jamtic_meas.cycles import Cycle
from jamtic_meas.inl import inl_codes
from jamtic_meas.phases import ramp_phases
from jamtic_meas.waveform import WaveformError

from test_meas import PERIOD, VDD, levels_of, macro_waves, square, write_register

STEP = 1e-12


def phase_waves(stops, shares, peaks):
    """ramp, vth, ramp_on, share and CLK rises for one cycle per entry, times from CLK rise.

    The ramp sits ``peak`` over vth at the middle of its hold window, and 0.6 V over vth in
    spikes before the stop and inside the share window, which must not count."""
    count = len(stops)
    starts = 1e-9 + PERIOD * np.arange(count + 1)
    time = np.arange(0, starts[-1] + 1e-9, STEP)
    ramp_on = square(time, sorted(np.concatenate([starts[:-1] + 0.3e-9, starts[:-1] + stops])))
    share = square(time, sorted(np.concatenate([starts[:-1] + shares, starts[1:]])))
    over = np.zeros_like(time)
    for start, stop, share_start, peak in zip(starts, stops, shares, peaks):
        first, last = sorted((start + stop, start + share_start))
        middle, half = (first + last) / 2, (last - first) / 2
        over = np.maximum(over, peak * np.clip(1 - np.abs(time - middle) / half, 0, None))
        for spike in (start + 0.2e-9, start + max(stop, share_start) + 0.2e-9):
            over = np.maximum(over, 0.6 * (np.abs(time - spike) < 20e-12))
    vth = np.full_like(time, 0.96)
    return time, vth + over, vth, ramp_on, share, starts


@pytest.mark.parametrize("order", [1, -1])
def test_stop_margin_and_hold_level_known_answer_in_both_orders(order):
    stops = np.array([1.3e-9, 2.6e-9])[::order]
    shares = np.array([2.9e-9, 2.9e-9])
    peaks = np.array([0.08, 0.21])[::order]
    time, ramp, vth, ramp_on, share, starts = phase_waves(stops, shares, peaks)
    phases = ramp_phases(time, ramp, vth, ramp_on, share, starts, VDD / 2)
    assert [p.margin for p in phases] == pytest.approx(list(shares - stops), abs=1e-13)
    assert [p.hold_level for p in phases] == pytest.approx(list(peaks), abs=1e-3)
    assert min(p.margin for p in phases) == pytest.approx(0.3e-9, abs=1e-13)
    assert max(p.hold_level for p in phases) == pytest.approx(0.21, abs=1e-3)


def test_a_ramp_stopped_by_the_share_window_has_a_negative_margin():
    time, ramp, vth, ramp_on, share, starts = phase_waves(
        np.array([1.5e-9, 3.1e-9]), np.array([2.9e-9, 2.9e-9]), np.array([0.1, 0.1]))
    phases = ramp_phases(time, ramp, vth, ramp_on, share, starts, VDD / 2)
    assert phases[1].margin == pytest.approx(-0.2e-9, abs=1e-13)


def test_missing_share_or_ramp_fails():
    time, ramp, vth, ramp_on, share, starts = phase_waves(
        np.array([1.5e-9, 1.6e-9]), np.array([2.9e-9, 2.9e-9]), np.array([0.1, 0.1]))
    with pytest.raises(WaveformError):
        ramp_phases(time, ramp, vth, ramp_on, np.zeros_like(share), starts, VDD / 2)
    with pytest.raises(WaveformError):
        ramp_phases(time, ramp, vth, np.zeros_like(ramp_on), share, starts, VDD / 2)

    # a skipped ramp in one cycle is left out, the other cycle still counts
    skipped = np.where(time < starts[1], 0.0, ramp_on)
    phases = ramp_phases(time, ramp, vth, skipped, share, starts, VDD / 2)
    assert [p.start for p in phases] == pytest.approx([starts[1]])


def test_stop_and_share_switch_at_half_of_the_timing_rail():
    """ramp_on and share swing to a 1.45 V rail under a 1.98 V VDD with slow edges. The share
    switch kicks the ramp 0.3 V over vth after share passes half of the rail but before it
    passes VDD/2, and the kick belongs to the share window, not to the hold."""
    vdd, rail = 1.98, 1.45
    time = np.arange(0, 5e-9, STEP)
    fall, rise = 1.0e-9, 3.0e-9       # ramp_on starts to fall, share starts to rise
    ramp_on = rail * np.clip(np.where(time < fall, (time - 0.2e-9) / 0.2e-9,
                                      1 - (time - fall) / 0.2e-9), 0, 1)
    share = rail * np.clip((time - rise) / 0.4e-9, 0, 1)
    over = np.where((time > fall) & (time < 4.5e-9), 0.2, 0.0)
    over = np.where(np.abs(time - (rise + 0.24e-9)) < 10e-12, 0.3, over)
    vth = np.full_like(time, 0.96)
    cycles = [Cycle(0.0, 0, 1, 1.5e-9, True, 4.5e-9)]
    wave = {"ramp": vth + over, "vth": vth, "ramp_on": ramp_on, "share": share}

    margin, hold = post.stop_and_hold(time, wave, cycles, np.full_like(time, rail))
    # half of the rail: ramp_on at 1.1 ns, share at 3.2 ns
    assert margin == pytest.approx(2.1e-9, abs=1e-13)
    assert hold == pytest.approx(0.2, abs=1e-6)

    # VDD/2 would take the stop 37 ps early and the share start past the kick
    wrong = ramp_phases(time, vth + over, vth, ramp_on, share, [0.0, 4.5e-9], vdd / 2)
    assert wrong[0].hold_level == pytest.approx(0.3, abs=1e-6)


LSB = 5e-12


def write_numerics_run(path, shift=None, lsb=LSB, clock_shift=0.0):
    """Twelve cycles at code 0 and twelve at code 255, with an extra delay in some cycles and
    the whole run moved in time by ``clock_shift``."""
    codes = [0] * 12 + [255] * 12
    delays = np.array([1.0e-9 + code * lsb for code in codes])
    for cycle, extra in (shift or {}).items():
        delays[cycle] += extra
    time, clk, out, div2, code = macro_waves(list(delays), codes)
    columns = []
    for vector in (clk, out, div2, code, np.full_like(time, VDD)):
        columns += [time + clock_shift, vector]
    np.savetxt(path, np.column_stack(columns))
    return path


@pytest.mark.parametrize("swap", [False, True])
def test_numerics_known_differences(tmp_path, swap):
    # 0.2 ps late in one run and 0.3 ps early in the other, in the same cycle
    first, second = ({15: 0.2e-12}, {15: -0.3e-12})[::-1 if swap else 1]
    runs = {"klu": write_numerics_run(tmp_path / "klu.txt"),
            "half": write_numerics_run(tmp_path / "half.txt", first),
            "sparse": write_numerics_run(tmp_path / "sparse.txt", second)}
    figures = post.numerics(runs, VDD)
    half, solver = (0.2 / 5, 0.3 / 5)[::-1 if swap else 1]
    assert figures["half_reltol_lsb"] == pytest.approx(half, abs=1e-4)
    assert figures["solver_lsb"] == pytest.approx(solver, abs=1e-4)
    # the half and sparse runs are furthest apart
    assert figures["diff_lsb"] == pytest.approx(0.5 / 5, abs=1e-4)
    assert figures["lsb_ps"] == pytest.approx(5, abs=1e-4)


def test_numerics_takes_the_largest_pair_and_the_smaller_lsb(tmp_path):
    runs = {"klu": write_numerics_run(tmp_path / "klu.txt"),
            "half": write_numerics_run(tmp_path / "half.txt", {8: 0.4e-12}),
            "sparse": write_numerics_run(tmp_path / "sparse.txt", {8: -0.4e-12}, lsb=4e-12)}
    figures = post.numerics(runs, VDD)
    # code 255 of the sparse run is 255 ps earlier, in its own LSB of 4 ps
    assert figures["solver_lsb"] == pytest.approx(255 / 4, abs=1e-3)
    runs["sparse"] = write_numerics_run(tmp_path / "sparse.txt", {8: -0.4e-12})
    figures = post.numerics(runs, VDD)
    assert figures["diff_lsb"] == pytest.approx(0.8 / 5, abs=1e-4)
    assert figures["half_reltol_lsb"] == pytest.approx(0.4 / 5, abs=1e-4)


def test_numerics_leaves_out_the_warm_up_cycles(tmp_path):
    runs = {"klu": write_numerics_run(tmp_path / "klu.txt"),
            "half": write_numerics_run(tmp_path / "half.txt", {3: 2e-12, 4: 0.1e-12}),
            "sparse": write_numerics_run(tmp_path / "sparse.txt", {1: -2e-12, 20: 0.15e-12})}
    figures = post.numerics(runs, VDD)
    assert figures["half_reltol_lsb"] == pytest.approx(0.1 / 5, abs=1e-4)
    assert figures["solver_lsb"] == pytest.approx(0.15 / 5, abs=1e-4)
    assert post.numerics(runs, VDD, skip=3)["diff_lsb"] == pytest.approx(2 / 5, abs=1e-4)


def test_numerics_matches_cycles_whose_clock_edge_moved(tmp_path):
    runs = {"klu": write_numerics_run(tmp_path / "klu.txt"),
            "half": write_numerics_run(tmp_path / "half.txt", {9: 0.2e-12}, clock_shift=1.5e-12),
            "sparse": write_numerics_run(tmp_path / "sparse.txt", {13: -0.1e-12})}
    figures = post.numerics(runs, VDD)
    assert figures["diff_lsb"] == pytest.approx(0.2e-12 / LSB, rel=0.05)

    runs["half"] = write_numerics_run(tmp_path / "far.txt", {9: 0.2e-12}, clock_shift=40e-12)
    with pytest.raises(WaveformError):
        post.numerics(runs, VDD)


def test_numerics_identical_missing_or_short_runs_fail(tmp_path):
    klu = write_numerics_run(tmp_path / "klu.txt")
    half = write_numerics_run(tmp_path / "half.txt", {9: 0.1e-12})
    with pytest.raises(WaveformError):
        post.numerics({"klu": klu, "half": half, "sparse": klu}, VDD)
    with pytest.raises(WaveformError):
        post.numerics({"klu": klu, "half": half, "sparse": tmp_path / "absent.txt"}, VDD)
    data = np.loadtxt(half)
    np.savetxt(tmp_path / "short.txt", data[: len(data) // 2])
    with pytest.raises(WaveformError):
        post.numerics({"klu": klu, "half": half, "sparse": tmp_path / "short.txt"}, VDD)


def test_numerics_post_checks_the_solver_of_each_run(tmp_path, monkeypatch, capsys):
    write_numerics_run(tmp_path / "numerics_klu.txt")
    write_numerics_run(tmp_path / "numerics_half.txt", {9: 0.1e-12})
    write_numerics_run(tmp_path / "numerics_sparse.txt", {13: 0.2e-12})
    for name in post.NUMERIC_RUNS:
        write_register(tmp_path / f"numerics_{name}_register.txt", levels_of(0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))

    assert post.main(["post", "numerics"]) == 1
    log = tmp_path / "run.log"
    log.write_text("Using KLU as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n"
                   "Using KLU as Direct Linear Solver\n")
    assert post.main(["post", "numerics"]) == 1
    log.write_text("Circuit: x\nUsing KLU as Direct Linear Solver\nReset re-loads circuit x\n"
                   "Using KLU as Direct Linear Solver\nUsing SPARSE 1.3 as Direct Linear Solver\n")
    capsys.readouterr()
    assert post.main(["post", "numerics"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["diff_lsb"]) == pytest.approx(0.2 / 5, abs=1e-4)


def inl_cycles(bow, change_lsb=None, lsb=LSB, cycles=6):
    """Cycles at every test code, each settling geometrically onto 1 ns + code LSB + bow."""
    result, start = [], 1e-9
    for code in inl_codes():
        final = 1e-9 + code * lsb + bow(code) * lsb
        for index in range(cycles):
            # 4 LSB off at the first cycle, a quarter of that each cycle after
            delay = final - 4 * lsb * 0.25 ** index
            if change_lsb and code == change_lsb[0] and index == cycles - 1:
                delay = result[-1].delay + change_lsb[1] * lsb
            result.append(Cycle(start, code, 1, delay, True, start + PERIOD))
            start += PERIOD
    return result


def test_inl_known_bow_from_settling_codes():
    bow = lambda code: 0.6 * np.sin(np.pi * code / 255)
    figures = post.inl(inl_cycles(bow))
    # the mean of the last two cycles is 4 LSB (1/4^4 + 1/4^5) / 2 short, the same at every code
    assert figures["inl_signed_lsb"] == pytest.approx(0.6, abs=1e-3)
    assert figures["lsb_ps"] == pytest.approx(5, abs=1e-4)
    assert figures["settle_change_lsb"] == pytest.approx(4 * (0.25 ** 4 - 0.25 ** 5), abs=1e-6)

    figures = post.inl(inl_cycles(lambda code: -bow(code)))
    assert figures["inl_signed_lsb"] == pytest.approx(-0.6, abs=1e-3)
    assert figures["inl_lsb"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("code", [0, 128, 255])
def test_inl_fails_on_a_code_that_has_not_settled(code):
    flat = lambda code: 0.0
    assert post.inl(inl_cycles(flat, (code, 0.04)))["settle_change_lsb"] == pytest.approx(0.04, abs=1e-3)
    with pytest.raises(WaveformError):
        post.inl(inl_cycles(flat, (code, 0.06)))
    with pytest.raises(WaveformError):
        post.inl(inl_cycles(flat, (code, -0.06)))


def rail_for(cycles, moving_code=None, step=0.0):
    """VDDT sampled ten times a cycle: 1.45 V, with a step of ``step`` volts in the middle of
    the last cycle of ``moving_code``."""
    times, levels = [], []
    for index, cycle in enumerate(cycles):
        last = index + 1 == len(cycles) or cycles[index + 1].code != cycle.code
        for k in range(10):
            t = cycle.start + k * PERIOD / 10
            times.append(t)
            levels.append(1.45 + (step if last and cycle.code == moving_code and k >= 5 else 0.0))
    times.append(cycles[-1].start + PERIOD)
    levels.append(levels[-1])
    return np.array(times), np.array(levels)


@pytest.mark.parametrize("code", [0, 128, 255])
def test_inl_fails_on_a_rail_that_has_not_settled(code):
    flat = lambda code: 0.0
    cycles = inl_cycles(flat)
    # a step of s in the middle of the last cycle moves that cycle's mean by about s / 2
    figures = post.inl(cycles, rail=rail_for(cycles, code, 0.08e-3))
    assert figures["settle_rail_mv"] == pytest.approx(0.04, abs=5e-3)
    with pytest.raises(WaveformError):
        post.inl(cycles, rail=rail_for(cycles, code, 0.12e-3))
    with pytest.raises(WaveformError):
        post.inl(cycles, rail=rail_for(cycles, code, -0.12e-3))


def test_inl_missing_repeated_or_short_codes_fail():
    cycles = inl_cycles(lambda code: 0.0)
    with pytest.raises(WaveformError):
        post.inl([c for c in cycles if c.code != 128])
    with pytest.raises(WaveformError):
        post.inl(cycles + [Cycle(cycles[-1].start + PERIOD, 0, 1, 1e-9, True)] * 2)
    with pytest.raises(WaveformError):
        post.inl(inl_cycles(lambda code: 0.0, cycles=1))
    broken = list(cycles)
    broken[10] = Cycle(broken[10].start, broken[10].code, 0, np.nan, False)
    with pytest.raises(ValueError):
        post.inl(broken)


def ripple_cycles(amplitude, drift, phase=0.3, count=67):
    starts = 1e-9 + PERIOD * np.arange(count)
    under = starts - post.RIPPLE_START
    delays = (1.7e-9 + drift * under
              + amplitude * np.sin(2 * np.pi * 10e6 * under + phase) * (under >= 0))
    return [Cycle(s, 128, 1, d, True) for s, d in zip(starts, delays)]


@pytest.mark.parametrize("drift", [0.0, 40e-12 / 200e-9, -40e-12 / 200e-9])
def test_ripple_takes_out_a_linear_drift(drift):
    figures = post.ripple(ripple_cycles(3e-12, drift))
    # a 4 ns sample grid at 10 MHz sees the sine within 1 - cos(pi / 25) of its peak
    assert figures["delay_pp_ps"] == pytest.approx(6.0, abs=0.05)
    assert figures["sine_amplitude_ps"] == pytest.approx(3.0, abs=1e-6)
    # 40 ps over the 200 ns window is 200 ps/us
    assert figures["drift_ps_per_us"] == pytest.approx(np.sign(drift) * 200, abs=1e-6)
    assert figures["fit_residual_rms_ps"] == pytest.approx(0, abs=1e-6)


def test_ripple_short_or_broken_run_fails():
    with pytest.raises(WaveformError):
        post.ripple(ripple_cycles(3e-12, 0.0, count=40))
    cycles = ripple_cycles(3e-12, 0.0)
    cycles[30] = Cycle(cycles[30].start, 128, 0, np.nan, False)
    with pytest.raises(WaveformError):
        post.ripple(cycles)
