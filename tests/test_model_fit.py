# azuref model fit tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_fit  # noqa: E402
import model_run  # noqa: E402
from model_fit import FitError  # noqa: E402
from model_run import RunError  # noqa: E402

NA = 1e-9
UA = 1e-6


# Temperature

@pytest.mark.parametrize("tc1, tc2", [(2.0e-4, 3.0e-6), (-2.0e-4, 3.0e-6), (2.0e-4, -3.0e-6)])
def test_temperature_fit_returns_known_parameters(tc1, tc2):
    temps = np.array([0.0, 20.0, 45.0, 70.0])
    currents = model_fit.temperature_curve(temps, 100 * NA, tc1, tc2, 27.0)

    result = model_fit.fit_temperature(temps, currents, 27.0)
    assert result["inom"] == pytest.approx(100 * NA, rel=1e-6)
    assert result["tc1"] == pytest.approx(tc1, rel=1e-4)
    assert result["tc2"] == pytest.approx(tc2, rel=1e-4)


def test_temperature_fit_refers_to_tnom():
    temps = np.array([0.0, 20.0, 50.0, 70.0])
    currents = 100 * NA * (1 + 1e-3 * (temps - 35.0))

    # The same straight line, seen from 27 C instead of 35 C
    result = model_fit.fit_temperature(temps, currents, 27.0)
    assert result["inom"] == pytest.approx(99.2 * NA, rel=1e-6)
    assert result["tc1"] == pytest.approx(1e-3 / 0.992, rel=1e-6)
    assert result["tc2"] == pytest.approx(0.0, abs=1e-12)


def test_temperature_fit_needs_three_temperatures():
    with pytest.raises(FitError, match="3 are needed"):
        model_fit.fit_temperature([0.0, 70.0, 70.0], [1e-7, 1.01e-7, 1.01e-7], 27.0)


def test_temperature_fit_refuses_nan():
    with pytest.raises(FitError, match="NaN"):
        model_fit.fit_temperature([0.0, 35.0, 70.0], [1e-7, float("nan"), 1.01e-7], 27.0)


# Supply

@pytest.mark.parametrize("kline", [0.01, -0.01])
def test_line_fit_returns_known_sensitivity(kline):
    supplies = np.array([1.62, 1.98])
    currents = 100 * NA * (1 + kline * (supplies - 1.8))
    assert model_fit.fit_line(supplies, currents, 1.8)["kline"] == pytest.approx(kline, rel=1e-9)


def test_line_fit_normalises_to_vnom_at_either_end():
    supplies = np.array([1.62, 1.98])
    currents = np.array([100.0, 101.8]) * NA
    assert model_fit.fit_line(supplies, currents, 1.62)["kline"] == pytest.approx(0.05, rel=1e-9)
    assert model_fit.fit_line(supplies, currents, 1.98)["kline"] == pytest.approx(0.05 * 100 / 101.8, rel=1e-9)


# Trim

def test_trim_fit_gives_each_code_relative_to_code_4():
    codes = np.array([7, 3, 5, 0, 1, 6, 2, 4], dtype=float)
    gains = np.array([1.14, 0.96, 1.04, 0.86, 0.89, 1.10, 0.93, 1.0])
    result = model_fit.fit_trim(codes, 95 * NA * gains)
    for code, gain in zip(codes.astype(int), gains):
        assert result[f"gain{code}"] == pytest.approx(gain, rel=1e-12)


def test_trim_fit_refuses_a_missing_code():
    with pytest.raises(FitError, match="0 to 7 once each"):
        model_fit.fit_trim(np.array([0, 1, 2, 3, 4, 5, 6, 6.0]), np.linspace(90, 110, 8) * NA)


# Ripple

def square_ripple(shift, amplitude):
    t = np.linspace(0.9e-3, 1.1e-3, 200001)
    rippled = t >= 1.0e-3
    phase = np.floor((t - 1.0e-3) / 50e-9).astype(int) % 2
    vdd = 1.8 + np.where(rippled, amplitude * phase, 0.0)
    current = 100 * NA * np.where(t >= 1.01e-3, 1 + shift, 1.0)
    return t, vdd, current


@pytest.mark.parametrize("shift", [0.003, -0.003])
def test_ripple_fit_returns_shift_per_mean_square(shift):
    t, vdd, current = square_ripple(shift, 50e-3)
    params, power = model_fit.fit_ripple(t, vdd, [current, current], (0.91e-3, 1.0e-3), (1.02e-3, 1.1e-3))

    # A 50 mVpp square has a mean square of 625 mV^2 about its mean
    assert power == pytest.approx(625.0, rel=2e-3)
    assert params["kripple"] == pytest.approx(shift / 625.0, rel=2e-3)


def test_ripple_fit_refuses_swapped_windows():
    t, vdd, current = square_ripple(0.003, 50e-3)
    with pytest.raises(FitError, match="no more supply ripple"):
        model_fit.fit_ripple(t, vdd, [current], (1.02e-3, 1.1e-3), (0.91e-3, 1.0e-3))


# Supply current

def test_supply_current_fit_returns_known_coefficients():
    temps = np.array([0.0, 20.0, 45.0, 70.0])
    own = 1.6 * UA * (1 + 2e-3 * (temps - 27.0))
    supplies = np.array([1.62, 1.98])
    line = 1.6 * UA * (1 + 0.05 * (supplies - 1.8))

    result = model_fit.fit_supply_current(temps, own, 27.0, supplies, line, 1.8)
    assert result["iddq"] == pytest.approx(1.6 * UA, rel=1e-9)
    assert result["iddq_tc"] == pytest.approx(2e-3, rel=1e-9)
    assert result["iddq_line"] == pytest.approx(0.05, rel=1e-9)


# Runs

def test_missing_run_file_fails_clearly(tmp_path):
    with pytest.raises(RunError, match="data file not found"):
        model_run.load(tmp_path / "trim.dat", ("code", "i1"), 8)


def test_garbled_run_file_fails_clearly(tmp_path):
    path = tmp_path / "model_temp.dat"
    path.write_text("temp-sweep i1 i2 i3\n0 1e-7 1e-7 1e-7\n1 1e-7 garbled 1e-7\n")
    with pytest.raises(RunError, match="'garbled' is not a number"):
        model_run.load(path, ("temp", "i1", "i2", "i3"), 2)


def test_missing_printed_figure_fails_clearly():
    log = "iout1_na = 100.2\niout2_na = 100.2\niout3_na = 100.2\n"
    with pytest.raises(RunError, match="printed no idd_ua"):
        model_run.printed(log, ("iout1_na", "iout2_na", "iout3_na", "idd_ua"), "op_27C_1.8V")


def test_garbled_printed_figure_fails_clearly():
    log = "iout1_na = $&iout1_na\n"
    with pytest.raises(RunError, match="is not a number"):
        model_run.printed(log, ("iout1_na",), "op_27C_1.8V")


def test_stepping_notes_pass_but_fallback_and_errors_fail():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Warning: source stepping failed\nNote: True gmin stepping completed\n")
    assert model_run.log_faults(log) == []
    assert model_run.log_faults(log + "Note: Transient op started\n") == ["Note: Transient op started"]
    assert model_run.log_faults("Error: no such vector v(xdut.pg)\n") == ["Error: no such vector v(xdut.pg)"]
    assert model_run.log_faults("doAnalyses: TRAN:  Timestep too small; simulation aborted\n")


def test_point_between_sweep_rows():
    table = {"vdd": np.array([1.615, 1.625]), "i1": np.array([1e-7, 2e-7]), "i2": np.array([2e-7, 1e-7]),
             "i3": np.array([1e-7, 1e-7]), "idd": np.array([2e-6, 3e-6])}
    currents, idd = model_run.point_from(table, "vdd", 1.62)
    assert currents == pytest.approx([1.5e-7, 1.5e-7, 1e-7], rel=1e-9)
    assert idd == pytest.approx(2.5e-6, rel=1e-9)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_run.main(["bench"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_compose_swaps_top_level_and_puts_overrides_last():
    deck = model_run.compose("benches/op.spice", "/run/header.spice", "/run/cells.spice", temp=45, vdd=1.62)
    lines = deck.splitlines()
    assert lines[1] == ".include /run/header.spice"
    assert ".include /run/cells.spice" in lines
    assert not any(line.startswith(".include spice/") for line in lines)
    assert lines[-3:] == [".temp 45", ".param vdd=1.62", ".end"]
