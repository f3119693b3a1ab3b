import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import scipy.interpolate
import scipy.signal

from host import calibration
from host.calibration import CalibrationError, Procedure

ROOT = Path(__file__).resolve().parent.parent

PILOT = 19.2e6
RATE = 998.4e6
LENGTH = 2 ** 16
TARGET = 200e6


# Records from the definition

LOWPASS = ([1.0], [1.0, 2.0, 2.0, 1.0])
HIGHPASS = ([1.0, 0.0, 0.0, 0.0], [1.0, 2.0, 2.0, 1.0])


def filtered_square(times, cutoff, duty=0.5, prototype=LOWPASS, pilot=PILOT):
    """Periodic steady state of a +-1 square wave, high from t = 0 for duty of the period,
    through a prototype filter scaled to the cut-off, solved pole by pole in closed form."""
    residues, poles, direct = scipy.signal.residue(*prototype)
    scale = 2 * math.pi * cutoff
    period = scale / pilot
    high, low = duty * period, (1 - duty) * period
    phase = np.mod(times * scale, period)
    rising = phase < high

    output = np.zeros(times.size, dtype=complex)
    for residue, pole in zip(residues, poles):
        grow_high, grow_low = np.exp(pole * high), np.exp(pole * low)
        gain_high = residue * (grow_high - 1) / pole
        gain_low = -residue * (grow_low - 1) / pole
        start = (grow_low * gain_high + gain_low) / (1 - grow_high * grow_low)
        middle = grow_high * start + gain_high
        elapsed = np.where(rising, phase, phase - high)
        grow = np.exp(pole * elapsed)
        output += np.where(rising, grow * start + residue * (grow - 1) / pole,
                           grow * middle - residue * (grow - 1) / pole)
    square = np.where(rising, 1.0, -1.0)
    return output.real + (direct[0] * square if len(direct) else 0.0)


def record(cutoff, rate=RATE, length=LENGTH, bits=6, fundamental=16.0, noise=1.0, duty=0.5, delay=3.1e-9,
           offset=0.3, seed=1, prototype=LOWPASS, pilot=PILOT, sign=1.0, peak=None, ppm=0.0, staircase=0.0):
    """ADC codes of the filtered pilot, its fundamental (or its peak) scaled to the given LSB.

    ppm puts the pilot off its place against the ADC's clock, and staircase
    adds the pilot's dither (LSB from its lowest to its highest level).
    """
    periods = (np.arange(length) * (1 + ppm * 1e-6) / rate - delay) * pilot
    wave = filtered_square(periods / pilot, cutoff, duty, prototype, pilot)
    if peak:
        wave *= sign * peak / np.max(np.abs(wave))
    else:
        s = 1j * pilot / cutoff
        gain = abs(np.polyval(prototype[0], s) / np.polyval(prototype[1], s))
        wave *= sign * fundamental / (4 / math.pi * abs(math.sin(math.pi * duty)) * gain)
    rng = np.random.default_rng(seed)
    analog = wave + offset + noise * rng.normal(size=length) + staircase * dither(periods)
    return np.clip(np.round(analog), -2 ** (bits - 1), 2 ** (bits - 1) - 1).astype(np.int64)


def dither(periods):
    """The pilot's staircase from -0.5 to 0.5: 64 levels, each held for 4 whole periods."""
    return np.mod(np.floor(periods / 4), 64) / 63 - 0.5


def precise(cutoff, **options):
    return record(cutoff, bits=16, fundamental=2e4, noise=0.7, **options)


# Models

def test_butterworth_is_3_db_down_at_its_cutoff():
    assert abs(calibration.butterworth(np.array([200e6]), 200e6)[0]) == pytest.approx(2 ** -0.5, rel=1e-12)
    assert abs(calibration.butterworth(np.array([400e6]), 200e6)[0]) == pytest.approx(65 ** -0.5, rel=1e-12)
    assert np.angle(calibration.butterworth(np.array([200e6]), 200e6)[0]) == pytest.approx(-0.75 * math.pi)


def test_cutoff_is_taken_against_the_fundamental():
    # |H|^2 = 1/(1 + x^6), so the point 3 dB below the gain at f0 is fc (1 + 2 (f0/fc)^6)^(1/6)
    for cutoff in (30e6, 200e6):
        exact = cutoff * (1 + 2 * (PILOT / cutoff) ** 6) ** (1 / 6)
        assert calibration.cutoff_3db(calibration.butterworth, cutoff, PILOT) == pytest.approx(exact, rel=1e-9)


def test_pilot_spectrum_of_a_pulse_train():
    assert calibration.pilot_spectrum(1, 0.5) == pytest.approx(-4j / math.pi)
    assert calibration.pilot_spectrum(3, 0.5) == pytest.approx(-4j / (3 * math.pi))
    assert abs(calibration.pilot_spectrum(2, 0.5)) < 1e-12
    assert abs(calibration.pilot_spectrum(2, 0.25)) == pytest.approx(2 / math.pi)


def test_closed_form_record_matches_the_fourier_series():
    times = np.linspace(0, 3 / PILOT, 301)
    harmonics = np.arange(1, 4001)
    spectrum = calibration.pilot_spectrum(harmonics, 0.47) * calibration.butterworth(harmonics * PILOT, 200e6)
    series = np.real(np.exp(2j * math.pi * np.outer(times, harmonics * PILOT)) @ spectrum) + (2 * 0.47 - 1)
    assert np.max(np.abs(filtered_square(times, 200e6, 0.47) - series)) < 2e-3


# Harmonics as measured

def test_harmonics_of_two_known_tones():
    n = np.arange(8192)
    tones = 9.0 * np.cos(2 * math.pi * PILOT / RATE * n + 0.4) + 2.0 * np.cos(2 * math.pi * 3 * PILOT / RATE * n - 1.1)
    measured = calibration.harmonics(np.round(tones * 1000).astype(int), RATE, count=5, bits=16) / 1000
    assert measured[0] == pytest.approx(9.0 * np.exp(0.4j), abs=1e-3)
    assert measured[2] == pytest.approx(2.0 * np.exp(-1.1j), abs=1e-3)
    assert np.all(np.abs(measured[[1, 3, 4]]) < 1e-3)


def test_a_harmonic_above_half_the_rate_folds_conjugated():
    # at 26 samples a period harmonic 15 lands on 11 as a negative frequency
    rate = 26 * PILOT
    n = np.arange(8192)
    tone = 5.0 * np.cos(2 * math.pi * 15 * PILOT / rate * n + 0.7)
    measured = calibration.harmonics(np.round(tone * 1000).astype(int), rate, count=15, bits=16) / 1000
    assert measured[14] == pytest.approx(5.0 * np.exp(0.7j), abs=1e-3)
    assert measured[10] == pytest.approx(5.0 * np.exp(-0.7j), abs=1e-3)
    assert abs(measured[12]) < 1e-3


# The estimator

@pytest.mark.parametrize("cutoff", [170e6, 200e6, 240e6])
def test_cutoff_from_a_precise_record(cutoff):
    estimated = calibration.estimate(precise(cutoff), bits=16)
    assert estimated.f3db_hz == pytest.approx(cutoff, rel=1e-3)
    assert estimated.duty == pytest.approx(0.5, abs=1e-4)
    assert estimated.fundamental == pytest.approx(2e4, rel=1e-3)
    assert estimated.residual_db < -80


def test_levels_follow_the_response():
    # -10 log10(1 + x^6) at 0.864, 1.056 and 1.248 of the cut-off, less the folded 41st to 39th
    estimated = calibration.estimate(precise(200e6), bits=16)
    for harmonic, expected in ((9, -1.51), (11, -3.78), (13, -6.79)):
        assert estimated.levels_db[harmonic] == pytest.approx(expected, abs=0.06)
        assert estimated.fitted_db[harmonic] == pytest.approx(estimated.levels_db[harmonic], abs=0.005)


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_duty_off_half(duty):
    estimated = calibration.estimate(precise(200e6, duty=duty), bits=16)
    assert estimated.f3db_hz == pytest.approx(200e6, rel=1e-3)
    assert estimated.duty == pytest.approx(duty, abs=1e-3)


def test_inverted_output_reads_the_other_duty_and_the_same_cutoff():
    upright = calibration.estimate(precise(200e6, duty=0.48), bits=16)
    inverted = calibration.estimate(precise(200e6, duty=0.48, sign=-1.0), bits=16)
    assert upright.duty == pytest.approx(0.48, abs=1e-3)
    assert inverted.duty == pytest.approx(0.52, abs=1e-3)
    assert inverted.f3db_hz == pytest.approx(upright.f3db_hz, rel=1e-4)


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_six_bits_with_noise(seed):
    # 1 LSB of noise, 16 LSB of fundamental (20 mV), 2^18 samples: 0.09% one sigma
    estimated = calibration.estimate(record(200e6, seed=seed, duty=0.5 + 0.004 * (seed - 2),
                                            delay=seed * 0.7e-9, length=2 ** 18))
    assert estimated.f3db_hz == pytest.approx(200e6, rel=3e-3)
    assert 0.07e-2 < estimated.f3db_sigma_hz / 200e6 < 0.1e-2
    assert estimated.noise == pytest.approx(math.sqrt(1 + 1 / 12), rel=0.05)


@pytest.mark.parametrize("rate", [26 * PILOT, 1000e6])
def test_folding_at_other_rates(rate):
    estimated = calibration.estimate(precise(200e6, rate=rate), rate_hz=rate, bits=16)
    assert estimated.f3db_hz == pytest.approx(200e6, rel=1e-3)


def test_folding_matters_at_half_the_rate():
    # the 15th, 9.5 dB down, lands on the 11th, so its level is not the response's
    estimated = calibration.estimate(precise(200e6, rate=26 * PILOT), rate_hz=26 * PILOT, bits=16)
    alone = 20 * math.log10(abs(calibration.butterworth(np.array([11 * PILOT]), 200e6)[0]))
    assert abs(estimated.levels_db[11] - alone) > 0.3
    assert estimated.fitted_db[11] == pytest.approx(estimated.levels_db[11], abs=0.01)


@pytest.mark.parametrize("cutoff, tolerance", [(36.6e6, 0.01), (589e6, 0.05)])
def test_usable_far_from_the_target(cutoff, tolerance):
    truth = calibration.cutoff_3db(calibration.butterworth, cutoff, PILOT)
    estimated = calibration.estimate(record(cutoff, seed=2, duty=0.49), sigma_limit=calibration.STEERING_SIGMA_LIMIT)
    assert estimated.f3db_hz == pytest.approx(truth, rel=tolerance)


def test_250_mhz_mode():
    estimated = calibration.estimate(precise(250e6), bits=16)
    assert estimated.f3db_hz == pytest.approx(250e6, rel=1e-3)


def test_a_measured_shape_as_the_model():
    # the same response given as a table of the ac run's kind, interpolated in dB and phase
    frequencies = np.geomspace(1e6, 20e9, 2000)
    shape = calibration.butterworth(frequencies, 1.0e9)
    magnitude = scipy.interpolate.interp1d(np.log(frequencies), np.log(np.abs(shape)), fill_value="extrapolate")
    angle = scipy.interpolate.interp1d(np.log(frequencies), np.unwrap(np.angle(shape)), fill_value="extrapolate")

    def measured(frequency, cutoff):
        scaled = np.log(np.asarray(frequency) * 1.0e9 / cutoff)
        return np.exp(magnitude(scaled) + 1j * angle(scaled))

    estimated = calibration.estimate(precise(210e6), bits=16, response=measured)
    assert estimated.f3db_hz == pytest.approx(210e6, rel=1e-3)


# Receiver conditions: the ADC's clock, quantiser, record length and source

def lsb(bits):
    return 2 * calibration.FULL_SCALE_V / 2 ** bits


def pilot_record(bits=6, noise=0.5, length=2 ** 17, ppm=0.0, seed=1, cutoff=200e6, fundamental_v=0.020, **options):
    """A record with the dither staircase (2.75 mV across its levels) and the pilot's fundamental in volts."""
    return record(cutoff, bits=bits, fundamental=fundamental_v / lsb(bits), noise=noise, length=length, ppm=ppm,
                  seed=seed, staircase=0.00275 / lsb(bits), **options)


@pytest.mark.parametrize("ppm", [0, 2, -2, 5, -5, 20, -20, 50, -50, 100, -100, 200, -200])
def test_clock_offset(ppm):
    # 6 bits, 0.5 LSB of noise, 2^17 samples: 0.07% one sigma, the offset read within 0.02 ppm rms
    estimated = calibration.estimate(pilot_record(ppm=ppm, seed=abs(ppm) + 3, delay=1.3e-9))
    assert estimated.f3db_hz == pytest.approx(200e6, rel=5e-3)
    assert estimated.offset_ppm == pytest.approx(ppm, abs=0.2)


@pytest.mark.parametrize("ppm", [-500, 400])
def test_a_larger_offset_is_refused_and_named(ppm):
    with pytest.raises(CalibrationError, match=re.escape(f"{ppm:+d}.") + r"\d ppm"):
        calibration.estimate(pilot_record(ppm=ppm))


def test_offset_splits_harmonics_that_coincide():
    # at 52 samples a period harmonics 1 and 51 share a place; 100 ppm puts them 6.5 cycles apart over 2^16
    folding = calibration.fold(1 / 52 * (1 + 1e-4), 208, 2 ** 16, 1 / 104)
    assert folding.group[0] != folding.group[50]
    assert folding.group[0] != folding.group[52]
    together = calibration.fold(1 / 52, 208, 2 ** 16, 1 / 104)
    assert together.group[0] == together.group[50] == together.group[52]


QUIET_FIVE_BITS = pytest.mark.xfail(strict=True, reason="listed miss: a 5-bit ADC with under 0.25 LSB of noise on a "
                                                       "clock locked to REFCLK reads up to 0.56% off, with the "
                                                       "staircase spanning 1.1 LSB")


@pytest.mark.parametrize("bits", [5, 6, 8])
@pytest.mark.parametrize("noise", [0.0, 0.1, 0.25, 0.5, 1.0, 2.0])
def test_noise_and_quantiser_on_a_locked_clock(bits, noise):
    # a record a quarter longer than the shortest the procedure takes at 20 mV
    length = int(1.25 * calibration.samples_needed(bits=bits, noise_lsb=noise, fundamental_v=0.020))
    estimated = calibration.estimate(pilot_record(bits, noise, length, seed=int(10 * noise) + bits), bits=bits)
    assert estimated.f3db_hz == pytest.approx(200e6, rel=5e-3)
    assert estimated.f3db_sigma_hz / estimated.f3db_hz < calibration.SIGMA_LIMIT


@pytest.mark.parametrize("noise", [pytest.param(0.0, marks=QUIET_FIVE_BITS), pytest.param(0.1, marks=QUIET_FIVE_BITS),
                                   0.25])
def test_quiet_five_bits_over_seeds(noise):
    length = calibration.samples_needed(bits=5, noise_lsb=noise, fundamental_v=0.020)
    errors = [calibration.estimate(pilot_record(5, noise, length, seed=seed, delay=seed * 0.37e-9,
                                                duty=0.5 + 0.002 * (seed - 3)), bits=5).f3db_hz / 200e6 - 1
              for seed in range(8)]
    assert max(abs(error) for error in errors) < 5e-3


def test_a_short_record_is_refused_with_the_samples_needed():
    # 6 bits and 1 LSB of noise need about 240,000 samples at 20 mV
    with pytest.raises(CalibrationError, match=r"about (\d+) samples are needed") as refused:
        calibration.estimate(pilot_record(noise=1.0, length=65520))
    asked = int(re.search(r"about (\d+) samples", str(refused.value)).group(1))
    assert 0.7 < asked / calibration.samples_needed(noise_lsb=1.0, fundamental_v=0.020) < 1.5


def test_samples_needed_hold_the_limit():
    length = calibration.samples_needed(noise_lsb=1.0, fundamental_v=0.020)
    assert length % 13312 == 0
    sigma = calibration.estimate(pilot_record(noise=1.0, length=length, seed=5)).f3db_sigma_hz / 200e6
    assert sigma == pytest.approx(calibration.SIGMA_LIMIT, rel=0.15)
    assert calibration.samples_needed(bits=8, noise_lsb=0.0) == 13312


def test_a_record_under_one_staircase_repeat_is_refused():
    with pytest.raises(CalibrationError, match="at least 256"):
        calibration.estimate(pilot_record(bits=8, noise=0.0, length=13000), bits=8)


@pytest.mark.parametrize("taken, rate", [(499.2e6, "499.2"), (1996.8e6, "1996.8")])
def test_a_record_at_another_rate_names_it(taken, rate):
    codes = pilot_record(length=2 ** 17, rate=taken)
    with pytest.raises(CalibrationError, match=rf"lands at {rate} MS/s") as refused:
        calibration.estimate(codes)
    assert "CAL" not in str(refused.value)


@pytest.mark.parametrize("fundamental_v, reading", [(0.008, "8.0"), (0.034, "34.0")])
def test_a_pilot_outside_the_window_is_refused(fundamental_v, reading):
    with pytest.raises(CalibrationError, match=rf"reads {reading} mV peak"):
        calibration.estimate(pilot_record(fundamental_v=fundamental_v, offset=0.0))


@pytest.mark.parametrize("full_scale, message", [(0.040, "clipped"), (2.0, "mV peak at the output")])
def test_an_open_source_is_refused(full_scale, message):
    # inputs swinging 1.67 V p-p instead of about 40 mV take the output's fundamental to about 0.8 V
    bits = 8
    step = 2 * full_scale / 2 ** bits
    codes = record(200e6, bits=bits, fundamental=0.020 * 1.67 / 0.040 / step, noise=0.5, length=2 ** 16)
    with pytest.raises(CalibrationError, match=message):
        calibration.estimate(codes, bits=bits, full_scale_v=full_scale)


# Records that do not carry the pilot

def test_highpass_pattern_is_refused():
    # a full scale that puts the weak fundamental inside the pilot's window, so the fit itself refuses
    with pytest.raises(CalibrationError, match="no low-pass response|outside the plausible"):
        calibration.estimate(record(200e6, prototype=HIGHPASS, peak=20.0), full_scale_v=0.25)


def test_wrong_pilot_frequency_is_refused():
    with pytest.raises(CalibrationError):
        calibration.estimate(record(200e6, pilot=20e6))


@pytest.mark.parametrize("noise, message", [(1.0, "no pilot"), (0.0, "DC level")])
def test_no_pilot(noise, message):
    rng = np.random.default_rng(3)
    codes = np.round(noise * rng.normal(size=LENGTH) + 2.2).astype(int)
    with pytest.raises(CalibrationError, match=message):
        calibration.estimate(codes)


@pytest.mark.parametrize("offset", [-18.0, 18.0])
def test_clipped_at_either_rail(offset):
    with pytest.raises(CalibrationError, match="clipped"):
        calibration.estimate(record(200e6, offset=offset))


GARBLED = {
    "text": ("a record", "1-D array"),
    "two dimensions": (np.zeros((4, 8192), dtype=int), "dimensions"),
    "strings": (np.array(["1", "2"] * 4096), "integer codes"),
    "not finite": (np.where(np.arange(LENGTH) == 7, np.nan, 1.0), "not finite"),
    "fractions": (np.full(LENGTH, 0.5), "not integer"),
    "outside the range": (np.full(LENGTH, 40), "outside -32 to 31"),
    "too short": (np.arange(600) % 7, "periods"),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_record_fails(name):
    garbled, message = GARBLED[name]
    with pytest.raises(CalibrationError, match=message):
        calibration.estimate(garbled)


# The procedure

TABLES = {
    "tt": [[164.5, 238.9, 308.5, 393.7, 485.9], [135.7, 197.1, 254.6, 325.1, 401.2],
           [115.4, 167.7, 216.6, 276.7, 341.6], [100.4, 146.0, 188.7, 241.1, 297.7],
           [88.9, 129.3, 167.2, 213.6, 263.9], [79.7, 116.0, 150.0, 191.8, 237.0],
           [72.3, 105.2, 136.1, 174.1, 215.2], [66.1, 96.2, 124.6, 159.3, 197.0]],
    "ss_cold": [[23.8, 53.8, 94.2, 154.9, 228.7], [19.6, 43.9, 77.0, 126.6, 186.9],
                [16.7, 37.1, 65.0, 106.9, 158.0], [14.8, 32.1, 56.2, 92.6, 136.9],
                [13.5, 28.3, 49.6, 81.6, 120.7], [12.7, 25.3, 44.3, 73.0, 108.0],
                [12.1, 22.9, 40.1, 66.0, 97.7], [11.8, 21.0, 36.6, 60.3, 89.2]],
    "ff_hot": [[414.0, 508.1, 589.3, 682.3, 777.6], [345.5, 424.2, 491.9, 569.7, 649.4],
               [296.3, 364.0, 422.2, 489.1, 557.6], [259.7, 319.0, 370.2, 429.1, 489.4],
               [231.1, 284.1, 329.7, 382.3, 436.1], [208.3, 256.1, 297.3, 344.8, 393.4],
               [189.6, 233.1, 270.7, 314.0, 358.5], [173.9, 214.0, 248.5, 288.4, 329.2]],
}


class Part:
    """Cut-off against code and pin: a corner's transistor table, or a mix of two in ln f,
    scaled by a factor, smooth in the pin."""

    def __init__(self, first, second=None, weight=0.0, scale=1.0):
        rows = np.log(np.array(TABLES[first]) * 1e6)
        if second:
            rows = (1 - weight) * rows + weight * np.log(np.array(TABLES[second]) * 1e6)
        self.name = f"{first}/{second} {weight} x{scale:.3f}"
        self.curves = [scipy.interpolate.PchipInterpolator(calibration.TABLE_PINS, row + math.log(scale))
                       for row in rows]

    def __call__(self, code, pin):
        return float(np.exp(self.curves[code](pin)))


class Formula:
    def __init__(self, ratio, slope, scale):
        self.ratio, self.slope, self.scale = ratio, slope, scale
        self.name = f"a {ratio} s {slope} f {scale / 1e6:.0f} MHz"

    def __call__(self, code, pin):
        return self.scale * math.exp(self.slope * (pin - 0.9)) / (1 + self.ratio * code)


def rule(part, target=TARGET):
    return next((code for code in calibration.CODES if part(code, 0.855) <= target), 7)


def near_boundary(part, target=TARGET):
    code = rule(part, target)
    levels = [part(code, 0.855)] + ([part(code - 1, 0.855)] if code else [])
    return min(abs(level / target - 1) for level in levels) < 0.01


def reachable(part, target=TARGET):
    code = rule(part, target)
    return part(code, 0.80) <= target <= part(code, 1.00)


def parts():
    found = []
    for name in TABLES:
        for scale in np.geomspace(0.25, 20, 90):
            found.append(Part(name, scale=scale))
    for first, second in (("tt", "ss_cold"), ("tt", "ff_hot")):
        for scale in np.geomspace(0.3, 12, 30):
            found.append(Part(first, second, 0.5, scale))
    for ratio in (0.19, 0.235):
        for slope in (2.5, 4.0, 6.0):
            for scale in np.geomspace(120e6, 900e6, 10):
                found.append(Formula(ratio, slope, scale))
    return [part for part in found if reachable(part)]


def converge(part, code, pin, procedure, measure):
    taken = 0
    while True:
        setting = measure(procedure, code, pin)
        taken += 1
        code, pin = setting.code, setting.pin
        if setting.done:
            return code, pin, taken


def test_procedure_on_parts_that_do_not_follow_the_tables():
    # estimates scattered by 0.13%, the precision of a bench record
    rng = np.random.default_rng(7)
    chosen = parts()
    codes = {rule(part) for part in chosen}
    assert codes == set(calibration.CODES)
    runs = 0
    for part in chosen:
        for start in (0, 7):
            if not 31e6 <= part(start, 0.90) <= 799e6:
                continue
            procedure = Procedure()

            def measure(procedure, code, pin):
                return procedure.advance(part(code, pin) * (1 + 0.0013 * rng.normal()), code, pin)

            code, pin, taken = converge(part, start, 0.90, procedure, measure)
            assert taken <= 4, part.name
            assert calibration.PIN_LOW <= pin <= calibration.PIN_HIGH, part.name
            assert part(code, pin) == pytest.approx(TARGET, rel=5e-3), (part.name, start, procedure.points)
            if not near_boundary(part):
                assert code == rule(part), (part.name, start, procedure.points)
            runs += 1
    assert runs > 350


@pytest.mark.parametrize("part, start", [(Part("tt"), 0), (Part("ss_cold", scale=6.0), 7),
                                         (Part("ff_hot", scale=0.45), 0)])
def test_procedure_on_records(part, start):
    seeds = iter(range(100, 200))

    def measure(procedure, code, pin):
        return procedure.step(record(part(code, pin), seed=next(seeds), duty=0.495, length=2 ** 18), code, pin)

    procedure = Procedure()
    code, pin, taken = converge(part, start, 0.90, procedure, measure)
    assert taken <= 4
    assert part(code, pin) == pytest.approx(TARGET, rel=5e-3)
    assert code == rule(part)


def test_procedure_at_250_mhz():
    rng = np.random.default_rng(8)
    for scale in (1.0, 1.5, 3.0):
        part = Part("tt", scale=scale)
        for start in (0, 7):
            procedure = Procedure(target_hz=250e6)

            def measure(procedure, code, pin):
                return procedure.advance(part(code, pin) * (1 + 0.0013 * rng.normal()), code, pin)

            code, pin, taken = converge(part, start, 0.90, procedure, measure)
            assert part(code, pin) == pytest.approx(250e6, rel=5e-3)
            assert code == rule(part, 250e6)


def test_rule_takes_the_smaller_code_in_either_order():
    # two parts whose codes 2 and 3 swap sides of the target
    for low_side, code in ((2, 2), (3, 3)):
        part = Formula(0.212, 5.0, 0.97 * TARGET * (1 + 0.212 * low_side) * math.exp(0.045 * 5.0))
        assert rule(part) == code
        procedure = Procedure()
        measure = lambda procedure, c, p: procedure.advance(part(c, p), c, p)
        final, _, _ = converge(part, 0, 0.90, procedure, measure)
        assert final == code


def test_settled_at_the_start_stays():
    procedure = Procedure()
    setting = procedure.advance(200.2e6, 0, 0.90)
    assert setting.done and setting.code == 0
    assert setting.pin == pytest.approx(0.90, abs=1e-3)


def test_pin_held_at_the_window_when_the_target_is_out_of_reach():
    procedure = Procedure()
    part = Part("ss_cold", scale=0.5)
    measure = lambda procedure, c, p: procedure.advance(part(c, p), c, p)
    code, pin, taken = converge(part, 0, 0.90, procedure, measure)
    assert (code, pin) == (0, calibration.PIN_HIGH)
    assert taken <= 4


@pytest.mark.parametrize("name", ["no pilot", "dc", "garbled", "bad code", "bad pin"])
def test_errors_leave_the_procedure_unchanged(name):
    procedure = Procedure()
    first = procedure.step(record(300e6), 0, 0.90)
    before = procedure.points
    rng = np.random.default_rng(4)
    cases = {
        "no pilot": (np.round(rng.normal(size=LENGTH)).astype(int), first.code, first.pin),
        "dc": (np.full(LENGTH, 3), first.code, first.pin),
        "garbled": (np.zeros((2, LENGTH)), first.code, first.pin),
        "bad code": (record(200e6), 8, first.pin),
        "bad pin": (record(200e6), first.code, 1.2),
    }
    garbled, code, pin = cases[name]
    with pytest.raises(CalibrationError):
        procedure.step(garbled, code, pin)
    assert procedure.points == before
    assert procedure.plan(before) == first


def test_procedure_tables_are_checked():
    with pytest.raises(ValueError):
        Procedure(code_ratios=(1.0, 0.9))
    with pytest.raises(ValueError):
        Procedure(pin_table=(300e6, 200e6, 250e6, 260e6, 270e6))


# Tracking after a calibration

class Moved:
    """A part after a temperature step: its cut-off scaled, and its slope against the pin turned (1/V).

    The step lands about 6% times the slope's relative change off the target,
    so a turn of 0.5/V, 15% of the slope at ff_hot, lands 1.7% off.
    """

    def __init__(self, part, factor, turn=0.0):
        self.part, self.factor, self.turn = part, factor, turn

    def __call__(self, code, pin):
        return self.part(code, pin) * self.factor * math.exp(self.turn * (pin - 0.9))


def calibrated(part, seed):
    rng = np.random.default_rng(seed)
    procedure = Procedure()
    measure = lambda procedure, c, p: procedure.advance(part(c, p) * (1 + 0.001 * rng.normal()), c, p)
    code, pin, _ = converge(part, 7, 0.90, procedure, measure)
    return procedure, code, pin


@pytest.mark.parametrize("part", [Part("tt"), Part("ss_cold", scale=6.0), Part("ff_hot", scale=0.45)])
@pytest.mark.parametrize("factor, turn", [(1.06, 0.0), (0.94, 0.0), (1.06, -0.25), (0.94, 0.25)])
def test_tracking_a_temperature_step(part, factor, turn):
    procedure, code, pin = calibrated(part, 11)
    moved = Moved(part, factor, turn)
    seeds = iter(range(300, 310))

    def track(pin):
        codes = pilot_record(cutoff=moved(code, pin), seed=next(seeds), delay=2.3e-9)
        return procedure.track(codes, code, pin)

    first = track(pin)
    assert not first.done and not first.recalibrate and first.code == code
    assert moved(code, first.pin) == pytest.approx(TARGET, rel=1e-2)
    second = track(first.pin)
    assert second.code == code
    assert second.f3db_hz == pytest.approx(TARGET, rel=1.5e-2)
    if second.done:
        assert second.pin == first.pin


def test_tracking_asks_for_a_calibration_when_the_pin_leaves_its_window():
    part = Part("ss_cold", scale=0.9)
    procedure, code, pin = calibrated(part, 12)
    assert pin > 0.98
    setting = procedure.follow(Moved(part, 0.94)(code, pin), code, pin)
    assert setting.recalibrate and not setting.done
    assert (setting.code, setting.pin) == (code, pin)


def test_tracking_needs_a_finished_calibration_on_its_code():
    procedure = Procedure()
    with pytest.raises(CalibrationError, match="finished calibration"):
        procedure.follow(205e6, 1, 0.86)
    procedure, code, pin = calibrated(Part("tt"), 13)
    with pytest.raises(CalibrationError, match="calibrated code"):
        procedure.follow(205e6, (code + 1) % 8, pin)
    assert procedure.follow(200.2e6, code, pin).done


# Command line

def test_command_line(tmp_path):
    path = tmp_path / "record.npy"
    np.save(path, record(230e6))
    completed = subprocess.run([sys.executable, "-m", "host.calibration", str(path), "--code", "0", "--pin", "0.9"],
                               cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stderr
    values = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert float(values["f3db_mhz"]) == pytest.approx(230, rel=5e-3)
    assert abs(float(values["offset_ppm"])) < 1
    assert float(values["fundamental_mv"]) == pytest.approx(20.0, rel=0.02)
    assert values["next_pin"] == "0.8550"
    assert values["done"] == "0"


def test_command_line_takes_the_full_scale(tmp_path):
    path = tmp_path / "record.npy"
    np.save(path, record(230e6))
    completed = subprocess.run([sys.executable, "-m", "host.calibration", str(path), "--code", "0", "--pin", "0.9",
                                "--full-scale", "0.014"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert completed.returncode == 1
    assert "reads 7.0 mV peak" in completed.stderr


def test_command_line_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "record.npy"
    path.write_text("not a record")
    completed = subprocess.run([sys.executable, "-m", "host.calibration", str(path), "--code", "0", "--pin", "0.9"],
                               cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert completed.returncode == 1
    assert "cannot read" in completed.stderr
    assert completed.stdout == ""


# The filter's own response as the model

def butterworth_table(low=0.005, high=10.0, points=133):
    ratio = np.geomspace(low, high, points)
    response = calibration.butterworth(ratio, 1.0)
    return ratio, np.abs(response), np.unwrap(np.angle(response))


def test_tabulated_butterworth_matches_the_formula():
    table = calibration.TabulatedResponse(*butterworth_table())
    frequency = np.array([20e6, 172.8e6, 211.2e6, 249.6e6, 1.5e9])
    expected = calibration.butterworth(frequency, 180e6)
    assert np.allclose(table(frequency, 180e6), expected, rtol=1e-4, atol=1e-7)


def test_tabulated_response_falls_at_60_db_a_decade_past_its_end():
    table = calibration.TabulatedResponse(*butterworth_table(high=5.0))
    far = np.abs(table(np.array([5e9, 50e9]), 1e9))
    assert 20 * np.log10(far[0] / far[1]) == pytest.approx(60.0, abs=1e-9)


def test_cutoff_from_a_precise_record_through_the_table():
    table = calibration.TabulatedResponse(*butterworth_table())
    for cutoff in (170e6, 230e6):
        found = calibration.estimate(precise(cutoff), RATE, 16, response=table).f3db_hz
        exact = calibration.cutoff_3db(calibration.butterworth, cutoff, PILOT)
        assert found == pytest.approx(exact, rel=1e-3)


def test_typical_response_is_the_filter_at_200_mhz():
    response = calibration.typical_response()
    assert calibration.cutoff_3db(response, 200e6, PILOT) == pytest.approx(200e6, rel=2e-3)
    # the filter rolls off more gently than the Butterworth near its cut-off
    level = 20 * np.log10(np.abs(response(np.array([PILOT, 13 * PILOT]), 200e6)))
    butterworth_level = 20 * np.log10(np.abs(calibration.butterworth(np.array([PILOT, 13 * PILOT]), 200e6)))
    assert level[1] - level[0] > butterworth_level[1] - butterworth_level[0]


@pytest.mark.parametrize("columns", [
    lambda r, m, p: (r[::-1], m, p),
    lambda r, m, p: (r, -m, p),
    lambda r, m, p: (r[:5], m[:5], p[:5]),
    lambda r, m, p: (r[r < 2], m[r < 2], p[r < 2]),
])
def test_a_bad_table_is_refused(columns):
    with pytest.raises(ValueError):
        calibration.TabulatedResponse(*columns(*butterworth_table()))


def test_a_garbled_table_file_is_refused(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("# ratio,magnitude\n0.1,1.0\n1.0,0.7\n")
    with pytest.raises(ValueError):
        calibration.TabulatedResponse.read(path)
