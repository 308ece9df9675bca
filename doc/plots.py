#!/usr/bin/env python3
# azuref datasheet plots

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from measure import MeasureError, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SUPPLIES = {"1.62": "tab:blue", "1.98": "tab:red"}
OUTPUT_COLORS = ("tab:blue", "tab:orange", "tab:purple")
MISMATCH_SAMPLES = 30
SAMPLE_LINE = re.compile(r"^iout([123])_na = (\S+)[ \t]*$", re.MULTILINE)


def progress(message):
    print(f"plots: {message}", flush=True)


def load(path, columns, min_rows=2):
    try:
        table = read_table(path, columns, min_rows)
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    progress(f"read {path}, {len(table[columns[0]])} rows")
    return table


def new_figure(rows=1, heights=None):
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=(6.4, 4.2), dpi=100, height_ratios=heights)
    return figure, axes


def save(figure, folder, name, run):
    figure.text(0.01, 0.01, run, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = folder / name
    figure.savefig(path)
    plt.close(figure)
    progress(f"wrote {path}, {path.stat().st_size / 1000:.0f} kB")


# iout1 of one bench at each corner

def plot_corners(axes, spec, bench, column, min_rows, markersize):
    for corner in CORNERS:
        table = load(spec / bench / corner / f"{bench}.dat", (column, "i1"), min_rows)
        axes.plot(table[column], table["i1"] * 1e9, "o-", markersize=markersize, color=COLORS[corner],
                  label=corner)


# Temperature

def overlay_model(axes, folder):
    for corner in CORNERS:
        table = load(folder / corner / "model_temp.dat", ("temp", "i1"), 3)
        axes.plot(table["temp"], table["i1"] * 1e9, "--", color=COLORS[corner], label=f"{corner} model")


def plot_temp(spec, out, run):
    figure, axes = new_figure()
    plot_corners(axes, spec, "temp", "temp", 3, 3)

    overlay_model(axes, spec / "model")

    axes.set(title="Output current against temperature, trim code 4", xlabel="Temperature (C)",
             ylabel="iout1 (nA)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncols=2)
    save(figure, out, "temp.png", run)


# Supply

def plot_line(spec, out, run):
    figure, axes = new_figure()
    plot_corners(axes, spec, "line", "vdd", 3, 3)
    axes.set(title="Output current against supply, trim code 4", xlabel="vdd (V)", ylabel="iout1 (nA)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "line.png", run)


# Start-up

def plot_startup(spec, out, run, ramp, label):
    figure, (rail, current) = new_figure(2, (1, 2.5))
    for supply, color in SUPPLIES.items():
        folder = spec / "startup" / f"tt_ramp_{ramp}_vdd_{supply}"
        free = load(folder / "startup_free.dat", ("time", "vdd", "i1"), 5)
        held = load(folder / "startup_held.dat", ("time", "i1"), 5)
        rail.plot(free["time"] * 1e6, free["vdd"], color=color)
        current.plot(free["time"] * 1e6, free["i1"] * 1e9, color=color, label=f"{supply} V, free start")
        current.plot(held["time"] * 1e6, held["i1"] * 1e9, "--", color=color,
                     label=f"{supply} V, ctrl held low until 1.62 V")
    rail.set(title=f"Start-up at tt, {label} supply ramp", ylabel="vdd (V)")
    if ramp == "1u":
        current.set_xlim(0, 400)

    # Clip the axis to the bias range, because displacement current during the
    # 1 us ramp reaches about -1 uA for a few ns and would flatten the plot.
    current.set_ylim(-10, 220)
    current.set(xlabel="Time (us)", ylabel="iout1 (nA)")
    for axes in (rail, current):
        axes.grid(alpha=0.3)
    current.legend(fontsize=8)
    save(figure, out, f"startup_{ramp}.png", run)


# Loop

def plot_loop(spec, out, run):
    figure, (gain, phase) = new_figure(2)
    for corner in CORNERS:
        table = load(spec / "loop" / corner / "loop.dat", ("frequency", "gain_db", "phase"), 3)
        gain.semilogx(table["frequency"], table["gain_db"], color=COLORS[corner], label=corner)
        phase.semilogx(table["frequency"], table["phase"], color=COLORS[corner])
    gain.axhline(0, color="0.5", linewidth=0.8)
    gain.set(title="Amplifier loop gain at the nominal operating point", ylabel="Gain (dB)")
    phase.set(xlabel="Frequency (Hz)", ylabel="Phase (deg)")
    for axes in (gain, phase):
        axes.grid(alpha=0.3, which="both")
    gain.legend(fontsize=8)
    save(figure, out, "loop.png", run)


# Trim

def plot_trim(spec, out, run):
    figure, axes = new_figure()
    plot_corners(axes, spec, "trim", "code", 8, 4)
    axes.axhline(100, color="0.5", linewidth=0.8)
    axes.set(title="Trim transfer", xlabel="Trim code", ylabel="iout1 (nA)", xticks=range(8))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "trim.png", run)


# Mismatch

def sample_currents(path):
    if not path.is_file():
        raise MeasureError(f"{path}: run log not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    currents = {}
    for output, value in SAMPLE_LINE.findall(text):
        if output in currents:
            raise MeasureError(f"{path}: iout{output}_na is printed twice")
        try:
            currents[output] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: iout{output}_na = {value} is not a number") from None
        if not np.isfinite(currents[output]):
            raise MeasureError(f"{path}: iout{output}_na is {value}")
    missing = [f"iout{output}_na" for output in "123" if output not in currents]
    if missing:
        raise MeasureError(f"{path}: {' and '.join(missing)} not printed")
    return [currents[output] for output in "123"]


def plot_mismatch(spec, out, run):
    samples = []
    for number in range(1, MISMATCH_SAMPLES + 1):
        samples.append(sample_currents(spec / "op" / f"tt_sample_{number}" / "run.log"))
    progress(f"read {MISMATCH_SAMPLES} mismatch samples in {spec / 'op'}")

    figure, axes = new_figure()
    currents = np.array(samples)
    bins = np.histogram_bin_edges(currents, bins=12)
    for output, color in enumerate(OUTPUT_COLORS):
        column = currents[:, output]
        label = f"iout{output + 1}, mean {column.mean():.1f} nA, sigma {column.std(ddof=1):.2f} nA"
        axes.hist(column, bins=bins, histtype="step", linewidth=1.5, color=color, label=label)
    axes.set(title=f"Mismatch, {MISMATCH_SAMPLES} samples at tt, trim code 4", xlabel="Output current (nA)",
             ylabel="Samples")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "mismatch.png", run)


# Noise

def plot_noise(spec, out, run):
    figure, axes = new_figure()
    axes.axvspan(0.5, 100, color="0.92", label="0.5 to 100 Hz")
    for corner in CORNERS:
        table = load(spec / "noise" / corner / "noise.dat", ("frequency", "i1_noise"), 3)
        axes.loglog(table["frequency"], table["i1_noise"] * 1e12, color=COLORS[corner], label=corner)
    axes.set(title="Output current noise into the tail load", xlabel="Frequency (Hz)",
             ylabel=r"iout1 noise (pA/$\sqrt{\mathrm{Hz}}$)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, out, "noise.png", run)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the azuref datasheet plots from a sign-off run.")
    parser.add_argument("--run", required=True, help='the run named on every plot, e.g. "CI run of commit 1234abc"')
    parser.add_argument("--spec", type=Path, default=ROOT / "build/signoff/azuref/spec",
                        help="the run's spec folder, one folder per bench (default: %(default)s)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots",
                        help="folder for the PNG files (default: %(default)s)")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")

    try:
        if not args.spec.is_dir():
            raise MeasureError(f"{args.spec}: spec folder not found")
        args.out.mkdir(parents=True, exist_ok=True)
        plot_temp(args.spec, args.out, args.run)
        plot_line(args.spec, args.out, args.run)
        plot_startup(args.spec, args.out, args.run, "1u", "1 us")
        plot_startup(args.spec, args.out, args.run, "1m", "1 ms")
        plot_loop(args.spec, args.out, args.run)
        plot_trim(args.spec, args.out, args.run)
        plot_mismatch(args.spec, args.out, args.run)
        plot_noise(args.spec, args.out, args.run)
    except (MeasureError, OSError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    progress(f"done, 8 plots in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
