"""Merge the extracted core's MOS fingers back into multi-finger devices.

Magic writes every finger of a generator's device as a device of its own,
which makes the extracted core about 30 times slower to simulate than the
schematic. Fingers in parallel (same model, width and length, same gate and
bulk, and the same two diffusion nets) are joined into one device with ng
fingers, whose width, junction areas and perimeters are the sums of its
fingers'. Capacitors and MIMs pass through unchanged.

The kit's model card divides the outer gate fringe (cfrw) by ng, so a device
of ng = N carries the fringe of one finger where Magic's netlist has N. The
other N - 1 fingers' fringe goes back in as linear capacitors from the gate to
each diffusion net, beside the merged device.
"""

import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\S+)\s+(.*)$", re.I)
SUMMED = ("ad", "as", "pd", "ps")
DEVICE = re.compile(r"^X.*\ssg13_\S+(\s|$)", re.I)

# Outer fringe of one finger on each side, cfrw (F for 1 um of width) times
# the capacitance width w + dwq, from the kit's MOS parameter file with
# rfmode = 0. In PSP 103 it is bias-independent and the same on the drain and
# the source side at every corner and temperature (checked at tt, ss and ff
# on single fingers against ng = N). The model hangs it behind its gate
# resistance, which these capacitors bypass. At full gate drive that leaves
# about 5% of the fringe as a gm Rg transcapacitance, some fF on nodes of
# several pF.
FRINGE = {
    "sg13_lv_nmos": (2e-16, -10e-9),
    "sg13_lv_pmos": (1e-16, 15e-9),
}


class NetlistError(Exception):
    pass


def parse_parameters(text, line):
    parameters = OrderedDict()
    for word in text.split():
        if "=" not in word:
            raise NetlistError(f"unparsed parameter {word!r} in: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    return parameters


def value_of(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unparsed value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge(lines):
    groups = OrderedDict()
    others = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            if DEVICE.match(line):
                raise NetlistError(f"unparsed device line: {line}")
            if line.startswith("+"):
                raise NetlistError(f"continuation lines are not read: {line}")
            others.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        parameters = parse_parameters(rest, line)
        for key in ("w", "l", *SUMMED):
            if key not in parameters:
                raise NetlistError(f"{name} has no {key}")
        if int(parameters.get("ng", "1")) != 1:
            raise NetlistError(f"{name} already has ng={parameters['ng']}")
        if model.lower() not in FRINGE:
            raise NetlistError(f"{name}: no gate fringe known for {model}")
        if value_of(parameters.get("rfmode", "0")) != 0:
            raise NetlistError(f"{name}: rfmode changes the gate fringe and is not merged")

        # one orientation for the diffusion nets, areas follow
        if drain > source:
            drain, source = source, drain
            parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
            parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
        key = (model, parameters["w"], parameters["l"], drain, gate, source, bulk)
        groups.setdefault(key, []).append(parameters)

    merged = []
    restored = 0.0
    for index, (key, fingers) in enumerate(groups.items()):
        model, width, length, drain, gate, source, bulk = key
        total = {name: sum(value_of(finger[name]) for finger in fingers) for name in SUMMED}
        extra = " ".join(f"{name}={value}" for name, value in fingers[0].items()
                         if name not in ("w", "l", "ng", *SUMMED))
        merged.append(
            f"XM{index} {drain} {gate} {source} {bulk} {model} "
            f"w={value_of(width) * len(fingers):.6g} l={length} ng={len(fingers)} "
            f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}"
            + (f" {extra}" if extra else ""))

        # fringe of the fingers that the merged device no longer counts
        per_micron, width_offset = FRINGE[model.lower()]
        fringe = (len(fingers) - 1) * per_micron * (value_of(width) + width_offset) * 1e6
        for side, net in (("drain", drain), ("source", source)):
            if fringe > 0 and net != gate:
                merged.append(f"Cfringe_{side}{index} {gate} {net} {fringe:.6g}")
                restored += fringe
    return others, merged, sum(len(fingers) for fingers in groups.values()), restored


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="flat netlist from the extraction")
    parser.add_argument("output", help="netlist with the fingers merged")
    arguments = parser.parse_args()

    try:
        with open(arguments.extracted) as handle:
            lines = [line.rstrip("\n") for line in handle]
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{arguments.extracted}: no .subckt")
        others, merged, fingers, restored = merge(lines)
        if not merged:
            raise NetlistError(f"{arguments.extracted}: no MOS device")
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")

    # devices go in before .ends
    end = max(i for i, line in enumerate(others) if line.lower().startswith(".ends"))
    with open(arguments.output, "w") as handle:
        handle.write("* written by layout/merge_fingers.py from " + arguments.extracted + "\n")
        handle.write("\n".join(others[:end] + merged + others[end:]) + "\n")
    devices = sum(line.startswith("XM") for line in merged)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, "
          f"{restored * 1e12:.4g} pF of gate fringe put back")


if __name__ == "__main__":
    main()
