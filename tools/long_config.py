#!/usr/bin/env python3
"""Write build/long.toml: the sign-off configuration with a 150-minute limit on the benches
that do not fit the 30-minute run limit (inl, wakeup, toggle), for runs outside CI."""

import re
import sys
from pathlib import Path

LONG_BENCHES = ("inl", "wakeup", "toggle")
MINUTES = 150


def main():
    text = Path("signoff/jamtic.toml").read_text()
    for bench in LONG_BENCHES:
        pattern = re.compile(rf'(\[\[bench\]\]\nname = "{bench}"\n(?:(?!minutes)[^\[\n][^\n]*\n)*)')
        text, count = pattern.subn(rf"\1minutes = {MINUTES}\n", text)
        if count != 1:
            print(f"long_config: bench {bench} not found once", file=sys.stderr)
            return 1
    Path("build").mkdir(exist_ok=True)
    Path("build/long.toml").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
