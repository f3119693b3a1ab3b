"""Precision of the host's estimate on transistor records, over the receiver's conditions."""

import argparse
import itertools
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from host.calibration import CalibrationError, estimate, record_length, typical_response
from ladder.calibration_bench import (BITS, NOISE_LSB, RATE_HZ, BenchError, Receiver, ac_deck, adc_record,
                                      environment, print_figures, record_deck, run, settled_pilot)
from ladder.measure import MeasurementError, ac_figures, read_ac, read_transient

RATES = (499.2e6, 998.4e6, 1996.8e6)
RESOLUTIONS = (5, 6, 8)
NOISES = (0.0, 1.0, 2.0)
OFFSETS = (0.0, 50.0, -50.0)
SEEDS = 10

# other reference clocks, each with the benches' ADC
REFCLKS = (19.2e6, 26e6, 52e6)


def one(arguments):
    pilot, rate, bits, noise, offset, seed, samples = arguments
    receiver = Receiver(rate_hz=rate, bits=bits, noise_lsb=noise, offset_ppm=offset, samples=samples)
    record = adc_record(pilot, receiver, seed)
    try:
        result = estimate(record, rate_hz=rate, bits=bits, pilot_hz=1 / pilot.period, response=typical_response(),
                          full_scale_v=receiver.full_scale_v)
        return result.f3db_hz, ""
    except CalibrationError as error:
        return math.nan, str(error)


def summary(chunk, truth):
    """Error of the accepted estimates against the ac response, % of it, and the refusals."""
    errors = np.array([100 * (value / truth - 1) for value, _ in chunk])
    accepted = errors[np.isfinite(errors)]
    return {
        "accepted": int(accepted.size),
        "mean_pct": float(accepted.mean()) if accepted.size else math.nan,
        "sigma_pct": float(accepted.std(ddof=1)) if accepted.size > 1 else math.nan,
        "worst_pct": float(accepted[np.argmax(np.abs(accepted))]) if accepted.size else math.nan,
        "refusals": sorted({message for _, message in chunk if message}),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=int(os.environ.get("PRECISION_WORKERS", "4")))
    parser.add_argument("--seeds", type=int, default=SEEDS)
    arguments = parser.parse_args()

    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]

    values = run(folder, "record", record_deck(header, netlist, None, None))
    for name in ("code", "pin_v"):
        if name not in values:
            raise BenchError(f"the tuning search gave no {name}")
    code, pin = int(values["code"]), values["pin_v"]
    time, output, _ = read_transient(folder / "record.txt", ["vdiff", "vrail"])
    pilot = settled_pilot(time, output)

    run(folder, "response", ac_deck(header, netlist, code, pin))
    frequency, response = read_ac(folder / "response.txt")
    truth = ac_figures(frequency, response)["f3db_mhz"] * 1e6

    conditions = list(itertools.product(RATES, RESOLUTIONS, NOISES, OFFSETS))
    jobs = [(pilot, rate, bits, noise, offset, 1000 * index + seed, record_length(rate, bits))
            for index, (rate, bits, noise, offset) in enumerate(conditions) for seed in range(arguments.seeds)]

    # the other reference clocks, a transient each at the same setting
    pilots = {}
    for refclk in REFCLKS:
        name = f"refclk_{refclk / 1e6:g}".replace(".", "m")
        run(folder, name, record_deck(header, netlist, code, pin, refclk_hz=refclk))
        time, output, _ = read_transient(folder / "record.txt", ["vdiff", "vrail"])
        pilots[refclk] = settled_pilot(time, output, period=2 / refclk)
        jobs += [(pilots[refclk], RATE_HZ, BITS, NOISE_LSB, 0.0, 5000 + seed,
                  record_length(RATE_HZ, BITS, pilot_hz=refclk / 2)) for seed in range(arguments.seeds)]

    with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        results = list(pool.map(one, jobs, chunksize=1))

    rows = []
    for index, (rate, bits, noise, offset) in enumerate(conditions):
        chunk = results[index * arguments.seeds:(index + 1) * arguments.seeds]
        rows.append({"rate_msps": rate / 1e6, "bits": bits, "noise_lsb": noise, "offset_ppm": offset,
                     "samples": record_length(rate, bits), **summary(chunk, truth)})
    clocks = []
    for index, refclk in enumerate(REFCLKS):
        start = (len(conditions) + index) * arguments.seeds
        clocks.append({"refclk_mhz": refclk / 1e6, "rate_msps": RATE_HZ / 1e6, "bits": BITS, "noise_lsb": NOISE_LSB,
                       "samples": record_length(RATE_HZ, BITS, pilot_hz=refclk / 2),
                       **summary(results[start:start + arguments.seeds], truth)})
    (folder / "precision.json").write_text(json.dumps({"code": code, "pin_v": pin, "f3db_hz": truth,
                                                        "dither_step_v": pilot.step, "rows": rows,
                                                        "refclks": clocks}, indent=1))

    worst = max(abs(row["worst_pct"]) for row in rows if row["accepted"])
    figures = {
        "code": code,
        "pin_v": pin,
        "f3db_mhz": truth / 1e6,
        "estimate_worst_pct": worst,
        "estimate_sigma_worst_pct": max(row["sigma_pct"] for row in rows if row["accepted"] > 1),
        "refused": sum(arguments.seeds - row["accepted"] for row in rows),
        "records": len(jobs),
    }
    for clock in clocks:
        figures[f"refclk_{clock['refclk_mhz']:g}_worst_pct".replace(".", "m")] = abs(clock["worst_pct"])
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CalibrationError, MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"precision: {error}")
