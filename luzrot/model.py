"""Luzrot model: frequency, start-up time, phase spacing and phase noise from block figures.

Every figure of a block comes from a simulation of that block at the corner
(benches/model/run_model.py). The line is the odd-mode model of the Luzrot
architecture, "Ring and line model": 32 sections a lap, one of the eight
segments carrying the crossing's excess.
"""

import math

import numpy as np

K_BOLTZMANN = 1.380649e-23
TAPS = 8
PHASES = 16
SECTIONS = 32
CROSSING_SECTIONS = 4
STEP_DEG = 360.0 / PHASES

# Line sections (per conductor): L11 and L12 in H, C11 and C12 in F, R11 in ohm at 27 C
L11 = 486e-12
L11_CROSSING = 491e-12
L12 = 48.6e-12
C11 = 52.1e-15
C11_CROSSING = 57.1e-15
C12 = 5.2e-15
R11 = 0.687
R_TC1 = 3.0e-3
T_NOMINAL = 27.0

# Leeson's relation: the specification's loaded Q of the line
Q_LINE = 8.0


class ModelError(ValueError):
    """A block figure the model cannot use."""


def block_figure(figures, name, allow_negative=False):
    """One figure of a block simulation: present, finite, and not negative unless allowed."""
    if name not in figures:
        raise ModelError(f"block figure {name} is missing")
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise ModelError(f"block figure {name} = {figures[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"block figure {name} = {value} is not finite")
    if value < 0 and not allow_negative:
        raise ModelError(f"block figure {name} = {value} is negative")
    return value


# Line

def section_inductance(crossing=False):
    """Odd-mode inductance of one section, per conductor: L11 - L12."""
    return (L11_CROSSING if crossing else L11) - L12


def section_capacitance(line_c, crossing=False):
    """Odd-mode capacitance of one section, per conductor: C11 + 2 C12."""
    return ((C11_CROSSING if crossing else C11) + 2 * C12) * line_c


def section_resistance(line_r, temp_c):
    return R11 * line_r * (1 + R_TC1 * (temp_c - T_NOMINAL))


def line_values(line_c, line_r, temp_c):
    """(Lt, Clt, R) of one lap, per conductor in the odd mode."""
    plain = SECTIONS - CROSSING_SECTIONS
    lt = plain * section_inductance() + CROSSING_SECTIONS * section_inductance(True)
    clt = plain * section_capacitance(line_c) + CROSSING_SECTIONS * section_capacitance(line_c, True)
    r = SECTIONS * section_resistance(line_r, temp_c)
    return lt, clt, r


def segment_values(segment, line_c):
    """(L, C) of the line between tap k and tap k+1, per conductor; segment 7 holds the crossing."""
    crossing = segment == TAPS - 1
    sections = SECTIONS // TAPS
    return sections * section_inductance(crossing), sections * section_capacitance(line_c, crossing)


# Frequency

def total_capacitance(clt, node_loads):
    """Ct per conductor: the line's Clt plus half of the loads on all sixteen tap nodes.

    The wave goes round twice a period, over lp and then ln, so each conductor
    carries the mean of both conductors' loads.
    """
    loads = np.asarray(node_loads, dtype=float)
    if loads.shape != (PHASES,):
        raise ModelError(f"{loads.size} node loads, not {PHASES}")
    return clt + loads.sum() / 2


def frequency(lt, ct):
    """f = 1 / (2 sqrt(Lt Ct)): the wave goes round the ring twice a period."""
    if lt <= 0 or ct <= 0:
        raise ModelError(f"Lt = {lt} and Ct = {ct} must be positive")
    return 1.0 / (2.0 * math.sqrt(lt * ct))


def loss_conductance(r, lt, ct):
    """Parallel conductance per conductor equal to the line's series loss: G = R Ct / Lt."""
    return r * ct / lt


def tank_power(amplitude, r, lt, ct):
    """Signal power lost in the line on both conductors: 2 x A^2 G / 2."""
    return amplitude ** 2 * loss_conductance(r, lt, ct)


# Operating point of the pair

def crossing_amplitude(amplitudes, conductance, target):
    """Amplitude at which a conductance, sampled at increasing amplitudes, reaches a target.

    The tap's large-signal conductance rises from its negative small-signal
    value towards zero as the swing grows; the ring settles where it cancels
    the loss.
    """
    a = np.asarray(amplitudes, dtype=float)
    g = np.asarray(conductance, dtype=float)
    if a.size < 2 or a.shape != g.shape or np.any(np.diff(a) <= 0):
        raise ModelError("the amplitude sweep needs two or more increasing points")
    if not np.all(np.isfinite(g)):
        raise ModelError("the amplitude sweep holds a non-finite conductance")
    above = np.nonzero(g >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise ModelError(f"the conductance does not cross {target:.4g} S within the swept amplitudes")
    k = above[0]
    return float(a[k - 1] + (target - g[k - 1]) * (a[k] - a[k - 1]) / (g[k] - g[k - 1]))


def at_amplitude(amplitudes, values, amplitude):
    """A block figure interpolated at the operating amplitude."""
    return float(np.interp(amplitude, amplitudes, values))


# Start-up

def growth_time_constant(ct, g_negative, g_loss):
    """Envelope time constant 2 Ct / (Gneg - Gloss), per conductor, of the ring after the kick."""
    net = g_negative - g_loss
    if net <= 0:
        raise ModelError(f"the pairs' {g_negative * 1e3:.3f} mS do not exceed the loss of {g_loss * 1e3:.3f} mS")
    return 2.0 * ct / net


def growth_time(tau, seed, threshold):
    """Time for the envelope to grow from the kick's seed to the detector's threshold."""
    if seed <= 0 or threshold <= 0:
        raise ModelError(f"seed {seed} V and threshold {threshold} V must be positive")
    return tau * max(0.0, math.log(threshold / seed))


def kick_seed(charge, ct):
    """Fundamental amplitude of the forward wave that the kick train leaves.

    Each of the eight kicks takes its charge from lp alone, so half of it is
    odd-mode, and half of that runs forward. The forward packet of 8 x Q/4 = 2Q
    holds one wavelength (two laps, 2 Ct) of line, whose fundamental is
    2 x 2Q / (2 Ct).
    """
    return 2.0 * charge / ct


def startup_time(steps):
    """Enable to ready in rotation order: the sum of the wake-up steps, in s."""
    for name, value in steps.items():
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"wake-up step {name} = {value} is not a finite time")
    return sum(steps.values())


# Phase spacing

def step_delays(node_loads, line_c):
    """Wave delay from each node to the next, sqrt(L C) with half of each end's load."""
    loads = np.asarray(node_loads, dtype=float)
    delays = []
    for index in range(PHASES):
        segment = index % TAPS
        l_seg, c_seg = segment_values(segment, line_c)
        c_step = c_seg + (loads[index] + loads[(index + 1) % PHASES]) / 2
        delays.append(math.sqrt(l_seg * c_step))
    return np.array(delays)


def systematic_spacing(node_loads, buffer_delays, line_c):
    """Spacing error of each adjacent pair of phases, in degrees, without mismatch.

    ph[k] is node k's time plus its buffer's delay; the sixteen steps fill one period.
    """
    delays = step_delays(node_loads, line_c)
    period = delays.sum()
    buffers = np.asarray(buffer_delays, dtype=float)
    steps = delays + np.roll(buffers, -1) - buffers
    return (steps - period / PHASES) / period * 360.0


def mismatch_step_3sigma(sigma_delay, freq):
    """3 sigma of an adjacent step, in degrees, from the buffers' delay sigma (two buffers a step)."""
    return 3.0 * math.sqrt(2.0) * sigma_delay * freq * 360.0


def spacing_3sigma(systematic_deg, sigma_delay, freq):
    """Worst adjacent step: the largest systematic error plus the 3-sigma mismatch step."""
    return float(np.max(np.abs(systematic_deg))) + mismatch_step_3sigma(sigma_delay, freq)


# Phase noise (an estimate: Leeson's relation with .noise of the pair at its trip point)

def noise_factor(pair_noise, g_loss_tap, temp_k):
    """F = 1 + the pair's odd-mode noise current over the line loss's own, at one tap.

    The loss G on each conductor gives (4kTG + 4kTG) / 4 = 2kTG in the odd-mode
    current (ip - in) / 2.
    """
    return 1.0 + pair_noise / (2.0 * K_BOLTZMANN * temp_k * g_loss_tap)


def leeson(offset, f0, q, power, factor, temp_k, flicker=1.0):
    """Leeson's relation, in dBc/Hz: 10 log10(2 F k T / P (1 + (f0 / (2 Q df))^2) x flicker).

    flicker is the pair's noise at the offset over its white noise, which
    stands for (1 + fc / df).
    """
    if power <= 0 or factor < 1 or flicker < 1 or offset <= 0:
        raise ModelError("Leeson's relation needs a positive power and offset, F >= 1 and flicker >= 1")
    shaped = 1.0 + (f0 / (2.0 * q * offset)) ** 2
    return 10.0 * math.log10(2.0 * factor * K_BOLTZMANN * temp_k / power * shaped * flicker)
