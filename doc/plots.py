# Draws the datasheet's plots (doc/*.png) from the named signoff sim run folders

import argparse
import json
import math
import os
import sys

import matplotlib.pyplot as plt
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
from envelope import ModeModel  # noqa: E402
WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100
MODE_COLOURS = {"HP": "tab:blue", "LP": "tab:green"}


class PlotError(Exception):
    pass


# Tables

def read_table(path, text_columns=()):
    """Whitespace table with one header line of names. Returns name -> array,
    text for the named text columns and float everywhere else."""
    if not os.path.isfile(path):
        raise PlotError(f"missing table {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise PlotError(f"{path} has no data rows")

    names = lines[0]
    if len(set(names)) != len(names):
        raise PlotError(f"{path}: a column name appears twice in the header")
    if any(_is_number(name) for name in names):
        raise PlotError(f"{path} has no header line of column names")

    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise PlotError(f"{path} line {number}: {len(fields)} fields where the header has {len(names)}")
        for name, field in zip(names, fields):
            if name in text_columns:
                columns[name].append(field)
            elif _is_number(field):
                columns[name].append(float(field))
            else:
                raise PlotError(f"{path} line {number}: '{field}' in column {name} is not a number")
    return {name: np.array(values) for name, values in columns.items()}


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def need(table, path, names):
    missing = [name for name in names if name not in table]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)} (columns: {' '.join(table)})")


# Run folders

class Runs:
    """The run folders given on the command line, bench -> folder."""

    def __init__(self, folders, corner):
        self.folders = folders
        self.corner = corner

    def file(self, bench, name):
        if bench not in self.folders:
            raise PlotError(f"no run folder given for bench {bench} (argument {bench}=FOLDER)")
        folder = self.folders[bench]
        if not os.path.isdir(folder):
            raise PlotError(f"run folder {folder} of {bench} does not exist")
        return os.path.join(folder, "spec", bench, self.corner, name)

    def netlist(self, bench):
        """Whether the run simulated the extracted core or the schematic."""
        netlists = os.path.join(self.folders[bench], "netlists")
        extracted = os.path.join(netlists, "libpa_core.spice")
        if os.path.isfile(extracted):
            with open(extracted) as handle:
                if "extracted" in handle.readline():
                    return "extracted core"
        if os.path.isfile(os.path.join(netlists, "libpa_core.schematic.spice")):
            return "schematic"
        raise PlotError(f"cannot tell from {netlists} which netlist of libpa_core the {bench} run used")

    def footnote(self, benches):
        runs = ", ".join(f"{bench} ({self.netlist(bench)}, {self.folders[bench]})" for bench in benches)
        return f"signoff sim at {self.corner}: {runs}. Drawn by doc/plots.py."


# Plots

PLOTS = []


def plot(name, benches):
    """Registers a plot function, which takes Runs and returns a figure. The
    PNG is NAME_CORNER.png, and its footnote names the runs of the benches."""
    def register(function):
        PLOTS.append({"name": name, "benches": benches, "draw": function})
        return function
    return register


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def sweep_levels(runs, bench):
    path = runs.file(bench, "levels.txt")
    table = read_table(path)
    need(table, path, ["sweep", "pavail_dbm", "pout_dbm", "de_pct"])
    if len(set(table["sweep"])) != 1:
        raise PlotError(f"{path} holds more than one sweep")
    order = np.argsort(table["pavail_dbm"])
    return {name: values[order] for name, values in table.items()}


@plot("sweep", ["hp_sweep", "lp_sweep"])
def sweep(runs):
    figure, (power_axis,) = new_figure()
    efficiency_axis = power_axis.twinx()
    for mode, bench in [("HP", "hp_sweep"), ("LP", "lp_sweep")]:
        levels = sweep_levels(runs, bench)
        colour = MODE_COLOURS[mode]
        power_axis.plot(levels["pavail_dbm"], levels["pout_dbm"], "o-", color=colour, markersize=3,
                        label=f"{mode} output power")
        efficiency_axis.plot(levels["pavail_dbm"], levels["de_pct"], "s--", color=colour, markersize=3,
                             label=f"{mode} drain efficiency")

    power_axis.set_xlabel("Available input power (dBm)")
    power_axis.set_ylabel("Output power (dBm)")
    efficiency_axis.set_ylabel("Drain efficiency (%)")
    efficiency_axis.set_ylim(bottom=0)
    power_axis.grid(True, alpha=0.3)
    lines = power_axis.get_lines() + efficiency_axis.get_lines()
    power_axis.legend(lines, [line.get_label() for line in lines], loc="upper left", fontsize=9)
    return figure


@plot("stability", ["stability"])
def stability(runs):
    path = runs.file("stability", "kdelta.txt")
    table = read_table(path, text_columns=("file",))
    need(table, path, ["file", "frequency_hz", "k", "delta"])
    files = {"sp_hp.txt": "HP", "sp_lp.txt": "LP"}
    found = sorted(set(table["file"]))
    if found != sorted(files):
        raise PlotError(f"{path} holds {' '.join(found)}, expected {' '.join(sorted(files))}")

    figure, (k_axis, delta_axis) = new_figure(rows=2)
    for file, mode in files.items():
        rows = table["file"] == file
        frequency = table["frequency_hz"][rows] / 1e9
        if frequency.min() > 0.5 * (1 + 1e-6) or frequency.max() < 8 * (1 - 1e-6):
            raise PlotError(f"{path}: {file} spans {frequency.min():.3g} to {frequency.max():.3g} GHz, "
                            "not 0.5 to 8 GHz")
        if np.any(table["k"][rows] <= 0):
            raise PlotError(f"{path}: {file} has K at or below zero, which a log axis cannot show")
        colour = MODE_COLOURS[mode]
        k_axis.plot(frequency, table["k"][rows], color=colour, label=mode)
        delta_axis.plot(frequency, table["delta"][rows], color=colour, label=mode)

    # limits of the specification
    k_axis.axhline(1.0, color="grey", linestyle=":", label="limit")
    delta_axis.axhline(1.0, color="grey", linestyle=":", label="limit")

    k_axis.set_yscale("log")
    k_axis.set_ylabel("Rollett K")
    delta_axis.set_ylabel("|Delta|")
    delta_axis.set_ylim(0, 1.1)
    delta_axis.set_xlabel("Frequency (GHz)")
    delta_axis.set_xlim(0.5, 8)
    for axis in (k_axis, delta_axis):
        axis.grid(True, which="major", alpha=0.3)
    k_axis.legend(loc="lower right", fontsize=9, ncol=3)
    return figure


# Model

def model_record(runs):
    path = runs.file("model", "model.json")
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    try:
        with open(path) as handle:
            record = json.load(handle)
        models = {mode: ModeModel(**record["models"][mode]) for mode in ("hp", "lp")}
    except (ValueError, KeyError, TypeError) as error:
        raise PlotError(f"{path} is not a model bench record: {error}") from None
    return record, models


def model_levels(runs, mode, sweep):
    path = runs.file("model", f"{mode}_{sweep}/levels.txt")
    table = read_table(path)
    need(table, path, ["pavail_dbm", "pout_dbm", "de_pct", "phase_deg"])
    order = np.argsort(table["pavail_dbm"])
    return {name: values[order] for name, values in table.items()}


def relative_phase(phase, reference):
    return (phase - reference + 180.0) % 360.0 - 180.0


@plot("model_amam", ["model"])
def model_amam(runs):
    _, models = model_record(runs)
    figure, (power_axis, phase_axis) = new_figure(rows=2)
    for mode, model in models.items():
        colour = MODE_COLOURS[mode.upper()]
        drive = np.linspace(model.drive_min_dbm, model.drive_max_dbm, 400)
        reference = float(model.phase_deg(model.drive_min_dbm))
        power_axis.plot(drive, model.pout_dbm(drive), color=colour, label=f"{mode.upper()} model")
        phase_axis.plot(drive, model.phase_deg(drive) - reference, color=colour, label=f"{mode.upper()} model")
        coarse = model_levels(runs, mode, "coarse")
        fine = model_levels(runs, mode, "fine")
        coarse_reference = coarse["phase_deg"][0]
        fine_reference = fine["phase_deg"][0]
        power_axis.plot(coarse["pavail_dbm"], coarse["pout_dbm"], "o", color=colour, fillstyle="none",
                        markersize=5, label=f"{mode.upper()} coarse sweep (fitted)")
        power_axis.plot(fine["pavail_dbm"], fine["pout_dbm"], ".", color=colour, markersize=4,
                        label=f"{mode.upper()} fine sweep (not fitted)")
        phase_axis.plot(coarse["pavail_dbm"], relative_phase(coarse["phase_deg"], coarse_reference), "o",
                        color=colour, fillstyle="none", markersize=5)
        phase_axis.plot(fine["pavail_dbm"], relative_phase(fine["phase_deg"], fine_reference), ".",
                        color=colour, markersize=4)
        pin, pout = model.p1db()
        power_axis.plot([pin], [pout], "x", color="black", markersize=7)

    power_axis.set_ylabel("Output power (dBm)")
    phase_axis.set_ylabel("AM-PM (deg)")
    phase_axis.set_xlabel("Available input power (dBm)")
    for axis in (power_axis, phase_axis):
        axis.grid(True, alpha=0.3)
    power_axis.legend(loc="upper left", fontsize=7, ncol=2)
    return figure


@plot("model_de", ["model"])
def model_de(runs):
    record, models = model_record(runs)
    if "best_mode" not in record:
        raise PlotError("the model run formed no average drain efficiency: "
                        + "; ".join(record.get("problems", [])))
    figure, (axis,) = new_figure()
    for mode, model in models.items():
        colour = MODE_COLOURS[mode.upper()]
        drive = np.linspace(model.drive_min_dbm, model.drive_max_dbm, 400)
        axis.plot(model.pout_dbm(drive), model.de_pct(drive), color=colour, label=f"{mode.upper()} model")
        coarse = model_levels(runs, mode, "coarse")
        axis.plot(coarse["pout_dbm"], coarse["de_pct"], "o", color=colour, fillstyle="none", markersize=5,
                  label=f"{mode.upper()} coarse sweep")

    points = record["best_mode"]
    for mode in ("hp", "lp"):
        chosen = [(pout, de) for pout, name, de in points if name == mode]
        if chosen:
            axis.plot(*zip(*chosen), "D", color=MODE_COLOURS[mode.upper()], markersize=5,
                      label=f"{mode.upper()} chosen")
    change = next((pout for pout, name, _ in points if name == "hp"), None)
    if change is not None:
        axis.axvline(change - 0.5, color="grey", linestyle=":")
        axis.text(change - 0.4, 2, "mode change", fontsize=8, color="dimgrey")
    average = record["average_de_pct"]
    axis.hlines(average, -6, 10, color="black", linestyle="--",
                label=f"average over -6 to 10 dBm: {average:.1f}%")

    axis.set_xlim(-12, 13)
    axis.set_ylim(0, 45)
    axis.set_xlabel("Output power (dBm)")
    axis.set_ylabel("Drain efficiency (%)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    return figure


# Command line

def main():
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots from signoff sim run folders.")
    parser.add_argument("runs", nargs="+", metavar="BENCH=FOLDER",
                        help="a bench and the --out folder of its signoff sim run")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--only", action="append", choices=[entry["name"] for entry in PLOTS],
                        help="draw this plot alone (repeatable)")
    parser.add_argument("--out", default=HERE, help="folder for the PNGs (default: doc/)")
    arguments = parser.parse_args()

    folders = {}
    for word in arguments.runs:
        bench, separator, folder = word.partition("=")
        if not separator or not bench or not folder:
            parser.error(f"'{word}' is not BENCH=FOLDER")
        if bench in folders:
            parser.error(f"bench {bench} is given twice")
        folders[bench] = folder
    runs = Runs(folders, arguments.corner)

    chosen = [entry for entry in PLOTS if not arguments.only or entry["name"] in arguments.only]
    used = {bench for entry in chosen for bench in entry["benches"]}
    unused = sorted(set(folders) - used)
    if unused:
        parser.error(f"no plot reads bench {', '.join(unused)}")

    try:
        for entry in chosen:
            figure = entry["draw"](runs)
            figure.text(0.01, 0.01, runs.footnote(entry["benches"]), fontsize=7, color="dimgrey", wrap=True)
            figure.tight_layout(rect=(0, 0.05, 1, 1))
            path = os.path.join(arguments.out, f"{entry['name']}_{arguments.corner}.png")
            figure.savefig(path, dpi=DPI)
            plt.close(figure)
            print(f"wrote {path}")
    except PlotError as error:
        sys.exit(f"plots.py: {error}")


if __name__ == "__main__":
    main()
