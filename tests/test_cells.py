"""Finger counts of the transconductors, read from the cells."""

import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"

FULL = {"na": 80, "nb": 28, "nc": 26}
HALF = {"na": 40, "nb": 14, "nc": 13}


def subcircuit_parameters(name):
    text = (CELLS / "transconductor.sp").read_text()
    body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    assert body, f"no subcircuit {name}"
    return {key: int(value) for key, value in re.findall(r"\b(n[abcn])=(\d+)", body.group(0))}


def instances(cell):
    found = {}
    for line in (CELLS / f"{cell}.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1].startswith("transconductor"):
            found[fields[0]] = fields[-1]
    return found


def test_full_and_half_cells():
    full = subcircuit_parameters("transconductor_full")
    half = subcircuit_parameters("transconductor_half")
    assert {key: full[key] for key in FULL} == FULL
    assert {key: half[key] for key in HALF} == HALF
    assert half["nn"] * 2 == full["nn"]


def test_ratios_of_gm_b_and_gm_c():
    for name in ("transconductor_full", "transconductor_half"):
        counts = subcircuit_parameters(name)
        assert counts["nb"] / counts["na"] == pytest.approx(0.350)
        assert counts["nc"] / counts["na"] == pytest.approx(0.325)


def test_ladder_uses_half_cells_on_the_n3_side_only():
    cells = instances("ladder_core")
    assert len(cells) == 7
    half = sorted(name for name, kind in cells.items() if kind == "transconductor_half")
    assert half == ["xg32", "xt3"]
    assert all(kind in ("transconductor_full", "transconductor_half") for kind in cells.values())


def test_negative_resistance_step_is_fine():
    unit = re.search(r"^\.subckt inverter .*wn=(\S+)u", (CELLS / "inverter.sp").read_text(), re.M)
    fine = re.search(r"^xnp .* wn=(\S+)u", (CELLS / "transconductor.sp").read_text(), re.M)
    step = float(fine.group(1)) / float(unit.group(1)) / FULL["na"]
    assert step <= 0.006


def test_no_multiplier_on_own_subcircuits():
    for path in CELLS.glob("*.sp"):
        for line in path.read_text().splitlines():
            if line.lower().startswith("x"):
                assert not re.search(r"\bm\s*=", line), f"{path.name}: {line}"
