"""Core wiring bench: the core with wire resistance extracted against its capacitance-only extraction."""

import math
import os
import re
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path


from ladder.ngspice import SimulationError, figures, run_deck
from ladder.measure import MeasurementError, ac_figures, read_ac

ROOT = Path(__file__).resolve().parent.parent
CAPACITANCE_ONLY = ROOT / "build" / "extracted" / "ladder_core.spice"
LAYOUT = ROOT / "build" / "layout" / "ladder_core.gds"
SOURCES = [ROOT / "cells" / name for name in ("ladder_core.sp", "transconductor.sp", "inverter.sp", "trim_bank.sp")]

# Fixed rail of each corner, near the pin that the tuning search reaches there
RAILS = {"tt": 0.87, "ss_cold": 0.96, "ff_hot": 0.83}
CODES = (2, 7)

# The supply wiring at the top of the pin window, where the core draws most
FULL_RAIL = {"ff_hot": (1.00, 7)}


# deck nodes of the core's supply ports
PORTS = {"VRAIL": "vrail", "VSS": "vss"}


class BenchError(Exception):
    pass


# Netlists

def device_lines(text, path):
    body = re.search(r"^\.subckt ladder_core\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"{path}: no subcircuit ladder_core")
    return [line.split() for line in body.group(0).splitlines()[1:-1] if line.startswith(("X", "x"))]


def census(text, path):
    """Count of devices by model, width and length, which wiring does not change."""
    count = Counter()
    for fields in device_lines(text, path):
        parameters = dict(word.split("=", 1) for word in fields if "=" in word)
        model = next((word for word in fields[1:] if "=" not in word and word.startswith(("sg13_", "cap_"))), None)
        if model is None or "l" not in parameters or "w" not in parameters:
            raise BenchError(f"{path}: unparsed device {' '.join(fields)}")
        count[model, parameters["w"], parameters["l"]] += 1
    if not count:
        raise BenchError(f"{path}: no devices in ladder_core")
    return count


def capacitance_only(path, rc_text, rc_path, sources):
    """The capacitance-only netlist, refused when missing, stale or not of the drawn core."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file; run make extracted")
    text = path.read_text()
    if re.search(r"^R", text, re.M):
        raise BenchError(f"{path} holds wire resistance, so an RC extraction overwrote it; "
                         f"run signoff extract signoff/ladder_core.toml ladder_core")
    newer = [str(source) for source in sources if Path(source).stat().st_mtime > path.stat().st_mtime]
    if newer:
        raise BenchError(f"{path} is older than {', '.join(newer)}; run make extracted")
    if census(text, path) != census(rc_text, rc_path):
        raise BenchError(f"{path} holds other devices than the RC extraction of the present layout; "
                         f"run make extracted")
    return path


def supply_terminals(text, path):
    """Nets of the RC netlist at a PMOS diffusion on VRAIL and an NMOS diffusion on VSS."""
    terminals = {"VRAIL": set(), "VSS": set()}
    for fields in device_lines(text, path):
        if len(fields) < 6:
            continue
        port = {"sg13_lv_pmos": "VRAIL", "sg13_lv_nmos": "VSS"}.get(fields[5])
        if port is None:
            continue
        for net in (fields[1], fields[3]):
            if net == port or net.startswith(port + "__"):
                terminals[port].add(net)
    for port, nets in terminals.items():
        if not nets:
            raise BenchError(f"{path}: no MOS diffusion on {port}")
    return terminals


def deck_node(net):
    return PORTS.get(net, "xcore." + net.lower())


# Operating point

def read_operating_point(path):
    """Node voltages of an op written by ngspice's write in ASCII."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasurementError(f"{path}: not an ASCII raw file") from None
    if points != 1:
        raise MeasurementError(f"{path}: {points} points, an operating point has 1")
    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) >= 3]
    tokens = " ".join(lines[values_at:]).split()
    if len(names) != count or len(tokens) != count + 1:
        raise MeasurementError(f"{path}: {count} variables, {len(names)} names and {len(tokens) - 1} values")
    try:
        values = [float(token) for token in tokens[1:]]
    except ValueError:
        raise MeasurementError(f"{path}: unparsed value") from None
    voltages = {}
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: {name} is not finite")
            voltages[match.group(1)] = value
    return voltages


def supply_drop(voltages, terminals):
    """Worst drop from the VRAIL port to a PMOS and worst rise from the VSS port to an NMOS, in V."""
    def at(net):
        node = deck_node(net)
        if node not in voltages:
            raise MeasurementError(f"no voltage of {node} in the operating point")
        return voltages[node]

    rail = at("VRAIL") - min(at(net) for net in terminals["VRAIL"])
    ground = max(at(net) for net in terminals["VSS"]) - at("VSS")
    return rail, ground


# Comparison

def differences(capacitance, resistance):
    """Cut-off (%) and gain (dB) of the RC extraction against the C-only one, for each code and the worst."""
    if sorted(capacitance) != sorted(resistance) or not capacitance:
        raise MeasurementError("the two extractions were not run at the same codes")
    result = {}
    for code in sorted(capacitance):
        reference, measured = capacitance[code], resistance[code]
        result[f"cutoff_diff_code{code}_pct"] = (measured["f3db_mhz"] / reference["f3db_mhz"] - 1) * 100
        result[f"gain_diff_code{code}_db"] = measured["gain_10m_db"] - reference["gain_10m_db"]
    result["cutoff_diff_pct"] = max(abs(result[f"cutoff_diff_code{code}_pct"]) for code in capacitance)
    result["gain_diff_db"] = max(abs(result[f"gain_diff_code{code}_db"]) for code in capacitance)
    return result


# Decks

def bits(code, high):
    return [high if code >> bit & 1 else 0.0 for bit in range(3)]


def deck(title, prefix, header, netlist, supply, steps):
    """Core at a fixed rail with the schematic output buffer as load; each step sets rail and code."""
    rail, code = steps[0][1], steps[0][2]
    trim = bits(code, supply)
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'output_buffer.sp'}",
        "",
        "* the buffer has a rail of its own, so that the core's current and drop are its own",
        f"vrail vrail 0 dc {rail}",
        f"vbuffer buffer_rail 0 dc {rail}",
        "vss vss 0 0",
        *[f"vtrim{bit} trim{bit} 0 dc {trim[bit]}" for bit in range(3)],
        "",
        "vsp srcp vcm dc 0 ac 0.5",
        "vsn srcn vcm dc 0 ac -0.5",
        "rsp srcp inp 50",
        "rsn srcn inn 50",
        "xcore vrail vss inp inn n3p n3n vcm trim0 trim1 trim2 ladder_core",
        "xbuffer buffer_rail vss n3p n3n outp outn output_buffer",
        "cloadp outp 0 0.5p",
        "cloadn outn 0 0.5p",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set filetype=ascii",
    ]
    for name, rail, code, analyses in steps:
        lines += [f"alter vrail dc={rail}", f"alter vbuffer dc={rail}"]
        lines += [f"alter vtrim{bit} dc={level}" for bit, level in enumerate(bits(code, supply))]
        if "op" in analyses:
            lines += [
                "op",
                "let current = -i(vrail)",
                f"echo \"figure {name}_current $&current\"",
                f"write {prefix}_{name}_op.raw",
            ]
        if "ac" in analyses:
            lines += [
                "ac dec 40 1meg 2g",
                "let vdiff = v(n3p) - v(n3n)",
                f"wrdata {prefix}_{name}_ac.txt vdiff",
            ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run(folder, name, text):
    started = time.monotonic()
    try:
        lines = run_deck(folder, name, text)
        values = figures(lines, folder / f"{name}.log")
    except SimulationError as error:
        raise BenchError(str(error)) from None
    print(f"core_wiring: {name}.sp ran in {time.monotonic() - started:.1f} s", file=sys.stderr)
    return values


def need(values, name, source):
    if name not in values or not math.isfinite(values[name]):
        raise BenchError(f"{source} gave no {name}")
    return values[name]


# The bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run it through signoff sim")
    return {name: os.environ[name] for name in names}


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    corner = settings["SIGNOFF_CORNER"]
    supply = float(settings["SIGNOFF_VDD"])
    if corner not in RAILS:
        raise BenchError(f"no fixed rail for corner {corner}")
    rail = RAILS[corner]

    rc_text = Path(netlist).read_text()
    terminals = supply_terminals(rc_text, netlist)
    reference = capacitance_only(CAPACITANCE_ONLY, rc_text, netlist, [LAYOUT, *SOURCES])

    # both extractions finger by finger, one ac sweep a code
    steps = [(f"code{code}", rail, code, ("op", "ac") if code == CODES[0] else ("ac",)) for code in CODES]
    full = [("full_rail", *FULL_RAIL[corner], ("op",))] if corner in FULL_RAIL else []
    capacitance_values = run(folder, "c", deck("core wiring, capacitance-only extraction", "c",
                                               header, reference, supply, steps))
    resistance_values = run(folder, "rc", deck("core wiring, RC extraction", "rc",
                                               header, netlist, supply, steps + full))

    figures = {"rail_v": rail}
    capacitance, resistance = {}, {}
    for code in CODES:
        capacitance[code] = ac_figures(*read_ac(folder / f"c_code{code}_ac.txt"))
        resistance[code] = ac_figures(*read_ac(folder / f"rc_code{code}_ac.txt"))
        for kind, results in (("c", capacitance), ("rc", resistance)):
            figures[f"cutoff_{kind}_code{code}_mhz"] = results[code]["f3db_mhz"]
            figures[f"gain_{kind}_code{code}_db"] = results[code]["gain_10m_db"]
            figures[f"atten_{kind}_code{code}_db"] = results[code]["atten_600m_db"]
    figures.update(differences(capacitance, resistance))

    # supply wiring at code 2 on the fixed rail, and at the top of the pin window
    first = f"code{CODES[0]}"
    figures["core_current_c_ma"] = need(capacitance_values, f"{first}_current", "the C-only deck") * 1e3
    points = [(first, "")]
    if full:
        points.append(("full_rail", "_full_rail"))
    for name, suffix in points:
        rail_drop, ground_rise = supply_drop(read_operating_point(folder / f"rc_{name}_op.raw"), terminals)
        figures[f"core_current{suffix or '_rc'}_ma"] = need(resistance_values, f"{name}_current", "the RC deck") * 1e3
        figures[f"vrail_drop{suffix}_mv"] = rail_drop * 1e3
        figures[f"vss_rise{suffix}_mv"] = ground_rise * 1e3
        figures[f"supply_drop{suffix}_mv"] = (rail_drop + ground_rise) * 1e3

    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"core_wiring: {error}")
