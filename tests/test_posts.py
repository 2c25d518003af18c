"""Bench post scripts on synthetic records with known answers."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
FREQ = 2.0e9


def square(t, delay, start):
    """A 2 GHz square phase with 20 ps edges, low before start."""
    phase = ((t - delay) * FREQ + 0.25) % 1.0 - 0.25
    wave = np.clip(np.minimum(phase, 0.5 - phase) / (20e-12 * FREQ) + 0.5, 0.0, 1.0) * VDD
    return np.where(t >= start, wave, 0.0)


def step(t, when, value=VDD):
    return np.where(t >= when, value, 0.0)


def write(folder, t, columns):
    rows = np.column_stack([x for column in columns for x in (t, column)])
    np.savetxt(folder / "phases.txt", rows, fmt="%.9e")


def run(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=env,
                          capture_output=True, text=True, cwd=ROOT)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return done.returncode, values, done.stderr + done.stdout


def phase_record(folder, shift_ps, ready_at=1e-9, stop=8e-9):
    t = np.arange(0.0, stop, 1e-12)
    release = ready_at + 1e-9
    delays = [k * 31.25e-12 + shift_ps.get(k, 0.0) * 1e-12 for k in range(16)]
    write(folder, t, [square(t, d, release) for d in delays] + [step(t, ready_at)])


@pytest.mark.parametrize("moved", [3, 11])
def test_phase_post_picks_the_moved_phase(tmp_path, moved):
    # one phase 4 ps late opens one step by 2.88 deg and closes the next by as much
    phase_record(tmp_path, {moved: 4.0})
    code, values, text = run("phase_post.py", tmp_path)
    assert code == 0, text
    assert values["spacing_err_deg"] == pytest.approx(4.0 * 360 * FREQ * 1e-12, abs=0.05)
    assert values["spacing_worst_step"] in (moved, moved + 1)
    assert values["freq_ghz"] == pytest.approx(2.0, rel=1e-3)


def test_phase_post_without_ready_fails(tmp_path):
    phase_record(tmp_path, {}, ready_at=9e-9)
    code, _, text = run("phase_post.py", tmp_path)
    assert code != 0
    assert "ready never rose" in text


def test_phase_post_missing_record_fails(tmp_path):
    code, _, text = run("phase_post.py", tmp_path)
    assert code != 0
    assert "cannot read" in text


def top_record(folder, ready_at, order_at):
    """Two shots: en at 10 ns (off at 38 ns) and at 62 ns; the phases start at order_at of each."""
    t = np.arange(0.0, 90e-9, 2e-12)
    en = step(t, 10e-9) - step(t, 38e-9) + step(t, 62e-9)
    ready = step(t, 10e-9 + ready_at) - step(t, 39e-9) + step(t, 62e-9 + ready_at)
    delays = [k * 31.25e-12 for k in range(16)]
    phases = [square(t, d, 10e-9 + order_at) * (t < 38.5e-9) + square(t, d, 62e-9 + order_at) for d in delays]
    kick = step(t, 15e-9) - step(t, 15.2e-9)
    line = 0.9 + 0.5 * np.sin(2 * np.pi * FREQ * t) * (t > 15.2e-9)
    write(folder, t, phases + [ready, en, line, 1.8 - line, kick])


def test_top_post_known_shots(tmp_path):
    top_record(tmp_path, ready_at=9e-9, order_at=11e-9)
    code, values, text = run("top_post.py", tmp_path)
    assert code == 0, text
    assert values["t_ready_rise_ns"] == pytest.approx(9.0, abs=0.01)
    # the order counts from the first whole period, so it lands within one period of 11 ns
    assert 11.0 <= values["t_ready_ns"] <= 11.0 + 0.5 + 0.02
    assert 11.0 <= values["t_ready2_ns"] <= 11.0 + 0.5 + 0.02
    assert values["phases_in_order"] == 16
    assert values["freq_ghz"] == pytest.approx(2.0, rel=1e-3)
    assert values["seed_v"] == pytest.approx(1.0, abs=0.05)


def test_top_post_ready_before_order(tmp_path):
    # ready at 5 ns, phases only from 14 ns: t_ready_ns follows the order, not ready
    top_record(tmp_path, ready_at=5e-9, order_at=14e-9)
    code, values, text = run("top_post.py", tmp_path)
    assert code == 0, text
    assert values["t_ready_rise_ns"] == pytest.approx(5.0, abs=0.01)
    assert 14.0 <= values["t_ready_ns"] <= 14.0 + 0.5 + 0.02


def test_top_post_one_enable_fails(tmp_path):
    t = np.arange(0.0, 20e-9, 5e-12)
    write(tmp_path, t, [np.zeros_like(t)] * 16 + [np.zeros_like(t), step(t, 10e-9), np.zeros_like(t),
                                                   np.zeros_like(t), np.zeros_like(t)])
    code, _, text = run("top_post.py", tmp_path)
    assert code != 0
    assert "enables" in text
