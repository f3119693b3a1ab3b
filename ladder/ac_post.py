"""In-band gain, -3 dB frequency and 600 MHz attenuation of the ac bench."""

import argparse
import sys

from ladder.measure import MeasurementError, ac_figures, print_figures, read_ac, run_folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="ac.txt", help="data file in the run folder (default ac.txt)")
    arguments = parser.parse_args()

    try:
        frequency, response = read_ac(run_folder() / arguments.data)
        print_figures(ac_figures(frequency, response))
    except MeasurementError as error:
        sys.exit(f"ac_post: {error}")


if __name__ == "__main__":
    main()
