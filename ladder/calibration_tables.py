"""Writes doc/calibration_tables.rst, the datasheet's calibration tables, from the runs of make calibration."""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

from host.calibration import PILOT_HZ, record_length
from ladder.measure import MeasurementError

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_cold_bcs"]
DRIFT_CORNERS = ["tt", "ss_cold", "ff_hot"]
DRIFT_TEMPERATURES = [-20, -10, 0, 17, 27, 37, 50, 65, 75, 85]
RATES = [499.2e6, 998.4e6, 1996.8e6]
RESOLUTIONS = [5, 6, 8]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def figures(path):
    """The 'name = value' lines of a bench's log."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file (did its run fail?)")
    values = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: cannot parse {line!r}") from None
    if not values:
        raise MeasurementError(f"{path}: no figures")
    return values


def need(values, name, path):
    if name not in values:
        raise MeasurementError(f"{path}: no {name}")
    return values[name]


def latest_log(root, part, bench, corner, name="command.log"):
    """The log of a bench at a corner from the newest run of a part that holds its figures: the
    part's own folder, or part-SUFFIX where some of its corners were run again."""
    candidates = [*root.glob(f"{part}/spec/{bench}/{corner}/{name}"),
                  *root.glob(f"{part}-*/spec/{bench}/{corner}/{name}")]
    finished = [path for path in candidates if FIGURE.search(path.read_text())]
    if not finished:
        raise MeasurementError(f"{root / part}: no finished run of {bench} at {corner}")
    return max(finished, key=lambda path: path.stat().st_mtime)


def run_folders(root, bench, pattern):
    folders = sorted((root / "spec" / bench).glob(pattern))
    if not folders:
        raise MeasurementError(f"{root / 'spec' / bench}: no run matches {pattern}")
    return folders


def table(header, rows):
    """An RST simple table."""
    columns = [header] + rows
    widths = [max(len(str(row[index])) for row in columns) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def calibration_rows(root):
    rows = []
    for corner in CORNERS:
        cells = [corner]
        for bench in ("calibration_from_code0", "calibration_from_code7"):
            path = latest_log(root, "corners", bench, corner)
            values = figures(path)
            cells += [f"{need(values, 'code', path):.0f}", f"{need(values, 'pin_v', path):.3f}",
                      f"{need(values, 'f3db_mhz', path):.2f}", f"{need(values, 'records', path):.0f}"]
        rows.append(cells)
    for folder in run_folders(root / "temperature", "calibration_from_code0", "tt_temp_*"):
        cells = [f"tt, {float(folder.name.removeprefix('tt_temp_')):g} C"]
        for bench in ("calibration_from_code0", "calibration_from_code7"):
            path = root / "temperature" / "spec" / bench / folder.name / "command.log"
            values = figures(path)
            cells += [f"{need(values, 'code', path):.0f}", f"{need(values, 'pin_v', path):.3f}",
                      f"{need(values, 'f3db_mhz', path):.2f}", f"{need(values, 'records', path):.0f}"]
        rows.append(cells)
    return rows


def tracking_rows(root):
    rows = []
    for corner in CORNERS:
        cells = [corner]
        for direction in ("warming", "cooling"):
            path = latest_log(root, "tracking", f"calibration_{direction}", corner)
            values = figures(path)
            cells += [f"{need(values, 'calibrated_at_c', path):g} to {need(values, 'tracked_at_c', path):g}",
                      f"{need(values, 'calibrated_code', path):.0f}", f"{need(values, 'moved_pct', path):+.2f}",
                      f"{need(values, 'f3db_mhz', path):.2f}", f"{need(values, 'records', path):.0f}",
                      f"{need(values, 'pin_v', path):.3f}"]
        rows.append(cells)
    return rows


def mismatch_summary(root):
    """The samples' figures, and the samples whose run stopped with the first line of its error."""
    cutoff, records, rail, failed = [], [], [], []
    for folder in run_folders(root / "mismatch", "calibration_from_code7", "*_sample_*"):
        path = folder / "command.log"
        if path.is_file() and not FIGURE.search(path.read_text()):
            reason = path.read_text().strip().splitlines()
            if not reason:
                raise MeasurementError(f"{path}: neither figures nor an error")
            failed.append((folder.name, reason[0].split(" (see ")[0]))
            continue
        values = figures(path)
        cutoff.append(need(values, "f3db_mhz", path))
        records.append(need(values, "records", path))
        rail.append(need(values, "rail_v", path))
    if not cutoff:
        raise MeasurementError(f"{root / 'mismatch'}: no sample gave figures")
    return cutoff, records, rail, failed


def drift_rows(root):
    rows, slopes = [], {}
    for corner in DRIFT_CORNERS:
        path = root / "drift" / "spec" / "drift" / corner / "post.log"
        values = figures(path)
        cells = [corner]
        for temperature in DRIFT_TEMPERATURES:
            name = f"m{-temperature}" if temperature < 0 else f"{temperature}"
            cells.append(f"{need(values, f'f3db_{name}c_mhz', path):.1f}")
        rows.append(cells)
        slopes[corner] = (need(values, "drift_worst_pct_per_k", path), need(values, "drift_worst_at_c", path),
                          need(values, "tracking_interval_k", path))
    return rows, slopes


def precision(root):
    path = root / "precision" / "spec" / "precision" / "tt" / "precision.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file (did the precision run fail?)")
    return json.loads(path.read_text())


def cell(value, digits=2):
    return "refused" if value != value else f"{value:+.{digits}f}"


def write(root, output):
    root = Path(root)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    runs = root / "runs.txt"
    if not runs.is_file():
        raise MeasurementError(f"{runs}: no such file (the commits that the runs were made on)")
    lines = [
        f".. Generated by ladder/calibration_tables.py on commit {commit} from the runs of make",
        "   calibration; do not edit.",
        "",
        "The tables below come from the runs of ``make calibration`` with ``signoff sim`` on the",
        "top level with the extracted core and the other blocks as schematics: "
        + runs.read_text().strip() + ". Every record is the receiver's ADC as the calibration bench",
        "builds it from a transient of the transistors (Calibration bench, above).",
        "",
    ]

    lines += ["Cut-off after the procedure from code 0 and from code 7, pin 0.90 V, at every corner "
              "and at both ends of the temperature range at tt:", ""]
    lines += table(["Corner", "Code", "Pin (V)", "f-3dB (MHz)", "Records", "Code", "Pin (V)", "f-3dB (MHz)",
                    "Records"], calibration_rows(root))

    lines += ["Tracking a 10 K step either way from a calibrated state, with the cut-off's move before "
              "the step (from the first record's estimate), the cut-off after it (ac response) and "
              "the records taken:", ""]
    lines += table(["Corner", "Warming (C)", "Code", "Move (%)", "f-3dB (MHz)", "Records", "Pin (V)",
                    "Cooling (C)", "Code", "Move (%)", "f-3dB (MHz)", "Records", "Pin (V)"], tracking_rows(root))

    if (root / "mismatch").is_dir():
        cutoff, records, rail, failed = mismatch_summary(root)
        lines += [f"In {len(cutoff)} of {len(cutoff) + len(failed)} mismatch samples at tt from code 7 the "
                  f"cut-off lands at "
                  f"{min(cutoff):.2f} to {max(cutoff):.2f} MHz in {min(records):.0f} to {max(records):.0f} "
                  f"records, with the rail at {min(rail):.3f} to {max(rail):.3f} V."]
        for name, reason in failed:
            lines += [f"The run of {name.replace('_', ' ')} gave no figures: {reason}."]
        lines += [""]

    rows, slopes = drift_rows(root)
    lines += ["Cut-off (MHz) against temperature with the code and pin tuned at 27 C and held (drift bench, "
              "ac response):", ""]
    lines += table(["Corner"] + [f"{value} C" for value in DRIFT_TEMPERATURES], rows)
    steepest = max(slopes.items(), key=lambda item: item[1][0])
    lines += ["With the code found at 27 C held, a part drifts by at most "
              + ", ".join(f"{slope:.2f}%/K ({corner}, at {at:g} C)" for corner, (slope, at, _) in slopes.items())
              + f", so a drift of 1% takes {steepest[1][2]:.2f} K at {steepest[0]}. A part calibrated at a cold "
              "temperature takes a lower code and drifts faster than this.", ""]

    data = precision(root)
    lines += [f"Error of the estimate against the ac response of the same setting (code {data['code']:.0f}, "
              f"pin {data['pin_v']:.4f} V, {data['f3db_hz'] / 1e6:.2f} MHz at tt), in %, over "
              "seeded records at each rate, resolution, noise before the quantiser and clock offset, "
              "each at the record length of the table further down; refused records are counted apart:", ""]
    rows = []
    for row in data["rows"]:
        rows.append([f"{row['rate_msps']:g}", row["bits"], f"{row['noise_lsb']:g}", f"{row['offset_ppm']:+g}",
                     cell(row["mean_pct"]), cell(row["sigma_pct"]).lstrip("+"), cell(row["worst_pct"]),
                     row["accepted"], len(row["refusals"]) and "yes" or ""])
    lines += table(["Rate (MS/s)", "Bits", "Noise (LSB)", "Offset (ppm)", "Mean", "Sigma", "Worst", "Accepted",
                    "Refusals"], rows)

    rows = []
    for rate in RATES:
        for bits in RESOLUTIONS:
            samples = record_length(rate, bits)
            rows.append([f"{rate / 1e6:g}", bits, f"{samples:,}", f"{samples / rate * 1e3:.2f}"])
    lines += ["Record that the procedure asks for (the weakest pilot under 2 LSB of noise, with a quarter "
              "more), and its capture time:", ""]
    lines += table(["Rate (MS/s)", "Bits", "Samples", "Capture (ms)"], rows)

    rows = []
    for clock in data["refclks"]:
        rows.append([f"{clock['refclk_mhz']:g}", f"{clock['refclk_mhz'] / 2:g}", f"{clock['samples']:,}",
                     cell(clock["mean_pct"]), cell(clock["sigma_pct"]).lstrip("+"), cell(clock["worst_pct"]),
                     clock["accepted"]])
    lines += [f"Other reference clocks at 998.4 MS/s, 6 bits and 1 LSB of noise, with the pilot at half "
              f"REFCLK (the benches' REFCLK is {2 * PILOT_HZ / 1e6:g} MHz):", ""]
    lines += table(["REFCLK (MHz)", "Pilot (MHz)", "Samples", "Mean (%)", "Sigma (%)", "Worst (%)", "Accepted"],
                   rows)

    path = run_folders(root / "source", "pilot_source", "tt*")[0] / "post.log"
    values = figures(path)
    rows = []
    for source in ("25", "50", "100", "open"):
        shift = "" if source == "50" else f"{need(values, f'pilot_shift_{source}_db', path):+.3f}"
        rows.append([source if source == "open" else f"{source} ohm",
                     f"{need(values, f'pilot_fundamental_{source}_mv', path):.1f}", shift])
    lines += ["The pilot against the receiver's source, a side (pilot bench with source_steps = 1, tt):", ""]
    lines += table(["Source", "Fundamental at the output (mV peak)", "Largest shift of the 9th to 13th (dB)"],
                   rows)

    Path(output).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/calibration", help="make calibration's output folder")
    parser.add_argument("--out", default="doc/calibration_tables.rst")
    arguments = parser.parse_args()
    try:
        write(arguments.root, arguments.out)
    except (MeasurementError, OSError, KeyError, ValueError, subprocess.CalledProcessError) as error:
        sys.exit(f"calibration_tables: {error}")


if __name__ == "__main__":
    main()
