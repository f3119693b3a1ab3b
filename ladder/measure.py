"""Measurements on the data files that the testbenches write with ngspice wrdata."""

import math
import os
import re
from pathlib import Path

import numpy as np

WINDOW = 250e-9
SETTLING = 100e-9
IDLE = 100e-9
STARTUP_BAND = 5e-3

# A dec sweep holds a little less than its nominal density, because ngspice
# stretches the step to land on the stop frequency. 20 points a decade keep
# the interpolated -3 dB frequency of a third-order Butterworth within 0.5%.
MINIMUM_POINTS_PER_DECADE = 20

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MeasurementError(Exception):
    pass


# Reading

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_wrdata(path, scale):
    """Read a file written with wr_singlescale and wr_vecnames into {name: vector}.

    The first line holds the vector names and every other line one point, the
    scale first. ngspice 45 writes a complex vector as two adjacent columns
    under the same name, real part then imaginary part, and a real vector as
    one column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasurementError(f"{path}: header must start with '{scale}', found {lines[0].strip()!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields "
                                   f"where the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path} line {number}: cannot parse {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path} line {number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data lines, at least 2 needed")
    table = np.array(rows)

    # pair complex columns
    vectors = {}
    column = 0
    while column < len(names):
        name = names[column]
        if name in vectors:
            raise MeasurementError(f"{path}: vector {name} appears twice (is wr_singlescale set?)")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors


def pick(vectors, path, name, complex_valued=False):
    if name not in vectors:
        raise MeasurementError(f"{path}: no vector {name}")
    vector = vectors[name]
    if np.iscomplexobj(vector) != complex_valued:
        kind = "complex (two columns)" if complex_valued else "real (one column)"
        raise MeasurementError(f"{path}: vector {name} must be {kind}")
    return vector


def read_ac(path):
    vectors = read_wrdata(path, "frequency")
    return pick(vectors, path, "frequency"), pick(vectors, path, "vdiff", complex_valued=True)


def read_transient(path, names):
    vectors = read_wrdata(path, "time")
    return [pick(vectors, path, name) for name in ["time", *names]]


def tagged_rows(path, tag, columns):
    """Table that a deck echoed as lines 'tag: ...', the first of them its header."""
    lines = [line.split(":", 1)[1].split() for line in Path(path).read_text().splitlines()
             if line.startswith(tag + ":")]
    if not lines:
        raise MeasurementError(f"{path}: no '{tag}:' lines")
    if lines[0] != columns:
        raise MeasurementError(f"{path}: '{tag}:' header is {' '.join(lines[0])!r}")
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(columns):
            raise MeasurementError(f"{path}: '{tag}:' line with {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}: cannot parse '{tag}: {' '.join(fields)}'") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} '{tag}:' rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a '{tag}:' value is not finite")
    return {name: table[:, index] for index, name in enumerate(columns)}


def spice_time(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)s?", text.strip())
    if not match:
        raise ValueError(f"not a time: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# Frequency response

def gain_db(response):
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasurementError("the response is exactly zero at some frequency")
    return 20 * np.log10(magnitude)


def check_sweep(frequency):
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and increasing")
    steps = np.diff(np.log10(frequency))
    step = (math.log10(frequency[-1]) - math.log10(frequency[0])) / (len(frequency) - 1)
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasurementError("the sweep is not evenly spaced in log frequency (a dec sweep is expected)")
    if round(1 / step) < MINIMUM_POINTS_PER_DECADE:
        raise MeasurementError(f"{1 / step:.1f} points a decade, at least {MINIMUM_POINTS_PER_DECADE} needed")


def gain_db_at(frequency, response, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at / 1e6:g} MHz is outside the sweep")
    return float(np.interp(math.log10(at), np.log10(frequency), gain_db(response)))


def cutoff(frequency, response, reference=10e6, drop=3.0):
    """Frequency where the gain first falls drop dB below its value at reference."""
    gain = gain_db(response)
    target = gain_db_at(frequency, response, reference) - drop

    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise MeasurementError(f"the gain never falls {drop:g} dB below its value at {reference / 1e6:g} MHz")
    index = below[0]
    if index == 0:
        raise MeasurementError(f"the gain is already {drop:g} dB down at the start of the sweep")

    # interpolate in dB against log frequency
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    fraction = (target - gain[index - 1]) / (gain[index] - gain[index - 1])
    return float(10 ** (low + fraction * (high - low)))


def ac_figures(frequency, response):
    check_sweep(frequency)
    passband = gain_db_at(frequency, response, 10e6)
    return {
        "gain_10m_db": passband,
        "f3db_mhz": cutoff(frequency, response) / 1e6,
        "atten_600m_db": passband - gain_db_at(frequency, response, 600e6),
    }


# Sampled records

def uniform_step(time):
    if len(time) < 2:
        raise MeasurementError("the record has fewer than 2 points")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise MeasurementError("time does not increase")

    # wrdata rounds the times to its printed digits, so allow 1% of a step
    deviation = np.max(np.abs(np.diff(time) - step))
    if deviation > 0.01 * step:
        raise MeasurementError(f"the time step is not uniform (off by up to {deviation:.3g} s against "
                               f"{step:.6g} s), so linearize the vectors before wrdata")
    return step


def coherent_window(time, duration=WINDOW, earliest=None):
    """Slice of the last duration of the record, 2^k samples with the end point dropped."""
    step = uniform_step(time)
    count = round(duration / step)
    if abs(count * step - duration) > 1e-3 * step:
        raise MeasurementError(f"{duration * 1e9:g} ns is not a whole number of steps of {step:.6g} s")
    if count < 2 or count & (count - 1):
        raise MeasurementError(f"the {duration * 1e9:g} ns window holds {count} samples, not a power of two")
    if len(time) < count + 1:
        raise MeasurementError(f"the record is shorter than the {duration * 1e9:g} ns window")

    start = len(time) - 1 - count
    if earliest is not None and time[start] < earliest - 1e-3 * step:
        raise MeasurementError(f"the window starts at {time[start] * 1e9:.6g} ns, "
                               f"before the end of settling at {earliest * 1e9:.6g} ns")
    return slice(start, start + count)


def spectrum(samples):
    """Peak amplitude of each FFT bin, rectangular window."""
    return 2 * np.abs(np.fft.rfft(samples)) / len(samples)


def tone_bin(frequency, duration, count):
    exact = frequency * duration
    index = round(exact)
    if abs(exact - index) > 1e-6:
        raise MeasurementError(f"{frequency / 1e6:g} MHz does not fall on a bin "
                               f"of the {duration * 1e9:g} ns window")
    if not 0 < index < count // 2:
        raise MeasurementError(f"{frequency / 1e6:g} MHz is above the Nyquist frequency of the record")
    return index


def check_source_tone(source, index, frequency):
    if source[index] < 0.1 * np.max(source[1:]):
        raise MeasurementError(f"the source has no tone at {frequency / 1e6:g} MHz")


def ratio_db(numerator, denominator):
    if numerator == 0 or denominator == 0:
        raise MeasurementError("a zero amplitude cannot be taken in dB")
    return float(20 * np.log10(numerator / denominator))


# Two-tone linearity

def third_order_products(time, source, output, low=60e6, high=64e6, tones_at=None,
                         duration=WINDOW, settling=SETTLING):
    """Third-order products in dBc, each against its nearer tone.

    lower is 2f1-f2, upper 2f2-f1, sum_lower 2f1+f2 and sum_upper 2f2+f1,
    with f1 the lower tone.
    """
    if not 0 < low < high:
        raise MeasurementError(f"tones at {low / 1e6:g} and {high / 1e6:g} MHz must be positive and rising")
    if tones_at is None:
        tones_at = time[0]
    span = coherent_window(time, duration, earliest=tones_at + settling)
    count = span.stop - span.start
    source_amplitude = spectrum(source[span])
    output_amplitude = spectrum(output[span])

    products = {"lower": 2 * low - high, "upper": 2 * high - low,
                "sum_lower": 2 * low + high, "sum_upper": 2 * high + low}
    bins = {frequency: tone_bin(frequency, duration, count) for frequency in (low, high, *products.values())}
    for frequency in (low, high):
        check_source_tone(source_amplitude, bins[frequency], frequency)

    result = {}
    for name, frequency in products.items():
        nearer = low if abs(frequency - low) < abs(frequency - high) else high
        result[name] = ratio_db(output_amplitude[bins[frequency]], output_amplitude[bins[nearer]])
    return result


def im3_products(time, source, output, **options):
    """Lower and upper difference products (2f1-f2, 2f2-f1) in dBc."""
    products = third_order_products(time, source, output, **options)
    return products["lower"], products["upper"]


def im3_dbc(time, source, output, **options):
    return max(im3_products(time, source, output, **options))


# Power-up and tone transfer

def settling_time(time, signal, final, band=STARTUP_BAND, name="signal"):
    """Time after which the signal stays within band of final to the end of the record."""
    outside = np.abs(signal - final) > band
    if outside[-1]:
        raise MeasurementError(f"{name} never settles within {band * 1e3:g} mV of {final:.6g} V")
    if not outside.any():
        return float(time[0])

    # interpolate the last exit from the band
    last = np.flatnonzero(outside)[-1]
    before = signal[last] - final
    after = signal[last + 1] - final
    edge = math.copysign(band, before)
    fraction = (edge - before) / (after - before)
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def function_figures(time, source, output, rail, common_mode, power, tones_at,
                     low=20e6, high=600e6, duration=WINDOW, settling=SETTLING, idle=IDLE):
    step = uniform_step(time)
    margin = 1e-3 * step
    if abs(time[0]) > margin:
        raise MeasurementError(f"the record starts at {time[0] * 1e9:.6g} ns, not at the supply ramp (t = 0)")
    if tones_at - idle < time[0] - margin or tones_at > time[-1]:
        raise MeasurementError(f"the {idle * 1e9:g} ns idle window before the tones "
                               f"({tones_at * 1e9:.6g} ns) is not inside the record")

    # idle window
    quiet = (time >= tones_at - idle - margin) & (time < tones_at - margin)
    power_mw = float(np.mean(power[quiet])) * 1e3
    if power_mw <= 0:
        raise MeasurementError(f"mean supply power is {power_mw:.6g} mW, "
                               f"so the deck must write the power drawn from the supply")

    # start-up
    before = time < tones_at - margin
    startup = max(settling_time(time[before], signal[before], float(np.mean(signal[quiet])), name=name)
                  for name, signal in (("vrail", rail), ("vocm", common_mode)))
    if startup > tones_at - idle + margin:
        raise MeasurementError(f"start-up ends at {startup * 1e9:.6g} ns, inside the idle window, "
                               f"so the tones must start later")

    # tone transfer
    span = coherent_window(time, duration, earliest=tones_at + settling)
    count = span.stop - span.start
    source_amplitude = spectrum(source[span])
    output_amplitude = spectrum(output[span])
    gains = {}
    for frequency in (low, high):
        index = tone_bin(frequency, duration, count)
        check_source_tone(source_amplitude, index, frequency)
        gains[frequency] = ratio_db(output_amplitude[index], source_amplitude[index])

    return {
        "power_mw": power_mw,
        "startup_ns": startup * 1e9,
        "pass_db": gains[low],
        "reject_db": gains[low] - gains[high],
    }


def startup_excursion(time, rail, supply_current, tones_at, idle=IDLE):
    """Rail's peak and its excursion above the final value, and the peak supply current, before the tones."""
    step = uniform_step(time)
    margin = 1e-3 * step
    if abs(time[0]) > margin:
        raise MeasurementError(f"the record starts at {time[0] * 1e9:.6g} ns, not at the supply ramp (t = 0)")
    if tones_at - idle < time[0] - margin or tones_at > time[-1]:
        raise MeasurementError(f"the {idle * 1e9:g} ns idle window before the tones "
                               f"({tones_at * 1e9:.6g} ns) is not inside the record")

    # The idle window is part of the span, so the peak is never below the final value.
    before = time < tones_at - margin
    quiet = before & (time >= tones_at - idle - margin)
    final = float(np.mean(rail[quiet]))
    peak = float(np.max(rail[before]))

    current = float(np.max(supply_current[before]))
    if current <= 0:
        raise MeasurementError(f"peak supply current is {current * 1e3:.6g} mA, "
                               f"so the deck must write the current drawn from the supply")

    return {
        "rail_peak_v": peak,
        "rail_overshoot_mv": (peak - final) * 1e3,
        "supply_peak_ma": current * 1e3,
    }


# Power-down and wake-up

def crossings(time, signal, level):
    """Interpolated times where the signal crosses level, each with True where it rises."""
    above = signal > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        found.append((float(time[index] + fraction * (time[index + 1] - time[index])), bool(above[index + 1])))
    return found


def power_down_figures(time, power_down, rail, common_mode, supply_current, ibias_current, vtune_current,
                       rest_current, rest_rail, window=IDLE, band=STARTUP_BAND, off_level=50e-3,
                       rest_tolerance=0.02, rest_floor=0.05e-6, rest_rail_tolerance=1e-3):
    """Current at rest in power-down, the time to power down and the wake-up after PD falls.

    rest_current and rest_rail are the operating point with PD held high. The
    last window before PD falls must agree with it, within 2% or 50 nA.
    """
    step = uniform_step(time)
    margin = 1e-3 * step

    # PD edges at half its high level
    high = float(np.max(power_down))
    if high <= 0:
        raise MeasurementError("PD never goes high")
    edges = crossings(time, power_down, high / 2)
    if [rising for _, rising in edges] != [True, False]:
        raise MeasurementError(f"PD must rise once and then fall once, found {len(edges)} edges")
    (asserted, _), (released, _) = edges

    # power-down window, ending where PD starts to fall
    leaving = max(at for at, rising in crossings(time, power_down, 0.9 * high) if not rising)
    quiet = (time >= leaving - window - margin) & (time < leaving)
    if leaving - window < asserted:
        raise MeasurementError(f"PD is high for {(released - asserted) * 1e9:.6g} ns, "
                               f"shorter than the {window * 1e9:g} ns window")
    current = float(np.mean(supply_current[quiet]))
    if current <= 0:
        raise MeasurementError(f"power-down current is {current * 1e6:.6g} uA, "
                               f"so the deck must write the current drawn from the supply")
    rest = float(np.mean(rest_current))
    resting_rail = float(np.mean(rail[quiet]))
    rest_rail = float(np.mean(rest_rail))
    if (abs(current - rest) > max(rest_tolerance * abs(rest), rest_floor)
            or abs(resting_rail - rest_rail) > rest_rail_tolerance):
        raise MeasurementError(f"not at rest before PD falls: {current * 1e6:.6g} uA and {resting_rail * 1e3:.6g} mV "
                               f"against {rest * 1e6:.6g} uA and {rest_rail * 1e3:.6g} mV with PD held high")

    # time to power down
    falling = [at for at, rising in crossings(time, rail, off_level) if not rising and asserted < at < released]
    if not falling:
        raise MeasurementError(f"the rail never falls below {off_level * 1e3:g} mV while PD is high")

    # wake-up, against the last window of the record
    after = time >= released
    final_window = time >= time[-1] - window - margin
    if time[-1] - window < released:
        raise MeasurementError(f"the record ends {(time[-1] - released) * 1e9:.6g} ns after PD falls, "
                               f"inside the {window * 1e9:g} ns final window")
    finals = {}
    for name, signal in (("vrail", rail), ("vocm", common_mode)):
        drift = float(np.ptp(signal[final_window]))
        if drift > band / 5:
            raise MeasurementError(f"{name} still moves by {drift * 1e3:.6g} mV in the final window, "
                                   f"so the record must run longer")
        finals[name] = float(np.mean(signal[final_window]))
    settled = max(settling_time(time[after], signal[after], finals[name], band=band, name=name)
                  for name, signal in (("vrail", rail), ("vocm", common_mode)))
    if settled > time[-1] - window + margin:
        raise MeasurementError(f"the wake-up ends at {settled * 1e9:.6g} ns, inside the final window, "
                               f"so the record must run longer")

    return {
        "pd_current_ua": current * 1e6,
        "pd_rest_current_ua": rest * 1e6,
        "ibias_ua": float(np.mean(ibias_current[quiet])) * 1e6,
        "vtune_ua": float(np.mean(vtune_current[quiet])) * 1e6,
        "pd_rail_mv": resting_rail * 1e3,
        "shutdown_ns": (falling[0] - asserted) * 1e9,
        "wake_ns": (settled - released) * 1e9,
        "wake_overshoot_mv": (float(np.max(rail[after])) - finals["vrail"]) * 1e3,
        "wake_supply_peak_ma": float(np.max(supply_current[after])) * 1e3,
    }


# Calibration pilot

PILOT = 19.2e6
PILOT_ODD = (3, 5, 7, 9, 11, 13, 15)
PILOT_EVEN = (2, 4)


def period_window(time, period, count, earliest=None):
    """Slice of the last count whole periods of the record, the end point dropped."""
    step = uniform_step(time)
    exact = period / step
    samples = round(exact)
    if abs(exact - samples) > 1e-3 or samples < 2:
        raise MeasurementError(f"the pilot period of {period * 1e9:.6g} ns is not a whole number "
                               f"of steps of {step:.6g} s")
    if len(time) < count * samples + 1:
        raise MeasurementError(f"the record holds fewer than {count} pilot periods")

    start = len(time) - 1 - count * samples
    if earliest is not None and time[start] < earliest - 1e-3 * step:
        raise MeasurementError(f"the window starts at {time[start] * 1e9:.6g} ns, "
                               f"before the end of settling at {earliest * 1e9:.6g} ns")
    return slice(start, start + count * samples), samples


def response_at(frequency, response, at):
    """Magnitude of an ac response at a frequency that the sweep holds exactly."""
    matches = np.flatnonzero(np.abs(frequency - at) <= 1e-6 * at)
    if matches.size != 1:
        raise MeasurementError(f"the ac sweep has no point at {at / 1e6:g} MHz")
    magnitude = float(np.abs(response[matches[0]]))
    if magnitude == 0:
        raise MeasurementError(f"the ac response is zero at {at / 1e6:g} MHz")
    return magnitude


PILOT_DWELL = 4        # pilot periods that each level of the dither holds
PILOT_LEVELS = 64      # levels of the dither's staircase


def remove_staircase(window, count, dwell=PILOT_DWELL):
    """Line amplitudes of a window of count whole periods, the dither's staircase taken out.

    With CAL high the output carries a DC staircase (the dither) that rises one
    step every dwell periods. Over a window of whole dwells the staircase is a
    ramp plus a sawtooth that repeats every dwell, so it has lines at every
    multiple of 1/(dwell periods), the pilot's harmonics among them: the ramp's
    leakage and the sawtooth's line both come to about a step over 16 pilot
    amplitudes, 0.001 to 0.003 dB at the harmonics' levels for the dither's 45 uV.
    The ramp comes out exactly: the means of whole dwells hold the same share of
    the sawtooth and of the pilot, so their differences are the ramp's rise a
    dwell. The sawtooth's line at each pilot harmonic (its n-th, n = dwell times
    the order) is taken from its neighbours n - 1 and n + 1, which hold nothing
    else: n times the line is the filter's response with a linear phase, so it is
    the geometric mean of its neighbours' (n - 1) and (n + 1) times theirs.

    Returns the window less the ramp, and the complex line amplitudes (peak) of
    every bin with the sawtooth's lines at the pilot's harmonics removed.
    """
    if count % dwell or count < 2 * dwell:
        raise MeasurementError(f"the window must hold at least 2 whole dwells of {dwell} periods, "
                               f"not {count} periods")
    dwells = count // dwell
    size = len(window)
    blocks = window.reshape(dwells, -1).mean(axis=1)
    rise = float(np.mean(np.diff(blocks)))
    ramp = rise * (np.arange(size) - (size - 1) / 2) / (size / dwells)
    window = window - ramp

    lines = 2 * np.fft.rfft(window) / size
    corrected = lines.copy()
    for harmonic in range(1, (len(lines) - 1 - dwells) // count + 1):
        center = harmonic * count
        order = harmonic * dwell               # the sawtooth's own line number
        below = (order - 1) * lines[center - dwells]
        above = (order + 1) * lines[center + dwells]
        estimate = np.sqrt(below * above)
        if abs(estimate - (below + above) / 2) > abs(-estimate - (below + above) / 2):
            estimate = -estimate
        corrected[center] -= estimate / order
    return window, corrected


def pilot_amplitudes(time, output, count, earliest=None, pilot=PILOT, dwell=PILOT_DWELL):
    """Line amplitudes of the last count pilot periods, the dither's staircase removed."""
    span, samples = period_window(time, 1 / pilot, count, earliest)
    window, lines = remove_staircase(output[span], count, dwell)
    amplitude = np.abs(lines)
    fundamental = amplitude[count]
    if fundamental <= 0 or fundamental < 0.5 * np.max(amplitude[1:]):
        raise MeasurementError("the output's largest line is not the pilot's fundamental")
    return window, samples, amplitude, fundamental


def pilot_figures(time, output, frequency, response, count=16, earliest=None, pilot=PILOT,
                  dwell=PILOT_DWELL):
    """Harmonics of the pilot at the output against the ac response.

    For each odd harmonic k the level 20 log10(k A_k / A_1) is printed, which
    is the filter's response at k f0 against f0 for an ideal square wave, beside
    the ac response itself and the difference of the two.

    settling_uv is the largest change of the waveform in a period, taken over the
    last dwell (the last period against the one dwell periods before it) less the
    mean of that change, and divided by dwell: the dither's step between the two
    is a constant, so it drops out, and so does any other DC drift.
    """
    window, samples, amplitude, fundamental = pilot_amplitudes(time, output, count, earliest, pilot, dwell)

    figures = {}
    reference = response_at(frequency, response, pilot)
    for order in PILOT_ODD:
        if order * count >= len(amplitude):
            raise MeasurementError(f"harmonic {order} is above the Nyquist frequency of the record")
        level = ratio_db(order * amplitude[order * count], fundamental)
        expected = ratio_db(response_at(frequency, response, order * pilot), reference)
        figures[f"h{order}_db"] = level
        figures[f"ac{order}_db"] = expected
        figures[f"error{order}_db"] = level - expected
    for order in PILOT_EVEN:
        figures[f"h{order}_dbc"] = ratio_db(amplitude[order * count], fundamental)

    figures["fundamental_mv"] = fundamental * 1e3
    if count < dwell + 1:
        raise MeasurementError(f"settling needs {dwell + 1} periods in the window, it holds {count}")
    change = window[-samples:] - window[-(dwell + 1) * samples:-dwell * samples]
    figures["settling_uv"] = float(np.max(np.abs(change - np.mean(change)))) / dwell * 1e6
    return figures


def dither_figures(time, output, count=16, earliest=None, pilot=PILOT, dwell=PILOT_DWELL,
                   levels=PILOT_LEVELS):
    """The dither's step and span at the output, from the means of consecutive dwells.

    The last count periods are cut into blocks of dwell periods. Whatever the
    phase of the blocks against the dither's steps, each block holds whole pilot
    periods, so the pilot adds the same mean to every block, and two consecutive
    blocks differ by one step (a weighted mean of two consecutive steps). The step
    is the mean of those differences and the span is levels - 1 steps. A window in
    which the staircase wraps from its top level to 0, or that holds no dither,
    has steps of both signs and fails.
    """
    if count % dwell or count < 2 * dwell:
        raise MeasurementError(f"the dither needs at least 2 whole dwells of {dwell} periods, "
                               f"not {count} periods")
    span, samples = period_window(time, 1 / pilot, count, earliest)
    blocks = output[span].reshape(count // dwell, dwell * samples).mean(axis=1)
    steps = np.diff(blocks)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("the dither's steps in the window are not all of one sign "
                               "(a wrap of the staircase, or no dither)")
    step = float(np.mean(steps))
    return {"dither_step_uv": step * 1e6, "dither_span_mv": (levels - 1) * step * 1e3}


SOURCE_ORDERS = (9, 11, 13)


def source_impedance_figures(records, count=8, reference="50", orders=SOURCE_ORDERS, pilot=PILOT):
    """The pilot's fundamental and its harmonics' levels against the source's impedance.

    records maps a name (such as "25", "50", "100" or "open") to (time, output),
    each record ending at the end of its segment. For each, the fundamental at the
    output (mV peak) is printed as pilot_fundamental_NAME_mv, and for every name
    but the reference, pilot_shift_NAME_db is the change of the levels
    20 log10(k A_k / A_1) of the given orders against the reference's that is
    largest in magnitude, with its sign.
    """
    if reference not in records:
        raise MeasurementError(f"no record at the reference source, {reference}")
    levels = {}
    figures = {}
    for name, (time, output) in records.items():
        _, _, amplitude, fundamental = pilot_amplitudes(time, output, count, pilot=pilot)
        if max(orders) * count >= len(amplitude):
            raise MeasurementError(f"harmonic {max(orders)} is above the Nyquist frequency of the record")
        levels[name] = np.array([ratio_db(order * amplitude[order * count], fundamental) for order in orders])
        figures[f"pilot_fundamental_{name}_mv"] = fundamental * 1e3
    for name in records:
        if name == reference:
            continue
        change = levels[name] - levels[reference]
        figures[f"pilot_shift_{name}_db"] = float(change[np.argmax(np.abs(change))])
    return figures


def record_until(time, signal, end):
    """The record up to and including the sample at end."""
    index = int(np.searchsorted(time, end - 0.01 * (time[1] - time[0])))
    if index >= len(time) or abs(time[index] - end) > 0.01 * (time[1] - time[0]):
        raise MeasurementError(f"the record holds no sample at {end * 1e9:.6g} ns")
    return time[:index + 1], signal[:index + 1]


def pilot_feedthrough(time, output, count=8, pilot=PILOT):
    """Output lines at the pilot and the reference clock with the pilot off, in uV."""
    span, _ = period_window(time, 1 / pilot, count)
    amplitude = spectrum(output[span])
    return {
        "feedthrough_19m2_uv": float(amplitude[count]) * 1e6,
        "feedthrough_38m4_uv": float(amplitude[2 * count]) * 1e6,
    }


def window_mean(time, signal, count=8, pilot=PILOT):
    span, _ = period_window(time, 1 / pilot, count)
    return float(np.mean(signal[span]))
