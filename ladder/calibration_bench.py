"""Calibration bench: the host procedure on the transistors, with records as the receiver's ADC takes them."""

import argparse
import copy
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from host.calibration import (CLIPPED_FRACTION, PILOT_HZ, CalibrationError, Procedure, record_length,
                              typical_response)
from ladder.measure import MeasurementError, ac_figures, read_ac, read_transient
from ladder.model_bench import expand
from ladder.ngspice import SimulationError, figures as log_figures, run_deck

ROOT = Path(__file__).resolve().parent.parent

# receiver's ADC
RATE_HZ = 998.4e6
BITS = 6
FULL_SCALE_V = 0.040
NOISE_LSB = 1.0

# pilot transient, 832 points a pilot period
REFCLK_HZ = 2 * PILOT_HZ
PERIOD = 1 / PILOT_HZ
POINTS = 832
CAL_RISE_NS = 10.0
SETTLE_NS = 400.0
SIMULATED_PERIODS = 16
# A settled window's halves agree within 0.05 LSB of the benches' 6-bit ADC,
# or within 0.1% of its swing where the output swings wide.
PERIODIC_TOLERANCE_V = 60e-6
PERIODIC_TOLERANCE_SHARE = 1e-3
# With the source open the output clips, and its periods differ by 1.2 to
# 3.2 mV (0.14 to 0.37% of its 0.86 V swing) with no trend for windows that start
# anywhere from 0.4 to 3 us (a 3.8 us transient at tt), so the window is as
# settled as it gets. That record is only to be refused, for its clipped
# codes, which a few mV cannot change: the bench holds it to 1% of its swing
# and requires the record to clip ten times more than the procedure refuses.
OPEN_TOLERANCE_SHARE = 1e-2
OPEN_CLIPPED_MARGIN = 10
FINE_POINTS = 8192

# the pilot's dither, a level held for DWELL periods on each of LEVELS codes
DWELL = 4
LEVELS = 64

RECORD_BUDGET = 4
TRACKING_BUDGET = 2
TRACKING_STEP_K = 10.0
TEMPERATURE_RANGE = (-20.0, 85.0)

SOURCE_OHM = 50.0
OPEN_OHM = 1e9


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Receiver:
    rate_hz: float = RATE_HZ
    bits: int = BITS
    noise_lsb: float = NOISE_LSB
    offset_ppm: float = 0.0
    samples: int = 0
    full_scale_v: float = FULL_SCALE_V

    @property
    def lsb(self):
        return 2 * self.full_scale_v / 2 ** self.bits

    def length(self):
        return self.samples or record_length(self.rate_hz, self.bits)


@dataclass(frozen=True)
class Pilot:
    """One settled period of the output and the dither's staircase, as the transient shows them."""
    period: float            # s, of the pilot
    shape: np.ndarray        # V, FINE_POINTS over one period from the window's start
    step: float              # V a dither code
    step_time: float         # s, first dither step after the window's start
    drift: float             # V, largest difference between the halves of the window, after a gain
    amplitude_change: float = 0.0   # of the window's second half against its first


# Decks

def top_lines(header, netlist, source_ohm=SOURCE_OHM):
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
        f"* the receiver's source at its common mode, {source_ohm:g} ohm a side",
        "vsp srcp vcm dc 0 ac 0.5",
        "vsn srcn vcm dc 0 ac -0.5",
        f"rsp srcp inp {source_ohm:g}",
        f"rsn srcn inn {source_ohm:g}",
    ]


def setting_lines(code, pin, temperature):
    """Die temperature, trim pins from logic on the supply, and the pin from the host's DAC.

    With no code the benches' tuning search sets both and prints them.
    """
    lines = [f"option temp={temperature:g}"] if temperature is not None else []
    lines += ["op", "let supply = v(vdd)", "set supply = $&supply", "destroy"]
    if code is None:
        # The search sets the code through the sources' dc values, which a
        # transient ignores for their pwl, so the code goes into the pwl as well.
        for name in ("tune_code.sp", "tune_pin.sp"):
            lines += (ROOT / "benches" / name).read_text().splitlines()
        lines += ["echo \"figure code $trim_code\"", "echo \"figure pin_v $&tune_v\""]
        for bit in range(3):
            lines += [f"let bit_level = floor($trim_code/{2 ** bit}) % 2 * $supply", "set bit_level = $&bit_level",
                      f"alter @vtrim{bit}[pwl] = [ 0 $bit_level 1 $bit_level ]"]
        return lines
    for bit in range(3):
        level = "$supply" if (code >> bit) & 1 else "0"
        lines.append(f"alter vtrim{bit} dc = {level}")
        lines.append(f"alter @vtrim{bit}[pwl] = [ 0 {level} 1 {level} ]")
    lines.append(f"alter vtune dc = {pin:.6f}")
    return lines


def record_deck(header, netlist, code, pin, temperature=None, source_ohm=SOURCE_OHM, refclk_hz=REFCLK_HZ):
    period = 1 / refclk_hz
    step = 2 * period / POINTS
    stop = SETTLE_NS * 1e-9 + SIMULATED_PERIODS * 2 * period + 2 * step
    control = setting_lines(code, pin, temperature) + [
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
    return "\n".join(["calibration bench, pilot record", *top_lines(header, netlist, source_ohm),
                      ".control", *control, ".endc", ".end"]) + "\n"


def ac_deck(header, netlist, code, pin, temperature=None):
    control = setting_lines(code, pin, temperature) + [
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


# Records

def staircase(times, step_time, period=PERIOD, wrap=True):
    """Dither code at each time, counting up from the step at step_time, less the mean of a cycle.

    The counter wraps from LEVELS - 1 to 0. Without the wrap the codes run on
    (negative before step_time), as a window shorter than a cycle sees them.
    """
    codes = np.floor((np.asarray(times) - step_time) / (DWELL * period))
    if wrap:
        codes = np.mod(codes, LEVELS)
    return codes - (LEVELS - 1) / 2


def settled_pilot(time, output, period=PERIOD, share=PERIODIC_TOLERANCE_SHARE):
    """The settled pilot of a transient: its period's shape, the dither's step and when it steps.

    The window's periods are the shape plus one dither level each, with a step
    somewhere every DWELL periods. The step and its time are fitted to the
    periods' means, then the staircase is taken out, and the window's two
    halves must agree.
    """
    step = period / POINTS
    start = int(round(SETTLE_NS * 1e-9 / step))
    count = POINTS * SIMULATED_PERIODS
    if len(output) < start + count:
        raise BenchError(f"the transient holds {len(output) - start} points after settling, {count} needed")
    if abs(time[start + count - 1] - time[start] - (count - 1) * step) > 1e-3 * step:
        raise BenchError("the transient's points are not on the pilot's grid")
    window = output[start:start + count]
    local = np.arange(count) * step

    # The means of the periods fit a staircase at one step time, tried on the grid.
    means = window.reshape(SIMULATED_PERIODS, POINTS).mean(axis=1)
    best = None
    for offset in range(DWELL * POINTS):
        steps = staircase(local, offset * step, period, wrap=False).reshape(SIMULATED_PERIODS, POINTS).mean(axis=1)
        design = np.column_stack([np.ones(SIMULATED_PERIODS), steps])
        solution, _, _, _ = np.linalg.lstsq(design, means, rcond=None)
        misfit = float(np.sum((design @ solution - means) ** 2))
        if best is None or misfit < best[0]:
            best = (misfit, offset * step, float(solution[1]))
    _, step_time, code_step = best
    if abs(code_step) * (LEVELS - 1) > FULL_SCALE_V:
        raise BenchError(f"the dither spans {abs(code_step) * (LEVELS - 1) * 1e3:.1f} mV, more than the ADC's "
                         f"full scale")

    periods = (window - code_step * staircase(local, step_time, period, wrap=False)).reshape(SIMULATED_PERIODS, POINTS)

    # A dither step bumps the pilot's high level for some 30 ns by an amount
    # that depends on the bits that flip, so the period of each step and the
    # one after it differ from dwell to dwell even when settled. The check
    # takes the other periods, and the shape takes every period, whose mean
    # carries the bumps' content at the harmonics as a whole cycle does.
    first = int(step_time // period)
    stepped = {index for start in range(first, SIMULATED_PERIODS, DWELL) for index in (start, start + 1)}
    quiet = np.array([index not in stepped for index in range(SIMULATED_PERIODS)])
    half = np.arange(SIMULATED_PERIODS) < SIMULATED_PERIODS // 2
    early, late = periods[quiet & half].mean(axis=0), periods[quiet & ~half].mean(axis=0)

    # At ss and -20 C near the top of the pin window the pilot's amplitude still
    # creeps up by a few tenths of a percent over the window, while its shape
    # has settled. The harmonics' ratios, which the procedure reads, do not
    # depend on the amplitude, so the halves are compared after a gain.
    centred = early - early.mean()
    gain = float(np.dot(late - late.mean(), centred) / np.dot(centred, centred))
    drift = float(np.max(np.abs(late - late.mean() - gain * centred)))
    if drift > max(PERIODIC_TOLERANCE_V, share * np.ptp(window)):
        raise BenchError(f"the pilot has not settled, its periods differ by {drift * 1e6:.1f} uV")

    # finer grid of the same period, for any ADC clock
    spectrum = np.fft.rfft(periods.mean(axis=0))
    shape = np.fft.irfft(spectrum, n=FINE_POINTS) * (FINE_POINTS / POINTS)
    return Pilot(period=period, shape=shape, step=code_step, step_time=step_time, drift=drift,
                 amplitude_change=gain - 1)


def adc_record(pilot, receiver, seed):
    """Codes of the receiver's ADC: its own clock, offset from REFCLK by offset_ppm, starting at
    a random phase of the pilot and the dither, the front end's noise, the quantiser and its rails."""
    random = np.random.default_rng(seed)
    count = receiver.length()
    start = random.uniform(0, LEVELS * DWELL * pilot.period)
    times = start + np.arange(count) / (receiver.rate_hz * (1 + receiver.offset_ppm * 1e-6))

    phase = np.mod(times, pilot.period) / pilot.period * FINE_POINTS
    fine = np.append(pilot.shape, pilot.shape[0])
    analog = np.interp(phase, np.arange(FINE_POINTS + 1), fine)
    analog += pilot.step * staircase(times, pilot.step_time, pilot.period)
    analog += random.normal(0.0, receiver.noise_lsb * receiver.lsb, count)

    codes = np.round(analog / receiver.lsb)
    return np.clip(codes, -2 ** (receiver.bits - 1), 2 ** (receiver.bits - 1) - 1).astype(np.int64)


def take_record(folder, name, settings, code, pin, receiver, seed, temperature=None, source_ohm=SOURCE_OHM,
                share=PERIODIC_TOLERANCE_SHARE):
    run(folder, name, record_deck(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], code, pin,
                                  temperature, source_ohm))
    time, output, _ = read_transient(folder / "record.txt", ["vdiff", "vrail"])
    (folder / "record.txt").rename(folder / f"{name}.txt")
    pilot = settled_pilot(time, output, share=share)
    return adc_record(pilot, receiver, seed), pilot


def response(folder, settings, code, pin, temperature=None):
    values = run(folder, "response", ac_deck(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"],
                                             code, pin, temperature))
    if "rail_v" not in values:
        raise BenchError("the response deck gave no rail_v")
    frequency, vdiff = read_ac(folder / "response.txt")
    figures = ac_figures(frequency, vdiff)
    figures["rail_v"] = values["rail_v"]
    (folder / "response.txt").rename(folder / f"response_{len(list(folder.glob('response_*.txt')))}.txt")
    return figures


# Runs

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run it through signoff sim")
    return {name: os.environ[name] for name in names}


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if not text:
        raise BenchError("SIGNOFF_TEMP is not set; run it through signoff sim")
    return float(text)


def calibrate(folder, settings, procedure, receiver, code, pin, seed, temperature=None, prefix="record"):
    """Records from a start until the procedure is done. Returns the code, pin and records, or None
    where the procedure refused a record."""
    records = 0
    while True:
        if records == RECORD_BUDGET:
            raise BenchError(f"{RECORD_BUDGET} records taken and the procedure is not done")
        name = f"{prefix}{records + 1}"
        record, pilot = take_record(folder, name, settings, code, pin, receiver, 1000 * seed + records + 1,
                                    temperature)
        records += 1
        try:
            setting = procedure.step(record, code, pin)
        except CalibrationError as error:
            # A refused record is the procedure's answer, and the bench reports it as a figure.
            print(f"{name}: refused: {error}", file=sys.stderr)
            return None
        print(f"{name}: code {code}, pin {pin:.4f} V, estimate {setting.f3db_hz / 1e6:.2f} MHz, next code "
              f"{setting.code}, pin {setting.pin:.4f} V, dither step {pilot.step * 1e6:.1f} uV, amplitude "
              f"{pilot.amplitude_change * 100:+.2f}% over the window", file=sys.stderr)
        code, pin = setting.code, setting.pin
        if setting.done:
            return code, pin, records, setting.f3db_hz


def calibrate_by_response(folder, settings, procedure, code, pin, temperature):
    """The procedure's own steps from a start, each on the cut-off of the ac response, until it is done.

    It leaves the procedure in a calibrated state, as records would, for the
    tracking step, at the cost of an ac sweep a step instead of a transient.
    """
    for steps in range(1, RECORD_BUDGET + 1):
        cutoff = response(folder, settings, code, pin, temperature)["f3db_mhz"] * 1e6
        setting = procedure.advance(cutoff, code, pin)
        print(f"response{steps}: {temperature:g} C, code {code}, pin {pin:.4f} V, f3db {cutoff / 1e6:.2f} MHz, "
              f"next code {setting.code}, pin {setting.pin:.4f} V", file=sys.stderr)
        code, pin = setting.code, setting.pin
        if setting.done:
            return code, pin, steps
    raise BenchError(f"{RECORD_BUDGET} steps on the ac response and the procedure is not done")


def track(folder, settings, calibrated, receiver, code, pin, seed, temperature, name):
    """Tracking steps from a calibrated state at a new temperature, at most TRACKING_BUDGET records."""
    tracker = copy.deepcopy(calibrated)
    records = 0
    moved = None
    recalibrate = 0
    while records < TRACKING_BUDGET:
        record, _ = take_record(folder, f"{name}{records + 1}", settings, code, pin, receiver,
                                1000 * seed + 100 + records, temperature)
        records += 1
        setting = tracker.track(record, code, pin)
        if moved is None:
            moved = setting.f3db_hz / tracker.target_hz - 1
        print(f"{name}{records}: {temperature:g} C, code {code}, pin {pin:.4f} V, estimate "
              f"{setting.f3db_hz / 1e6:.2f} MHz, next pin {setting.pin:.4f} V", file=sys.stderr)
        if setting.recalibrate:
            recalibrate = 1
            break
        code, pin = setting.code, setting.pin
        if setting.done:
            break
    return code, pin, records, moved, recalibrate


def print_figures(printed):
    for name, value in printed.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=7, help="starting trim code")
    parser.add_argument("--pin", type=float, default=0.90, help="starting tuning pin, V")
    parser.add_argument("--target", type=float, default=200e6, help="cut-off to reach, Hz")
    parser.add_argument("--rate", type=float, default=RATE_HZ, help="ADC rate, Hz")
    parser.add_argument("--bits", type=int, default=BITS, help="ADC resolution")
    parser.add_argument("--noise", type=float, default=NOISE_LSB, help="noise before the quantiser, LSB rms")
    parser.add_argument("--offset-ppm", type=float, default=0.0, help="ADC clock against REFCLK, ppm")
    parser.add_argument("--source", default=str(SOURCE_OHM),
                        help="source resistance a side in ohm, or 'open' (one record, which must be refused)")
    parser.add_argument("--track", choices=["warming", "cooling"],
                        help=f"calibrate, then track a temperature step of {TRACKING_STEP_K:g} K up or down")
    arguments = parser.parse_args()

    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    receiver = Receiver(rate_hz=arguments.rate, bits=arguments.bits, noise_lsb=arguments.noise,
                        offset_ppm=arguments.offset_ppm)
    procedure = Procedure(target_hz=arguments.target, rate_hz=receiver.rate_hz, bits=receiver.bits,
                          full_scale_v=receiver.full_scale_v, response=typical_response())

    # the source open, one record at the start
    if arguments.source != str(SOURCE_OHM):
        source_ohm = OPEN_OHM if arguments.source == "open" else float(arguments.source)
        share = OPEN_TOLERANCE_SHARE if arguments.source == "open" else PERIODIC_TOLERANCE_SHARE
        record, pilot = take_record(folder, "record1", settings, arguments.code, arguments.pin, receiver, seed,
                                    source_ohm=source_ohm, share=share)
        rails = np.count_nonzero((record == -2 ** (receiver.bits - 1)) | (record == 2 ** (receiver.bits - 1) - 1))
        clipped = rails / record.size
        figures = {"window_drift_uv": pilot.drift * 1e6, "clipped_fraction": clipped}
        if arguments.source == "open" and clipped < OPEN_CLIPPED_MARGIN * CLIPPED_FRACTION:
            raise BenchError(f"with the source open only {clipped:.2e} of the codes clip, under "
                             f"{OPEN_CLIPPED_MARGIN} times the procedure's {CLIPPED_FRACTION:g}, so the "
                             f"window's {pilot.drift * 1e6:.0f} uV of drift could decide the verdict")
        try:
            procedure.step(record, arguments.code, arguments.pin)
            print_figures({"pilot_found": 1, **figures})
        except CalibrationError as error:
            print(f"record1: refused: {error}", file=sys.stderr)
            print_figures({"pilot_found": 0, **figures})
        return

    if not arguments.track:
        result = calibrate(folder, settings, procedure, receiver, arguments.code, arguments.pin, seed)
        if result is None:
            print_figures({"pilot_found": 0})
            return
        code, pin, records, estimate = result
        reached = response(folder, settings, code, pin)
        print_figures({
            "pilot_found": 1,
            "f3db_mhz": reached["f3db_mhz"],
            "gain_10m_db": reached["gain_10m_db"],
            "rail_v": reached["rail_v"],
            "pin_v": pin,
            "code": code,
            "records": records,
            "last_estimate_mhz": estimate / 1e6,
        })
        return

    # Calibrated at the corner's temperature, or 10 K inside the range at its ends
    # so that a step either way stays in it. The tracking step under test takes
    # pilot records; the calibration before it takes its cut-offs from the ac
    # response, which saves three transients.
    low, high = TEMPERATURE_RANGE
    temperature = min(max(corner_temperature(), low + TRACKING_STEP_K), high - TRACKING_STEP_K)
    code, pin, steps = calibrate_by_response(folder, settings, procedure, arguments.code, arguments.pin,
                                             temperature)
    stepped = temperature + (TRACKING_STEP_K if arguments.track == "warming" else -TRACKING_STEP_K)
    reached_code, reached_pin, taken, moved, recalibrate = track(
        folder, settings, procedure, receiver, code, pin, seed, stepped, arguments.track)
    reached = response(folder, settings, reached_code, reached_pin, stepped)
    printed = {
        "pilot_found": 1,
        "calibrated_at_c": temperature,
        "calibration_steps": steps,
        "calibrated_code": code,
        "calibrated_pin_v": pin,
        "tracked_at_c": stepped,
        "moved_pct": 100 * moved,
        "f3db_mhz": reached["f3db_mhz"],
        "records": taken,
        "rail_v": reached["rail_v"],
        "pin_v": reached_pin,
        "recalibrate": recalibrate,
    }
    print_figures(printed)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CalibrationError, MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"calibration_bench: {error}")
