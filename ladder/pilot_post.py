"""Pilot harmonics at the output against the ac response, feedthrough, common-mode shift and supply current."""

import argparse
import sys

from ladder.measure import (MeasurementError, pilot_feedthrough, pilot_figures, print_figures, read_ac,
                     read_transient, run_folder, spice_time, window_mean)

NAMES = ["vdiff", "input_cm", "common_mode", "supply_current"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--periods", type=int, default=16,
                        help="pilot periods at the end of the CAL-high record (default 16)")
    parser.add_argument("--settled", type=spice_time, default=spice_time("600n"),
                        help="earliest start of that window, such as 600n")
    parser.add_argument("--off-periods", type=int, default=8,
                        help="pilot periods at the end of the CAL-low record (default 8)")
    arguments = parser.parse_args()

    try:
        folder = run_folder()
        frequency, response = read_ac(folder / "pilot_ac.txt")
        time, output, input_cm, common_mode, current = read_transient(folder / "pilot_on.txt", NAMES)
        figures = pilot_figures(time, output, frequency, response, count=arguments.periods,
                                earliest=arguments.settled)
        on = {name: window_mean(time, signal, arguments.periods)
              for name, signal in (("input_cm", input_cm), ("common_mode", common_mode), ("current", current))}

        time, output, input_cm, common_mode, current = read_transient(folder / "pilot_off.txt", NAMES)
        figures.update(pilot_feedthrough(time, output, arguments.off_periods))
        off = {name: window_mean(time, signal, arguments.off_periods)
               for name, signal in (("input_cm", input_cm), ("common_mode", common_mode))}

        figures["input_cm_shift_mv"] = (on["input_cm"] - off["input_cm"]) * 1e3
        figures["vcm_shift_mv"] = (on["common_mode"] - off["common_mode"]) * 1e3
        figures["supply_on_ua"] = on["current"] * 1e6
        print_figures(figures)
    except MeasurementError as error:
        sys.exit(f"pilot_post: {error}")


if __name__ == "__main__":
    main()
