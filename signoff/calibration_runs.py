"""Writes build/calibration.toml, the scratch configuration that make calibration runs."""

import argparse
from pathlib import Path

# The mismatch samples start from code 7 only, the start farther from the
# typical part's code 1, to keep the run near half an hour on 8 cores.
BENCHES = ["calibration_from_code7"]
SAMPLES = 30

# row, figure, least, most, unit
ROWS = [
    ("cutoff", "f3db_mhz", 194, 206, "MHz"),
    ("records", "records", None, 4, ""),
    ("rail", "rail_v", 0.80, 1.00, "V"),
]


# Benches of the datasheet's calibration tables, with no rows: the cut-off
# against temperature with code and pin held, and the estimate's precision on
# transistor records over the receiver's conditions.
TABLE_BENCHES = [
    ("drift", 'deck = "benches/drift.sp"', 'post = "python3 -m ladder.drift_post"'),
    ("precision", 'command = "python3 -m ladder.precision"', 'cell = "ladder_core"', "minutes = 120"),
]


def configuration():
    lines = [
        "# Written by signoff/calibration_runs.py for make calibration, not committed",
        'include = "signoff/maeladderfilter.toml"',
        'name = "maeladderfilter-calibration"',
    ]
    for name, *keys in TABLE_BENCHES:
        lines += ["", "[[bench]]", f'name = "{name}"', *keys]
    for bench in BENCHES:
        for row, figure, least, most, unit in ROWS:
            lines += [
                "",
                "[[spec]]",
                f'name = "{bench}_{row}_mismatch"',
                f'figure = "{bench}.{figure}"',
            ]
            if least is not None:
                lines.append(f"min = {least}")
            lines += [
                f"max = {most}",
                f'unit = "{unit}"',
                f"samples = {SAMPLES}",
                'corners = ["tt"]',
                'reason = "mismatch is drawn at the typical corner"',
                f'about = "{figure} after the host procedure in each of {SAMPLES} mismatch samples"',
            ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="build/calibration.toml")
    arguments = parser.parse_args()
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(configuration())


if __name__ == "__main__":
    main()
