"""Bench post scripts on synthetic records with known answers."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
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


def run(script, folder, trip="0.807"):
    """Run a post script on folder; trip is what the bench's deck wrote as the TDC trip point (None: nothing)."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    if trip is not None:
        (folder / "trip.txt").write_text(trip + "\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=env,
                          capture_output=True, text=True, cwd=ROOT)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return done.returncode, values, done.stderr + done.stdout


def phase_record(folder, shift_ps, ready_at=0.0, stop=8e-9, ready_drop=None):
    """The phase bench's record: released from the start unless ready comes later or drops."""
    t = np.arange(0.0, stop, 1e-12)
    release = ready_at + 1e-9
    delays = [k * 31.25e-12 + shift_ps.get(k, 0.0) * 1e-12 for k in range(16)]
    ready = step(t, ready_at)
    if ready_drop is not None:
        ready = ready - step(t, ready_drop[0]) + step(t, ready_drop[1])
    write(folder, t, [square(t, d, release) for d in delays] + [ready])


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
    assert "ready is not held high" in text


def test_phase_post_ready_dropping_fails(tmp_path):
    # ready low from 5.0 to 5.3 ns, inside the window; the phases run on
    phase_record(tmp_path, {}, ready_drop=(5.0e-9, 5.3e-9))
    code, _, text = run("phase_post.py", tmp_path)
    assert code != 0
    assert "low at 5.0" in text


def test_phase_post_missing_record_fails(tmp_path):
    code, _, text = run("phase_post.py", tmp_path)
    assert code != 0
    assert "cannot read" in text


def top_record(folder, ready_at, order_at, shots=1, open_at=None):
    """en at 10 ns, the phases from order_at after it; two shots add en at 62 ns (off at 38 ns), three another at 80 ns.

    The internal open signal rises at open_at after en, or with ready.
    """
    t = np.arange(0.0, 90e-9 if shots > 1 else 36e-9, 2e-12)
    en = step(t, 10e-9)
    ready = step(t, 10e-9 + ready_at)
    opened = step(t, 10e-9 + (ready_at if open_at is None else open_at))
    delays = [k * 31.25e-12 for k in range(16)]
    phases = [square(t, d, 10e-9 + order_at) for d in delays]
    if shots == 3:
        en = en - step(t, 38e-9) + step(t, 62e-9) - step(t, 70e-9) + step(t, 80e-9)
    elif shots == 2:
        en = en - step(t, 38e-9) + step(t, 62e-9)
        ready = ready - step(t, 39e-9) + step(t, 62e-9 + ready_at)
        phases = [square(t, d, 10e-9 + order_at) * (t < 38.5e-9) + square(t, d, 62e-9 + order_at) for d in delays]
    kick = step(t, 15e-9) - step(t, 15.2e-9)
    line = 0.9 + 0.5 * np.sin(2 * np.pi * FREQ * t) * (t > 15.2e-9)
    write(folder, t, phases + [ready, en, line, 1.8 - line, kick, opened])


def test_top_post_known_shot(tmp_path):
    top_record(tmp_path, ready_at=9e-9, order_at=11e-9)
    code, values, text = run("top_post.py", tmp_path)
    assert code == 0, text
    assert values["t_ready_rise_ns"] == pytest.approx(9.0, abs=0.01)
    # the order counts from the first whole period, within one period of 11 ns,
    # and ready waits for ph15's edge of that period, 15/16 of a period later
    assert 11.0 + 0.46 <= values["t_ready_ns"] <= 11.0 + 0.5 + 0.47 + 0.02
    assert values["t_ready_ns"] == pytest.approx(values["t_order_ns"] + 0.46875, abs=0.005)
    assert values["phases_in_order"] == 16
    assert values["freq_ghz"] == pytest.approx(2.0, rel=1e-3)
    assert values["edges_before_open"] == 0
    # the ready pin leads ph15's first edge of the ordered run by about 2.5 ns, 5 periods
    assert values["ready_lead_ns"] == pytest.approx(values["t_ready_ns"] - 9.0, abs=0.005)
    assert values["ready_lead_periods"] == pytest.approx(2.0 * values["ready_lead_ns"], rel=2e-3)
    assert values["trip_v"] == pytest.approx(0.807)
    # the line is still before the kick
    assert values["prekick_swing_pct"] == pytest.approx(0.0, abs=0.01)
    assert "t_ready2_ns" not in values


def test_top_post_second_shot(tmp_path):
    # second shot: ready 9 ns after the enable at 62 ns, the order from 11 ns after it
    top_record(tmp_path, ready_at=9e-9, order_at=11e-9, shots=2)
    code, values, text = run("top_post.py", tmp_path)
    assert code == 0, text
    assert 11.46 <= values["t_ready_ns"] <= 11.0 + 0.5 + 0.47 + 0.02
    assert 11.46 <= values["t_ready2_ns"] <= 11.0 + 0.5 + 0.47 + 0.02
    assert values["phases_in_order2"] == 16


def test_top_post_three_enables_fail(tmp_path):
    top_record(tmp_path, ready_at=9e-9, order_at=11e-9, shots=3)
    code, _, text = run("top_post.py", tmp_path)
    assert code != 0
    assert "3 enables" in text


def test_top_post_ready_before_order(tmp_path):
    # ready at 5 ns, phases only from 14 ns: t_ready_ns follows the order, not ready
    top_record(tmp_path, ready_at=5e-9, order_at=14e-9)
    code, values, text = run("top_post.py", tmp_path)
    assert code == 0, text
    assert values["t_ready_rise_ns"] == pytest.approx(5.0, abs=0.01)
    assert 14.46 <= values["t_ready_ns"] <= 14.0 + 0.5 + 0.47 + 0.02


def test_top_post_ready_after_the_last_phase(tmp_path):
    # phases in order from 11 ns, ready only at 13 ns: t_ready follows ready, the lead is negative
    top_record(tmp_path, ready_at=13e-9, order_at=11e-9, open_at=9e-9)
    code, values, text = run("top_post.py", tmp_path)
    assert code == 0, text
    assert values["t_ready_ns"] == pytest.approx(13.0, abs=0.01)
    assert -2.0 < values["ready_lead_ns"] < -1.0
    assert values["edges_before_open"] == 0


def test_top_post_one_enable_fails(tmp_path):
    # one enable is the bench's shot now, but with no kick, no phases and no
    # swing at tap 0 nothing can be measured
    t = np.arange(0.0, 20e-9, 5e-12)
    write(tmp_path, t, [np.zeros_like(t)] * 16 + [np.zeros_like(t), step(t, 10e-9), np.zeros_like(t),
                                                   np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)])
    code, values, text = run("top_post.py", tmp_path)
    failed = code != 0 or any(not np.isfinite(values.get(name, np.nan)) or values[name] == 0
                              for name in ("t_ready_ns", "phases_in_order", "prekick_swing_pct"))
    assert failed, text
    assert "flat" in text


def test_top_post_no_enable_fails(tmp_path):
    t = np.arange(0.0, 20e-9, 5e-12)
    write(tmp_path, t, [np.zeros_like(t)] * 22)
    code, _, text = run("top_post.py", tmp_path)
    assert code != 0
    assert "0 enables" in text


def copy_case(name, folder):
    shutil.copy(CASES / name, folder / "phases.txt")


def test_top_post_one_shot_case(tmp_path):
    # en at 0.5 ns, open at 2.5 ns, ready at 2.8 ns, phases whole from 3.0 ns, kick at 1.5 ns
    copy_case("top_known.txt", tmp_path)
    code, values, text = run("top_post.py", tmp_path)
    assert code == 0, text
    assert values["t_ready_rise_ns"] == pytest.approx(2.3, abs=0.005)
    assert values["t_open_ns"] == pytest.approx(2.0, abs=0.005)
    # phase 0 rises through 0.807 V 2.1 ps before 3.1 ns, phase 15 15/16 of a period later
    assert values["t_order_ns"] == pytest.approx(2.598, abs=0.005)
    assert values["t_ready_ns"] == pytest.approx(3.0667, abs=0.005)
    assert values["ready_lead_ns"] == pytest.approx(0.7667, abs=0.005)
    assert values["ready_lead_periods"] == pytest.approx(1.533, abs=0.01)
    assert values["freq_ghz"] == pytest.approx(2.0, rel=2e-3)
    assert values["phases_in_order"] == 16
    assert values["runt_pulses"] == 0
    assert values["edges_before_open"] == 0
    # +0.08 V inside the window, 0.2 V before it and 1.0 V at the end
    assert values["prekick_swing_pct"] == pytest.approx(8.0, abs=0.05)


def test_top_post_edges_before_open(tmp_path):
    # phase 3 pulses twice and phase 12 once between en and open, phase 5
    # once before en; lp0 - ln0 is mirrored (-0.08 V then +0.03 V); en
    # falls at 7.9 ns
    copy_case("top_early.txt", tmp_path)
    code, values, text = run("top_post.py", tmp_path)
    assert code == 0, text
    assert values["edges_before_open"] == 3
    assert values["prekick_swing_pct"] == pytest.approx(8.0, abs=0.05)
    assert values["phases_in_order"] == 16
    assert values["t_ready_ns"] == pytest.approx(3.0667, abs=0.005)


@pytest.mark.parametrize("trip, message", [(None, "cannot read the TDC trip point"),
                                           ("", "one number expected"),
                                           ("0.8 V", "one number expected"),
                                           ("1.5", "outside a quarter")])
def test_posts_need_the_measured_trip(tmp_path, trip, message):
    copy_case("top_known.txt", tmp_path)
    for script in ("top_post.py", "phase_post.py"):
        (tmp_path / "trip.txt").unlink(missing_ok=True)
        code, _, text = run(script, tmp_path, trip=trip)
        assert code != 0
        assert message in text


def test_phase_post_order_over_the_whole_window(tmp_path):
    # phase 5 is 160 ps late in the first of the last three periods and in
    # its place in the last one
    copy_case("post_phase_window.txt", tmp_path)
    code, _, text = run("phase_post.py", tmp_path)
    assert code != 0
    assert "does not hold over the last 3 periods" in text


def test_phase_post_short_swing_fails(tmp_path):
    # phase 9 swings 0.6 V about the TDC level, regular and in its place
    copy_case("post_phase_short.txt", tmp_path)
    code, _, text = run("phase_post.py", tmp_path)
    assert code != 0
    assert "phase 9 is flat" in text




def drifting_record(folder, delay_of_t, stop=8e-9):
    """The phase bench's record with phase 5's delay a function of time, released from the start."""
    t = np.arange(0.0, stop, 1e-12)
    waves = []
    for k in range(16):
        delay = k * 31.25e-12 + (delay_of_t(t) if k == 5 else 0.0)
        phase = ((t - delay) * FREQ + 0.25) % 1.0 - 0.25
        waves.append(np.clip(np.minimum(phase, 0.5 - phase) / (20e-12 * FREQ) + 0.5, 0.0, 1.0) * VDD)
    write(folder, t, waves + [step(t, 0.0)])


def test_phase_post_waits_for_the_steps_to_hold_still(tmp_path):
    # phase 5 starts 4 ps late and settles with a 1 ns time constant: its two
    # steps move by 0.72 deg a ps, so over a three-period window (1.5 ns)
    # they hold within 0.1 deg once it is under 0.18 ps late, 3.1 ns in
    drifting_record(tmp_path, lambda t: 4e-12 * np.exp(-t / 1e-9))
    code, values, text = run("phase_post.py", tmp_path)
    assert code == 0, text
    assert values["drift_deg"] <= 0.1
    assert 2.9 <= values["window_ns"] <= 4.0
    assert values["spacing_err_deg"] < 0.1
    assert values["trip_v"] == pytest.approx(0.807)


def test_phase_post_fails_while_the_steps_move(tmp_path):
    # phase 5 slides by 0.5 ps a period (0.36 deg) to the end of the record
    drifting_record(tmp_path, lambda t: 1e-3 * t)
    code, values, text = run("phase_post.py", tmp_path)
    assert code != 0
    assert "before steady state" in text
    # two periods of the window: two steps move by 0.72 deg each
    assert values["drift_deg"] == pytest.approx(0.72, abs=0.02)


@pytest.mark.parametrize("late", [0, 2])
def test_drift_takes_the_largest_change(late):
    # phase 9 is 1 ps late in one period of three (first or last): its two steps move by 0.72 deg
    t = np.arange(0.0, 3e-9, 1e-12)
    marks = np.arange(4) * 0.5e-9 + 0.1e-9
    edges = [np.array([m + k * 31.25e-12 + (1e-12 if k == 9 and i == late else 0.0) for i, m in enumerate(marks)])
             for k in range(16)]
    assert phase_module().drift(edges, marks) == pytest.approx(0.72, abs=1e-6)


def phase_module():
    from luzrot import phase
    return phase
