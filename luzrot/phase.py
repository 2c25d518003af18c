"""Phase order, frequency, spacing and runts from ngspice wrdata records."""

import argparse
import sys

import numpy as np

STEP_DEG = 22.5
RUNT_FRACTION = 0.4


class RecordError(ValueError):
    """A record that cannot be measured."""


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


def levels(v, level=None):
    """Crossing level of each phase: given, or the midpoint of its swing."""
    if level is not None:
        return np.full(len(v), float(level))
    return 0.5 * (v.max(axis=1) + v.min(axis=1))


def rising_edges(t, v, level=None, start=0.0):
    """Rising crossings of each phase at or after start; a flat phase fails."""
    edges = []
    for k, (wave, lvl) in enumerate(zip(v, levels(v, level))):
        swing = np.ptp(wave[t >= start]) if np.any(t >= start) else 0.0
        found = crossings(t, wave, lvl)
        found = found[found >= start]
        if swing <= 1e-3 * max(np.max(np.abs(wave)), 1e-3) or len(found) == 0:
            raise RecordError(f"phase {k} is flat after t = {start * 1e9:.3f} ns")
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


def runts(t, v, level=None, start=0.0, half_period=None):
    """Pulses after start whose high time is under 40% of the half period.

    Returns (phase, rise time, high time) for each.
    """
    found = []
    for k, (wave, lvl) in enumerate(zip(v, levels(v, level))):
        rise = crossings(t, wave, lvl)
        fall = crossings(t, wave, lvl, rising=False)
        rise = rise[rise >= start]
        for r in rise:
            later = fall[fall > r]
            if len(later) and later[0] - r < RUNT_FRACTION * half_period:
                found.append((k, float(r), float(later[0] - r)))
    return found


def order_start(edges, start=0.0, runt_list=()):
    """Time from which the rotation order holds to the end, or None.

    It is the start of the first period of the unbroken run of ordered
    periods that reaches the record's last whole period, and never before
    the end of a runt.
    """
    marks = periods(edges, start)
    table = period_edges(edges, marks)
    ok = [in_order(row) for row in table]
    if not ok[-1]:
        return None
    first = len(ok) - 1
    while first > 0 and ok[first - 1]:
        first -= 1
    t_order = marks[first]
    for _, rise, high in runt_list:
        end = rise + high
        if end > t_order:
            later = marks[marks >= end]
            if len(later) < 2:
                return None
            t_order = later[0]
    return float(t_order)


def phases_in_order(edges, start=0.0):
    """Number of phases at their own place in the last whole period."""
    marks = periods(edges, start)
    row = period_edges(edges, marks)[-1]
    return len(edges) - len(out_of_place(row)), out_of_place(row)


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
    table = period_edges(edges, marks)
    span = np.diff(marks)
    steps = np.empty_like(table)
    steps[:, 1:] = np.diff(table, axis=1)
    steps[:, 0] = marks[1:] - table[:, -1]
    step_deg = steps * (360.0 / span)[:, None]
    nominal = 360.0 / len(edges)
    errors = np.mean(step_deg - nominal, axis=0)
    if not np.all(np.isfinite(errors)):
        raise RecordError("a phase has no edge in some period of the window")
    worst = int(np.argmax(np.abs(errors)))
    return errors, worst


def measure(t, v, start=0.0, level=None):
    """Every figure of the command line, as a dict."""
    edges = rising_edges(t, v, level, start)
    f = frequency(edges, start)
    runt_list = runts(t, v, level, start, 0.5 / f)
    count, misplaced = phases_in_order(edges, start)
    t_order = order_start(edges, start, runt_list)
    window = start if t_order is None else t_order
    try:
        errors, worst = spacing_errors(edges, window)
    except RecordError:
        errors, worst = spacing_errors(edges, start)
    return {
        "phases_in_order": len(v) if t_order is not None else count,
        "misplaced": misplaced,
        "t_order_ns": np.nan if t_order is None else t_order * 1e9,
        "freq_ghz": f * 1e-9,
        "spacing_err_deg": float(abs(errors[worst])),
        "spacing_worst_step": worst,
        "runt_pulses": len(runt_list),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m luzrot.phase",
                                     description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--phases", type=int, default=16)
    parser.add_argument("--from", dest="start", type=float, default=0.0,
                        help="window start, s")
    parser.add_argument("--level", type=float, default=None,
                        help="crossing level, V (default: midpoint of each swing)")
    args = parser.parse_args(argv)
    try:
        t, v = read_wrdata(args.file, args.phases)
        result = measure(t, v, args.start, args.level)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("phases_in_order", "t_order_ns", "freq_ghz", "spacing_err_deg",
                 "spacing_worst_step", "runt_pulses"):
        value = result[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
