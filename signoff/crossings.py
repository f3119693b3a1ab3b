"""Writes build/crossings.toml, the scratch configuration that make crossings runs."""

import argparse
from pathlib import Path

# Slow and cold at 1.14 V is the ss_cold corner of the limits itself, and slow
# and cold with bcs passives is a corner of the main configuration, so both are
# run as they stand.
KEPT = ["ss_cold", "ss_cold_bcs"]

# name, process, supply (V), temperature (C), passives (res, cap and hbt)
ADDED = [
    ("ff_hot_low", "ff", 1.14, 85, "bcs"),
    ("ff_hot_wcs", "ff", 1.32, 85, "wcs"),
    ("ss_hot_bcs", "ss", 1.14, 85, "bcs"),
    ("ff_cold_wcs", "ff", 1.32, -20, "wcs"),
]


def configuration():
    lines = [
        "# Written by signoff/crossings.py for make crossings, not committed",
        'include = "signoff/maeladderfilter.toml"',
        'name = "maeladderfilter-crossings"',
    ]
    for name, process, supply, temperature, passives in ADDED:
        lines += [
            "",
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{process}"',
            f"vdd = {supply}",
            f"temp = {temperature}",
            f'res = "{passives}"',
            f'cap = "{passives}"',
            f'hbt = "{passives}"',
        ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="build/crossings.toml")
    parser.add_argument("--names", action="store_true",
                        help="print the corner names for --corner, comma separated, and write nothing")
    arguments = parser.parse_args()
    if arguments.names:
        print(",".join(KEPT + [crossing[0] for crossing in ADDED]))
    else:
        Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.output).write_text(configuration())


if __name__ == "__main__":
    main()
