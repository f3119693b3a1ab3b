import os
import subprocess
import sys
from pathlib import Path

import pytest

from ladder import core_merged

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def run_bench(tmp_path, merged, netlist=CASE, **unset):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist))
    for name in unset:
        environment.pop(name, None)
    return subprocess.run([sys.executable, "-m", "ladder.core_merged", "--merged", str(merged)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def merge(tmp_path, source=CASE):
    merged = tmp_path / "merged.spice"
    subprocess.run([sys.executable, "layout/merge_fingers.py", str(source), str(merged)], cwd=ROOT,
                   check=True, capture_output=True)
    return merged


def test_fingers_are_counted_through_the_merge(tmp_path):
    drawn = core_merged.fingers(CASE)
    assert drawn["sg13_lv_nmos"] == (4, pytest.approx(4.55e-6))
    assert drawn["sg13_lv_pmos"] == (2, pytest.approx(5.6e-6))
    assert core_merged.same_fingers(drawn, core_merged.fingers(merge(tmp_path)))


def test_missing_merged_netlist_fails(tmp_path):
    completed = run_bench(tmp_path, tmp_path / "absent.spice")
    assert completed.returncode != 0
    assert "absent.spice is missing, so run make extracted" in completed.stderr
    assert completed.stdout == ""


def test_merged_netlist_of_another_layout_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(CASE.read_text().replace("X2 D1 G1 S1", "* dropped"))
    completed = run_bench(tmp_path, merge(tmp_path, other))
    assert completed.returncode != 0
    assert "does not hold the fingers" in completed.stderr
    assert completed.stdout == ""


def test_bench_outside_signoff_fails(tmp_path):
    completed = run_bench(tmp_path, merge(tmp_path), SIGNOFF_NETLIST=None)
    assert completed.returncode != 0
    assert "SIGNOFF_NETLIST not set" in completed.stderr
