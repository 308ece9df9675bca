#!/usr/bin/env python3
# azuref measurements

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

OUTPUTS = ("i1", "i2", "i3")
TARGET_A = 100e-9
TRIM_CODES = tuple(range(8))
NOMINAL_CODE = 4

# ngspice names a DC sweep's scale after the swept quantity, so a first column
# called temp-sweep or v-sweep is taken as the temperature or supply column.
SCALE_ALIASES = {"temp": ("temp-sweep",), "vdd": ("v-sweep",)}

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?|[+-]?(nan|inf|infinity)", re.IGNORECASE)


class MeasureError(Exception):
    pass


# Data files

def read_table(path, columns, min_rows=2):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: data file not found")

    lines = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        if text.strip():
            lines.append((number, text.split()))
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # Locate columns
    names = lines[0][1]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: header repeats a column name: {' '.join(names)}")
    positions = {}
    for column in columns:
        if column in names:
            positions[column] = names.index(column)
        elif names[0] in SCALE_ALIASES.get(column, ()):
            positions[column] = 0
        else:
            raise MeasureError(f"{path}: column {column} is missing (header: {' '.join(names)})")

    # Parse rows
    rows = []
    row_lines = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} entries where the header has {len(names)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}:{number}: entry {field!r} is not a number")
        rows.append([float(field) for field in fields])
        row_lines.append(number)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} are needed")

    # Reject NaN and infinity
    data = np.array(rows)
    table = {}
    for column, position in positions.items():
        values = data[:, position]
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(f"{path}:{row_lines[bad[0]]}: column {column} holds {values[bad[0]]}")
        table[column] = values
    return table


def signoff_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def signoff_vdd():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD {text!r} is not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"SIGNOFF_VDD {text!r} is not a usable supply")
    return value


# Sweeps

def sorted_sweep(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{name} sweep and current differ in length")
    if x.size < 2:
        raise MeasureError(f"{name} sweep has fewer than 2 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name} sweep holds NaN or infinity")
    order = np.argsort(x, kind="stable")
    x = x[order]
    y = y[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} sweep repeats a point")
    return x, y


def value_at(x, y, x_ref, name="sweep"):
    x, y = sorted_sweep(x, y, name)

    # Allow an overshoot of a part per billion because sweep end points are
    # rounded when ngspice prints them.
    slack = 1e-9 * (x[-1] - x[0])
    if not x[0] - slack <= x_ref <= x[-1] + slack:
        raise MeasureError(f"{name} reference {x_ref:g} lies outside the sweep {x[0]:g} to {x[-1]:g}")
    return float(np.interp(x_ref, x, y))


def spread_pct(x, y, x_ref, name):
    x, y = sorted_sweep(x, y, name)
    reference = value_at(x, y, x_ref, name)
    if reference <= 0:
        raise MeasureError(f"current at {name} {x_ref:g} is {reference:g}, not positive")
    return float((y.max() - y.min()) / reference * 100)


def box_drift_pct(temps, currents, t_ref=27.0):
    return spread_pct(temps, currents, t_ref, "temperature")


def line_pct(vdd, currents, v_ref):
    return spread_pct(vdd, currents, v_ref, "supply")


# Transients

def check_transient(t, y, name="signal"):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError(f"time and {name} differ in length")
    if t.size < 2:
        raise MeasureError(f"{name} has fewer than 2 time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name} holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    if t[-1] <= t[0]:
        raise MeasureError("run has zero length")
    return t, y


def window_mean(t, y, t0, t1):
    t, y = check_transient(t, y)
    if not t0 < t1:
        raise MeasureError(f"window {t0:g} to {t1:g} s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0:g} to {t1:g} s is outside the run {t[0]:g} to {t[-1]:g} s")

    # Clip to the window edges
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))

    return float(trapezoid(values, times) / (t1 - t0))


def shift_pct(t, y, quiet, ripple):
    quiet_mean = window_mean(t, y, *quiet)
    ripple_mean = window_mean(t, y, *ripple)
    if quiet_mean <= 0:
        raise MeasureError(f"quiet mean current is {quiet_mean:g}, not positive")
    return abs(ripple_mean - quiet_mean) / quiet_mean * 100


def final_value(t, y, tail=0.02):
    t, y = check_transient(t, y)
    return window_mean(t, y, t[-1] - tail * (t[-1] - t[0]), t[-1])


def rail_crossing(t, vdd, v_start=1.62):
    t, vdd = check_transient(t, vdd, "vdd")

    # Compare with a 1 uV margin because the low-supply corner ramps to exactly
    # 1.62 V and rounding in the file must not hide the crossing.
    above = vdd >= v_start - 1e-6
    if not above.any():
        raise MeasureError(f"vdd never reaches {v_start:g} V (peak {vdd.max():g} V)")
    first = int(np.argmax(above))
    if first == 0:
        raise MeasureError(f"vdd is already {vdd[0]:g} V at the first sample, so the ramp is not in the run")

    low, high = first - 1, first
    fraction = (v_start - vdd[low]) / (vdd[high] - vdd[low])
    return float(t[low] + min(max(fraction, 0.0), 1.0) * (t[high] - t[low]))


def band_entry(t, y, start, stop, level, tol=0.01):
    t, y = check_transient(t, y, "output")
    if not start < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")

    # Clip to the window edges
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))

    band = tol * abs(level)
    outside = np.abs(values - level) > band
    if outside[-1]:
        raise MeasureError(f"output {values[-1]:g} is still outside {tol * 100:g}% of {level:g} at {stop:g} s")
    if not outside.any():
        return float(start)

    # Interpolate the band entry after the last excursion
    last = int(np.flatnonzero(outside)[-1])
    edge = level + band if values[last] > level else level - band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def settle_time(t, vdd, y, v_start=1.62, tol=0.01, tail=0.02):
    t, y = check_transient(t, y, "output")
    start = rail_crossing(t, vdd, v_start)
    final = final_value(t, y, tail)
    if final <= 0:
        raise MeasureError(f"final output {final:g} is not positive")
    entry = band_entry(t, y, t[0], t[-1], final, tol)
    return float(max(0.0, entry - start))


def below_spans(t, outputs, level):
    t = np.asarray(t, dtype=float)
    first = t[:-1]
    second = t[1:]

    # Intersect, segment by segment, the fractions where each output is below
    low = np.zeros(first.size)
    high = np.ones(first.size)
    for y in outputs:
        y = np.asarray(y, dtype=float)
        start_below = y[:-1] < level
        end_below = y[1:] < level
        with np.errstate(divide="ignore", invalid="ignore"):
            crossing = (level - y[:-1]) / (y[1:] - y[:-1])
        low = np.maximum(low, np.where(start_below, 0.0, np.where(end_below, crossing, 1.0)))
        high = np.minimum(high, np.where(end_below, 1.0, np.where(start_below, crossing, 0.0)))

    # Weight both ends so that a whole segment ends exactly on its samples
    keep = low <= high
    starts = first[keep] * (1 - low[keep]) + second[keep] * low[keep]
    ends = first[keep] * (1 - high[keep]) + second[keep] * high[keep]
    return starts, ends


def dead_time(t, vdd, outputs, v_start=1.62, floor=10e-9):
    t, vdd = check_transient(t, vdd, "vdd")
    for y in outputs:
        check_transient(t, y, "output")
    if not outputs:
        raise MeasureError("no outputs")
    start = rail_crossing(t, vdd, v_start)

    # Join touching spans after the rail crossing
    longest = 0.0
    run_start = run_end = None
    for span_start, span_end in zip(*below_spans(t, outputs, floor)):
        if span_end < start:
            continue
        span_start = max(span_start, start)
        if run_end is not None and span_start <= run_end:
            run_end = max(run_end, span_end)
        else:
            run_start, run_end = span_start, span_end
        longest = max(longest, run_end - run_start)
    return float(longest)


def peak_value(t, outputs):
    if not outputs:
        raise MeasureError("no outputs")
    return float(max(np.max(check_transient(t, y, "output")[1]) for y in outputs))


# Supply disturbances

@dataclass
class Event:
    kind: str
    start: float
    end: float

    def __str__(self):
        return f"{self.kind} at {self.start * 1e6:g} us"


def check_flat(t, vdd, start, stop, what, limit=1e-3):
    selected = vdd[(t >= start) & (t <= stop)]
    edges = np.interp([start, stop], t, vdd)
    swing = float(np.ptp(np.concatenate((selected, edges))))
    if swing > limit:
        raise MeasureError(f"vdd moves {swing:g} V {what}, so the event times do not match the run")


def order_events(t, events, window):
    events = sorted(events, key=lambda event: event.start)
    if not events:
        raise MeasureError("no events")
    for event in events:
        if not event.start < event.end:
            raise MeasureError(f"{event} ends at {event.end:g} s, before it starts")
    if events[0].start - window < t[0]:
        raise MeasureError(f"{events[0]} leaves no {window * 1e6:g} us before it to settle")
    for event, following in zip(events, events[1:] + [None]):
        stop = following.start if following else t[-1]
        if stop - window < event.end:
            raise MeasureError(f"{event} leaves less than {window * 1e6:g} us to settle before {stop:g} s")
    return events


def recovery_times(t, vdd, outputs, events, window=20e-6, tol=0.01, alive=0.05):
    t, vdd = check_transient(t, vdd, "vdd")
    outputs = [check_transient(t, y, "output")[1] for y in outputs]
    if not outputs:
        raise MeasureError("no outputs")
    events = order_events(t, events, window)

    # Take each output's level before the first event
    first = events[0]
    check_flat(t, vdd, first.start - window, first.start, f"in the {window * 1e6:g} us before {first}")
    references = [window_mean(t, y, first.start - window, first.start) for y in outputs]
    for number, reference in enumerate(references, start=1):
        if reference <= 0:
            raise MeasureError(f"output {number} is {reference:g} before {first}, not positive")

    times = []
    for index, event in enumerate(events):
        stop = events[index + 1].start if index + 1 < len(events) else t[-1]
        check_flat(t, vdd, event.end, stop, f"between the end of {event} and {stop:g} s")

        # An output that settles away from its old level has not recovered,
        # even if it sits still, because a dead core is steady too.
        entries = []
        for number, (y, reference) in enumerate(zip(outputs, references), start=1):
            settled = window_mean(t, y, stop - window, stop)
            if abs(settled - reference) > alive * reference:
                raise MeasureError(f"output {number} settles at {settled:g} after {event}, "
                                   f"not within {alive * 100:g}% of {reference:g} before the first event")
            try:
                entries.append(band_entry(t, y, event.end, stop, settled, tol))
            except MeasureError as error:
                raise MeasureError(f"output {number} after {event}: {error}") from None
        times.append(max(entries) - event.end)
    return events, times


def rearmed(t, vdd, hold, start, stop):
    t, vdd = check_transient(t, vdd, "vdd")
    t, hold = check_transient(t, hold, "hold")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run {t[0]:g} to {t[-1]:g} s")

    # Include the window edges, so that a pulse straddling one is seen
    inside = (t >= start) & (t <= stop)
    rail = np.concatenate((np.interp([start, stop], t, vdd), vdd[inside]))
    level = np.concatenate((np.interp([start, stop], t, hold), hold[inside]))
    return int(np.any(level > 0.5 * rail))


def rail_return(t, vdd, start, window=20e-6, least=1e-3):
    t, vdd = check_transient(t, vdd, "vdd")
    if not t[0] <= start - window:
        raise MeasureError(f"dip at {start * 1e6:g} us leaves no {window * 1e6:g} us before it to settle")
    check_flat(t, vdd, start - window, start, f"in the {window * 1e6:g} us before the dip at {start * 1e6:g} us")
    level = float(np.interp(start, t, vdd))

    # Find the bottom of the dip, then the rail's first return to its level
    after = np.flatnonzero(t > start)
    if not after.size:
        raise MeasureError(f"run ends at {t[-1]:g} s, before the dip at {start:g} s")
    bottom = int(after[np.argmin(vdd[after])])
    if level - vdd[bottom] < least:
        raise MeasureError(f"vdd does not fall below {level:g} V after {start:g} s, so the dip is not in the run")
    try:
        return rail_crossing(t[bottom:], vdd[bottom:], level)
    except MeasureError:
        raise MeasureError(f"vdd does not return to {level:g} V after the dip at {start:g} s") from None


# Offset step

def check_step(t, offset, start, end, window=20e-6, limit=1e-5):
    t, offset = check_transient(t, offset, "offset")
    if not t[0] <= start - window < start < end < t[-1] - window:
        raise MeasureError(f"step from {start:g} to {end:g} s leaves less than {window * 1e6:g} us "
                           f"on either side in the run {t[0]:g} to {t[-1]:g} s")

    # The flat spans catch step times that do not match the deck
    check_flat(t, offset, start - window, start, "in the offset before the step", limit)
    check_flat(t, offset, end, t[-1], "in the offset after the step", limit)
    size = float(np.interp(end, t, offset) - np.interp(start, t, offset))
    if abs(size) < 10 * limit:
        raise MeasureError(f"offset moves {size:g} V over the step, so the step is not in the run")
    return size


def step_response(t, y, start, window=20e-6, tol=0.01):
    t, y = check_transient(t, y, "output")
    if not start < t[-1] - window:
        raise MeasureError(f"step at {start:g} s leaves less than {window * 1e6:g} us to settle before {t[-1]:g} s")
    before = window_mean(t, y, start - window, start)
    settled = window_mean(t, y, t[-1] - window, t[-1])
    if before <= 0:
        raise MeasureError(f"output is {before:g} before the step, not positive")
    if settled <= 0:
        raise MeasureError(f"output settles at {settled:g} after the step, not positive")
    entry = band_entry(t, y, start, t[-1], settled, tol)
    return entry - start, (settled - before) / before * 100, before


# Trim

def trim_figures(codes, currents, target=TARGET_A):
    codes = np.asarray(codes, dtype=float)
    rounded = np.rint(codes)
    if np.any(np.abs(codes - rounded) > 1e-6):
        raise MeasureError(f"trim codes are not whole numbers: {codes}")
    if sorted(rounded.astype(int).tolist()) != list(TRIM_CODES):
        raise MeasureError(f"trim codes must be 0 to 7 once each, found {rounded.astype(int).tolist()}")
    order = np.argsort(rounded)

    table = []
    for current in currents:
        current = np.asarray(current, dtype=float)
        if current.shape != codes.shape:
            raise MeasureError("trim currents and codes differ in length")
        if not np.all(np.isfinite(current)):
            raise MeasureError("trim currents hold NaN or infinity")
        table.append(current[order])
    if not table:
        raise MeasureError("no trim outputs")
    table = np.array(table)

    nominal = table[:, NOMINAL_CODE]
    if np.any(nominal <= 0):
        raise MeasureError(f"current at code {NOMINAL_CODE} is not positive: {nominal}")

    # Pick the shared code
    worst_error = np.max(np.abs(table - target), axis=0) / target * 100
    best = int(np.argmin(worst_error))

    steps = np.diff(table, axis=1)
    return {
        "best_code": best,
        "trimmed_error_pct": float(worst_error[best]),
        "monotonic": int(np.all(steps > 0)),
        "range_pct": [float(value) for value in (table[:, -1] - table[:, 0]) / nominal * 100],
        "step_pct": [float(value) for value in np.max(np.abs(steps), axis=1) / nominal * 100],
    }


# Commands

def progress(message):
    print(f"measure: {message}", file=sys.stderr)


def load(folder, name, columns, min_rows):
    path = folder / name
    table = read_table(path, columns, min_rows)
    progress(f"read {path}, {len(table[columns[0]])} points")
    return table


def run_temp(args, folder):
    table = load(folder, "temp.dat", ("temp",) + OUTPUTS, 3)
    return [("drift_pct", box_drift_pct(table["temp"], table[output])) for output in OUTPUTS]


def run_line(args, folder):
    vdd = signoff_vdd()
    table = load(folder, "line.dat", ("vdd",) + OUTPUTS, 3)
    return [("line_pct", line_pct(table["vdd"], table[output], vdd)) for output in OUTPUTS]


def swing(t, y, t0, t1):
    selected = y[(t >= t0) & (t <= t1)]
    return float(np.ptp(selected)) if selected.size else 0.0


def run_ripple(args, folder):
    table = load(folder, "ripple.dat", ("time", "vdd") + OUTPUTS, 4)
    t = table["time"]

    # Refuse swapped windows, which would put the rippled mean in the denominator
    quiet_swing = swing(t, table["vdd"], *args.quiet)
    ripple_swing = swing(t, table["vdd"], *args.ripple)
    if not ripple_swing > quiet_swing:
        raise MeasureError(f"vdd swings {ripple_swing:g} V in the rippled window and {quiet_swing:g} V in the quiet one")

    return [("shift_pct", shift_pct(t, table[output], args.quiet, args.ripple)) for output in OUTPUTS]


def handover(t, vdd, hold, y, vbias, vba, before=0.5e-6, after=2e-6, tail=0.02):
    t, hold = check_transient(t, hold, "hold")
    high = np.flatnonzero(hold > 0.5 * np.asarray(vdd, dtype=float))
    if high.size == 0:
        raise MeasureError("hold is never above half the rail, so the start-up never held")
    last = int(high[-1])
    if last + 1 >= t.size:
        raise MeasureError("hold is still high at the end of the run")
    release = float(t[last + 1])
    if release + after > t[-1] or release - before < t[0]:
        raise MeasureError(f"hand-over at {release:g} s leaves no window in the run")

    # Compare the held state with the settled one
    final = final_value(t, y, tail)
    if final <= 0:
        raise MeasureError(f"final output {final:g} is not positive")
    held = float(np.interp(release - before, t, y))
    released = float(np.interp(release + after, t, y))
    return {
        "release_s": release,
        "held_error_pct": (held / final - 1) * 100,
        "vbias_error_mv": (float(np.interp(release - before, t, vbias)) - final_value(t, vbias, tail)) * 1e3,
        "vba_error_mv": (float(np.interp(release - before, t, vba)) - final_value(t, vba, tail)) * 1e3,
        "release_step_pct": (released - held) / final * 100,
    }


def keep_largest(store, figures):
    for key, value in figures.items():
        if key != "release_s" and (key not in store or abs(value) > abs(store[key])):
            store[key] = value


def run_startup(args, folder):
    settles = []
    finals = []
    deads = []
    peaks = []
    worst = {}
    supply_peak = None
    for name in args.files:
        supply_column = ("idd",) if name == args.supply_file else ()
        table = load(folder, name, ("time", "vdd") + OUTPUTS + ("hold", "vbias", "vba") + supply_column, 5)
        file_worst = {}
        t = table["time"]
        outputs = [table[output] for output in OUTPUTS]
        for output in OUTPUTS:
            try:
                settles.append(settle_time(t, table["vdd"], table[output]))
                finals.append(final_value(t, table[output]))
                figures = handover(t, table["vdd"], table["hold"], table[output], table["vbias"], table["vba"])
            except MeasureError as error:
                raise MeasureError(f"{name} {output}: {error}") from None
            keep_largest(worst, figures)
            keep_largest(file_worst, figures)
        try:
            deads.append(dead_time(t, table["vdd"], outputs))
            peaks.append(peak_value(t, outputs))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        progress(f"{name}: hand-over at {figures['release_s'] * 1e6:.4g} us, held {file_worst['held_error_pct']:+.3g}%, "
                 f"vbias {file_worst['vbias_error_mv']:+.3g} mV, vb - va {file_worst['vba_error_mv']:+.3g} mV, "
                 f"longest dead span {deads[-1] * 1e6:.4g} us, peak {peaks[-1] * 1e9:.4g} nA")

        # Take the supply current of the copy that has a meter
        if supply_column:
            supply = table["idd"]
            settled = final_value(t, supply)
            if settled <= 0:
                raise MeasureError(f"{name}: settled supply current {settled:g} A is not positive")
            supply_peak = float(np.max(supply))
    if supply_peak is None:
        raise MeasureError(f"supply file {args.supply_file} is not among the runs' files")
    return [
        ("settle_us", max(settles) * 1e6),
        ("iout_end_na", min(finals) * 1e9),
        ("dead_us", max(deads) * 1e6),
        ("peak_na", max(peaks) * 1e9),
        ("held_error_pct", abs(worst["held_error_pct"])),
        ("vbias_error_mv", abs(worst["vbias_error_mv"])),
        ("vba_error_mv", abs(worst["vba_error_mv"])),
        ("release_step_pct", abs(worst["release_step_pct"])),
        ("supply_peak_ua", supply_peak * 1e6),
    ]


def run_disturb(args, folder):
    table = load(folder, "disturb.dat", ("time", "vdd") + OUTPUTS + ("hold",), 5)
    t = table["time"]
    vdd = table["vdd"]

    # Collect the events in time order
    events = [Event("dip", *times) for times in args.dip]
    events += [Event("level change", *times) for times in args.level]
    events.append(Event("step", *args.step))
    events, times = recovery_times(t, vdd, [table[output] for output in OUTPUTS], events)
    for event, time in zip(events, times):
        progress(f"{event}: recovered {time * 1e6:.4g} us after the rail is back")

    # Watch hold from each dip to the next event, and from the step to the end
    rearm_dip = 0
    rearm_step = 0
    for index, event in enumerate(events):
        stop = events[index + 1].start if index + 1 < len(events) else t[-1]
        if event.kind == "dip":
            rearm_dip = max(rearm_dip, rearmed(t, vdd, table["hold"], event.start, stop))
        elif event.kind == "step":
            rearm_step = rearmed(t, vdd, table["hold"], event.start, t[-1])

    lines = [("recover_us", time * 1e6) for time in times]
    return lines + [("rearm_dip", rearm_dip), ("rearm_step", rearm_step)]


def run_dip(args, folder):
    table = load(folder, "dip.dat", ("time", "vdd") + OUTPUTS + ("hold",), 5)
    t = table["time"]
    vdd = table["vdd"]

    # Take the dip's end from the rail, because its width is a deck parameter
    end = rail_return(t, vdd, args.start)
    event = Event("dip", args.start, end)
    progress(f"{event}: rail back at {end * 1e6:.4g} us")

    _, times = recovery_times(t, vdd, [table[output] for output in OUTPUTS], [event])
    progress(f"{event}: recovered {times[0] * 1e6:.4g} us after the rail is back")
    return [("recover_us", times[0] * 1e6), ("rearm", rearmed(t, vdd, table["hold"], args.start, t[-1]))]


def run_step(args, folder):
    table = load(folder, "step.dat", ("time", "offset") + OUTPUTS, 5)
    t = table["time"]
    size = check_step(t, table["offset"], *args.step)
    progress(f"offset step of {size * 1e3:.4g} mV at {args.step[0] * 1e6:g} us")

    # Keep the slowest output
    worst = None
    for output in OUTPUTS:
        try:
            figures = step_response(t, table[output], args.step[0])
        except MeasureError as error:
            raise MeasureError(f"{output}: {error}") from None
        progress(f"{output}: settled {figures[0] * 1e6:.4g} us after the step, moved {figures[1]:.4g}%")
        if worst is None or figures[0] > worst[0]:
            worst = figures

    time, move, before = worst
    return [("step_us", time * 1e6), ("step_move_pct", move), ("iout_before_na", before * 1e9)]


def run_trim(args, folder):
    table = load(folder, "trim.dat", ("code",) + OUTPUTS, len(TRIM_CODES))
    figures = trim_figures(table["code"], [table[output] for output in OUTPUTS])
    progress(f"best shared trim code {figures['best_code']}")
    lines = [("trimmed_error_pct", figures["trimmed_error_pct"]), ("monotonic", figures["monotonic"])]
    lines += [("range_pct", value) for value in figures["range_pct"]]
    lines += [("step_pct", value) for value in figures["step_pct"]]
    return lines


def build_parser():
    parser = argparse.ArgumentParser(description="Measure azuref testbench results in $SIGNOFF_DIR.")
    commands = parser.add_subparsers(dest="command", required=True)

    commands.add_parser("temp", help="box-method drift from temp.dat").set_defaults(handler=run_temp)
    commands.add_parser("line", help="line regulation from line.dat at $SIGNOFF_VDD").set_defaults(handler=run_line)

    ripple = commands.add_parser("ripple", help="mean current shift under supply ripple from ripple.dat")
    ripple.add_argument("--quiet", nargs=2, type=float, required=True, metavar=("T0", "T1"))
    ripple.add_argument("--ripple", nargs=2, type=float, required=True, metavar=("T2", "T3"))
    ripple.set_defaults(handler=run_ripple)

    startup = commands.add_parser("startup", help="settling, end current, dead span and peak of start-up runs")
    startup.add_argument("--files", nargs="+", required=True, metavar="FILE")
    startup.add_argument("--supply-file", required=True, metavar="FILE", help="the file with an idd column")
    startup.set_defaults(handler=run_startup)

    disturb = commands.add_parser("disturb", help="recovery and re-arming after the supply events in disturb.dat")
    disturb.add_argument("--dip", nargs=2, type=float, action="append", required=True, metavar=("START", "END"))
    disturb.add_argument("--level", nargs=2, type=float, action="append", default=[], metavar=("START", "END"))
    disturb.add_argument("--step", nargs=2, type=float, required=True, metavar=("START", "END"))
    disturb.set_defaults(handler=run_disturb)

    dip = commands.add_parser("dip", help="recovery and re-arming after the supply dip in dip.dat")
    dip.add_argument("--start", type=float, required=True, metavar="START")
    dip.set_defaults(handler=run_dip)

    step = commands.add_parser("step", help="settling after the offset step in step.dat")
    step.add_argument("--step", nargs=2, type=float, required=True, metavar=("START", "END"))
    step.set_defaults(handler=run_step)

    commands.add_parser("trim", help="trim code figures from trim.dat").set_defaults(handler=run_trim)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        lines = args.handler(args, signoff_folder())
    except MeasureError as error:
        print(f"measure {args.command}: error: {error}", file=sys.stderr)
        return 1

    # Print only after every figure is known
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
