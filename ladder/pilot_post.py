"""Pilot harmonics at the output against the ac response, the dither, the source's impedance,
feedthrough, common-mode shift and supply current."""

import argparse
import sys

from ladder.measure import (PILOT, MeasurementError, dither_figures, pilot_feedthrough, pilot_figures, print_figures,
                            read_ac, read_transient, record_until, run_folder, source_impedance_figures, spice_time,
                            window_mean)

NAMES = ["vdiff", "input_cm", "common_mode", "supply_current"]

# The CAL-high record: the first part at 50 ohm a side, then one segment for each
# of these sources in this order (benches/pilot.sp, the source_g pwl).
SOURCES = ("25", "100", "open")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--periods", type=int, default=16,
                        help="pilot periods at the end of the 50 ohm part of the CAL-high record (default 16)")
    parser.add_argument("--settled", type=spice_time, default=spice_time("600n"),
                        help="earliest start of that window, such as 600n")
    parser.add_argument("--on-periods", type=int, default=29,
                        help="pilot periods of the 50 ohm part of the CAL-high record (default 29)")
    parser.add_argument("--segment-periods", type=int, default=11,
                        help="pilot periods of each segment at 25 ohm, 100 ohm and open (default 11)")
    parser.add_argument("--source-periods", type=int, default=8,
                        help="pilot periods read at the end of each segment and of the 50 ohm part (default 8)")
    parser.add_argument("--off-periods", type=int, default=8,
                        help="pilot periods at the end of the CAL-low record (default 8)")
    parser.add_argument("--sources", action="store_true",
                        help="the record carries the segments at 25 ohm, 100 ohm and open (source_steps = 1)")
    arguments = parser.parse_args()

    try:
        folder = run_folder()
        frequency, response = read_ac(folder / "pilot_ac.txt")
        time, output, input_cm, common_mode, current = read_transient(folder / "pilot_on.txt", NAMES)
        end = arguments.on_periods / PILOT
        segments = len(SOURCES) if arguments.sources else 0
        total = (arguments.on_periods + segments * arguments.segment_periods) / PILOT
        if time[-1] < total * (1 - 1e-6):
            raise MeasurementError(f"the CAL-high record ends at {time[-1] * 1e9:.6g} ns, "
                                   f"before the segments' end at {total * 1e9:.6g} ns")

        part, signal = record_until(time, output, end)
        figures = pilot_figures(part, signal, frequency, response, count=arguments.periods,
                                earliest=arguments.settled)
        figures.update(dither_figures(part, signal, count=arguments.periods, earliest=arguments.settled))
        on = {}
        for name, vector in (("input_cm", input_cm), ("common_mode", common_mode), ("current", current)):
            on[name] = window_mean(*record_until(time, vector, end), arguments.periods)

        source = {}
        if arguments.sources:
            records = {"50": (part, signal)}
            for index, name in enumerate(SOURCES, start=1):
                records[name] = record_until(time, output, end + index * arguments.segment_periods / PILOT)
            source = source_impedance_figures(records, count=arguments.source_periods)

        time, output, input_cm, common_mode, current = read_transient(folder / "pilot_off.txt", NAMES)
        figures.update(pilot_feedthrough(time, output, arguments.off_periods))
        off = {name: window_mean(time, signal, arguments.off_periods)
               for name, signal in (("input_cm", input_cm), ("common_mode", common_mode))}

        figures["input_cm_shift_mv"] = (on["input_cm"] - off["input_cm"]) * 1e3
        figures["vcm_shift_mv"] = (on["common_mode"] - off["common_mode"]) * 1e3
        figures["supply_on_ua"] = on["current"] * 1e6
        figures.update(source)
        print_figures(figures)
    except MeasurementError as error:
        sys.exit(f"pilot_post: {error}")


if __name__ == "__main__":
    main()
