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
