import math

import numpy as np
import pytest

from ladder import calibration_bench as bench
from ladder.drift_post import drift_figures
from ladder.measure import MeasurementError

PERIOD = bench.PERIOD
STEP = PERIOD / bench.POINTS


def write_transient(path, wave, periods=None):
    periods = periods or bench.SIMULATED_PERIODS
    stop = bench.SETTLE_NS * 1e-9 + periods * PERIOD + 2 * STEP
    time = np.arange(0.0, stop, STEP)
    lines = ["time vdiff vrail"] + [f"{t:.12e} {value:.12e} 0.86" for t, value in zip(time, wave(time))]
    path.write_text("\n".join(lines) + "\n")
    return bench.read_transient(path, ["vdiff", "vrail"])


def pilot(t, amplitude=0.02):
    return amplitude * np.sin(2 * np.pi * t / PERIOD + 0.3)


def dithered(step, step_time):
    """The pilot with the dither's staircase, counting from step_time after the window's start."""
    start = bench.SETTLE_NS * 1e-9
    return lambda t: pilot(t) + step * np.floor((t - start - step_time) / (bench.DWELL * PERIOD))


def settled(tmp_path, wave):
    time, output, _ = write_transient(tmp_path / "record.txt", wave)
    return bench.settled_pilot(time, output)


# The settled pilot

@pytest.mark.parametrize("step", [50e-6, -30e-6])
def test_the_dither_step_and_its_time_are_found_and_taken_out(tmp_path, step):
    step_time = 1.37 * PERIOD
    result = settled(tmp_path, dithered(step, step_time))
    assert result.step == pytest.approx(step, rel=1e-3)
    assert abs(result.step_time - step_time) <= STEP
    assert result.drift < 0.2 * abs(step)

    # The shape is the pilot itself, less the staircase's mean over the window. The
    # ideal step left between two grid points rings in the finer grid, so it is held in rms.
    start = round(bench.SETTLE_NS * 1e-9 / STEP) * STEP
    phase = np.arange(bench.FINE_POINTS) / bench.FINE_POINTS * PERIOD + start
    shape = result.shape - result.shape.mean()
    assert np.sqrt(np.mean((shape - pilot(phase)) ** 2)) < 0.2 * abs(step)


def test_a_pilot_without_dither_reads_no_step(tmp_path):
    result = settled(tmp_path, pilot)
    assert abs(result.step) < 1e-9
    assert result.drift < 1e-9


def test_a_pilot_whose_shape_has_not_settled_is_refused(tmp_path):
    def creeping(t):
        return pilot(t) + 0.002 * np.sin(4 * np.pi * t / PERIOD) * t / 1e-6

    with pytest.raises(bench.BenchError, match="not settled"):
        settled(tmp_path, creeping)


def test_a_pilot_whose_amplitude_creeps_is_taken_with_its_change(tmp_path):
    # 2% a microsecond over the half window's 416 ns between the halves' centres
    result = settled(tmp_path, lambda t: pilot(t) * (1 + 0.02 * t / 1e-6))
    assert result.amplitude_change == pytest.approx(0.02 * 8 * PERIOD / 1e-6, rel=0.1)


def test_a_short_transient_is_refused(tmp_path):
    time, output, _ = write_transient(tmp_path / "record.txt", pilot, periods=8)
    with pytest.raises(bench.BenchError, match="points after settling"):
        bench.settled_pilot(time, output)


def test_a_garbled_transient_is_refused(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time vdiff vrail\n0 0.1 0.8\n1e-9 garbled 0.8\n")
    with pytest.raises(MeasurementError):
        bench.read_transient(path, ["vdiff", "vrail"])


# The ADC's records

def plain_pilot(amplitude=0.02):
    phase = np.arange(bench.FINE_POINTS) / bench.FINE_POINTS * PERIOD
    shape = amplitude * np.sin(2 * np.pi * phase / PERIOD)
    return bench.Pilot(period=PERIOD, shape=shape, step=0.0, step_time=0.0, drift=0.0)


def fundamental(codes, rate):
    """Complex amplitude of the nominal pilot frequency over each quarter of the record."""
    quarters = np.array_split(np.arange(codes.size), 4)
    return [2 * np.mean(codes[n] * np.exp(-2j * np.pi * bench.PILOT_HZ / rate * n)) for n in quarters]


def test_a_quiet_fine_record_is_the_pilot_on_the_adc_grid():
    receiver = bench.Receiver(bits=16, noise_lsb=0.0, samples=52 * 400)
    codes = bench.adc_record(plain_pilot(), receiver, seed=3)
    assert codes.size == 52 * 400
    amplitudes = fundamental(codes, receiver.rate_hz)
    assert abs(amplitudes[0]) == pytest.approx(0.02 / receiver.lsb, rel=1e-3)
    # locked to REFCLK, so the phase holds over the record
    assert abs(np.angle(amplitudes[-1] / amplitudes[0])) < 1e-3


@pytest.mark.parametrize("offset", [100.0, -50.0])
def test_an_offset_clock_turns_the_pilot_at_the_offset(offset):
    receiver = bench.Receiver(bits=16, noise_lsb=0.0, offset_ppm=offset, samples=52 * 1200)
    codes = bench.adc_record(plain_pilot(), receiver, seed=4)
    amplitudes = fundamental(codes, receiver.rate_hz)

    # An ADC clock fast by offset sees the pilot slow by as much.
    turned = np.angle(amplitudes[-1] / amplitudes[0])
    samples = 3 * codes.size / 4
    expected = -2 * np.pi * bench.PILOT_HZ / receiver.rate_hz * samples * offset * 1e-6 / (1 + offset * 1e-6)
    assert turned == pytest.approx(expected, rel=0.01)


def test_the_dither_reaches_the_record_with_its_codes():
    step = 2.5e-3 / 63
    dither = bench.Pilot(period=PERIOD, shape=np.zeros(bench.FINE_POINTS), step=step, step_time=0.0, drift=0.0)
    receiver = bench.Receiver(bits=16, noise_lsb=0.0, samples=52 * 4 * 64 * 2)
    codes = bench.adc_record(dither, receiver, seed=5) * receiver.lsb
    assert np.ptp(codes) == pytest.approx(63 * step, rel=0.01)
    assert len(np.unique(np.round(codes / step - 0.5))) == 64


def test_noise_comes_before_the_quantiser():
    receiver = bench.Receiver(bits=6, noise_lsb=1.0, samples=65520)
    quiet = bench.Receiver(bits=6, noise_lsb=0.0, samples=65520)
    noisy = bench.adc_record(plain_pilot(), receiver, seed=6)
    clean = bench.adc_record(plain_pilot(), quiet, seed=6)
    assert np.array_equal(clean, np.round(clean))
    assert np.std(noisy - clean) == pytest.approx(math.sqrt(1 + 1 / 12), rel=0.1)


def test_the_same_seed_gives_the_same_record_and_another_seed_another():
    receiver = bench.Receiver(samples=4096)
    first = bench.adc_record(plain_pilot(), receiver, seed=5)
    assert np.array_equal(first, bench.adc_record(plain_pilot(), receiver, seed=5))
    assert not np.array_equal(first, bench.adc_record(plain_pilot(), receiver, seed=6))


def test_codes_clip_at_the_rails():
    receiver = bench.Receiver(bits=6, noise_lsb=0.0, samples=4096)
    codes = bench.adc_record(plain_pilot(amplitude=0.1), receiver, seed=1)
    assert codes.max() == 2 ** 5 - 1 and codes.min() == -2 ** 5


# Drift against temperature

def test_drift_reads_the_steepest_slope_in_either_order():
    temperature = np.array([-20, 0, 27, 50, 85])
    cutoff = np.array([150.0, 170.0, 200.0, 230.0, 260.0])
    slope = np.array([0.66, -0.71, 0.52, 0.48, 0.45])
    figures = drift_figures(temperature, cutoff, slope)
    assert figures["drift_worst_pct_per_k"] == pytest.approx(0.71)
    assert figures["drift_worst_at_c"] == 0
    assert figures["tracking_interval_k"] == pytest.approx(1 / 0.71)
    assert figures["f3db_m20c_mhz"] == 150.0 and figures["f3db_85c_mhz"] == 260.0
    assert drift_figures(temperature[::-1], cutoff[::-1], slope[::-1]) == figures


def test_drift_without_27_c_or_with_a_repeat_fails():
    with pytest.raises(MeasurementError, match="27 C"):
        drift_figures(np.array([0, 50]), np.array([180.0, 220.0]), np.array([0.5, 0.5]))
    with pytest.raises(MeasurementError, match="repeats"):
        drift_figures(np.array([27, 27, 50]), np.array([200.0, 200.0, 220.0]), np.array([0.5, 0.5, 0.5]))
