"""Cut-off against temperature with code and pin held, and the temperature step that moves it by 1%."""

import argparse
import sys

import numpy as np

from ladder.measure import MeasurementError, print_figures, run_folder, tagged_rows

COLUMNS = ["temp_C", "f3db_MHz", "pin_V", "slope_pct_per_K"]


def drift_figures(temperature, cutoff, slope, allowed_pct=1.0):
    """Cut-off at each temperature with code and pin held from 27 C, and the steepest drift with the
    code found at 27 C held and the pin tuned at each temperature (%/K), with the temperature step that
    moves it by allowed_pct."""
    order = np.argsort(temperature)
    temperature, cutoff, slope = (np.asarray(column)[order] for column in (temperature, cutoff, slope))
    if np.any(np.diff(temperature) <= 0):
        raise MeasurementError("the drift table repeats a temperature")
    if 27 not in temperature:
        raise MeasurementError("the drift table has no point at 27 C")
    steepest = float(np.max(np.abs(slope)))
    if steepest == 0:
        raise MeasurementError("the cut-off does not move with temperature")

    figures = {}
    for value, frequency in zip(temperature, cutoff):
        name = f"m{-value:g}" if value < 0 else f"{value:g}"
        figures[f"f3db_{name}c_mhz"] = float(frequency)
    figures["drift_worst_pct_per_k"] = steepest
    figures["drift_worst_at_c"] = float(temperature[np.argmax(np.abs(slope))])
    figures["tracking_interval_k"] = allowed_pct / steepest
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--allowed", type=float, default=1.0, help="drift allowed between tracking steps, %%")
    arguments = parser.parse_args()

    try:
        table = tagged_rows(run_folder() / "run.log", "drift", COLUMNS)
        print_figures(drift_figures(table["temp_C"], table["f3db_MHz"], table["slope_pct_per_K"], arguments.allowed))
    except MeasurementError as error:
        sys.exit(f"drift_post: {error}")


if __name__ == "__main__":
    main()
