"""Post-processing of the whole-circuit benches: ``python3 -m jamtic_meas.post BENCH``.

Each bench writes its waveforms with wrdata into its run folder, $SIGNOFF_DIR (CLK, OUT,
OUT_DIV2, the code schedule and EN, and the code register outputs around the first CLK rise
in a file of their own); this prints the bench's figures as ``name = value``.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .cycles import Cycle, analyse, code_runs, count_errors, settled_delays
from .inl import endpoint_fit, inl_codes, worst
from .phases import ramp_phases
from .waveform import WaveformError, crossings, read_wrdata

VECTORS = ("clk", "out", "div2", "code", "en")
REGISTER_VECTORS = tuple(f"g{bit}" for bit in range(8))

# cycles left out after the operating point while the logic states resolve
START_CYCLES = 3


def gray(code):
    return code ^ (code >> 1)


def check_register(path, time, clk, code, vdd):
    """Raise unless the code register outputs g0 to g7 hold the Gray code of the first code
    at the first CLK rise, and return that code.

    The decks start the register with .ic lines on nodes inside the kit's flops, and ngspice
    ignores such a line without a warning once the node is renamed."""
    rises = crossings(time, clk, vdd / 2, "rise")
    if not len(rises):
        raise WaveformError("no CLK rise for the code register check")
    first_rise = rises[0]
    first_code = int(round(np.interp(first_rise, time, code)))
    register_time, outputs = read_wrdata(path, REGISTER_VECTORS)
    if not register_time[0] <= first_rise <= register_time[-1]:
        raise WaveformError(f"{path}: the code register is written from {register_time[0]:.3e} "
                            f"to {register_time[-1]:.3e} s, not at the first CLK rise "
                            f"({first_rise:.3e} s)")
    levels = [float(np.interp(first_rise, register_time, outputs[name]))
              for name in REGISTER_VECTORS]
    between = [f"g{bit} ({level:.3f} V)" for bit, level in enumerate(levels)
               if 0.2 * vdd < level < 0.8 * vdd]
    if between:
        raise WaveformError(f"{path}: code register output {', '.join(between)} between the "
                            f"rails at the first CLK rise")
    held = sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2)
    if held != gray(first_code):
        raise WaveformError(f"{path}: the code register holds {held:08b} at the first CLK rise, "
                            f"not {gray(first_code):08b}, the Gray code of code {first_code}")
    return first_code


def load(path, vdd, skip=START_CYCLES, register=None):
    time, wave = read_wrdata(path, VECTORS)
    if register is not None:
        check_register(register, time, wave["clk"], wave["code"], vdd)
    cycles = analyse(time, wave["clk"], wave["out"], wave["div2"], wave["code"], vdd,
                     enable=wave["en"])
    if len(cycles) <= skip:
        raise WaveformError(f"{path}: only {len(cycles)} enabled clock cycles")
    return cycles[skip:], time, wave


SUPPLY_VECTORS = ("vdd", "idd", "vref", "iref", "vbias")
IBIAS = 10e-6


def average_power(path, start, end):
    """Mean power into the macro from VDD, VREF and IBIAS between two times, in W.

    Source currents are ngspice branch currents, negative while the source delivers."""
    time, wave = read_wrdata(path, SUPPLY_VECTORS)
    if start < time[0] or end > time[-1] or end <= start:
        raise WaveformError(f"{path}: the window {start:g} to {end:g} s is outside the run")
    grid = np.linspace(start, end, 20001)
    power = (-np.interp(grid, time, wave["vdd"] * wave["idd"])
             - np.interp(grid, time, wave["vref"] * wave["iref"])
             + IBIAS * np.interp(grid, time, wave["vbias"]))
    return float(np.mean(power))


def power_window(cycles, code=128, count=4):
    """Start and end of the last ``count`` cycles at ``code``."""
    run = [c for c in cycles if c.code == code]
    if len(run) < count + 1:
        raise WaveformError(f"fewer than {count + 1} cycles at code {code} for the power window")
    return run[-count - 1].start, run[-1].start


RAMP_VECTORS = ("ramp", "vth", "ramp_on", "share", "cmp")
RAIL_VECTORS = ("vddt", "rail")


def covers(time, cycles, path):
    if cycles[0].start < time[0] or not cycles[-1].end <= time[-1]:
        raise WaveformError(f"{path}: does not cover the clock cycles")


def stop_and_hold(time, wave, cycles, vddt):
    """Smallest stop margin (s) and highest hold level over vth (V) of the listed cycles.

    ramp_on and share swing on the timing rail, so they switch at half of ``vddt`` (one value
    for each time point). At ff the rail is 0.53 V under VDD, and VDD/2 would put the share
    start at two thirds of its edge, after the share switch has begun to turn on."""
    bounds = np.append([c.start for c in cycles], cycles[-1].end)
    phases = ramp_phases(time, wave["ramp"], wave["vth"], wave["ramp_on"], wave["share"],
                         bounds, vddt / 2)
    return min(p.margin for p in phases), max(p.hold_level for p in phases)


def crossing_to_cmp(time, wave, vddt, cycles):
    """Longest time from the ramp crossing vth to cmp rising through half of VDDT (s)."""
    crossings_up = crossings(time, wave["ramp"] - wave["vth"], 0.0, "rise")
    cmp_rises = crossings(time, wave["cmp"] - vddt / 2, 0.0, "rise")
    longest = 0.0
    for cycle in cycles:
        crossing = crossings_up[(crossings_up >= cycle.start) & (crossings_up < cycle.end)]
        if not len(crossing):
            raise WaveformError(f"the ramp does not cross vth in the cycle at {cycle.start:.4e} s")
        rise = cmp_rises[(cmp_rises > crossing[0]) & (cmp_rises < cycle.end)]
        if not len(rise):
            raise WaveformError(f"cmp does not rise after the crossing in the cycle at "
                                f"{cycle.start:.4e} s")
        longest = max(longest, rise[0] - crossing[0])
    return longest


def cycle_mean(time, values, start, end):
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside],
                             [np.interp(end, time, values)]))
    return float(np.trapezoid(levels, times)) / (end - start)


def rail_by_code(time, wave, cycles):
    """Mean VDDT (V) and pass device current (A) over the last cycle of each code."""
    vddt, current = {}, {}
    for code, run in code_runs(cycles):
        last = run[-1]
        vddt[code] = cycle_mean(time, wave["vddt"], last.start, last.end)
        current[code] = cycle_mean(time, wave["rail"], last.start, last.end)
    low = [code for code, value in current.items() if not value > 0]
    if low:
        raise WaveformError(f"the rail current is not positive at codes {low}")
    return vddt, current


# A code counts as settled when its last two cycles agree within this many LSB. A step that
# halves what is left every cycle, as the reservoir's 4 ns RC does, then leaves the mean of
# those two cycles within 0.3 LSB of the final delay, so two codes one LSB apart cannot swap
# places.
TRANSFER_SETTLED_LSB = 0.2


def transfer(cycles, settled_lsb=TRANSFER_SETTLED_LSB):
    """Errors, span and LSB. The rising-delay check skips codes that have not settled, but a
    pair of codes one apart in the schedule is counted as an error when either has not."""
    runs = code_runs(cycles)
    codes = [code for code, _ in runs]
    if len(set(codes)) != len(codes):
        raise WaveformError("transfer: a code is run twice")
    settled = settled_delays(cycles)
    by_code = dict(settled)
    if 0 not in by_code or 255 not in by_code:
        raise WaveformError("transfer: codes 0 and 255 must both be run")
    span = by_code[255] - by_code[0]
    lsb = span / 255
    if not lsb > 0:
        raise WaveformError("transfer: code 255 is not slower than code 0")

    change = {code: abs(run[-1].delay - run[-2].delay) / lsb for code, run in runs}
    unsettled = [code for code in codes if not change[code] <= settled_lsb]
    errors = count_errors(cycles, [(code, delay) for code, delay in settled
                                   if code not in unsettled])

    ordered = sorted(codes)
    neighbours = [(low, high) for low, high in zip(ordered, ordered[1:]) if high == low + 1]
    missed = [(low, high) for low, high in neighbours
              if low in unsettled or high in unsettled]
    errors += len(missed)
    for code in unsettled:
        print(f"post transfer: code {code} moved {change[code]:.3f} LSB between its last two "
              f"cycles, left out of the rising-delay check", file=sys.stderr)
    for low, high in missed:
        print(f"post transfer: codes {low} and {high} cannot be compared, counted as an error",
              file=sys.stderr)
    return {
        "errors": errors,
        "span_ns": span * 1e9,
        "lsb_ps": lsb * 1e12,
        "unsettled_codes": len(unsettled),
    }


def transfer_bench(run_dir, vdd):
    cycles, _, _ = load(run_dir / "transfer.txt", vdd, register=run_dir / "transfer_register.txt")
    figures = transfer(cycles)

    start, end = power_window(cycles)
    figures["power_mw"] = average_power(run_dir / "transfer_supply.txt", start, end) * 1e3

    ramp_path = run_dir / "transfer_ramp.txt"
    time, ramp = read_wrdata(ramp_path, RAMP_VECTORS)
    covers(time, cycles, ramp_path)
    rail_path = run_dir / "transfer_rail.txt"
    rail_time, rail = read_wrdata(rail_path, RAIL_VECTORS)
    covers(rail_time, cycles, rail_path)
    vddt = np.interp(time, rail_time, rail["vddt"])

    margin, hold = stop_and_hold(time, ramp, cycles, vddt)
    figures["stop_margin_ns"] = margin * 1e9
    figures["hold_level_v"] = hold

    settled_cycles = [cycle for _, run in code_runs(cycles) for cycle in run[-2:]]
    figures["crossing_to_cmp_ns"] = crossing_to_cmp(time, ramp, vddt, settled_cycles) * 1e9

    levels, currents = rail_by_code(rail_time, rail, cycles)
    figures["rail_shift_mv"] = (max(levels.values()) - min(levels.values())) * 1e3
    for code, current in currents.items():
        figures[f"rail_ua_code{code}"] = current * 1e6
    figures["rail_change_ua"] = (max(currents.values()) - min(currents.values())) * 1e6
    return figures


# A code counts as settled when its last two cycles agree within SETTLED_LSB and the cycle
# mean of VDDT moved by less than SETTLED_RAIL_V between them.
SETTLED_LSB = 0.05
SETTLED_RAIL_V = 0.05e-3


def inl(cycles, rail=None, settled_lsb=SETTLED_LSB, settled_rail=SETTLED_RAIL_V):
    """INL at the test codes from the mean of each code's last two cycles. ``rail`` is
    (time, VDDT); without it the rail part of the settling rule is not judged."""
    segments = []
    for cycle in cycles:
        if segments and segments[-1][0] == cycle.code:
            segments[-1][1].append(cycle)
        else:
            segments.append((cycle.code, [cycle]))
    runs = dict(segments)
    if len(runs) != len(segments):
        raise WaveformError("inl: a code is run twice")
    codes = inl_codes()
    missing = [code for code in codes if code not in runs]
    if missing:
        raise WaveformError(f"inl: codes {missing} were not run")
    short = [code for code in codes if len(runs[code]) < 2]
    if short:
        raise WaveformError(f"inl: codes {short} have fewer than two cycles")
    delays = {code: [cycle.delay for cycle in runs[code]] for code in codes}
    values, lsb = endpoint_fit(codes, [np.mean(delays[code][-2:]) for code in codes])

    # the last two cycles of every code must agree, or the code had not settled
    change = {code: abs(delays[code][-1] - delays[code][-2]) / abs(lsb) for code in codes}
    moving = [code for code in codes if not change[code] <= settled_lsb]
    if moving:
        listed = ", ".join(f"{code} ({change[code]:.3f} LSB)" for code in moving)
        raise WaveformError(f"inl: not settled at code {listed}")
    figures = {"inl_lsb": abs(worst(values)), "inl_signed_lsb": worst(values),
               "lsb_ps": lsb * 1e12, "settle_change_lsb": max(change.values())}

    if rail is not None:
        time, vddt = rail
        last, before = {}, {}
        for code in codes:
            first, second = runs[code][-2:]
            before[code] = cycle_mean(time, vddt, first.start, first.end)
            last[code] = cycle_mean(time, vddt, second.start, second.end)
        moved = {code: abs(last[code] - before[code]) for code in codes}
        rail_moving = [code for code in codes if not moved[code] < settled_rail]
        if rail_moving:
            listed = ", ".join(f"{code} ({moved[code] * 1e3:.4f} mV)" for code in rail_moving)
            raise WaveformError(f"inl: VDDT not settled at code {listed}")
        figures["settle_rail_mv"] = max(moved.values()) * 1e3
    return figures


def inl_bench(run_dir, vdd):
    cycles, _, _ = load(run_dir / "inl.txt", vdd, register=run_dir / "inl_register.txt")
    rail_path = run_dir / "inl_rail.txt"
    time, rail = read_wrdata(rail_path, ("vddt",))
    covers(time, cycles, rail_path)
    return inl(cycles, rail=(time, rail["vddt"]))


# the ripple bench starts its 10 MHz sine at 49 ns, after twelve cycles of settling
RIPPLE_START = 49e-9
RIPPLE_FREQUENCY = 10e6


def ripple(cycles, start=RIPPLE_START, frequency=RIPPLE_FREQUENCY):
    """Delay peak-to-peak under the ripple once a fitted linear drift is taken out.

    The drift and the sine at the ripple frequency are fitted together by least squares."""
    kept = [c for c in cycles if c.start >= start]
    times = np.array([c.start for c in kept]) - start
    delays = np.array([c.delay for c in kept])
    if delays.size < 10 or not np.all(np.isfinite(delays)):
        raise WaveformError("ripple: too few cycles or a cycle without an edge")
    if times[-1] < 2 / frequency - 2 * np.median(np.diff(times)):
        raise WaveformError("ripple: the run covers less than two ripple periods")
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.ones_like(times), times, np.sin(phase), np.cos(phase)])
    fit, *_ = np.linalg.lstsq(basis, delays, rcond=None)
    detrended = delays - basis[:, :2] @ fit[:2]
    residual = delays - basis @ fit
    return {"delay_pp_ps": float(np.ptp(detrended)) * 1e12,
            "sine_amplitude_ps": float(np.hypot(fit[2], fit[3])) * 1e12,
            "drift_ps_per_us": float(fit[1]) * 1e12 * 1e-6,
            "fit_residual_rms_ps": float(np.sqrt(np.mean(residual ** 2))) * 1e12}


# a run must stay settled this long after the settling time it shows
SETTLED_SPAN = 100e-9


def settle_time(cycles, en_rise, lsb, final_cycles=3, tolerance_lsb=1.0, span=SETTLED_SPAN):
    """Time from EN rise to the end of the last cycle whose delay is missing or further
    than ``tolerance_lsb`` from the final value (the mean of the last cycles).

    The run must go on for at least ``span`` after that time, or it counts as unsettled."""
    final = np.mean([c.delay for c in cycles[-final_cycles:]])
    if not np.isfinite(final):
        raise WaveformError("wakeup: the last cycles have no OUT edge")
    period = cycles[1].start - cycles[0].start
    bad = [c.start for c in cycles
           if not np.isfinite(c.delay) or abs(c.delay - final) > tolerance_lsb * lsb]
    settled_at = max(bad) + period if bad else cycles[0].start
    run_end = cycles[-1].start + period
    if run_end - settled_at < span * (1 - 1e-6):
        raise WaveformError(f"wakeup: settled {(run_end - settled_at) * 1e9:.1f} ns before the "
                            f"run ended, less than {span * 1e9:.0f} ns")
    return settled_at - en_rise


def wakeup(runs, vdd):
    """``runs`` maps code (0 and 255) to a waveform file, each a wake-up from power-down."""
    loaded = {}
    for code, path in runs.items():
        cycles, time, wave = load(path, vdd, skip=0)
        en_rise = crossings(time, wave["en"], vdd / 2, "rise")
        if len(en_rise) != 1:
            raise WaveformError(f"{path}: EN must rise exactly once")
        loaded[code] = (cycles, en_rise[0])
    finals = {code: np.mean([c.delay for c in cycles[-3:]]) for code, (cycles, _) in loaded.items()}
    lsb = (finals[255] - finals[0]) / 255
    if not lsb > 0:
        raise WaveformError("wakeup: code 255 is not slower than code 0")
    settle = {code: settle_time(cycles, en_rise, lsb) * 1e9
              for code, (cycles, en_rise) in loaded.items()}
    return {"settle_ns": max(settle.values()), "settle_code0_ns": settle[0],
            "settle_code255_ns": settle[255]}


NUMERIC_RUNS = ("klu", "half", "sparse")
NUMERIC_SOLVERS = ("KLU", "KLU", "SPARSE")

# Cycles left out while the delay settles from the operating point, which no other bench
# measures. The runs differ most there.
NUMERIC_WARMUP = 4


def solvers_in_log(path):
    """The matrix solver of every analysis in an ngspice log, in order."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise WaveformError(f"no simulator log {path}") from error
    return re.findall(r"^Using (\w+).* as Direct Linear Solver", text, re.MULTILINE)


# The CLK edge at the macro pin comes through a kit buffer and moves by up to 1.4 ps between
# valid runs at ss, so cycles are matched within 20 ps, far below a clock period.
CLOCK_ALIGNMENT = 20e-12


def numerics(runs, vdd, skip=NUMERIC_WARMUP, registers=None):
    """Largest delay difference among runs of the same deck, in LSB.

    ``runs`` maps klu, half and sparse to waveform files, and ``registers`` to their code
    register files. Each run's LSB comes from its own settled code-0 and code-255 delays, and
    a pair is scaled by the smaller of its two."""
    delays, lsb = {}, {}
    for name in NUMERIC_RUNS:
        cycles, _, _ = load(runs[name], vdd, skip,
                            register=registers[name] if registers is not None else None)
        if any(c.out_rises != 1 for c in cycles):
            raise WaveformError(f"numerics: run {name} has a cycle without exactly one OUT edge")
        settled = dict(settled_delays(cycles))
        if set(settled) != {0, 255}:
            raise WaveformError(f"numerics: run {name} has codes {sorted(settled)}, not 0 and 255")
        delays[name] = np.array([(c.start, c.code, c.delay) for c in cycles])
        lsb[name] = (settled[255] - settled[0]) / 255
        if not lsb[name] > 0:
            raise WaveformError(f"numerics: run {name} has code 255 no slower than code 0")

    reference = delays["klu"]
    for name in NUMERIC_RUNS[1:]:
        other = delays[name]
        if (other.shape != reference.shape or np.any(other[:, 1] != reference[:, 1])
                or np.max(np.abs(other[:, 0] - reference[:, 0])) > CLOCK_ALIGNMENT):
            raise WaveformError(f"numerics: runs klu and {name} do not have the same cycles")

    def difference(first, second):
        step = min(lsb[first], lsb[second])
        return float(np.max(np.abs(delays[first][:, 2] - delays[second][:, 2])) / step)

    solver = difference("klu", "sparse")
    half = difference("klu", "half")
    if solver == 0 or half == 0:
        raise WaveformError("numerics: two runs are identical, so the solver or the tolerance "
                            "did not change")
    return {"diff_lsb": max(solver, half, difference("half", "sparse")),
            "solver_lsb": solver, "half_reltol_lsb": half, "lsb_ps": lsb["klu"] * 1e12}


BOLTZMANN = 1.380649e-23

# vth less the start voltage of code 255 (0.959 and 0.206 V at tt, the `share` bench in the
# last whole sign-off run)
RAMP_SWING = 0.753

# ramp current in the operating point, a check that the bench wires the core as the macro does
RAMP_CURRENT_RANGE = (70e-6, 80e-6)


def spectrum(path, columns):
    """Frequency and one or more noise densities (V/sqrt(Hz)) from a wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"unreadable noise file {path}: {error}") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 20 or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: not {columns} noise spectra")
    if np.any(data[:, 1::2] < 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: negative noise or frequencies not rising")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def integrate(frequency, power_density):
    return float(np.trapezoid(power_density, frequency))


def jitter(run_dir, temperature_c):
    """Random jitter estimate from three .noise runs, each turned into time at the ramp slope.

    kT/C on the ramp gives the ramp capacitance, and with the ramp current the slope; the
    current noise is integrated over the longest ramp (a window of length T has
    |H(f)|^2 = sin^2(pi f T) / (pi f)^2); the comparator noise is its output noise referred
    to the input by the low-frequency gain."""
    kelvin = temperature_c + 273.15
    try:
        current = float(np.loadtxt(Path(run_dir) / "jitter_dc.txt", ndmin=2)[0, 1])
    except (OSError, ValueError, IndexError) as error:
        raise WaveformError(f"jitter: no ramp current: {error}") from error
    low, high = RAMP_CURRENT_RANGE
    if not low <= current <= high:
        raise WaveformError(f"jitter: ramp current {current * 1e6:.2f} uA in the operating point, "
                            f"outside {low * 1e6:.0f} to {high * 1e6:.0f} uA")

    frequency, (ktc_density,) = spectrum(Path(run_dir) / "jitter_ktc.txt", 1)
    ktc_variance = integrate(frequency, ktc_density ** 2)
    capacitance = BOLTZMANN * kelvin / ktc_variance
    slope = current / capacitance
    ramp_time = RAMP_SWING / slope

    frequency, (current_density,) = spectrum(Path(run_dir) / "jitter_current.txt", 1)
    window = np.sin(np.pi * frequency * ramp_time) ** 2 / (np.pi * frequency) ** 2
    charge_sigma = np.sqrt(integrate(frequency, current_density ** 2 * window))
    current_jitter = charge_sigma / current

    frequency, (output_density, input_density) = spectrum(Path(run_dir) / "jitter_comparator.txt", 2)
    gain = output_density[0] / input_density[0]
    comparator_sigma = np.sqrt(integrate(frequency, output_density ** 2)) / gain
    comparator_jitter = comparator_sigma / slope

    ktc_jitter = np.sqrt(ktc_variance) / slope
    total = np.sqrt(current_jitter ** 2 + ktc_jitter ** 2 + comparator_jitter ** 2)
    return {"jitter_ps": total * 1e12, "current_ps": current_jitter * 1e12,
            "ktc_ps": ktc_jitter * 1e12, "comparator_ps": comparator_jitter * 1e12,
            "ramp_ff": capacitance * 1e15, "ramp_current_ua": current * 1e6}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m jamtic_meas.post BENCH", file=sys.stderr)
        return 2
    bench = argv[1]
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        if bench == "wakeup":
            figures = wakeup({0: run_dir / "wakeup_code0.txt",
                              255: run_dir / "wakeup_code255.txt"}, vdd)
        elif bench == "numerics":
            solvers = solvers_in_log(run_dir / "run.log")
            if tuple(solvers) != NUMERIC_SOLVERS:
                raise WaveformError(f"numerics: the log shows solvers {solvers}, "
                                    f"expected {list(NUMERIC_SOLVERS)}")
            figures = numerics({name: run_dir / f"numerics_{name}.txt" for name in NUMERIC_RUNS},
                               vdd, registers={name: run_dir / f"numerics_{name}_register.txt"
                                               for name in NUMERIC_RUNS})
        elif bench == "jitter":
            solvers = solvers_in_log(run_dir / "run.log")
            if not solvers or "KLU" in solvers:
                raise WaveformError(f"jitter: the log shows solvers {solvers}, and .noise "
                                    f"needs Sparse")
            figures = jitter(run_dir, float(os.environ.get("SIGNOFF_TEMP", "27")))
        elif bench == "transfer":
            figures = transfer_bench(run_dir, vdd)
        elif bench == "inl":
            figures = inl_bench(run_dir, vdd)
        elif bench == "ripple":
            cycles, _, _ = load(run_dir / "ripple.txt", vdd, register=run_dir / "ripple_register.txt")
            figures = ripple(cycles)
        else:
            print(f"post: no post-processing for bench {bench}", file=sys.stderr)
            return 2
    except (WaveformError, ValueError) as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
