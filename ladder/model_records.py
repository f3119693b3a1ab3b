"""Long two-tone records and dynamic range of the model, from the model bench's parameter files."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np


from ladder.measure import MeasurementError, read_transient, spectrum, third_order_products
from ladder.model import Ladder, ModelError, load_parameters

# 2^16 samples in a coherent 4 us window, 250 kHz bins
SAMPLES = 2 ** 16
DURATION = 4e-6
SETTLING = 250e-9
SPACING = 4e6
TONE = 70e-3
LOWER_TONES = (10e6, 30e6, 60e6, 100e6, 140e6, 180e6, 196e6)
LEVELS = (35e-3, 50e-3, 70e-3, 100e-3, 140e-3, 200e-3)
IM3_TARGET = -40.0
NOISE_BAND = (1e6, 200e6)
PRODUCTS = ("lower", "upper", "sum_lower", "sum_upper")


def two_tone(ladder, low, amplitude):
    """Time, EMF and differential output of one record, tones of amplitude peak differential each."""
    step = DURATION / SAMPLES
    settle = round(SETTLING / step)
    time = np.arange(settle + SAMPLES + 1) * step
    emf = amplitude * (np.sin(2 * math.pi * low * time) + np.sin(2 * math.pi * (low + SPACING) * time))
    output = ladder.output(ladder.transient(emf, step))
    return time, emf, output


def im3(ladder, low, amplitude):
    """Every third-order product in dBc, keyed lower_dbc and so on, and the record."""
    time, emf, output = two_tone(ladder, low, amplitude)
    products = third_order_products(time, emf, output, low=low, high=low + SPACING, tones_at=0,
                                    duration=DURATION, settling=SETTLING)
    return {f"{name}_dbc": value for name, value in products.items()}, (time, output)


def described(products):
    return (f"2f1-f2 {products['lower_dbc']:.2f}, 2f2-f1 {products['upper_dbc']:.2f}, "
            f"2f1+f2 {products['sum_lower_dbc']:.2f}, 2f2+f1 {products['sum_upper_dbc']:.2f} dBc")


def level_at(levels, products, target=IM3_TARGET):
    """Tone amplitude where IM3 reaches target, interpolated in dB."""
    decibels = 20 * np.log10(levels)
    above = np.flatnonzero(np.asarray(products) >= target)
    if above.size == 0:
        raise ModelError(f"IM3 stays below {target:g} dBc up to {levels[-1] * 1e3:g} mV a tone")
    index = above[0]
    if index == 0:
        raise ModelError(f"IM3 is above {target:g} dBc at {levels[0] * 1e3:g} mV a tone already")
    fraction = (target - products[index - 1]) / (products[index] - products[index - 1])
    return float(10 ** ((decibels[index - 1] + fraction * (decibels[index] - decibels[index - 1])) / 20))


def write_spectrum(path, time, output):
    window = slice(len(time) - 1 - SAMPLES, len(time) - 1)
    amplitude = spectrum(output[window])
    frequency = np.arange(len(amplitude)) / DURATION
    with np.errstate(divide="ignore"):
        decibels = 20 * np.log10(amplitude / np.max(amplitude))
    np.savetxt(path, np.column_stack([frequency, decibels]), fmt="%.6g", header="frequency_hz dbc", comments="")


def records(path, folder):
    parameters = load_parameters(path)
    ladder = Ladder(parameters)
    corner = parameters.get("corner", Path(path).parent.name)
    folder.mkdir(parents=True, exist_ok=True)

    # across the passband at the specification's level
    passband = []
    for low in LOWER_TONES:
        products, record = im3(ladder, low, TONE)
        worst = max(products["lower_dbc"], products["upper_dbc"])
        passband.append({"low_mhz": low / 1e6, **products, "im3_dbc": worst,
                         "iip3_mv": TONE * 10 ** (-worst / 40) * 1e3})
        if low == 60e6:
            write_spectrum(folder / "spectrum_60m_70mv.txt", *record)
        print(f"{corner}: {low / 1e6:g}/{(low + SPACING) / 1e6:g} MHz, {TONE * 1e3:g} mV: {described(products)}",
              flush=True)

    # level for IM3 at -40 dBc, tones at 60 and 64 MHz, up to the first level above it
    levels = []
    for amplitude in LEVELS:
        if amplitude == TONE:
            row = next(row for row in passband if row["low_mhz"] == 60)
            products = {f"{name}_dbc": row[f"{name}_dbc"] for name in PRODUCTS}
        else:
            products, _ = im3(ladder, 60e6, amplitude)
        worst = max(products["lower_dbc"], products["upper_dbc"])
        levels.append({"tone_mv": amplitude * 1e3, **products, "im3_dbc": worst})
        print(f"{corner}: 60/64 MHz, {amplitude * 1e3:g} mV: {described(products)}", flush=True)
        if worst >= IM3_TARGET and amplitude > TONE:
            break
    largest = level_at(np.array([row["tone_mv"] for row in levels]) / 1e3, [row["im3_dbc"] for row in levels])

    # dynamic range: one tone's rms against the integrated input noise
    noise = ladder.integrated_noise(*NOISE_BAND)
    dynamic_range = 20 * math.log10(largest / math.sqrt(2) / noise)
    power = parameters["power_mw"]
    result = {
        "corner": corner,
        "rail_v": parameters.get("rail_v"),
        "trim_code": parameters["trim_code"],
        "passband": passband,
        "levels": levels,
        "tone_at_minus_40_dbc_mv": largest * 1e3,
        "noise_uv_rms": noise * 1e6,
        "noise_band_hz": list(NOISE_BAND),
        "dynamic_range_db": dynamic_range,
        "power_mw": power,
        "nsnr_db": dynamic_range - 10 * math.log10(power),
    }
    (folder / "records.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"{corner}: {largest * 1e3:.1f} mV a tone at {IM3_TARGET:g} dBc, noise {noise * 1e6:.1f} uV rms "
          f"from {NOISE_BAND[0] / 1e6:g} to {NOISE_BAND[1] / 1e6:g} MHz, dynamic range {dynamic_range:.1f} dB, "
          f"{power:.2f} mW, NSNR {result['nsnr_db']:.1f} dB", flush=True)
    return result


def table(header, rows):
    """reStructuredText simple table."""
    widths = [max(len(str(line)) for line in column) for column in zip(header, *rows)]
    border = " ".join("=" * width for width in widths)
    lines = [border, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), border]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [border])


def summary(paths, transistors):
    """Tables of every corner's records, with the im3 bench's products where its run is given."""
    results = []
    for path in paths:
        if not path.is_file():
            raise ModelError(f"{path}: no such records file")
        results.append(json.loads(path.read_text()))

    # each product of the model beside the same product of the transistors
    rows = []
    for result in results:
        model = next(row for row in result["passband"] if row["low_mhz"] == 60)
        bench = None
        record = transistors / result["corner"] / "im3.txt"
        if record.is_file():
            time, emf, output = read_transient(record, ["vemf", "vdiff"])
            bench = third_order_products(time, emf, output, tones_at=0)
        cells = [f"{model[f'{name}_dbc']:.1f} / " + (f"{bench[name]:.1f}" if bench else "not run")
                 for name in PRODUCTS]
        rows.append([result["corner"], result["trim_code"], f"{result['rail_v']:.3f}", *cells])
    print("Third-order products at 60 and 64 MHz, 70 mV a tone (dBc), model / im3 bench")
    print()
    print(table(["Corner", "Code", "Rail (V)", "2f1-f2 56 MHz", "2f2-f1 68 MHz", "2f1+f2 184 MHz",
                 "2f2+f1 188 MHz"], rows))
    print()

    rows = [[result["corner"], f"{result['tone_at_minus_40_dbc_mv']:.1f}", f"{result['noise_uv_rms']:.1f}",
             f"{result['dynamic_range_db']:.1f}", f"{result['power_mw']:.2f}", f"{result['nsnr_db']:.1f}"]
            for result in results]
    print(table(["Corner", "-40 dBc (mV)", "Noise (uV)", "DR (dB)", "Power (mW)", "NSNR (dB)"], rows))
    print()

    rows = []
    for number, low in enumerate(LOWER_TONES):
        cells = []
        for result in results:
            row = result["passband"][number]
            if row["low_mhz"] != low / 1e6:
                raise ModelError(f"the records of {result['corner']} hold other tones")
            cells.append(f"{row['im3_dbc']:.1f} / {row['iip3_mv']:.0f}")
        rows.append([f"{low / 1e6:g}/{(low + SPACING) / 1e6:g}", *cells])
    print(table(["Tones (MHz)", *[result["corner"] for result in results]], rows))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=Path, nargs="?", help="model_parameters.json of a model bench run")
    parser.add_argument("--out", type=Path, help="folder for the spectra and records.json")
    parser.add_argument("--summary", type=Path, nargs="+", help="records.json files to tabulate instead")
    parser.add_argument("--transistors", type=Path, default=Path("build/model-im3/spec/im3"),
                        help="im3 bench runs, one folder a corner, for the summary")
    arguments = parser.parse_args()
    try:
        if arguments.summary:
            summary(arguments.summary, arguments.transistors)
        elif arguments.parameters and arguments.out:
            records(arguments.parameters, arguments.out)
        else:
            parser.error("give a parameter file and --out, or --summary")
    except (ModelError, MeasurementError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"model_records: {error}")


if __name__ == "__main__":
    main()
