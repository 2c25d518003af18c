#!/usr/bin/env python3
"""Release latency of rtwo_buf copies from the record of benches/blocks/release.sp.

The record (release.txt, as wrdata writes it) holds the line's sine, then the
out of each copy, then the ready source of each copy. For each copy:
latency from its ready source crossing vdd/2 to the first rising crossing of
out through the TDC trip point; whether that first pulse is whole (high at
the trip point for at least 0.4 of a period); rising edges before ready.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from luzrot import phase  # noqa: E402

COPIES = 8
WHOLE_FRACTION = 0.4   # of a period, at the trip point
SUBTRIP_FRACTION = 0.25  # of vdd: a bump above this that misses the trip point is a sub-trip pulse


class BenchError(ValueError):
    """A record that cannot be measured."""


def read(path):
    """(t, in, out[k], ready_source[k]) from the bench's wrdata record."""
    columns = COPIES * 2 + 1
    t, v = phase.read_wrdata(path, columns)
    return t, v[0], v[1:1 + COPIES], v[1 + COPIES:]


def period(t, line, vcm):
    """Mean period of the line's sine from its rising crossings of the common mode."""
    rises = phase.crossings(t, line, vcm)
    if len(rises) < 3:
        raise BenchError("the sine has fewer than two whole periods")
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def copy_figures(t, out, source, vdd, level, per):
    """Figures of one copy; raises BenchError on a record that cannot give them."""
    t_ready = phase.crossings(t, source, 0.5 * vdd)
    if len(t_ready) != 1:
        raise BenchError(f"ready source crosses vdd/2 {len(t_ready)} times, not once")
    t_ready = float(t_ready[0])
    rises = phase.crossings(t, out, level)
    falls = phase.crossings(t, out, level, rising=False)

    before = int(np.count_nonzero(rises < t_ready)) + int(out[0] >= level)
    after = rises[rises > t_ready]
    if len(after) < 2:
        raise BenchError(f"{len(after)} rising edges after ready; the record is too short")
    first = float(after[0])
    fall = falls[falls > first]
    if not len(fall):
        raise BenchError("the first pulse has no falling edge in the record")
    width = float(fall[0]) - first

    # every pulse after ready with a falling edge in the record
    runts = 0
    for rise in after:
        fall = falls[falls > rise]
        if len(fall) and fall[0] - rise < WHOLE_FRACTION * per:
            runts += 1

    # bumps after ready that rise over a quarter of vdd but miss the trip point,
    # before the first edge: a gate that opened part way
    window = (t > t_ready) & (t < first)
    subtrip = len(phase.crossings(t[window], out[window], SUBTRIP_FRACTION * vdd, rising=False))

    # the first edge against the steady one: the second edge a period back
    shift = first - (float(after[1]) - per)
    return {
        "latency": first - t_ready,
        "width": width,
        "runts": runts,
        "before": before,
        "subtrip": subtrip,
        "shift": shift,
        "ready": t_ready,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, level = phase.bench_supply(folder)
    t, line, outs, sources = read(folder / "release.txt")
    per = period(t, line, 0.5 * vdd)
    figures = []
    for k, (out, source) in enumerate(zip(outs, sources), start=1):
        try:
            figures.append(copy_figures(t, out, source, vdd, level, per))
        except BenchError as error:
            raise BenchError(f"copy {k}: {error}") from None

    latency = np.array([f["latency"] for f in figures])
    print(f"freq_ghz = {1e-9 / per:.6g}")
    print(f"trip_v = {level:.6g}")
    print(f"release_max_ns = {latency.max() * 1e9:.6g}")
    print(f"release_min_ns = {latency.min() * 1e9:.6g}")
    print(f"release_max_periods = {latency.max() / per:.6g}")
    print(f"release_min_periods = {latency.min() / per:.6g}")
    print(f"runt_pulses = {sum(f['runts'] for f in figures)}")
    print(f"edges_before = {sum(f['before'] for f in figures)}")
    print(f"subtrip_pulses = {sum(f['subtrip'] for f in figures)}")
    print(f"first_width_min_pct = {100 * min(f['width'] for f in figures) / per:.6g}")
    print(f"first_shift_max_ps = {max(abs(f['shift']) for f in figures) * 1e12:.6g}")
    for k, f in enumerate(figures, start=1):
        print(f"copy_ready_ns {k} = {f['ready'] * 1e9:.6g}")
        print(f"copy_release_ns {k} = {f['latency'] * 1e9:.6g}")
        print(f"copy_width_pct {k} = {100 * f['width'] / per:.6g}")
        print(f"copy_shift_ps {k} = {f['shift'] * 1e12:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, phase.RecordError) as error:
        raise SystemExit(f"error: {error}")
