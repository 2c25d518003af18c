#!/usr/bin/env python3
"""Wake-up figures of the top bench from its phases.txt."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from luzrot import phase  # noqa: E402

PHASES = 16
COLUMNS = ["ready", "en", "lp0", "ln0", "k7"]
SEED_WINDOW = 0.2e-9


def read(path):
    t, v = phase.read_wrdata(path, PHASES + len(COLUMNS))
    named = dict(zip(COLUMNS, v[PHASES:]))
    return t, v[:PHASES], named


def first_cross(t, wave, level, rising, after, before=np.inf):
    found = phase.crossings(t, wave, level, rising)
    found = found[(found > after) & (found < before)]
    return float(found[0]) if len(found) else None


def shot(t, v, named, t_en, t_end, vdd):
    """Figures of one shot between its enable and the end of its window."""
    t_rise = first_cross(t, named["ready"], 0.5 * vdd, True, t_en, t_end)
    inside = (t >= t_en) & (t <= t_end)
    try:
        result = phase.measure(t[inside], v[:, inside], start=t_en)
    except phase.RecordError as error:
        print(f"note: shot at {t_en * 1e9:.2f} ns: {error}")
        result = {"phases_in_order": 0, "t_order_ns": np.nan, "freq_ghz": np.nan, "runt_pulses": 0}
    t_order = result["t_order_ns"] * 1e-9
    if t_rise is None or not np.isfinite(t_order):
        t_ready = np.nan
    else:
        t_ready = max(t_rise, t_order) - t_en
    return t_rise, t_ready, result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    t, v, named = read(folder / "phases.txt")

    en_rise = phase.crossings(t, named["en"], 0.5 * vdd, True)
    en_fall = phase.crossings(t, named["en"], 0.5 * vdd, False)
    if len(en_rise) != 2 or len(en_fall) != 1:
        raise SystemExit(f"error: the record holds {len(en_rise)} enables and {len(en_fall)} disables, not 2 and 1")

    rise1, ready1, first = shot(t, v, named, en_rise[0], en_fall[0], vdd)
    rise2, ready2, second = shot(t, v, named, en_rise[1], t[-1], vdd)

    # seed swing at tap 0 just after the last kick pulse
    t_kick = first_cross(t, named["k7"], 0.5 * vdd, False, en_rise[0])
    if t_kick is None:
        seed = 0.0
    else:
        window = (t >= t_kick) & (t <= t_kick + SEED_WINDOW)
        seed = float(np.max(np.abs(named["lp0"][window] - named["ln0"][window])))

    print(f"t_ready_rise_ns = {(rise1 - en_rise[0]) * 1e9 if rise1 is not None else np.nan:.6g}")
    print(f"t_ready_ns = {ready1 * 1e9:.6g}")
    print(f"t_order_ns = {(first['t_order_ns'] - en_rise[0] * 1e9):.6g}")
    print(f"t_ready2_ns = {ready2 * 1e9:.6g}")
    print(f"freq_ghz = {first['freq_ghz']:.6g}")
    print(f"phases_in_order = {min(first['phases_in_order'], second['phases_in_order'])}")
    print(f"runt_pulses = {first['runt_pulses'] + second['runt_pulses']}")
    print(f"seed_v = {seed:.6g}")


if __name__ == "__main__":
    try:
        main()
    except phase.RecordError as error:
        raise SystemExit(f"error: {error}")
