"""Known answers of the model's equations, and block figures it must refuse."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from luzrot import model

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "model"))
import run_model  # noqa: E402


# Line and frequency

def test_frequency_from_lt_and_ct():
    # 1 / (2 sqrt(14 nH x 4.46 pF)) = 1 / (2 x 249.88 ps) = 2.0010 GHz
    assert model.frequency(14e-9, 4.46e-12) == pytest.approx(2.0010e9, rel=1e-4)


def test_frequency_rejects_nonpositive():
    with pytest.raises(model.ModelError):
        model.frequency(14e-9, 0.0)


def test_line_values_nominal_and_hot():
    # 28 x 437.4 pH + 4 x 442.4 pH; 28 x 62.5 fF + 4 x 67.5 fF; 32 x 0.687 ohm
    lt, clt, r = model.line_values(1.0, 1.0, 27.0)
    assert lt == pytest.approx(14.0168e-9, rel=1e-4)
    assert clt == pytest.approx(2.020e-12, rel=1e-4)
    assert r == pytest.approx(21.984, rel=1e-4)
    _, clt_high, r_hot = model.line_values(1.05, 1.10, 125.0)
    assert clt_high == pytest.approx(2.121e-12, rel=1e-4)
    # 21.984 x 1.10 x (1 + 3e-3 x 98)
    assert r_hot == pytest.approx(31.292, rel=1e-4)


def test_total_capacitance_takes_half_of_both_conductors():
    loads = np.full(16, 300e-15)
    assert model.total_capacitance(2e-12, loads) == pytest.approx(4.4e-12)
    loads[0] += 40e-15
    loads[15] += 20e-15
    assert model.total_capacitance(2e-12, loads) == pytest.approx(4.43e-12)


def test_total_capacitance_needs_sixteen_nodes():
    with pytest.raises(model.ModelError):
        model.total_capacitance(2e-12, np.full(8, 300e-15))


def test_tank_power_matches_the_loss_relation():
    # P = pi V^2 / (2 Q f Lt) with Q = w Lt / R and Ct = 1 / (4 f^2 Lt)
    lt, r, f, amplitude = 14e-9, 22.0, 2e9, 0.85
    ct = 1 / (4 * f ** 2 * lt)
    q = 2 * math.pi * f * lt / r
    expected = math.pi * amplitude ** 2 / (2 * q * f * lt)
    assert model.tank_power(amplitude, r, lt, ct) == pytest.approx(expected, rel=1e-9)


# Operating point

def test_crossing_amplitude_interpolates():
    # -2 mS at 0.7 V and +1 mS at 1.0 V cross -0.875 mS at 0.7 + 1.125/3 x 0.3 = 0.8125 V
    a = [0.1, 0.4, 0.7, 1.0]
    g = [-7e-3, -5e-3, -2e-3, 1e-3]
    assert model.crossing_amplitude(a, g, -0.875e-3) == pytest.approx(0.8125)


def test_crossing_amplitude_without_a_crossing_fails():
    with pytest.raises(model.ModelError):
        model.crossing_amplitude([0.1, 0.4], [-7e-3, -5e-3], -1e-3)
    with pytest.raises(model.ModelError):
        model.crossing_amplitude([0.1, 0.4], [1e-3, 2e-3], -1e-3)


def test_crossing_amplitude_rejects_unordered_sweep():
    with pytest.raises(model.ModelError):
        model.crossing_amplitude([0.4, 0.1], [-7e-3, 1e-3], -1e-3)


# Start-up

def test_growth_time():
    # tau = 2 x 4 pF / (40 - 8) mS = 0.25 ns; from 0.1 to 0.5 V: 0.25 ns x ln 5 = 0.4024 ns
    tau = model.growth_time_constant(4e-12, 40e-3, 8e-3)
    assert tau == pytest.approx(0.25e-9)
    assert model.growth_time(tau, 0.1, 0.5) == pytest.approx(0.40236e-9, rel=1e-4)


def test_growth_needs_more_gain_than_loss():
    with pytest.raises(model.ModelError):
        model.growth_time_constant(4e-12, 8e-3, 40e-3)


def test_kick_seed():
    # 2 x 0.5 pC / 5 pF
    assert model.kick_seed(0.5e-12, 5e-12) == pytest.approx(0.2)


def test_startup_time_sums_and_refuses_bad_steps():
    assert model.startup_time({"a": 1e-9, "b": 2.5e-9}) == pytest.approx(3.5e-9)
    with pytest.raises(model.ModelError):
        model.startup_time({"a": 1e-9, "b": float("nan")})
    with pytest.raises(model.ModelError):
        model.startup_time({"a": -1e-9})


# Phase spacing

def test_systematic_spacing_crossing_and_load():
    loads = np.full(16, 300e-15)
    errors = model.systematic_spacing(loads, np.zeros(16), 1.0)
    assert errors.sum() == pytest.approx(0.0, abs=1e-9)
    # the crossing's excess lengthens the steps from lp7 to ln0 and from ln7 to lp0
    assert errors[7] > 0 and errors[15] > 0
    assert errors[7] == pytest.approx(errors[15])
    assert np.all(errors[[0, 1, 2, 3, 4, 5, 6]] < 0)
    # a load on lp0 lengthens the steps into it (15) and out of it (0)
    loads[0] += 30e-15
    loaded = model.systematic_spacing(loads, np.zeros(16), 1.0)
    assert loaded[0] > errors[0] and loaded[15] > errors[15]


def test_systematic_spacing_buffer_delay():
    # 1 ps more delay on ph3: step 2 to 3 longer by 1 ps, step 3 to 4 shorter
    loads = np.full(16, 300e-15)
    base = model.systematic_spacing(loads, np.zeros(16), 1.0)
    delays = np.zeros(16)
    delays[3] = 1e-12
    moved = model.systematic_spacing(loads, delays, 1.0)
    period = model.step_delays(loads, 1.0).sum()
    assert moved[2] - base[2] == pytest.approx(1e-12 / period * 360)
    assert moved[3] - base[3] == pytest.approx(-1e-12 / period * 360)


def test_mismatch_step():
    # 3 x sqrt(2) x 1 ps x 2 GHz x 360 deg
    assert model.mismatch_step_3sigma(1e-12, 2e9) == pytest.approx(3.0547, rel=1e-4)


def test_spacing_takes_the_worst_step_either_sign():
    assert model.spacing_3sigma(np.array([0.2, -0.7, 0.5]), 0.0, 2e9) == pytest.approx(0.7)
    assert model.spacing_3sigma(np.array([0.7, -0.2]), 0.0, 2e9) == pytest.approx(0.7)


# Phase noise

def test_leeson_by_hand():
    # 2 F k T / P = 2 x 2 x 1.380649e-23 x 300 / 5 mW = 3.31356e-18 per Hz;
    # (1 + (2 GHz / (2 x 8 x 1 MHz))^2) = 15626; 10 log10(5.1778e-14) = -132.86 dBc/Hz
    value = model.leeson(1e6, 2e9, 8.0, 5e-3, 2.0, 300.0)
    assert value == pytest.approx(-132.86, abs=0.01)
    # twice the noise at the offset: 3.01 dB more
    assert model.leeson(1e6, 2e9, 8.0, 5e-3, 2.0, 300.0, flicker=2.0) == pytest.approx(-129.85, abs=0.01)


def test_leeson_refuses_bad_inputs():
    with pytest.raises(model.ModelError):
        model.leeson(1e6, 2e9, 8.0, -5e-3, 2.0, 300.0)
    with pytest.raises(model.ModelError):
        model.leeson(1e6, 2e9, 8.0, 5e-3, 0.5, 300.0)


def test_noise_factor():
    # pair noise equal to the loss's own 2kTG doubles the noise
    g, temp = 1e-3, 300.0
    assert model.noise_factor(2 * model.K_BOLTZMANN * temp * g, g, temp) == pytest.approx(2.0)


# Block figures

@pytest.mark.parametrize("figures, name", [
    ({}, "kick_charge"),
    ({"kick_charge": -1e-13}, "kick_charge"),
    ({"kick_charge": float("nan")}, "kick_charge"),
    ({"kick_charge": float("inf")}, "kick_charge"),
    ({"kick_charge": "1.2e-13x"}, "kick_charge"),
])
def test_block_figure_refuses(figures, name):
    with pytest.raises(model.ModelError):
        model.block_figure(figures, name)


def test_block_figure_allows_a_negative_conductance_when_asked():
    assert model.block_figure({"tap_g_lp": -7e-3}, "tap_g_lp", allow_negative=True) == -7e-3


# The bench's measurements

def test_fundamental_of_a_sine():
    f = 2e9
    t = np.linspace(0, 5 / f, 5001)
    x = 0.3 + 0.5 * np.sin(2 * np.pi * f * t) + 0.1 * np.sin(6 * np.pi * f * t)
    z = run_model.fundamental(t, x, f)
    assert abs(z) == pytest.approx(0.5, rel=1e-3)
    # sin lags cos by 90 deg
    assert np.angle(z) == pytest.approx(-np.pi / 2, abs=1e-3)


def test_fundamental_needs_whole_periods():
    f = 2e9
    t = np.linspace(0, 2 / f, 1001)
    with pytest.raises(run_model.BenchError):
        run_model.fundamental(t, np.sin(2 * np.pi * f * t), f)
