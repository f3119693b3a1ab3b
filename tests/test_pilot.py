import math

import numpy as np
import pytest

from ladder import measure
from ladder.measure import MeasurementError
from test_measure import CASES, assert_fails, figures, run_post, write_wrdata

# pilot bench grid, 1024 steps a pilot period, 29 periods with CAL high and 12 with it low
PERIOD = 1 / 19.2e6
STEP = PERIOD / 1024
ON_TIME = np.arange(29 * 1024 + 1) * STEP
OFF_TIME = np.arange(12 * 1024 + 1) * STEP
HARMONICS = np.arange(1, 16) * 19.2e6
SQUARE_PEAK = 0.02


def butterworth(frequency, cutoff=200e6, gain=0.9):
    s = 1j * frequency / cutoff
    return gain / (1 + 2 * s + 2 * s**2 + s**3)


def square_through(response, time=ON_TIME, amplitudes=None):
    """Square wave of SQUARE_PEAK through a response given at the harmonics, line by line."""
    output = np.zeros_like(time)
    for order in range(1, 16, 2):
        line = 4 / math.pi * SQUARE_PEAK / order
        if amplitudes is not None:
            line *= amplitudes.get(order, 1.0)
        gain = response[order - 1]
        output += line * abs(gain) * np.sin(2 * math.pi * order * 19.2e6 * time + np.angle(gain))
    return output


def ideal_levels(response):
    return {order: 20 * math.log10(abs(response[order - 1]) / abs(response[0])) for order in range(3, 16, 2)}


def test_square_through_butterworth_reads_its_response():
    response = butterworth(HARMONICS)
    result = measure.pilot_figures(ON_TIME, square_through(response), HARMONICS, response, earliest=600e-9)

    expected = ideal_levels(response)
    for order in range(3, 16, 2):
        assert result[f"h{order}_db"] == pytest.approx(expected[order], abs=1e-6)
        assert result[f"ac{order}_db"] == pytest.approx(expected[order], abs=1e-9)
        assert result[f"error{order}_db"] == pytest.approx(0, abs=1e-6)

    # 4/pi of the square's peak through a gain of 0.9 at 19.2 MHz
    assert result["fundamental_mv"] == pytest.approx(4 / math.pi * 20 * abs(response[0]), rel=1e-6)
    assert result["fundamental_mv"] == pytest.approx(22.9, abs=0.1)
    assert result["h2_dbc"] < -200
    assert result["settling_uv"] < 1e-3


def test_cut_off_shows_at_the_thirteenth():
    # a Butterworth at 200 MHz is 6.79 dB down at 249.6 MHz against 19.2 MHz
    response = butterworth(HARMONICS)
    result = measure.pilot_figures(ON_TIME, square_through(response), HARMONICS, response)
    assert result["h13_db"] == pytest.approx(-6.79, abs=0.01)
    assert result["h9_db"] > -2.0 > result["h11_db"]


def test_swapped_harmonics_are_caught():
    response = butterworth(HARMONICS)
    swapped = response.copy()
    swapped[[10, 12]] = response[[12, 10]]
    result = measure.pilot_figures(ON_TIME, square_through(swapped), HARMONICS, response)

    difference = 20 * math.log10(abs(response[12]) / abs(response[10]))
    assert difference < -2
    assert result["error11_db"] == pytest.approx(difference, abs=1e-6)
    assert result["error13_db"] == pytest.approx(-difference, abs=1e-6)
    assert result["error9_db"] == pytest.approx(0, abs=1e-6)


def test_harmonic_twice_too_large_reads_6_db():
    response = butterworth(HARMONICS)
    result = measure.pilot_figures(ON_TIME, square_through(response, amplitudes={5: 2.0}), HARMONICS, response)
    assert result["error5_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert result["error3_db"] == pytest.approx(0, abs=1e-6)
    assert result["error7_db"] == pytest.approx(0, abs=1e-6)


def even_lines(response, second_dbc, fourth_dbc, time=ON_TIME):
    fundamental = 4 / math.pi * SQUARE_PEAK * abs(response[0])
    return (fundamental * 10 ** (second_dbc / 20) * np.cos(2 * math.pi * 38.4e6 * time)
            + fundamental * 10 ** (fourth_dbc / 20) * np.cos(2 * math.pi * 76.8e6 * time))


def test_even_harmonics_in_their_own_places():
    response = butterworth(HARMONICS)
    output = square_through(response) + even_lines(response, -50, -62)
    result = measure.pilot_figures(ON_TIME, output, HARMONICS, response)
    assert result["h2_dbc"] == pytest.approx(-50, abs=1e-3)
    assert result["h4_dbc"] == pytest.approx(-62, abs=1e-3)

    output = square_through(response) + even_lines(response, -62, -50)
    result = measure.pilot_figures(ON_TIME, output, HARMONICS, response)
    assert result["h2_dbc"] == pytest.approx(-62, abs=1e-3)
    assert result["h4_dbc"] == pytest.approx(-50, abs=1e-3)


def test_settling_is_the_change_over_the_last_period():
    response = butterworth(HARMONICS)
    output = square_through(response) + 1e-3 * ON_TIME / 1e-6   # 1 mV a microsecond
    result = measure.pilot_figures(ON_TIME, output, HARMONICS, response)
    assert result["settling_uv"] == pytest.approx(1e3 * PERIOD / 1e-6, rel=1e-3)
    assert result["settling_uv"] == pytest.approx(52.08, abs=0.01)


def test_feedthrough_lines_in_their_own_places():
    output = 3e-6 * np.sin(2 * math.pi * 19.2e6 * OFF_TIME) + 5e-6 * np.cos(2 * math.pi * 38.4e6 * OFF_TIME)
    result = measure.pilot_feedthrough(OFF_TIME, output)
    assert result["feedthrough_19m2_uv"] == pytest.approx(3, rel=1e-6)
    assert result["feedthrough_38m4_uv"] == pytest.approx(5, rel=1e-6)

    output = 5e-6 * np.sin(2 * math.pi * 19.2e6 * OFF_TIME) + 3e-6 * np.cos(2 * math.pi * 38.4e6 * OFF_TIME)
    result = measure.pilot_feedthrough(OFF_TIME, output)
    assert result["feedthrough_19m2_uv"] == pytest.approx(5, rel=1e-6)
    assert result["feedthrough_38m4_uv"] == pytest.approx(3, rel=1e-6)


def test_step_off_the_pilot_period_fails():
    response = butterworth(HARMONICS)
    time = np.arange(29 * 1000 + 1) * PERIOD / 1000.5
    with pytest.raises(MeasurementError, match="whole number"):
        measure.pilot_figures(time, square_through(response, time), HARMONICS, response)


def test_short_record_fails():
    response = butterworth(HARMONICS)
    time = ON_TIME[:15 * 1024]
    with pytest.raises(MeasurementError, match="fewer than 16"):
        measure.pilot_figures(time, square_through(response, time), HARMONICS, response)


def test_window_before_settling_fails():
    response = butterworth(HARMONICS)
    with pytest.raises(MeasurementError, match="before the end of settling"):
        measure.pilot_figures(ON_TIME, square_through(response), HARMONICS, response, earliest=800e-9)


def test_sweep_without_the_harmonics_fails():
    response = butterworth(HARMONICS)
    frequency = np.linspace(10e6, 300e6, 15)
    with pytest.raises(MeasurementError, match="no point at 19.2 MHz"):
        measure.pilot_figures(ON_TIME, square_through(response), frequency, butterworth(frequency))


def test_record_without_pilot_fails():
    response = butterworth(HARMONICS)
    output = 1e-3 * np.sin(2 * math.pi * 57.6e6 * ON_TIME)
    with pytest.raises(MeasurementError, match="not the pilot"):
        measure.pilot_figures(ON_TIME, output, HARMONICS, response)


# Through the script

def write_records(folder, on_cm=0.4512, off_cm=0.4503, on_vcm=0.4509, off_vcm=0.4501,
                  on_current=270e-6, off_current=0.8e-9):
    response = butterworth(HARMONICS)
    write_wrdata(folder / "pilot_ac.txt", "frequency", {"frequency": HARMONICS, "vdiff": response})
    ones = np.ones_like(ON_TIME)
    write_wrdata(folder / "pilot_on.txt", "time", {
        "time": ON_TIME, "vdiff": square_through(response) + even_lines(response, -70, -80),
        "input_cm": on_cm * ones,
        "common_mode": on_vcm * ones, "supply_current": on_current * ones})
    ones = np.ones_like(OFF_TIME)
    write_wrdata(folder / "pilot_off.txt", "time", {
        "time": OFF_TIME, "vdiff": 2e-6 * np.sin(2 * math.pi * 38.4e6 * OFF_TIME), "input_cm": off_cm * ones,
        "common_mode": off_vcm * ones, "supply_current": off_current * ones})


def test_script_reads_the_bench_records(tmp_path):
    write_records(tmp_path)
    result = figures(run_post("pilot_post.py", tmp_path))

    assert result["error13_db"] == pytest.approx(0, abs=1e-4)
    assert result["input_cm_shift_mv"] == pytest.approx(0.9, abs=1e-3)
    assert result["vcm_shift_mv"] == pytest.approx(0.8, abs=1e-3)
    assert result["supply_on_ua"] == pytest.approx(270, rel=1e-5)
    assert "supply_off_na" not in result
    assert result["feedthrough_38m4_uv"] == pytest.approx(2, rel=1e-4)
    assert result["feedthrough_19m2_uv"] < 1e-3


def test_script_keeps_the_sign_of_the_shift(tmp_path):
    write_records(tmp_path, on_cm=0.4490, off_cm=0.4503)
    result = figures(run_post("pilot_post.py", tmp_path))
    assert result["input_cm_shift_mv"] == pytest.approx(-1.3, abs=1e-3)


def test_missing_record_fails(tmp_path):
    write_records(tmp_path)
    (tmp_path / "pilot_off.txt").unlink()
    assert_fails(run_post("pilot_post.py", tmp_path), "no such file")


def test_garbled_record_fails(tmp_path):
    write_records(tmp_path)
    lines = (tmp_path / "pilot_on.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e-", "x-", 1)
    (tmp_path / "pilot_on.txt").write_text("\n".join(lines) + "\n")
    assert_fails(run_post("pilot_post.py", tmp_path), "cannot parse")


def test_garbled_ac_fails(tmp_path):
    write_records(tmp_path)
    (tmp_path / "pilot_ac.txt").write_text((CASES / "ac_garbled.txt").read_text())
    completed = run_post("pilot_post.py", tmp_path)
    assert completed.returncode != 0
    assert completed.stdout == ""
