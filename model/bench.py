"""The model bench: fits the complex-envelope model at one corner and compares it with the transistors."""

import json
import os
import shutil
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from envelope import average_de  # noqa: E402
from fit import SweepError, fit_mode, read_levels, worst_error  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F0 = 2.44e9
REFERENCE_DBM = -21.0
TOP_DBM = 12.0
FINE_STEP_DB = 0.5

# After a drive step the output settles with the gate lines, with time
# constants of about 17 periods in LP mode and 120 in HP mode, so a level
# read 16 periods after its step lags the settled output, by up to 0.6 dB
# in LP mode. Every large-signal level here holds long enough for LP to
# settle within about 0.02 dB and for the smaller, slower HP creep to come
# within about 0.05 dB, so the model is the stage's steady response to a
# carrier. Below -9 dBm the stage is linear and the levels are short.
COARSE = [(-21.0, 24), (-17.0, 24), (-13.0, 24), *[(float(level), 96) for level in range(-9, 13, 3)]]
FINE_PERIODS = 40
SETTLE_PERIODS = 128

# HP is class AB and is read against its gain at the lowest drive, as the
# hp_p1db row reads it. LP sits near class B, its gain rising 5 dB from the
# lowest drive, so its compression is read against its peak gain.
MODES = {
    "hp": {"mode_level": 1, "reference": "lowest", "request": "p1db"},
    "lp": {"mode_level": 0, "reference": "peak", "request": "p1peak"},
}


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff, which sets it")
    return value


# Decks

def write_circuit(folder, header, netlist):
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'build/xschem/libpa_driver.spice'}",
        f".include {ROOT / 'spice/libpa_xfmr.spice'}",
        f".include {ROOT / 'spice/libpa.spice'}",
        f".include {ROOT / 'benches/libpa_bench.inc'}",
    ]
    (folder / "circuit.inc").write_text("\n".join(lines) + "\n")


def write_staircase(folder, mode_level, levels):
    """Levels are (dBm available, periods), each starting on a zero
    crossing of the carrier."""
    period = 1.0 / F0
    points = []
    time = 0.0
    for level, periods in levels:
        env = np.sqrt(8.0 * 100.0 * 1e-3 * 10.0 ** (level / 10.0))
        points.append((time + 1e-12 if points else 0.0, env))
        time += periods * period
        points.append((time, env))
    pwl = "\n".join(f"+ {t:.6e} {v:.6e}" for t, v in points)
    (folder / "staircase.inc").write_text(
        f".param mode_level={mode_level} f0={F0:g}\n"
        f".csparam f0={F0:g} tstop={time:.6e}\n"
        f"venv env 0 pwl(\n{pwl} )\n")


def start_run(folder, header, netlist, mode, levels):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("sweep.txt", "levels.txt"):
        (folder / stale).unlink(missing_ok=True)
    write_circuit(folder, header, netlist)
    write_staircase(folder, MODES[mode]["mode_level"], levels)
    shutil.copy(ROOT / "benches/model_sweep.sp", folder / "run.sp")
    osdi = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        + "".join(f"osdi {osdi / name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_runs(runs):
    failed = []
    for folder, process in runs.items():
        if process.wait() != 0 or not (folder / "sweep.txt").is_file():
            failed.append(folder.name)
    if failed:
        raise BenchError(f"ngspice failed in {', '.join(failed)} (see run.log there)")


def measure(folder, requests=()):
    """Runs the sweep measurement on a run folder and returns its figures."""
    command = ["tclsh", str(ROOT / "benches/measure/sweep.tcl"), "--table", "levels.txt", "sweep.txt", *requests]
    result = subprocess.run(command, cwd=folder, env={**os.environ, "SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{folder.name}: {result.stderr.strip() or result.stdout.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return figures


# Windows of the fine runs

def fine_levels(model):
    """The reference level, then 0.5 dB steps from 1.5 dB below the model's
    compression point (or 1 dB below its peak gain, for a peak reference) to
    1.5 dB above it, within the sweeps' top drive. The first step is a jump,
    so its level holds long enough to settle."""
    p1db_in, _ = model.p1db()
    start = p1db_in - 1.5
    if model.reference == "peak":
        grid = np.arange(model.drive_min_dbm, model.drive_max_dbm + 0.005, 0.01)
        start = min(start, float(grid[np.argmax(model.gain_db(grid))]) - 1.0)
    start = max(FINE_STEP_DB * np.floor(start / FINE_STEP_DB), REFERENCE_DBM + 6.0)
    stop = min(TOP_DBM, p1db_in + 1.5)
    steps = np.arange(start, stop + 1e-9, FINE_STEP_DB)
    return [(REFERENCE_DBM, 24), (float(steps[0]), SETTLE_PERIODS), *[(float(level), FINE_PERIODS) for level in steps[1:]]]


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    problems = []
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "models": {}, "residuals": {},
              "fine_levels_dbm": {}, "results": {}, "problems": problems}

    # coarse sweeps and the fit
    runs = {}
    for mode in MODES:
        run = folder / f"{mode}_coarse"
        runs[run] = start_run(run, header, netlist, mode, COARSE)
    finish_runs(runs)

    models = {}
    for mode, setting in MODES.items():
        measure(folder / f"{mode}_coarse")
        model, record["residuals"][mode] = fit_mode(mode, read_levels(folder / f"{mode}_coarse/levels.txt"))
        model.reference = setting["reference"]
        models[mode] = model
        record["models"][mode] = asdict(model)

    # independent fine sweeps around each compression point
    runs = {}
    for mode, model in models.items():
        try:
            levels = fine_levels(model)
        except ValueError as error:
            problems.append(str(error))
            continue
        record["fine_levels_dbm"][mode] = [level for level, _ in levels]
        run = folder / f"{mode}_fine"
        runs[run] = start_run(run, header, netlist, mode, levels)
    finish_runs(runs)

    for mode in record["fine_levels_dbm"]:
        where = MODES[mode]["request"]
        try:
            figures = measure(folder / f"{mode}_fine", [f"p1db={where}", f"phase=phase@{where}"])
        except BenchError as error:
            problems.append(str(error))
            continue
        reference_phase = read_levels(folder / f"{mode}_fine/levels.txt", minimum=2)["phase_deg"][0]
        record["results"][mode] = {
            "p1db_model_dbm": models[mode].p1db()[1],
            "p1db_sim_dbm": figures["p1db"],
            "ampm_model_deg": models[mode].ampm_at_p1db(),
            "ampm_sim_deg": (figures["phase"] - reference_phase + 180.0) % 360.0 - 180.0,
        }

    for mode, result in record["results"].items():
        print(f"p1db_{mode}_model_dbm = {result['p1db_model_dbm']:.4f}")
        print(f"p1db_{mode}_sim_dbm = {result['p1db_sim_dbm']:.4f}")
        print(f"ampm_{mode}_model_deg = {result['ampm_model_deg']:.3f}")
        print(f"ampm_{mode}_sim_deg = {result['ampm_sim_deg']:.3f}")
    if len(record["results"]) == len(MODES):
        errors = {mode: result["p1db_model_dbm"] - result["p1db_sim_dbm"]
                  for mode, result in record["results"].items()}
        worst_mode, worst = worst_error(errors)
        record["p1db_error_db"] = worst
        print(f"p1db_error_db = {worst:.4f}")
        print(f"note: the larger P1dB error is in {worst_mode.upper()} mode; the transistor figures "
              f"come from the fine runs, which the fit never saw")
    for mode, rms in record["residuals"].items():
        print(f"note: {mode.upper()} fit residuals, rms: {rms['gain_db']:.3f} dB gain, "
              f"{rms['phase_deg']:.2f} deg phase, {rms['current_ma']:.3f} mA drain current")

    try:
        average, points = average_de(list(models.values()))
        record["average_de_pct"] = average
        record["best_mode"] = points
        print(f"avg_de_pct = {average:.3f}")
        change = next((pout for pout, mode, _ in points if mode == "hp"), None)
        if change is not None:
            print(f"mode_change_dbm = {change:.1f}")
    except ValueError as error:
        problems.append(f"average drain efficiency: {error}")

    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    if problems:
        raise BenchError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SweepError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
