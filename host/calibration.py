"""Host calibration of the cut-off through the pilot, the reference implementation.

With CAL high the pilot drives a square wave at f0 = 19.2 MHz into the filter
and the receiver's ADC samples the output. Harmonic k of the output is

    a_k = A * 2/(j pi k) * H(k f0, fc) * (exp(-j k rise) - exp(-j k fall))

with the edges' phases rise and fall (the duty is (fall - rise) / 2 pi).
estimate() first reads the pilot's frequency against the ADC's clock from
the record, then fits fc, the edges, A and the offset by least squares, each
harmonic added onto the frequency that it folds to, and takes the cut-off
3 dB below the model's gain at f0. Procedure turns up to four records into
the trim code and the pin by the benches' own rule, and then tracks the
cut-off with one record and one pin step at a time.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.interpolate
import scipy.optimize
import scipy.signal

PILOT_HZ = 19.2e6
RATE_HZ = 998.4e6
BITS = 6
FULL_SCALE_V = 0.040
TARGET_HZ = 200e6

CODES = range(8)
PIN_LOW = 0.80
PIN_HIGH = 1.00
RULE_PIN = 0.855

# tt rows of the cut-off against code and pin: top level with the extracted
# core, ac response, 3 dB below the gain at 10 MHz (signoff sim, scratch deck)
TABLE_PINS = (0.80, 0.855, 0.90, 0.95, 1.00)
TYPICAL_PIN_TABLE = (164.5e6, 238.9e6, 308.5e6, 393.7e6, 485.9e6)
TYPICAL_CODE_RATIOS = (1.0, 0.8250, 0.7020, 0.6111, 0.5412, 0.4856, 0.4404, 0.4027)

# record checks
CLIPPED_FRACTION = 1e-3
MAXIMUM_RESIDUAL_DB = -30.0
DUTY_RANGE = (0.4, 0.6)

# A record must hold one whole repeat of the pilot's dither staircase (64
# levels of 4 periods), since only the whole repeat averages the quantiser's
# error at the harmonics. Above that, the length is set by the one sigma of
# the cut-off: three of them and the 0.2% that the response's shape may
# depart across corners fit the 0.5% estimation budget.
MINIMUM_PERIODS = 256
SIGMA_LIMIT = 1e-3

# A record that reads farther than this from the target only steers the
# procedure towards it, and a looser one sigma is enough there.
STEERING_RANGE = 0.05
STEERING_SIGMA_LIMIT = 0.01

# The pilot's fundamental at the output, V peak differential. The pilot bench
# reads 10.1 to 13.2 mV with 25 ohm a side, 19.9 to 25.8 mV with 50 ohm and
# 38.8 to 50.6 mV with 100 ohm (tt, ss_cold_bcs, ff_hot). Up to 30 mV the
# 9th to 13th harmonics move by at most about 0.03 dB against 50 ohm, while
# 100 ohm moves them by 0.12 dB at ss_cold_bcs, where the filter's own
# nonlinearity grows with the amplitude.
PILOT_LOW_V = 0.009
PILOT_HIGH_V = 0.030

# REFCLK against the ADC's clock. A line this far from the pilot's place is
# still read as the pilot, so that an offset beyond the limit is named.
OFFSET_LIMIT_PPM = 300.0
OFFSET_SEARCH_PPM = 5000.0

# Below 1.6 times the pilot the cut-off taken against the fundamental departs
# from the one taken against the passband by more than 2%. Above 0.8 of the
# rate the folded harmonics no longer pin the cut-off down.
LOWEST_CUTOFF = 1.6
HIGHEST_CUTOFF = 0.8

# The response is summed over every harmonic up to this frequency, or up to
# twice the rate if that is higher, before it is folded.
MODEL_SPAN_HZ = 4e9

# fit search
GRID_POINTS = 61
STARTS = 4
COARSE_TURNS = np.linspace(-0.3, 0.3, 121)
FINE_TURNS = np.linspace(-0.006, 0.006, 61)

# model of the part in the procedure, spreads in ln f
POINT_SPREAD = 0.005
POINT_NOISE = 0.002
SLOPE_SPREAD = math.log(2.5)
LOCAL_SLOPE_SPREAD = 0.3
CODE_SPREAD = 0.03
SHAPE_ERROR = 0.5
CLOSE_CALL = 0.03


class CalibrationError(Exception):
    """The record does not carry the pilot's pattern through a low-pass response."""


# Models

def butterworth(frequency_hz, cutoff_hz):
    """Third-order Butterworth low-pass, unity at DC."""
    s = 1j * np.asarray(frequency_hz, dtype=float) / cutoff_hz
    return 1.0 / (((s + 2.0) * s + 2.0) * s + 1.0)


class TabulatedResponse:
    """A measured response scaled in frequency: H(f, fc) = T(f / fc).

    The table holds f/f3db, the magnitude and the phase. Above its last point
    the response falls at 60 dB a decade with the phase held on its last
    slope, and below its first point it is flat.
    """

    def __init__(self, ratio, magnitude, phase):
        ratio, magnitude, phase = (np.asarray(column, dtype=float) for column in (ratio, magnitude, phase))
        if ratio.ndim != 1 or ratio.size < 8 or not (ratio.shape == magnitude.shape == phase.shape):
            raise ValueError("a response table needs at least 8 rows of ratio, magnitude and phase")
        if np.any(np.diff(ratio) <= 0) or np.any(ratio <= 0) or np.any(magnitude <= 0):
            raise ValueError("a response table's ratios must rise and its magnitudes be positive")
        if not ratio[0] < 0.1 < 3.0 < ratio[-1]:
            raise ValueError("a response table must span 0.1 to 3 times its cut-off")
        self.span = np.log(ratio[[0, -1]])
        self.log_magnitude = scipy.interpolate.CubicSpline(np.log(ratio), np.log(magnitude))
        self.phase = scipy.interpolate.CubicSpline(np.log(ratio), phase)
        self.phase_slope = float(self.phase(self.span[1], 1))

    @classmethod
    def read(cls, path):
        rows = np.loadtxt(path, delimiter=",", comments="#", ndmin=2)
        if rows.shape[1] != 3:
            raise ValueError(f"{path}: expected the columns ratio, magnitude, phase_rad")
        return cls(rows[:, 0], rows[:, 1], rows[:, 2])

    def __call__(self, frequency_hz, cutoff_hz):
        position = np.log(np.asarray(frequency_hz, dtype=float) / cutoff_hz)
        inside = np.clip(position, *self.span)
        beyond = np.maximum(position - self.span[1], 0.0)
        log_magnitude = self.log_magnitude(inside) - 3.0 * beyond
        phase = self.phase(inside) + self.phase_slope * beyond
        return np.exp(log_magnitude + 1j * phase)


def typical_response():
    """The filter's own response at tt, the procedure's response model on silicon."""
    return TabulatedResponse.read(Path(__file__).resolve().parent / "typical_response.csv")


def pilot_spectrum(harmonic, duty):
    """Harmonic k of a +-1 pulse train that rises at t = 0 and falls at duty of the period."""
    k = np.asarray(harmonic, dtype=float)
    return 2.0 / (1j * math.pi * k) * (1.0 - np.exp(-2j * math.pi * k * duty))


def cutoff_3db(response, cutoff_hz, reference_hz):
    """Frequency above reference_hz where the response falls 3 dB below its gain there."""
    def gain(log_frequency):
        return abs(complex(response(np.array([math.exp(log_frequency)]), cutoff_hz)[0]))

    start = math.log(reference_hz)
    level = gain(start) / math.sqrt(2.0)
    high = start
    for _ in range(200):
        high += 0.05
        if gain(high) < level:
            return math.exp(scipy.optimize.brentq(lambda x: gain(x) - level, high - 0.05, high, xtol=1e-12))
    raise CalibrationError(f"the response does not fall 3 dB below its gain at {reference_hz / 1e6:.1f} MHz")


def plausible(pilot_hz, rate_hz):
    return LOWEST_CUTOFF * pilot_hz, HIGHEST_CUTOFF * rate_hz


def model_count(pilot_hz, rate_hz):
    return int(max(MODEL_SPAN_HZ, 2 * rate_hz) / pilot_hz)


# Reading the record

def check_record(record, bits):
    """The record as float codes, or CalibrationError if it cannot be one of an ADC's."""
    if isinstance(record, (str, bytes, dict)) or not hasattr(record, "__len__"):
        raise CalibrationError(f"a record is a 1-D array of ADC codes, found {type(record).__name__}")
    try:
        codes = np.asarray(record)
    except (TypeError, ValueError) as error:
        raise CalibrationError(f"a record is a 1-D array of ADC codes ({error})") from None
    if codes.ndim != 1:
        raise CalibrationError(f"a record is a 1-D array of ADC codes, found {codes.ndim} dimensions")
    if codes.dtype.kind not in "iuf":
        raise CalibrationError(f"a record holds integer codes, found {codes.dtype}")
    codes = codes.astype(float)
    if not np.all(np.isfinite(codes)):
        raise CalibrationError("the record holds values that are not finite")
    if np.any(codes != np.round(codes)):
        raise CalibrationError("the record holds values that are not integer codes")

    low, high = -2 ** (bits - 1), 2 ** (bits - 1) - 1
    if codes.size and (codes.min() < low or codes.max() > high):
        raise CalibrationError(f"codes {codes.min():.0f} to {codes.max():.0f} are outside {low} to {high} "
                               f"of a {bits}-bit ADC")
    return codes, low, high


def check_adc(rate_hz, pilot_hz, bits, full_scale_v):
    if isinstance(rate_hz, bool) or not isinstance(rate_hz, (int, float)) \
            or not math.isfinite(rate_hz) or rate_hz <= 0:
        raise CalibrationError(f"the ADC's rate must be a positive number, found {rate_hz!r}")
    if isinstance(pilot_hz, bool) or not isinstance(pilot_hz, (int, float)) or not 0 < pilot_hz < rate_hz / 2:
        raise CalibrationError(f"the pilot at {pilot_hz!r} Hz must lie below half the rate")
    if isinstance(bits, bool) or not isinstance(bits, int) or not 2 <= bits <= 24:
        raise CalibrationError(f"the ADC's resolution must be 2 to 24 bits, found {bits!r}")
    if isinstance(full_scale_v, bool) or not isinstance(full_scale_v, (int, float)) \
            or not math.isfinite(full_scale_v) or full_scale_v <= 0:
        raise CalibrationError(f"the ADC's full scale must be a positive voltage, found {full_scale_v!r}")


def read(record, rate_hz, pilot_hz, bits, full_scale_v=FULL_SCALE_V):
    check_adc(rate_hz, pilot_hz, bits, full_scale_v)
    codes, low, high = check_record(record, bits)

    periods = codes.size * pilot_hz / rate_hz
    if periods < MINIMUM_PERIODS:
        raise CalibrationError(f"the record holds {periods:.1f} periods of the pilot, at least "
                               f"{MINIMUM_PERIODS} are needed ({math.ceil(MINIMUM_PERIODS * rate_hz / pilot_hz)} "
                               f"samples)")
    if np.ptp(codes) <= 1:
        raise CalibrationError("the output is a DC level: no bias current (IBIAS) or a dead filter")
    rails = np.count_nonzero((codes == low) | (codes == high))
    if rails > CLIPPED_FRACTION * codes.size:
        raise CalibrationError(f"{rails} of {codes.size} codes sit at the ADC's rails: the record is clipped "
                               f"(an open or mismatched source drives the pilot too hard)")
    return codes


# Sums over the record

BLOCK = 4096


def dirichlet(angle, length):
    """Sum of exp(j angle n) over n = 0 to length - 1."""
    angle = np.mod(np.asarray(angle, dtype=float) + math.pi, 2 * math.pi) - math.pi
    zero = np.abs(angle) < 1e-12
    half = np.where(zero, 1.0, angle / 2)
    ratio = np.where(zero, float(length), np.sin(length * half) / np.sin(half))
    return ratio * np.exp(1j * np.where(zero, 0.0, half) * (length - 1))


def blocks(codes):
    count = -(-codes.size // BLOCK)
    padded = np.zeros(count * BLOCK)
    padded[:codes.size] = codes
    return padded.reshape(count, BLOCK), np.arange(count) * BLOCK


def tone_sums(codes, frequencies, powers=(0,), centre=0.0):
    """Sums of (n - centre)^p codes[n] exp(j 2 pi f n) for each frequency f (cycles a sample) and power p.

    Each block of the record is multiplied by one table of the tones over a
    block and turned by the tone's phase at the block's start, so the cost
    is one matrix product.
    """
    rows, starts = blocks(codes)
    frequencies = np.asarray(frequencies, dtype=float)
    inside = np.arange(BLOCK, dtype=float)
    wave = np.exp(2j * math.pi * np.outer(inside, frequencies))
    turn = np.exp(2j * math.pi * np.mod(np.outer(starts, frequencies), 1.0))

    partial = []
    for power in range(max(powers) + 1):
        table = wave * (inside ** power)[:, None]
        partial.append(rows @ table.real + 1j * (rows @ table.imag))

    # binomial expansion of (start - centre + inside)^p
    shift = (starts - centre)[:, None]
    sums = []
    for power in powers:
        total = np.zeros_like(partial[0])
        for order in range(power + 1):
            total = total + math.comb(power, order) * shift ** (power - order) * partial[order]
        sums.append(np.sum(total * turn, axis=0))
    return sums


def tones(frequencies, phasors, length):
    """Re of the sum of phasor exp(j 2 pi f n) over the tones, for n = 0 to length - 1."""
    count = -(-length // BLOCK)
    starts = np.arange(count) * BLOCK
    frequencies = np.asarray(frequencies, dtype=float)
    wave = np.exp(2j * math.pi * np.outer(np.arange(BLOCK), frequencies))
    scaled = np.exp(2j * math.pi * np.mod(np.outer(starts, frequencies), 1.0)) * phasors
    waveform = scaled.real @ wave.real.T - scaled.imag @ wave.imag.T
    return waveform.reshape(-1)[:length]


def spectrum(values):
    """Blackman-Harris periodogram of the values less their mean, twice zero-padded; its noise gain
    and coherent gain."""
    window = scipy.signal.windows.blackmanharris(values.size, sym=False)
    power = np.abs(np.fft.rfft((values - values.mean()) * window, 2 * values.size)) ** 2
    return power, float(window @ window), float(window.sum())


def floor_of(power, energy, lowest):
    """Noise in rms units from the median of the periodogram above the lowest frequency (cycles a sample).

    The median ignores the lines, and the band starts above the dither
    staircase, whose steps sit near DC.
    """
    frequencies = np.arange(power.size) / (2 * (power.size - 1))
    band = power[(frequencies >= lowest) & (frequencies < 0.5)]
    return math.sqrt(float(np.median(band)) / math.log(2) / energy)


# The pilot's frequency against the ADC's clock

def strong_harmonics(nominal, length):
    """Odd harmonics up to the 15th whose folded places stay clear of DC, half the rate and each other
    over the offsets the procedure accepts."""
    guard = 8.0 / length + 30 * nominal * OFFSET_LIMIT_PPM * 1e-6
    candidates = np.arange(1, 16, 2)
    turns = np.mod(candidates * nominal, 1.0)
    folded = np.minimum(turns, 1.0 - turns)
    clear = (folded > guard) & (folded < 0.5 - guard)
    apart = np.abs(folded[:, None] - folded[None, :]) + np.eye(candidates.size) > guard
    chosen = candidates[clear & apart.all(axis=1)]
    return chosen if chosen.size and chosen[0] == 1 else np.array([1])


def newton(codes, cycles, harmonics, iterations):
    """Steps of Newton's method on the power summed over the harmonics at multiples of the frequency."""
    centre = (codes.size - 1) / 2
    limit = 0.3 / (codes.size * harmonics.max())
    for _ in range(iterations):
        plain, first, second = tone_sums(codes, harmonics * cycles, (0, 1, 2), centre)
        rate = 2 * math.pi * harmonics
        slope = np.sum(2 * np.real(np.conj(plain) * 1j * rate * first))
        curvature = np.sum(2 * (rate ** 2 * np.abs(first) ** 2 - np.real(np.conj(plain) * rate ** 2 * second)))
        step = -slope / curvature if curvature < 0 else math.copysign(limit, slope)
        cycles += float(np.clip(step, -limit, limit))
    return cycles


def interpolated(power, peak):
    """The peak's place in bins, from a parabola through the log of its bin and its neighbours."""
    if not 0 < peak < power.size - 1:
        return float(peak)
    left, middle, right = np.log(np.maximum(power[peak - 1:peak + 2], 1e-300))
    bend = left - 2 * middle + right
    return peak + (0.5 * (left - right) / bend if bend < 0 else 0.0)


def pilot_frequency(codes, pilot_hz, rate_hz):
    """The pilot's frequency in cycles a sample, as the record shows it.

    The strongest line near the pilot's place gives a start, which Newton's
    method refines on the fundamental and then on the strong odd harmonics
    together.
    """
    nominal = pilot_hz / rate_hz
    power, energy, gain = spectrum(codes)
    size = 2 * codes.size
    noise = floor_of(power, energy, nominal / 8)
    floor = max(20 * 2 * noise * math.sqrt(energy) / gain, 0.5)
    amplitude = 2 * np.sqrt(power) / gain
    frequencies = np.arange(power.size) / size

    reach = max(OFFSET_SEARCH_PPM * 1e-6 * nominal, 3.0 / codes.size)
    near = np.flatnonzero(np.abs(frequencies - nominal) <= reach)
    peak = near[np.argmax(power[near])]
    if amplitude[peak] < floor:
        band = np.flatnonzero((frequencies >= nominal / 8) & (frequencies < 0.5))
        strongest = band[np.argmax(power[band])]
        if amplitude[strongest] < floor:
            raise CalibrationError(f"no pilot at {pilot_hz / 1e6:.1f} MHz: no line of the record reaches "
                                   f"{floor:.2f} LSB over {noise:.2f} LSB rms of noise (CAL low or no REFCLK)")
        line = interpolated(power, strongest) / size
        for harmonic in range(3, 16, 2):
            turns = (harmonic * nominal) % 1.0
            if abs(min(turns, 1 - turns) - line) <= harmonic * reach:
                raise CalibrationError(f"no low-pass response fits the record: the pilot's harmonic {harmonic} "
                                       f"is its strongest line and the fundamental reads below {floor:.2f} LSB")
        raise CalibrationError(f"the record's strongest line, at {line:.6f} cycles a sample, is where the pilot "
                               f"lands at {pilot_hz / line / 1e6:.1f} MS/s, not at the {rate_hz / 1e6:.1f} MS/s "
                               f"given for the ADC")

    cycles = newton(codes, interpolated(power, peak) / size, np.array([1]), 4)
    return newton(codes, cycles, strong_harmonics(nominal, codes.size), 3)


# Columns of the fit

@dataclass(frozen=True)
class Folding:
    """Where the pilot's harmonics land once sampled by the ADC."""
    frequencies: np.ndarray      # cycles a sample, 0 to 0.5, one a group
    harmonics: np.ndarray        # every harmonic of the model
    folded: np.ndarray           # where each harmonic lands, 0 to 0.5
    group: np.ndarray            # its group, -1 for none
    mirrored: np.ndarray         # lands on a negative frequency
    direct: np.ndarray           # group by harmonic, 1 where it adds as it is
    reflected: np.ndarray        # group by harmonic, 1 where it adds conjugated


def fold(cycles, count, length, lowest):
    harmonics = np.arange(1, count + 1)
    turns = np.mod(harmonics * cycles, 1.0)
    mirrored = turns > 0.5
    folded = np.where(mirrored, 1.0 - turns, turns)

    # Harmonics that land within a thousandth of a cycle over the record of
    # each other share a group, at the frequency of its lowest harmonic. Any
    # offset of the ADC's clock splits harmonics that coincide at a rate that
    # is a multiple of the pilot (k and N - k, and their aliases above the
    # rate) into groups of their own.
    tolerance = 1e-3 / length
    order = np.argsort(folded, kind="stable")
    cluster = np.concatenate([[0], np.cumsum(np.diff(folded[order]) >= tolerance)])
    first = np.full(cluster[-1] + 1, count)
    np.minimum.at(first, cluster, order)
    ranking = np.empty_like(first)
    ranking[np.argsort(first)] = np.arange(first.size)
    group = np.empty(count, dtype=int)
    group[order] = ranking[cluster]
    frequencies = np.empty(first.size)
    frequencies[ranking] = folded[first]

    # Groups below the lowest frequency are left out. Only weak harmonics
    # land there, next to the offset and the dither staircase, which the fit
    # would otherwise take for them.
    kept = frequencies >= lowest
    renumber = np.where(kept, np.cumsum(kept) - 1, -1)
    group = renumber[group]
    frequencies = frequencies[kept]

    direct = np.zeros((frequencies.size, count))
    reflected = np.zeros((frequencies.size, count))
    for select, matrix in ((~mirrored, direct), (mirrored, reflected)):
        index = np.flatnonzero(select & (group >= 0))
        matrix[group[index], index] = 1.0
    return Folding(frequencies, harmonics, folded, group, mirrored, direct, reflected)


class Columns:
    """DC and a cosine and a sine at each group's frequency, and their Gram matrix in closed form."""

    def __init__(self, cycles, count, length, lowest):
        self.length = length
        self.cycles = cycles
        self.folding = fold(cycles, count, length, lowest)
        frequencies = self.folding.frequencies
        self.has_sine = (frequencies > 1e-12) & (frequencies < 0.5 - 1e-12)
        groups = frequencies.size
        self.cosine = 1 + np.arange(groups)
        self.sine = np.full(groups, -1)
        self.sine[self.has_sine] = 1 + groups + np.arange(np.count_nonzero(self.has_sine))
        self.size = 1 + groups + np.count_nonzero(self.has_sine)
        self.gram = self.closed_gram()

    def closed_gram(self):
        """Each column as a exp(j w n) + b exp(-j w n), so every product is a sum of four Dirichlet sums."""
        frequencies = self.folding.frequencies
        sines = frequencies[self.has_sine]
        angle = 2 * math.pi * np.concatenate([[0.0], frequencies, sines])
        up = np.concatenate([[0.5], np.full(frequencies.size, 0.5), np.full(sines.size, -0.5j)])
        down = np.conj(up)
        gram = np.zeros((self.size, self.size))
        for left, left_sign in ((up, 1), (down, -1)):
            for right, right_sign in ((up, 1), (down, -1)):
                total = left_sign * angle[:, None] + right_sign * angle[None, :]
                gram += np.real(np.outer(left, right) * dirichlet(total, self.length))
        return gram

    def coefficients_of(self, amplitudes, offset):
        """Column coefficients of the model's harmonics (one amplitude each, or a column of them for
        each of several models) and a DC offset."""
        folding = self.folding
        real = (folding.direct + folding.reflected) @ amplitudes.real
        imaginary = (folding.direct - folding.reflected) @ amplitudes.imag

        # a phasor a on a group reads Re(a) cos - Im(a) sin
        coefficients = np.zeros((self.size,) + np.shape(amplitudes)[1:])
        coefficients[0] = offset
        coefficients[self.cosine] = real
        coefficients[self.sine[self.has_sine]] = -imaginary[self.has_sine]
        return coefficients

    def readings(self, projections, harmonic):
        """Complex amplitude of a tone at the place of harmonic k, as that harmonic's own phasor, fitted
        with every other group to each column of projections (the columns' sums against a record).

        Groups closer than a cycle over the record to the harmonic's are left
        out, since the record cannot tell them from it and a joint fit would
        split their content at random.
        """
        folding = self.folding
        if not 1 <= harmonic <= folding.harmonics.size or folding.group[harmonic - 1] < 0:
            raise CalibrationError(f"harmonic {harmonic} lands on no frequency of the fit")
        own = folding.group[harmonic - 1]
        close = np.abs(folding.frequencies - folding.frequencies[own]) < 1.0 / self.length
        close[own] = False
        keep = np.ones(self.size, dtype=bool)
        keep[self.cosine[close]] = False
        keep[self.sine[close & self.has_sine]] = False

        values, vectors = np.linalg.eigh(self.gram[np.ix_(keep, keep)])
        usable = values > values.max() * 1e-12
        inverse = (vectors[:, usable] / values[usable]) @ vectors[:, usable].T
        solution = np.zeros((self.size,) + np.shape(projections)[1:])
        solution[keep] = inverse @ projections[keep]
        sine = solution[self.sine[own]] if self.has_sine[own] else 0.0 * solution[0]
        value = solution[self.cosine[own]] - 1j * sine
        return np.conj(value) if folding.mirrored[harmonic - 1] else value


class Projection(Columns):
    """Least-squares fit of the record on the columns.

    It gives the harmonics as measured, the noise left over, and a whitening
    W with target t such that |W m - t|^2 is the time-domain residual of any
    column coefficients m, less that noise.
    """

    def __init__(self, codes, cycles, count, lowest, noise=True):
        super().__init__(cycles, count, codes.size, lowest)
        frequencies = self.folding.frequencies
        sums = tone_sums(codes, frequencies)[0]
        projection = np.concatenate([[codes.sum()], sums.real, sums.imag[self.has_sine]])
        self.projection = projection

        # Columns close in frequency are nearly parallel, so the whitening
        # drops the directions that the record cannot tell.
        values, vectors = np.linalg.eigh(self.gram)
        keep = values > values.max() * 1e-12
        root = np.sqrt(values[keep])
        self.whitening = root[:, None] * vectors[:, keep].T
        self.target = (vectors[:, keep].T @ projection) / root
        self.coefficients = vectors[:, keep] @ (self.target / root)

        # noise from the residual's spectrum, clear of the staircase and the lines
        self.noise = math.nan
        if not noise:
            return
        phasors = self.coefficients[self.cosine].astype(complex)
        phasors[self.has_sine] -= 1j * self.coefficients[self.sine[self.has_sine]]
        residual = codes - self.coefficients[0] - tones(frequencies, phasors, codes.size)
        power, energy, _ = spectrum(residual)
        self.noise = floor_of(power, energy, lowest)

    def residual(self, coefficients):
        return self.whitening @ coefficients - self.target

    def measured(self, harmonic):
        return complex(self.readings(self.projection, harmonic))


def harmonics(record, rate_hz=RATE_HZ, pilot_hz=PILOT_HZ, count=15, bits=BITS, offset_ppm=0.0):
    """Complex amplitudes (LSB, peak) of harmonics 1 to count, as the record shows them at the pilot's
    frequency against the ADC's clock (offset_ppm off its nominal place).

    Each is the amplitude at the frequency that the harmonic folds onto,
    conjugated where that frequency is negative, so harmonics that fold onto
    one frequency read the same sum.
    """
    check_adc(rate_hz, pilot_hz, bits, FULL_SCALE_V)
    codes, _, _ = check_record(record, bits)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise CalibrationError(f"count must be a positive integer, found {count!r}")
    if codes.size < 64:
        raise CalibrationError(f"{codes.size} samples are too few to read harmonics")
    cycles = pilot_hz / rate_hz * (1 + offset_ppm * 1e-6)
    projection = Projection(codes, cycles, max(count, model_count(pilot_hz, rate_hz)), cycles / 2, noise=False)
    return np.array([projection.measured(k) if projection.folding.group[k - 1] >= 0 else 0j
                     for k in range(1, count + 1)])


# Estimating the cut-off

@dataclass(frozen=True)
class Estimate:
    f3db_hz: float           # 3 dB below the gain at the fundamental
    f3db_sigma_hz: float     # one sigma, from the record's noise
    duty: float              # of the positive level at the output
    fundamental: float       # LSB, peak
    noise: float             # LSB rms, what the fit of the harmonics leaves
    residual_db: float       # misfit of the model against the fundamental's power
    levels_db: dict          # odd harmonic: gain against the fundamental, measured
    fitted_db: dict          # the same from the fitted model
    offset_ppm: float = 0.0  # the pilot against the ADC's clock
    fundamental_v: float = 0.0   # V peak differential at the output
    samples: int = 0


class Fit:
    """The record as a rising and a falling step train through the response.

    Harmonic k is A * 2/(j pi k) * H(k f0) * (exp(-j k rise) - exp(-j k fall)),
    with rise and fall the edges' phases in the pilot's period, so the duty is
    (fall - rise) / 2 pi.
    """

    def __init__(self, projection, pilot_hz, response):
        self.projection = projection
        self.response = response
        self.harmonics = projection.folding.harmonics
        self.frequencies = self.harmonics * pilot_hz
        self.step = 2.0 / (1j * math.pi * self.harmonics)
        self.turns = {id(turns): (turns, np.exp(-1j * np.outer(self.harmonics, turns)))
                      for turns in (COARSE_TURNS, FINE_TURNS)}

    def amplitudes(self, parameters):
        log_cutoff, rise, fall, log_amplitude, _ = parameters
        shape = self.step * self.response(self.frequencies, math.exp(log_cutoff))
        edges = np.exp(-1j * self.harmonics * rise) - np.exp(-1j * self.harmonics * fall)
        return math.exp(log_amplitude) * shape * edges

    def coefficients(self, parameters):
        return self.projection.coefficients_of(self.amplitudes(parameters), parameters[4])

    def residual(self, parameters):
        return self.projection.residual(self.coefficients(parameters))

    def scan(self, shape, moving, fixed, turns, sign):
        """Best phase of one edge among moving + turns with the other held, amplitude and offset
        solved at each."""
        projection = self.projection
        turns, rotations = self.turns[id(turns)]
        phases = moving + turns
        edge = np.exp(-1j * self.harmonics * moving)[:, None] * rotations
        other = np.exp(-1j * self.harmonics * fixed)[:, None]
        shapes = projection.whitening @ projection.coefficients_of(sign * shape[:, None] * (edge - other), 0.0)
        constant = projection.whitening[:, 0]
        target = projection.target

        aa = np.sum(shapes * shapes, axis=0)
        ab = constant @ shapes
        bb = constant @ constant
        at = target @ shapes
        bt = target @ constant
        determinant = aa * bb - ab * ab
        amplitude = (at * bb - bt * ab) / determinant
        offset = (bt * aa - at * ab) / determinant
        misfit = shapes * amplitude + np.outer(constant, offset) - target[:, None]
        cost = np.sum(misfit * misfit, axis=0)
        cost[amplitude <= 0] = np.inf
        best = int(np.argmin(cost))
        return phases[best], cost[best], amplitude[best], offset[best]

    def profile(self, cutoff, fundamental):
        """Edges, amplitude and offset that fit best at one cut-off, and their misfit.

        The edges start 50% apart from the fundamental's phase, then each is
        scanned in turn, coarsely and finely. Harmonic k turns k times faster
        than the fundamental, so the misfit has minima a small fraction of a
        radian apart, and a phase from the fundamental alone can sit in the
        wrong one.
        """
        shape = self.step * self.response(self.frequencies, cutoff)
        rise = float(np.angle(shape[0]) - np.angle(fundamental))
        fall = rise + math.pi
        for _ in range(2):
            for turns in (COARSE_TURNS, FINE_TURNS):
                rise, cost, amplitude, offset = self.scan(shape, rise, fall, turns, 1.0)
                fall, cost, amplitude, offset = self.scan(shape, fall, rise, turns, -1.0)
        return np.array([math.log(cutoff), rise, fall, math.log(max(amplitude, 1e-30)), offset]), cost

    def solve(self, fundamental, search, span):
        """Least squares from the best local minima of the search fit's profile over a grid of cut-offs.

        The search fit holds only the harmonics below the rate, which is
        enough to find the minima and costs a fraction of the whole model.
        """
        low, high = span
        points = [search.profile(cutoff, fundamental) for cutoff in np.geomspace(low / 2, high * 2, GRID_POINTS)]
        costs = np.array([cost for _, cost in points])
        minima = [index for index in range(costs.size)
                  if np.isfinite(costs[index]) and costs[index] <= costs[max(index - 1, 0):index + 2].min()]

        best = None
        for index in sorted(minima, key=lambda index: costs[index])[:STARTS]:
            solution = scipy.optimize.least_squares(self.residual, points[index][0], x_scale="jac",
                                                    xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=400)
            if best is None or solution.cost < best.cost:
                best = solution
        if best is None:
            raise CalibrationError("no cut-off of the grid fits the record")
        return best

    def modelled(self, parameters, harmonic):
        projection = self.projection
        return complex(projection.readings(projection.gram @ self.coefficients(parameters), harmonic))


def transfer(response, cutoff, pilot_hz):
    """d ln f3db / d ln cutoff."""
    f3db = cutoff_3db(response, cutoff, pilot_hz)
    return math.log(cutoff_3db(response, cutoff * 1.001, pilot_hz) / f3db) / math.log(1.001)


def needed(length, sigma, rate_hz, pilot_hz, limit=SIGMA_LIMIT):
    """Samples for a one sigma of the cut-off at the limit, from the sigma of a record of length samples.

    They are rounded up to whole repeats of the dither staircase, since a
    quiet ADC on a clock locked to REFCLK reads up to 0.35% off (against
    0.24%) on a record that ends inside a repeat.
    """
    repeat = MINIMUM_PERIODS * rate_hz / pilot_hz
    return int(math.ceil(math.ceil(length * (sigma / limit) ** 2 / repeat) * repeat))


def check_sigma(estimated, limit, rate_hz, pilot_hz):
    sigma = estimated.f3db_sigma_hz / estimated.f3db_hz
    if not sigma <= limit:
        more = needed(estimated.samples, sigma, rate_hz, pilot_hz, limit) if math.isfinite(sigma) else None
        raise CalibrationError(f"the record of {estimated.samples} samples leaves {sigma * 100:.3f}% one sigma on "
                               f"the cut-off, over the {limit * 100:.2f}% that the procedure accepts: about "
                               f"{more} samples are needed")


def estimate(record, rate_hz=RATE_HZ, bits=BITS, pilot_hz=PILOT_HZ, response=butterworth,
             full_scale_v=FULL_SCALE_V, sigma_limit=SIGMA_LIMIT):
    """Cut-off of the filter from one record of its output with the pilot on.

    A record whose one sigma of the cut-off exceeds sigma_limit is refused,
    with the samples that it would need.
    """
    codes = read(record, rate_hz, pilot_hz, bits, full_scale_v)
    nominal = pilot_hz / rate_hz
    cycles = pilot_frequency(codes, pilot_hz, rate_hz)
    offset_ppm = (cycles / nominal - 1) * 1e6
    if abs(offset_ppm) > OFFSET_LIMIT_PPM:
        raise CalibrationError(f"the pilot reads {offset_ppm:+.1f} ppm off its place against the ADC's clock, "
                               f"beyond the {OFFSET_LIMIT_PPM:.0f} ppm that the procedure takes (REFCLK and the "
                               f"ADC's clock apart, or a wrong rate)")

    projection = Projection(codes, cycles, model_count(pilot_hz, rate_hz), nominal / 2)
    fundamental = projection.measured(1)
    lsb_v = 2 * full_scale_v / 2 ** bits
    fundamental_v = abs(fundamental) * lsb_v
    if not PILOT_LOW_V <= fundamental_v <= PILOT_HIGH_V:
        raise CalibrationError(f"the pilot's fundamental reads {fundamental_v * 1e3:.1f} mV peak at the output, "
                               f"outside {PILOT_LOW_V * 1e3:.0f} to {PILOT_HIGH_V * 1e3:.0f} mV: the receiver's "
                               f"source does not load the inputs as it should, or the full scale is not "
                               f"{full_scale_v * 1e3:.0f} mV")

    search = Projection(codes, cycles, max(1, int(1.0 / nominal)), nominal / 2, noise=False)
    fit = Fit(projection, pilot_hz, response)
    span = plausible(pilot_hz, rate_hz)
    solution = fit.solve(fundamental, Fit(search, pilot_hz, response), span)
    parameters = solution.x
    _, rise, fall, _, _ = parameters

    misfit = 2 * solution.cost / projection.length
    residual_db = 10 * math.log10(max(misfit, 1e-30) / (abs(fundamental) ** 2 / 2))
    if residual_db > MAXIMUM_RESIDUAL_DB:
        raise CalibrationError(f"no low-pass response of the model fits the harmonics: the fit leaves "
                               f"{residual_db:.1f} dB of the fundamental's power")

    duty = ((fall - rise) / (2 * math.pi)) % 1.0
    if not DUTY_RANGE[0] <= duty <= DUTY_RANGE[1]:
        raise CalibrationError(f"the pilot's duty reads {duty:.3f}, outside {DUTY_RANGE[0]} to {DUTY_RANGE[1]}")

    cutoff = math.exp(parameters[0])
    f3db = cutoff_3db(response, cutoff, pilot_hz)
    low, high = span
    if not low <= f3db <= high:
        raise CalibrationError(f"the cut-off estimate {f3db / 1e6:.1f} MHz is outside the plausible "
                               f"{low / 1e6:.1f} to {high / 1e6:.0f} MHz at this rate")

    # one sigma from the Jacobian and the noise, carried to the 3 dB point
    jacobian = solution.jac
    try:
        covariance = np.linalg.inv(jacobian.T @ jacobian) * projection.noise ** 2
        sigma_log = math.sqrt(max(float(covariance[0, 0]), 0.0))
    except np.linalg.LinAlgError:
        sigma_log = math.inf
    sigma = sigma_log * transfer(response, cutoff, pilot_hz)

    # odd harmonics against the fundamental, the pilot's own spectrum divided out
    levels, fitted = {}, {}
    both = np.column_stack([projection.projection, projection.gram @ fit.coefficients(parameters)])
    for k in range(1, 16, 2):
        if projection.folding.group[k - 1] < 0:
            continue
        own = abs(pilot_spectrum(k, duty)) / abs(pilot_spectrum(1, duty))
        measured, modelled = np.abs(projection.readings(both, k))
        levels[k] = 20 * math.log10(max(measured, 1e-12) / own / abs(fundamental))
        fitted[k] = 20 * math.log10(max(modelled, 1e-12) / own / abs(fundamental))

    estimated = Estimate(f3db_hz=f3db, f3db_sigma_hz=f3db * sigma, duty=float(duty),
                         fundamental=abs(fundamental), noise=projection.noise, residual_db=residual_db,
                         levels_db=levels, fitted_db=fitted, offset_ppm=offset_ppm, fundamental_v=fundamental_v,
                         samples=int(codes.size))
    check_sigma(estimated, sigma_limit, rate_hz, pilot_hz)
    return estimated


def samples_needed(rate_hz=RATE_HZ, bits=BITS, noise_lsb=1.0, full_scale_v=FULL_SCALE_V,
                   fundamental_v=PILOT_LOW_V, pilot_hz=PILOT_HZ, response=butterworth, target_hz=TARGET_HZ):
    """Shortest record that the procedure accepts near the target, from the Jacobian of the fit.

    The noise is what sits before the quantiser (LSB rms) and the
    quantiser's own 1/12 LSB^2 is added to it. The fundamental defaults to
    the weakest pilot that the procedure takes.
    """
    check_adc(rate_hz, pilot_hz, bits, full_scale_v)
    length = 1 << 16
    cycles = pilot_hz / rate_hz
    columns = Columns(cycles, model_count(pilot_hz, rate_hz), length, cycles / 2)

    log_cutoff = scipy.optimize.brentq(
        lambda x: math.log(cutoff_3db(response, math.exp(x), pilot_hz) / target_hz),
        math.log(target_hz / 2), math.log(target_hz * 2), xtol=1e-10)
    fundamental = fundamental_v / (2 * full_scale_v / 2 ** bits)
    scale = fundamental / abs(pilot_spectrum(1, 0.5) * response(np.array([pilot_hz]), math.exp(log_cutoff))[0])
    parameters = np.array([log_cutoff, 0.3, 0.3 + math.pi, math.log(scale), 0.0])

    fit = Fit(columns, pilot_hz, response)
    steps = np.array([1e-6, 1e-6, 1e-6, 1e-6, 1e-3])
    jacobian = np.column_stack([(fit.coefficients(parameters + step * unit) -
                                 fit.coefficients(parameters - step * unit)) / (2 * step)
                                for step, unit in zip(steps, np.eye(5))])
    information = jacobian.T @ columns.gram @ jacobian
    sigma_log = math.sqrt(float(np.linalg.inv(information)[0, 0]) * (noise_lsb ** 2 + 1 / 12))
    sigma = sigma_log * transfer(response, math.exp(log_cutoff), pilot_hz)
    return needed(length, sigma, rate_hz, pilot_hz)


# The datasheet's record for a rate and resolution: a pilot of 14 mV (a source
# of about 35 ohm a side at tt) under 2 LSB of noise, with a quarter more,
# because a record's own sigma scatters about its expectation and one of
# exactly the needed length is refused about a third of the time.
RECORD_NOISE_LSB = 2.0
RECORD_MARGIN = 1.25
RECORD_PILOT_V = 0.014


def record_length(rate_hz=RATE_HZ, bits=BITS, full_scale_v=FULL_SCALE_V, pilot_hz=PILOT_HZ):
    """Samples of the record that the datasheet asks for at a rate and resolution."""
    shortest = samples_needed(rate_hz, bits, RECORD_NOISE_LSB, full_scale_v, RECORD_PILOT_V, pilot_hz=pilot_hz)
    repeat = MINIMUM_PERIODS * rate_hz / pilot_hz
    return int(math.ceil(math.ceil(RECORD_MARGIN * shortest / repeat) * repeat))


# Choosing the code and the pin

@dataclass(frozen=True)
class Setting:
    code: int
    pin: float
    f3db_hz: float     # the last estimate
    done: bool
    recalibrate: bool = False    # tracking cannot reach the target within the pin's window


@dataclass(frozen=True)
class Point:
    code: int
    pin: float
    f3db_hz: float


def check_setting(code, pin):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
        raise CalibrationError(f"the trim code is an integer 0 to 7, found {code!r}")
    if isinstance(pin, bool) or not isinstance(pin, (int, float, np.floating)) or not math.isfinite(pin) \
            or not PIN_LOW - 1e-9 <= pin <= PIN_HIGH + 1e-9:
        raise CalibrationError(f"the pin is {PIN_LOW:.2f} to {PIN_HIGH:.2f} V, found {pin!r}")


class Procedure:
    """Code and pin from a few records, by the benches' rule.

    The rule takes the smallest code whose cut-off with the pin at 0.855 V is
    at most the target (7 if none is), then tunes the pin on that code. From
    the first record the typical tables predict every code, and the code
    they pick is read at 0.855 V. Each later step fits the tables' pin and
    code factors to all records, re-checks the rule, and moves the pin along
    a line through the records on the chosen code. Each record must be
    taken at the setting that the previous step returned.

    Once a calibration is done, track() follows the cut-off with the code
    held, one record and one pin step at a time, along the slope that the
    calibration's records gave.
    """

    def __init__(self, target_hz=TARGET_HZ, rate_hz=RATE_HZ, bits=BITS, pilot_hz=PILOT_HZ, response=butterworth,
                 code_ratios=TYPICAL_CODE_RATIOS, pin_table=TYPICAL_PIN_TABLE, tolerance=0.002, budget=4,
                 full_scale_v=FULL_SCALE_V):
        ratios = np.asarray(code_ratios, dtype=float)
        table = np.asarray(pin_table, dtype=float)
        if ratios.shape != (len(CODES),) or not np.all(ratios > 0) or not np.all(np.diff(ratios) < 0):
            raise ValueError("code_ratios are 8 positive cut-off ratios that fall with the code")
        if table.shape != (len(TABLE_PINS),) or not np.all(table > 0) or not np.all(np.diff(table) > 0):
            raise ValueError(f"pin_table holds cut-offs that rise with the pin, at {TABLE_PINS} V")
        if not (target_hz > 0 and 0 < tolerance < 0.1 and isinstance(budget, int) and budget >= 2):
            raise ValueError("the target and tolerance must be positive and the budget at least 2 records")

        self.target_hz = float(target_hz)
        self.rate_hz = rate_hz
        self.bits = bits
        self.pilot_hz = pilot_hz
        self.response = response
        self.full_scale_v = full_scale_v
        self.tolerance = tolerance
        self.budget = budget
        self.calibrated = None
        self.tracked = []

        self.log_ratios = np.log(ratios / ratios[0])
        logs = np.log(table)
        self.curve = scipy.interpolate.PchipInterpolator(TABLE_PINS, logs - logs[0])
        self.history = []

    @property
    def points(self):
        return tuple(point for point, _ in self.history)

    def step(self, record, code, pin):
        """Take one record at (code, pin) and return the next setting."""
        check_setting(code, pin)
        estimated = self.estimate(record)
        return self.add(Point(int(code), float(pin), estimated.f3db_hz), estimated)

    def estimate(self, record):
        """The record's estimate, held to the procedure's one sigma near the target and to the looser
        steering one farther away."""
        estimated = estimate(record, self.rate_hz, self.bits, self.pilot_hz, self.response, self.full_scale_v,
                             STEERING_SIGMA_LIMIT)
        if abs(estimated.f3db_hz / self.target_hz - 1) <= STEERING_RANGE:
            check_sigma(estimated, SIGMA_LIMIT, self.rate_hz, self.pilot_hz)
        return estimated

    def advance(self, f3db_hz, code, pin):
        """The same step from a cut-off measured some other way."""
        check_setting(code, pin)
        if isinstance(f3db_hz, bool) or not isinstance(f3db_hz, (int, float, np.floating)) \
                or not math.isfinite(f3db_hz) or f3db_hz <= 0:
            raise CalibrationError(f"a cut-off must be a positive number, found {f3db_hz!r}")
        return self.add(Point(int(code), float(pin), float(f3db_hz)), None)

    def add(self, point, estimated):
        setting = self.plan(self.points + (point,))
        self.history.append((point, estimated))
        self.calibrated = setting if setting.done else None
        self.tracked = []
        return setting

    # Tracking

    def track(self, record, code, pin):
        """After a finished calibration, one record at the calibrated code and the present pin, and the
        next setting: one pin step towards the target, or done within the tolerance."""
        self.check_tracking(code, pin)
        estimated = self.estimate(record)
        return self.follow_point(Point(int(code), float(pin), estimated.f3db_hz), estimated)

    def follow(self, f3db_hz, code, pin):
        """The same tracking step from a cut-off measured some other way."""
        self.check_tracking(code, pin)
        if isinstance(f3db_hz, bool) or not isinstance(f3db_hz, (int, float, np.floating)) \
                or not math.isfinite(f3db_hz) or f3db_hz <= 0:
            raise CalibrationError(f"a cut-off must be a positive number, found {f3db_hz!r}")
        return self.follow_point(Point(int(code), float(pin), float(f3db_hz)), None)

    def check_tracking(self, code, pin):
        check_setting(code, pin)
        if self.calibrated is None:
            raise CalibrationError("tracking starts from a finished calibration")
        if code != self.calibrated.code:
            raise CalibrationError(f"tracking holds the calibrated code {self.calibrated.code}, found {code}")

    def local_line(self, pin):
        """ln f against G(pin) on the calibrated code, from the calibration's records."""
        points = self.points
        _, slope, _ = self.fit(points)
        return self.line([point for point in points if point.code == self.calibrated.code], slope, pin)

    def follow_point(self, point, estimated):
        """The calibrated line moved through the new record, and the pin where it meets the target."""
        code, pin = point.code, point.pin
        if abs(point.f3db_hz / self.target_hz - 1) <= self.tolerance:
            setting = Setting(code=code, pin=pin, f3db_hz=point.f3db_hz, done=True)
        else:
            _, local_slope = self.local_line(pin)
            level = math.log(point.f3db_hz) - local_slope * float(self.curve(pin))
            goal = math.log(self.target_hz)

            def excess(candidate):
                return level + local_slope * float(self.curve(candidate)) - goal

            if excess(PIN_LOW) > 0 or excess(PIN_HIGH) < 0:
                setting = Setting(code=code, pin=pin, f3db_hz=point.f3db_hz, done=False, recalibrate=True)
            else:
                step = round(scipy.optimize.brentq(excess, PIN_LOW, PIN_HIGH, xtol=1e-7), 6)
                setting = Setting(code=code, pin=step, f3db_hz=point.f3db_hz, done=False)
        self.tracked.append((point, estimated))
        return setting

    def fit(self, points):
        """Offset b, pin factor s and code factor k of ln f = b + k ln R(code) + s G(pin).

        R is the typical code table and G the typical pin curve (0 at 0.80 V).
        Priors hold s and k near 1, so that one record leaves the tables as
        they are, and records on several codes split their differences
        mostly into the pin factor, which varies most over the corners.
        """
        logs = np.array([math.log(point.f3db_hz) for point in points])
        codes = np.array([self.log_ratios[point.code] for point in points])
        curve = self.curve(np.array([point.pin for point in points]))

        def residual(parameters):
            offset, log_slope, code_factor = parameters
            model = offset + code_factor * codes + math.exp(log_slope) * curve
            return np.concatenate([(logs - model) / POINT_SPREAD,
                                   [log_slope / SLOPE_SPREAD, (code_factor - 1.0) / CODE_SPREAD]])

        start = [logs[-1] - codes[-1] - curve[-1], 0.0, 1.0]
        offset, log_slope, code_factor = scipy.optimize.least_squares(residual, start).x
        return offset, math.exp(log_slope), code_factor

    def line(self, points, slope, pin):
        """ln f = level + slope * G about one pin, through the points of one code.

        A weighted least-squares line. Each point counts less the farther it
        sits from the pin along G, as the part's curve departs from the
        typical one, and the fitted pin factor enters as a prior, so that a
        single point takes it as it is and points close together, whose
        estimates scatter, refine it only as far as they can.
        """
        logs = np.array([math.log(point.f3db_hz) for point in points])
        curve = self.curve(np.array([point.pin for point in points]))
        spread = np.hypot(POINT_NOISE, SHAPE_ERROR * (curve - float(self.curve(pin))) ** 2)
        design = np.vstack([np.column_stack([np.ones(len(points)), curve]) / spread[:, None],
                            [0.0, 1.0 / (LOCAL_SLOPE_SPREAD * slope)]])
        values = np.concatenate([logs / spread, [1.0 / LOCAL_SLOPE_SPREAD]])
        level, local_slope = np.linalg.lstsq(design, values, rcond=None)[0]
        return float(level), float(local_slope)

    def predict(self, points, fitted, code, pin):
        """ln f at (code, pin), from the line through the points on the nearest code that has any."""
        _, slope, code_factor = fitted
        measured = sorted({point.code for point in points}, key=lambda known: abs(known - code))
        anchor = measured[0]
        if len(measured) > 1 and abs(measured[1] - code) == abs(anchor - code):
            anchor = next(point.code for point in reversed(points) if point.code in measured[:2])
        level, local_slope = self.line([point for point in points if point.code == anchor], slope, pin)
        shift = code_factor * (self.log_ratios[code] - self.log_ratios[anchor])
        return level + local_slope * float(self.curve(pin)) + shift

    def rule(self, points, fitted):
        """The rule's code and how close a call it is: the least distance in ln f from the
        target, at the rule's pin, of that code and the one below it."""
        goal = math.log(self.target_hz)
        levels = [self.predict(points, fitted, code, RULE_PIN) for code in CODES]
        code = next((code for code in CODES if levels[code] <= goal), CODES[-1])
        return code, min(abs(level - goal) for level in levels[max(code - 1, 0):code + 1])

    def pin_for(self, points, fitted, code):
        """The pin that puts the cut-off on the target on a code, clamped to the window."""
        goal = math.log(self.target_hz)

        def excess(pin):
            return self.predict(points, fitted, code, pin) - goal

        if excess(PIN_LOW) >= 0:
            return PIN_LOW
        if excess(PIN_HIGH) <= 0:
            return PIN_HIGH
        return scipy.optimize.brentq(excess, PIN_LOW, PIN_HIGH, xtol=1e-7)

    def plan(self, points):
        fitted = self.fit(points)
        last = points[-1]
        code, margin = self.rule(points, fitted)

        # With the budget spent a close call keeps the code, since a new one
        # would get its pin from the tables alone.
        if len(points) >= self.budget and margin < CLOSE_CALL:
            code = last.code
        settled = code == last.code and abs(last.f3db_hz / self.target_hz - 1) <= self.tolerance

        # The code that the tables pick from the first record, and later a
        # close call on a new code, is read at the rule's own pin while two
        # records remain, so that the rule rests on a measurement of that
        # code and the last records get a slope across a wide span.
        at_rule_pin = any(point.code == code and abs(point.pin - RULE_PIN) < 1e-6 for point in points)
        doubtful = len(points) == 1 or margin < CLOSE_CALL
        if len(points) <= self.budget - 2 and doubtful and not at_rule_pin and not settled:
            pin = RULE_PIN
        else:
            pin = round(self.pin_for(points, fitted, code), 6)

        stuck = code == last.code and abs(pin - last.pin) < 1e-6
        done = settled or stuck or len(points) >= self.budget
        return Setting(code=code, pin=pin, f3db_hz=last.f3db_hz, done=done)


# Command line

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Estimate the cut-off from a pilot record and give the next setting.")
    parser.add_argument("record", help=".npy file of signed ADC codes")
    parser.add_argument("--code", type=int, required=True, help="trim code of the record")
    parser.add_argument("--pin", type=float, required=True, help="VTUNE of the record (V)")
    parser.add_argument("--rate", type=float, default=RATE_HZ, help="ADC rate (Hz)")
    parser.add_argument("--bits", type=int, default=BITS, help="ADC resolution")
    parser.add_argument("--full-scale", type=float, default=FULL_SCALE_V,
                        help="ADC full scale at the filter's output (V peak differential)")
    parser.add_argument("--target", type=float, default=TARGET_HZ, help="target cut-off (Hz)")
    options = parser.parse_args(arguments)

    try:
        try:
            record = np.load(options.record, allow_pickle=False)
        except (OSError, ValueError) as error:
            raise CalibrationError(f"{options.record}: cannot read ({error})") from None
        procedure = Procedure(target_hz=options.target, rate_hz=options.rate, bits=options.bits,
                              full_scale_v=options.full_scale)
        setting = procedure.step(record, options.code, options.pin)
    except CalibrationError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    estimated = procedure.history[-1][1]
    print(f"f3db_mhz = {estimated.f3db_hz / 1e6:.3f}")
    print(f"f3db_sigma_mhz = {estimated.f3db_sigma_hz / 1e6:.3f}")
    print(f"duty = {estimated.duty:.4f}")
    print(f"fundamental_lsb = {estimated.fundamental:.3f}")
    print(f"fundamental_mv = {estimated.fundamental_v * 1e3:.2f}")
    print(f"offset_ppm = {estimated.offset_ppm:+.2f}")
    print(f"noise_lsb = {estimated.noise:.3f}")
    print(f"residual_db = {estimated.residual_db:.1f}")
    for harmonic, level in estimated.levels_db.items():
        print(f"level_{harmonic}_db = {level:.3f} (fit {estimated.fitted_db[harmonic]:.3f})")
    print(f"next_code = {setting.code}")
    print(f"next_pin = {setting.pin:.4f}")
    print(f"done = {int(setting.done)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
