#!/usr/bin/env python3
"""Adjacent spacing error of the phase bench over its last three periods."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from luzrot import phase  # noqa: E402

PHASES = 16
WINDOW_PERIODS = 3
# the gates open two falling edges after ready; this leaves them a nanosecond more
SETTLE = 1.5e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, level = phase.bench_supply()
    t, v = phase.read_wrdata(folder / "phases.txt", PHASES + 1)
    ready = v[PHASES]
    rises = phase.crossings(t, ready, 0.5 * vdd, True)
    if not len(rises):
        raise SystemExit("error: ready never rose, so no phase was released")

    start = rises[0] + SETTLE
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
