#!/usr/bin/env python3
"""Records from the real-number model that are too long for CI: leakage against temperature, the bias grid and
read access against supply. Block decks of the model bench run on the schematic leaves at a few points, the
model is fitted there and run in Icarus over the whole range."""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from plumwell import modelbench, snm  # noqa: E402
from plumwell.waves import load  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LEAVES = ["plumwell_bitcell", "plumwell_row", "plumwell_rowctl", "plumwell_decoder", "plumwell_column", "plumwell_sense",
          "plumwell_replica"]
OUT = ROOT / "build/model_records"
CORNERS = {"tt": (1.80, 27), "ss": (1.62, -40), "ff": (1.98, 105), "sf": (1.62, -40), "fs": (1.62, 105)}
PROCESSES = list(CORNERS)
BOLTZMANN_EV = 8.617e-5
# At -40 C every current sits near the simulator's floor (gmin of 1e-15 S), so the activation energies come
# from 27 and 105 C, and the model is fitted at 105 C, where the standby row is judged.
ENERGY_TEMPS = [27, 105]
CELLS, ROWS = 256, 16


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    # the records themselves are left out, so that one target's output does not mark the next as local
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc/model_*"],
                           cwd=ROOT, capture_output=True, text=True).stdout
    return head + ("+local changes" if dirty.strip() else "")


def point(process, vdd, temp, tag):
    """A modelbench corner on the schematic leaves and the kit's corner library."""
    folder = OUT / f"{process}_{vdd:g}_{temp:g}{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* {process}, {vdd} V, {temp} C",
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
        ".option seed=1 reltol=1e-3", f".temp {temp}", f".param vdd={vdd}",
        f'.include "{ROOT / "build/plumwell_pw2dn.spice"}"']) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(Path(ROOT / f"spice/{leaf}.sp").read_text() for leaf in LEAVES))
    levels = modelbench.rail_levels()
    return modelbench.Corner(process, vdd, temp, levels["vfbb"], levels["vrbb"], folder, header, netlist, False)


def standby_fit(corner):
    """Leakage parameters and the measured per-source powers at the rail level."""
    levels = sorted(set(modelbench.REVERSE_LEVELS) | {corner.vrbb}, reverse=True)
    log = modelbench.run_spice(corner.folder / "standby", "standby", modelbench.standby_deck(corner, levels))
    names = ["i_cell_read"] + [f"{name}{index}" for index in range(len(levels))
                               for name in ("p_cell", "i_well", "p_ctl", "p_diode", "q_cell")]
    values = modelbench.echoed(log, names)
    rows = modelbench.standby_figures(values, levels, corner.vdd)
    fit = modelbench.fit_leakage(rows, corner.vdd, corner.temp, corner.vrbb)
    fit |= {"vdd_fit_v": corner.vdd, "temp_fit_c": corner.temp}
    return fit, rows, 1e6 * values["i_cell_read"]


def run_points(parameters, points, folder):
    """The model bench at each (vdd, temp, vfbb, vrbb) point, all with the same fitted parameters."""
    figures = []
    for index, at in enumerate(points):
        figures.append(modelbench.run_model(parameters, folder / f"point{index}", at))
    return figures


def source_powers(fit, vdd, level, temp):
    """The fitted leakage equations at one level, as the model evaluates them at the fit temperature."""
    channel = vdd * (fit["i_channel_p_pa"] + fit["i_channel_n_pa"] * math.exp(level / fit["v_body_v"]))
    shape = 1.0 - math.exp(level / (BOLTZMANN_EV * (temp + 273.15)))
    junction = (vdd - level) * fit["i_junction_pa"] - level * fit["i_junction_vss_pa"] * shape
    offset = level - modelbench.rail_levels()["vrbb"]
    controller = fit["p_controller_pw"] * math.exp(fit["controller_slope_per_v"] * offset + fit["controller_curvature_per_v2"] * offset ** 2)
    diode = (vdd - level) * (fit["i_diode_pa"] - fit["g_diode_pa_per_v"] * level)
    return {"channel": channel, "junction": junction, "controller": controller, "diode": diode}


def activation_energy(temps, powers):
    """Least-squares slope of ln P against -1/kT."""
    inverse = -1.0 / (BOLTZMANN_EV * (np.array(temps) + 273.15))
    return float(np.polyfit(inverse, np.log(powers), 1)[0])


def block_ratio(rows, level):
    at_rail = next(row for row in rows if row["level"] == level)
    grounded = next(row for row in rows if row["level"] == 0.0)
    return (CELLS * at_rail["cell_pw"] + ROWS * (at_rail["controller_pw"] + at_rail["diode_pw"])) / (CELLS * grounded["cell_pw"])


def plot(path, title, note, series, xlabel, ylabel, limit=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    colours = {}
    for label, (x, y, style) in series.items():
        corner = label.split(",")[0]
        colour = colours.setdefault(corner, f"C{len(colours)}")
        axes.plot(x, y, style, color=colour, label=label)
    if limit is not None:
        axes.axhline(limit, color="grey", linestyle=":", label="specification")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.text(0.01, 0.01, note, fontsize=6, color="dimgrey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def leakage(jobs):
    """Standby power against temperature at every corner, fitted at -40, 27 and 105 C and 1.62/1.98 V at 105 C."""
    temps_fit, temps = [-40, 27, 105], list(range(-40, 106, 15)) + [105]
    temps = sorted(set(temps))
    runs = [(process, 1.8, temp) for process in PROCESSES for temp in temps_fit]
    runs += [(process, vdd, 105) for process in PROCESSES for vdd in (1.62, 1.98)]
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(runs, pool.map(lambda run: standby_fit(point(*run, "")), runs)))

    lines, series, reference = [], {}, {}
    for process in PROCESSES:
        fits = {temp: results[(process, 1.8, temp)] for temp in temps_fit}
        rail = modelbench.rail_levels()["vrbb"]
        energies = {}
        for source, name in (("channel", "ea_channel_ev"), ("junction", "ea_junction_ev"),
                             ("controller", "ea_controller_ev"), ("diode", "ea_diode_ev")):
            energies[name] = activation_energy(ENERGY_TEMPS, [source_powers(fits[temp][0], 1.8, rail, temp)[source] for temp in ENERGY_TEMPS])
        low, high = results[(process, 1.62, 105)][0], results[(process, 1.98, 105)][0]
        current = [fit["i_channel_n_pa"] * math.exp(rail / fit["v_body_v"]) + fit["i_channel_p_pa"] for fit in (low, high)]
        dibl = 0.36 / math.log(current[1] / current[0]) if current[1] > current[0] else 10.0
        parameters = fits[105][0] | energies | {"v_dibl_v": dibl}
        reference[process] = parameters
        model = run_points(parameters, [{"vdd_v": 1.8, "temp_c": temp, "vrbb_v": rail} for temp in temps],
                           OUT / f"leakage_{process}")
        blocks = {temp: block_ratio(results[(process, 1.8, temp)][1], rail) for temp in temps_fit}
        for temp, figures in zip(temps, model):
            measured = f"{blocks[temp]:.3f}" if temp in blocks else ""
            lines.append(f"| {process} | {temp} | {figures['model_biased_array_pw'] / CELLS:.2f} | "
                         f"{figures['model_baseline_array_pw'] / CELLS:.2f} | {figures['model_cell_channel_pw']:.2f} | "
                         f"{figures['model_cell_junction_pw']:.2f} | {figures['model_controller_pw']:.1f} | "
                         f"{figures['model_well_diode_pw']:.1f} | {figures['model_leakage_ratio']:.3f} | {measured} |")
        series[process] = (temps, [figures["model_leakage_ratio"] for figures in model], "-")
        series[f"{process}, blocks"] = (temps_fit, [blocks[temp] for temp in temps_fit], "o")
        lines_energy = ", ".join(f"{name} {value:.3f}" for name, value in energies.items())
        lines.append(f"| {process} | | fit: {lines_energy}, v_dibl_v {dibl:.3f} | | | | | | | |")

    run = f"make model-leakage on commit {revision()}"
    header = ["<!-- generated by scripts/model_records.py (make model-leakage); do not edit -->",
              "# Standby leakage against temperature (model)", "",
              f"Generated by scripts/model_records.py (`{run}`). Model figures at 1.8 V and VRBB at its rail level,"
              " fitted from the model bench's standby block deck on the schematic leaves at 105 C, with activation"
              " energies from 27 and 105 C and the supply slope from 1.62 and 1.98 V at 105 C. The last column is"
              " the same ratio straight from the block operating points at -40, 27 and 105 C; at -40 C those sit"
              " near the simulator's current floor. Power per bit in pW; the controller and the wells"
              " of one row in pW.", "",
              "| Corner | Temperature (C) | Biased per bit | Grounded per bit | Cell channel | Cell junction | Controller | Row wells | Ratio | Blocks |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    (ROOT / "doc/model_leakage.md").write_text("\n".join(header + lines) + "\n")
    plot(ROOT / "doc/model_leakage.png", "Standby ratio against temperature, 1.8 V (model)", f"model figure: {run}",
         series, "temperature (C)", "biased / grounded-body", 0.6)
    return reference


def bias_grid(jobs):
    """The ratio over VRBB at 105 C and both supplies, and the read split and margins over VFBB at ss, -40 C."""
    runs = [(process, vdd, 105) for process in PROCESSES for vdd in (1.62, 1.98)]
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(runs, pool.map(lambda run: standby_fit(point(*run, "")), runs)))
    reverse_levels = [-0.1, -0.15, -0.2, -0.25, -0.3, -0.35, -0.4]
    lines, series = [], {}
    for process in PROCESSES:
        for vdd in (1.62, 1.98):
            fit = results[(process, vdd, 105)][0]
            model = run_points(fit, [{"vdd_v": vdd, "temp_c": 105, "vrbb_v": level} for level in reverse_levels],
                               OUT / f"grid_{process}_{vdd:g}")
            ratios = [figures["model_leakage_ratio"] for figures in model]
            lines.append(f"| {process} | {vdd:.2f} | " + " | ".join(f"{ratio:.3f}" for ratio in ratios) + " |")
            if vdd == 1.62:
                series[process] = (reverse_levels, ratios, "-o")

    # forward rail at the slow read corner
    corner = point("ss", 1.62, -40, "")
    path = modelbench.path_figures(load(_path_run(corner)), corner.vdd)
    forward_levels = [0.2, 0.25, 0.3, 0.33, 0.35, 0.4, 0.45]
    forward_lines = []
    for level in forward_levels:
        shifted = modelbench.Corner(corner.name, corner.vdd, corner.temp, level, corner.vrbb,
                                    corner.folder.parent / f"ss_forward_{level:g}", corner.header, corner.netlist, False)
        shifted.folder.mkdir(parents=True, exist_ok=True)
        fit, _, i_cell = standby_fit(shifted)
        read = []
        for supply, forward in ((corner.vdd, level), (0.9 * corner.vdd, level), (corner.vdd, level - 0.1)):
            folder = shifted.folder / f"read_{supply:g}_{forward:g}"
            modelbench.run_spice(folder, "read", modelbench.butterfly_deck(shifted, "read.sp", supply, forward, corner.vrbb))
            read.append(1e3 * snm.snm_from_file(folder / "butterfly.txt"))
        parameters = modelbench.core_parameters(path, i_cell, corner.vdd) | modelbench.sequencer_parameters(path)
        parameters |= fit | {"read_snm_mv": read[0], "read_snm_per_vdd": (read[0] - read[1]) / (100 * corner.vdd),
                             "read_snm_per_vfbb": (read[0] - read[2]) / 100, "vfbb_fit_v": level}
        figures = modelbench.run_model(parameters, shifted.folder / "icarus",
                                       {"vdd_v": corner.vdd, "temp_c": corner.temp, "vfbb_v": level, "vrbb_v": corner.vrbb})
        forward_lines.append(f"| {level:.2f} | {i_cell:.1f} | {figures['model_split_at_sae_mv']:.0f} | "
                             f"{figures['model_read_snm_mv']:.1f} | {figures['model_wrong_bits']:.0f} |")

    run = f"make model-bias-grid on commit {revision()}"
    text = ["<!-- generated by scripts/model_records.py (make model-bias-grid); do not edit -->", "# Bias rails (model)", "",
            f"Generated by scripts/model_records.py (`{run}`). Model figures, fitted from the model bench's block"
            " decks on the schematic leaves. The standby ratio at 105 C against VRBB, each corner fitted at its"
            " supply:", "",
            "| Corner | VDD (V) | " + " | ".join(f"VRBB {level:g} V" for level in reverse_levels) + " |",
            "|---|---|" + "---|" * len(reverse_levels), *lines, "",
            "The read at ss, -40 C, 1.62 V against VFBB (step delays from one path run at VFBB 0.33 V; cell read"
            " current, read SNM and split at SAE at each level):", "",
            "| VFBB (V) | Cell read current (uA) | Split at SAE (mV) | Read SNM (mV) | Wrong bits |",
            "|---|---|---|---|---|", *forward_lines]
    (ROOT / "doc/model_bias_grid.md").write_text("\n".join(text) + "\n")
    plot(ROOT / "doc/model_bias_grid.png", "Standby ratio against VRBB, 105 C, 1.62 V (model)", f"model figure: {run}",
         series, "VRBB (V)", "biased / grounded-body", 0.6)


def _path_run(corner):
    modelbench.run_spice(corner.folder / "path", "path", modelbench.path_deck(corner))
    return corner.folder / "path" / "path.txt"


def supply(jobs):
    """Read access from 1.62 to 1.98 V at each corner's temperature, fitted at 1.62, 1.8 and 1.98 V."""
    supplies_fit = [1.62, 1.8, 1.98]
    supplies = [round(1.62 + 0.04 * step, 2) for step in range(10)]
    runs = [(process, vdd, CORNERS[process][1]) for process in PROCESSES for vdd in supplies_fit]

    def path_of(run):
        corner = point(*run, "")
        figures = modelbench.path_figures(load(_path_run(corner)), corner.vdd)
        log = modelbench.run_spice(corner.folder / "read_current", "read_current", modelbench.standby_deck(corner, [0.0, -0.3]))
        return figures, 1e6 * modelbench.echoed(log, ["i_cell_read"])["i_cell_read"]

    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(runs, pool.map(path_of, runs)))
    lines, series = [], {}
    for process in PROCESSES:
        temp = CORNERS[process][1]
        fitted = {}
        for vdd in supplies_fit:
            path, i_cell = results[(process, vdd, temp)]
            fitted[vdd] = modelbench.core_parameters(path, i_cell, vdd) | modelbench.sequencer_parameters(path)
        reads, blocks = [], []
        for vdd in supplies:
            # each parameter through the three fitted supplies, quadratic in VDD
            parameters = {name: float(np.polyval(np.polyfit(supplies_fit, [fitted[fit][name] for fit in supplies_fit], 2), vdd))
                          for name in fitted[1.8]}
            figures = modelbench.run_model(parameters, OUT / f"supply_{process}_{vdd:g}", {"vdd_v": vdd, "temp_c": temp})
            reads.append(figures["model_read_ns"])
        for vdd in supplies_fit:
            blocks.append(results[(process, vdd, temp)][0]["path_read_ns"])
        lines.append(f"| {process}, {temp} C | " + " | ".join(f"{read:.3f}" for read in reads) + " |")
        series[process] = (supplies, reads, "-")
        series[f"{process}, blocks"] = (supplies_fit, blocks, "o")
    run = f"make model-supply on commit {revision()}"
    text = ["<!-- generated by scripts/model_records.py (make model-supply); do not edit -->",
            "# Read access against supply (model)", "",
            f"Generated by scripts/model_records.py (`{run}`). Model read access in ns, from CLK at the pin to Q at"
            " 50%, with each step delay fitted from the model bench's path deck on the schematic leaves at 1.62,"
            " 1.8 and 1.98 V (quadratic in VDD between them). The specification's limit is 5 ns at ss, 1.62 V.", "",
            "| Corner | " + " | ".join(f"{vdd:.2f} V" for vdd in supplies) + " |",
            "|---|" + "---|" * len(supplies), *lines]
    (ROOT / "doc/model_supply.md").write_text("\n".join(text) + "\n")
    plot(ROOT / "doc/model_supply.png", "Read access against supply (model)", f"model figure: {run}",
         series, "VDD (V)", "read access (ns)", 5.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["leakage", "bias-grid", "supply"])
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        {"leakage": leakage, "bias-grid": bias_grid, "supply": supply}[args.record](args.jobs)
    except (modelbench.BenchError, ValueError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
