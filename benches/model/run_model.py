#!/usr/bin/env python3
"""Model bench: block simulations at the corner, the model, and one transistor ring a range."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from luzrot import model, phase  # noqa: E402

HERE = Path(__file__).resolve().parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RANGES = {"a": 0, "b": 1}
# drive frequency of the block runs before the model has a frequency of its own
NOMINAL_HZ = {"a": 2.0e9, "b": 1.4e9}
AMPLITUDES = [0.05, 0.3, 0.6, 0.9, 1.2]
NODE_COLUMNS = 8
# en leaves 0.3 ns after a clk edge in the top bench, so the sequencer samples it 3.7 ns later
EN_TO_EDGE = 4.0e-9 - 0.3e-9
OFFSET_HZ = 1e6
# one thread a run, as the sign-off command runs its decks
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
BENCH_PARAMS = re.compile(r"^\.param\s+vdd=", re.IGNORECASE)


class BenchError(RuntimeError):
    """A block simulation that failed or printed no usable figure."""


class Corner:
    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.line_c = float(environ["SIGNOFF_LINE_C"])
            self.line_r = float(environ["SIGNOFF_LINE_R"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")


def simulate(corner, name, deck, params, kit_cells=False, body=None):
    """Run one block deck at the corner; return its printed figures and its folder."""
    text = body if body is not None else (HERE / deck).read_text()
    lines = text.splitlines()
    wrapper = [f"Luzrot model block {name}",
               f".include {corner.header}",
               f".include {corner.netlist}"]
    if kit_cells:
        wrapper.append(f".include {KIT_CELLS}")
    wrapper += [f".param {key}={value}" for key, value in params.items()]
    wrapper += [line.replace("$ROOT", str(ROOT)) for line in lines[1:] if not BENCH_PARAMS.match(line)]
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(wrapper) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=900)
    output = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"block {name} failed, see {folder / 'run.log'}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, folder


def fundamental(t, x, freq, periods=3):
    """Complex amplitude at freq over the last whole periods of a record."""
    stop = t[-1]
    start = stop - periods / freq
    if start < t[0]:
        raise BenchError("record shorter than the analysis window")
    grid = np.linspace(start, stop, 200 * periods, endpoint=False)
    values = np.interp(grid, t, x)
    return 2.0 * np.mean(values * np.exp(-2j * np.pi * freq * grid))


def read_record(folder, name, columns):
    try:
        return phase.read_wrdata(folder / name, columns)
    except phase.RecordError as error:
        raise BenchError(str(error)) from None


# Blocks

def tap_small_signal(corner, key, f_drive):
    """Trip point: odd-mode conductance and capacitance of the tap with its bank, and its noise."""
    figures, folder = simulate(corner, f"tap_ac_{key}", "tap_ac.sp",
                               {"range_b": RANGES[key], "f_drive": f"{f_drive:.6g}"})
    f, s = read_record(folder, "tap_noise.txt", 1)
    density = s[0] ** 2
    figures["noise_white"] = float(np.interp(math.log(f_drive), np.log(f), density))
    figures["noise_offset"] = float(np.interp(math.log(OFFSET_HZ), np.log(f), density))
    return figures


def node_loads(corner, key, f_drive):
    """Large-signal admittance of the tap, buffer and detector, per amplitude."""
    _, folder = simulate(corner, f"loads_{key}", "loads.sp",
                         {"range_b": RANGES[key], "f_drive": f"{f_drive:.6g}"})
    t, v = read_record(folder, "loads.txt", NODE_COLUMNS * len(AMPLITUDES))
    w = 2 * np.pi * f_drive
    sweep = {name: [] for name in ("amplitude", "g_tap", "c_tap", "g_buf", "c_buf", "c_det",
                                   "vcm")}
    for index in range(len(AMPLITUDES)):
        lp, ln, ip, in_, ibp, ibn, idetp, idetn = v[NODE_COLUMNS * index:NODE_COLUMNS * (index + 1)]
        v_lp = fundamental(t, lp, f_drive)
        v_ln = fundamental(t, ln, f_drive)
        y_tap = 0.5 * (fundamental(t, -ip - ibp - idetp, f_drive) / v_lp
                       + fundamental(t, -in_ - ibn - idetn, f_drive) / v_ln)
        y_buf = 0.5 * (fundamental(t, ibp, f_drive) / v_lp + fundamental(t, ibn, f_drive) / v_ln)
        y_det = 0.5 * (fundamental(t, idetp, f_drive) / v_lp + fundamental(t, idetn, f_drive) / v_ln)
        window = t > t[-1] - 3 / f_drive
        sweep["amplitude"].append(0.5 * (abs(v_lp) + abs(v_ln)))
        sweep["g_tap"].append(y_tap.real)
        sweep["c_tap"].append(y_tap.imag / w)
        sweep["g_buf"].append(y_buf.real)
        sweep["c_buf"].append(y_buf.imag / w)
        sweep["c_det"].append(y_det.imag / w)
        sweep["vcm"].append(float(np.mean(0.5 * (lp + ln)[window])))
    return {name: np.array(values) for name, values in sweep.items()}


def transistor_ring(corner, key):
    """Frequency of the start-up bench's circuit in steady rotation, from its last two periods."""
    _, folder = simulate(corner, f"ring_{key}", "ring.sp", {"range_b": RANGES[key]}, kit_cells=True)
    t, v = read_record(folder, "ring.txt", 1)
    rises = phase.crossings(t, v[0], 0.0, True)
    if len(rises) < 4:
        raise BenchError(f"the transistor ring in range {key.upper()} gives fewer than three periods")
    return 2.0 / (rises[-1] - rises[-3])


def lumped_ring(corner, key, loads, g_pair, i_pair, amplitude, f_guess):
    """Frequency of the line model carrying the node loads as capacitors and a limiting pair a tap."""
    params = {f"c{k}": f"{c:.6g}" for k, c in enumerate(loads)}
    params.update(range_b=RANGES[key], g0=f"{g_pair:.6g}", imax=f"{i_pair:.6g}",
                  f_guess=f"{f_guess:.6g}", ic_amp=f"{amplitude:.4g}",
                  ic_z=f"{math.sqrt(model.section_inductance() / model.section_capacitance(corner.line_c)):.4g}")
    _, folder = simulate(corner, f"ring_lumped_{key}", "ring_lumped.sp", params)
    t, v = read_record(folder, "ring_lumped.txt", 2)
    rises = phase.crossings(t, v[0] - v[1], 0.0, True)
    if len(rises) < 4:
        raise BenchError(f"the lumped ring in range {key.upper()} gives fewer than three periods")
    return 2.0 / (rises[-1] - rises[-3])


def wake(corner, key, c_node):
    figures, _ = simulate(corner, f"wake_{key}", "wake.sp",
                          {"range_b": RANGES[key], "c_node": f"{c_node:.6g}"}, kit_cells=True)
    return {name: model.block_figure(figures, name)
            for name in ("kick_first", "kick_last_end", "kick_width", "kick_step")}


def kick_charge(corner, key, width):
    figures, _ = simulate(corner, f"kick_{key}", "kick.sp",
                          {"range_b": RANGES[key], "kick_width": f"{width:.6g}"})
    return model.block_figure(figures, "kick_charge")


def detection(corner, key, freq, vcm, amplitude):
    figures, _ = simulate(corner, f"detect_{key}", "detect.sp",
                          {"f_drive": f"{freq:.6g}", "cm": f"{vcm:.4g}", "a_step": f"{amplitude:.4g}"})
    return model.block_figure(figures, "det_threshold"), model.block_figure(figures, "det_delay")


def direction(corner, key, freq):
    figures, _ = simulate(corner, f"direction_{key}", "direction.sp", {"f_drive": f"{freq:.6g}"})
    return model.block_figure(figures, "dir_delay")


def phase_buffers(corner, key, freq, vcm, amplitude):
    """Release latency of the last phase and the buffers' delay sigma, with mismatch.

    Every phase is read where it crosses the TDC input's trip point, which the
    deck measures on a replica of the kit flop's clock input at the corner.
    """
    figures, folder = simulate(corner, f"phases_{key}", "phases.sp",
                               {"f_drive": f"{freq:.6g}", "cm": f"{vcm:.4g}", "amp": f"{amplitude:.4g}"})
    level = model.block_figure(figures, "trip_v")
    if not 0.25 * corner.vdd < level < 0.75 * corner.vdd:
        raise BenchError(f"trip point {level:.4g} V is outside a quarter to three quarters of {corner.vdd} V")
    t, v = read_record(folder, "phases.txt", 1 + model.PHASES)
    ready, outs = v[0], v[1:]
    rises = phase.crossings(t, ready, 0.5 * corner.vdd, True)
    if len(rises) != 1:
        raise BenchError(f"ready rises {len(rises)} times in the phase buffers' record")
    t_ready = rises[0]
    per = 1.0 / freq
    first, residual = [], []
    for k, out in enumerate(outs):
        edges = phase.crossings(t, out, level, True)
        if np.any(edges < t_ready):
            raise BenchError(f"ph{k} has an edge before ready")
        if len(edges) < 3:
            raise BenchError(f"ph{k} has fewer than three edges after ready")
        first.append(edges[0] - t_ready)
        ideal = k * per / model.PHASES
        residual.append(((edges[1:] - ideal) % per).mean())
    residual = np.unwrap(np.array(residual) * 2 * np.pi / per) * per / (2 * np.pi)
    return max(first), float(np.std(residual, ddof=1))


def one_range(corner, key):
    """Model figures of one range, and the transistor ring's frequency."""
    lt, clt, r = model.line_values(corner.line_c, corner.line_r, corner.temp)
    small = tap_small_signal(corner, key, NOMINAL_HZ[key])
    g_small = 0.5 * (model.block_figure(small, "tap_g_lp", True) + model.block_figure(small, "tap_g_ln", True))
    if g_small >= 0:
        raise model.ModelError(f"the tap gives no negative conductance at its trip point ({g_small} S)")
    # the loads are driven at the frequency that the small-signal tap gives with 15 fF of buffer;
    # their large-signal capacitance moves less than 1% over the few % this misses by
    c_small = 0.5 * (model.block_figure(small, "tap_c_lp") + model.block_figure(small, "tap_c_ln"))
    f_drive = model.frequency(lt, clt + model.TAPS * (c_small + 15e-15))
    sweep = node_loads(corner, key, f_drive)
    amps = sweep["amplitude"]
    ct = clt + model.TAPS * (sweep["c_tap"][0] + sweep["c_buf"][0])
    for _ in range(4):
        g_loss_tap = model.loss_conductance(r, lt, ct) / model.TAPS
        amplitude = model.crossing_amplitude(amps, sweep["g_tap"] + sweep["g_buf"], -g_loss_tap)
        c_node = (model.at_amplitude(amps, sweep["c_tap"], amplitude)
                  + model.at_amplitude(amps, sweep["c_buf"], amplitude))
        c_det = model.at_amplitude(amps, sweep["c_det"], amplitude)
        loads = np.full(model.PHASES, c_node)
        loads[0] += c_det
        loads[model.TAPS] += c_det
        ct = model.total_capacitance(clt, loads)
    f_line = model.frequency(lt, ct)

    g_loss = model.loss_conductance(r, lt, ct)
    i_pair = math.pi / 4 * amplitude * g_loss / model.TAPS
    f_model = lumped_ring(corner, key, loads, -g_small, i_pair, amplitude, f_line)
    f_ring = transistor_ring(corner, key)

    # start-up
    vcm = model.at_amplitude(amps, sweep["vcm"], amplitude)
    g_buf_small = sweep["g_buf"][0]
    steps = wake(corner, key, clt / model.TAPS + model.at_amplitude(amps, sweep["c_buf"], amplitude))
    charge = kick_charge(corner, key, steps["kick_width"])
    seed = model.kick_seed(charge, ct)
    tau = model.growth_time_constant(ct, -model.TAPS * g_small, g_loss + model.TAPS * g_buf_small)
    threshold, det_delay = detection(corner, key, f_model, vcm, amplitude)
    dir_delay = direction(corner, key, f_model)
    release, sigma = phase_buffers(corner, key, f_model, vcm, amplitude)
    startup = model.startup_time({
        "en to the sampling edge": EN_TO_EDGE,
        "edge to the last kick pulse": steps["kick_last_end"],
        "growth": model.growth_time(tau, seed, threshold),
        "detector and comparator": det_delay,
        "direction check": dir_delay,
        "release": release})

    # spacing
    systematic = model.systematic_spacing(loads, np.zeros(model.PHASES), corner.line_c)
    spacing = model.spacing_3sigma(systematic, sigma, f_model)

    figures = {
        "freq_ghz": f_model / 1e9, "line_freq_ghz": f_line / 1e9, "edge_factor": f_model / f_line,
        "ring_freq_ghz": f_ring / 1e9, "freq_err_pct": abs(f_model - f_ring) / f_ring * 100,
        "amplitude_v": amplitude, "ct_pf": ct * 1e12, "c_node_ff": c_node * 1e15,
        "c_tap_small_ff": 0.5 * (small["tap_c_lp"] + small["tap_c_ln"]) * 1e15,
        "g_margin": -g_small / g_loss_tap, "tau_ns": tau * 1e9, "seed_v": seed,
        "threshold_v": threshold, "kick_ns": steps["kick_last_end"] * 1e9,
        "growth_ns": model.growth_time(tau, seed, threshold) * 1e9,
        "det_ns": det_delay * 1e9, "dir_ns": dir_delay * 1e9, "release_ns": release * 1e9,
        "startup_ns": startup * 1e9, "sigma_ps": sigma * 1e12,
        "spacing_sys_deg": float(np.max(np.abs(systematic))), "spacing_3sigma_deg": spacing,
    }
    noise = {"power": model.tank_power(amplitude, r, lt, ct), "f0": f_model,
             "factor": model.noise_factor(model.block_figure(small, "noise_white"), g_loss_tap,
                                          corner.temp + 273.15),
             "flicker": model.block_figure(small, "noise_offset") / model.block_figure(small, "noise_white")}
    return figures, noise


def main():
    corner = Corner()
    results = {}
    for key in RANGES:
        results[key] = one_range(corner, key)
        for name, value in results[key][0].items():
            print(f"{key}_{name} = {value:.6g}")

    noise = results["a"][1]
    temp_k = corner.temp + 273.15
    pn = model.leeson(OFFSET_HZ, noise["f0"], model.Q_LINE, noise["power"], noise["factor"],
                      temp_k, max(1.0, noise["flicker"]))
    with open(corner.folder / "phase_noise.txt", "w") as curve:
        curve.write("# offset_hz dbc_hz (model, range A; flicker shaping only at 1 MHz)\n")
        for offset in np.logspace(4, 8, 41):
            white = model.leeson(offset, noise["f0"], model.Q_LINE, noise["power"], noise["factor"], temp_k)
            curve.write(f"{offset:.6g} {white:.4f}\n")
    print(f"noise_factor = {noise['factor']:.4g}")
    print(f"tank_power_mw = {noise['power'] * 1e3:.4g}")
    print(f"flicker_ratio = {noise['flicker']:.4g}")
    print(f"freq_a_ghz = {results['a'][0]['freq_ghz']:.6g}")
    print(f"freq_b_ghz = {results['b'][0]['freq_ghz']:.6g}")
    print(f"freq_err_pct = {max(results[key][0]['freq_err_pct'] for key in RANGES):.4g}")
    print(f"pn_1mhz_dbc = {pn:.2f}")
    print(f"startup_ns = {max(results[key][0]['startup_ns'] for key in RANGES):.4g}")
    print(f"spacing_3sigma_deg = {max(results[key][0]['spacing_3sigma_deg'] for key in RANGES):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, phase.RecordError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
