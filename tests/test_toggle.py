import numpy as np
import pytest

from jamtic_meas import toggle
from jamtic_meas.waveform import WaveformError

LSB = -2.2e-3


def settle(codes, poles, lsb=LSB):
    """One-pole response of vres to the code schedule, sampled once a cycle, one pole per pair."""
    target = 0.77 + lsb * codes
    poles = np.broadcast_to(poles, (len(toggle.PAIRS),))
    pole = np.repeat(poles, toggle.segment_length())
    out = np.empty_like(target)
    level = target[0]
    for index, value in enumerate(target):
        level = pole[index] * level + (1 - pole[index]) * value
        out[index] = level
    return out


def one_pole(pole):
    z = np.exp(2j * np.pi / (2 * toggle.HALF))
    return (1 - pole) / (1 - pole / z)


def write(path, codes, samples):
    times = toggle.sample_times(len(codes))
    # two points a cycle, with the sample at its own time
    time = np.concatenate([times - toggle.CLOCK / 2, times])
    order = np.argsort(time)
    code = np.concatenate([codes, codes])[order]
    vres = np.concatenate([samples, samples])[order]
    time = time[order]
    np.savetxt(path, np.column_stack([time, vres, time, code]))


def test_instant_path_has_unit_gain():
    codes = toggle.schedule()
    gains = toggle.pair_gains(0.77 + LSB * codes, codes)
    assert np.allclose(gains, 1, atol=1e-12)


def test_one_pole_gain_matches_the_z_transform():
    codes = toggle.schedule()
    gains = toggle.pair_gains(settle(codes, 0.3), codes)
    assert np.allclose(gains, one_pole(0.3), rtol=1e-4)
    # worked by hand: 0.7 / (1 - 0.3 exp(-j pi / 10))
    assert gains[0].real == pytest.approx(0.9632, abs=1e-4)
    assert gains[0].imag == pytest.approx(-0.1249, abs=1e-4)


@pytest.mark.parametrize("where", [0, len(toggle.PAIRS) - 1])
def test_spread_sees_one_slow_pair_in_either_place(where):
    codes = toggle.schedule()
    poles = np.full(len(toggle.PAIRS), 0.3)
    poles[where] = 0.304
    gains = toggle.pair_gains(settle(codes, poles), codes)
    fast, slow = one_pole(0.3), one_pole(0.304)
    mean = (fast.real * (len(poles) - 1) + slow.real) / len(poles)
    expected = (fast.real - slow.real) / mean * 100
    assert expected == pytest.approx(0.102, abs=0.002)
    assert toggle.spread_pct(gains.real) == pytest.approx(expected, rel=0.01)


def test_spread_is_zero_for_equal_pairs():
    codes = toggle.schedule()
    gains = toggle.pair_gains(settle(codes, 0.3), codes)
    assert toggle.spread_pct(np.abs(gains)) < 1e-3


def test_file_round_trip(tmp_path):
    codes = toggle.schedule()
    path = tmp_path / "toggle.dat"
    write(path, codes, settle(codes, 0.3))
    gains = toggle.measure(path)
    assert np.allclose(gains.real, gains.real[0], rtol=1e-5)
    assert toggle.main(["toggle", str(tmp_path)]) == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        toggle.measure(tmp_path / "toggle.dat")
    assert toggle.main(["toggle", str(tmp_path)]) == 1


def test_garbled_code_fails(tmp_path):
    codes = toggle.schedule()
    wrong = codes.copy()
    wrong[40] += 1
    path = tmp_path / "toggle.dat"
    write(path, wrong, settle(codes, 0.3))
    with pytest.raises(WaveformError):
        toggle.measure(path)


def test_short_file_fails(tmp_path):
    codes = toggle.schedule()
    path = tmp_path / "toggle.dat"
    write(path, codes[:100], settle(codes, 0.3)[:100])
    with pytest.raises(WaveformError):
        toggle.measure(path)


def spreads(lines):
    printed = dict(line.split(" = ") for line in lines)
    return (float(printed["spread_inphase_pct"]), float(printed["spread_magnitude_pct"]),
            float(printed["spread_pct"]))


def test_report_takes_the_larger_spread_in_either_order():
    # equal magnitudes at phases of 0 and 0.2 rad: the in-phase part spreads, the magnitude not
    turned = np.exp(1j * np.array([0.0, 0.2]))
    inphase, magnitude, spread = spreads(toggle.report(turned, pairs=(0, 128)))
    expected = (1 - np.cos(0.2)) / ((1 + np.cos(0.2)) / 2) * 100
    assert inphase == pytest.approx(expected, abs=1e-4)
    assert magnitude == pytest.approx(0, abs=1e-4)
    assert spread == pytest.approx(expected, abs=1e-4)

    # equal in-phase parts of 0.9 with quadrature parts of 0 and 0.3: the magnitude spreads
    lagging = np.array([0.9, 0.9 - 0.3j])
    inphase, magnitude, spread = spreads(toggle.report(lagging, pairs=(0, 128)))
    expected = (np.hypot(0.9, 0.3) - 0.9) / ((np.hypot(0.9, 0.3) + 0.9) / 2) * 100
    assert inphase == pytest.approx(0, abs=1e-4)
    assert spread == pytest.approx(expected, abs=1e-4)
    assert spread > 5


def test_samples_lead_the_end_of_the_share_window():
    # the share window closes at every CLK rise, 4 ns apart from 4 ns on
    assert toggle.sample_times(3) == pytest.approx([3.98e-9, 7.98e-9, 11.98e-9], abs=1e-15)


def test_a_kick_after_the_clock_rise_is_not_sampled(tmp_path):
    # vres holds the code's level up to each CLK rise and jumps to 0.5 V for 40 ps after it,
    # where the opening share switch kicks it
    codes = toggle.schedule()
    levels = 0.77 + LSB * codes
    rises = (np.arange(len(codes)) + 1) * toggle.CLOCK
    time = np.concatenate([rises - 2e-9, rises - 1e-12, rises + 2e-12, rises + 40e-12])
    vres = np.concatenate([levels, levels, np.full_like(levels, 0.5), np.full_like(levels, 0.5)])
    code = np.concatenate([codes, codes, codes, codes])
    order = np.argsort(time)
    np.savetxt(tmp_path / "toggle.dat",
               np.column_stack([time[order], vres[order], time[order], code[order]]))
    gains = toggle.measure(tmp_path / "toggle.dat")
    assert np.allclose(gains, 1, atol=1e-9)
