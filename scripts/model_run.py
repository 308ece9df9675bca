#!/usr/bin/env python3
# azuref model bench and model sweep

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import (MeasureError, NOMINAL_CODE, OUTPUTS, TRIM_CODES, box_drift_pct, line_pct,
                     read_table, shift_pct, trim_figures)
from model_fit import FitError, fit_line, fit_ripple, fit_supply_current, fit_temperature, fit_trim

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "azuref.spice"
MODEL_SOURCE = ROOT / "model" / "azuref.va"

# Model reference point and range
TNOM = 27.0
SUPPLY_RANGE = (1.62, 1.98)
FIT_TEMPS = (0.0, 20.0, 45.0, 70.0)
CHECK_TEMPS = (10.0, 35.0, 60.0)

# Ripple windows of the ripple bench, 50 mVpp at 10 MHz from 0.5 ms
QUIET = (0.41e-3, 0.5e-3)
RIPPLE = (0.52e-3, 0.56e-3)
RIPPLE_PP = 50e-3

# Long model sweep
SWEEP_RIPPLES_MV = (1, 2, 5, 10, 20, 50, 100)
SWEEP_CORNERS = ("tt", "ss_cold", "ff_hot")

# Settled-state decks agree with their power-up within this, the temperature
# walk moves by less than this between points, and the temperature and supply
# runs hold 0 to 70 C by 5 C and 37 points of 1.615 to 1.985 V
POWERUP_LIMIT_PCT = 0.1
STEP_LIMIT_PCT = 2.0
TEMP_POINTS = 15
LINE_POINTS = 37

RUN_LIMIT_S = 1800
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"


class RunError(Exception):
    pass


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set; run this through signoff")
    return value


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{name} {text!r} is not a number") from None
    if not np.isfinite(value):
        raise RunError(f"{name} is {value}")
    return value


# Decks

def top_level():
    # Drop the block includes, because the netlist brings the blocks
    return "".join(line for line in TOP.read_text().splitlines(keepends=True)
                   if not line.lower().startswith(".include"))


def compose(bench, header, netlist=None, temp=None, vdd=None, params=None):
    lines = (ROOT / bench).read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise RunError(f"{bench} does not end with .end")
    deck = [lines[0], f".include {header}"]

    # Swap the top level for the netlist, anchor the project's includes
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1]
            if target == "spice/azuref.spice":
                if netlist is None:
                    raise RunError(f"{bench} needs the transistor netlist")
                deck += [f".include {netlist}", top_level()]
                continue
            if (ROOT / target).is_file():
                line = f".include {ROOT / target}"
        deck.append(line)

    # Overrides come last, because the last .temp and .param win
    if temp is not None:
        deck.append(f".temp {temp:g}")
    if vdd is not None:
        deck.append(f".param vdd={vdd:g}")
    for name, value in (params or {}).items():
        deck.append(f".param {name}={value:g}")
    deck.append(".end")
    return "\n".join(deck) + "\n"


def log_faults(log):
    # Refuse any error, since ngspice often exits 0 after one, and an operating
    # point that only the transient fallback found. A failed gmin or source
    # step is ngspice's note that it moves on to the next aid.
    return [line for line in log.splitlines()
            if re.search(r"error|failed|aborted|transient op started", line, re.IGNORECASE)
            and not re.search(r"(gmin|source) stepping failed", line, re.IGNORECASE)]


def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    # Replace the start-up file in one step, because the transistor decks
    # start side by side in this folder, and an ngspice that reads a file
    # another thread is rewriting runs without the sign-off's settings.
    staged = folder / f".spiceinit.{name}"
    staged.write_text(SPICEINIT)
    os.replace(staged, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise RunError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{deck} ran longer than {RUN_LIMIT_S} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    bad = log_faults(log)
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise RunError(f"{deck}: {detail.strip()}")
    return log


def printed(log, names, source):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            values.setdefault(match.group(1), number(match.group(2), match.group(1)))
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"{source} printed no {', '.join(missing)}")
    return values


def load(path, columns, min_rows):
    try:
        return read_table(path, columns, min_rows)
    except MeasureError as error:
        raise RunError(str(error)) from None


# Transistor runs

def settled_deck(folder, name, header, netlist, walk=False):
    log = run_deck(folder, name, compose(f"benches/{name}.spice", header, netlist))
    figures = printed(log, ("powerup_diff_pct",) + (("step_pct",) if walk else ()), name)
    difference = figures["powerup_diff_pct"]
    if not difference <= POWERUP_LIMIT_PCT:
        raise RunError(f"{name}: operating point {difference:.4g} % from its power-up, "
                       f"more than {POWERUP_LIMIT_PCT:g} %")
    step = figures.get("step_pct", 0.0)
    if not step <= STEP_LIMIT_PCT:
        raise RunError(f"{name}: output 1 moves {step:.4g} % between neighbouring points, "
                       f"more than {STEP_LIMIT_PCT:g} %, so the walk left its state")
    progress(f"{name}: operating point {difference:.2g} % from its power-up")


def point_from(table, column, at):
    currents = np.array([np.interp(at, table[column], table[output]) for output in OUTPUTS])
    return currents, float(np.interp(at, table[column], table["idd"]))


def transistor_runs(folder, header, netlist, corner_temp, corner_vdd):
    # One ngspice a deck, the four side by side
    decks = {
        "temp": lambda: settled_deck(folder, "temp", header, netlist, walk=True),
        "line": lambda: run_deck(folder, "line", compose("benches/line.spice", header, netlist)),
        "trim": lambda: settled_deck(folder, "trim", header, netlist),
        "ripple": lambda: run_deck(folder, "ripple", compose("benches/ripple.spice", header, netlist)),
    }
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = {name: pool.submit(deck) for name, deck in decks.items()}
    for name, run in runs.items():
        run.result()
    progress("temperature, supply, trim and ripple runs done")

    # Temperatures at the corner supply, supply ends at the corner temperature
    temp = load(folder / "temp.dat", ("temp",) + OUTPUTS + ("idd",), TEMP_POINTS)
    line = load(folder / "line.dat", ("vdd",) + OUTPUTS + ("idd",), LINE_POINTS)
    points = {}
    for value in sorted(set(FIT_TEMPS + CHECK_TEMPS)):
        if not np.any(np.abs(temp["temp"] - value) < 1e-6):
            raise RunError(f"temp.dat has no point at {value:g} C")
        points[(value, corner_vdd)] = point_from(temp, "temp", value)
    for value in SUPPLY_RANGE:
        if not line["vdd"].min() <= value <= line["vdd"].max():
            raise RunError(f"line.dat does not reach {value:g} V")
        points.setdefault((corner_temp, value), point_from(line, "vdd", value))
    for (value, supply), (currents, _) in sorted(points.items()):
        progress(f"{value:g} C, {supply:g} V: {currents.mean() * 1e9:.4f} nA")

    trim = load(folder / "trim.dat", ("code",) + OUTPUTS, len(TRIM_CODES))
    ripple = load(folder / "ripple.dat", ("time", "vdd") + OUTPUTS, 4)
    return points, trim, ripple


# Fit

def fit(points, trim, ripple, corner_temp, corner_vdd):
    def mean_current(key):
        return points[key][0].mean()

    def own_current(key):
        currents, idd = points[key]
        return idd - currents.sum()

    fit_keys = [(temp, corner_vdd) for temp in FIT_TEMPS]
    line_keys = [(corner_temp, vdd) for vdd in SUPPLY_RANGE]
    temps = [temp for temp, _ in fit_keys]
    supplies = [vdd for _, vdd in line_keys]

    params = {"tnom": TNOM, "vnom": corner_vdd}
    params.update(fit_temperature(temps, [mean_current(key) for key in fit_keys], TNOM))
    params.update(fit_line(supplies, [mean_current(key) for key in line_keys], corner_vdd))
    code_mean = np.mean([trim[output] for output in OUTPUTS], axis=0)
    params.update(fit_trim(trim["code"], code_mean))
    ripple_params, power = fit_ripple(ripple["time"], ripple["vdd"], [ripple[output] for output in OUTPUTS],
                                      QUIET, RIPPLE)
    params.update(ripple_params)
    params.update(fit_supply_current(temps, [own_current(key) for key in fit_keys], TNOM,
                                     supplies, [own_current(key) for key in line_keys], corner_vdd))
    progress(f"ripple power {power:.1f} mV^2 in the rippled window")
    return params


def model_card(params, corner):
    values = " ".join(f"{name}={value:.10g}" for name, value in params.items())
    return (f"* azuref model fitted at {corner}, written by scripts/model_run.py\n"
            f".model azuref_fit azuref {values}\n")


def compile_model(folder):
    target = folder / "azuref.osdi"
    try:
        result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], capture_output=True,
                                text=True, timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise RunError("openvaf is not installed") from None
    if result.returncode != 0 or not target.is_file():
        raise RunError(f"openvaf failed on {MODEL_SOURCE}: {(result.stdout + result.stderr).strip()[-400:]}")
    progress(f"compiled {target}")


# Model runs

def model_runs(folder, header, corner_temp, corner_vdd):
    run_deck(folder, "model", compose("benches/model.spice", header, temp=corner_temp, vdd=corner_vdd,
                                      params={"ripple_pp": RIPPLE_PP}))
    temp = load(folder / "model_temp.dat", ("temp",) + OUTPUTS, 3)
    line = load(folder / "model_line.dat", ("vdd",) + OUTPUTS, 3)
    trim = load(folder / "model_trim.dat", ("code",) + OUTPUTS, len(TRIM_CODES))
    ripple = load(folder / "model_ripple.dat", ("time", "vdd") + OUTPUTS, 4)
    return temp, line, trim, ripple


def model_at(table, temp):
    hits = np.flatnonzero(np.abs(table["temp"] - temp) < 1e-6)
    if hits.size != 1:
        raise RunError(f"the model's temperature sweep has no point at {temp:g} C")
    return np.array([table[output][hits[0]] for output in OUTPUTS])


def compare(points, model_temp, corner_vdd, temps):
    worst = 0.0
    for temp in temps:
        transistors = points[(temp, corner_vdd)][0]
        error = np.max(np.abs(model_at(model_temp, temp) / transistors - 1.0)) * 100
        progress(f"{temp:g} C: transistors {transistors.mean() * 1e9:.4f} nA, model error {error:.4f} %")
        worst = max(worst, error)
    return worst


def run_bench(args):
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    corner_temp = number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    corner_vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")

    # Transistors, fit, model
    progress(f"transistor runs at {corner}")
    points, trim, ripple = transistor_runs(folder, header, netlist, corner_temp, corner_vdd)
    params = fit(points, trim, ripple, corner_temp, corner_vdd)
    (folder / "azuref_fit.model").write_text(model_card(params, corner))
    (folder / "azuref_fit.json").write_text(json.dumps(params, indent=1) + "\n")
    compile_model(folder)
    model_temp, model_line, model_trim, model_ripple = model_runs(folder, header, corner_temp, corner_vdd)

    # Agreement and the model's own figures
    figures = [
        ("temp_error_pct", compare(points, model_temp, corner_vdd, CHECK_TEMPS)),
        ("fit_error_pct", compare(points, model_temp, corner_vdd, FIT_TEMPS)),
    ]
    try:
        figures += [("drift_pct", max(box_drift_pct(model_temp["temp"], model_temp[output], TNOM)
                                      for output in OUTPUTS))]
        figures += [("line_pct", max(line_pct(model_line["vdd"], model_line[output], corner_vdd)
                                     for output in OUTPUTS))]
        trim_result = trim_figures(model_trim["code"], [model_trim[output] for output in OUTPUTS])
        figures += [("trim_range_pct", min(trim_result["range_pct"]))]
        figures += [("ripple_shift_pct", max(shift_pct(model_ripple["time"], model_ripple[output], QUIET, RIPPLE)
                                             for output in OUTPUTS))]
    except MeasureError as error:
        raise RunError(f"model figures: {error}") from None
    return figures


# Long sweep

def sweep_grid(folder, header, code, supplies):
    name = f"sweep_code{code}"
    run_deck(folder, name, compose("benches/model_sweep.spice", header, params={"code": code}))
    (folder / "sweep.dat").rename(folder / f"{name}.dat")
    table = load(folder / f"{name}.dat", ("temp", "i1", "i2", "i3"), 4)

    # Temperature runs inside supply, so rows are supplies
    temps = np.unique(table["temp"])
    shape = (len(supplies), len(temps))
    if table["i1"].size != shape[0] * shape[1]:
        raise RunError(f"{name}.dat holds {table['i1'].size} points, not {shape[0]} supplies by {shape[1]} temperatures")
    return temps, [table[output].reshape(shape) for output in OUTPUTS]


def sweep_corner(folder, header, vnom):
    supplies = np.round(np.arange(SUPPLY_RANGE[0], SUPPLY_RANGE[1] + 0.005, 0.01), 2)
    grids = {}
    for code in TRIM_CODES:
        temps, grids[code] = sweep_grid(folder, header, code, supplies)
    progress(f"swept {len(temps)} temperatures by {len(supplies)} supplies at {len(TRIM_CODES)} codes")

    # Drift per code and supply, line per code and temperature
    drift = [box_drift_pct(temps, grid[row], TNOM)
             for outputs in grids.values() for grid in outputs for row in range(len(supplies))]
    line = [line_pct(supplies, grid[:, column], vnom)
            for outputs in grids.values() for grid in outputs for column in range(len(temps))]
    lowest, highest = grids[TRIM_CODES[0]], grids[TRIM_CODES[-1]]
    ranges = np.concatenate([((high - low) / nominal).ravel() * 100
                             for low, high, nominal in zip(lowest, highest, grids[NOMINAL_CODE])])

    # Ripple, one model run per amplitude
    shifts = {}
    for ripple_mv in SWEEP_RIPPLES_MV:
        name = f"ripple_{ripple_mv}mV"
        run_deck(folder, name, compose("benches/model.spice", header, params={"ripple_pp": ripple_mv * 1e-3}))
        table = load(folder / "model_ripple.dat", ("time",) + OUTPUTS, 4)
        (folder / "model_ripple.dat").rename(folder / f"{name}.dat")
        shifts[ripple_mv] = max(shift_pct(table["time"], table[output], QUIET, RIPPLE) for output in OUTPUTS)
        progress(f"{ripple_mv} mVpp ripple moves the mean by {shifts[ripple_mv]:.4f} %")

    return {
        "drift_pct_max": max(drift),
        "line_pct_max": max(line),
        "trim_range_pct_min": float(ranges.min()),
        "trim_range_pct_max": float(ranges.max()),
        "ripple_shift_pct": {str(key): value for key, value in shifts.items()},
    }


def run_sweep(args):
    fits = Path(args.fits).resolve()
    out = Path(args.out).resolve()
    summary = {}
    for corner in args.corners:
        source = fits / corner
        for name in ("azuref_fit.model", "azuref_fit.json", "header.spice"):
            if not (source / name).is_file():
                raise RunError(f"{source / name} is missing; run the model bench at {corner} first")
        fitted = json.loads((source / "azuref_fit.json").read_text())

        # Reuse the corner's fit and kit models
        folder = out / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "azuref_fit.model").write_text((source / "azuref_fit.model").read_text())
        compile_model(folder)
        progress(f"{corner}: sweeping the model fitted in {source}")
        summary[corner] = sweep_corner(folder, str(source / "header.spice"), fitted["vnom"])

    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    for corner, result in summary.items():
        print(f"{corner}: drift at most {result['drift_pct_max']:.3f} % over codes and supplies, "
              f"line at most {result['line_pct_max']:.3f} % over codes and temperatures, "
              f"trim range {result['trim_range_pct_min']:.2f} to {result['trim_range_pct_max']:.2f} %")
        for ripple_mv, shift in result["ripple_shift_pct"].items():
            print(f"{corner}: {ripple_mv} mVpp ripple moves the mean by {shift:.4f} %")
    print(f"model sweep: summary in {out / 'summary.json'}")
    return []


def build_parser():
    parser = argparse.ArgumentParser(description="Fit and run the azuref Verilog-A model.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="signoff command bench: transistor runs, fit, model, agreement") \
        .set_defaults(handler=run_bench)
    sweep = commands.add_parser("sweep", help="long model sweep from the model bench's fits")
    sweep.add_argument("fits", help="folder that holds one model bench run folder per corner")
    sweep.add_argument("out", help="output folder")
    sweep.add_argument("--corners", nargs="+", default=list(SWEEP_CORNERS))
    sweep.set_defaults(handler=run_sweep)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        figures = args.handler(args)
    except (RunError, FitError, MeasureError) as error:
        print(f"model {args.command}: error: {error}", file=sys.stderr)
        return 1

    # Print only after every figure is known
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
