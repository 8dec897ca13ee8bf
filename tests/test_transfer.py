"""Known answers for the transfer bench's post script: settling, rail, comparator and power."""

import numpy as np
import pytest

from jamtic_meas import post
from jamtic_meas.cycles import Cycle

from test_meas import VDD, square

PERIOD = 4e-9
STEP = 10e-12
LSB = 5e-12
VDDT = 1.45

# three start cycles, then a short copy of the bench's schedule
SCHEDULE = [(0, 3 + 3), (1, 3), (127, 3), (128, 6), (192, 3), (254, 3), (255, 3)]


def schedule_codes(schedule=SCHEDULE):
    return [code for code, count in schedule for _ in range(count)]


def gray_levels(code):
    return [VDD if (code ^ (code >> 1)) >> bit & 1 else 0.0 for bit in range(8)]


def write_transfer(folder, delays=None, cmp_delays=None, rail_levels=None, rail_currents=None,
                   supply_currents=None, register_code=None, schedule=SCHEDULE):
    """The five files of a transfer run, with one value of each figure per cycle.

    Every cycle starts at a CLK edge (crossing 25 ps later, as OUT does). The ramp rises at
    0.25 V/ns from 0.1 V under vth, crosses it 0.4 ns before OUT, is stopped 0.2 ns after OUT
    and held until the share window opens 2.9 ns after CLK. VDDT and the rail current carry a
    sine of one clock period on each cycle's level, which a cycle mean must not see."""
    codes = np.array(schedule_codes(schedule))
    count = len(codes)
    delays = np.array(delays if delays is not None else 1e-9 + LSB * codes + 0.1e-9)
    cmp_delays = np.full(count, 0.45e-9) if cmp_delays is None else np.asarray(cmp_delays)
    rail_levels = np.full(count, VDDT) if rail_levels is None else np.asarray(rail_levels)
    rail_currents = np.full(count, 150e-6) if rail_currents is None else np.asarray(rail_currents)
    supply_currents = (np.full(count, 0.5e-3) if supply_currents is None
                       else np.asarray(supply_currents))

    edges = 1e-9 + PERIOD * np.arange(count + 1)
    time = np.arange(0, edges[-1] + 1e-9, STEP)
    index = np.clip(np.searchsorted(edges + 25e-12, time, side="right") - 1, 0, count - 1)
    since = time - edges[index]

    clk = square(time, sorted(np.concatenate([edges, edges + PERIOD / 2])))
    # the first cycle makes no edge, as after the operating point
    out_edges = [edge + delay for edge, delay in zip(edges[1:count], delays[1:])]
    out = square(time, sorted(out_edges + [edge + 0.6e-9 for edge in out_edges]))
    div2 = square(time, [edge + 0.1e-9 for edge in out_edges])
    # the code steps 0.5 ns after a CLK edge to the code of the next cycle
    code = codes[np.clip(np.searchsorted(edges + 0.5e-9, time, side="right"), 0, count - 1)]
    enable = np.full_like(time, VDD)
    save(folder / "transfer.txt", time, clk, out, div2, code, enable)

    sine = np.sin(2 * np.pi * since / PERIOD)
    vddt = rail_levels[index] + 2e-3 * sine
    rail = rail_currents[index] + 20e-6 * sine
    save(folder / "transfer_rail.txt", time, vddt, rail)

    # supply current steps at the CLK crossings, so the power window sees whole cycles
    supply = [np.full_like(time, VDD), -supply_currents[index], np.full_like(time, 1.0),
              np.full_like(time, -25e-6), np.full_like(time, 0.6)]
    save(folder / "transfer_supply.txt", time, *supply)

    vth = np.full_like(time, 0.96)
    crossing = delays[index] - 0.4e-9
    stop = delays[index] + 0.2e-9
    rising = np.clip(0.25e9 * (since - crossing), -0.1, 0.25e9 * (stop - crossing))
    falling = np.clip(1e9 * (since - 2.9e-9), 0, None)
    over = np.maximum(rising - falling, -0.1)
    ramp = vth + np.where((index == 0) | (since < 0), -0.1, over)
    # ramp_on, share and cmp swing on the timing rail, as in the macro
    on_edges = np.concatenate([edges[1:count] + 0.3e-9, edges[1:count] + delays[1:] + 0.2e-9])
    ramp_on = square(time, sorted(on_edges)) / VDD * vddt
    share = square(time, sorted(np.concatenate([edges[:count] + 2.9e-9, edges[1:]]))) / VDD * vddt
    cmp_rises = edges[1:count] + delays[1:] - 0.4e-9 + cmp_delays[1:] - 25e-12
    cmp = square(time, sorted(np.concatenate([cmp_rises, edges[1:count] + 3.0e-9]))) / VDD * vddt
    save(folder / "transfer_ramp.txt", time, ramp, vth, ramp_on, share, cmp)

    register_time = time[time <= 2.5e-9]
    levels = gray_levels(codes[0] if register_code is None else register_code)
    save(folder / "transfer_register.txt", register_time,
         *[np.full_like(register_time, level) for level in levels])
    return edges + 25e-12


def save(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    capsys.readouterr()
    status = post.main(["post", "transfer"])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, captured.err


def last_of_each_code(schedule=SCHEDULE):
    ends = np.cumsum([count for _, count in schedule]) - 1
    return dict(zip([code for code, _ in schedule], ends))


def test_transfer_figures_known_answer(tmp_path, monkeypatch, capsys):
    codes = np.array(schedule_codes())
    delays = 1e-9 + LSB * codes
    # the last two cycles of code 255 differ by 0.1 LSB, and its first cycle is far off
    delays[-3] -= 20e-12
    delays[-1] += 0.5e-12
    write_transfer(tmp_path, delays=delays)
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["errors"] == 0
    assert figures["unsettled_codes"] == 0
    # settled code 255 is the mean of its last two cycles, 0.25 ps over 255 LSB
    assert figures["span_ns"] == pytest.approx((255 * LSB + 0.25e-12) * 1e9, abs=1e-6)
    assert figures["lsb_ps"] == pytest.approx((255 * LSB + 0.25e-12) / 255 * 1e12, abs=1e-6)
    # code 255 stops last: 2.9 ns less 1 ns, 255 LSB, 0.5 ps and the 0.2 ns stop
    assert figures["stop_margin_ns"] == pytest.approx(2.9 - 1 - 1.275 - 0.0005 - 0.2, abs=1e-5)
    assert figures["hold_level_v"] == pytest.approx(0.25 * 0.6, abs=1e-4)
    assert figures["crossing_to_cmp_ns"] == pytest.approx(0.45, abs=1e-5)


def test_power_is_taken_over_the_last_cycles_at_code_128(tmp_path, monkeypatch, capsys):
    codes = np.array(schedule_codes())
    currents = np.full(len(codes), 0.5e-3)
    at_128 = np.nonzero(codes == 128)[0]
    # the first of six cycles still settles and draws 1 mA, the last one draws 2 mA
    currents[at_128[0]] = 1e-3
    currents[at_128[-1]] = 2e-3
    write_transfer(tmp_path, supply_currents=currents)
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    # 1.8 V at 0.5 mA, 1.0 V at 25 uA and 10 uA at 0.6 V
    assert figures["power_mw"] == pytest.approx(0.9 + 0.025 + 0.006, rel=1e-3)


def test_start_cycles_are_left_out(tmp_path, monkeypatch, capsys):
    # the first cycle has no OUT edge at all, the next two are slow
    codes = np.array(schedule_codes())
    delays = 1e-9 + LSB * codes
    delays[1:3] += 0.5e-9
    write_transfer(tmp_path, delays=delays)
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0 and figures["errors"] == 0
    cycles, _, _ = post.load(tmp_path / "transfer.txt", VDD)
    assert len(cycles) == len(codes) - 3
    assert cycles[0].start == pytest.approx(1e-9 + 3 * PERIOD + 25e-12, abs=1e-13)


@pytest.mark.parametrize("late", [False, True])
def test_crossing_to_cmp_takes_the_longest_settled_cycle(tmp_path, monkeypatch, capsys, late):
    codes = schedule_codes()
    ends = last_of_each_code()
    cmp_delays = np.full(len(codes), 0.45e-9)
    # longer in one settled cycle, early or late in the run, and longer still in a cycle that
    # has not settled (the first at code 128), which does not count
    cmp_delays[ends[255] if late else ends[1] - 1] = 0.52e-9
    cmp_delays[ends[128 if late else 0] - 1] = 0.49e-9
    cmp_delays[ends[128] - 4] = 0.60e-9
    write_transfer(tmp_path, cmp_delays=cmp_delays)
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["crossing_to_cmp_ns"] == pytest.approx(0.52, abs=1e-5)


@pytest.mark.parametrize("rising", [True, False])
def test_rail_shift_and_current_per_code(tmp_path, monkeypatch, capsys, rising):
    codes = schedule_codes()
    ends = last_of_each_code()
    sign = 1 if rising else -1
    final = {0: 0.0, 1: 0.1e-3, 127: 0.3e-3, 128: 0.35e-3, 192: 0.2e-3, 254: 0.9e-3, 255: 0.8e-3}
    levels = np.array([VDDT + sign * final[code] for code in codes])
    currents = np.array([150e-6 + sign * final[code] * 10e-3 for code in codes])
    # every cycle but the last of a code is 3 mV and 30 uA off
    for position in range(len(codes)):
        if position not in ends.values():
            levels[position] += 3e-3
            currents[position] -= 30e-6
    write_transfer(tmp_path, rail_levels=levels, rail_currents=currents)
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    # the steps between cycles fall between two samples, worth up to 0.04 uA on a cycle mean
    assert figures["rail_shift_mv"] == pytest.approx(0.9, abs=0.01)
    for code, shift in final.items():
        assert figures[f"rail_ua_code{code}"] == pytest.approx(150 + sign * shift * 1e4, abs=0.05)
    assert figures["rail_change_ua"] == pytest.approx(9, abs=0.05)


def test_missing_old_or_garbled_files_fail(tmp_path, monkeypatch, capsys):
    write_transfer(tmp_path)
    assert run_post(tmp_path, monkeypatch, capsys)[0] == 0

    ramp = np.loadtxt(tmp_path / "transfer_ramp.txt")
    # the ramp file as the bench wrote it before cmp was saved
    np.savetxt(tmp_path / "transfer_ramp.txt", ramp[:, :8])
    assert run_post(tmp_path, monkeypatch, capsys)[0] == 1
    np.savetxt(tmp_path / "transfer_ramp.txt", ramp)

    rail = np.loadtxt(tmp_path / "transfer_rail.txt")
    np.savetxt(tmp_path / "transfer_rail.txt", rail[: len(rail) // 2])
    status, _, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1 and "cover" in err
    rail[:, 3] *= -1
    np.savetxt(tmp_path / "transfer_rail.txt", rail)
    status, _, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1 and "rail current" in err
    (tmp_path / "transfer_rail.txt").unlink()
    assert run_post(tmp_path, monkeypatch, capsys)[0] == 1


def test_a_ramp_without_its_comparator_edge_fails(tmp_path, monkeypatch, capsys):
    write_transfer(tmp_path)
    ramp = np.loadtxt(tmp_path / "transfer_ramp.txt")
    ramp[:, 9] = 0.0
    np.savetxt(tmp_path / "transfer_ramp.txt", ramp)
    status, _, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1 and "cmp" in err


def cycles_for(delays_by_code, schedule=((0, 4), (1, 4), (127, 4), (128, 4), (192, 4),
                                         (254, 4), (255, 4))):
    """Cycles of a schedule whose delays are 1 ns plus one LSB a code, with the listed codes'
    delays given cycle by cycle."""
    cycles, start = [], 1e-9
    for code, count in schedule:
        for index in range(count):
            delay = delays_by_code.get(code, [1e-9 + code * LSB] * count)[index]
            cycles.append(Cycle(start, code, 1, delay, True, start + PERIOD))
            start += PERIOD
    return cycles


def moving(code, change_lsb, offset=0.0):
    """Four cycles of a code whose last one moved by ``change_lsb`` from the one before."""
    final = 1e-9 + code * LSB + offset
    return [final, final, final, final + change_lsb * LSB]


def test_settled_codes_alone_are_checked_for_rising_delay():
    # code 192 sits below code 128, which counts only once it has settled
    below = -100 * LSB
    figures = post.transfer(cycles_for({192: moving(192, 0.25, below)}))
    assert figures["errors"] == 0 and figures["unsettled_codes"] == 1
    figures = post.transfer(cycles_for({192: moving(192, -0.25, below)}))
    assert figures["errors"] == 0 and figures["unsettled_codes"] == 1
    figures = post.transfer(cycles_for({192: moving(192, 0.15, below)}))
    assert figures["errors"] == 1 and figures["unsettled_codes"] == 0
    figures = post.transfer(cycles_for({192: moving(192, -0.15, below)}))
    assert figures["errors"] == 1 and figures["unsettled_codes"] == 0


@pytest.mark.parametrize("code", [0, 1, 127, 128, 254, 255])
def test_an_unsettled_code_of_a_one_code_step_is_an_error(code, capsys):
    figures = post.transfer(cycles_for({code: moving(code, 0.3)}))
    assert figures["errors"] == 1 and figures["unsettled_codes"] == 1
    assert f"code {code} moved" in capsys.readouterr().err


def test_a_pair_with_both_codes_unsettled_counts_once():
    figures = post.transfer(cycles_for({254: moving(254, 0.3), 255: moving(255, -0.4)}))
    assert figures["errors"] == 1 and figures["unsettled_codes"] == 2


def test_a_code_run_twice_or_a_falling_span_fails():
    schedule = ((0, 4), (128, 4), (0, 4), (255, 4))
    with pytest.raises(post.WaveformError):
        post.transfer(cycles_for({}, schedule))
    with pytest.raises(post.WaveformError):
        post.transfer(cycles_for({255: [1e-9] * 4}, ((0, 4), (255, 4))))
