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

def run_command(tmp_path, *arguments, vdd="1.62", remove=None):
    folder = tmp_path / "run"
    shutil.copytree(CASES, folder)
    if remove:
        (folder / remove).unlink()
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


def test_command_startup_takes_worst_over_files(tmp_path):
    result, figures = run_command(tmp_path, "startup", "--files", "startup_free.dat", "startup_held.dat")
    assert result.returncode == 0, result.stderr

    # Held i1 enters its band at 40 + 20 * 9 / 9.5 us, the rail reaches 1.62 V at 20 us
    assert figures["settle_us"] == pytest.approx([20 + 20 * 9 / 9.5], rel=1e-5)
    assert figures["iout_end_na"] == pytest.approx([97.0], rel=1e-6)


def test_command_startup_single_file(tmp_path):
    result, figures = run_command(tmp_path, "startup", "--files", "startup_free.dat")
    assert result.returncode == 0, result.stderr

    # Free i3 enters its band at 20 + 30 * 1.99 / 3 us, the rail reaches 1.62 V at 1.8 us
    assert figures["settle_us"] == pytest.approx([20 + 30 * 1.99 / 3 - 1.8], rel=1e-5)
    assert figures["iout_end_na"] == pytest.approx([99.0], rel=1e-6)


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
