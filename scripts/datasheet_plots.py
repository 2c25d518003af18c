#!/usr/bin/env python3
"""Datasheet plots from one sign-off run: frequency, wake-up, spacing and phase noise.

Every input is read and checked before any plot is drawn; a missing file,
column or figure stops the script with an error and no PNG is written.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from luzrot import phase  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RANGES = {"A": 0, "B": 1}

# specification rows (signoff/luzrot.limits.toml)
WINDOW_GHZ = {"A": (1.8, 2.2), "B": (1.25, 1.55)}
SPACING_MAX_DEG = 4.0
PN_TARGET_HZ = 1e6
PN_TARGET_DBC = -105.0

# top bench record: sixteen phases, then these
PHASES = 16
TOP_COLUMNS = ("ready", "en", "lp0", "ln0", "k0", "open")
WAKE_CORNER = "tt"
PRE_ENABLE = 1e-9

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
KIND = {"schematic": "schematic (transistor benches, extracted tap)",
        "model": "model (Python model of the macro)"}
SIZE_IN = (6.0, 3.5)
DPI = 100
MAX_BYTES = 80_000
COLOR = {"A": "tab:blue", "B": "tab:orange"}
CORNER_COLOR = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:purple", "ff_hot": "tab:brown"}


class InputError(RuntimeError):
    """An input of the run that is missing or unreadable."""


# readers

def read_values(path):
    """values.csv as {(row, where): (value, netlist)}."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            need = {"row", "where", "value", "unit", "netlist"}
            missing = need - set(reader.fieldnames or ())
            if missing:
                raise InputError(f"{path}: no column {', '.join(sorted(missing))}")
            table = {}
            for line in reader:
                table[(line["row"], line["where"])] = (line["value"], line["netlist"])
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    return table


def value(table, row, where, path):
    """One number of values.csv and its netlist."""
    if (row, where) not in table:
        raise InputError(f"{path}: no row {row} at {where!r}")
    text, netlist = table[(row, where)]
    try:
        number = float(text)
    except ValueError:
        raise InputError(f"{path}: {row} at {where!r} is {text!r}, not a number") from None
    if not np.isfinite(number):
        raise InputError(f"{path}: {row} at {where!r} is {text}")
    return number, netlist


def read_figures(path):
    """The 'name = value' lines a bench printed; a later line wins."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    return {m.group(1): m.group(2) for m in map(FIGURE.match, text.splitlines()) if m}


def figure(figures, name, path):
    """One finite number from a bench's printed figures."""
    if name not in figures:
        raise InputError(f"{path}: no figure {name}")
    try:
        number = float(figures[name])
    except ValueError:
        raise InputError(f"{path}: {name} = {figures[name]!r} is not a number") from None
    if not np.isfinite(number):
        raise InputError(f"{path}: {name} = {figures[name]}")
    return number


def single_kind(kinds, what):
    """The one netlist kind of a set of values.csv rows."""
    if len(kinds) != 1:
        raise InputError(f"values.csv: the {what} rows mix netlists {sorted(kinds)}")
    kind = kinds.pop()
    return KIND.get(kind, kind)


def read_phase_noise(path):
    """(offset Hz, dBc/Hz) of a phase-noise curve: a comment line, then rows."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    rows = [line.split() for line in lines if line.strip() and not line.lstrip().startswith("#")]
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two rows")
    if any(len(row) != 2 for row in rows):
        raise InputError(f"{path}: a row without exactly two columns (offset_hz dbc_hz)")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise InputError(f"{path}: not numeric") from None
    offset, dbc = data.T
    if not np.all(np.isfinite(data)) or np.any(offset <= 0) or np.any(np.diff(offset) <= 0):
        raise InputError(f"{path}: offsets must be positive, increasing and finite")
    return offset, dbc


# inputs of each plot

def load_freq(run, table, model):
    """Transistor (and model) frequency per corner and range, GHz."""
    path = run / "spec/values.csv"
    freq, kinds = {}, set()
    for name, bit in RANGES.items():
        for corner in CORNERS:
            freq[name, corner], kind = value(table, f"freq_{name.lower()}", f"{corner} range_b={bit}", path)
            kinds.add(kind)
    data = {"transistor": freq, "kind": single_kind(kinds, "freq_a/freq_b")}
    if model:
        data["model"] = {}
        for corner in CORNERS:
            log = run / "spec/model" / corner / "command.log"
            figures = read_figures(log)
            for name in RANGES:
                data["model"][name, corner] = figure(figures, f"{name.lower()}_freq_ghz", log)
    return data


def load_wakeup(run, table):
    """The top bench's record at tt in range A, from en's rise."""
    path = run / "spec/top" / f"{WAKE_CORNER}_range_b_0" / "phases.txt"
    t, v = phase.read_wrdata(path, PHASES + len(TOP_COLUMNS))
    named = dict(zip(TOP_COLUMNS, v[PHASES:]))
    # the corner's supply: the high level of en, a logic output on it
    vdd = float(np.max(named["en"]))
    half = 0.5 * vdd
    rises = phase.crossings(t, named["en"], half, True)
    if not len(rises):
        raise InputError(f"{path}: en never rises")
    t_en = float(rises[0])
    falls = phase.crossings(t, named["en"], half, False)
    falls = falls[falls > t_en]
    t_end = float(falls[0]) if len(falls) else float(t[-1])
    inside = (t >= max(t[0], t_en - PRE_ENABLE)) & (t <= t_end)

    def first_rise(wave):
        found = phase.crossings(t, wave, half, True)
        found = found[(found > t_en) & (found <= t_end)]
        return (float(found[0]) - t_en) * 1e9 if len(found) else None

    _, kind = value(table, "freq_a", f"{WAKE_CORNER} range_b=0", run / "spec/values.csv")
    return {
        "t_ns": (t[inside] - t_en) * 1e9,
        "phases": v[:PHASES, inside],
        "en": named["en"][inside],
        "ready": named["ready"][inside],
        "diff": (named["lp0"] - named["ln0"])[inside],
        "vdd": vdd,
        "ready_ns": first_rise(named["ready"]),
        "kick_ns": first_rise(named["k0"]),
        "kind": KIND.get(kind, kind),
    }


def sample_numbers(folder, stem):
    """Sample numbers of one corner and range, which must run 1..n."""
    found = sorted(int(p.name.rsplit("_", 1)[1]) for p in folder.glob(f"{stem}_sample_*")
                   if p.name.rsplit("_", 1)[1].isdigit())
    if not found:
        raise InputError(f"{folder}: no {stem}_sample_N folder")
    if found != list(range(1, len(found) + 1)):
        raise InputError(f"{folder}: samples of {stem} are {found}, not 1..{len(found)}")
    return found


def load_spacing(run, table):
    """spacing_err_deg of every mismatch sample, per range and corner."""
    folder = run / "spec/phase"
    spacing, counts = {}, set()
    for name, bit in RANGES.items():
        for corner in CORNERS:
            stem = f"{corner}_range_b_{bit}"
            errors = []
            for n in sample_numbers(folder, stem):
                sample = folder / f"{stem}_sample_{n}"
                logs = [sample / name for name in ("post.log", "run.log") if (sample / name).is_file()]
                if not logs:
                    raise InputError(f"{sample}: no post.log or run.log")
                log = logs[0]
                errors.append(figure(read_figures(log), "spacing_err_deg", log))
            spacing[name, corner] = np.array(errors)
            counts.add(len(errors))
    if len(counts) != 1:
        raise InputError(f"{folder}: corners and ranges hold different sample counts {sorted(counts)}")
    kinds = {netlist for (row, _), (_, netlist) in table.items() if row == "spacing"}
    if not kinds:
        raise InputError(f"{run / 'spec/values.csv'}: no spacing row")
    return {"spacing": spacing, "samples": counts.pop(), "kind": single_kind(kinds, "spacing")}


def load_phase_noise(run, model, curve_file):
    """Phase-noise curves, from one file or the model at each corner."""
    if curve_file is not None:
        offset, dbc = read_phase_noise(curve_file)
        return {"curves": {None: (offset, dbc)}, "points": {},
                "source": f"file {curve_file}"}
    if not model:
        return None
    curves, points = {}, {}
    for corner in CORNERS:
        folder = run / "spec/model" / corner
        curves[corner] = read_phase_noise(folder / "phase_noise.txt")
        points[corner] = figure(read_figures(folder / "command.log"), "pn_1mhz_dbc",
                                folder / "command.log")
    return {"curves": curves, "points": points, "source": "this run"}


# plots

def new_figure(plt, caption, **grid):
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI, **grid)
    fig.text(0.01, 0.012, caption, fontsize=6.5, color="0.35", ha="left", va="bottom")
    return fig, axes


def small(ax):
    ax.tick_params(labelsize=7)
    ax.grid(True, color="0.88", linewidth=0.5)
    ax.set_axisbelow(True)


def plot_freq(plt, data, run_name):
    kinds = data["kind"] + (" and model" if "model" in data else "")
    fig, ax = new_figure(plt, f"{run_name}; data: {kinds}")
    x = np.arange(len(CORNERS))
    for name, (low, high) in WINDOW_GHZ.items():
        ax.axhspan(low, high, color=COLOR[name], alpha=0.12, linewidth=0,
                   label=f"window {name}, {low:g} to {high:g} GHz")
    for name in RANGES:
        ghz = [data["transistor"][name, c] for c in CORNERS]
        ax.plot(x - 0.08, ghz, "o", color=COLOR[name], markersize=5, linestyle="none",
                label=f"range {name}, transistor")
        if "model" in data:
            ghz = [data["model"][name, c] for c in CORNERS]
            ax.plot(x + 0.08, ghz, "x", color=COLOR[name], markersize=6, markeredgewidth=1.5,
                    linestyle="none", label=f"range {name}, model")
    ax.set_xticks(x)
    ax.set_xticklabels(CORNERS)
    ax.set_xlim(-0.5, len(CORNERS) - 0.5)
    ax.set_ylabel("frequency (GHz)", fontsize=8)
    ax.set_title("Oscillation frequency at the corners", fontsize=9)
    small(ax)
    ax.legend(fontsize=6.5, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    fig.subplots_adjust(left=0.1, right=0.68, top=0.9, bottom=0.15)
    return fig


def plot_wakeup(plt, data, run_name):
    fig, (top, bottom) = new_figure(
        plt, f"{run_name}; data: {data['kind']}; top bench, {WAKE_CORNER}, range A",
        nrows=2, sharex=True, gridspec_kw={"height_ratios": [1, 2.6]})
    t, vdd = data["t_ns"], data["vdd"]

    # tap 0 differential
    top.plot(t, data["diff"], color="tab:purple", linewidth=0.6)
    top.set_ylabel("lp0 - ln0 (V)", fontsize=7)

    # phases, ready, en stacked
    for k, wave in enumerate(data["phases"]):
        bottom.plot(t, k + 0.8 * wave / vdd, color="0.2", linewidth=0.4)
    rows = {"ready": PHASES + 0.5, "en": PHASES + 1.7}
    for name, base in rows.items():
        bottom.plot(t, base + 0.8 * data[name] / vdd, color="tab:red", linewidth=0.8)
    ticks = [0, 4, 8, 12, 15]
    bottom.set_yticks([k + 0.4 for k in ticks] + [base + 0.4 for base in rows.values()])
    bottom.set_yticklabels([f"ph{k}" for k in ticks] + list(rows), fontsize=6)
    bottom.set_ylim(-0.4, PHASES + 2.8)
    bottom.set_xlabel("time from en's rise (ns)", fontsize=8)

    for ax in (top, bottom):
        small(ax)
        ax.axvline(0.0, color="tab:red", linewidth=0.6, linestyle=":")
        if data["kick_ns"] is not None:
            ax.axvline(data["kick_ns"], color="tab:green", linewidth=0.6, linestyle="--")
        if data["ready_ns"] is not None:
            ax.axvline(data["ready_ns"], color="tab:red", linewidth=0.6, linestyle="--")
    marks = []
    if data["kick_ns"] is not None:
        marks.append(f"kick {data['kick_ns']:.2f} ns")
    marks.append(f"ready {data['ready_ns']:.2f} ns" if data["ready_ns"] is not None
                 else "ready does not rise")
    top.set_title(f"Wake-up, range A ({', '.join(marks)})", fontsize=9)
    bottom.set_xlim(t[0], t[-1])
    fig.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.17, hspace=0.08)
    return fig


def plot_spacing(plt, data, run_name):
    fig, ax = new_figure(plt, f"{run_name}; data: {data['kind']}; phase bench")
    n = data["samples"]
    spread = np.linspace(-0.07, 0.07, n)
    worst = 0.0
    for name, shift in zip(RANGES, (-0.18, 0.18)):
        for i, corner in enumerate(CORNERS):
            errors = data["spacing"][name, corner]
            worst = max(worst, float(np.max(errors)))
            ax.plot(i + shift + spread, errors, "o", color=COLOR[name], markersize=3.5,
                    linestyle="none", label=f"range {name}" if i == 0 else None)
    ax.axhline(SPACING_MAX_DEG, color="tab:red", linewidth=1.0, linestyle="--",
               label=f"limit {SPACING_MAX_DEG:g} deg")
    ax.set_xticks(np.arange(len(CORNERS)))
    ax.set_xticklabels(CORNERS)
    ax.set_xlim(-0.5, len(CORNERS) - 0.5)
    ax.set_ylim(0.0, 1.12 * max(worst, SPACING_MAX_DEG))
    ax.set_ylabel("worst adjacent error (deg)", fontsize=8)
    ax.set_title(f"Phase spacing error, {n} mismatch samples a corner and range", fontsize=9)
    small(ax)
    ax.legend(fontsize=7, loc="upper right", frameon=False)
    fig.subplots_adjust(left=0.1, right=0.97, top=0.9, bottom=0.15)
    return fig


def plot_phase_noise(plt, data, run_name):
    caption = f"{run_name}; data: {KIND['model']}"
    if data["source"] != "this run":
        caption = f"{caption}\ncurve from {data['source']}, not from the run"
    fig, ax = new_figure(plt, caption)
    for corner, (offset, dbc) in data["curves"].items():
        label = "white noise" if corner is None else f"{corner}, white noise"
        ax.semilogx(offset, dbc, linewidth=1.0, color=CORNER_COLOR.get(corner, "tab:blue"), label=label)
    for corner, dbc in data["points"].items():
        ax.semilogx([PN_TARGET_HZ], [dbc], "o", markersize=4, linestyle="none",
                    color=CORNER_COLOR[corner], label=f"{corner}, 1 MHz with flicker: {dbc:.1f}")
    ax.axhline(PN_TARGET_DBC, color="tab:red", linewidth=0.6, linestyle=":")
    ax.semilogx([PN_TARGET_HZ], [PN_TARGET_DBC], "v", color="tab:red", markersize=7,
                linestyle="none", label=f"stretch target {PN_TARGET_DBC:g} dBc/Hz at 1 MHz")
    ax.set_xlabel("offset (Hz)", fontsize=8)
    ax.set_ylabel("L(f) (dBc/Hz)", fontsize=8)
    ax.set_title("Phase noise, range A: estimate from Leeson's relation", fontsize=9)
    small(ax)
    ax.legend(fontsize=6.5, loc="upper right", facecolor="white", edgecolor="none", framealpha=1.0)
    fig.subplots_adjust(left=0.12, right=0.97, top=0.9, bottom=0.22)
    return fig


def save_png(fig, path, image_module):
    """128-colour palette PNG: a third of the bytes."""
    fig.canvas.draw()
    rgb = image_module.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB")
    rgb.quantize(colors=128, method=image_module.Quantize.MEDIANCUT).save(
        path, optimize=True, dpi=(DPI, DPI))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", required=True, type=Path, metavar="DIR",
                        help="sign-off run folder, e.g. build/signoff/luzrot")
    parser.add_argument("--run-name", required=True, metavar="TEXT",
                        help='printed on every plot, e.g. "sign-off run of commit abc1234"')
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots", metavar="DIR",
                        help="folder of the PNGs (default doc/plots)")
    parser.add_argument("--model", action=argparse.BooleanOptionalAction, default=True,
                        help="plot the model's figures from DIR/spec/model (default on)")
    parser.add_argument("--phase-noise", type=Path, metavar="FILE",
                        help="plot this phase-noise curve instead of the run's")
    args = parser.parse_args(argv)
    if not args.run_name.strip():
        parser.error("--run-name is empty: name the run, e.g. \"sign-off run of commit abc1234\"")

    run = args.signoff
    try:
        if not (run / "spec").is_dir():
            raise InputError(f"{run}: no spec folder, not a sign-off run folder")
        table = read_values(run / "spec/values.csv")
        inputs = {
            "freq": (plot_freq, load_freq(run, table, args.model)),
            "wakeup": (plot_wakeup, load_wakeup(run, table)),
            "spacing": (plot_spacing, load_spacing(run, table)),
        }
        noise = load_phase_noise(run, args.model, args.phase_noise)
        if noise is not None:
            inputs["phase_noise"] = (plot_phase_noise, noise)
    except (InputError, phase.RecordError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1

    try:
        import matplotlib
    except ImportError:
        print("datasheet_plots: error: matplotlib is not installed (pip install -e '.[doc]')",
              file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    args.out.mkdir(parents=True, exist_ok=True)
    for name, (draw, data) in inputs.items():
        fig = draw(plt, data, args.run_name.strip())
        path = args.out / f"{name}.png"
        save_png(fig, path, Image)
        plt.close(fig)
        size = path.stat().st_size
        note = f" (over {MAX_BYTES // 1000} kB)" if size > MAX_BYTES else ""
        print(f"{path}: {size / 1000:.0f} kB{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
