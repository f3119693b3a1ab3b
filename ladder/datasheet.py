"""Plots and figures of the datasheet. make datasheet runs this file, which wrote the PNGs in doc/."""

import argparse
import json
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from ladder.measure import (MeasurementError, ac_figures, coherent_window, gain_db, im3_products, read_ac,
                            read_transient, read_wrdata, spectrum, tagged_rows)
from ladder.model import Ladder, ModelError, load_parameters

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_cold_bcs"]
BODY_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green",
           "ff_hot": "tab:red", "ss_cold_bcs": "tab:cyan"}
GENERATOR = "ladder/datasheet.py (make datasheet)"

# The junction current of a device is taken as conducting once it reaches 1%
# of the device's own drain current, as in benches/body_bias.sp.
JUNCTION_SHARE = 0.01

BODY_COLUMNS = ["bias_V", "nmos_vth_V", "nmos_gm_uS", "nmos_id_uA", "nmos_body_A", "pmos_vth_V",
                "pmos_gm_uS", "pmos_id_uA", "pmos_body_A", "unit_gm_uS", "unit_cg_fF", "unit_cd_fF",
                "unit_trip_V"]
RAIL_COLUMNS = ["rail_V", "unit_gm_uS", "unit_cg_fF", "unit_cd_fF", "unit_trip_V"]
TUNING_COLUMNS = ["code", "pin_V", "rail_V", "f3db_MHz", "gain_10m_dB"]


def configuration():
    return "\n".join([
        "# Written by ladder/datasheet.py for make datasheet, not committed",
        'include = "signoff/maeladderfilter.toml"',
        'name = "maeladderfilter-datasheet"',
        "",
        "[[bench]]",
        'name = "tuning"',
        'deck = "benches/tuning.sp"',
        "",
        "[[bench]]",
        'name = "noise_sweep"',
        'deck = "benches/noise_sweep.sp"',
    ]) + "\n"


# Reading the runs

def run_file(root, group, bench, corner, name):
    path = Path(root) / group / "spec" / bench / corner / name
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file (did the {bench} run at {corner} fail?)")
    return path


def model_response(model_root, corner, frequency):
    """The model's gain in dB at a corner, from the parameters of its model bench run."""
    path = run_file(model_root, "model-bench", "model", corner, "model_parameters.json")
    try:
        return Ladder(load_parameters(path)).gain_db(frequency)
    except ModelError as error:
        raise MeasurementError(f"{path}: {error}") from None


def model_records(model_root, corner):
    path = Path(model_root) / "model" / corner / "records.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file (did make model run at {corner}?)")
    try:
        records = json.loads(path.read_text())
        passband = [(float(entry["low_mhz"]), float(entry["im3_dbc"]), float(entry["iip3_mv"]))
                    for entry in records["passband"]]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: unreadable records ({error})") from None
    if len(passband) < 2:
        raise MeasurementError(f"{path}: fewer than 2 tone pairs")
    return records, passband


# Plots

def save(figure, path, caption):
    columns = int(figure.get_figwidth() * 100 / 5.2)
    figure.text(0.01, 0.01, textwrap.fill(caption, columns), fontsize=7, color="dimgray",
                ha="left", va="bottom")
    figure.savefig(path, dpi=100, metadata={"Software": GENERATOR, "Description": caption})
    plt.close(figure)
    print(f"datasheet: wrote {path}")


def plot_response(root, model_root, out):
    figure, (whole, passband) = plt.subplots(1, 2, figsize=(9, 4.2))
    figures = {}
    for corner in CORNERS:
        frequency, response = read_ac(run_file(root, "corners", "ac", corner, "ac.txt"))
        figures[corner] = ac_figures(frequency, response)
        gain = gain_db(response)
        label = f"{corner}, {figures[corner]['f3db_mhz']:.1f} MHz"
        for axes in (whole, passband):
            axes.semilogx(frequency / 1e6, gain, color=COLOURS[corner], linewidth=1, label=label)

        model_gain = model_response(model_root, corner, frequency)
        for axes in (whole, passband):
            axes.semilogx(frequency / 1e6, model_gain, color=COLOURS[corner], linewidth=1, linestyle="--")

    whole.set_xlim(1, 2000)
    whole.set_ylim(-70, 5)
    whole.axvline(600, color="gray", linewidth=0.5)
    whole.set_title("Whole sweep")
    passband.set_xlim(1, 400)
    passband.set_ylim(-6, 1)
    passband.axhline(-3, color="gray", linewidth=0.5, linestyle=":")
    passband.set_title("Passband")
    passband.legend(fontsize=7, loc="lower left", title="corner, f-3dB", title_fontsize=7)
    for axes in (whole, passband):
        axes.set_xlabel("Frequency (MHz)")
        axes.set_ylabel("Gain from the source EMF (dB)")
        axes.grid(True, which="both", linewidth=0.3)
    figure.suptitle("Response after the tuning search, extracted core (solid) and model (dashed)")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, out / "datasheet_response.png",
         "make datasheet: signoff sim ac at every corner (ac.txt), extracted ladder core, other blocks "
         "schematic; dashed, the model from the model bench's parameters at the same corner (make model)")
    return figures


def plot_tuning(root, out):
    table = tagged_rows(run_file(root, "typical", "tuning", "tt", "run.log"), "tuning", TUNING_COLUMNS)
    figure, axes = plt.subplots(figsize=(6.5, 4.5))
    colours = plt.cm.viridis(np.linspace(0, 0.9, 8))
    for code in range(8):
        chosen = table["code"] == code
        if np.count_nonzero(chosen) < 2:
            raise MeasurementError(f"tuning: fewer than 2 points at code {code}")
        axes.plot(table["pin_V"][chosen], table["f3db_MHz"][chosen], marker=".", color=colours[code],
                  label=f"code {code}")
    axes.axhspan(194, 206, color="gray", alpha=0.25, linewidth=0)
    axes.axvline(0.855, color="gray", linewidth=0.8, linestyle="--")
    axes.set_xlim(0.80, 1.00)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("f-3dB (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title("Cut-off against the tuning pin, tt, extracted core")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, out / "datasheet_tuning.png",
         "make datasheet: signoff sim tuning at tt (benches/tuning.sp), extracted ladder core, other blocks schematic")
    return table


def plot_two_tone(root, out):
    path = run_file(root, "typical", "im3", "tt", "im3.txt")
    time, source, output = read_transient(path, ["vemf", "vdiff"])
    lower, upper = im3_products(time, source, output, tones_at=0.0)
    span = coherent_window(time)
    amplitude = spectrum(output[span])
    duration = time[span.stop] - time[span.start]
    frequency = np.arange(len(amplitude)) / duration
    tone = amplitude[round(60e6 * duration)]
    level = 20 * np.log10(np.maximum(amplitude, 1e-12) / tone)

    figure, axes = plt.subplots(figsize=(6.5, 4.2))
    shown = frequency <= 400e6
    axes.vlines(frequency[shown] / 1e6, -160, level[shown], color="tab:blue", linewidth=1)
    axes.text(0.97, 0.95, f"third-order products\n56 MHz: {lower:.1f} dBc\n68 MHz: {upper:.1f} dBc",
              transform=axes.transAxes, ha="right", va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "lightgray"})
    axes.set_xlim(0, 400)
    axes.set_ylim(-120, 10)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Output against the 60 MHz tone (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.set_title("Two-tone output, 60 and 64 MHz at 70 mV peak each, tt, extracted core")
    axes.title.set_fontsize(9)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, out / "datasheet_two_tone.png",
         "make datasheet: signoff sim im3 at tt (im3.txt), 250 ns rectangular window, extracted ladder core, "
         "other blocks schematic")
    return lower, upper


def plot_im3_frequency(model_root, out):
    figure, (im3, iip3) = plt.subplots(1, 2, figsize=(9, 4.2))
    summary = {}
    for corner in CORNERS:
        records, passband = model_records(model_root, corner)
        low, level, intercept = (np.array(column) for column in zip(*passband))
        im3.plot(low, level, marker=".", color=COLOURS[corner], linewidth=1, label=corner)
        iip3.plot(low, intercept, marker=".", color=COLOURS[corner], linewidth=1, label=corner)
        summary[corner] = records
    im3.axhline(-36, color="gray", linewidth=0.8, linestyle="--")
    im3.set_ylabel("Worst third-order product (dBc)")
    im3.set_title("IM3, two tones 4 MHz apart, 70 mV peak each")
    iip3.set_ylabel("IIP3, peak differential per tone (mV)")
    iip3.set_title("Input third-order intercept")
    for axes in (im3, iip3):
        axes.set_xlabel("Lower tone (MHz)")
        axes.grid(True, linewidth=0.3)
        axes.title.set_fontsize(9)
    im3.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, out / "datasheet_im3_frequency.png",
         "make model: long two-tone records of the model (2^16 samples, coherent) at every corner, "
         "from the model bench's parameters on the extracted core")
    return summary


def plot_noise(root, out):
    gain_path = run_file(root, "typical", "noise_sweep", "tt", "noise_gain.txt")
    noise_path = run_file(root, "typical", "noise_sweep", "tt", "noise_output.txt")
    frequency, response = read_ac(gain_path)
    noise = read_wrdata(noise_path, "frequency")
    if "onoise_spectrum" not in noise:
        raise MeasurementError(f"{noise_path}: no vector onoise_spectrum")
    if len(noise["frequency"]) != len(frequency) or np.any(
            np.abs(noise["frequency"] / frequency - 1) > 1e-6):
        raise MeasurementError(f"{noise_path}: its frequencies differ from those of {gain_path}")
    input_noise = noise["onoise_spectrum"] / np.abs(response) * 1e9
    at_50m = float(np.interp(np.log10(50e6), np.log10(frequency), input_noise))

    figure, axes = plt.subplots(figsize=(6.5, 4.2))
    axes.loglog(frequency / 1e6, input_noise, color="tab:blue")
    axes.axhline(10, color="gray", linewidth=0.8, linestyle="--")
    axes.plot([50], [at_50m], marker="o", color="tab:red")
    axes.annotate(f"{at_50m:.2f} nV/rtHz at 50 MHz", (50, at_50m), xytext=(-10, 14),
                  textcoords="offset points", ha="center", fontsize=8)
    axes.set_xlim(1, 1000)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Input-referred noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title("Input-referred noise, tt, extracted core")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, out / "datasheet_noise.png",
         "make datasheet: signoff sim noise_sweep at tt (.noise), referred to the differential source EMF, "
         "extracted ladder core, other blocks schematic")
    return at_50m


def forward_limit(table, device):
    """Last bias of the sweep at which the junction current is below its share of the drain current."""
    below = table[f"{device}_body_A"] < JUNCTION_SHARE * table[f"{device}_id_uA"] * 1e-6
    if not below[0]:
        raise MeasurementError(f"the {device} junction conducts already with no forward bias")
    if below.all():
        return len(below) - 1
    return int(np.argmin(below)) - 1


def common_limit(table):
    """Index of the last bias at which neither device's junction conducts."""
    return min(forward_limit(table, "nmos"), forward_limit(table, "pmos"))


def body_bias_tables(root):
    tables = {}
    for corner in BODY_CORNERS:
        path = Path(root) / "body_bias" / corner / "run.log"
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file (did the body bias run at {corner} fail?)")
        tables[corner] = (tagged_rows(path, "body", BODY_COLUMNS), tagged_rows(path, "rail", RAIL_COLUMNS))
    return tables


def plot_body_bias(tables, out):
    figure, (rail_axes, body_axes, junction_axes) = plt.subplots(1, 3, figsize=(11, 4))
    for corner, (body, rail) in tables.items():
        colour = COLOURS[corner]
        reference = np.interp(0.90, rail["rail_V"], rail["unit_gm_uS"])
        rail_axes.plot(rail["rail_V"], rail["unit_gm_uS"] / reference, color=colour, marker=".", label=corner)
        limit = common_limit(body)
        body_axes.plot(body["bias_V"], body["unit_gm_uS"] / body["unit_gm_uS"][0], color=colour,
                       linewidth=0.8, linestyle=":")
        body_axes.plot(body["bias_V"][:limit + 1], body["unit_gm_uS"][:limit + 1] / body["unit_gm_uS"][0],
                       color=colour, label=corner)
        junction_axes.semilogy(body["bias_V"], body["nmos_body_A"] / (body["nmos_id_uA"] * 1e-6),
                               color=colour, label=corner)
    for axes in (rail_axes, body_axes):
        axes.set_ylim(0, 8)
        axes.set_ylabel("Unit gm against 0.90 V, no bias")
        axes.grid(True, linewidth=0.3)
    rail_axes.set_xlabel("Rail (V), bodies on their sources")
    rail_axes.set_title("Tuning by the rail", fontsize=9)
    rail_axes.legend(fontsize=7)
    body_axes.set_xlabel("Forward body bias (V), 0.90 V rail")
    body_axes.set_title("Tuning by forward body bias", fontsize=9)
    junction_axes.axhline(JUNCTION_SHARE, color="gray", linewidth=0.8, linestyle="--")
    junction_axes.set_ylim(1e-12, 1)
    junction_axes.set_xlabel("Forward body bias (V)")
    junction_axes.set_ylabel("NMOS junction current / drain current")
    junction_axes.set_title("Junction current of the NMOS unit", fontsize=9)
    junction_axes.grid(True, which="major", linewidth=0.3)
    figure.suptitle("Unit inverter (1.4/2.8 um, L = 0.2 um), sg13_lv at the kit's corner models, schematic")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, out / "datasheet_body_bias.png",
         "ngspice benches/body_bias.sp at five corners (make body-bias), single devices, schematic. "
         "Dotted: beyond 1% junction current")


def plot_layout(raw, out):
    if not Path(raw).is_file():
        raise MeasurementError(f"{raw}: no such file (layout_image.py writes it)")
    image = plt.imread(raw)
    figure, axes = plt.subplots(figsize=(4.2, 6.6))
    axes.imshow(image)
    axes.set_axis_off()
    axes.set_title("Ladder core, drawn layout", fontsize=9)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, out / "datasheet_layout.png", "make layout (build/layout/ladder_core.gds), drawn layout")


# Figures for the text

def print_body_bias(tables):
    print("datasheet: body bias, unit at a 0.90 V rail")
    print("corner  limit_V  nmos_dvth_mV  pmos_dvth_mV  nmos_junction_nA  pmos_junction_nA  "
          "gm_ratio_body  gm_ratio_body_0.4V  nmos_dvth_0.4V  pmos_dvth_0.4V  gm_ratio_rail  "
          "cd_ratio_body  ft_ratio_body")
    for corner, (body, rail) in tables.items():
        limit = common_limit(body)
        half = int(np.argmin(np.abs(body["bias_V"] - 0.4)))
        rail_ratio = rail["unit_gm_uS"][-1] / rail["unit_gm_uS"][0]
        speed = body["unit_gm_uS"] / (body["unit_cg_fF"] + body["unit_cd_fF"])
        print(f"{corner:8s} {body['bias_V'][limit]:.3f} "
              f"{(body['nmos_vth_V'][limit] - body['nmos_vth_V'][0]) * 1e3:7.1f} "
              f"{(body['pmos_vth_V'][limit] - body['pmos_vth_V'][0]) * 1e3:7.1f} "
              f"{body['nmos_body_A'][limit] * 1e9:10.3g} {body['pmos_body_A'][limit] * 1e9:10.3g} "
              f"{body['unit_gm_uS'][limit] / body['unit_gm_uS'][0]:6.2f} "
              f"{body['unit_gm_uS'][half] / body['unit_gm_uS'][0]:6.2f} "
              f"{(body['nmos_vth_V'][half] - body['nmos_vth_V'][0]) * 1e3:7.1f} "
              f"{(body['pmos_vth_V'][half] - body['pmos_vth_V'][0]) * 1e3:7.1f} "
              f"{rail_ratio:6.2f} "
              f"{body['unit_cd_fF'][limit] / body['unit_cd_fF'][0]:6.3f} "
              f"{speed[limit] / speed[0]:6.2f}")
        print(f"         rail gm (uS) {' '.join(f'{value:.1f}' for value in rail['unit_gm_uS'])}, "
              f"body gm (uS) at 0 and at the limit {body['unit_gm_uS'][0]:.1f}, {body['unit_gm_uS'][limit]:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("configuration", help="write the scratch configuration of the datasheet runs")
    write.add_argument("output", type=Path)
    plots = commands.add_parser("plots", help="draw the PNGs from the runs in a folder")
    plots.add_argument("root", type=Path, help="folder of the runs (build/datasheet)")
    plots.add_argument("--layout", type=Path, required=True, help="PNG of the core from layout_image.py")
    plots.add_argument("--out", type=Path, default=Path("doc"))
    plots.add_argument("--model", type=Path, default=Path("build"),
                       help="folder that holds make model's model-bench and model runs (build)")
    arguments = parser.parse_args()

    if arguments.command == "configuration":
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        arguments.output.write_text(configuration())
        return

    try:
        figures = plot_response(arguments.root, arguments.model, arguments.out)
        for corner, values in figures.items():
            print(f"datasheet: ac {corner}: " + ", ".join(f"{name} = {value:.4g}" for name, value in values.items()))
        plot_tuning(arguments.root, arguments.out)
        lower, upper = plot_two_tone(arguments.root, arguments.out)
        print(f"datasheet: im3 tt: lower {lower:.2f} dBc, upper {upper:.2f} dBc")
        print(f"datasheet: noise tt: {plot_noise(arguments.root, arguments.out):.3f} nV/rtHz at 50 MHz")
        tables = body_bias_tables(arguments.root)
        plot_body_bias(tables, arguments.out)
        print_body_bias(tables)
        plot_layout(arguments.layout, arguments.out)
        for corner, records in plot_im3_frequency(arguments.model, arguments.out).items():
            print(f"datasheet: model {corner}: -40 dBc at {records['tone_at_minus_40_dbc_mv']:.1f} mV a tone, "
                  f"dynamic range {records['dynamic_range_db']:.1f} dB, NSNR {records['nsnr_db']:.1f} dB")
    except MeasurementError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
