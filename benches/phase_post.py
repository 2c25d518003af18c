#!/usr/bin/env python3
"""Adjacent spacing error of the phase bench over three periods in which every step holds still."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from luzrot import phase  # noqa: E402

PHASES = 16
WINDOW_PERIODS = 3
# the bench starts released: ready holds from its first 0.2 ns, and the line
# settles from its initial wave for 1.5 ns before the window may begin
READY_FROM = 0.2e-9
SETTLE = 1.5e-9
# the window is the first three periods in which no step moves by more
DRIFT_MAX_DEG = 0.1


def still_window(edges, marks):
    """Marks of the first window whose steps hold still, or of the last window, and its drift."""
    best = None
    for first in range(len(marks) - WINDOW_PERIODS):
        window = marks[first:first + WINDOW_PERIODS + 1]
        moved = phase.drift(edges, window)
        best = (window, moved)
        if moved <= DRIFT_MAX_DEG:
            break
    return best


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, level = phase.bench_supply(folder)
    t, v = phase.read_wrdata(folder / "phases.txt", PHASES + 1)
    ready = v[PHASES]
    held = t >= READY_FROM
    if t[-1] <= SETTLE or np.min(ready[held]) < 0.5 * vdd:
        low = t[held][ready[held] < 0.5 * vdd]
        when = f"at {low[0] * 1e9:.3f} ns" if len(low) else "before the record ends"
        raise SystemExit(f"error: ready is not held high through the record (low {when})")

    start = SETTLE
    edges = phase.rising_edges(t, v[:PHASES], level, phase.SWING_FRACTION * vdd, start)
    marks = phase.periods(edges, start)
    if len(marks) < WINDOW_PERIODS + 1:
        raise SystemExit(f"error: {len(marks) - 1} whole periods after release, need {WINDOW_PERIODS}")
    half_period = 0.5 * float(np.median(np.diff(marks)))
    runt_list = phase.runts(t, v[:PHASES], level, start, half_period)
    t_order = phase.order_start(edges, start, runt_list)
    if t_order is None or t_order > marks[-(WINDOW_PERIODS + 1)]:
        _, misplaced = phase.phases_in_order(edges, start)
        raise SystemExit(f"error: the rotation order does not hold over the last {WINDOW_PERIODS} periods"
                         f" (out of place at the end: {misplaced}, runts: {len(runt_list)})")
    window, moved = still_window(edges, marks[marks >= t_order])
    print(f"drift_deg = {moved:.6g}")
    print(f"window_ns = {window[0] * 1e9:.6g}")
    print(f"trip_v = {level:.6g}")
    if moved > DRIFT_MAX_DEG:
        raise SystemExit(f"error: the steps move by {moved:.3g} deg across the last {WINDOW_PERIODS} periods,"
                         f" more than {DRIFT_MAX_DEG} deg: the record ends before steady state")
    errors, worst = phase.spacing_errors(edges, window[0], window[-1])

    print(f"spacing_err_deg = {abs(errors[worst]):.6g}")
    print(f"spacing_worst_step = {worst}")
    print(f"spacing_mean_deg = {np.mean(np.abs(errors)):.6g}")
    print(f"freq_ghz = {phase.frequency(edges, window[0]) * 1e-9:.6g}")


if __name__ == "__main__":
    try:
        main()
    except phase.RecordError as error:
        raise SystemExit(f"error: {error}")
