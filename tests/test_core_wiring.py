"""Measurements of the core wiring bench."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from ladder import core_wiring
from ladder.core_wiring import BenchError, MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RC = CASES / "core_wiring_rc.spice"
C_ONLY = CASES / "core_wiring_c.spice"
OPERATING_POINT = CASES / "core_wiring_op.txt"


def response(f3db_mhz, gain_db):
    return {"f3db_mhz": f3db_mhz, "gain_10m_db": gain_db, "atten_600m_db": 25.0}


# Comparison

@pytest.mark.parametrize("worst", [2, 7])
def test_differences_take_the_worse_code(worst):
    other = 7 if worst == 2 else 2
    capacitance = {2: response(200.0, -1.0), 7: response(100.0, -1.0)}
    resistance = {worst: response(200.0 * 0.97 if worst == 2 else 100.0 * 0.97, -0.8),
                  other: response(200.0 * 1.004 if other == 2 else 100.0 * 1.004, -1.02)}
    result = core_wiring.differences(capacitance, resistance)

    assert result[f"cutoff_diff_code{worst}_pct"] == pytest.approx(-3.0)
    assert result[f"cutoff_diff_code{other}_pct"] == pytest.approx(0.4)
    assert result[f"gain_diff_code{worst}_db"] == pytest.approx(0.2)
    assert result[f"gain_diff_code{other}_db"] == pytest.approx(-0.02)
    assert result["cutoff_diff_pct"] == pytest.approx(3.0)
    assert result["gain_diff_db"] == pytest.approx(0.2)


def test_differences_need_the_same_codes():
    with pytest.raises(MeasurementError, match="same codes"):
        core_wiring.differences({2: response(200, -1)}, {7: response(200, -1)})


def test_trim_bits_start_at_trim0():
    assert core_wiring.bits(2, 1.2) == [0.0, 1.2, 0.0]
    assert core_wiring.bits(1, 1.2) == [1.2, 0.0, 0.0]
    assert core_wiring.bits(7, 1.32) == [1.32, 1.32, 1.32]


# Supply drop

def test_supply_terminals_are_mos_diffusions_on_the_ports():
    terminals = core_wiring.supply_terminals(RC.read_text(), RC)
    assert terminals == {"VRAIL": {"VRAIL__label0xt1", "VRAIL__label0xt2"},
                         "VSS": {"VSS__label1xt1", "VSS__label1xt2"}}


def test_operating_point_known_file():
    voltages = core_wiring.read_operating_point(OPERATING_POINT)
    assert voltages["vrail"] == pytest.approx(0.87)
    assert voltages["xcore.vss__label1xt1"] == pytest.approx(0.012)
    assert "vrail" in voltages and len(voltages) == 7


@pytest.mark.parametrize("swap", [False, True])
def test_supply_drop_takes_the_worst_device(swap):
    voltages = core_wiring.read_operating_point(OPERATING_POINT)
    terminals = core_wiring.supply_terminals(RC.read_text(), RC)
    if swap:
        for first, second in (("xcore.vrail__label0xt1", "xcore.vrail__label0xt2"),
                              ("xcore.vss__label1xt1", "xcore.vss__label1xt2")):
            voltages[first], voltages[second] = voltages[second], voltages[first]
    rail, ground = core_wiring.supply_drop(voltages, terminals)

    assert rail == pytest.approx(0.025)
    assert ground == pytest.approx(0.012)


def test_supply_drop_needs_every_terminal():
    voltages = core_wiring.read_operating_point(OPERATING_POINT)
    del voltages["xcore.vrail__label0xt2"]
    terminals = core_wiring.supply_terminals(RC.read_text(), RC)
    with pytest.raises(MeasurementError, match="vrail__label0xt2"):
        core_wiring.supply_drop(voltages, terminals)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        core_wiring.read_operating_point(tmp_path / "absent.raw")


@pytest.mark.parametrize("damage", ["cut", "text", "two points", "not raw"])
def test_garbled_operating_point_fails(tmp_path, damage):
    text = OPERATING_POINT.read_text()
    if damage == "cut":
        text = text.rsplit("\t", 2)[0]
    elif damage == "text":
        text = text.replace("8.450000000000000e-01", "8.45e-01x")
    elif damage == "two points":
        text = text.replace("No. Points: 1", "No. Points: 2")
    else:
        text = "core_ma = 7.4\n"
    path = tmp_path / "op.raw"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        core_wiring.read_operating_point(path)


def test_netlist_without_the_core_fails():
    with pytest.raises(BenchError, match="no subcircuit ladder_core"):
        core_wiring.supply_terminals("* nothing here\n", "empty.spice")


# The capacitance-only netlist

def fresh_copy(tmp_path, text=None):
    layout = tmp_path / "ladder_core.gds"
    layout.write_text("layout")
    path = tmp_path / "ladder_core.spice"
    path.write_text(C_ONLY.read_text() if text is None else text)
    os.utime(layout, (1000, 1000))
    os.utime(path, (2000, 2000))
    return path, layout


def test_fresh_capacitance_only_netlist_passes(tmp_path):
    path, layout = fresh_copy(tmp_path)
    assert core_wiring.capacitance_only(path, RC.read_text(), RC, [layout]) == path


def test_missing_capacitance_only_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        core_wiring.capacitance_only(tmp_path / "ladder_core.spice", RC.read_text(), RC, [])


def test_stale_capacitance_only_netlist_fails(tmp_path):
    path, layout = fresh_copy(tmp_path)
    os.utime(layout, (3000, 3000))
    with pytest.raises(BenchError, match="older than"):
        core_wiring.capacitance_only(path, RC.read_text(), RC, [layout])


def test_rc_netlist_in_place_of_the_capacitance_only_one_fails(tmp_path):
    path, layout = fresh_copy(tmp_path, RC.read_text())
    with pytest.raises(BenchError, match="wire resistance"):
        core_wiring.capacitance_only(path, RC.read_text(), RC, [layout])


def test_other_devices_fail(tmp_path):
    path, layout = fresh_copy(tmp_path, C_ONLY.read_text().replace("w=10u", "w=8u"))
    with pytest.raises(BenchError, match="other devices"):
        core_wiring.capacitance_only(path, RC.read_text(), RC, [layout])


def test_bench_outside_signoff_fails():
    completed = subprocess.run([sys.executable, "-m", "ladder.core_wiring"], cwd=ROOT, capture_output=True,
                               text=True, timeout=60, env={"PATH": "/usr/bin:/bin"})
    assert completed.returncode != 0
    assert "SIGNOFF_DIR" in completed.stderr
    assert completed.stdout == ""
