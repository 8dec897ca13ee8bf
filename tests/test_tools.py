"""The long-run configuration and the code schedule writer."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import code_schedule  # noqa: E402
import long_config  # noqa: E402

CONFIG = '''[[bench]]
name = "inl"
deck = "benches/inl.sp"
minutes = 50

[[bench]]
name = "inl_long"
deck = "benches/inl_long.sp"

[[bench]]
name = "ripple"
deck = "benches/ripple.sp"
'''


def test_long_config_replaces_or_adds_the_limit():
    text = long_config.lengthen(CONFIG, "inl")
    assert text.count("minutes") == 1
    assert 'name = "inl"\ndeck = "benches/inl.sp"\nminutes = 240\n' in text
    text = long_config.lengthen(text, "ripple")
    assert text.endswith('name = "ripple"\ndeck = "benches/ripple.sp"\nminutes = 240\n')
    assert 'deck = "benches/inl_long.sp"\n\n' in text


def test_long_config_unknown_bench_fails():
    with pytest.raises(ValueError):
        long_config.lengthen(CONFIG, "wakeup")


def test_code_schedule_changes_half_a_nanosecond_after_a_clock_rise():
    changes, end = code_schedule.schedule([(0, 13), (8, 6), (16, 6)])
    assert [code for _, code in changes] == [8, 16]
    assert [time for time, _ in changes] == pytest.approx([53.5e-9, 77.5e-9])
    assert end == pytest.approx(101.5e-9)


def test_code_schedule_writes_one_source_a_bit(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/code_schedule.py"), "0:2", "5:2"],
                            capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert lines[0] == "Vcode code_sched 0 pwl(0.0000n 0 9.5000n 0 9.5010n 5)"
    assert lines[1] == "Vbit0 code_in0 0 pwl(0.0000n 0 9.5000n 0 9.5500n {vdd})"
    assert lines[2] == "Vbit1 code_in1 0 pwl(0.0000n 0)"
    assert lines[3] == "Vbit2 code_in2 0 pwl(0.0000n 0 9.5000n 0 9.5500n {vdd})"
    assert lines[9] == "* schedule ends at 17.5 ns"
    assert len([line for line in lines if line.startswith(".ic ")]) == 8
    assert subprocess.run([sys.executable, str(ROOT / "tools/code_schedule.py")],
                          capture_output=True).returncode != 0


def test_register_start_holds_the_gray_code_of_the_first_code():
    # code 5 is Gray 7: bits 0 to 2 high, the rest low
    lines = code_schedule.register_start(5).splitlines()[1:]
    high = [bit for bit, line in enumerate(lines) if "a_761_289#)={vdd}" in line]
    assert high == [0, 1, 2]
    assert "xreg2.a_543_47#)=0" in lines[2] and "xreg3.a_543_47#)={vdd}" in lines[3]
    assert all(f"xreg{bit}.a_1108_47#)=" + ("{vdd}" if bit in high else "0") in line
               for bit, line in enumerate(lines))
    # code 128 is Gray 192
    lines = code_schedule.register_start(128).splitlines()[1:]
    assert [bit for bit, line in enumerate(lines) if "a_761_289#)={vdd}" in line] == [6, 7]
