"""Calibration bench: the host procedure on the transistors, from a wrong code and pin to the tuned point."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np


from calibration import PILOT_HZ, CalibrationError, Procedure, typical_response  # noqa: E402
from ladder.measure import MeasurementError, ac_figures, read_ac, read_transient
from ladder.model_bench import expand
from ladder.ngspice import SimulationError, figures as log_figures, run_deck

ROOT = Path(__file__).resolve().parent.parent

# receiver's ADC
RATE_HZ = 998.4e6
BITS = 6
FULL_SCALE_V = 0.040
NOISE_LSB = 1.0
RECORD_SAMPLES = 65520

# pilot transient
REFCLK_HZ = 2 * PILOT_HZ
OVERSAMPLING = 16
CAL_RISE_NS = 10.0
SETTLE_NS = 400.0
SIMULATED_PERIODS = 16
PERIODIC_TOLERANCE_LSB = 0.05

RECORD_BUDGET = 4


class BenchError(Exception):
    pass


def samples_per_period():
    ratio = RATE_HZ / PILOT_HZ
    if abs(ratio - round(ratio)) > 1e-9:
        raise BenchError(f"the ADC's rate is {ratio:g} pilot periods, not a whole number")
    return int(round(ratio))


def top_lines(header, netlist):
    """Top level around the extracted core with the bench's source at its common mode."""
    seen = set()
    cells = expand(ROOT / "cells" / "maeladderfilter.sp", seen, {"ladder_core.sp"})
    fixture = expand(ROOT / "benches" / "fixture.sp", seen, set())
    return [
        f".include {header}",
        f".include {netlist}",
        *cells,
        *fixture,
        "",
        "* the receiver's source at its common mode, 50 ohm a side",
        "vsp srcp vcm dc 0 ac 0.5",
        "vsn srcn vcm dc 0 ac -0.5",
        "rsp srcp inp 50",
        "rsn srcn inn 50",
    ]


def setting_lines(code, pin):
    """Trim pins from logic on the supply, and the pin from the host's DAC."""
    lines = ["op", "let supply = v(vdd)", "set supply = $&supply", "destroy"]
    for bit in range(3):
        level = "$supply" if (code >> bit) & 1 else "0"
        lines.append(f"alter vtrim{bit} dc = {level}")
        lines.append(f"alter @vtrim{bit}[pwl] = [ 0 {level} 1 {level} ]")
    lines.append(f"alter vtune dc = {pin:.6f}")
    return lines


def record_deck(header, netlist, code, pin):
    period = 1 / REFCLK_HZ
    step = 1 / (RATE_HZ * OVERSAMPLING)
    stop = (SETTLE_NS * 1e-9) + SIMULATED_PERIODS / PILOT_HZ + 2 * step
    control = setting_lines(code, pin) + [
        "* REFCLK of VDD levels with 100 ps edges, CAL asserted after the operating point",
        f"alter @vrefclk[pulse] = [ 0 $supply 1n 100p 100p {period / 2 - 100e-12:.6e} {period:.6e} ]",
        f"alter @vcal[pwl] = [ 0 0 {CAL_RISE_NS}n 0 {CAL_RISE_NS + 0.2}n $supply ]",
        "option method=gear reltol=1e-4",
        f"tran {step:.9e} {stop:.9e} 0 {step:.9e}",
        "linearize v(outp) v(outn) v(vrail)",
        "let vdiff = v(outp) - v(outn)",
        "let vrail = v(vrail)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata record.txt vdiff vrail",
    ]
    return "\n".join(["calibration bench, pilot record", *top_lines(header, netlist),
                      ".control", *control, ".endc", ".end"]) + "\n"


def ac_deck(header, netlist, code, pin):
    control = setting_lines(code, pin) + [
        "op",
        "let rail_v = v(vrail)",
        "echo \"figure rail_v $&rail_v\"",
        "ac dec 100 1meg 2g",
        "let vdiff = v(outp) - v(outn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata response.txt vdiff",
    ]
    return "\n".join(["calibration bench, response at the reached setting", *top_lines(header, netlist),
                      ".control", *control, ".endc", ".end"]) + "\n"


def run(folder, name, text):
    try:
        return log_figures(run_deck(folder, name, text), folder / f"{name}.log")
    except SimulationError as error:
        raise BenchError(str(error)) from None


def adc_record(path, seed):
    """The pilot's steady state as the receiver's ADC takes it: a long record with the front end's noise.

    The transient is noiseless and periodic once settled, so its last periods are averaged into
    one, checked against each other, and repeated to the record's length. The front end's noise
    is added from a fixed seed before the quantiser.
    """
    time, output, _ = read_transient(path, ["vdiff", "vrail"])
    count = samples_per_period()
    start = int(round(SETTLE_NS * 1e-9 * RATE_HZ * OVERSAMPLING))
    samples = output[start::OVERSAMPLING][:count * SIMULATED_PERIODS]
    if len(samples) < count * SIMULATED_PERIODS:
        raise BenchError(f"{path}: the transient holds {len(samples)} ADC samples after settling, "
                         f"{count * SIMULATED_PERIODS} needed")
    periods = samples.reshape(SIMULATED_PERIODS, count)
    lsb = 2 * FULL_SCALE_V / 2 ** BITS
    half = SIMULATED_PERIODS // 2
    drift = np.max(np.abs(periods[:half].mean(axis=0) - periods[half:].mean(axis=0))) / lsb
    if drift > PERIODIC_TOLERANCE_LSB:
        raise BenchError(f"{path}: the pilot has not settled, its periods differ by {drift:.3f} LSB")
    steady = np.tile(periods.mean(axis=0), RECORD_SAMPLES // count + 1)[:RECORD_SAMPLES]
    noise = np.random.default_rng(seed).normal(0.0, NOISE_LSB * lsb, RECORD_SAMPLES)
    codes = np.round((steady + noise) / lsb)
    return np.clip(codes, -2 ** (BITS - 1), 2 ** (BITS - 1) - 1).astype(int), drift


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run it through signoff sim")
    return {name: os.environ[name] for name in names}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, required=True, help="starting trim code")
    parser.add_argument("--pin", type=float, default=0.90, help="starting tuning pin, V")
    parser.add_argument("--target", type=float, default=200e6, help="cut-off to reach, Hz")
    arguments = parser.parse_args()

    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    procedure = Procedure(target_hz=arguments.target, rate_hz=RATE_HZ, bits=BITS, response=typical_response())
    code, pin = arguments.code, arguments.pin
    records = 0
    largest_drift = 0.0
    while True:
        if records == RECORD_BUDGET:
            raise BenchError(f"{RECORD_BUDGET} records taken and the procedure is not done")
        name = f"record{records + 1}"
        run(folder, name, record_deck(header, netlist, code, pin))
        record, drift = adc_record(folder / "record.txt", 1000 * seed + records + 1)
        (folder / "record.txt").rename(folder / f"{name}.txt")
        largest_drift = max(largest_drift, drift)
        records += 1
        try:
            setting = procedure.step(record, code, pin)
        except CalibrationError as error:
            # The procedure refuses a record without the pilot's pattern, as it
            # must on silicon, and the bench reports that refusal as a figure.
            print(f"{name}: refused: {error}", file=sys.stderr)
            print("pilot_found = 0")
            return
        print(f"{name}: code {code}, pin {pin:.4f} V, estimate {setting.f3db_hz / 1e6:.2f} MHz, "
              f"next code {setting.code}, pin {setting.pin:.4f} V", file=sys.stderr)
        code, pin = setting.code, setting.pin
        if setting.done:
            break

    values = run(folder, "response", ac_deck(header, netlist, code, pin))
    if "rail_v" not in values:
        raise BenchError("the response deck gave no rail_v")
    frequency, response = read_ac(folder / "response.txt")
    response_figures = ac_figures(frequency, response)
    printed = {
        "pilot_found": 1,
        "f3db_mhz": response_figures["f3db_mhz"],
        "gain_10m_db": response_figures["gain_10m_db"],
        "rail_v": values["rail_v"],
        "pin_v": pin,
        "code": code,
        "records": records,
        "last_estimate_mhz": setting.f3db_hz / 1e6,
        "settling_lsb": largest_drift,
    }
    for name, value in printed.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CalibrationError, MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"calibration_bench: {error}")
