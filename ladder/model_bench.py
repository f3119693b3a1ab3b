"""Model bench: the top level with the extracted core, block testbenches, and the model beside it."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from host.calibration import butterworth, typical_response
from ladder.measure import MeasurementError, ac_figures, read_ac, read_wrdata
from ladder.model import GROUND, Ladder, ModelError, figures
from ladder.ngspice import SimulationError, figures as log_figures, run_deck

ROOT = Path(__file__).resolve().parent.parent
MEASURE_FREQUENCY = 10e6
SWEEP = 0.25
SWEEP_STEP = 0.01
POLYNOMIAL_ORDER = 9
SWITCH_FINGERS = 25
SWITCH_WIDTH_UM = 10.0 * SWITCH_FINGERS

# the pilot's fundamental and the odd harmonics around the cut-off
PILOT_HZ = 19.2e6
PILOT_HARMONICS = (3, 5, 7, 9, 11, 13, 15)


# net names of the extracted core as model nodes
CORE_NETS = {"INP": "inp", "INN": "inn", "VCM": "vcm", "OUTP": "n3p", "OUTN": "n3n",
             "n1p": "n1p", "n1n": "n1n", "n2p": "n2p", "n2n": "n2n",
             "VSS": GROUND, "VRAIL": GROUND, "TRIM0": GROUND, "TRIM1": GROUND, "TRIM2": GROUND}


class BenchError(Exception):
    pass


# Decks

def expand(path, seen, skip):
    """Deck text with its .include lines replaced by the files, each file once."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line)
            continue
        name = match.group(1).strip("'\"")
        target = next((candidate for candidate in (path.parent / name, ROOT / name) if candidate.is_file()), None)
        if target is None:
            raise BenchError(f"{path}: cannot find the included {name}")
        target = target.resolve()
        if target in seen or target.name in skip:
            continue
        seen.add(target)
        lines += expand(target, seen, skip)
    return lines


def top_deck(header, netlist):
    """Top level around the extracted core, the ac bench's source and load and the tuning search."""
    seen = set()
    cells = expand(ROOT / "cells" / "maeladderfilter.sp", seen, {"ladder_core.sp"})
    fixture = expand(ROOT / "benches" / "fixture.sp", seen, set())
    search = expand(ROOT / "benches" / "tune.sp", seen, set())
    return "\n".join([
        "model bench, top level with the extracted core",
        f".include {header}",
        f".include {netlist}",
        *cells,
        *fixture,
        "vsp srcp vcm dc 0 ac 0.5",
        "vsn srcn vcm dc 0 ac -0.5",
        "rsp srcp inp 50",
        "rsn srcn inn 50",
        "",
        "* the default KLU solver breaks .noise",
        ".option sparse",
        *search,
        ".control",
        "op",
        "let rail_v = v(vrail)",
        "let trip_v = v(vcm)",
        "let supply_v = v(vdd)",
        "let power_mw = -i(vdd)*v(vdd)*1000",
        "echo \"figure rail_v $&rail_v\"",
        "echo \"figure trip_v $&trip_v\"",
        "echo \"figure supply_v $&supply_v\"",
        "echo \"figure power_mw $&power_mw\"",
        "echo \"figure trim_code $trim_code\"",
        "ac dec 200 1meg 2g",
        "let vdiff = v(outp) - v(outn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata top_ac.txt vdiff",
        "ac lin 1 50meg 50meg",
        "let noise_gain = mag(v(outp) - v(outn))",
        "set noise_gain_v = $&noise_gain",
        "noise v(outp,outn) vsp lin 1 50meg 50meg",
        "let inoise_50m_nv = onoise_spectrum/$noise_gain_v*1e9",
        "echo \"figure inoise_50m_nv $&inoise_50m_nv\"",
        ".endc",
        ".end",
    ]) + "\n"


# Each unit is measured as the inverter of a full cell that uses it (gm_a and
# gm_n) and scaled to one finger. A single finger carries about twice the
# drain junction of a finger inside a multi-finger device, and 15% more gate
# edge capacitance, so it would overstate every node. The core's units run
# with pre_layout=0, as its extracted devices do: the kit then drops the
# overlap and fringe that it adds to schematic devices in place of wiring,
# about a quarter of a unit's gate capacitance. The buffer stays schematic.
UNITS = {
    "unit": (80, "inverter_drawn", ""),
    "quarter": (10, "inverter_drawn", " wn=0.35u wp=0.7u"),
    "buffer": (80, "inverter", ""),
    "buffer_quarter": (10, "inverter", " wn=0.35u wp=0.7u"),
}


def drawn_inverter():
    """cells/inverter.sp as the extracted core simulates it."""
    text = (ROOT / "cells" / "inverter.sp").read_text()
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".subckt inverter "):
            line = line.replace("inverter", "inverter_drawn", 1)
        elif line.lower().startswith(".ends"):
            line = ".ends inverter_drawn"
        elif line.lower().startswith("xm"):
            line = line.split(";")[0].rstrip() + " pre_layout=0"
        lines.append(line)
    if sum("pre_layout=0" in line for line in lines) != 2:
        raise BenchError("cells/inverter.sp: expected one NMOS and one PMOS")
    return lines


def unit_deck(header, rail):
    """Unit and quarter-width inverters held at the unit's trip point on the tuned rail."""
    lines = [
        "model bench, unit inverters at the tuned rail",
        f".include {header}",
        f".include {ROOT / 'cells' / 'inverter.sp'}",
        *drawn_inverter(),
        f"vrail urail 0 {rail:.6f}",
        "",
        "* trip point of the unit; the large capacitor keeps the replica's noise off the hold",
        "xreplica trip trip urail 0 inverter",
        "ctrip trip 0 1",
        "ehold hold 0 trip 0 1",
    ]
    for name, (fingers, cell, size) in UNITS.items():
        size = f"{cell} ng={fingers}{size}"
        lines += [
            "",
            f"* {name}: gate driven, drain held",
            f"xg_{name} g_{name} gd_{name} urail 0 {size}",
            f"vg_{name} g_{name} hold dc 0 ac 1",
            f"vgd_{name} gd_{name} hold 0",
            f"hnoise_{name} noise_{name} 0 vgd_{name} 1",
            "",
            f"* {name}: drain driven, gate held",
            f"xd_{name} dg_{name} d_{name} urail 0 {size}",
            f"vdg_{name} dg_{name} hold 0",
            f"vd_{name} d_{name} hold dc 0 ac 1",
            "",
            f"* {name}: DC sweep of gate and drain",
            f"xs_{name} sg_{name} sd_{name} urail 0 {size}",
            f"vsg_{name} sg_{name} hold 0",
            f"vsd_{name} sd_{name} hold 0",
        ]
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let trip_v = v(trip)",
        "echo \"figure unit_trip_v $&trip_v\"",
        f"ac lin 1 {MEASURE_FREQUENCY:g} {MEASURE_FREQUENCY:g}",
    ]
    for name in UNITS:
        # currents into the device terminals, port 1 the gate and port 2 the drain
        control += [
            f"let y11 = -i(vg_{name})",
            f"let y21 = -i(vgd_{name})",
            f"let y12 = -i(vdg_{name})",
            f"let y22 = -i(vd_{name})",
            f"wrdata unit_{name}_y.txt y11 y21 y12 y22",
        ]
    for number, name in enumerate(UNITS):
        control += [
            f"noise v(noise_{name}) vg_{name} dec 10 1meg 2g",
            f"setplot noise{2 * number + 1}",
            f"wrdata unit_{name}_noise.txt onoise_spectrum",
        ]
    for name in UNITS:
        control += [
            f"dc vsg_{name} {-SWEEP} {SWEEP} {SWEEP_STEP} vsd_{name} {-SWEEP} {SWEEP} {SWEEP_STEP}",
            f"let drain = -i(vsd_{name})",
            f"wrdata unit_{name}_dc.txt drain",
        ]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def switch_deck(header, supply, mims):
    """A trim switch of 10 um fingers, on and off, and one MIM of every size in the core.

    The switch has the fingers of the switch under an N2 unit, so that its
    drain junction per finger is that of the drawn switches (one finger alone
    has about half as much again).
    """
    width = f"w={SWITCH_WIDTH_UM:g}u l=0.13u ng={SWITCH_FINGERS}"
    lines = [
        "model bench, trim switch and MIMs",
        f".include {header}",
        "",
        "* switch on, gate at the supply as the trim pins are",
        f"xon don gon 0 0 sg13_lv_nmos {width} pre_layout=0",
        f"vgon gon 0 {supply:.6f}",
        "vdon don 0 dc 0 ac 1",
        "",
        "* switch off",
        f"xoff doff 0 0 0 sg13_lv_nmos {width} pre_layout=0",
        "vdoff doff 0 dc 0 ac 1",
    ]
    for number, (length, width) in enumerate(mims):
        lines += [f"xmim{number} mim{number} 0 cap_cmim l={length} w={width}",
                  f"vmim{number} mim{number} 0 dc 0 ac 1"]
    names = ["yon", "yoff"] + [f"ymim{number}" for number in range(len(mims))]
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin 1 {MEASURE_FREQUENCY:g} {MEASURE_FREQUENCY:g}",
        "let yon = -i(vdon)",
        "let yoff = -i(vdoff)",
        *[f"let ymim{number} = -i(vmim{number})" for number in range(len(mims))],
        f"wrdata switch_y.txt {' '.join(names)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


def run(folder, name, text):
    try:
        return log_figures(run_deck(folder, name, text), folder / f"{name}.log")
    except SimulationError as error:
        raise BenchError(str(error)) from None


def need(values, name, source):
    if name not in values or not math.isfinite(values[name]):
        raise BenchError(f"{source} gave no {name}")
    return values[name]


# Extracted netlist

def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([fpnumk]?)", text)
    if not match:
        raise BenchError(f"unparsed value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def core_node(net, line, bottoms=()):
    if net in CORE_NETS:
        return CORE_NETS[net]
    if net in bottoms:
        return net
    raise BenchError(f"net {net} of the extracted core has no node in the model: {line}")


def trim_switches(lines):
    """Each trim switch's bottom plate net, trim bit and width (um), from the switches themselves.

    The extraction names a unit's bottom plate after the schematic only where
    the match is unambiguous, so a bottom plate is known as the net between a
    TRIM-gated switch and a MIM rather than by its name.
    """
    switches = []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or fields[0][0].upper() != "X" or not fields[5].startswith("sg13_lv_"):
            continue
        if not fields[2].startswith("TRIM"):
            continue
        parameters = dict(word.split("=", 1) for word in fields[6:])
        diffusions = [fields[1], fields[3]]
        if "VSS" not in diffusions or fields[4] != "VSS":
            raise BenchError(f"trim switch not between its bottom plate and VSS: {line}")
        diffusions.remove("VSS")
        bottom = diffusions[0]
        if bottom in CORE_NETS:
            raise BenchError(f"trim switch drain on a core node: {line}")
        switches.append((bottom, int(fields[2][-1]), spice_number(parameters["w"]) * 1e6))
    return switches


def read_core(path):
    """Wiring capacitors, MIMs (node, node, l, w) and trim switches (bottom, bit, width um) of ladder_core."""
    text = Path(path).read_text()
    body = re.search(r"^\.subckt ladder_core\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"{path}: no subcircuit ladder_core")
    lines = body.group(0).splitlines()[1:-1]
    switches = trim_switches(lines)
    bottoms = {bottom for bottom, _, _ in switches}
    if len(bottoms) != len(switches):
        raise BenchError(f"{path}: two trim switches share a bottom plate")
    wiring, mims = [], []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].upper()
        if kind == "C":
            wiring.append((core_node(fields[1], line, bottoms), core_node(fields[2], line, bottoms),
                           spice_number(fields[3])))
        elif kind == "X" and "cap_cmim" in fields:
            parameters = dict(word.split("=", 1) for word in fields[4:])
            mims.append((core_node(fields[1], line, bottoms), core_node(fields[2], line, bottoms),
                         parameters["l"], parameters["w"]))
        elif kind == "X" and len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            continue
        else:
            raise BenchError(f"{path}: unparsed line {line!r}")
    if not wiring or not mims or len(switches) != 42:
        raise BenchError(f"{path}: found {len(wiring)} wiring capacitors, {len(mims)} MIMs and "
                         f"{len(switches)} trim switches, where 42 are drawn (one under each unit)")
    return wiring, mims, switches


def schematic_wire_loads():
    """Estimated wire loads that the schematic buffer and top level still carry."""
    loads = []
    for cell, nets in (("output_buffer", {"OUTP": "outp", "OUTN": "outn", "INP": "n3p", "INN": "n3n"}),
                       ("maeladderfilter", {"n3p": "n3p", "n3n": "n3n", "VRAIL": GROUND})):
        for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
            fields = line.split()
            if fields and fields[0][0].lower() == "c" and len(fields) >= 4:
                a, b = (nets.get(net, GROUND if net in ("VSS", "0") else None) for net in fields[1:3])
                if a is None or b is None:
                    raise BenchError(f"cells/{cell}.sp: wire load on an unknown net: {line}")
                if a != b:
                    loads.append((a, b, spice_number(fields[3])))
    return loads


# Block results

def read_single(path, names):
    """Complex vectors of a one-point ac written by wrdata, two columns each."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]) or lines[0][0] != "frequency":
        raise BenchError(f"{path}: expected a header and one point")
    try:
        row = [float(field) for field in lines[1]]
    except ValueError:
        raise BenchError(f"{path}: unparsed data") from None
    values = {}
    for name in names:
        columns = [number for number, header in enumerate(lines[0]) if header == name]
        if len(columns) != 2:
            raise BenchError(f"{path}: no complex vector {name}")
        values[name] = complex(row[columns[0]], row[columns[1]])
    return values


def fit_polynomial(path, order):
    """Drain current of the DC sweep as sum c x^p y^q, x the gate and y the drain against the trip point."""
    table = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    try:
        data = np.array(table, dtype=float)
    except ValueError:
        raise BenchError(f"{path}: unparsed data") from None
    points = round(2 * SWEEP / SWEEP_STEP) + 1
    if data.shape != (points * points, 2):
        raise BenchError(f"{path}: {data.shape[0]} points where the sweep has {points * points}")
    x = np.tile(np.linspace(-SWEEP, SWEEP, points), points)
    y = np.repeat(np.linspace(-SWEEP, SWEEP, points), points)
    if np.max(np.abs(data[:, 0] - x)) > 1e-6:
        raise BenchError(f"{path}: the inner sweep is not the gate voltage")
    # Fit on voltages scaled to the sweep, then scale back. Order 9 over +-0.25 V
    # keeps the third-order terms within 1% of a local fit over +-0.05 V, where
    # order 5 was 7% off.
    powers = [(p, q) for p in range(order + 1) for q in range(order + 1 - p)]
    basis = np.column_stack([(x / SWEEP) ** p * (y / SWEEP) ** q for p, q in powers])
    coefficients, *_ = np.linalg.lstsq(basis, data[:, 1], rcond=None)
    residual = np.max(np.abs(basis @ coefficients - data[:, 1])) / np.max(np.abs(data[:, 1]))
    return [[p, q, float(c / SWEEP ** (p + q))] for (p, q), c in zip(powers, coefficients)], float(residual)


def unit_parameters(folder, name):
    fingers = UNITS[name][0]
    y = {key: value / fingers
         for key, value in read_single(folder / f"unit_{name}_y.txt", ["y11", "y21", "y12", "y22"]).items()}
    omega = 2 * math.pi * MEASURE_FREQUENCY
    noise = read_wrdata(folder / f"unit_{name}_noise.txt", "frequency")
    poly, residual = fit_polynomial(folder / f"unit_{name}_dc.txt", POLYNOMIAL_ORDER)
    poly = [[p, q, c / fingers] for p, q, c in poly]
    single = {(p, q): c for p, q, c in poly}
    return {
        "gm": y["y21"].real,
        "go": y["y22"].real,
        "cgg": y["y11"].imag / omega,
        "cgd": -y["y12"].imag / omega,
        "cdg": -y["y21"].imag / omega,
        "cdd": y["y22"].imag / omega,
        "current_poly": poly,
        "poly_fit_error": residual,
        "poly_range_v": SWEEP,
        "a1": single[(1, 0)],
        "a2": single[(2, 0)],
        "a3": single[(3, 0)],
        "noise": [[float(f), float(v) ** 2 / fingers] for f, v in zip(noise["frequency"], noise["onoise_spectrum"])],
    }


# The bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run it through signoff sim")
    return {name: os.environ[name] for name in names}


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    wiring, mims, switches = read_core(netlist)

    # transistors: tuning search, response and noise
    top = run(folder, "top", top_deck(header, netlist))
    rail = need(top, "rail_v", "the top level")
    supply = need(top, "supply_v", "the top level")
    frequency, response = read_ac(folder / "top_ac.txt")
    transistors = ac_figures(frequency, response)
    transistors["inoise_50m_nv"] = need(top, "inoise_50m_nv", "the top level")

    # block benches at the tuned rail and supply
    unit = run(folder, "unit", unit_deck(header, rail))
    sizes = sorted({(length, width) for _, _, length, width in mims})
    run(folder, "switch", switch_deck(header, supply, sizes))
    omega = 2 * math.pi * MEASURE_FREQUENCY
    measured = read_single(folder / "switch_y.txt", ["yon", "yoff"] + [f"ymim{n}" for n in range(len(sizes))])
    mim_farad = {size: measured[f"ymim{n}"].imag / omega for n, size in enumerate(sizes)}

    parameters = {
        "corner": settings["SIGNOFF_CORNER"],
        "temperature_c": float(settings["SIGNOFF_TEMP"]),
        "supply_v": supply,
        "rail_v": rail,
        "trip_v": need(unit, "unit_trip_v", "the unit bench"),
        "trim_code": int(need(top, "trim_code", "the top level")),
        "power_mw": need(top, "power_mw", "the top level"),
        "source_ohm": 50.0,
        "load_f": 0.5e-12,
        "units": {name: unit_parameters(folder, name) for name in UNITS},
        "switch": {
            "ron_ohm_um": SWITCH_WIDTH_UM / measured["yon"].real,
            "con_f_per_um": measured["yon"].imag / omega / SWITCH_WIDTH_UM,
            "coff_f_per_um": measured["yoff"].imag / omega / SWITCH_WIDTH_UM,
        },
        "capacitors": [[a, b, mim_farad[(length, width)]] for a, b, length, width in mims]
                      + [[a, b, value] for a, b, value in wiring + schematic_wire_loads() if a != b],
        "switches": [list(entry) for entry in switches],
        "transistors": transistors,
    }
    ladder = Ladder(parameters)
    model = figures(ladder)
    parameters["model"] = dict(model, **ladder.terms())
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    error = abs(model["model_f3db_mhz"] - transistors["f3db_mhz"]) / transistors["f3db_mhz"] * 100
    printed = {"f3db_error_pct": error, "rail_v": rail, "trim_code": parameters["trim_code"]}
    for name in ("f3db_mhz", "gain_10m_db", "atten_600m_db", "inoise_50m_nv"):
        printed[name] = transistors[name]
        printed["model_" + name] = model["model_" + name]

    # pilot harmonics against the fundamental, as the host's procedure reads them
    harmonics = PILOT_HZ * np.array((1,) + PILOT_HARMONICS)
    transistor_levels = np.interp(np.log10(harmonics), np.log10(frequency), 20 * np.log10(np.abs(response)))
    model_levels = ladder.gain_db(harmonics)
    cutoff = transistors["f3db_mhz"] * 1e6
    procedure_levels = 20 * np.log10(np.abs(typical_response()(harmonics, cutoff)))
    butterworth_levels = 20 * np.log10(np.abs(butterworth(harmonics, cutoff)))
    for index, number in enumerate(PILOT_HARMONICS, start=1):
        printed[f"pilot_h{number}_db"] = transistor_levels[index] - transistor_levels[0]
        printed[f"model_pilot_h{number}_db"] = model_levels[index] - model_levels[0]
        printed[f"procedure_pilot_h{number}_db"] = procedure_levels[index] - procedure_levels[0]
        printed[f"butterworth_pilot_h{number}_db"] = butterworth_levels[index] - butterworth_levels[0]
    for name, value in printed.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, ModelError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model_bench: {error}")
