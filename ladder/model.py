"""Nodal model of the gyrator ladder, its output buffer and the bench around them."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.linalg
import scipy.optimize

BOLTZMANN = 1.380649e-23
GROUND = "0"
GMIN = 1e-12

FULL = (80, 28, 26, 10)
HALF = (40, 14, 13, 5)
BUFFER_LOAD_FINGERS = 79
REPLICA_FINGERS = 8
OUTPUT = ("outp", "outn")


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Inverter:
    gate: str
    drain: str
    fingers: int
    unit: str = "unit"


# Topology

def transconductor(inp, inn, outp, outn, size, unit="unit", quarter="quarter"):
    """Nauta cell: signal pair, diode gm_c, cross-coupled gm_b and the quarter-width gm_n."""
    na, nb, nc, nn = size
    return [
        Inverter(inp, outp, na, unit), Inverter(inn, outn, na, unit),
        Inverter(outp, outp, nc, unit), Inverter(outn, outn, nc, unit),
        Inverter(outp, outn, nb, unit), Inverter(outn, outp, nb, unit),
        Inverter(outp, outn, nn, quarter), Inverter(outn, outp, nn, quarter),
    ]


def inverters():
    """Every inverter of cells/ladder_core.sp and cells/output_buffer.sp, with the core's N3 as n3p, n3n."""
    return [
        # input cell, crossed for +G
        *transconductor("inp", "inn", "n1n", "n1p", FULL),

        # source termination at N1
        *transconductor("n1p", "n1n", "n1p", "n1n", FULL),

        # gyrator N1-N2
        *transconductor("n1p", "n1n", "n2n", "n2p", FULL),
        *transconductor("n2p", "n2n", "n1p", "n1n", FULL),

        # gyrator N2-N3, N3 side in half cells
        *transconductor("n2p", "n2n", "n3n", "n3p", FULL),
        *transconductor("n3p", "n3n", "n2p", "n2n", HALF),

        # load termination at N3
        *transconductor("n3p", "n3n", "n3p", "n3n", HALF),

        # output buffer into diode loads, schematic devices
        *transconductor("n3p", "n3n", "outn", "outp", FULL, "buffer", "buffer_quarter"),
        Inverter("outp", "outp", BUFFER_LOAD_FINGERS, "buffer"),
        Inverter("outn", "outn", BUFFER_LOAD_FINGERS, "buffer"),

        # source common mode
        Inverter("vcm", "vcm", REPLICA_FINGERS),
    ]


# Parameters

REQUIRED = {
    "temperature_c": float, "trim_code": int, "source_ohm": float, "load_f": float,
    "units": dict, "switch": dict, "capacitors": list, "switches": list,
}
UNIT_NAMES = ("unit", "quarter", "buffer", "buffer_quarter")
UNIT_KEYS = ("gm", "go", "cgg", "cgd", "cdg", "cdd", "current_poly", "noise")
SWITCH_KEYS = ("ron_ohm_um", "con_f_per_um", "coff_f_per_um")


def check_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} must be a finite number, found {value!r}")
    return float(value)


def check_parameters(parameters):
    if not isinstance(parameters, dict):
        raise ModelError("the parameters must be a JSON object")
    for key, kind in REQUIRED.items():
        if key not in parameters:
            raise ModelError(f"parameter {key} is missing")
        if kind is float:
            check_number(parameters[key], key)
        elif not isinstance(parameters[key], kind) or isinstance(parameters[key], bool):
            raise ModelError(f"parameter {key} must be of type {kind.__name__}")
    if not 0 <= parameters["trim_code"] <= 7:
        raise ModelError(f"trim code {parameters['trim_code']} is outside 0 to 7")
    for name in UNIT_NAMES:
        unit = parameters["units"].get(name)
        if not isinstance(unit, dict):
            raise ModelError(f"units.{name} is missing")
        for key in UNIT_KEYS:
            if key not in unit:
                raise ModelError(f"units.{name}.{key} is missing")
        for key in UNIT_KEYS[:6]:
            check_number(unit[key], f"units.{name}.{key}")
        for term in unit["current_poly"]:
            if len(term) != 3 or not all(isinstance(power, int) and power >= 0 for power in term[:2]):
                raise ModelError(f"units.{name}.current_poly terms are [gate power, drain power, A/V^n]")
            check_number(term[2], f"units.{name}.current_poly")
        if len(unit["noise"]) < 2:
            raise ModelError(f"units.{name}.noise needs at least two [Hz, A2/Hz] points")
        for point in unit["noise"]:
            if len(point) != 2 or check_number(point[0], "noise frequency") <= 0 \
                    or check_number(point[1], "noise density") < 0:
                raise ModelError(f"units.{name}.noise points are [Hz > 0, A2/Hz >= 0]")
    for key in SWITCH_KEYS:
        if key not in parameters["switch"]:
            raise ModelError(f"switch.{key} is missing")
        check_number(parameters["switch"][key], f"switch.{key}")
    if parameters["switch"]["ron_ohm_um"] <= 0:
        raise ModelError("switch.ron_ohm_um must be positive")
    for entry in parameters["capacitors"]:
        if len(entry) != 3 or not all(isinstance(name, str) for name in entry[:2]):
            raise ModelError(f"a capacitor is [node, node, F], found {entry!r}")
        check_number(entry[2], "capacitor")
    for entry in parameters["switches"]:
        if len(entry) != 3 or not isinstance(entry[0], str) or entry[1] not in (0, 1, 2):
            raise ModelError(f"a switch is [bottom node, trim bit, width um], found {entry!r}")
        check_number(entry[2], "switch width")
    for entry in parameters.get("conductances", []):
        if len(entry) != 3 or not all(isinstance(name, str) for name in entry[:2]):
            raise ModelError(f"a conductance is [node, node, S], found {entry!r}")
        check_number(entry[2], "conductance")
    return parameters


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    try:
        return check_parameters(parameters)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


# The model

class Ladder:
    def __init__(self, parameters):
        self.parameters = check_parameters(parameters)
        self.inverters = inverters()
        self.kelvin = parameters["temperature_c"] + 273.15

        names = []
        for inverter in self.inverters:
            names += [inverter.gate, inverter.drain]
        for a, b, _ in parameters["capacitors"]:
            names += [a, b]
        names += [entry[0] for entry in parameters["switches"]]
        for a, b, _ in parameters.get("conductances", []):
            names += [a, b]
        self.nodes = [name for name in dict.fromkeys(names) if name != GROUND]
        self.index = {name: number for number, name in enumerate(self.nodes)}
        for name in ("inp", "inn", "vcm", *OUTPUT):
            if name not in self.index:
                raise ModelError(f"node {name} is missing")

        self._stamp()

    def _node(self, name):
        return self.index.get(name, -1)

    def _add(self, matrix, a, b, value):
        """Two-terminal element of admittance value between nodes a and b."""
        i, j = self._node(a), self._node(b)
        if i >= 0:
            matrix[i, i] += value
        if j >= 0:
            matrix[j, j] += value
        if i >= 0 and j >= 0:
            matrix[i, j] -= value
            matrix[j, i] -= value

    def _stamp(self):
        size = len(self.nodes)
        # gmin to ground, as in SPICE, so that an open trim bit's bottom plate has a DC level
        conductance = GMIN * np.eye(size)
        capacitance = np.zeros((size, size))
        units = self.parameters["units"]

        # inverter two-ports: i_gate = s(cgg vg - cgd vd), i_drain = gm vg + go vd + s(-cdg vg + cdd vd)
        gates, drains, scales, kinds = [], [], [], []
        for inverter in self.inverters:
            unit = units[inverter.unit]
            g, d, n = self.index[inverter.gate], self.index[inverter.drain], inverter.fingers
            conductance[d, g] += n * unit["gm"]
            conductance[d, d] += n * unit["go"]
            capacitance[g, g] += n * unit["cgg"]
            capacitance[g, d] -= n * unit["cgd"]
            capacitance[d, g] -= n * unit["cdg"]
            capacitance[d, d] += n * unit["cdd"]
            gates.append(g)
            drains.append(d)
            scales.append(n)
            kinds.append(inverter.unit)
        self.gates, self.drains = np.array(gates), np.array(drains)
        self.scales = np.array(scales, dtype=float)
        self.kinds = np.array(kinds)

        # MIMs and extracted wiring
        for a, b, value in self.parameters["capacitors"]:
            self._add(capacitance, a, b, value)

        # trim switches: on, ron/W in parallel with con W; off, coff W
        switch = self.parameters["switch"]
        code = self.parameters["trim_code"]
        self.switch_noise = []
        for bottom, bit, width in self.parameters["switches"]:
            if code >> bit & 1:
                self._add(conductance, bottom, GROUND, width / switch["ron_ohm_um"])
                self._add(capacitance, bottom, GROUND, width * switch["con_f_per_um"])
                self.switch_noise.append((bottom, width / switch["ron_ohm_um"]))
            else:
                self._add(capacitance, bottom, GROUND, width * switch["coff_f_per_um"])

        # added conductances, the residual-conductance cases
        for a, b, value in self.parameters.get("conductances", []):
            self._add(conductance, a, b, value)

        # source, 50 ohm a side from the EMF on VCM
        source = 1 / self.parameters["source_ohm"]
        self._add(conductance, "inp", "vcm", source)
        self._add(conductance, "inn", "vcm", source)
        self.drive = np.zeros(size)
        self.drive[self.index["inp"]] += 0.5 * source
        self.drive[self.index["inn"]] -= 0.5 * source

        # bench load
        for name in OUTPUT:
            self._add(capacitance, name, GROUND, self.parameters["load_f"])

        self.conductance = conductance
        self.capacitance = capacitance
        self.readout = np.zeros(size)
        self.readout[self.index["outp"]] = 1
        self.readout[self.index["outn"]] = -1
        self._prepare_polynomials()

    # Linear response

    def admittance(self, frequency):
        return self.conductance + 2j * math.pi * frequency * self.capacitance

    def response(self, frequency):
        """Differential output over the differential EMF of the source."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        gains = [self.readout @ np.linalg.solve(self.admittance(f), self.drive) for f in frequency]
        return np.array(gains)

    def gain_db(self, frequency):
        return 20 * np.log10(np.abs(self.response(frequency)))

    def cutoff(self, reference=10e6, drop=3.0, highest=5e9):
        """First frequency above reference where the gain is drop dB below its value there."""
        target = self.gain_db(reference)[0] - drop
        grid = np.geomspace(reference, highest, 400)
        below = np.flatnonzero(self.gain_db(grid) <= target)
        if below.size == 0:
            raise ModelError(f"the model's gain never falls {drop:g} dB below its value at {reference / 1e6:g} MHz")
        low, high = grid[below[0] - 1], grid[below[0]]
        return scipy.optimize.brentq(lambda f: self.gain_db(f)[0] - target, low, high, xtol=1e-3, rtol=1e-12)

    def poles(self):
        """Finite natural frequencies s of det(G + s C) = 0, in rad/s."""
        values = scipy.linalg.eigvals(-self.conductance, self.capacitance)
        return values[np.isfinite(values)]

    # Noise

    def noise_sources(self, frequency):
        """(node, A2/Hz) of every noise current to ground."""
        sources = []
        for name in UNIT_NAMES:
            points = np.array(self.parameters["units"][name]["noise"], dtype=float)
            density = float(np.exp(np.interp(np.log(frequency), np.log(points[:, 0]), np.log(points[:, 1]))))
            # channel noise of every transconductor inverter, scaled by its fingers
            for inverter in self.inverters:
                if inverter.unit == name:
                    sources.append((inverter.drain, inverter.fingers * density))
        # source resistors and closed trim switches, 4kT/R
        thermal = 4 * BOLTZMANN * self.kelvin
        for name in ("inp", "inn"):
            sources.append((name, thermal / self.parameters["source_ohm"]))
        for bottom, value in self.switch_noise:
            sources.append((bottom, thermal * value))
        return sources

    def input_noise(self, frequency):
        """Input-referred noise density, V/rtHz, against the differential EMF."""
        admittance = self.admittance(frequency)
        transfer = np.linalg.solve(admittance.T, self.readout)
        output = sum(density * abs(transfer[self._node(node)]) ** 2
                     for node, density in self.noise_sources(frequency) if self._node(node) >= 0)
        return math.sqrt(output) / abs(self.response(frequency)[0])

    def integrated_noise(self, low=1e6, high=200e6, points=200):
        frequency = np.geomspace(low, high, points)
        density = np.array([self.input_noise(f) ** 2 for f in frequency])
        return math.sqrt(np.trapezoid(density, frequency))

    # Nonlinear currents

    def _prepare_polynomials(self):
        """Terms of order 0 and 2 and up of every inverter's drain current, scaled by its fingers.

        The linear terms are the small-signal gm and go, so that the Jacobian at
        the trip point is exactly the conductance matrix.
        """
        units = self.parameters["units"]
        powers = sorted({(int(p), int(q)) for name in UNIT_NAMES
                         for p, q, _ in units[name]["current_poly"] if p + q != 1})
        self.powers_x = np.array([p for p, _ in powers], dtype=int)
        self.powers_y = np.array([q for _, q in powers], dtype=int)
        self.order = max([0, *self.powers_x, *self.powers_y])
        self.coefficients = np.zeros((len(self.inverters), len(powers)))
        self.gm = np.zeros(len(self.inverters))
        self.go = np.zeros(len(self.inverters))
        column = {power: number for number, power in enumerate(powers)}
        for number, inverter in enumerate(self.inverters):
            unit = units[inverter.unit]
            self.gm[number] = inverter.fingers * unit["gm"]
            self.go[number] = inverter.fingers * unit["go"]
            for p, q, c in unit["current_poly"]:
                if p + q != 1:
                    self.coefficients[number, column[(int(p), int(q))]] = inverter.fingers * c
        self.incidence = np.zeros((len(self.nodes), len(self.inverters)))
        self.incidence[self.drains, np.arange(len(self.inverters))] = 1

        # the conductance matrix without the inverters' gm and go
        self.linear = self.conductance.copy()
        np.add.at(self.linear, (self.drains, self.gates), -self.gm)
        np.add.at(self.linear, (self.drains, self.drains), -self.go)

    def currents(self, voltages, jacobian=True):
        """Current leaving every node into the inverters and conductances, and its Jacobian."""
        x = voltages[self.gates]
        y = voltages[self.drains]
        exponents = np.arange(self.order + 1)
        table_x = x[:, None] ** exponents
        table_y = y[:, None] ** exponents
        monomials = table_x[:, self.powers_x] * table_y[:, self.powers_y]
        drain = self.gm * x + self.go * y + np.sum(self.coefficients * monomials, axis=1)
        total = self.linear @ voltages + self.incidence @ drain
        if not jacobian:
            return total, None

        by_x = self.gm + np.sum(self.coefficients * self.powers_x * table_x[:, self.powers_x - 1]
                                * table_y[:, self.powers_y], axis=1)
        by_y = self.go + np.sum(self.coefficients * self.powers_y * table_x[:, self.powers_x]
                                * table_y[:, self.powers_y - 1], axis=1)
        matrix = self.linear.copy()
        np.add.at(matrix, (self.drains, self.gates), by_x)
        np.add.at(matrix, (self.drains, self.drains), by_y)
        return total, matrix

    def operating_point(self, iterations=50):
        voltages = np.zeros(len(self.nodes))
        for _ in range(iterations):
            current, jacobian = self.currents(voltages)
            step = np.linalg.solve(jacobian, -current)
            voltages += step
            if np.max(np.abs(step)) < 1e-12:
                return voltages
        raise ModelError("the operating point did not converge")

    def transient(self, emf, step, settle_steps=0, tolerance=1e-10, iterations=20):
        """Node voltages at every sample of the differential EMF, by BDF2 with chord Newton steps.

        BDF2 is used rather than the trapezoidal rule because the closed trim
        switches put poles near 1 ps, which the trapezoidal rule leaves ringing
        at half the sample rate.
        """
        emf = np.concatenate([np.zeros(settle_steps), np.asarray(emf, dtype=float)])
        start = self.operating_point()
        history = [start, start]
        _, jacobian0 = self.currents(start)
        matrix = 1.5 * self.capacitance / step + jacobian0
        factors = scipy.linalg.lu_factor(matrix)
        record = np.empty((len(emf), len(self.nodes)))
        for n, value in enumerate(emf):
            previous, before = history[-1], history[-2]
            charge = self.capacitance @ (2 * previous - 0.5 * before) / step
            guess = 2 * previous - before
            for _ in range(iterations):
                current, _ = self.currents(guess, jacobian=False)
                residual = 1.5 * self.capacitance @ guess / step - charge + current - self.drive * value
                change = scipy.linalg.lu_solve(factors, -residual)
                guess = guess + change
                if np.max(np.abs(change)) < tolerance:
                    break
            else:
                # far from the trip point the chord stalls, so take full Newton steps
                for _ in range(iterations):
                    current, jacobian = self.currents(guess)
                    residual = 1.5 * self.capacitance @ guess / step - charge + current - self.drive * value
                    change = np.linalg.solve(1.5 * self.capacitance / step + jacobian, -residual)
                    guess = guess + change
                    if np.max(np.abs(change)) < tolerance:
                        break
                else:
                    raise ModelError(f"the transient did not converge at step {n}")
            history = [previous, guess]
            record[n] = guess
        self.check_range(record)
        return record[settle_steps:]

    def check_range(self, record):
        """Every inverter's gate and drain must stay inside the DC sweep that its polynomial was fitted on."""
        for name in UNIT_NAMES:
            unit = self.parameters["units"][name]
            mask = self.kinds == name
            if not unit["current_poly"] or not mask.any():
                continue
            if "poly_range_v" not in unit:
                raise ModelError(f"units.{name}.poly_range_v is missing")
            nodes = np.union1d(self.gates[mask], self.drains[mask])
            swing = float(np.max(np.abs(record[:, nodes])))
            if swing > unit["poly_range_v"]:
                raise ModelError(f"a node swings {swing * 1e3:.0f} mV from the trip point, outside the "
                                 f"{unit['poly_range_v'] * 1e3:.0f} mV of the {name} polynomial")

    def output(self, record):
        return record @ self.readout

    # Terms for reports

    def terms(self, frequency=200e6):
        """Each ladder node's differential capacitance a side, P-to-N mismatch and residual conductance.

        The trim bottom plates are folded into their nodes at frequency, and the
        residual is the node's differential conductance less its termination's
        gm_a, against G at N1 and N2 and against G/2 at N3, as the ac bench
        reports it.
        """
        ladder = [self.index[name] for name in ("n1p", "n1n", "n2p", "n2n", "n3p", "n3n")]
        others = [number for number in range(len(self.nodes)) if number not in ladder]
        admittance = self.admittance(frequency)
        folded = admittance[np.ix_(ladder, ladder)] - admittance[np.ix_(ladder, others)] @ np.linalg.solve(
            admittance[np.ix_(others, others)], admittance[np.ix_(others, ladder)])
        capacitance = folded.imag / (2 * math.pi * frequency)
        big_g = FULL[0] * self.parameters["units"]["unit"]["gm"]
        result = {}
        for number, (node, termination) in enumerate((("n1", big_g), ("n2", 0.0), ("n3", big_g / 2))):
            p, n = 2 * number, 2 * number + 1
            differential = (self.conductance[ladder[p], ladder[p]] - self.conductance[ladder[p], ladder[n]]
                            + self.conductance[ladder[n], ladder[n]] - self.conductance[ladder[n], ladder[p]]) / 2
            single = capacitance[p, p], capacitance[n, n]
            result[f"{node}_capacitance_pf"] = float(sum(single) - capacitance[p, n] - capacitance[n, p]) / 2 * 1e12
            result[f"{node}_mismatch_pct"] = float(200 * (single[0] - single[1]) / sum(single))
            result[f"residual_{node}_pct"] = float(100 * (differential - termination) / (termination or big_g))
        return result


def figures(ladder):
    """The model's own figures, named as the benches name the transistors'."""
    gain = ladder.gain_db(10e6)[0]
    return {
        "model_f3db_mhz": ladder.cutoff() / 1e6,
        "model_gain_10m_db": gain,
        "model_atten_600m_db": gain - ladder.gain_db(600e6)[0],
        "model_inoise_50m_nv": ladder.input_noise(50e6) * 1e9,
    }
