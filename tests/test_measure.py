# azuref measurement tests

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

NA = 1e-9
US = 1e-6


# Temperature and supply sweeps

def test_box_drift_of_parabola_interpolates_27c():
    temps = np.arange(0.0, 71.0, 5.0)
    currents = 100 * NA * (1 + 1e-5 * (temps - 35) ** 2)

    # 27 C lies between 25 and 30 C, so the reference is 0.6 * I(25) + 0.4 * I(30)
    expected = 0.01225 / 1.0007 * 100
    assert measure.box_drift_pct(temps, currents) == pytest.approx(expected, rel=1e-9)


def test_box_drift_accepts_unsorted_sweep():
    temps = np.array([70.0, 0.0, 27.0])
    currents = np.array([102.0, 99.0, 100.0]) * NA
    assert measure.box_drift_pct(temps, currents) == pytest.approx(3.0, rel=1e-12)


def test_line_pct_uses_corner_supply():
    vdd = np.linspace(1.62, 1.98, 7)
    currents = 100 * NA * (1 + 0.02 * (vdd - 1.8))
    expected = 0.02 * 0.36 / (1 - 0.02 * 0.15) * 100
    assert measure.line_pct(vdd, currents, 1.65) == pytest.approx(expected, rel=1e-9)
    assert measure.line_pct(vdd, currents, 1.98) == pytest.approx(0.02 * 0.36 / 1.0036 * 100, rel=1e-9)


def test_reference_outside_sweep_fails():
    with pytest.raises(MeasureError, match="outside"):
        measure.box_drift_pct([30.0, 50.0, 70.0], [1.0, 1.0, 1.0])


def test_negative_reference_fails():
    with pytest.raises(MeasureError, match="not positive"):
        measure.box_drift_pct([0.0, 70.0], [-1.0, -1.1])


# Windowed means and ripple shift

def test_window_mean_clips_to_window_edges():
    t = np.array([0.0, 0.3, 1.0, 1.1, 2.5, 4.0])
    assert measure.window_mean(t, 3 * t, 0.2, 3.7) == pytest.approx(3 * (0.2 + 3.7) / 2, rel=1e-12)


def ripple_wave(quiet_level, ripple_mid, swing=5.0):
    # Build a trapezoid wave with 1 ns edges on a non-uniform grid
    knots_t = [0.0, 2000.0]
    knots_y = [quiet_level, quiet_level]
    for period in range(30):
        start = 2000.0 + 100.0 * period
        knots_t += [start + 1, start + 50, start + 51, start + 100]
        knots_y += [ripple_mid + swing, ripple_mid + swing, ripple_mid - swing, ripple_mid - swing]
    knots_t = np.array(knots_t) * 1e-9
    extra = np.random.default_rng(7).uniform(0, knots_t[-1], 3000)
    t = np.unique(np.concatenate((knots_t, extra)))
    return t, np.interp(t, knots_t, np.array(knots_y) * NA)


@pytest.mark.parametrize("quiet_level, ripple_mid, expected", [
    (100.0, 101.0, 1.0),
    (101.0, 100.0, 1.0 / 101.0 * 100),
])
def test_shift_of_square_ripple_on_uneven_grid(quiet_level, ripple_mid, expected):
    t, y = ripple_wave(quiet_level, ripple_mid)
    quiet = (150e-9, 1850e-9)
    ripple = (2025e-9, 4025e-9)
    assert measure.shift_pct(t, y, quiet, ripple) == pytest.approx(expected, rel=1e-9)


def test_window_outside_run_fails():
    with pytest.raises(MeasureError, match="outside the run"):
        measure.window_mean([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.5, 2.5)


# Start-up settling

def startup_wave(tau, delay=5 * US, level=100 * NA):
    t = np.linspace(0, 50 * tau + delay, 200001)
    vdd = np.minimum(1.8, 1.8 * t / (10 * US))
    y = np.where(t > delay, level * (1 - np.exp(-(t - delay) / tau)), 0.0)
    return t, vdd, y


def test_settle_time_of_exponential_counts_from_rail_crossing():
    t, vdd, y = startup_wave(tau=2 * US)

    # vdd reaches 1.62 V at 9 us, the output starts at 5 us
    expected = 5 * US + 2 * US * math.log(100) - 9 * US
    assert measure.settle_time(t, vdd, y) == pytest.approx(expected, rel=1e-4)


def test_settle_time_is_zero_when_settled_before_crossing():
    t = np.linspace(0, 100 * US, 1001)
    vdd = np.minimum(1.8, 1.8 * t / (50 * US))
    assert measure.settle_time(t, vdd, np.full_like(t, 100 * NA)) == 0.0


def test_final_value_is_tail_mean():
    t = np.linspace(0, 1.0, 10001)
    expected = (1.0 ** 3 - 0.98 ** 3) / 3 / 0.02
    assert measure.final_value(t, t ** 2) == pytest.approx(expected, rel=1e-6)


def test_never_settling_output_fails():
    t = np.linspace(0, 100 * US, 1001)
    vdd = np.minimum(1.8, 1.8 * t / (10 * US))
    with pytest.raises(MeasureError, match="still outside"):
        measure.settle_time(t, vdd, 100 * NA * (t / t[-1]) ** 2)


def test_dead_output_fails():
    t = np.linspace(0, 100 * US, 1001)
    vdd = np.minimum(1.8, 1.8 * t / (10 * US))
    with pytest.raises(MeasureError, match="not positive"):
        measure.settle_time(t, vdd, np.full_like(t, -1e-12))


def test_rail_that_never_ramps_fails():
    t = np.linspace(0, 100 * US, 101)
    with pytest.raises(MeasureError, match="never reaches"):
        measure.settle_time(t, np.full_like(t, 1.5), np.full_like(t, 100 * NA))
    with pytest.raises(MeasureError, match="ramp is not in the run"):
        measure.settle_time(t, np.full_like(t, 1.8), np.full_like(t, 100 * NA))


# Start-up dead span and peak

def pwl(knots, t):
    times, values = zip(*knots)
    return np.interp(t, np.array(times) * US, np.array(values))


def dead_grid(knots, end=100.0):
    # Put every knot on the grid, plus uneven points between them
    times = [time for output in knots for time, _ in output] + [0.0, 10.0, end]
    extra = np.random.default_rng(3).uniform(0, end, 400)
    t = np.unique(np.concatenate((np.array(times), extra))) * US
    vdd = np.minimum(1.8, 1.8 * t / (10 * US))
    return t, vdd, [pwl(output, t) * NA for output in knots]


def dying_output(spans, end=100.0, fall=2.0, level=100.0):
    # Fall from level to 0 over fall us at each span's start, and rise back at its end
    knots = [(0.0, level)]
    for start, stop in spans:
        knots += [(start, level), (start + fall, 0.0), (stop, 0.0), (stop + fall, level)]
    return knots + [(end, level)]


def test_dead_span_needs_every_output_below_at_once():
    # i1 is below 10 nA from 21.8 to 40.2 us, i2 from 22.8 to 39.2 us
    t, vdd, outputs = dead_grid([dying_output([(20, 40)]), dying_output([(21, 39)]), dying_output([(20.5, 39.5)])])
    assert measure.dead_time(t, vdd, outputs) == pytest.approx(39.2 * US - 22.8 * US, rel=1e-9)


def test_dead_span_is_zero_while_one_output_lives():
    t, vdd, outputs = dead_grid([dying_output([(20, 40)]), dying_output([(20, 40)]), dying_output([])])
    assert measure.dead_time(t, vdd, outputs) == 0.0


@pytest.mark.parametrize("spans", [[(20, 25), (50, 70)], [(20, 40), (60, 65)]])
def test_dead_span_takes_the_longest(spans):
    # Each span is below 10 nA from 1.8 us after its start to 0.2 us after its end
    t, vdd, outputs = dead_grid([dying_output(spans)] * 3)
    assert measure.dead_time(t, vdd, outputs) == pytest.approx(18.4 * US, rel=1e-9)


def test_dead_span_starts_at_rail_crossing():
    # Dead from 0 to 30.1 us, and the rail reaches 1.62 V at 9 us
    knots = [(0.0, 0.0), (30.0, 0.0), (31.0, 100.0), (100.0, 100.0)]
    t, vdd, outputs = dead_grid([knots] * 3)
    assert measure.dead_time(t, vdd, outputs) == pytest.approx(21.1 * US, rel=1e-9)


def test_dead_span_open_at_end_counts_to_end():
    knots = [(0.0, 100.0), (70.0, 100.0), (80.0, 0.0), (100.0, 0.0)]
    t, vdd, outputs = dead_grid([knots] * 3)
    assert measure.dead_time(t, vdd, outputs) == pytest.approx(100 * US - 79 * US, rel=1e-9)


def test_dead_span_in_held_case_file():
    table = measure.read_table(CASES / "startup_held.dat", ("time", "vdd", "i1", "i2", "i3"))
    outputs = [table[name] for name in ("i1", "i2", "i3")]

    # Every output passes 10 nA by 13.3 us, before the rail reaches 1.62 V at 20 us
    assert measure.dead_time(table["time"], table["vdd"], outputs) == 0.0


def test_peak_finds_one_sample_spike():
    t = np.linspace(0, 100 * US, 1001)
    flat = np.full_like(t, 100 * NA)
    spike = flat.copy()
    spike[537] = 150 * NA
    assert measure.peak_value(t, [flat, spike, flat]) == pytest.approx(150 * NA, rel=1e-12)


# Start-up hand-over

HOLD_FALL = [(0.0, 0.0), (10.0, 1.8), (49.95, 1.8), (49.97, 0.0), (100.0, 0.0)]


def handover_run(hold_knots=HOLD_FALL, output_knots=None, end=100.0):
    # Sample every 0.1 us with the rail up at 10 us and the output stepping up after 50 us
    t = np.linspace(0, end * US, int(round(end * 10)) + 1)
    vdd = np.minimum(1.8, 1.8 * t / (10 * US))
    if output_knots is None:
        output_knots = [(0.0, 90.0), (50.0, 90.0), (51.0, 100.0), (end, 100.0)]
    output = pwl(output_knots, t) * NA
    vbias = pwl([(0.0, 0.5), (60.0, 0.62), (end, 0.62)], t)
    vba = pwl([(0.0, 10.0), (end, 10.0 - 0.1 * end)], t) * 1e-3
    return t, vdd, pwl(hold_knots, t), output, vbias, vba


@pytest.mark.parametrize("hold_knots", [
    HOLD_FALL,
    [(0.0, 0.0), (10.0, 1.8), (20.0, 1.8), (20.05, 0.0), (49.85, 0.0), (49.87, 1.8), (49.95, 1.8), (49.97, 0.0),
     (100.0, 0.0)],
])
def test_handover_takes_sample_after_last_high(hold_knots):
    figures = measure.handover(*handover_run(hold_knots))

    # hold crosses 0.9 V at 49.96 us, between the samples at 49.9 and 50 us
    assert figures["release_s"] == pytest.approx(50 * US, rel=1e-9)

    # The output is 90 nA at 49.5 us and 100 nA at 52 us and at the end
    assert figures["held_error_pct"] == pytest.approx(-10.0, rel=1e-9)
    assert figures["release_step_pct"] == pytest.approx(10.0, rel=1e-9)

    # vbias is 0.5 + 0.12 * 49.5 / 60 V at 49.5 us and ends at 0.62 V
    assert figures["vbias_error_mv"] == pytest.approx((0.5 + 0.12 * 49.5 / 60 - 0.62) * 1e3, rel=1e-9)

    # vb - va falls by 0.1 mV per us, so its tail mean is its value at 99 us
    assert figures["vba_error_mv"] == pytest.approx((10 - 4.95) - (10 - 9.9), rel=1e-9)


@pytest.mark.parametrize("hold_knots, message", [
    ([(0.0, 0.0), (10.0, 0.85), (100.0, 0.85)], "never above half the rail"),
    ([(0.0, 0.0), (10.0, 1.8), (100.0, 1.8)], "still high at the end"),
    ([(0.0, 0.0), (10.0, 1.8), (98.95, 1.8), (98.97, 0.0), (100.0, 0.0)], "leaves no window"),
    ([(0.0, 1.8), (0.15, 1.8), (0.17, 0.0), (100.0, 0.0)], "leaves no window"),
])
def test_handover_with_bad_hold_fails(hold_knots, message):
    # hold at 0.85 V stays below half of 1.8 V, and the last two release at 99 and 0.2 us
    with pytest.raises(MeasureError, match=message):
        measure.handover(*handover_run(hold_knots))


def test_handover_with_dead_output_fails():
    dead = [(0.0, 90.0), (50.0, 90.0), (51.0, 0.0), (100.0, 0.0)]
    with pytest.raises(MeasureError, match="not positive"):
        measure.handover(*handover_run(output_knots=dead))


# Supply disturbances

def disturbed_output(recover_us, settled=100.0, low=50.0, end=300.0):
    # Drop at the dip, 100 to 107 us, then rise linearly and settle at 200 us
    return [(0.0, 100.0), (100.0, 100.0), (107.0, low), (107.0 + recover_us, settled),
            (200.0, settled), (201.0, 1.1 * settled), (241.0, settled), (end, settled)]


def disturb_grid(outputs, hold=((0.0, 0.0), (300.0, 0.0)), end=300.0):
    rail = [(0.0, 1.8), (100.0, 1.8), (101.0, 1.2), (106.0, 1.2), (107.0, 1.8),
            (200.0, 1.8), (201.0, 1.98), (end, 1.98)]
    times = [time for knots in list(outputs) + [rail, hold] for time, _ in knots]
    extra = np.random.default_rng(5).uniform(0, end, 600)
    t = np.unique(np.concatenate((np.array(times), extra))) * US
    return t, pwl(rail, t), [pwl(knots, t) * NA for knots in outputs], pwl(hold, t)


DISTURB_EVENTS = [measure.Event("dip", 100 * US, 107 * US), measure.Event("step", 200 * US, 201 * US)]


def test_recovery_counts_from_rail_back_at_level():
    # The dip's slowest output enters 99 to 101 nA at 107 + 30 * 49 / 50 us
    t, vdd, outputs, _ = disturb_grid([disturbed_output(10), disturbed_output(30), disturbed_output(20)])
    events, times = measure.recovery_times(t, vdd, outputs, list(reversed(DISTURB_EVENTS)))
    assert [event.kind for event in events] == ["dip", "step"]
    assert times[0] == pytest.approx(30 * 49 / 50 * US, rel=1e-9)

    # The step overshoots by 10% and falls back within 40 us
    assert times[1] == pytest.approx(40 * 9 / 10 * US, rel=1e-9)


def test_recovery_band_follows_new_settled_level():
    # Settled at 101 nA, so the band is 99.99 to 102.01 nA
    knots = disturbed_output(20, settled=101.0)
    t, vdd, outputs, _ = disturb_grid([knots, disturbed_output(5), disturbed_output(5)])
    _, times = measure.recovery_times(t, vdd, outputs, DISTURB_EVENTS)
    assert times[0] == pytest.approx(20 * (99.99 - 50) / 51 * US, rel=1e-9)


def test_recovery_is_zero_when_nothing_moves():
    t, vdd, outputs, _ = disturb_grid([[(0.0, 100.0), (300.0, 100.0)]] * 3)
    assert measure.recovery_times(t, vdd, outputs, DISTURB_EVENTS)[1] == [0.0, 0.0]


def test_dead_output_after_dip_fails():
    dead = [(0.0, 100.0), (100.0, 100.0), (107.0, 0.0), (300.0, 0.0)]
    t, vdd, outputs, _ = disturb_grid([disturbed_output(10), dead, disturbed_output(10)])
    with pytest.raises(MeasureError, match="output 2 settles at"):
        measure.recovery_times(t, vdd, outputs, DISTURB_EVENTS)


def test_ringing_output_fails():
    t, vdd, outputs, _ = disturb_grid([disturbed_output(10)] * 3)
    outputs[0] = outputs[0] * (1 + 0.05 * np.sin(2 * np.pi * t / (7 * US)))
    with pytest.raises(MeasureError, match="still outside"):
        measure.recovery_times(t, vdd, outputs, DISTURB_EVENTS)


def test_event_times_off_the_rail_fail():
    t, vdd, outputs, _ = disturb_grid([disturbed_output(10)] * 3)
    early = [measure.Event("dip", 100 * US, 104 * US), DISTURB_EVENTS[1]]
    with pytest.raises(MeasureError, match="do not match"):
        measure.recovery_times(t, vdd, outputs, early)


def test_events_without_time_to_settle_fail():
    t, vdd, outputs, _ = disturb_grid([disturbed_output(10)] * 3)
    crowded = [DISTURB_EVENTS[0], measure.Event("step", 120 * US, 121 * US)]
    with pytest.raises(MeasureError, match="less than 20 us"):
        measure.recovery_times(t, vdd, outputs, crowded)


@pytest.mark.parametrize("pulse_us, level, expected", [
    (150.0, 1.7, 0),
    (199.0, 1.7, 0),
    (200.5, 1.7, 1),
    (260.0, 1.7, 1),
    (260.0, 0.97, 0),
    (260.0, 1.01, 1),
    (299.8, 1.7, 1),
])
def test_rearm_watches_step_to_end(pulse_us, level, expected):
    # Half the rail is 0.9 V before the step and 0.99 V after it
    hold = [(0.0, 0.0), (pulse_us - 0.2, 0.0), (pulse_us, level), (pulse_us + 0.2, 0.0), (300.0, 0.0)]
    t, vdd, _, hold = disturb_grid([], hold=hold)
    assert measure.rearmed(t, vdd, hold, 200 * US, t[-1]) == expected


# Supply dip

def dip_run(width=20.0, depth=1.0, tau=10.0, drop=40.0, end=None, spacing=0.05):
    # Fall at 300 us, come back at 302 us + width, then settle with tau us
    back = 302.0 + width
    end = back + 300.0 if end is None else end
    rail = [(0.0, 0.0), (10.0, 1.8), (300.0, 1.8), (301.0, depth), (301.0 + width, depth), (back, 1.8), (end, 1.8)]
    t = np.unique(np.concatenate((np.arange(0.0, end, spacing), [time for time, _ in rail]))) * US
    vdd = pwl(rail, t)
    output = pwl([(0.0, 100.0), (300.0, 100.0), (301.0, 100.0 - drop), (end, 100.0 - drop)], t)
    recovering = t > back * US
    output[recovering] = 100.0 - drop * np.exp(-(t[recovering] / US - back) / tau)
    return t, vdd, output * NA


@pytest.mark.parametrize("width", [2.0, 20.0, 50.0])
def test_rail_return_follows_dip_width(width):
    t, vdd, _ = dip_run(width=width)
    assert measure.rail_return(t, vdd, 300 * US) == pytest.approx((302 + width) * US, rel=1e-9)


def test_dip_recovery_of_exponential():
    # 60 nA after the dip, back within 1 nA of 100 nA after 10 * ln(40) us
    t, vdd, output = dip_run()
    end = measure.rail_return(t, vdd, 300 * US)
    _, times = measure.recovery_times(t, vdd, [output] * 3, [measure.Event("dip", 300 * US, end)])
    assert times[0] == pytest.approx(10 * math.log(40) * US, rel=1e-4)


def test_rail_without_dip_fails():
    t, vdd, _ = dip_run(depth=1.8)
    with pytest.raises(MeasureError, match="dip is not in the run"):
        measure.rail_return(t, vdd, 300 * US)


def test_rail_that_stays_low_fails():
    t, vdd, _ = dip_run(width=200.0)
    early = t < 450 * US
    with pytest.raises(MeasureError, match="does not return"):
        measure.rail_return(t[early], vdd[early], 300 * US)


def test_dip_start_off_the_rail_fails():
    t, vdd, _ = dip_run()
    with pytest.raises(MeasureError, match="do not match"):
        measure.rail_return(t, vdd, 310 * US)


# Offset step

def step_run(move=6.0, tau=10.0, before=100.0, end=850.0, spacing=0.05):
    # Offset steps by 2 mV from 600 to 601 us, and the output follows with tau us
    t = np.unique(np.concatenate((np.arange(0.0, end, spacing), [600.0, 601.0, end]))) * US
    offset = pwl([(0.0, 0.0), (600.0, 0.0), (601.0, 2e-3), (end, 2e-3)], t)
    output = np.full_like(t, before)
    after = t > 600 * US
    output[after] = before + move * (1 - np.exp(-(t[after] / US - 600) / tau))
    return t, offset, output * NA


@pytest.mark.parametrize("move", [6.0, -6.0])
def test_step_settling_of_exponential(move):
    # The output reaches 1% of its new level when move * exp(-x / tau) = 0.01 * (100 + move)
    t, _, output = step_run(move=move)
    time, move_pct, before = measure.step_response(t, output, 600 * US)
    assert time == pytest.approx(10 * math.log(abs(move) / (0.01 * (100 + move))) * US, rel=1e-4)
    assert move_pct == pytest.approx(move, rel=1e-6)
    assert before == pytest.approx(100 * NA, rel=1e-9)


def test_step_inside_band_is_zero():
    t, _, output = step_run(move=0.5)
    assert measure.step_response(t, output, 600 * US)[0] == 0.0


def test_ringing_after_step_fails():
    t, _, output = step_run()
    output = output * (1 + 0.05 * np.sin(2 * np.pi * t / (7 * US)))
    with pytest.raises(MeasureError, match="still outside"):
        measure.step_response(t, output, 600 * US)


def test_dead_output_before_step_fails():
    t, _, output = step_run(before=0.0, move=-1.0)
    with pytest.raises(MeasureError, match="before the step, not positive"):
        measure.step_response(t, output, 600 * US)


def test_step_size_is_read_from_offset():
    t, offset, _ = step_run()
    assert measure.check_step(t, offset, 600 * US, 601 * US) == pytest.approx(2e-3, rel=1e-9)


@pytest.mark.parametrize("start, end, message", [
    (590 * US, 591 * US, "do not match"),
    (610 * US, 611 * US, "do not match"),
    (600 * US, 840 * US, "less than 20 us"),
])
def test_step_times_off_the_offset_fail(start, end, message):
    t, offset, _ = step_run()
    with pytest.raises(MeasureError, match=message):
        measure.check_step(t, offset, start, end)


def test_run_without_offset_step_fails():
    t, offset, _ = step_run()
    with pytest.raises(MeasureError, match="step is not in the run"):
        measure.check_step(t, np.zeros_like(offset), 600 * US, 601 * US)


# Trim

CODES = np.arange(8)
TRIM_TABLE = [(88 + 4 * CODES) * NA, (90 + 3 * CODES) * NA, (80 + 5 * CODES) * NA]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_trim_picks_one_shared_code(order):
    figures = measure.trim_figures(CODES, [TRIM_TABLE[index] for index in order])

    # Each output alone reaches 0%, but the best shared code is 4
    assert figures["best_code"] == 4
    assert figures["trimmed_error_pct"] == pytest.approx(4.0, rel=1e-9)
    assert figures["monotonic"] == 1
    expected_range = [28 / 104 * 100, 21 / 102 * 100, 35.0]
    expected_step = [4 / 104 * 100, 3 / 102 * 100, 5.0]
    assert figures["range_pct"] == pytest.approx([expected_range[index] for index in order], rel=1e-9)
    assert figures["step_pct"] == pytest.approx([expected_step[index] for index in order], rel=1e-9)


def test_trim_accepts_shuffled_codes():
    shuffle = np.array([3, 7, 0, 5, 1, 6, 2, 4])
    figures = measure.trim_figures(CODES[shuffle], [current[shuffle] for current in TRIM_TABLE])
    assert figures["trimmed_error_pct"] == pytest.approx(4.0, rel=1e-9)
    assert figures["monotonic"] == 1


@pytest.mark.parametrize("position", [0, 2])
def test_trim_with_falling_step_is_not_monotonic(position):
    table = [current.copy() for current in TRIM_TABLE]
    table[position][7] = table[position][6] - 10 * NA
    figures = measure.trim_figures(CODES, table)
    assert figures["monotonic"] == 0

    # The 10 nA fall from code 6 to 7 is the largest step
    assert figures["step_pct"][position] == pytest.approx(10 / (table[position][4] / NA) * 100, rel=1e-9)


def test_trim_with_flat_step_is_not_monotonic():
    table = [current.copy() for current in TRIM_TABLE]
    table[1][3] = table[1][2]
    assert measure.trim_figures(CODES, table)["monotonic"] == 0


def test_trim_with_missing_code_fails():
    with pytest.raises(MeasureError, match="0 to 7"):
        measure.trim_figures(np.array([0, 1, 2, 3, 4, 5, 6, 6]), TRIM_TABLE)


# Data files

def write(path, text):
    path.write_text(text)
    return path


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        measure.read_table(tmp_path / "temp.dat", ("temp", "i1"))


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "temp.dat", "temp i1 i2\n0 1e-7 1e-7\n70 1e-7 1e-7\n")
    with pytest.raises(MeasureError, match="column i3 is missing"):
        measure.read_table(path, ("temp", "i1", "i2", "i3"))


def test_garbled_number_fails(tmp_path):
    path = write(tmp_path / "temp.dat", "temp i1\n0 1e-7\n70 1.0.3e-7\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_table(path, ("temp", "i1"))


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "temp.dat", "temp i1\n0 1e-7\n70\n")
    with pytest.raises(MeasureError, match="entries"):
        measure.read_table(path, ("temp", "i1"))


@pytest.mark.parametrize("entry", ["nan", "-nan", "inf"])
def test_nan_entry_fails(tmp_path, entry):
    path = write(tmp_path / "temp.dat", f"temp i1\n0 1e-7\n70 {entry}\n")
    with pytest.raises(MeasureError, match="column i1 holds"):
        measure.read_table(path, ("temp", "i1"))


def test_too_few_points_fails(tmp_path):
    path = write(tmp_path / "temp.dat", "temp i1\n27 1e-7\n")
    with pytest.raises(MeasureError, match="at least 3"):
        measure.read_table(path, ("temp", "i1"), min_rows=3)


def test_ngspice_sweep_scale_name_is_accepted(tmp_path):
    path = write(tmp_path / "temp.dat", " temp-sweep i1\n 0.0e+00 1e-7\n 7.0e+01 2e-7\n")
    table = measure.read_table(path, ("temp", "i1"))
    assert table["temp"].tolist() == [0.0, 70.0]


# Command line

def run_command(tmp_path, *arguments, vdd="1.62", remove=None, change=None):
    folder = tmp_path / "run"
    shutil.copytree(CASES, folder)
    if remove:
        (folder / remove).unlink()

    # Replace text in a copied case file
    if change:
        name, old, new = change
        text = (folder / name).read_text()
        assert old in text
        (folder / name).write_text(text.replace(old, new, 1))

    return measure_in(folder, arguments, vdd)


def measure_in(folder, arguments, vdd):
    # Run the command and collect its figures
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    result = subprocess.run([sys.executable, "scripts/measure.py", *arguments], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return result, figures


def test_command_temp(tmp_path):
    result, figures = run_command(tmp_path, "temp")
    assert result.returncode == 0, result.stderr
    assert figures["drift_pct"] == pytest.approx([0.7 / 100.14 * 100, 2 / 99.35 * 100, 0.7 / 100.36 * 100], rel=1e-5)


def test_command_line_at_low_supply(tmp_path):
    result, figures = run_command(tmp_path, "line", vdd="1.62")
    assert result.returncode == 0, result.stderr
    assert figures["line_pct"] == pytest.approx([0.6 / 99.6 * 100, 0.5 / 100.4 * 100, 1.8 / 99.0 * 100], rel=1e-5)


def test_command_ripple(tmp_path):
    result, figures = run_command(tmp_path, "ripple", "--quiet", "0.2e-6", "1.8e-6", "--ripple", "2.25e-6", "3e-6")
    assert result.returncode == 0, result.stderr
    assert figures["shift_pct"] == pytest.approx([1.0, 0.5, 0.2], rel=1e-5)


def test_command_ripple_with_swapped_windows_fails(tmp_path):
    result, figures = run_command(tmp_path, "ripple", "--quiet", "2.25e-6", "3e-6", "--ripple", "0.2e-6", "1.8e-6")
    assert result.returncode != 0
    assert "swings" in result.stderr
    assert figures == {}


STARTUP = ("startup", "--files", "startup_free.dat", "startup_held.dat", "--supply-file", "startup_free.dat")


def test_command_startup_takes_worst_over_files(tmp_path):
    result, figures = run_command(tmp_path, *STARTUP)
    assert result.returncode == 0, result.stderr

    # Held i1 enters its band at 40 + 20 * 9 / 9.5 us, the rail reaches 1.62 V at 20 us
    assert figures["settle_us"] == pytest.approx([20 + 20 * 9 / 9.5], rel=1e-5)
    assert figures["iout_end_na"] == pytest.approx([97.0], rel=1e-6)

    # Neither file has a dead span after the rail crossing, and free i3 peaks at 101 nA
    assert figures["dead_us"] == [0.0]
    assert figures["peak_na"] == pytest.approx([101.0], rel=1e-6)

    # Held hold is last above 0.81 V at 20 us, so its hand-over is the 40 us row.
    # Held i1 is 30 + 60 * 19.5 / 20 nA at 39.5 us and 90 + 9.5 * 2 / 20 nA at 42 us,
    # and it ends at 100 nA.
    held = 30 + 60 * 19.5 / 20
    released = 90 + 9.5 * 2 / 20
    assert figures["held_error_pct"] == pytest.approx([100 - held], rel=1e-6)
    assert figures["release_step_pct"] == pytest.approx([released - held], rel=1e-6)

    # Free vbias is 0.58 + 0.02 * 9.5 / 10 V at 19.5 us against 0.6 V at the end,
    # and held vb - va is -30 + 20 * 19.5 / 20 mV at 39.5 us against 0.5 mV
    assert figures["vbias_error_mv"] == pytest.approx([(0.6 - (0.58 + 0.02 * 9.5 / 10)) * 1e3], rel=1e-6)
    assert figures["vba_error_mv"] == pytest.approx([0.5 - (-30 + 20 * 19.5 / 20)], rel=1e-6)

    # Free idd peaks at 25 uA at 2 us
    assert figures["supply_peak_ua"] == pytest.approx([25.0], rel=1e-6)


def test_command_startup_single_file(tmp_path):
    result, figures = run_command(tmp_path, "startup", "--files", "startup_free.dat",
                                  "--supply-file", "startup_free.dat")
    assert result.returncode == 0, result.stderr

    # Free i3 enters its band at 20 + 30 * 1.99 / 3 us, the rail reaches 1.62 V at 1.8 us
    assert figures["settle_us"] == pytest.approx([20 + 30 * 1.99 / 3 - 1.8], rel=1e-5)
    assert figures["iout_end_na"] == pytest.approx([99.0], rel=1e-6)

    # Free hold is last above 0.9 V at 10 us, so the hand-over is the 20 us row.
    # Free i3 is 90 + 8 * 9.5 / 10 nA at 19.5 us and 98 + 3 * 2 / 30 nA at 22 us,
    # and it ends at 101 nA.
    held = 90 + 8 * 9.5 / 10
    released = 98 + 3 * 2 / 30
    assert figures["held_error_pct"] == pytest.approx([(101 - held) / 101 * 100], rel=1e-6)
    assert figures["release_step_pct"] == pytest.approx([(released - held) / 101 * 100], rel=1e-6)

    # vbias is 0.58 + 0.02 * 9.5 / 10 V at 19.5 us against 0.6 V, and vb - va is
    # 20 - 16 * 9.5 / 10 mV against 0.2 mV
    assert figures["vbias_error_mv"] == pytest.approx([(0.6 - (0.58 + 0.02 * 9.5 / 10)) * 1e3], rel=1e-6)
    assert figures["vba_error_mv"] == pytest.approx([20 - 16 * 9.5 / 10 - 0.2], rel=1e-6)
    assert figures["supply_peak_ua"] == pytest.approx([25.0], rel=1e-6)


def test_command_startup_dead_span(tmp_path):
    row = "  1.00000000e-04  1.62000000e+00  1.00000000e-07  9.80000000e-08  9.70000000e-08"
    result, figures = run_command(tmp_path, *STARTUP,
                                  change=("startup_held.dat", row, "  1.00000000e-04  1.62000000e+00  0 0 0"))
    assert result.returncode == 0, result.stderr

    # Held i1 falls from 99.5 nA at 60 us to 0 at 100 us and rises to 100 nA at
    # 150 us, so it is the last below 10 nA and the first above
    assert figures["dead_us"] == pytest.approx([105 - (60 + 40 * 89.5 / 99.5)], rel=1e-6)
    assert figures["peak_na"] == pytest.approx([101.0], rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (("startup_held.dat", "  4.00000000e-05  1.62000000e+00", "  4.00000000e-05  1.62.00000e+00"), "not a number"),
    (("startup_held.dat", "  5.00000000e-04\n  1.50000000e-04", "\n  1.50000000e-04"), "entries where the header"),
    (("startup_free.dat", " i3 ", " i4 "), "column i3 is missing"),
    (("startup_held.dat", " hold ", " hole "), "column hold is missing"),
    (("startup_free.dat", " vba ", " vab "), "column vba is missing"),
    (("startup_free.dat", " idd\n", " iss\n"), "column idd is missing"),
])
def test_command_startup_with_bad_file_fails(tmp_path, change, message):
    result, figures = run_command(tmp_path, *STARTUP, change=change)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}


def test_command_startup_with_negative_supply_current_fails(tmp_path):
    # Reverse the last idd sample, so the mean over 98 to 100 us is below 0
    result, figures = run_command(tmp_path, *STARTUP,
                                  change=("startup_free.dat", "  1.10000000e-06\n", " -1.10000000e-06\n"))
    assert result.returncode != 0
    assert "settled supply current" in result.stderr
    assert "not positive" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("files, supply, message", [
    (("startup_free.dat", "startup_held.dat"), "startup_held.dat", "column idd is missing"),
    (("startup_held.dat",), "startup_free.dat", "is not among the runs' files"),
])
def test_command_startup_with_wrong_supply_file_fails(tmp_path, files, supply, message):
    result, figures = run_command(tmp_path, "startup", "--files", *files, "--supply-file", supply)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}


def test_command_startup_without_supply_file_fails(tmp_path):
    result, figures = run_command(tmp_path, "startup", "--files", "startup_free.dat")
    assert result.returncode != 0
    assert "--supply-file" in result.stderr
    assert figures == {}


DISTURB = ("disturb", "--dip", "100e-6", "107e-6", "--step", "200e-6", "201e-6", "--level", "300e-6", "301e-6")


def test_command_disturb(tmp_path):
    result, figures = run_command(tmp_path, *DISTURB)
    assert result.returncode == 0, result.stderr

    # i2 overshoots to 110 nA and enters 1% of 100.5 nA at 107 + 20 * 8.495 / 9.5 us,
    # the step's i1 falls from 120 to 102.01 nA in 40 * 17.99 / 19 us, and the
    # last move's i1 rises from 95 to 99.495 nA in 9 * 4.495 / 5.5 us
    expected = [20 * 8.495 / 9.5, 40 * 17.99 / 19, 9 * 4.495 / 5.5]
    assert figures["recover_us"] == pytest.approx(expected, rel=1e-6)

    # hold reaches 1 V during the 1.2 V dip, and only the power-up arms it otherwise
    assert figures["rearm_dip"] == [1.0]
    assert figures["rearm_step"] == [0.0]


@pytest.mark.parametrize("row, following, expected", [
    ("  1.99500000e-04  1.80000000e+00  1.00000000e-07  1.00500000e-07  1.00000000e-07  1.50000000e+00",
     "  2.00000000e-04", 0),
    ("  2.00500000e-04  1.89000000e+00  1.10000000e-07  1.00500000e-07  1.00000000e-07  1.50000000e+00",
     "  2.01000000e-04", 1),
    ("  2.00500000e-04  1.89000000e+00  1.10000000e-07  1.00500000e-07  1.00000000e-07  9.40000000e-01",
     "  2.01000000e-04", 0),
    ("  3.50000000e-04  1.62000000e+00  1.00500000e-07  1.00500000e-07  1.00000000e-07  8.20000000e-01",
     "  4.00000000e-04", 1),
])
def test_command_disturb_hold_around_step(tmp_path, row, following, expected):
    # Insert a hold pulse just before or after the step start at 200 us, or late in the run
    result, figures = run_command(tmp_path, *DISTURB, change=("disturb.dat", following, row + "\n" + following))
    assert result.returncode == 0, result.stderr
    assert figures["rearm_dip"] == [1.0]
    assert figures["rearm_step"] == [float(expected)]


def test_command_disturb_without_step_fails(tmp_path):
    result, figures = run_command(tmp_path, *DISTURB[:4], *DISTURB[7:])
    assert result.returncode != 0
    assert "--step" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("change, message", [
    (("disturb.dat", "  1.17000000e-04  1.80000000e+00", "  1.17000000e-04  1.8O000000e+00"), "not a number"),
    (("disturb.dat", "  1.00000000e-07  0.00000000e+00\n", "  1.00000000e-07\n"), "entries where the header"),
    (("disturb.dat", " hold\n", " hold2\n"), "column hold is missing"),
])
def test_command_disturb_with_bad_file_fails(tmp_path, change, message):
    result, figures = run_command(tmp_path, *DISTURB, change=change)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}


def test_command_disturb_missing_file_fails(tmp_path):
    result, figures = run_command(tmp_path, *DISTURB, remove="disturb.dat")
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert figures == {}


def run_table(tmp_path, name, columns, *arguments):
    # Write the columns as ngspice's wrdata does and measure them
    folder = tmp_path / "run"
    folder.mkdir()
    rows = np.column_stack(list(columns.values()))
    lines = [" " + " ".join(columns)] + [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    write(folder / name, "\n".join(lines) + "\n")
    return measure_in(folder, arguments, "1.8")


DIP = ("dip", "--start", "300e-6")


def dip_columns(hold_pulse=None, **dip):
    t, vdd, output = dip_run(**dip)
    hold = np.zeros_like(t)
    if hold_pulse is not None:
        hold[np.abs(t - hold_pulse * US) < 0.5 * US] = 1.5
    slow = dip_run(tau=15.0, **dip)[2]
    return {"time": t, "vdd": vdd, "i1": output, "i2": slow, "i3": output, "hold": hold}


@pytest.mark.parametrize("width", [2.0, 50.0])
def test_command_dip_takes_slowest_output(tmp_path, width):
    result, figures = run_table(tmp_path, "dip.dat", dip_columns(width=width), *DIP)
    assert result.returncode == 0, result.stderr

    # i2 settles with 15 us, counted from the rail being back
    assert figures["recover_us"] == pytest.approx([15 * math.log(40)], rel=1e-4)
    assert figures["rearm"] == [0.0]


@pytest.mark.parametrize("pulse_us, expected", [(250.0, 0), (310.0, 1), (500.0, 1)])
def test_command_dip_rearm_after_dip_start(tmp_path, pulse_us, expected):
    result, figures = run_table(tmp_path, "dip.dat", dip_columns(hold_pulse=pulse_us), *DIP)
    assert result.returncode == 0, result.stderr
    assert figures["rearm"] == [float(expected)]


def test_command_dip_with_dead_output_fails(tmp_path):
    columns = dip_columns()
    columns["i3"] = np.where(columns["time"] > 301 * US, 0.0, columns["i3"])
    result, figures = run_table(tmp_path, "dip.dat", columns, *DIP)
    assert result.returncode != 0
    assert "output 3 settles at" in result.stderr
    assert figures == {}


def test_command_dip_missing_hold_fails(tmp_path):
    columns = dip_columns()
    del columns["hold"]
    result, figures = run_table(tmp_path, "dip.dat", columns, *DIP)
    assert result.returncode != 0
    assert "column hold is missing" in result.stderr
    assert figures == {}


STEP = ("step", "--step", "600e-6", "601e-6")


def test_command_step_takes_slowest_output(tmp_path):
    t, offset, output = step_run()
    slow = step_run(move=-8.0, tau=12.0)[2]
    columns = {"time": t, "offset": offset, "i1": output, "i2": output, "i3": slow}
    result, figures = run_table(tmp_path, "step.dat", columns, *STEP)
    assert result.returncode == 0, result.stderr

    # i3 falls by 8% with 12 us and enters 1% of 92 nA after 12 * ln(8 / 0.92) us
    assert figures["step_us"] == pytest.approx([12 * math.log(8 / 0.92)], rel=1e-4)
    assert figures["step_move_pct"] == pytest.approx([-8.0], rel=1e-6)
    assert figures["iout_before_na"] == pytest.approx([100.0], rel=1e-6)


def test_command_step_at_wrong_time_fails(tmp_path):
    t, offset, output = step_run()
    columns = {"time": t, "offset": offset, "i1": output, "i2": output, "i3": output}
    result, figures = run_table(tmp_path, "step.dat", columns, "step", "--step", "700e-6", "701e-6")
    assert result.returncode != 0
    assert "step is not in the run" in result.stderr
    assert figures == {}


def test_command_step_missing_file_fails(tmp_path):
    result, figures = run_command(tmp_path, *STEP)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert figures == {}


def test_command_trim(tmp_path):
    result, figures = run_command(tmp_path, "trim")
    assert result.returncode == 0, result.stderr
    assert figures["trimmed_error_pct"] == pytest.approx([4.0], rel=1e-6)
    assert figures["monotonic"] == [1.0]
    assert figures["range_pct"] == pytest.approx([28 / 104 * 100, 21 / 102 * 100, 35.0], rel=1e-5)
    assert figures["step_pct"] == pytest.approx([4 / 104 * 100, 3 / 102 * 100, 5.0], rel=1e-5)


def test_command_missing_file_fails(tmp_path):
    result, figures = run_command(tmp_path, "temp", remove="temp.dat")
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert figures == {}


def test_command_without_supply_fails(tmp_path):
    result, figures = run_command(tmp_path, "line", vdd="")
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
    assert figures == {}


def test_command_startup_with_flat_vba_prints_zero(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES, folder)

    # Replace vba by a constant 1 mV in the free file
    lines = (folder / "startup_free.dat").read_text().splitlines()
    column = lines[0].split().index("vba")
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[column] = "1.00000000e-03"
        rows.append("  " + "  ".join(fields))
    (folder / "startup_free.dat").write_text("\n".join(rows) + "\n")

    result, figures = measure_in(folder, ("startup", "--files", "startup_free.dat", "--supply-file",
                                          "startup_free.dat"), "1.62")
    assert result.returncode == 0, result.stderr
    assert figures["vba_error_mv"] == [0.0]
