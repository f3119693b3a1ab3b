"""Idle power, start-up time and excursion, and tone transfer of the function bench."""

import argparse
import sys

from ladder.measure import (MeasurementError, function_figures, print_figures, read_transient, run_folder,
                     spice_time, startup_excursion)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="function.txt",
                        help="data file in the run folder (default function.txt)")
    parser.add_argument("--tones-at", type=spice_time, required=True,
                        help="time the 20 and 600 MHz tones start, such as 1000n")
    arguments = parser.parse_args()

    try:
        names = ["vemf", "vdiff", "vrail", "vocm", "power", "supply_current"]
        time, source, output, rail, common_mode, power, current = read_transient(run_folder() / arguments.data, names)
        figures = function_figures(time, source, output, rail, common_mode, power, tones_at=arguments.tones_at)
        figures.update(startup_excursion(time, rail, current, tones_at=arguments.tones_at))
        print_figures(figures)
    except MeasurementError as error:
        sys.exit(f"function_post: {error}")


if __name__ == "__main__":
    main()
