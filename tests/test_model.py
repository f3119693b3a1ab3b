import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ladder import model
from ladder.model import Ladder, ModelError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

G = 12e-3
CUTOFF = 200e6
WC = 2 * math.pi * CUTOFF


def ideal_parameters():
    """Exact gm, no parasitics, and go chosen so that every cell's residual conductance is zero.

    A full cell leaves gm_c - gm_b + (na + nb + nc) go = (26 - 28 + 134 go/gm) gm,
    so go = gm/67 with gm_n switched off.
    """
    gm = G / 80
    unit = {"gm": gm, "go": gm / 67, "cgg": 0.0, "cgd": 0.0, "cdg": 0.0, "cdd": 0.0,
            "current_poly": [], "noise": [[1e6, 1e-24], [1e9, 1e-24]]}
    quarter = dict(unit, gm=0.0, go=0.0)
    c1, c2, c3 = G / WC, 2 * G / WC, G / (2 * WC)
    return {
        "temperature_c": 27.0, "trim_code": 0, "source_ohm": 50.0, "load_f": 0.0,
        "units": {"unit": unit, "quarter": quarter, "buffer": dict(unit), "buffer_quarter": dict(quarter)},
        "switch": {"ron_ohm_um": 600.0, "con_f_per_um": 0.0, "coff_f_per_um": 0.0},
        # floating capacitors of half the single-ended value
        "capacitors": [["n1p", "n1n", c1 / 2], ["n2p", "n2n", c2 / 2], ["n3p", "n3n", c3 / 2]],
        "switches": [],
    }


# Linear response

def test_ideal_ladder_is_butterworth():
    ladder = Ladder(ideal_parameters())
    poles = ladder.poles()
    for angle in (2 / 3, 1, 4 / 3):
        butterworth = WC * np.exp(1j * math.pi * angle)
        assert np.min(np.abs(poles - butterworth)) / WC < 1e-3

    assert ladder.cutoff() == pytest.approx(CUTOFF, rel=1e-3)
    assert ladder.cutoff(drop=10 * math.log10(2)) == pytest.approx(CUTOFF, rel=1e-4)

    # third-order stopband, 20 log10((f/fc)^3) below the passband
    assert ladder.gain_db(10e6)[0] - ladder.gain_db(2e9)[0] == pytest.approx(60.0, abs=0.01)


def test_residual_conductance_at_n1_lowers_the_gain():
    parameters = ideal_parameters()
    base = Ladder(parameters).gain_db(1e3)[0]

    # N1: G vin = (2 G + g) v with v1 = v2 = v3/2, so the gain falls by 2G/(2G + g)
    extra = 0.1 * G
    parameters["conductances"] = [["n1p", "0", extra], ["n1n", "0", extra]]
    loaded = Ladder(parameters).gain_db(1e3)[0]
    assert loaded - base == pytest.approx(20 * math.log10(2 * G / (2 * G + extra)), abs=1e-4)
    assert loaded - base == pytest.approx(-0.4238, abs=1e-3)


def test_trim_bit_adds_its_capacitor_only_when_closed():
    plain = ideal_parameters()
    trimmed = ideal_parameters()
    for side in ("p", "n"):
        trimmed["capacitors"].append([f"n3{side}", f"bottom{side}", 1e-12])
        trimmed["switches"].append([f"bottom{side}", 1, 1e4])
    frequencies = [50e6, 200e6, 600e6]

    # open, with no off capacitance the bit is not there
    assert Ladder(trimmed).response(frequencies) == pytest.approx(Ladder(plain).response(frequencies), rel=1e-9)

    # closed through 0.06 ohm, the same as 1 pF to ground a side
    trimmed["trim_code"] = 2
    plain["capacitors"] += [["n3p", "0", 1e-12], ["n3n", "0", 1e-12]]
    assert Ladder(trimmed).response(frequencies) == pytest.approx(Ladder(plain).response(frequencies), rel=1e-4)


# Transient against the linear response

def test_small_signal_transient_follows_the_response():
    ladder = Ladder(ideal_parameters())
    step = 250e-9 / 4096
    time = np.arange(4096) * step
    frequency = 60e6
    amplitude = 1e-3
    output = ladder.output(ladder.transient(amplitude * np.sin(2 * math.pi * frequency * time),
                                            step, settle_steps=4096))
    spectrum = 2 * np.abs(np.fft.rfft(output)) / len(output)
    measured = spectrum[round(frequency * 250e-9)] / amplitude
    assert measured == pytest.approx(abs(ladder.response(frequency)[0]), rel=2e-3)


# Parameter files

def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such parameter file"):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_file_fails():
    with pytest.raises(ModelError, match="not JSON"):
        model.load_parameters(CASES / "model_garbled.json")


@pytest.mark.parametrize("damage", ["no quarter gm", "text for a number", "trim code 8", "noise point"])
def test_damaged_parameters_fail(tmp_path, damage):
    parameters = copy.deepcopy(ideal_parameters())
    if damage == "no quarter gm":
        del parameters["units"]["quarter"]["gm"]
    elif damage == "text for a number":
        parameters["units"]["unit"]["cgg"] = "7f"
    elif damage == "trim code 8":
        parameters["trim_code"] = 8
    else:
        parameters["units"]["unit"]["noise"] = [[1e6, -1.0], [1e9, 1e-24]]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(ModelError):
        model.load_parameters(path)


def test_bench_outside_signoff_fails():
    completed = subprocess.run([sys.executable, "-m", "ladder.model_bench"], cwd=ROOT, capture_output=True,
                               text=True, timeout=60, env={"PATH": "/usr/bin:/bin"})
    assert completed.returncode != 0
    assert "SIGNOFF_DIR" in completed.stderr
    assert completed.stdout == ""


def test_jacobian_of_the_currents():
    parameters = ideal_parameters()
    terms = [[0, 0, 1e-6], [2, 0, 1e-4], [3, 0, 2e-3], [1, 1, -5e-5], [0, 2, 3e-5], [2, 1, 1e-4]]
    for name in ("unit", "buffer"):
        parameters["units"][name]["current_poly"] = terms
    ladder = Ladder(parameters)
    voltages = np.random.default_rng(1).uniform(-0.1, 0.1, len(ladder.nodes))
    _, jacobian = ladder.currents(voltages)
    delta = 1e-6
    for column in range(len(ladder.nodes)):
        shift = np.zeros(len(ladder.nodes))
        shift[column] = delta
        slope = (ladder.currents(voltages + shift)[0] - ladder.currents(voltages - shift)[0]) / (2 * delta)
        assert jacobian[:, column] == pytest.approx(slope, rel=1e-5, abs=1e-12)

    # at the trip point the Jacobian is the small-signal conductance
    _, at_trip = ladder.currents(np.zeros(len(ladder.nodes)))
    assert at_trip == pytest.approx(ladder.conductance, abs=1e-15)


# Long records

def test_level_at_interpolates_in_decibels():
    from ladder.model_records import ModelError as RecordsError, level_at

    # IM3 rises 2 dB a dB from -60 dBc at 10 mV, so -40 dBc is at 10^(20/40) x 10 mV
    levels = np.array([10e-3, 20e-3, 50e-3, 100e-3])
    products = [-60 + 40 * math.log10(level / 10e-3) for level in levels]
    assert level_at(levels, products) == pytest.approx(10e-3 * 10 ** 0.5, rel=1e-9)
    with pytest.raises(RecordsError, match="stays below"):
        level_at(levels[:2], products[:2])
    with pytest.raises(RecordsError, match="already"):
        level_at(levels[2:], [-30.0, -20.0])


def run_records(*arguments):
    return subprocess.run([sys.executable, "-m", "ladder.model_records", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_records_fail_on_a_garbled_or_missing_file(tmp_path):
    for path in (CASES / "model_garbled.json", tmp_path / "absent.json"):
        completed = run_records(str(path), "--out", str(tmp_path / "records"))
        assert completed.returncode != 0
        assert "model_records:" in completed.stderr
        assert not (tmp_path / "records" / "records.json").exists()


def test_record_outside_the_fitted_range_fails():
    parameters = ideal_parameters()
    for name in ("unit", "buffer"):
        parameters["units"][name]["current_poly"] = [[3, 0, 1e-4]]
        parameters["units"][name]["poly_range_v"] = 0.05
    ladder = Ladder(parameters)
    step = 250e-9 / 4096
    emf = 0.2 * np.sin(2 * math.pi * 60e6 * np.arange(2048) * step)
    with pytest.raises(ModelError, match="outside"):
        ladder.transient(emf, step)


def records_file(folder, corner, lower, upper, sum_lower, sum_upper):
    from ladder.model_records import LOWER_TONES, SPACING

    passband = [{"low_mhz": low / 1e6, "lower_dbc": lower - 10, "upper_dbc": upper - 10,
                 "sum_lower_dbc": sum_lower - 10, "sum_upper_dbc": sum_upper - 10,
                 "im3_dbc": max(lower, upper) - 10, "iip3_mv": 500.0} for low in LOWER_TONES]
    row = next(row for row in passband if row["low_mhz"] == 60)
    row.update(lower_dbc=lower, upper_dbc=upper, sum_lower_dbc=sum_lower, sum_upper_dbc=sum_upper,
               im3_dbc=max(lower, upper))
    assert SPACING == 4e6
    path = folder / corner / "records.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({
        "corner": corner, "rail_v": 0.878, "trim_code": 2, "passband": passband, "levels": [],
        "tone_at_minus_40_dbc_mv": 111.7, "noise_uv_rms": 104.6, "dynamic_range_db": 57.6,
        "power_mw": 11.9, "nsnr_db": 46.8}))
    return path


def test_summary_sets_each_product_beside_the_transistors(tmp_path):
    from tests.test_measure import IM3_TIME, two_tone, write_wrdata

    # the bench's products differ from the model's and among themselves
    bench = tmp_path / "im3"
    (bench / "tt").mkdir(parents=True)
    source, output = two_tone(IM3_TIME, -48.3, -51.2, sum_lower_dbc=-62.0, sum_upper_dbc=-67.0)
    write_wrdata(bench / "tt" / "im3.txt", "time", {"time": IM3_TIME, "vemf": source, "vdiff": output})
    paths = [records_file(tmp_path / "model", "tt", -48.2, -47.6, -60.4, -64.9),
             records_file(tmp_path / "model", "ss_cold_bcs", -39.7, -40.1, -50.0, -53.0)]

    completed = run_records("--summary", *map(str, paths), "--transistors", str(bench))
    assert completed.returncode == 0, completed.stderr
    # the first table holds the products
    first = completed.stdout.split("\n\n")[1]
    rows = {line.split()[0]: line for line in first.splitlines() if line.startswith(("tt ", "ss_"))}
    assert rows["tt"].split()[3:15] == ["-48.2", "/", "-48.3", "-47.6", "/", "-51.2",
                                        "-60.4", "/", "-62.0", "-64.9", "/", "-67.0"]
    assert rows["ss_cold_bcs"].split()[3:] == ["-39.7", "/", "not", "run", "-40.1", "/", "not", "run",
                                               "-50.0", "/", "not", "run", "-53.0", "/", "not", "run"]


def test_summary_of_records_without_sum_products_fails(tmp_path):
    path = records_file(tmp_path, "tt", -48.2, -47.6, -60.4, -64.9)
    records = json.loads(path.read_text())
    for row in records["passband"]:
        del row["sum_lower_dbc"]
    path.write_text(json.dumps(records))
    completed = run_records("--summary", str(path), "--transistors", str(tmp_path / "absent"))
    assert completed.returncode != 0
    assert "model_records:" in completed.stderr and "sum_lower_dbc" in completed.stderr


def test_summary_with_a_garbled_bench_record_fails(tmp_path):
    path = records_file(tmp_path / "model", "tt", -48.2, -47.6, -60.4, -64.9)
    (tmp_path / "im3" / "tt").mkdir(parents=True)
    (tmp_path / "im3" / "tt" / "im3.txt").write_text(" time vemf vdiff\n 0.0 1.0 2.0\n 1.0e-9 1.0 2.x\n")
    completed = run_records("--summary", str(path), "--transistors", str(tmp_path / "im3"))
    assert completed.returncode != 0
    assert "line 3: cannot parse" in completed.stderr
    assert completed.stdout == ""
