"""Power-down current, time to power down, and the wake-up of the power_down bench."""

import argparse
import sys

from ladder.measure import MeasurementError, power_down_figures, print_figures, read_transient, run_folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="power_down.txt",
                        help="data file in the run folder (default power_down.txt)")
    arguments = parser.parse_args()

    try:
        names = ["pd", "vrail", "vocm", "supply_current", "ibias_current", "vtune_current",
                 "rest_current", "rest_rail"]
        print_figures(power_down_figures(*read_transient(run_folder() / arguments.data, names)))
    except MeasurementError as error:
        sys.exit(f"power_down_post: {error}")


if __name__ == "__main__":
    main()
