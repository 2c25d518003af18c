#!/usr/bin/env python3
"""Writes the phase extractor's test records in this folder (wrdata format)."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PHASES = 16
FREQ = 2.0e9
PERIOD = 1.0 / FREQ
VDD = 1.8
RAMP = 40e-12
STEP = 8e-12
FIRST = 0.1e-9

# known offsets of each phase's rising edge, ps
OFFSETS_PS = [0.0, 0.5, -0.3, 0.8, 0.0, 0.0, -1.2, 0.4, 0.0, 0.2, 0.0, -0.6, 0.9, 0.0, 0.0, 0.3]


def pulse_train(t, rise, high=PERIOD / 2, start=-np.inf, ramp=RAMP):
    """Trapezoid of linear edges crossing VDD/2 at rise + n T and rise + n T + high."""
    u = np.mod(t - rise + PERIOD / 4, PERIOD) - PERIOD / 4
    level = np.clip(np.minimum(u / ramp + 0.5, (high - u) / ramp + 0.5), 0.0, 1.0)
    level[t < start - RAMP / 2] = 0.0
    return VDD * level


def pulses(t, rises, high=PERIOD / 2):
    """Single trapezoid pulses crossing VDD/2 at each rise and rise + high."""
    wave = np.zeros_like(t)
    for rise in rises:
        u = t - rise
        wave += np.clip(np.minimum(u / RAMP + 0.5, (high - u) / RAMP + 0.5), 0.0, 1.0)
    return VDD * wave


def released(t, rise, release):
    """A phase held low until its first whole pulse after release."""
    first = rise + np.ceil((release - rise) / PERIOD) * PERIOD
    return pulse_train(t, rise, start=first)


def edges(offsets_ps):
    return [FIRST + k * PERIOD / PHASES + offsets_ps[k] * 1e-12 for k in range(PHASES)]


def write(name, t, waves, fmt="%.6g"):
    columns = []
    for wave in waves:
        columns += [t, wave]
    np.savetxt(HERE / name, np.column_stack(columns), fmt=fmt)


def top_case(name, sign, early, en_fall=None):
    """One shot of the top bench on a 20 ps grid, en at 0.5 ns, open at 2.5 ns and ready at 2.8 ns.

    The phases are released whole from 3.0 ns. Before the kick at 1.5 ns
    lp0 - ln0 goes to 0.2 V at 1.2 ns (outside the 0.2 ns window), then to
    sign x 0.08 V and -sign x 0.03 V inside it; afterwards it is clipped at
    1.0 V. early lists (phase, rise) pulses that come before ready.
    """
    t = np.round(np.arange(0.0, 8e-9, 20e-12), 15)
    ns = 1e-9
    en = np.interp(t, [0.48 * ns, 0.52 * ns], [0.0, VDD])
    if en_fall is not None:
        en = en - np.interp(t, [en_fall - 0.02 * ns, en_fall + 0.02 * ns], [0.0, VDD])
    ready = np.interp(t, [2.78 * ns, 2.82 * ns], [0.0, VDD])
    opened = np.interp(t, [2.48 * ns, 2.52 * ns], [0.0, VDD])
    kick = pulses(t, [1.5 * ns], high=0.15 * ns)
    bumps = np.interp(t, np.array([1.1, 1.2, 1.28, 1.34, 1.38, 1.42, 1.44, 1.46, 1.48]) * ns,
                      [0.0, 0.2, 0.0, 0.0, 0.08 * sign, 0.0, -0.03 * sign, -0.03 * sign, 0.0])
    grow = np.interp(t, [1.5 * ns, 3.0 * ns], [0.0, 1.0])
    differential = np.where(t < 1.5 * ns, bumps, grow * np.clip(1.5 * np.sin(2 * np.pi * FREQ * t), -1.0, 1.0))
    phases = []
    for k, r in enumerate(edges([0.0] * PHASES)):
        wave = released(t, r, 3.0 * ns)
        wave += pulses(t, [rise for phase, rise in early if phase == k])
        phases.append(wave)
    write(name, t, phases + [ready, en, 0.9 + differential / 2, 0.9 - differential / 2, kick, opened], fmt="%.5g")


def main():
    t = np.arange(0.0, 2.5e-9, STEP)
    known = [pulse_train(t, r) for r in edges(OFFSETS_PS)]
    write("phase_known.txt", t, known)

    swapped = list(known)
    swapped[5], swapped[9] = known[9], known[5]
    write("phase_swapped.txt", t, swapped)

    short = t < 0.7e-9
    write("phase_truncated.txt", t[short], [wave[short] for wave in known])

    # step 3 +2.0 ps, step 11 -1.5 ps, wrap -0.5 ps; then the reverse sizes
    for name, a, b in (("phase_worst_a.txt", 2.0, 0.5), ("phase_worst_b.txt", 1.5, -0.5)):
        offsets = [0.0] * 3 + [a] * 8 + [b] * 5
        write(name, t, [pulse_train(t, r) for r in edges(offsets)])

    # released at 0.6 ns; phase 6 opens late and its first pulse is 60 ps long
    release = 0.6e-9
    waves = []
    for k, r in enumerate(edges([0.0] * PHASES)):
        first = r + np.ceil((release - r) / PERIOD) * PERIOD
        wave = pulse_train(t, r, start=first)
        if k == 6:
            runt_rise = first + PERIOD / 2 - 60e-12
            u = t - runt_rise
            runt = VDD * np.clip(np.minimum(u / RAMP + 0.5, (60e-12 - u) / RAMP + 0.5), 0.0, 1.0)
            wave = pulse_train(t, r, start=first + PERIOD) + runt
        waves.append(wave)
    write("phase_runt.txt", t, waves)

    flat = list(known)
    flat[7] = np.zeros_like(t)
    write("phase_flat.txt", t, flat)

    # sixteen phases in order but held low, or at the crossing level, with 1 mV of ripple
    ripple = [1e-3 * (1 + np.sin(2 * np.pi * FREQ * (t - r))) / 2 for r in edges([0.0] * PHASES)]
    write("phase_ripple_low.txt", t, ripple)
    write("phase_ripple_level.txt", t, [0.9 + wave - 0.5e-3 for wave in ripple])

    # phase 7 swings 0.6 V about the crossing level, in its place
    short = list(known)
    short[7] = 0.6 + known[7] / 3
    write("phase_short_swing.txt", t, short)

    # phase 12 falls to 0.6 V of swing from 1.5 ns
    fading = list(known)
    fading[12] = np.where(t < 1.5e-9, known[12], 0.6 + known[12] / 3)
    write("phase_fading.txt", t, fading)

    # released at 0.6 ns; the first pulse of phase 0 is a 50 ps runt at 0.80 ns
    waves = [released(t, r, release) for r in edges([0.0] * PHASES)]
    waves[0] = pulse_train(t, FIRST, start=1.1e-9) + pulses(t, [0.80e-9], high=50e-12)
    write("phase_runt_ph0.txt", t, waves)

    # phase 3 comes only at 1.69 ns, so the order holds over the last whole period alone
    waves = list(known)
    waves[3] = pulse_train(t, edges([0.0] * PHASES)[3], start=1.65e-9)
    write("phase_order_last.txt", t, waves)

    # phase 7 has an 80 ps edge, and phase 8 is 0.5 ps late (a) or early (b)
    for name, shift in (("phase_slow_edge_a.txt", 0.5), ("phase_slow_edge_b.txt", -0.5)):
        offsets = [0.0] * PHASES
        offsets[8] = shift
        rises = edges(offsets)
        waves = [pulse_train(t, r, ramp=2 * RAMP if k == 7 else RAMP) for k, r in enumerate(rises)]
        write(name, t, waves)

    # top bench, one shot each
    top_case("top_known.txt", 1, [])
    top_case("top_early.txt", -1, [(3, 1.69375e-9), (3, 2.19375e-9), (12, 2.475e-9), (5, 0.25e-9)],
             en_fall=7.9e-9)

    # phase bench, released from the start: phase 5 is 160 ps late in one period of the last three, in order in the last
    t = np.round(np.arange(0.0, 5.2e-9, 10e-12), 15)
    rises = edges([0.0] * PHASES)
    waves = [pulse_train(t, r) for r in rises]
    waves[5] = pulses(t, [rises[5] + n * PERIOD + (160e-12 if n == 7 else 0.0) for n in range(-1, 11)])
    write("post_phase_window.txt", t, waves + [VDD * (t >= 0.0)], fmt="%.5g")

    # phase bench: phase 9 swings 0.6 V about the crossing level
    waves = [pulse_train(t, r) for r in rises]
    waves[9] = 0.6 + waves[9] / 3
    write("post_phase_short.txt", t, waves + [VDD * (t >= 0.0)], fmt="%.5g")

    (HERE / "phase_garbled.txt").write_text("ph0 ph1\n1.0e-9 0.9 abc\nnot a record\n")
    lines = (HERE / "phase_known.txt").read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-3])
    (HERE / "phase_ragged.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
