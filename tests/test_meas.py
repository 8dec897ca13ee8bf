"""Known answers for the delay extraction, cycle checks and endpoint INL."""

import os
from pathlib import Path

import numpy as np
import pytest

from jamtic_meas import post
from jamtic_meas.cycles import analyse, count_errors, settled_delays
from jamtic_meas.inl import endpoint_fit, inl_codes, worst
from jamtic_meas.waveform import WaveformError, crossings, read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 4e-9
STEP = 5e-12


def square(time, edges, rise=50e-12):
    """A 0-to-VDD logic waveform toggling at each time in ``edges``, with linear edges."""
    level = np.zeros_like(time)
    state = 0.0
    for edge in edges:
        ramp = np.clip((time - edge) / rise, 0, 1)
        level = level + (ramp if state == 0 else -ramp) * VDD
        state = 1 - state
    return level


def macro_waves(delays, codes, drop_out=None, drop_div2=None, double_div2=None, div2_lag=0.1e-9):
    """CLK, OUT, OUT_DIV2 and code for one cycle per entry of ``delays``."""
    n = len(delays)
    time = np.arange(0, (n + 1) * PERIOD + 1e-9, STEP)
    starts = 1e-9 + PERIOD * np.arange(n + 1)
    clk_edges = sorted([s for s in starts] + [s + PERIOD / 2 for s in starts])
    out_edges, div2_edges = [], []
    for index, (start, delay) in enumerate(zip(starts, delays)):
        if index != drop_out:
            out_edges += [start + delay, start + delay + 0.6e-9]
            if index != drop_div2:
                div2_edges.append(start + delay + div2_lag)
            if index == double_div2:
                div2_edges += [start + delay + div2_lag + 0.3e-9, start + delay + div2_lag + 0.6e-9]
    code = np.array([codes[min(int((t - 1e-9) // PERIOD), n - 1)] if t >= 1e-9 else codes[0]
                     for t in time])
    return time, square(time, clk_edges), square(time, out_edges), square(time, div2_edges), code


def levels_of(gray_code):
    return [VDD if gray_code >> bit & 1 else 0.0 for bit in range(8)]


def write_register(path, levels, end=2.5e-9):
    """Code register outputs g0 to g7 held at ``levels`` from 0 to ``end``."""
    time = np.arange(0, end + 1e-15, 10e-12)
    columns = []
    for level in levels:
        columns += [time, np.full_like(time, level)]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_crossings_interpolate_rising_and_falling_edges():
    time = np.linspace(0, 10e-9, 1001)
    values = np.sin(2 * np.pi * time / 4e-9)
    rises = crossings(time, values, 0.5, "rise")
    falls = crossings(time, values, 0.5, "fall")
    # sin crosses 0.5 rising at T/12 and falling at 5T/12
    assert rises[:2] == pytest.approx([4e-9 / 12, 4e-9 * 13 / 12], abs=2e-13)
    assert falls[:2] == pytest.approx([4e-9 * 5 / 12, 4e-9 * 17 / 12], abs=2e-13)
    assert len(crossings(time, values, 0.5, "both")) == len(rises) + len(falls)
    with pytest.raises(ValueError):
        crossings(time, values, 0.5, "up")


def test_cycle_delays_and_codes():
    delays = [1.20e-9, 1.21e-9, 2.30e-9]
    time, clk, out, div2, code = macro_waves(delays, [0, 1, 255])
    cycles = analyse(time, clk, out, div2, code, VDD)
    assert [c.code for c in cycles] == [0, 1, 255]
    # both edges are linear with 50 ps, so the delay is exact to the interpolation
    assert [c.delay for c in cycles] == pytest.approx(delays, abs=1e-13)
    assert all(c.out_rises == 1 and c.div2_ok for c in cycles)
    assert count_errors(cycles, settled_delays(cycles, last=1)) == 0


def test_missing_edges_and_divider_toggles_are_errors():
    delays = [1.2e-9, 1.3e-9, 1.4e-9, 1.5e-9]
    time, clk, out, div2, code = macro_waves(delays, [0, 1, 2, 3], drop_out=1)
    cycles = analyse(time, clk, out, div2, code, VDD)
    assert [c.out_rises for c in cycles] == [1, 0, 1, 1]
    assert np.isnan(cycles[1].delay)

    time, clk, out, div2, code = macro_waves(delays, [0, 1, 2, 3], drop_div2=2)
    cycles = analyse(time, clk, out, div2, code, VDD)
    assert [c.div2_ok for c in cycles] == [True, True, False, True]
    assert count_errors(cycles, settled_delays(cycles, last=1)) == 1


def test_slow_divider_is_right_and_a_double_toggle_is_an_error():
    delays = [1.2e-9, 2.7e-9, 1.4e-9, 1.5e-9]
    # a divider 1.3 ns behind OUT still toggles once per OUT edge, across the CLK edge
    time, clk, out, div2, code = macro_waves(delays, [0, 1, 2, 3], div2_lag=1.3e-9)
    cycles = analyse(time, clk, out, div2, code, VDD)
    assert [c.div2_ok for c in cycles] == [True] * 4

    time, clk, out, div2, code = macro_waves(delays, [0, 1, 2, 3], double_div2=1)
    cycles = analyse(time, clk, out, div2, code, VDD)
    assert [c.div2_ok for c in cycles] == [True, False, True, True]


def test_falling_delay_with_code_is_an_error_in_either_order():
    for delays in ([1.2e-9, 1.1e-9, 1.3e-9], [1.3e-9, 1.2e-9, 1.1e-9]):
        time, clk, out, div2, code = macro_waves(delays, [0, 1, 2])
        cycles = analyse(time, clk, out, div2, code, VDD)
        assert count_errors(cycles, settled_delays(cycles, last=1)) == (1 if delays[0] < delays[2] else 2)


def test_disabled_cycles_are_left_out():
    delays = [1.2e-9, 1.3e-9, 1.4e-9]
    time, clk, out, div2, code = macro_waves(delays, [0, 1, 2])
    enable = np.where(time > 4.5e-9, VDD, 0.0)
    cycles = analyse(time, clk, out, div2, code, VDD, enable=enable)
    assert [c.code for c in cycles] == [1, 2]


def test_endpoint_inl_known_bow():
    codes = np.array(inl_codes())
    lsb = 4.9e-12
    bow = 0.8 * np.sin(np.pi * codes / 255)          # in LSB, zero at both ends
    delays = 1.0e-9 + lsb * codes + bow * lsb
    values, fitted = endpoint_fit(codes, delays)
    assert fitted == pytest.approx(lsb, rel=1e-9)
    assert values == pytest.approx(bow, abs=1e-9)
    assert worst(values) == pytest.approx(0.8 * np.sin(np.pi * 128 / 255), abs=1e-9)

    # a falling transfer has the same INL in LSB of its own, negative step
    values_down, fitted_down = endpoint_fit(codes, 2e-9 - lsb * codes - bow * lsb)
    assert fitted_down == pytest.approx(-lsb, rel=1e-9)
    assert values_down == pytest.approx(bow, abs=1e-9)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.7, -0.9]) == -0.9
    assert worst([-0.9, 0.7]) == -0.9
    assert worst([-0.7, 0.9]) == 0.9
    assert worst([0.9, -0.7]) == 0.9


def test_inl_codes():
    codes = inl_codes()
    assert len(codes) == 33 and codes[0] == 0 and codes[-1] == 255
    assert codes[16] == 128 and codes[1] == 8 and codes[31] == 247


def test_endpoint_fit_rejects_bad_input():
    with pytest.raises(ValueError):
        endpoint_fit([0, 128, 255], [1e-9, np.nan, 2e-9])
    with pytest.raises(ValueError):
        endpoint_fit([0, 255], [1e-9, 2e-9])
    with pytest.raises(ValueError):
        endpoint_fit([0, 200, 100], [1e-9, 1.5e-9, 2e-9])
    with pytest.raises(ValueError):
        endpoint_fit([0, 128, 255], [1e-9, 1e-9, 1e-9])


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt", post.VECTORS)
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "garbled_transfer.txt", post.VECTORS)


def test_post_exits_nonzero_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "transfer"]) == 1
    assert "transfer" in capsys.readouterr().err
    (tmp_path / "inl.txt").write_text("1 2 3\n")
    assert post.main(["post", "inl"]) == 1


def write_run(path, delays, code):
    """A wake-up run: EN rises at 9.5 ns and the listed delays follow from the next cycle."""
    lead = [1.0e-9] * 3
    time, clk, out, div2, code_wave = macro_waves(lead + list(delays), [code] * (3 + len(delays)))
    enable = np.where(time > 9.5e-9, VDD, 0.0)
    columns = []
    for vector in (clk, out, div2, code_wave, enable):
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("slow_code", [0, 255])
def test_wakeup_takes_the_slower_code(tmp_path, slow_code):
    lsb = 5e-12
    final = {0: 1.0e-9, 255: 1.0e-9 + 255 * lsb}
    runs = {}
    for code in (0, 255):
        # 3 LSB off for 4 or 8 cycles, then settled for 30 cycles (120 ns)
        off = 8 if code == slow_code else 4
        delays = [final[code] + 3 * lsb] * off + [final[code]] * 30
        runs[code] = tmp_path / f"wakeup_code{code}.txt"
        write_run(runs[code], delays, code)
    figures = post.wakeup(runs, VDD)
    # cycles start at 13 ns after EN at 9.5 ns; the last bad cycle ends 4 ns after it starts
    fast_code = 255 - slow_code
    assert figures[f"settle_code{slow_code}_ns"] == pytest.approx(13.025 - 9.5 + 8 * 4, abs=0.01)
    assert figures[f"settle_code{fast_code}_ns"] == pytest.approx(13.025 - 9.5 + 4 * 4, abs=0.01)
    assert figures["settle_ns"] == figures[f"settle_code{slow_code}_ns"]


def test_wakeup_that_never_settles_fails(tmp_path):
    lsb = 5e-12
    runs = {}
    for code in (0, 255):
        delays = [1e-9 + code * lsb + (3 * lsb if k % 2 else 0) for k in range(10)]
        runs[code] = tmp_path / f"wakeup_code{code}.txt"
        write_run(runs[code], delays, code)
    with pytest.raises(WaveformError):
        post.wakeup(runs, VDD)


@pytest.mark.parametrize("settled_cycles, passes", [(25, True), (24, False)])
def test_wakeup_needs_100_ns_settled_before_the_end(tmp_path, settled_cycles, passes):
    lsb = 5e-12
    runs = {}
    for code in (0, 255):
        delays = [1e-9 + code * lsb + 3 * lsb] * 5 + [1e-9 + code * lsb] * settled_cycles
        runs[code] = tmp_path / f"wakeup_code{code}.txt"
        write_run(runs[code], delays, code)
    if passes:
        assert post.wakeup(runs, VDD)["settle_ns"] == pytest.approx(13.025 - 9.5 + 5 * 4, abs=0.01)
    else:
        with pytest.raises(WaveformError):
            post.wakeup(runs, VDD)


def write_spectrum(path, frequency, *densities):
    columns = []
    for density in densities:
        columns += [frequency, density]
    np.savetxt(path, np.column_stack(columns))


def test_jitter_known_answer(tmp_path):
    kelvin = 300.15
    capacitance, current = 180e-15, 75e-6
    slope = current / capacitance
    # vth less the code-255 start voltage at tt: 0.959 - 0.206 V
    ramp_time = 0.753 / slope

    frequency = np.logspace(3, 12, 3001)
    ktc_density = np.sqrt(post.BOLTZMANN * kelvin / capacitance / (frequency[-1] - frequency[0]))
    write_spectrum(tmp_path / "jitter_ktc.txt", frequency, np.full_like(frequency, ktc_density))

    # white current noise: the window integral is s^2 T / 2
    current_density = 2e-12
    write_spectrum(tmp_path / "jitter_current.txt", frequency[:2401],
                   np.full(2401, current_density))

    # comparator: 10 nV/sqrt(Hz) at the output up to 1 GHz, gain 4
    comparator = frequency[:1801]
    write_spectrum(tmp_path / "jitter_comparator.txt", comparator,
                   np.full_like(comparator, 40e-9), np.full_like(comparator, 10e-9))
    np.savetxt(tmp_path / "jitter_dc.txt", [[1.8, current]])

    figures = post.jitter(tmp_path, kelvin - 273.15)
    assert figures["ramp_ff"] == pytest.approx(180, rel=1e-3)
    assert figures["ktc_ps"] == pytest.approx(np.sqrt(post.BOLTZMANN * kelvin / capacitance) / slope * 1e12, rel=1e-3)
    assert figures["current_ps"] == pytest.approx(current_density * np.sqrt(ramp_time / 2) / current * 1e12, rel=0.02)
    assert figures["comparator_ps"] == pytest.approx(10e-9 * np.sqrt(comparator[-1] - comparator[0]) / slope * 1e12, rel=1e-3)
    assert figures["ramp_current_ua"] == pytest.approx(75, rel=1e-9)
    parts = [figures[name] for name in ("current_ps", "ktc_ps", "comparator_ps")]
    assert figures["jitter_ps"] == pytest.approx(np.sqrt(np.sum(np.square(parts))), rel=1e-9)


def test_jitter_missing_or_garbled_spectrum_fails(tmp_path):
    np.savetxt(tmp_path / "jitter_dc.txt", [[1.8, 75e-6]])
    with pytest.raises(WaveformError):
        post.jitter(tmp_path, 27)
    frequency = np.logspace(3, 12, 100)
    write_spectrum(tmp_path / "jitter_ktc.txt", frequency, -np.ones_like(frequency))
    with pytest.raises(WaveformError):
        post.jitter(tmp_path, 27)


def write_jitter_run(folder, current):
    frequency = np.logspace(3, 12, 601)
    write_spectrum(folder / "jitter_ktc.txt", frequency, np.full_like(frequency, 1e-12))
    write_spectrum(folder / "jitter_current.txt", frequency, np.full_like(frequency, 2e-12))
    write_spectrum(folder / "jitter_comparator.txt", frequency, np.full_like(frequency, 40e-9),
                   np.full_like(frequency, 10e-9))
    np.savetxt(folder / "jitter_dc.txt", [[1.8, current]])


@pytest.mark.parametrize("current, passes", [(69.5e-6, False), (70.5e-6, True), (79.5e-6, True),
                                             (80.5e-6, False), (31.5e-6, False), (-75e-6, False)])
def test_jitter_needs_the_ramp_current_of_a_ramp(tmp_path, current, passes):
    write_jitter_run(tmp_path, current)
    if passes:
        assert post.jitter(tmp_path, 27)["ramp_current_ua"] == pytest.approx(current * 1e6)
    else:
        with pytest.raises(WaveformError, match="ramp current"):
            post.jitter(tmp_path, 27)


def test_jitter_post_needs_sparse_in_every_analysis(tmp_path, monkeypatch, capsys):
    write_jitter_run(tmp_path, 75e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "jitter"]) == 1
    log = tmp_path / "run.log"
    log.write_text("Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n")
    assert post.main(["post", "jitter"]) == 1
    assert "Sparse" in capsys.readouterr().err
    log.write_text("Using SPARSE 1.3 as Direct Linear Solver\n" * 4)
    assert post.main(["post", "jitter"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ramp_current_ua"]) == pytest.approx(75)

    (tmp_path / "jitter_dc.txt").write_text("1.8\n")
    assert post.main(["post", "jitter"]) == 1


def test_ripple_counts_only_cycles_under_ripple():
    # 20 ps of settling drift before the sine starts, then 6 ps peak-to-peak of ripple
    starts = 1e-9 + 4e-9 * np.arange(90)
    drift = np.where(starts < post.RIPPLE_START, 20e-12 * (starts < 60e-9), 0.0)
    ripple = np.where(starts >= post.RIPPLE_START, 3e-12 * np.sin(2 * np.pi * 10e6 * starts), 0.0)
    cycles = [post.Cycle(s, 128, 1, 1.7e-9 + d + r, True) for s, d, r in zip(starts, drift, ripple)]
    assert post.ripple(cycles)["delay_pp_ps"] == pytest.approx(6.0, abs=0.05)
    cycles[60] = post.Cycle(starts[60], 128, 0, np.nan, False)
    with pytest.raises(WaveformError):
        post.ripple(cycles)
