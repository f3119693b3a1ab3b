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


# Benches of the datasheet's calibration tables, with no rows: the pilot
# against the source's impedance (run with source_steps = 1), the cut-off
# against temperature with code and pin held, and the estimate's precision on
# transistor records over the receiver's conditions.
TABLE_BENCHES = [
    ("pilot_source", 'deck = "benches/pilot.sp"',
     'post = "python3 -m ladder.pilot_post --periods 16 --settled 600n --on-periods 29 --segment-periods 11 '
     '--source-periods 8 --off-periods 8 --sources"',
     'as_printed = ["feedthrough_19m2_uv", "feedthrough_38m4_uv", "settling_uv", "supply_off_na", '
     '"input_cm_shift_mv", "vcm_shift_mv", "pilot_dc_inp_na", "pilot_dc_inn_na", "pilot_shift_25_db", '
     '"pilot_shift_100_db", "pilot_shift_open_db"]', "minutes = 120"),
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
