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
    # a line at the pilot growing by 1 mV a microsecond changes by 52.08 uV a period
    response = butterworth(HARMONICS)
    output = square_through(response) + 1e-3 * ON_TIME / 1e-6 * np.sin(2 * math.pi * 19.2e6 * ON_TIME)
    result = measure.pilot_figures(ON_TIME, output, HARMONICS, response)
    assert result["settling_uv"] == pytest.approx(1e3 * PERIOD / 1e-6, rel=2e-3)
    assert result["settling_uv"] == pytest.approx(52.08, abs=0.1)


def test_settling_leaves_out_a_dc_drift():
    response = butterworth(HARMONICS)
    output = square_through(response) + 1e-3 * ON_TIME / 1e-6   # 1 mV a microsecond
    result = measure.pilot_figures(ON_TIME, output, HARMONICS, response)
    assert result["settling_uv"] < 1e-3
    assert result["error13_db"] == pytest.approx(0, abs=1e-6)


# The dither: a DC staircase that rises one step every 4 pilot periods, the steps
# at a fixed point of the period, filtered like the pilot

def staircase(step, time=ON_TIME, phase=0.37, first=0, levels=64, shape=None):
    """Levels first, first + 1, ... held for 4 periods each, stepping at phase of a period."""
    code = np.floor((time / PERIOD - phase) / 4).astype(int) + 1 + first
    steps = np.flatnonzero(np.diff(code)) + 1
    output = (code % levels) * step
    if shape is not None:
        # each step through a first-order lag of the given time constant
        output = np.full_like(time, (code[0] % levels) * step)
        for index in steps:
            jump = ((code[index] % levels) - (code[index - 1] % levels)) * step
            output[index:] += jump * (1 - np.exp(-(time[index:] - time[index]) / shape))
    return output


def test_dither_step_and_span():
    response = butterworth(HARMONICS)
    output = square_through(response) + staircase(45e-6)
    result = measure.dither_figures(ON_TIME, output, earliest=600e-9)
    assert result["dither_step_uv"] == pytest.approx(45, rel=1e-6)
    assert result["dither_span_mv"] == pytest.approx(63 * 0.045, rel=1e-6)
    assert result["dither_span_mv"] == pytest.approx(2.835, abs=1e-4)


def test_dither_falling_reads_negative():
    response = butterworth(HARMONICS)
    output = square_through(response) - staircase(30e-6, shape=2e-9)
    result = measure.dither_figures(ON_TIME, output)
    assert result["dither_step_uv"] == pytest.approx(-30, rel=1e-3)


def test_dither_wrap_in_the_window_fails():
    response = butterworth(HARMONICS)
    output = square_through(response) + staircase(45e-6, first=58)
    with pytest.raises(MeasurementError, match="one sign"):
        measure.dither_figures(ON_TIME, output)


def test_no_dither_fails():
    response = butterworth(HARMONICS)
    rng = np.random.default_rng(3)
    output = square_through(response) + 1e-7 * rng.normal(size=ON_TIME.size)
    with pytest.raises(MeasurementError, match="one sign"):
        measure.dither_figures(ON_TIME, output)


def test_dither_window_of_part_of_a_dwell_fails():
    with pytest.raises(MeasurementError, match="whole dwells"):
        measure.dither_figures(ON_TIME, staircase(45e-6), count=14)


@pytest.mark.parametrize("phase", [0.02, 0.37, 0.81])
def test_dither_moves_neither_harmonics_nor_settling(phase):
    # 1 mV steps, 20 times the dither's, so that a trend left in would show
    response = butterworth(HARMONICS)
    output = square_through(response) + staircase(1e-3, phase=phase, shape=1e-9)
    result = measure.pilot_figures(ON_TIME, output, HARMONICS, response)
    for order in range(3, 16, 2):
        assert abs(result[f"error{order}_db"]) < 1e-3
    assert result["settling_uv"] < 5
    # without the trend removed the same record reads up to 0.05 dB off at the 13th
    span, _ = measure.period_window(ON_TIME, PERIOD, 16)
    amplitude = measure.spectrum(output[span])
    raw = 20 * math.log10(13 * amplitude[13 * 16] / amplitude[16]) - ideal_levels(response)[13]
    assert abs(raw) > 3 * abs(result["error13_db"])


def test_source_impedance_levels():
    response = butterworth(HARMONICS)
    low = butterworth(HARMONICS, cutoff=190e6)
    records = {
        "50": (ON_TIME, square_through(response) + staircase(45e-6)),
        "25": (ON_TIME, 0.5 * square_through(response)),
        "open": (ON_TIME, 3 * square_through(low)),
    }
    result = measure.source_impedance_figures(records)
    fundamental = 4 / math.pi * 20 * abs(response[0])
    assert result["pilot_fundamental_50_mv"] == pytest.approx(fundamental, rel=1e-4)
    assert result["pilot_fundamental_25_mv"] == pytest.approx(fundamental / 2, rel=1e-6)
    assert result["pilot_fundamental_open_mv"] == pytest.approx(3 * 4 / math.pi * 20 * abs(low[0]), rel=1e-6)
    assert result["pilot_shift_25_db"] == pytest.approx(0, abs=1e-4)
    # a lower cut-off takes the most off the 13th of 9, 11 and 13, and the sign says so
    shifts = [20 * math.log10(abs(low[k - 1] / low[0]) / abs(response[k - 1] / response[0])) for k in (9, 11, 13)]
    assert result["pilot_shift_open_db"] == pytest.approx(min(shifts), abs=1e-3)
    assert result["pilot_shift_open_db"] < -0.5
    assert "pilot_shift_50_db" not in result


def test_source_impedance_without_the_reference_fails():
    response = butterworth(HARMONICS)
    with pytest.raises(MeasurementError, match="reference"):
        measure.source_impedance_figures({"25": (ON_TIME, square_through(response))})


def test_record_until_a_segment_end():
    time, signal = measure.record_until(ON_TIME, ON_TIME * 2, 10 * PERIOD)
    assert len(time) == 10 * 1024 + 1
    assert time[-1] == pytest.approx(10 * PERIOD)
    assert signal[-1] == pytest.approx(20 * PERIOD)
    with pytest.raises(MeasurementError, match="no sample"):
        measure.record_until(ON_TIME, ON_TIME, 40 * PERIOD)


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

# The CAL-high record of the bench: 29 periods at 50 ohm a side, then 11 each at 25 ohm,
# 100 ohm and open
FULL_TIME = np.arange((29 + 3 * 11) * 1024 + 1) * STEP
SEGMENTS = {"25": (0.5, 200e6), "100": (2.0, 200e6), "open": (20.0, 180e6)}


def cal_high_record(response, dither=45e-6):
    output = square_through(response, FULL_TIME) + even_lines(response, -70, -80, FULL_TIME)
    output += staircase(dither, FULL_TIME)
    for index, (scale, cutoff) in enumerate(SEGMENTS.values()):
        inside = FULL_TIME > (29 + 11 * index) * PERIOD + STEP / 2
        output[inside] = scale * square_through(butterworth(HARMONICS, cutoff), FULL_TIME[inside])
    return output


def write_records(folder, on_cm=0.4512, off_cm=0.4503, on_vcm=0.4509, off_vcm=0.4501,
                  on_current=270e-6, off_current=0.8e-9, dither=45e-6, periods=29 + 3 * 11):
    response = butterworth(HARMONICS)
    write_wrdata(folder / "pilot_ac.txt", "frequency", {"frequency": HARMONICS, "vdiff": response})
    time = FULL_TIME[:periods * 1024 + 1]
    ones = np.ones_like(time)
    write_wrdata(folder / "pilot_on.txt", "time", {
        "time": time, "vdiff": cal_high_record(response, dither)[:time.size],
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
    assert result["settling_uv"] < 1e-3


def test_script_reads_the_dither_and_the_source(tmp_path):
    write_records(tmp_path, dither=45e-6)
    result = figures(run_post("pilot_post.py", tmp_path, "--sources"))
    assert result["dither_step_uv"] == pytest.approx(45, rel=1e-4)
    assert result["dither_span_mv"] == pytest.approx(2.835, rel=1e-4)

    fundamental = 4 / math.pi * 20 * 0.9
    assert result["pilot_fundamental_50_mv"] == pytest.approx(fundamental, rel=1e-3)
    assert result["pilot_fundamental_25_mv"] == pytest.approx(fundamental / 2, rel=1e-3)
    assert result["pilot_fundamental_100_mv"] == pytest.approx(2 * fundamental, rel=1e-3)
    low = butterworth(HARMONICS, 180e6)
    assert result["pilot_fundamental_open_mv"] == pytest.approx(20 * 4 / math.pi * 20 * abs(low[0]), rel=1e-3)
    assert result["pilot_shift_25_db"] == pytest.approx(0, abs=1e-3)
    assert result["pilot_shift_100_db"] == pytest.approx(0, abs=1e-3)
    assert result["pilot_shift_open_db"] < -1


def test_script_keeps_the_sign_of_the_dither(tmp_path):
    write_records(tmp_path, dither=-20e-6)
    result = figures(run_post("pilot_post.py", tmp_path))
    assert result["dither_step_uv"] == pytest.approx(-20, rel=1e-4)


def test_record_without_the_segments_fails_where_they_are_asked_for(tmp_path):
    write_records(tmp_path, periods=29)
    assert_fails(run_post("pilot_post.py", tmp_path, "--sources"), "before the segments' end")


def test_record_of_the_50_ohm_part_alone_reads_no_source(tmp_path):
    write_records(tmp_path, periods=29)
    result = figures(run_post("pilot_post.py", tmp_path))
    assert result["dither_step_uv"] == pytest.approx(45, rel=1e-4)
    assert not any(name.startswith("pilot_fundamental_") for name in result)


def test_record_shorter_than_the_50_ohm_part_fails(tmp_path):
    write_records(tmp_path, periods=20)
    assert_fails(run_post("pilot_post.py", tmp_path), "before the segments' end")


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
