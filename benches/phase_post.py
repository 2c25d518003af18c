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
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    t, v = phase.read_wrdata(folder / "phases.txt", PHASES + 1)
    ready = v[PHASES]
    rises = phase.crossings(t, ready, 0.5 * vdd, True)
    if not len(rises):
        raise SystemExit("error: ready never rose, so no phase was released")

    start = rises[0] + SETTLE
    edges = phase.rising_edges(t, v[:PHASES], start=start)
    marks = phase.periods(edges, start)
    if len(marks) < WINDOW_PERIODS + 1:
        raise SystemExit(f"error: {len(marks) - 1} whole periods after release, need {WINDOW_PERIODS}")
    window = marks[-(WINDOW_PERIODS + 1)]
    count, misplaced = phase.phases_in_order(edges, window)
    if misplaced:
        raise SystemExit(f"error: phases {misplaced} out of rotation order in the window")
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
