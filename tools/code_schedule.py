#!/usr/bin/env python3
"""Print the code-schedule sources of a bench deck: ``tools/code_schedule.py CODE:CYCLES ...``.

The schedule starts at t = 0 with the first code, and each later code takes over 0.5 ns after
a CLK rise (CLK rises at 1 ns + 4 ns k). It writes one PWL source for the schedule as a
number (read back by the post script) and one for each code bit, with 50 ps edges, for the
bench's kit buffers, and the initial conditions that start the code register at the first code.
"""

import sys
import textwrap

PERIOD = 4e-9
FIRST_CHANGE = 1.5e-9
EDGE = 50e-12


def schedule(segments):
    changes = []
    time = FIRST_CHANGE
    for index, (code, cycles) in enumerate(segments):
        if index:
            changes.append((time, code))
        time += cycles * PERIOD
    return changes, time


def pwl_line(name, node, points):
    text = " ".join(f"{t * 1e9:.4f}n {v}" for t, v in points)
    body = textwrap.wrap(f"{name} {node} 0 pwl({text})", 95)
    return "\n+ ".join(body)


def main(argv):
    segments = [tuple(int(x) for x in arg.split(":")) for arg in argv[1:]]
    if not segments:
        print(__doc__, file=sys.stderr)
        return 2
    changes, end = schedule(segments)
    first = segments[0][0]

    points = [(0.0, first)]
    for time, code in changes:
        points += [(time, points[-1][1]), (time + 1e-12, code)]
    print(pwl_line("Vcode", "code_sched", points))

    for bit in range(8):
        level = lambda code: "{vdd}" if (code >> bit) & 1 else "0"
        points = [(0.0, level(first))]
        previous = first
        for time, code in changes:
            if (code >> bit) & 1 != (previous >> bit) & 1:
                points += [(time, level(previous)), (time + EDGE, level(code))]
            previous = code
        print(pwl_line(f"Vbit{bit}", f"code_in{bit}", points))
    print(f"* schedule ends at {end * 1e9:.1f} ns")
    print(register_start(first))
    return 0


def register_start(code):
    """Initial conditions that load the code register with ``code`` at the operating point.

    CLK is low at t = 0, so each sky130_fd_sc_hd__dfrtp_1 is clocked high and its Q follows
    the master latch (a_761_289#, with a_543_47# its inverse) through the slave node
    a_1108_47#. Without them the latches settle in any state, and the reservoir starts
    several hundred mV from the first code. ngspice ignores a .ic on a node that does not
    exist, so the post scripts check g0 to g7 against the Gray code at the first CLK rise."""
    gray = code ^ (code >> 1)
    lines = ["* code register holding the first code at the operating point"]
    for bit in range(8):
        high = (gray >> bit) & 1
        q, qb = ("{vdd}", "0") if high else ("0", "{vdd}")
        cell = f"Xdut.Xcode.xreg{bit}"
        lines.append(f".ic v({cell}.a_761_289#)={q} v({cell}.a_543_47#)={qb} "
                     f"v({cell}.a_1108_47#)={q}")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
