"""Merged core netlist against Magic's full one, core alone at a fixed rail."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path


from ladder.ngspice import SimulationError, run_deck
from ladder.measure import MeasurementError, ac_figures, read_ac

ROOT = Path(__file__).resolve().parent.parent
MERGED = ROOT / "build" / "extracted" / "ladder_core_merged.spice"
RAIL = 0.95
CODES = (5, 2)

# ngspice reports most failures in its log and still exits 0
MOS = re.compile(r"^X\S+\s+(?:\S+\s+){4}(sg13_lv_\S+)\s(.*)$", re.I)


class BenchError(Exception):
    pass


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise BenchError(f"unparsed value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def fingers(path):
    """Finger count and total width of each MOS model in a netlist."""
    totals = {}
    for line in path.read_text().splitlines():
        match = MOS.match(line)
        if not match:
            continue
        parameters = dict(word.split("=", 1) for word in match.group(2).split() if "=" in word)
        if "w" not in parameters:
            raise BenchError(f"{path}: a device without w: {line}")
        count, width = totals.get(match.group(1), (0, 0.0))
        totals[match.group(1)] = (count + int(parameters.get("ng", "1")), width + spice_number(parameters["w"]))
    return totals


def same_fingers(drawn, merged):
    return drawn.keys() == merged.keys() and all(
        drawn[model][0] == merged[model][0] and math.isclose(drawn[model][1], merged[model][1], rel_tol=1e-6)
        for model in drawn)


# source, load and rail of the core_ac bench, at a given trim code
def deck(header, netlist, code):
    bits = [f"vtrim{bit} trim{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(3)]
    return "\n".join([
        f"ladder_core alone, trim code {code}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'output_buffer.sp'}",
        "",
        f"vrail vrail 0 dc {RAIL}",
        "vss vss 0 0",
        *bits,
        "",
        "vsp srcp vcm dc 0 ac 0.5",
        "vsn srcn vcm dc 0 ac -0.5",
        "rsp srcp inp 50",
        "rsn srcn inn 50",
        "xcore vrail vss inp inn n3p n3n vcm trim0 trim1 trim2 ladder_core",
        "xbuffer vrail vss n3p n3n outp outn output_buffer",
        "cloadp outp 0 0.5p",
        "cloadn outn 0 0.5p",
        "",
        ".control",
        "op",
        "ac dec 200 1meg 2g",
        "let vdiff = v(n3p) - v(n3n)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata core_ac.txt vdiff",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(folder, name, text):
    run = folder / name
    run.mkdir(exist_ok=True)
    try:
        run_deck(run, "core", text)
    except SimulationError as error:
        raise BenchError(f"{name}: {error}") from None
    return ac_figures(*read_ac(run / "core_ac.txt"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--merged", type=Path, default=MERGED,
                        help=f"merged netlist (default {MERGED.relative_to(ROOT)})")
    merged_path = parser.parse_args().merged

    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run it through signoff sim")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, full = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])

    if not merged_path.is_file():
        raise BenchError(f"{merged_path} is missing, so run make extracted")

    # a merged netlist from another layout would compare as a design change
    drawn, merged = fingers(full), fingers(merged_path)
    if not drawn or not same_fingers(drawn, merged):
        raise BenchError(f"{merged_path} does not hold the fingers of {full} "
                         f"({merged} against {drawn}), so run make extracted")

    printed = {}
    for code in CODES:
        results = {kind: simulate(folder, f"{kind}_code{code}", deck(header, path, code))
                   for kind, path in (("full", full), ("merged", merged_path))}
        cutoff = (results["merged"]["f3db_mhz"] / results["full"]["f3db_mhz"] - 1) * 100
        attenuation = results["merged"]["atten_600m_db"] - results["full"]["atten_600m_db"]
        suffix = f"_code{code}"
        printed.update({
            "full_f3db_mhz" + suffix: results["full"]["f3db_mhz"],
            "merged_f3db_mhz" + suffix: results["merged"]["f3db_mhz"],
            "f3db_diff_pct" + suffix: cutoff,
            "full_atten_600m_db" + suffix: results["full"]["atten_600m_db"],
            "merged_atten_600m_db" + suffix: results["merged"]["atten_600m_db"],
            "atten_600m_diff_db" + suffix: attenuation,
            "gain_10m_diff_db" + suffix: results["merged"]["gain_10m_db"] - results["full"]["gain_10m_db"],
        })

    # magnitudes for the rows, the worse of the codes
    printed["f3db_diff_abs_pct"] = max(abs(printed[f"f3db_diff_pct_code{code}"]) for code in CODES)
    printed["atten_600m_diff_abs_db"] = max(abs(printed[f"atten_600m_diff_db_code{code}"]) for code in CODES)

    for name, value in printed.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"core_merged: {error}")
