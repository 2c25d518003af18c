#!/usr/bin/env python3
"""Adjacent spacing error of the phase bench over its last three periods, released from the start."""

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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, level = phase.bench_supply()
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
    window = marks[-(WINDOW_PERIODS + 1)]
    half_period = 0.5 * float(np.median(np.diff(marks)))
    runt_list = phase.runts(t, v[:PHASES], level, start, half_period)
    t_order = phase.order_start(edges, start, runt_list)
    if t_order is None or t_order > window:
        _, misplaced = phase.phases_in_order(edges, window)
        raise SystemExit(f"error: the rotation order does not hold over the last {WINDOW_PERIODS} periods"
                         f" (out of place at the end: {misplaced}, runts: {len(runt_list)})")
    errors, worst = phase.spacing_errors(edges, window)

    print(f"spacing_err_deg = {abs(errors[worst]):.6g}")
    print(f"spacing_worst_step = {worst}")
    print(f"spacing_mean_deg = {np.mean(np.abs(errors)):.6g}")
    print(f"freq_ghz = {phase.frequency(edges, window) * 1e-9:.6g}")


if __name__ == "__main__":
    try:
        main()
    except phase.RecordError as error:
        raise SystemExit(f"error: {error}")
