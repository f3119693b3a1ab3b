"""Third-order products of the im3 bench, tones at 60 and 64 MHz."""

import argparse
import sys

from ladder.measure import MeasurementError, print_figures, read_transient, run_folder, spice_time, third_order_products


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="im3.txt", help="data file in the run folder (default im3.txt)")
    parser.add_argument("--tones-at", type=spice_time,
                        help="time the tones start, such as 20n (default the first point of the record)")
    arguments = parser.parse_args()

    try:
        time, source, output = read_transient(run_folder() / arguments.data, ["vemf", "vdiff"])
        products = third_order_products(time, source, output, tones_at=arguments.tones_at)

        # the row holds the worse difference product, the others are printed beside it
        figures = {"im3_dbc": max(products["lower"], products["upper"])}
        figures.update({f"im3_{name}_dbc": value for name, value in products.items()})
        print_figures(figures)
    except MeasurementError as error:
        sys.exit(f"im3_post: {error}")


if __name__ == "__main__":
    main()
