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


def pulse_train(t, rise, high=PERIOD / 2, start=-np.inf):
    """Trapezoid of linear edges crossing VDD/2 at rise + n T and rise + n T + high."""
    u = np.mod(t - rise + PERIOD / 4, PERIOD) - PERIOD / 4
    level = np.clip(np.minimum(u / RAMP + 0.5, (high - u) / RAMP + 0.5), 0.0, 1.0)
    level[t < start - RAMP / 2] = 0.0
    return VDD * level


def edges(offsets_ps):
    return [FIRST + k * PERIOD / PHASES + offsets_ps[k] * 1e-12 for k in range(PHASES)]


def write(name, t, waves):
    columns = []
    for wave in waves:
        columns += [t, wave]
    np.savetxt(HERE / name, np.column_stack(columns), fmt="%.6g")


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

    (HERE / "phase_garbled.txt").write_text("ph0 ph1\n1.0e-9 0.9 abc\nnot a record\n")
    lines = (HERE / "phase_known.txt").read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-3])
    (HERE / "phase_ragged.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
