import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ladder import measure
from ladder.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# im3 bench grid, 2^13 samples in 250 ns and 125 ns of settling
IM3_STEP = 250e-9 / 8192
IM3_TIME = np.arange(12289) * IM3_STEP

# function bench grid, 2^12 samples in 250 ns, tones from 600 ns
FUNCTION_STEP = 250e-9 / 4096
FUNCTION_TIME = np.arange(16385) * FUNCTION_STEP
TONES_AT = 600e-9


def write_wrdata(path, scale, columns):
    """Write vectors the way ngspice wrdata does, a complex vector as two columns."""
    names, data = [scale], [columns.pop(scale)]
    for name, vector in columns.items():
        if np.iscomplexobj(vector):
            names += [name, name]
            data += [vector.real, vector.imag]
        else:
            names.append(name)
            data.append(vector)
    np.savetxt(path, np.column_stack(data), fmt="% .8e", header=" ".join(names), comments=" ")


def run_post(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", f"ladder.{script.removesuffix('.py')}", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(completed):
    assert completed.returncode == 0, completed.stderr
    values = {}
    for line in completed.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(completed, message):
    assert completed.returncode != 0
    assert message in completed.stderr
    assert completed.stdout == ""


# Frequency response

def rc_divider(corner, points_per_decade=50):
    frequency = 1e6 * 10 ** (np.arange(int(3.3 * points_per_decade) + 1) / points_per_decade)
    return frequency, 0.5 / (1 + 1j * frequency / corner)


def rc_gain_db(frequency, corner):
    return -20 * math.log10(2) - 10 * math.log10(1 + (frequency / corner) ** 2)


def rc_cutoff(corner):
    """Where an RC falls exactly 3 dB below its own gain at 10 MHz."""
    return corner * math.sqrt(10 ** 0.3 * (1 + (10e6 / corner) ** 2) - 1)


def test_rc_corner_behind_divider():
    frequency, response = rc_divider(200e6)
    result = measure.ac_figures(frequency, response)

    assert result["f3db_mhz"] == pytest.approx(200, rel=1e-3)
    assert result["f3db_mhz"] == pytest.approx(rc_cutoff(200e6) / 1e6, rel=5e-4)
    assert result["gain_10m_db"] == pytest.approx(-6.02, abs=0.02)
    assert result["gain_10m_db"] == pytest.approx(rc_gain_db(10e6, 200e6), abs=1e-6)
    attenuation = rc_gain_db(10e6, 200e6) - rc_gain_db(600e6, 200e6)
    assert result["atten_600m_db"] == pytest.approx(attenuation, abs=0.005)


def test_cutoff_is_taken_against_10_mhz():
    # A low corner makes the 10 MHz gain differ from the 1 MHz gain by 0.26 dB,
    # which moves the -3 dB point by 6%.
    frequency, response = rc_divider(40e6)
    result = measure.ac_figures(frequency, response)

    assert result["f3db_mhz"] == pytest.approx(rc_cutoff(40e6) / 1e6, rel=5e-4)
    assert result["f3db_mhz"] > 42
    assert result["gain_10m_db"] == pytest.approx(rc_gain_db(10e6, 40e6), abs=1e-6)


def test_ngspice_rc_file_through_script(tmp_path):
    (tmp_path / "ac.txt").write_text((CASES / "rc_divider_ac.txt").read_text())
    result = figures(run_post("ac_post.py", tmp_path))

    assert set(result) == {"gain_10m_db", "f3db_mhz", "atten_600m_db"}
    assert result["f3db_mhz"] == pytest.approx(rc_cutoff(200e6) / 1e6, rel=1e-3)
    assert result["gain_10m_db"] == pytest.approx(rc_gain_db(10e6, 200e6), abs=1e-3)
    attenuation = rc_gain_db(10e6, 200e6) - rc_gain_db(600e6, 200e6)
    assert result["atten_600m_db"] == pytest.approx(attenuation, abs=0.01)


def test_response_that_never_falls_fails():
    frequency, response = rc_divider(5e9)
    with pytest.raises(MeasurementError, match="never falls"):
        measure.ac_figures(frequency, response)


def test_sparse_sweep_fails():
    frequency, response = rc_divider(200e6, points_per_decade=10)
    with pytest.raises(MeasurementError, match="points a decade"):
        measure.ac_figures(frequency, response)


def test_uneven_sweep_fails():
    frequency, response = rc_divider(200e6)
    with pytest.raises(MeasurementError, match="log frequency"):
        measure.ac_figures(np.delete(frequency, 40), np.delete(response, 40))


def test_real_response_fails(tmp_path):
    frequency, response = rc_divider(200e6)
    write_wrdata(tmp_path / "ac.txt", "frequency", {"frequency": frequency, "vdiff": np.abs(response)})
    assert_fails(run_post("ac_post.py", tmp_path), "must be complex")


# Two-tone linearity

def two_tone(time, lower_dbc, upper_dbc, low=60e6, high=64e6, sum_lower_dbc=-60.0, sum_upper_dbc=-66.0):
    # The output tones differ by 1 dB, so a product taken against the wrong tone reads 1 dB off.
    # Both sum products lie nearer the upper tone.
    source = 0.07 * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time + 1.0))
    low_tone, high_tone = 0.063, 0.063 * 10 ** (-1 / 20)
    output = (0.004
              + low_tone * np.sin(2 * np.pi * low * time - 0.3)
              + high_tone * np.sin(2 * np.pi * high * time + 0.6)
              + low_tone * 10 ** (lower_dbc / 20) * np.sin(2 * np.pi * (2 * low - high) * time + 2.0)
              + high_tone * 10 ** (upper_dbc / 20) * np.sin(2 * np.pi * (2 * high - low) * time - 1.1)
              + high_tone * 10 ** (sum_lower_dbc / 20) * np.sin(2 * np.pi * (2 * low + high) * time + 0.4)
              + high_tone * 10 ** (sum_upper_dbc / 20) * np.sin(2 * np.pi * (2 * high + low) * time - 2.2)
              + 1e-3 * np.sin(2 * np.pi * 2 * low * time))
    return source, output


@pytest.mark.parametrize("lower_dbc, upper_dbc", [(-42.0, -55.0), (-55.0, -42.0)])
def test_worst_product_in_both_orders(tmp_path, lower_dbc, upper_dbc):
    source, output = two_tone(IM3_TIME, lower_dbc, upper_dbc)

    lower, upper = measure.im3_products(IM3_TIME, source, output)
    assert lower == pytest.approx(lower_dbc, abs=0.01)
    assert upper == pytest.approx(upper_dbc, abs=0.01)
    assert measure.im3_dbc(IM3_TIME, source, output) == pytest.approx(-42.0, abs=0.01)

    write_wrdata(tmp_path / "im3.txt", "time", {"time": IM3_TIME, "vemf": source, "vdiff": output})
    assert figures(run_post("im3_post.py", tmp_path)) == pytest.approx({
        "im3_dbc": -42.0, "im3_lower_dbc": lower_dbc, "im3_upper_dbc": upper_dbc,
        "im3_sum_lower_dbc": -60.0, "im3_sum_upper_dbc": -66.0}, abs=0.01)


@pytest.mark.parametrize("sum_lower_dbc, sum_upper_dbc", [(-58.0, -71.0), (-71.0, -58.0)])
def test_sum_products_each_against_the_upper_tone(tmp_path, sum_lower_dbc, sum_upper_dbc):
    source, output = two_tone(IM3_TIME, -50.0, -53.0, sum_lower_dbc=sum_lower_dbc, sum_upper_dbc=sum_upper_dbc)
    products = measure.third_order_products(IM3_TIME, source, output)
    assert products == pytest.approx({"lower": -50.0, "upper": -53.0, "sum_lower": sum_lower_dbc,
                                      "sum_upper": sum_upper_dbc}, abs=0.01)

    write_wrdata(tmp_path / "im3.txt", "time", {"time": IM3_TIME, "vemf": source, "vdiff": output})
    result = figures(run_post("im3_post.py", tmp_path))
    assert result["im3_sum_lower_dbc"] == pytest.approx(sum_lower_dbc, abs=0.01)
    assert result["im3_sum_upper_dbc"] == pytest.approx(sum_upper_dbc, abs=0.01)


def test_sum_products_stay_out_of_the_im3_row(tmp_path):
    source, output = two_tone(IM3_TIME, -50.0, -53.0, sum_lower_dbc=-30.0, sum_upper_dbc=-31.0)
    assert measure.im3_dbc(IM3_TIME, source, output) == pytest.approx(-50.0, abs=0.01)

    write_wrdata(tmp_path / "im3.txt", "time", {"time": IM3_TIME, "vemf": source, "vdiff": output})
    assert figures(run_post("im3_post.py", tmp_path))["im3_dbc"] == pytest.approx(-50.0, abs=0.01)


def test_clean_two_tone_reads_below_minus_100(tmp_path):
    source = 0.07 * (np.sin(2 * np.pi * 60e6 * IM3_TIME) + np.sin(2 * np.pi * 64e6 * IM3_TIME + 1.0))
    output = 0.01 + 0.9 * source
    assert max(measure.third_order_products(IM3_TIME, source, output).values()) < -100

    write_wrdata(tmp_path / "im3.txt", "time", {"time": IM3_TIME, "vemf": source, "vdiff": output})
    assert max(figures(run_post("im3_post.py", tmp_path)).values()) < -100


def test_record_too_coarse_for_the_sum_products_fails(tmp_path):
    # 64 samples in 250 ns put the Nyquist frequency at 128 MHz, above the tones
    time = np.arange(97) * 250e-9 / 64
    source, output = two_tone(time, -50.0, -50.0)
    with pytest.raises(MeasurementError, match="184 MHz is above the Nyquist"):
        measure.third_order_products(time, source, output)

    write_wrdata(tmp_path / "im3.txt", "time", {"time": time, "vemf": source, "vdiff": output})
    assert_fails(run_post("im3_post.py", tmp_path), "above the Nyquist")


def test_tones_out_of_order_fail():
    source, output = two_tone(IM3_TIME, -50.0, -50.0)
    with pytest.raises(MeasurementError, match="rising"):
        measure.third_order_products(IM3_TIME, source, output, low=64e6, high=60e6)


def test_record_of_wrong_length_fails(tmp_path):
    # A 10 ps step puts 25000 samples in the window, which is not a power of two.
    time = np.arange(36001) * 10e-12
    source, output = two_tone(time, -50.0, -50.0)
    with pytest.raises(MeasurementError, match="not a power of two"):
        measure.im3_dbc(time, source, output)

    write_wrdata(tmp_path / "im3.txt", "time", {"time": time, "vemf": source, "vdiff": output})
    assert_fails(run_post("im3_post.py", tmp_path), "not a power of two")


def test_non_uniform_record_fails(tmp_path):
    time = IM3_TIME.copy()
    time[9000] += 0.3 * IM3_STEP
    source, output = two_tone(time, -50.0, -50.0)
    with pytest.raises(MeasurementError, match="not uniform"):
        measure.im3_dbc(time, source, output)

    write_wrdata(tmp_path / "im3.txt", "time", {"time": time, "vemf": source, "vdiff": output})
    assert_fails(run_post("im3_post.py", tmp_path), "not uniform")


def test_short_settling_fails(tmp_path):
    source, output = two_tone(IM3_TIME, -50.0, -50.0)
    with pytest.raises(MeasurementError, match="window starts"):
        measure.im3_dbc(IM3_TIME, source, output, tones_at=30e-9)

    write_wrdata(tmp_path / "im3.txt", "time", {"time": IM3_TIME[3000:], "vemf": source[3000:],
                                                "vdiff": output[3000:]})
    assert_fails(run_post("im3_post.py", tmp_path), "window starts")
    result = figures(run_post("im3_post.py", tmp_path, "--tones-at", "0n"))
    assert result["im3_dbc"] == pytest.approx(-50, abs=0.01)


def test_source_without_the_tones_fails():
    source, output = two_tone(IM3_TIME, -50.0, -50.0, low=52e6, high=72e6)
    with pytest.raises(MeasurementError, match="no tone at 60 MHz"):
        measure.im3_dbc(IM3_TIME, source, output)


# Missing and garbled files

@pytest.mark.parametrize("script, arguments", [
    ("ac_post.py", []),
    ("im3_post.py", []),
    ("function_post.py", ["--tones-at", "600n"]),
])
def test_missing_file_fails(tmp_path, script, arguments):
    assert_fails(run_post(script, tmp_path, *arguments), "no such file")


def test_garbled_file_fails_through_script(tmp_path):
    (tmp_path / "ac.txt").write_text((CASES / "ac_garbled.txt").read_text())
    assert_fails(run_post("ac_post.py", tmp_path), "line 7: cannot parse")


def test_missing_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    completed = subprocess.run([sys.executable, "-m", "ladder.ac_post"], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=120)
    assert_fails(completed, "SIGNOFF_DIR")


GOOD = " time vemf vdiff\n 0.0e+00 1.0e-02 2.0e-02\n 1.0e-09 1.5e-02 2.5e-02\n 2.0e-09 1.2e-02 2.2e-02\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" frequency vemf vdiff\n 0.0 1.0 2.0\n 1.0 1.0 2.0\n", "header must start with 'time'"),
    (GOOD.replace(" 1.5e-02 2.5e-02", " 1.5e-02"), "line 3: 2 fields"),
    (GOOD.replace("2.5e-02", "2.5e-02 7.0e-03"), "line 3: 4 fields"),
    (GOOD.replace("1.5e-02", "1.5e-0x"), "line 3: cannot parse"),
    (GOOD.replace("1.5e-02", "nan"), "line 3: value is not finite"),
    (GOOD.replace("\n 2.0e-09", "\n\n 2.0e-09"), "line 4: 0 fields"),
    (GOOD + GOOD, "line 5: cannot parse"),
    (" time vemf vdiff\n 0.0e+00 1.0e-02 2.0e-02\n", "at least 2 needed"),
    (" time vemf time vdiff\n 0.0 1.0 0.0 2.0\n 1.0 1.0 1.0 2.0\n", "appears twice"),
])
def test_garbled_records_fail(tmp_path, text, message):
    path = tmp_path / "im3.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        measure.read_transient(path, ["vemf", "vdiff"])


def test_garbled_record_fails_through_script(tmp_path):
    (tmp_path / "im3.txt").write_text(GOOD.replace("1.5e-02", "1.5e-0x"))
    assert_fails(run_post("im3_post.py", tmp_path), "line 3: cannot parse")


def test_missing_vector_fails(tmp_path):
    (tmp_path / "im3.txt").write_text(GOOD.replace("vdiff", "vout"))
    assert_fails(run_post("im3_post.py", tmp_path), "no vector vdiff")


# Power-up and tone transfer

def power_up(rail_tau=50e-9, common_mode_tau=30e-9, amplitude=0.07, pass_db=-1.0, stop_db=-30.0):
    time = FUNCTION_TIME
    on = time >= TONES_AT
    late = np.where(on, time - TONES_AT, 0.0)
    source = on * amplitude * (np.sin(2 * np.pi * 20e6 * late) + np.sin(2 * np.pi * 600e6 * late))
    output = 0.002 + on * amplitude * (10 ** (pass_db / 20) * np.sin(2 * np.pi * 20e6 * late - 0.2)
                                       + 10 ** (stop_db / 20) * np.sin(2 * np.pi * 600e6 * late + 2.5))
    rail = 0.9 * (1 - np.exp(-time / rail_tau))
    common_mode = 0.45 * (1 - np.exp(-time / common_mode_tau))
    power = 9.4e-3 + 20e-3 * np.exp(-time / 20e-9) + 0.6e-3 * on
    return time, source, output, rail, common_mode, power


def supply_current(time, peak=0.05, tau=20e-9):
    """Drawn current that rises over the 20 ns ramp to its peak, then falls to 8 mA."""
    return np.where(time < 20e-9, peak * time / 20e-9, 8e-3 + (peak - 8e-3) * np.exp(-(time - 20e-9) / tau))


def function_file(folder, record, current=None):
    names = ["time", "vemf", "vdiff", "vrail", "vocm", "power", "supply_current"]
    if current is None:
        current = supply_current(record[0])
    write_wrdata(folder / "function.txt", "time", dict(zip(names, (*record, current))))


def exponential_settling(final, tau):
    """When final (1 - exp(-t / tau)) comes within 5 mV of its mean over the idle window."""
    start, stop = TONES_AT - 100e-9, TONES_AT
    tail = final * tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau))
    return tau * math.log(final / (5e-3 + tail)) * 1e9


@pytest.mark.parametrize("amplitude", [0.07, 0.03])
def test_function_known_record(tmp_path, amplitude):
    record = power_up(amplitude=amplitude)
    result = measure.function_figures(*record, tones_at=TONES_AT)

    assert result["startup_ns"] == pytest.approx(exponential_settling(0.9, 50e-9), abs=0.01)
    assert result["startup_ns"] == pytest.approx(259.5, abs=0.1)
    assert result["power_mw"] == pytest.approx(9.4, abs=1e-6)
    assert result["pass_db"] == pytest.approx(-1.0, abs=1e-3)
    assert result["reject_db"] == pytest.approx(29.0, abs=1e-3)

    function_file(tmp_path, record)
    result = figures(run_post("function_post.py", tmp_path, "--tones-at", "600n"))
    assert result == pytest.approx({"power_mw": 9.4, "startup_ns": 259.5, "pass_db": -1.0, "reject_db": 29.0,
                                    "rail_peak_v": 0.9, "rail_overshoot_mv": 0.0, "supply_peak_ma": 50.0},
                                   abs=0.05)


def test_function_common_mode_sets_startup():
    result = measure.function_figures(*power_up(rail_tau=30e-9, common_mode_tau=70e-9), tones_at=TONES_AT)
    assert result["startup_ns"] == pytest.approx(exponential_settling(0.45, 70e-9), abs=0.01)


def test_function_late_excursion_counts():
    time, source, output, rail, common_mode, power = power_up()
    rail = rail + 0.01 * ((time >= 400e-9) & (time < 402e-9))
    result = measure.function_figures(time, source, output, rail, common_mode, power, tones_at=TONES_AT)
    assert result["startup_ns"] == pytest.approx(402, abs=FUNCTION_STEP * 1e9)


def test_function_never_settles_fails(tmp_path):
    time, source, output, rail, common_mode, power = power_up()
    rail = rail + 0.02 * np.cos(2 * np.pi * 10e6 * time)
    with pytest.raises(MeasurementError, match="vrail never settles"):
        measure.function_figures(time, source, output, rail, common_mode, power, tones_at=TONES_AT)

    function_file(tmp_path, (time, source, output, rail, common_mode, power))
    assert_fails(run_post("function_post.py", tmp_path, "--tones-at", "600n"), "vrail never settles")


def test_function_disturbed_idle_window_fails():
    time, source, output, rail, common_mode, power = power_up()
    common_mode = common_mode + 0.01 * ((time >= 540e-9) & (time < 545e-9))
    with pytest.raises(MeasurementError, match="inside the idle window"):
        measure.function_figures(time, source, output, rail, common_mode, power, tones_at=TONES_AT)


def test_function_tones_too_late_fails():
    with pytest.raises(MeasurementError, match="window starts"):
        measure.function_figures(*power_up(), tones_at=800e-9)


def test_function_negative_power_fails():
    time, source, output, rail, common_mode, power = power_up()
    with pytest.raises(MeasurementError, match="power drawn"):
        measure.function_figures(time, source, output, rail, common_mode, -power, tones_at=TONES_AT)


def test_function_record_after_ramp_fails():
    record = [vector[100:] for vector in power_up()]
    with pytest.raises(MeasurementError, match="supply ramp"):
        measure.function_figures(*record, tones_at=TONES_AT)


def test_function_needs_tone_start(tmp_path):
    completed = run_post("function_post.py", tmp_path)
    assert completed.returncode != 0
    assert "--tones-at" in completed.stderr


# Start-up excursion

def overshoot_record(bump, at=400e-9):
    """Rail of power_up with a bump of the given height (V) and 10 ns width at a time."""
    time, source, output, rail, common_mode, power = power_up()
    rail = rail + bump * np.exp(-((time - at) / 5e-9) ** 2)
    return time, rail


def test_overshoot_known_bump():
    time, rail = overshoot_record(0.03)
    result = measure.startup_excursion(time, rail, supply_current(time), tones_at=TONES_AT)

    # final value is the mean of 0.9 (1 - exp(-t / 50 ns)) over 500 to 600 ns
    final = 0.9 - 0.9 * 0.5 * (np.exp(-10) - np.exp(-12))
    assert result["rail_overshoot_mv"] == pytest.approx((0.9 * (1 - np.exp(-8)) + 0.03 - final) * 1e3, abs=0.05)
    assert result["rail_overshoot_mv"] == pytest.approx(30.0, abs=0.5)
    assert result["rail_peak_v"] == pytest.approx(0.93, abs=1e-3)
    assert result["supply_peak_ma"] == pytest.approx(50.0, abs=0.1)


def test_undershoot_is_no_overshoot():
    time, rail = overshoot_record(-0.03)
    result = measure.startup_excursion(time, rail, supply_current(time), tones_at=TONES_AT)
    assert 0 <= result["rail_overshoot_mv"] < 0.1


@pytest.mark.parametrize("first, second", [(0.02, 0.04), (0.04, 0.02)])
def test_overshoot_takes_the_higher_bump(first, second):
    time, rail = overshoot_record(first, at=400e-9)
    rail = rail + second * np.exp(-((time - 450e-9) / 5e-9) ** 2)
    current = supply_current(time, peak=0.03) + 0.07 * np.exp(-((time - 200e-9) / 2e-9) ** 2)
    result = measure.startup_excursion(time, rail, current, tones_at=TONES_AT)
    assert result["rail_overshoot_mv"] == pytest.approx(40.0, abs=0.5)
    assert result["supply_peak_ma"] == pytest.approx(70.0 + 8.0, abs=0.5)


def test_rail_after_the_tones_is_not_counted():
    time, rail = overshoot_record(0.1, at=700e-9)
    result = measure.startup_excursion(time, rail, supply_current(time), tones_at=TONES_AT)
    assert result["rail_overshoot_mv"] < 0.1


def test_current_of_the_wrong_sign_fails():
    time, rail = overshoot_record(0.03)
    with pytest.raises(MeasurementError, match="current drawn"):
        measure.startup_excursion(time, rail, -supply_current(time), tones_at=TONES_AT)


def test_missing_supply_current_fails(tmp_path):
    names = ["time", "vemf", "vdiff", "vrail", "vocm", "power"]
    write_wrdata(tmp_path / "function.txt", "time", dict(zip(names, power_up())))
    assert_fails(run_post("function_post.py", tmp_path, "--tones-at", "600n"), "no vector supply_current")


@pytest.mark.parametrize("text, seconds", [
    ("1000n", 1e-6),
    ("1.5us", 1.5e-6),
    ("2e-7", 2e-7),
    ("600p", 6e-10),
])
def test_spice_time(text, seconds):
    assert measure.spice_time(text) == pytest.approx(seconds)


def test_spice_time_rejects_other_units():
    with pytest.raises(ValueError):
        measure.spice_time("10meg")


# Power-down and wake-up

POWER_DOWN_STEP = 0.1e-9
POWER_DOWN_TIME = np.arange(22001) * POWER_DOWN_STEP
ASSERTED = 20.25e-9
RELEASED = 1520.25e-9
POWER_DOWN_NAMES = ["time", "pd", "vrail", "vocm", "supply_current", "ibias_current", "vtune_current",
                    "rest_current", "rest_rail"]


def power_down_record(rail_tau=40e-9, common_mode_tau=30e-9, off_tau=15e-9, rest=0.74e-6, rest_rail=0.0):
    """PD high from 20 to 1520 ns with 0.5 ns edges; the rail falls and recovers exponentially."""
    time = POWER_DOWN_TIME
    pd = np.interp(time, [0, 20e-9, 20.5e-9, 1520e-9, 1520.5e-9, 1], [0, 0, 1.2, 1.2, 0, 0])
    off = (time >= ASSERTED) & (time < RELEASED)
    woken = time >= RELEASED
    since_off = np.clip(time - ASSERTED, 0, None)
    since_wake = np.clip(time - RELEASED, 0, None)
    rail = np.where(woken, 0.86 - (0.86 - rest_rail) * np.exp(-since_wake / rail_tau),
                    np.where(off, rest_rail + (0.86 - rest_rail) * np.exp(-since_off / off_tau), 0.86))
    common_mode = np.where(woken, 0.41 * (1 - np.exp(-since_wake / common_mode_tau)),
                           np.where(off, 0.41 * np.exp(-since_off / off_tau), 0.41))
    current = np.where(woken, 9e-3 * (1 - np.exp(-since_wake / rail_tau)),
                       np.where(off, rest + 9e-3 * np.exp(-since_off / off_tau), 9e-3))
    constant = np.ones_like(time)
    return [time, pd, rail, common_mode, current, 10e-6 * constant, 22e-6 * constant, rest * constant,
            rest_rail * constant]


def wake_settling(final, tau):
    return tau * math.log(final / 5e-3) * 1e9


def test_power_down_known_record(tmp_path):
    record = power_down_record()
    result = measure.power_down_figures(*record)

    assert result["pd_current_ua"] == pytest.approx(0.74, rel=1e-6)
    assert result["pd_rest_current_ua"] == pytest.approx(0.74, rel=1e-9)
    assert result["ibias_ua"] == pytest.approx(10.0)
    assert result["vtune_ua"] == pytest.approx(22.0)
    assert abs(result["pd_rail_mv"]) < 1e-6
    assert result["shutdown_ns"] == pytest.approx(15 * math.log(0.86 / 0.05), abs=0.01)
    assert result["wake_ns"] == pytest.approx(wake_settling(0.86, 40e-9), abs=0.01)
    assert result["wake_ns"] == pytest.approx(205.9, abs=0.1)
    assert 0 <= result["wake_overshoot_mv"] < 1e-3
    assert result["wake_supply_peak_ma"] == pytest.approx(9.0, abs=1e-3)

    write_wrdata(tmp_path / "power_down.txt", "time", dict(zip(POWER_DOWN_NAMES, record)))
    printed = figures(run_post("power_down_post.py", tmp_path))
    assert printed == pytest.approx(result, rel=1e-5, abs=1e-5)


@pytest.mark.parametrize("rail_tau, common_mode_tau, slower", [(40e-9, 30e-9, "rail"), (30e-9, 40e-9, "vocm")])
def test_wake_takes_the_slower_of_rail_and_common_mode(rail_tau, common_mode_tau, slower):
    result = measure.power_down_figures(*power_down_record(rail_tau=rail_tau, common_mode_tau=common_mode_tau))
    expected = wake_settling(0.86, 40e-9) if slower == "rail" else wake_settling(0.41, 40e-9)
    assert result["wake_ns"] == pytest.approx(expected, abs=0.01)


def test_wake_overshoot_and_late_excursion():
    record = power_down_record(rail_tau=20e-9)
    time = record[0]
    record[2] = record[2] + 0.02 * np.exp(-((time - 1800e-9) / 5e-9) ** 2)
    result = measure.power_down_figures(*record)
    assert result["wake_overshoot_mv"] == pytest.approx(20.0, abs=0.01)
    assert result["wake_ns"] == pytest.approx(1800 - 1520.25 + 5 * math.sqrt(math.log(4)), abs=0.05)


def test_rail_below_its_final_value_reads_no_overshoot():
    record = power_down_record()
    record[2] = record[2] - 0.03 * np.exp(-((record[0] - 1800e-9) / 5e-9) ** 2)
    assert 0 <= measure.power_down_figures(*record)["wake_overshoot_mv"] < 1e-3


@pytest.mark.parametrize("first, second", [(0.02, 0.04), (0.04, 0.02)])
def test_wake_supply_peak_takes_the_higher_bump(first, second):
    record = power_down_record(rail_tau=10e-9)
    time = record[0]
    record[4] = (record[4] + first * np.exp(-((time - 1600e-9) / 2e-9) ** 2)
                 + second * np.exp(-((time - 1700e-9) / 2e-9) ** 2))
    assert measure.power_down_figures(*record)["wake_supply_peak_ma"] == pytest.approx(40 + 9, abs=0.01)


def test_power_down_window_ignores_the_falling_edge():
    record = power_down_record()
    time = record[0]
    record[4] = record[4] + 80e-6 * ((time > 1520e-9) & (time < 1520.5e-9))
    assert measure.power_down_figures(*record)["pd_current_ua"] == pytest.approx(0.74, rel=1e-6)


@pytest.mark.parametrize("current_scale, rail_offset", [(1.1, 0.0), (0.9, 0.0), (1.0, 2e-3)])
def test_power_down_not_at_rest_fails(current_scale, rail_offset):
    record = power_down_record()
    record[7] = record[7] / current_scale
    record[8] = record[8] + rail_offset
    with pytest.raises(MeasurementError, match="not at rest"):
        measure.power_down_figures(*record)


@pytest.mark.parametrize("offset, at_rest", [(0.03e-6, True), (-0.03e-6, True), (0.08e-6, False), (-0.08e-6, False)])
def test_power_down_rest_of_a_few_nanoamps(offset, at_rest):
    record = power_down_record(rest=0.007e-6)
    record[7] = record[7] + offset
    if at_rest:
        assert measure.power_down_figures(*record)["pd_current_ua"] == pytest.approx(0.007, abs=1e-6)
    else:
        with pytest.raises(MeasurementError, match="not at rest"):
            measure.power_down_figures(*record)


def test_power_down_rail_that_stays_up_fails():
    with pytest.raises(MeasurementError, match="never falls below 50 mV"):
        measure.power_down_figures(*power_down_record(rest_rail=0.06))


def test_wake_that_never_settles_fails(tmp_path):
    record = power_down_record()
    record[2] = record[2] + 0.02 * np.cos(2 * np.pi * 10e6 * record[0]) * (record[0] > RELEASED)
    with pytest.raises(MeasurementError, match="vrail still moves by 40"):
        measure.power_down_figures(*record)

    write_wrdata(tmp_path / "power_down.txt", "time", dict(zip(POWER_DOWN_NAMES, record)))
    assert_fails(run_post("power_down_post.py", tmp_path), "vrail still moves")


def test_wake_record_too_short_fails():
    with pytest.raises(MeasurementError, match="record must run longer"):
        measure.power_down_figures(*power_down_record(rail_tau=120e-9))


def power_down_levels(times, levels):
    record = power_down_record()
    record[1] = np.interp(record[0], times, levels)
    return record


@pytest.mark.parametrize("record, message", [
    (power_down_levels([0, 1], [0, 0]), "PD never goes high"),
    (power_down_levels([0, 20e-9, 20.5e-9, 1], [0, 0, 1.2, 1.2]), "rise once and then fall once"),
    (power_down_levels([0, 1520e-9, 1520.5e-9, 1], [1.2, 1.2, 0, 0]), "rise once and then fall once"),
    (power_down_levels([0, 20e-9, 20.5e-9, 60e-9, 60.5e-9, 1], [0, 0, 1.2, 1.2, 0, 0]), "shorter than"),
])
def test_power_down_without_both_edges_fails(record, message):
    with pytest.raises(MeasurementError, match=message):
        measure.power_down_figures(*record)


def test_power_down_current_of_the_wrong_sign_fails():
    record = power_down_record()
    record[4] = -record[4]
    with pytest.raises(MeasurementError, match="current drawn"):
        measure.power_down_figures(*record)


def test_power_down_missing_vector_fails(tmp_path):
    record = dict(zip(POWER_DOWN_NAMES, power_down_record()))
    del record["rest_current"]
    write_wrdata(tmp_path / "power_down.txt", "time", record)
    assert_fails(run_post("power_down_post.py", tmp_path), "no vector rest_current")


def test_power_down_missing_and_garbled_files_fail(tmp_path):
    assert_fails(run_post("power_down_post.py", tmp_path), "no such file")
    write_wrdata(tmp_path / "power_down.txt", "time", dict(zip(POWER_DOWN_NAMES, power_down_record())))
    text = (tmp_path / "power_down.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "power_down.txt").write_text("\n".join(text) + "\n")
    assert_fails(run_post("power_down_post.py", tmp_path), "line 6: cannot parse")
