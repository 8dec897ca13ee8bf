"""The code register start check of the whole-circuit post scripts."""

from pathlib import Path

import numpy as np
import pytest

from jamtic_meas import post
from jamtic_meas.waveform import WaveformError

from test_benches import write_numerics_run
from test_meas import PERIOD, VDD, levels_of, macro_waves, square, write_register

CASES = Path(__file__).parent / "cases"


def clock(first_code, end=10e-9):
    """CLK rising at 1 ns (crossing at 1.025 ns) and a code schedule holding the first code."""
    time = np.arange(0, end, 5e-12)
    clk = square(time, [1e-9, 3e-9, 5e-9, 7e-9])
    return time, clk, np.full_like(time, float(first_code))


@pytest.mark.parametrize("code, gray_code", [(0, 0), (1, 1), (5, 7), (128, 192), (255, 128)])
def test_register_holding_the_gray_code_passes(tmp_path, code, gray_code):
    path = write_register(tmp_path / "register.txt", levels_of(gray_code))
    assert post.check_register(path, *clock(code), VDD) == code


@pytest.mark.parametrize("code, held", [(1, 0b10000000), (255, 0b00000001), (128, 0b11000001),
                                        (5, 0b00000101), (0, 0b00000010)])
def test_register_holding_another_code_fails(tmp_path, code, held):
    # the first two are the right Gray code read in the wrong bit order
    path = write_register(tmp_path / "register.txt", levels_of(held))
    with pytest.raises(WaveformError, match="Gray code"):
        post.check_register(path, *clock(code), VDD)


def test_register_output_between_the_rails_fails(tmp_path):
    levels = levels_of(192)
    levels[3] = 0.5 * VDD
    path = write_register(tmp_path / "register.txt", levels)
    with pytest.raises(WaveformError, match="between the rails"):
        post.check_register(path, *clock(128), VDD)


def test_register_file_must_reach_the_first_clock_rise(tmp_path):
    path = write_register(tmp_path / "register.txt", levels_of(192), end=1.0e-9)
    with pytest.raises(WaveformError, match="first CLK rise"):
        post.check_register(path, *clock(128), VDD)


def test_missing_or_garbled_register_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        post.check_register(tmp_path / "absent.txt", *clock(0), VDD)
    path = write_register(tmp_path / "register.txt", levels_of(0)[:7])
    with pytest.raises(WaveformError):
        post.check_register(path, *clock(0), VDD)
    time, clk, code = clock(0)
    with pytest.raises(WaveformError):
        post.check_register(write_register(tmp_path / "register.txt", levels_of(0)), time,
                            np.zeros_like(clk), code, VDD)


def test_register_file_as_ngspice_writes_it():
    # a scratch deck started at code 126, whose Gray code is 01000001
    assert post.check_register(CASES / "register_code126.txt", *clock(126), VDD) == 126
    with pytest.raises(WaveformError):
        post.check_register(CASES / "register_code126.txt", *clock(127), VDD)


def write_waves(path, delays, codes):
    time, clk, out, div2, code = macro_waves(delays, codes)
    columns = []
    for vector in (clk, out, div2, code, np.full_like(time, VDD)):
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def run_main(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    capsys.readouterr()
    status = post.main(["post", bench])
    return status, capsys.readouterr()


def ripple_delays(count=65):
    starts = 1e-9 + PERIOD * np.arange(count)
    return list(1.7e-9 + 3e-12 * np.sin(2 * np.pi * 10e6 * (starts - post.RIPPLE_START))
                * (starts >= post.RIPPLE_START))


def test_ripple_post_checks_the_register(tmp_path, monkeypatch, capsys):
    delays = ripple_delays()
    write_waves(tmp_path / "ripple.txt", delays, [128] * len(delays))
    status, captured = run_main("ripple", tmp_path, monkeypatch, capsys)
    assert status == 1 and "ripple_register.txt" in captured.err

    write_register(tmp_path / "ripple_register.txt", levels_of(192))
    status, captured = run_main("ripple", tmp_path, monkeypatch, capsys)
    assert status == 0
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(printed["delay_pp_ps"]) == pytest.approx(6.0, abs=0.05)

    write_register(tmp_path / "ripple_register.txt", levels_of(128))
    status, captured = run_main("ripple", tmp_path, monkeypatch, capsys)
    assert status == 1 and "Gray code of code 128" in captured.err


def test_inl_and_transfer_posts_check_the_register_first(tmp_path, monkeypatch, capsys):
    for bench in ("inl", "transfer"):
        write_waves(tmp_path / f"{bench}.txt", [1.2e-9] * 6, [0] * 6)
        write_register(tmp_path / f"{bench}_register.txt", levels_of(1))
        status, captured = run_main(bench, tmp_path, monkeypatch, capsys)
        assert status == 1 and "Gray code of code 0" in captured.err

        # with the register right, the run fails later for the missing codes
        write_register(tmp_path / f"{bench}_register.txt", levels_of(0))
        status, captured = run_main(bench, tmp_path, monkeypatch, capsys)
        assert status == 1 and "register" not in captured.err


def test_numerics_post_checks_the_register_of_every_run(tmp_path, monkeypatch, capsys):
    for name, shift in (("klu", None), ("half", {9: 0.1e-12}), ("sparse", {13: 0.2e-12})):
        write_numerics_run(tmp_path / f"numerics_{name}.txt", shift)
        write_register(tmp_path / f"numerics_{name}_register.txt", levels_of(0))
    (tmp_path / "run.log").write_text("Using KLU as Direct Linear Solver\n" * 2
                                      + "Using SPARSE 1.3 as Direct Linear Solver\n")
    status, captured = run_main("numerics", tmp_path, monkeypatch, capsys)
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert status == 0 and float(printed["diff_lsb"]) == pytest.approx(0.2 / 5, abs=1e-4)

    write_register(tmp_path / "numerics_sparse_register.txt", levels_of(0b00010000))
    status, captured = run_main("numerics", tmp_path, monkeypatch, capsys)
    assert status == 1 and "numerics_sparse_register.txt" in captured.err
    (tmp_path / "numerics_sparse_register.txt").unlink()
    status, captured = run_main("numerics", tmp_path, monkeypatch, capsys)
    assert status == 1 and "numerics_sparse_register.txt" in captured.err
