import numpy as np
import pytest

from ladder import calibration_bench as bench


def write_transient(path, wave, stop_periods=None):
    step = 1 / (bench.RATE_HZ * bench.OVERSAMPLING)
    periods = stop_periods or bench.SIMULATED_PERIODS
    stop = bench.SETTLE_NS * 1e-9 + periods / bench.PILOT_HZ + 2 * step
    time = np.arange(0.0, stop, step)
    lines = ["time vdiff vrail"] + [f"{t:.12e} {wave(t):.12e} 0.86" for t in time]
    path.write_text("\n".join(lines) + "\n")


def pilot(t, amplitude=0.02):
    return amplitude * np.sin(2 * np.pi * bench.PILOT_HZ * t + 0.3)


def test_a_settled_record_is_repeated_and_quantised(tmp_path):
    path = tmp_path / "record.txt"
    write_transient(path, pilot)
    codes, drift = bench.adc_record(path, seed=3)
    assert codes.size == bench.RECORD_SAMPLES
    assert drift < 1e-3
    lsb = 2 * bench.FULL_SCALE_V / 2 ** bench.BITS
    spectrum = np.abs(np.fft.rfft(codes)) / codes.size * 2
    fundamental = bench.RECORD_SAMPLES // bench.samples_per_period()
    assert spectrum[fundamental] == pytest.approx(0.02 / lsb, rel=0.01)
    # the noise is the bench's 1 LSB rms, not the quantiser's 0.29
    residual = codes - np.round(np.tile(codes[:52], codes.size // 52 + 1)[:codes.size])
    assert 1.0 < np.std(residual) < 1.8


def test_the_same_seed_gives_the_same_record_and_another_seed_another(tmp_path):
    path = tmp_path / "record.txt"
    write_transient(path, pilot)
    first, _ = bench.adc_record(path, seed=5)
    again, _ = bench.adc_record(path, seed=5)
    other, _ = bench.adc_record(path, seed=6)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_a_record_that_has_not_settled_is_refused(tmp_path):
    path = tmp_path / "record.txt"
    write_transient(path, lambda t: pilot(t) + 0.01 * t / 1e-6)
    with pytest.raises(bench.BenchError, match="not settled"):
        bench.adc_record(path, seed=1)


def test_a_short_transient_is_refused(tmp_path):
    path = tmp_path / "record.txt"
    write_transient(path, pilot, stop_periods=8)
    with pytest.raises(bench.BenchError, match="ADC samples"):
        bench.adc_record(path, seed=1)


def test_a_garbled_transient_is_refused(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time vdiff\n0 0.1\n1e-9 garbled\n")
    with pytest.raises(Exception):
        bench.adc_record(path, seed=1)


def test_codes_clip_at_the_rails(tmp_path):
    path = tmp_path / "record.txt"
    write_transient(path, lambda t: pilot(t, amplitude=0.1))
    codes, _ = bench.adc_record(path, seed=1)
    assert codes.max() == 2 ** (bench.BITS - 1) - 1 and codes.min() == -2 ** (bench.BITS - 1)
