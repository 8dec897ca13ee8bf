#!/usr/bin/env python3
"""Write build/long.toml: the sign-off configuration with the benches of benches/long.toml and a
240-minute limit on the named benches."""

import re
import sys
from pathlib import Path

MINUTES = 240


def lengthen(text, bench, minutes=MINUTES):
    """Set ``minutes`` of one [[bench]] entry, replacing a limit it already has."""
    pattern = re.compile(rf'\[\[bench\]\]\nname = "{re.escape(bench)}"\n(?:[^\[\n][^\n]*\n)*')
    matches = pattern.findall(text)
    if len(matches) != 1:
        raise ValueError(f"bench {bench} not found once")
    entry = matches[0]
    lines = [line for line in entry.splitlines() if not line.startswith("minutes")]
    return text.replace(entry, "\n".join(lines + [f"minutes = {minutes}"]) + "\n")


def main(argv):
    if len(argv) < 2:
        print("usage: tools/long_config.py BENCH ...", file=sys.stderr)
        return 2
    text = Path("signoff/jamtic.toml").read_text() + "\n" + Path("benches/long.toml").read_text()
    try:
        for bench in argv[1:]:
            text = lengthen(text, bench)
    except ValueError as error:
        print(f"long_config: {error}", file=sys.stderr)
        return 1
    Path("build").mkdir(exist_ok=True)
    Path("build/long.toml").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
