#!/usr/bin/env python3
"""Wake-up figures of the top bench from its phases.txt (one shot, or a second after the minimum off time)."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from luzrot import phase  # noqa: E402

PHASES = 16
COLUMNS = ["ready", "en", "lp0", "ln0", "k0", "open"]
PREKICK_WINDOW = 0.2e-9
FINAL_WINDOW = 2e-9


def read(path):
    t, v = phase.read_wrdata(path, PHASES + len(COLUMNS))
    named = dict(zip(COLUMNS, v[PHASES:]))
    return t, v[:PHASES], named


def first_cross(t, wave, level, rising, after, before=np.inf):
    found = phase.crossings(t, wave, level, rising)
    found = found[(found > after) & (found < before)]
    return float(found[0]) if len(found) else None


def shot_windows(t, en, vdd):
    """(enable, end) of each shot: one or two enables, each disable after its enable and before the next."""
    rises = phase.crossings(t, en, 0.5 * vdd, True)
    falls = phase.crossings(t, en, 0.5 * vdd, False)
    ordered = len(falls) in (len(rises) - 1, len(rises)) and all(
        rise < fall for rise, fall in zip(rises, falls)) and all(
        fall < rise for fall, rise in zip(falls, rises[1:]))
    if len(rises) not in (1, 2) or not ordered:
        raise phase.RecordError(f"the record holds {len(rises)} enables and {len(falls)} disables,"
                                " not one or two shots")
    ends = list(falls) + [t[-1]] * (len(rises) - len(falls))
    return [(float(rise), float(end)) for rise, end in zip(rises, ends)]


def shot(t, v, named, level, vdd, t_en, t_end):
    """Ready's rise, the ordered run's first period, enable to ready and the extractor's figures of one shot.

    t_ready runs to the later of the ready pin and the last phase's first
    rising edge in the first period of the ordered run.
    """
    t_rise = first_cross(t, named["ready"], 0.5 * vdd, True, t_en, t_end)
    inside = (t >= t_en) & (t <= t_end)
    try:
        result = phase.measure(t[inside], v[:, inside], level, vdd, start=t_en)
    except phase.RecordError as error:
        print(f"note: {error}", file=sys.stderr)
        result = {"phases_in_order": 0, "t_order_ns": np.nan, "freq_ghz": np.nan, "runt_pulses": 0, "note": ""}
    if result["note"]:
        print(f"note: {result['note']}", file=sys.stderr)
    t_order = result["t_order_ns"] * 1e-9
    t_last = np.nan
    if np.isfinite(t_order):
        # t_order comes back through ns, so the run's first mark may sit a hair before it
        begin = t_order - 1e-12
        edges = phase.rising_edges(t[inside], v[:, inside], level, phase.SWING_FRACTION * vdd, begin)
        t_last = float(phase.period_edges(edges, phase.periods(edges, begin)[:2])[0, -1])
    t_ready = np.nan if t_rise is None or not np.isfinite(t_last) else max(t_rise, t_last) - t_en
    return t_rise, t_order, t_last, t_ready, result


def edges_before(t, v, level, begin, end):
    """Rising edges through level on every phase between begin and end."""
    return sum(int(np.count_nonzero((found > begin) & (found < end)))
               for found in (phase.crossings(t, wave, level) for wave in v))


def prekick_swing_pct(t, named, t_kick):
    """Peak |lp0 - ln0| just before the first kick, in % of the final peak."""
    differential = np.abs(named["lp0"] - named["ln0"])
    before = (t >= t_kick - PREKICK_WINDOW) & (t <= t_kick)
    final = t >= t[-1] - FINAL_WINDOW
    if t_kick - PREKICK_WINDOW < t[0] or t[-1] - FINAL_WINDOW < t_kick:
        raise phase.RecordError("the record does not cover the windows before the kick and at its end")
    final_swing = float(np.max(differential[final]))
    if final_swing <= 0.0:
        raise phase.RecordError("no differential swing at tap 0 at the end of the record")
    return 100.0 * float(np.max(differential[before])) / final_swing


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, level = phase.bench_supply(folder)
    t, v, named = read(folder / "phases.txt")
    shots = shot_windows(t, named["en"], vdd)
    t_en, t_end = shots[0]
    t_rise, t_order, t_last, t_ready, result = shot(t, v, named, level, vdd, t_en, t_end)

    # no phase may move before the internal open signal, which a shot that
    # never opens leaves at its end
    t_open = first_cross(t, named["open"], 0.5 * vdd, True, t_en, t_end)
    early = edges_before(t, v, level, t_en, t_end if t_open is None else t_open)

    # the ready pin against the last phase's first edge of the ordered run
    lead = np.nan if t_rise is None else t_last - t_rise
    period = 1e-9 / result["freq_ghz"]

    t_kick = first_cross(t, named["k0"], 0.5 * vdd, True, t_en)
    if t_kick is None:
        print("note: k0 never rose after enable", file=sys.stderr)
        prekick = np.nan
    else:
        prekick = prekick_swing_pct(t, named, t_kick)

    print(f"trip_v = {level:.6g}")
    print(f"t_ready_rise_ns = {np.nan if t_rise is None else (t_rise - t_en) * 1e9:.6g}")
    print(f"t_open_ns = {np.nan if t_open is None else (t_open - t_en) * 1e9:.6g}")
    print(f"t_ready_ns = {t_ready * 1e9:.6g}")
    print(f"t_order_ns = {(t_order - t_en) * 1e9:.6g}")
    print(f"freq_ghz = {result['freq_ghz']:.6g}")
    print(f"phases_in_order = {result['phases_in_order']}")
    print(f"runt_pulses = {result['runt_pulses']}")
    print(f"edges_before_open = {early}")
    print(f"ready_lead_ns = {lead * 1e9:.6g}")
    print(f"ready_lead_periods = {lead / period:.6g}")
    print(f"prekick_swing_pct = {prekick:.6g}")

    # second shot after the minimum off time
    if len(shots) == 2:
        _, _, _, t_ready2, second = shot(t, v, named, level, vdd, *shots[1])
        print(f"t_ready2_ns = {t_ready2 * 1e9:.6g}")
        print(f"phases_in_order2 = {second['phases_in_order']}")


if __name__ == "__main__":
    try:
        main()
    except phase.RecordError as error:
        raise SystemExit(f"error: {error}")
