"""Host calibration of the cut-off through the pilot, the reference implementation.

With CAL high the pilot drives a square wave at f0 = 19.2 MHz into the filter
and the receiver's ADC samples the output. Harmonic k of the output is

    a_k = A * 2/(j pi k) * H(k f0, fc) * (exp(-j k rise) - exp(-j k fall))

with the edges' phases rise and fall (the duty is (fall - rise) / 2 pi).
estimate() fits fc, the edges, A and the offset to one record by least
squares, each harmonic added onto the frequency that it folds to at the
ADC's rate, and takes the cut-off 3 dB below the model's gain at f0.
Procedure turns up to four records into the trim code and the pin by the
benches' own rule.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.interpolate
import scipy.optimize

PILOT_HZ = 19.2e6
RATE_HZ = 998.4e6
BITS = 6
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
MINIMUM_PERIODS = 16
CLIPPED_FRACTION = 1e-3
MAXIMUM_RESIDUAL_DB = -30.0
DUTY_RANGE = (0.4, 0.6)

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


@dataclass(frozen=True)
class Folding:
    """Where the pilot's harmonics land once sampled at the ADC's rate."""
    frequencies: np.ndarray      # cycles a sample, 0 to 0.5, one a group
    harmonics: np.ndarray        # every harmonic of the model
    group: np.ndarray            # its group, -1 for none
    mirrored: np.ndarray         # lands on a negative frequency
    direct: np.ndarray           # group by harmonic, 1 where it adds as it is
    reflected: np.ndarray        # group by harmonic, 1 where it adds conjugated


def fold(rate_hz, pilot_hz, length):
    count = int(max(MODEL_SPAN_HZ, 2 * rate_hz) / pilot_hz)
    harmonics = np.arange(1, count + 1)
    cycles = np.mod(harmonics * (pilot_hz / rate_hz), 1.0)
    mirrored = cycles > 0.5
    folded = np.where(mirrored, 1.0 - cycles, cycles)

    # Harmonics closer than a thousandth of a cycle over the record share a
    # group. Only harmonics up to the rate open groups of their own, since a
    # group for every alias of a rate that is not a multiple of the pilot
    # would cost more than it explains.
    tolerance = 1e-3 / length
    frequencies = []
    group = np.full(count, -1)
    for index, frequency in enumerate(folded):
        match = [number for number, known in enumerate(frequencies) if abs(frequency - known) < tolerance]
        if match:
            group[index] = match[0]
        elif harmonics[index] * pilot_hz <= rate_hz:
            group[index] = len(frequencies)
            frequencies.append(frequency)

    direct = np.zeros((len(frequencies), count))
    reflected = np.zeros((len(frequencies), count))
    for index in np.flatnonzero(group >= 0):
        (reflected if mirrored[index] else direct)[group[index], index] = 1.0
    return Folding(np.array(frequencies), harmonics, group, mirrored, direct, reflected)


class Projection:
    """Least-squares fit of the record on DC and a cosine and a sine at each group's frequency.

    It gives the harmonics as measured, the noise left over, and a whitening
    W with target t such that |W m - t|^2 is the time-domain residual of any
    column coefficients m, less that noise.
    """

    def __init__(self, codes, rate_hz, pilot_hz):
        self.length = codes.size
        self.folding = fold(rate_hz, pilot_hz, self.length)
        frequencies = self.folding.frequencies

        columns = [("dc", -1)]
        for group, frequency in enumerate(frequencies):
            columns.append(("cos", group))
            if 1e-12 < frequency < 0.5 - 1e-12:
                columns.append(("sin", group))
        self.columns = columns
        self.cosine = np.full(len(frequencies), -1)
        self.sine = np.full(len(frequencies), -1)
        for index, (kind, group) in enumerate(columns):
            if kind == "cos":
                self.cosine[group] = index
            elif kind == "sin":
                self.sine[group] = index

        # normal equations, a block of samples at a time
        gram = np.zeros((len(columns), len(columns)))
        projection = np.zeros(len(columns))
        for start in range(0, self.length, 8192):
            n = np.arange(start, min(start + 8192, self.length))
            block = self.design(n)
            gram += block.T @ block
            projection += block.T @ codes[n]

        # Columns of a rate close to a multiple can be nearly parallel, so
        # the whitening drops the directions that the record cannot tell.
        values, vectors = np.linalg.eigh(gram)
        keep = values > values.max() * 1e-12
        root = np.sqrt(values[keep])
        self.whitening = root[:, None] * vectors[:, keep].T
        self.target = (vectors[:, keep].T @ projection) / root
        self.coefficients = vectors[:, keep] @ (self.target / root)

        unexplained = float(codes @ codes) - float(self.target @ self.target)
        self.noise = math.sqrt(max(unexplained, 0.0) / max(self.length - len(columns), 1))

    def design(self, n):
        block = np.empty((n.size, len(self.columns)))
        for index, (kind, group) in enumerate(self.columns):
            if kind == "dc":
                block[:, index] = 1.0
            else:
                phase = 2 * math.pi * self.folding.frequencies[group] * n
                block[:, index] = np.cos(phase) if kind == "cos" else np.sin(phase)
        return block

    def coefficients_of(self, amplitudes, offset):
        """Column coefficients of the model's harmonics (one amplitude each, or a column of
        them for each of several models) and a DC offset."""
        folding = self.folding
        real = (folding.direct + folding.reflected) @ amplitudes.real
        imaginary = (folding.direct - folding.reflected) @ amplitudes.imag

        # a phasor a on a group reads Re(a) cos - Im(a) sin
        coefficients = np.zeros((len(self.columns),) + np.shape(amplitudes)[1:])
        coefficients[0] = offset
        coefficients[self.cosine] = real
        has_sine = self.sine >= 0
        coefficients[self.sine[has_sine]] = -imaginary[has_sine]
        return coefficients

    def residual(self, coefficients):
        return self.whitening @ coefficients - self.target

    def phasor(self, coefficients, harmonic):
        """Complex amplitude on the group of harmonic k, as that harmonic's own phasor."""
        group = self.folding.group[harmonic - 1]
        if group < 0:
            raise CalibrationError(f"harmonic {harmonic} lands on no frequency of the fit")
        sine = coefficients[self.sine[group]] if self.sine[group] >= 0 else 0.0
        value = complex(coefficients[self.cosine[group]], -sine)
        return value.conjugate() if self.folding.mirrored[harmonic - 1] else value

    def measured(self, harmonic):
        return self.phasor(self.coefficients, harmonic)


def project(record, rate_hz, pilot_hz, bits):
    if isinstance(rate_hz, bool) or not isinstance(rate_hz, (int, float)) \
            or not math.isfinite(rate_hz) or rate_hz <= 0:
        raise CalibrationError(f"the ADC's rate must be a positive number, found {rate_hz!r}")
    if isinstance(pilot_hz, bool) or not isinstance(pilot_hz, (int, float)) or not 0 < pilot_hz < rate_hz / 2:
        raise CalibrationError(f"the pilot at {pilot_hz!r} Hz must lie below half the rate")
    if isinstance(bits, bool) or not isinstance(bits, int) or not 2 <= bits <= 24:
        raise CalibrationError(f"the ADC's resolution must be 2 to 24 bits, found {bits!r}")
    codes, low, high = check_record(record, bits)

    periods = codes.size * pilot_hz / rate_hz
    if periods < MINIMUM_PERIODS:
        raise CalibrationError(f"the record holds {periods:.1f} periods of the pilot, "
                               f"at least {MINIMUM_PERIODS} are needed")
    if np.ptp(codes) <= 1:
        raise CalibrationError("the output is a DC level: no bias current (IBIAS) or a dead filter")
    rails = np.count_nonzero((codes == low) | (codes == high))
    if rails > CLIPPED_FRACTION * codes.size:
        raise CalibrationError(f"{rails} of {codes.size} codes sit at the ADC's rails: the record is clipped")

    projection = Projection(codes, rate_hz, pilot_hz)
    if codes.size < 4 * len(projection.columns):
        raise CalibrationError(f"{codes.size} samples are too few for {len(projection.columns)} columns")
    return projection


def harmonics(record, rate_hz=RATE_HZ, pilot_hz=PILOT_HZ, count=15, bits=BITS):
    """Complex amplitudes (LSB, peak) of harmonics 1 to count, as the record shows them.

    Each is the amplitude at the frequency that the harmonic folds onto,
    conjugated where that frequency is negative, so harmonics that fold onto
    one frequency read the same sum.
    """
    projection = project(record, rate_hz, pilot_hz, bits)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise CalibrationError(f"count must be a positive integer, found {count!r}")
    return np.array([projection.measured(k) for k in range(1, count + 1)])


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


class Fit:
    """The record as a rising and a falling step train through the response.

    Harmonic k is A * 2/(j pi k) * H(k f0) * (exp(-j k rise) - exp(-j k fall)),
    with rise and fall the edges' phases in the pilot's period, so the duty is
    (fall - rise) / 2 pi.
    """

    def __init__(self, projection, pilot_hz, rate_hz, response):
        self.projection = projection
        self.pilot_hz = pilot_hz
        self.rate_hz = rate_hz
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

    def residual(self, parameters):
        coefficients = self.projection.coefficients_of(self.amplitudes(parameters), parameters[4])
        return self.projection.residual(coefficients)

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

    def solve(self, fundamental):
        """Least squares from the best local minima of the profile over a grid of cut-offs."""
        low, high = plausible(self.pilot_hz, self.rate_hz)
        points = [self.profile(cutoff, fundamental) for cutoff in np.geomspace(low / 2, high * 2, GRID_POINTS)]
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
        coefficients = projection.coefficients_of(self.amplitudes(parameters), parameters[4])
        return projection.phasor(coefficients, harmonic)


def estimate(record, rate_hz=RATE_HZ, bits=BITS, pilot_hz=PILOT_HZ, response=butterworth):
    """Cut-off of the filter from one record of its output with the pilot on."""
    projection = project(record, rate_hz, pilot_hz, bits)
    fundamental = projection.measured(1)
    spread = projection.noise * math.sqrt(2.0 / projection.length)
    if abs(fundamental) < max(20 * spread, 0.5):
        raise CalibrationError(f"no pilot at {pilot_hz / 1e6:.1f} MHz: the fundamental reads "
                               f"{abs(fundamental):.3f} LSB over {projection.noise:.2f} LSB rms of noise "
                               f"(CAL low or no REFCLK)")

    fit = Fit(projection, pilot_hz, rate_hz, response)
    solution = fit.solve(fundamental)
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
    low, high = plausible(pilot_hz, rate_hz)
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
    transfer = math.log(cutoff_3db(response, cutoff * 1.001, pilot_hz) / f3db) / math.log(1.001)

    # odd harmonics against the fundamental, the pilot's own spectrum divided out
    levels, fitted = {}, {}
    for k in range(1, 16, 2):
        own = abs(pilot_spectrum(k, duty)) / abs(pilot_spectrum(1, duty))
        if projection.folding.group[k - 1] < 0:
            continue
        levels[k] = 20 * math.log10(max(abs(projection.measured(k)), 1e-12) / own / abs(fundamental))
        fitted[k] = 20 * math.log10(max(abs(fit.modelled(parameters, k)), 1e-12) / own / abs(fundamental))

    return Estimate(f3db_hz=f3db, f3db_sigma_hz=f3db * sigma_log * transfer, duty=float(duty),
                    fundamental=abs(fundamental), noise=projection.noise, residual_db=residual_db,
                    levels_db=levels, fitted_db=fitted)


# Choosing the code and the pin

@dataclass(frozen=True)
class Setting:
    code: int
    pin: float
    f3db_hz: float     # the last estimate
    done: bool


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
    """

    def __init__(self, target_hz=TARGET_HZ, rate_hz=RATE_HZ, bits=BITS, pilot_hz=PILOT_HZ, response=butterworth,
                 code_ratios=TYPICAL_CODE_RATIOS, pin_table=TYPICAL_PIN_TABLE, tolerance=0.003, budget=4):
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
        self.tolerance = tolerance
        self.budget = budget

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
        estimated = estimate(record, self.rate_hz, self.bits, self.pilot_hz, self.response)
        return self.add(Point(int(code), float(pin), estimated.f3db_hz), estimated)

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
    parser.add_argument("--target", type=float, default=TARGET_HZ, help="target cut-off (Hz)")
    options = parser.parse_args(arguments)

    try:
        try:
            record = np.load(options.record, allow_pickle=False)
        except (OSError, ValueError) as error:
            raise CalibrationError(f"{options.record}: cannot read ({error})") from None
        procedure = Procedure(target_hz=options.target, rate_hz=options.rate, bits=options.bits)
        setting = procedure.step(record, options.code, options.pin)
    except CalibrationError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    estimated = procedure.history[-1][1]
    print(f"f3db_mhz = {estimated.f3db_hz / 1e6:.3f}")
    print(f"f3db_sigma_mhz = {estimated.f3db_sigma_hz / 1e6:.3f}")
    print(f"duty = {estimated.duty:.4f}")
    print(f"fundamental_lsb = {estimated.fundamental:.3f}")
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
