import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"
SCRIPT = ROOT / "layout" / "merge_fingers.py"

specification = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(specification)
specification.loader.exec_module(merge_fingers)


def run(source, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(output)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def merged_lines(tmp_path, text=None):
    source = CASE
    if text is not None:
        source = tmp_path / "case.spice"
        source.write_text(text)
    completed = run(source, tmp_path / "merged.spice")
    assert completed.returncode == 0, completed.stderr
    return completed.stdout, (tmp_path / "merged.spice").read_text().splitlines()


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            found[tuple(fields[1:6])] = dict(word.split("=") for word in fields[6:])
    return found


def capacitors(lines, prefix):
    return {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith(prefix)}


# Merging

def test_parallel_fingers_become_one_device_with_summed_junctions(tmp_path):
    printed, lines = merged_lines(tmp_path)
    found = devices(lines)
    assert printed.startswith("merge_fingers: 6 fingers into 3 devices")
    assert set(found) == {("D1", "G1", "S1", "VSS", "sg13_lv_nmos"),
                          ("D2", "D2", "VDD", "VDD", "sg13_lv_pmos"),
                          ("D2", "G2", "VSS", "VSS", "sg13_lv_nmos")}

    # the reversed finger's areas follow its diffusion nets
    three = found[("D1", "G1", "S1", "VSS", "sg13_lv_nmos")]
    assert three["ng"] == "3"
    assert float(three["w"]) == pytest.approx(4.2e-6)
    assert float(three["ad"]) == pytest.approx(0.798e-12)
    assert float(three["as"]) == pytest.approx(1.008e-12)
    assert float(three["pd"]) == pytest.approx(5.34e-6)
    assert float(three["ps"]) == pytest.approx(6.64e-6)
    assert three["pre_layout"] == "0"

    diode = found[("D2", "D2", "VDD", "VDD", "sg13_lv_pmos")]
    assert (diode["ng"], float(diode["as"]), float(diode["ps"])) == ("2", pytest.approx(1.484e-12),
                                                                   pytest.approx(9.46e-6))


def test_wiring_and_mims_pass_unchanged(tmp_path):
    _, lines = merged_lines(tmp_path)
    assert "Cw0 D1 VSS 1.5e-15" in lines
    assert "Cw1 D1 D2 0.4f" in lines
    assert "X6 D1 D2 cap_cmim l=10u w=10u" in lines
    assert lines[-1] == ".ends"


# Fringe: cfrw (2e-16 NMOS, 1e-16 PMOS) times w + dwq (-10 nm NMOS, +15 nm
# PMOS) for every finger but one, on each side

def test_missing_fringe_is_put_back_on_both_sides(tmp_path):
    printed, lines = merged_lines(tmp_path)
    fringe = capacitors(lines, "Cfringe")

    # the diode's drain side is shorted and the single finger lost nothing
    assert fringe == {
        ("G1", "D1"): pytest.approx(2 * 2e-16 * 1.39, rel=1e-5),
        ("G1", "S1"): pytest.approx(2 * 2e-16 * 1.39, rel=1e-5),
        ("D2", "VDD"): pytest.approx(1e-16 * 2.815, rel=1e-5),
    }
    assert "0.001393 pF of gate fringe" in printed


def test_fringe_grows_with_the_finger_count(tmp_path):
    text = CASE.read_text().replace("X2 D1", "X7 D1 G1 S1 VSS sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p "
                                    "ps=1.78u w=1.4u l=0.2u pre_layout=0\nX2 D1")
    _, lines = merged_lines(tmp_path, text)
    assert capacitors(lines, "Cfringe")[("G1", "D1")] == pytest.approx(3 * 2e-16 * 1.39, rel=1e-5)


# Against the kit's model: Magic's fingers and the merged netlist must load
# every port alike, seen from the gate, at any bias

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
PORTS = ("D1", "G1", "S1", "D2", "G2", "VDD", "VSS")
BIASES = {"D1": 0.9, "G1": 0.7, "S1": 0.0, "D2": 0.6, "G2": 1.2, "VDD": 1.2, "VSS": 0.0}


def loading_deck(fingers, merged, excited):
    lines = ["fingers against the merged netlist",
             f".lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_tt",
             f".lib {KIT / 'models' / 'cornerCAP.lib'} cap_typ",
             ".temp 27", *fingers, *merged]
    for copy in ("full", "merged"):
        for port in PORTS:
            lines.append(f"v{copy}_{port} {copy}_{port} 0 dc {BIASES[port]} ac {1 if port == excited else 0}")
        lines.append(f"x{copy} " + " ".join(f"{copy}_{port}" for port in PORTS) + f" {copy}")
    measured = " ".join(f"i(v{copy}_{port})" for copy in ("full", "merged") for port in ("G1", "G2"))
    return "\n".join(lines + [".control", "ac lin 1 1meg 1meg", "set wr_singlescale",
                              f"wrdata currents.txt {measured}", ".endc", ".end"]) + "\n"


def test_merged_netlist_loads_the_gates_as_the_fingers_do(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert (KIT / "osdi" / "psp103.osdi").is_file(), f"no PSP model under {KIT}"
    _, merged = merged_lines(tmp_path)
    fingers = CASE.read_text().replace(".subckt fingers", ".subckt full").splitlines()
    merged = [line.replace(".subckt fingers", ".subckt merged") for line in merged]
    (tmp_path / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {KIT / 'osdi' / 'psp103.osdi'}\n")

    omega = 2 * np.pi * 1e6
    for port in PORTS:
        (tmp_path / "loading.sp").write_text(loading_deck(fingers, merged, port))
        completed = subprocess.run(["ngspice", "-b", "loading.sp"], cwd=tmp_path, capture_output=True,
                                   text=True, timeout=60)
        assert completed.returncode == 0 and not re.search(r"error", completed.stdout, re.I), completed.stdout
        row = np.loadtxt(tmp_path / "currents.txt")

        # wrdata writes the frequency, then real and imaginary columns
        current = row[1::2] + 1j * row[2::2]
        full, merged_current = current[:2] / omega, current[2:] / omega
        assert np.max(np.abs(full.imag - merged_current.imag)) < 0.5e-18, port

    # and without the fringe capacitors they differ by the fringe itself
    bare = [line for line in merged if not line.startswith("Cfringe")]
    (tmp_path / "loading.sp").write_text(loading_deck(fingers, bare, "S1"))
    subprocess.run(["ngspice", "-b", "loading.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    row = np.loadtxt(tmp_path / "currents.txt")
    missing = (row[2] - row[6]) / omega
    assert abs(missing) == pytest.approx(2 * 2e-16 * 1.39, rel=0.01)


# Refusals

@pytest.mark.parametrize("old, new, message", [
    ("w=1.4u l=0.2u pre_layout=0\nX1", "w=1.4u l=0.2u pre_layout=0 stray\nX1", "unparsed parameter 'stray'"),
    ("ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.2u pre_layout=0\nX1",
     "ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4x l=0.2u pre_layout=0\nX1", "unparsed value '1.4x'"),
    ("X5 D2 G2 VSS VSS sg13_lv_nmos ad=66.5f", "X5 D2 G2 VSS VSS sg13_lv_nmos ng=2 ad=66.5f", "already has ng=2"),
    ("X5 D2 G2 VSS VSS sg13_lv_nmos ad=66.5f pd=0.73u", "X5 D2 G2 VSS VSS sg13_lv_nmos ad=66.5f", "X5 has no pd"),
    ("X5 D2 G2 VSS VSS sg13_lv_nmos", "X5 D2 G2 VSS VSS sg13_hv_nmos", "no gate fringe known for sg13_hv_nmos"),
    ("X5 D2 G2 VSS VSS sg13_lv_nmos", "X5 D2 G2 VSS sg13_lv_nmos", "unparsed device line"),
    ("w=0.35u l=0.2u pre_layout=0", "w=0.35u l=0.2u pre_layout=0 rfmode=1", "rfmode changes the gate fringe"),
    ("w=0.35u l=0.2u pre_layout=0", "w=0.35u l=0.2u\n+ pre_layout=0", "continuation lines are not read"),
    (".subckt fingers", "* no subcircuit", "no .subckt"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    text = CASE.read_text()
    assert old in text
    source = tmp_path / "garbled.spice"
    source.write_text(text.replace(old, new, 1))
    completed = run(source, tmp_path / "merged.spice")
    assert completed.returncode != 0
    assert message in completed.stderr
    assert not (tmp_path / "merged.spice").exists()


def test_missing_netlist_fails(tmp_path):
    completed = run(tmp_path / "absent.spice", tmp_path / "merged.spice")
    assert completed.returncode != 0
    assert "absent.spice" in completed.stderr


def test_merge_returns_the_restored_fringe():
    others, merged, fingers, restored = merge_fingers.merge(CASE.read_text().splitlines())
    assert fingers == 6
    assert restored == pytest.approx(4 * 2e-16 * 1.39 + 1e-16 * 2.815, rel=1e-5)
    assert sum(line.startswith("XM") for line in merged) == 3
