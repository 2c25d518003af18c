"""Phase order, frequency, spacing and runts from ngspice wrdata records."""

import argparse
import os
import sys

import numpy as np

STEP_DEG = 22.5
RUNT_FRACTION = 0.4
SWING_FRACTION = 0.8

TRIP_FILE = "trip.txt"


class RecordError(ValueError):
    """A record that cannot be measured."""


def read_level(path, vdd):
    """Trip point of the TDC input that the bench measured in its own deck."""
    try:
        text = open(path).read().split()
    except OSError as error:
        raise RecordError(f"{path}: cannot read the TDC trip point ({error.strerror})") from None
    if len(text) != 1:
        raise RecordError(f"{path}: one number expected, found {len(text)} words")
    try:
        level = float(text[0])
    except ValueError:
        raise RecordError(f"{path}: {text[0]!r} is not a number") from None
    if not 0.25 * vdd < level < 0.75 * vdd:
        raise RecordError(f"{path}: trip point {level:.4g} V is outside a quarter to three quarters of {vdd} V")
    return level


def bench_supply(folder, environ=os.environ):
    """(vdd, TDC level) of the run in folder: the corner's supply and the trip its deck measured."""
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise RecordError(f"{error.args[0]} is not set") from None
    except ValueError:
        raise RecordError(f"SIGNOFF_VDD = {environ['SIGNOFF_VDD']!r} is not a number") from None
    return vdd, read_level(os.path.join(folder, TRIP_FILE), vdd)


def read_wrdata(path, phases):
    """Return (t, v) with v[k] the k-th phase, from columns t v t v ..."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None

    if lines and not _numeric(lines[0]):
        lines = lines[1:]
    if not lines:
        raise RecordError(f"{path}: no data")
    widths = {len(row) for row in lines}
    if len(widths) != 1:
        raise RecordError(f"{path}: columns of unequal length")
    if widths.pop() < 2 * phases:
        raise RecordError(f"{path}: fewer than {2 * phases} columns for {phases} phases")
    try:
        data = np.array([[float(x) for x in row[:2 * phases]] for row in lines])
    except ValueError:
        raise RecordError(f"{path}: not a numeric wrdata record") from None
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite values")

    t = data[:, 0]
    if np.any(np.abs(data[:, 0::2] - t[:, None]) > 1e-6 * (abs(t[-1]) + 1e-30)):
        raise RecordError(f"{path}: time columns differ between phases")
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise RecordError(f"{path}: time is not increasing")
    return t, data[:, 1::2].T


def _numeric(row):
    try:
        [float(x) for x in row]
    except ValueError:
        return False
    return True


def crossings(t, v, level, rising=True):
    """Times where v crosses level, by linear interpolation."""
    below = v < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0)


def swings(t, v, begin=-np.inf, end=np.inf):
    """Peak-to-peak swing of each phase between begin and end."""
    inside = (t >= begin) & (t <= end)
    if not np.any(inside):
        return np.zeros(len(v))
    return np.ptp(v[:, inside], axis=1)


def rising_edges(t, v, level, min_swing, start=0.0):
    """Rising crossings of each phase through level at or after start.

    A phase that swings less than min_swing after start fails, however
    regular it is, and so does one that never rises through level.
    """
    edges = []
    for k, (wave, swing) in enumerate(zip(v, swings(t, v, start))):
        if swing < min_swing:
            raise RecordError(
                f"phase {k} is flat after t = {start * 1e9:.3f} ns: "
                f"it swings {swing:.3g} V, under {min_swing:.3g} V")
        found = crossings(t, wave, level)
        found = found[found >= start]
        if len(found) == 0:
            raise RecordError(f"phase {k} never rises through {level:.3g} V after t = {start * 1e9:.3f} ns")
        edges.append(found)
    return edges


def periods(edges, start=0.0):
    """Rising edges of phase 0 that open whole periods; at least two are needed."""
    marks = edges[0][edges[0] >= start]
    if len(marks) < 3:
        raise RecordError(
            f"truncated record: {max(len(marks) - 1, 0)} whole periods after "
            f"t = {start * 1e9:.3f} ns, need 2")
    return marks


def frequency(edges, start=0.0):
    """Mean frequency of phase 0 over the whole periods after start."""
    marks = periods(edges, start)
    return (len(marks) - 1) / (marks[-1] - marks[0])


def period_edges(edges, marks):
    """First rising edge of each phase at or after each period's start.

    Row i holds the edges of period i (marks[i] to marks[i+1]); an edge
    missing from its period is nan.
    """
    table = np.full((len(marks) - 1, len(edges)), np.nan)
    for i, (begin, end) in enumerate(zip(marks[:-1], marks[1:])):
        for k, phase in enumerate(edges):
            inside = phase[(phase >= begin) & (phase < end)]
            if len(inside) == 1:
                table[i, k] = inside[0]
    return table


def in_order(row):
    """True when every phase has one edge in the period, in the order 0, 1, ..."""
    return bool(np.all(np.isfinite(row)) and np.all(np.diff(row) > 0))


def out_of_place(row):
    """Phases whose edge is not at its own place in the period's order."""
    rank = np.argsort(np.where(np.isfinite(row), row, np.inf), kind="stable")
    return sorted(int(k) for position, k in enumerate(rank) if k != position)


def runts(t, v, level, start=0.0, half_period=None):
    """Pulses after start whose high time is under 40% of the half period.

    Returns (phase, rise time, high time) for each.
    """
    if half_period is None:
        raise RecordError("runts need the half period")
    found = []
    for k, wave in enumerate(v):
        rise = crossings(t, wave, level)
        fall = crossings(t, wave, level, rising=False)
        rise = rise[rise >= start]
        for r in rise:
            later = fall[fall > r]
            if len(later) and later[0] - r < RUNT_FRACTION * half_period:
                found.append((k, float(r), float(later[0] - r)))
    return found


def ordered_run(edges, start=0.0, runt_list=()):
    """Period marks of the run in which the rotation order holds, or None.

    The run is the unbroken stretch of ordered periods that reaches the
    record's last whole period, and starts after the end of every runt.
    """
    marks = periods(edges, start)
    table = period_edges(edges, marks)
    ok = [in_order(row) for row in table]
    if not ok[-1]:
        return None
    first = len(ok) - 1
    while first > 0 and ok[first - 1]:
        first -= 1
    run = marks[first:]
    for _, rise, high in runt_list:
        end = rise + high
        if end > run[0]:
            run = run[run >= end]
            if len(run) < 2:
                return None
    return run


def order_start(edges, start=0.0, runt_list=()):
    """Time from which the rotation order holds to the end, or None."""
    run = ordered_run(edges, start, runt_list)
    return None if run is None else float(run[0])


def phases_in_order(edges, start=0.0):
    """Number of phases at their own place in the last whole period."""
    marks = periods(edges, start)
    row = period_edges(edges, marks)[-1]
    return len(edges) - len(out_of_place(row)), out_of_place(row)


def step_table(edges, marks):
    """Adjacent steps of each whole period in degrees, against 22.5 deg.

    Row i is period i (marks[i] to marks[i+1]); column k is ph[k] - ph[k-1],
    column 0 the wrap step from ph[15] to ph[0] of the next period.
    """
    table = period_edges(edges, marks)
    span = np.diff(marks)
    steps = np.empty_like(table)
    steps[:, 1:] = np.diff(table, axis=1)
    steps[:, 0] = marks[1:] - table[:, -1]
    return steps * (360.0 / span)[:, None] - 360.0 / len(edges)


def spacing_errors(edges, start=0.0, stop=np.inf):
    """Adjacent spacing errors in degrees, averaged over whole periods.

    errors[k] is ph[k] - ph[k-1] against 22.5 deg, errors[0] the wrap
    step from ph[15] to ph[0] of the next period. Returns (errors, k)
    with k the step of the worst absolute error.
    """
    marks = periods(edges, start)
    marks = marks[marks <= stop]
    if len(marks) < 3:
        raise RecordError("truncated window: fewer than two whole periods")
    errors = np.mean(step_table(edges, marks), axis=0)
    if not np.all(np.isfinite(errors)):
        raise RecordError("a phase has no edge in some period of the window")
    worst = int(np.argmax(np.abs(errors)))
    return errors, worst


def drift(edges, marks):
    """Largest change of any step across the periods that marks span, in degrees."""
    steps = step_table(edges, marks)
    if not np.all(np.isfinite(steps)):
        raise RecordError("a phase has no edge in some period of the window")
    return float(np.max(np.ptp(steps, axis=0)))


def measure(t, v, level, vdd, start=0.0):
    """Every figure of the command line, as a dict.

    Every phase is read at one level. The order figures stand on their
    own; frequency and spacing are taken over the ordered run only, and
    are nan where it is missing or too short (the reason is in "note").
    """
    min_swing = SWING_FRACTION * vdd
    edges = rising_edges(t, v, level, min_swing, start)
    marks = periods(edges, start)
    last = swings(t, v, marks[-2], marks[-1])
    if np.any(last < min_swing):
        k = int(np.argmin(last))
        raise RecordError(f"phase {k} swings {last[k]:.3g} V in the last whole period, under {min_swing:.3g} V")

    # a runt on phase 0 adds a mark, so the half period is the median one
    half_period = 0.5 * float(np.median(np.diff(marks)))
    runt_list = runts(t, v, level, start, half_period)
    count, misplaced = phases_in_order(edges, start)
    run = ordered_run(edges, start, runt_list)

    result = {
        "phases_in_order": count,
        "misplaced": misplaced,
        "t_order_ns": np.nan,
        "freq_ghz": np.nan,
        "spacing_err_deg": np.nan,
        "spacing_worst_step": -1,
        "runt_pulses": len(runt_list),
        "note": "the rotation order does not hold to the end of the record",
    }
    if run is None:
        return result

    result.update({
        "phases_in_order": len(edges),
        "misplaced": [],
        "t_order_ns": run[0] * 1e9,
        "freq_ghz": (len(run) - 1) / (run[-1] - run[0]) * 1e-9,
        "note": "",
    })
    try:
        errors, worst = spacing_errors(edges, run[0])
    except RecordError as error:
        result["note"] = f"no spacing over the ordered run: {error}"
        return result
    result["spacing_err_deg"] = float(abs(errors[worst]))
    result["spacing_worst_step"] = worst
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m luzrot.phase",
                                     description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--phases", type=int, default=16)
    parser.add_argument("--from", dest="start", type=float, default=0.0,
                        help="window start, s")
    parser.add_argument("--vdd", type=float, required=True, help="supply, V")
    parser.add_argument("--level", type=float, required=True,
                        help="crossing level, V: the TDC input's trip point")
    args = parser.parse_args(argv)
    try:
        t, v = read_wrdata(args.file, args.phases)
        result = measure(t, v, args.level, args.vdd, args.start)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if result["note"]:
        print(f"note: {result['note']}", file=sys.stderr)
    for name in ("phases_in_order", "t_order_ns", "freq_ghz", "spacing_err_deg",
                 "spacing_worst_step", "runt_pulses"):
        value = result[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
