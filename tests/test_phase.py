"""Phase extractor against records with known answers (tests/cases)."""

from pathlib import Path

import numpy as np
import pytest

from luzrot import phase

CASES = Path(__file__).resolve().parent / "cases"
DEG_PER_PS = 360.0 / 500.0
OFFSETS_PS = np.array([0.0, 0.5, -0.3, 0.8, 0.0, 0.0, -1.2, 0.4, 0.0, 0.2, 0.0, -0.6, 0.9, 0.0, 0.0, 0.3])
VDD = 1.8
# the records' edges cross VDD/2 at their nominal times
LEVEL = 0.9
MIN_SWING = phase.SWING_FRACTION * VDD
TT_LEVEL = 0.807


def load(name):
    return phase.read_wrdata(CASES / name, 16)


def test_known_set():
    t, v = load("phase_known.txt")
    result = phase.measure(t, v, LEVEL, VDD)
    edges = phase.rising_edges(t, v, LEVEL, MIN_SWING)
    errors, worst = phase.spacing_errors(edges)

    expected = (OFFSETS_PS - np.roll(OFFSETS_PS, 1)) * DEG_PER_PS
    assert result["freq_ghz"] == pytest.approx(2.0, rel=1e-4)
    assert result["phases_in_order"] == 16
    assert result["t_order_ns"] == pytest.approx(0.1, abs=1e-3)
    assert result["runt_pulses"] == 0
    np.testing.assert_allclose(errors, expected, atol=0.02)
    assert worst == 7
    assert errors[7] == pytest.approx(1.6 * DEG_PER_PS, abs=0.02)
    assert result["spacing_err_deg"] == pytest.approx(1.152, abs=0.02)


def test_known_set_edges():
    t, v = load("phase_known.txt")
    edges = phase.rising_edges(t, v, LEVEL, MIN_SWING, start=0.099e-9)
    first = np.array([e[0] for e in edges])
    nominal = 0.1e-9 + np.arange(16) * 31.25e-12 + OFFSETS_PS * 1e-12
    np.testing.assert_allclose(first, nominal, atol=0.01e-12)


def test_swapped_phases():
    t, v = load("phase_swapped.txt")
    result = phase.measure(t, v, LEVEL, VDD)
    assert result["phases_in_order"] == 14
    assert result["misplaced"] == [5, 9]
    assert np.isnan(result["t_order_ns"])


def test_truncated_record_fails():
    t, v = load("phase_truncated.txt")
    with pytest.raises(phase.RecordError, match="truncated"):
        phase.measure(t, v, LEVEL, VDD)


@pytest.mark.parametrize("name, step, sign", [("phase_worst_a.txt", 3, 1), ("phase_worst_b.txt", 11, -1)])
def test_worst_step_in_both_orders(name, step, sign):
    t, v = load(name)
    errors, worst = phase.spacing_errors(phase.rising_edges(t, v, LEVEL, MIN_SWING))
    assert worst == step
    assert errors[worst] == pytest.approx(sign * 2.0 * DEG_PER_PS, abs=0.02)
    other = 11 if step == 3 else 3
    assert errors[other] == pytest.approx(-sign * 1.5 * DEG_PER_PS, abs=0.02)


def test_runt_first_pulse():
    t, v = load("phase_runt.txt")
    result = phase.measure(t, v, LEVEL, VDD, start=0.6e-9)
    found = phase.runts(t, v, LEVEL, start=0.6e-9, half_period=0.25e-9)
    assert result["runt_pulses"] == 1
    assert found[0][0] == 6
    assert found[0][2] == pytest.approx(60e-12, abs=1e-12)
    assert result["t_order_ns"] == pytest.approx(1.1, abs=1e-3)
    assert result["phases_in_order"] == 16


def test_flat_phase_fails():
    t, v = load("phase_flat.txt")
    with pytest.raises(phase.RecordError, match="phase 7 is flat"):
        phase.measure(t, v, LEVEL, VDD)


@pytest.mark.parametrize("name, message", [
    ("phase_missing.txt", "cannot read"),
    ("phase_garbled.txt", "columns"),
    ("phase_ragged.txt", "unequal length"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(phase.RecordError, match=message):
        load(name)


def test_command_line(capsys):
    assert phase.main([str(CASES / "phase_known.txt"), "--phases", "16", "--vdd", "1.8", "--level", "0.9"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(lines["phases_in_order"]) == 16
    assert float(lines["freq_ghz"]) == pytest.approx(2.0, rel=1e-4)
    assert float(lines["spacing_err_deg"]) == pytest.approx(1.152, abs=0.02)
    assert phase.main([str(CASES / "phase_truncated.txt"), "--vdd", "1.8", "--level", "0.9"]) == 1


def test_command_line_at_a_measured_level(capsys):
    # a trip point of 0.807 V comes 2.1 ps before the nominal edges of the 40 ps ramps
    assert phase.main([str(CASES / "phase_known.txt"), "--vdd", "1.8", "--level", "0.807"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["t_order_ns"]) == pytest.approx(0.1 - 2.067e-3, abs=0.2e-3)


@pytest.mark.parametrize("args", [[], ["--level", "0.9"], ["--vdd", "1.8"],
                                  ["--vdd", "1.8", "--corner", "tt"]])
def test_command_line_without_a_level_or_supply_fails(args):
    code = None
    try:
        code = phase.main([str(CASES / "phase_known.txt")] + args)
    except SystemExit as stop:
        code = stop.code
    assert code not in (0, None)


def test_level_read_from_the_bench(tmp_path):
    (tmp_path / "trip.txt").write_text("0.8071\n")
    assert phase.bench_supply(tmp_path, {"SIGNOFF_VDD": "1.8"}) == (1.8, pytest.approx(0.8071))


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the TDC trip point"),
    ("", "one number expected"),
    ("0.8 0.9\n", "one number expected"),
    ("nan_v\n", "not a number"),
    ("1.62\n", "outside a quarter"),
    ("0.3\n", "outside a quarter"),
])
def test_missing_or_garbled_level_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "trip.txt").write_text(text)
    with pytest.raises(phase.RecordError, match=message):
        phase.bench_supply(tmp_path, {"SIGNOFF_VDD": "1.8"})


@pytest.mark.parametrize("environ, message", [
    ({}, "SIGNOFF_VDD"),
    ({"SIGNOFF_VDD": "x"}, "not a number"),
])
def test_bench_supply_needs_its_supply(tmp_path, environ, message):
    (tmp_path / "trip.txt").write_text("0.8\n")
    with pytest.raises(phase.RecordError, match=message):
        phase.bench_supply(tmp_path, environ)


@pytest.mark.parametrize("name, step, value, other", [
    ("phase_slow_edge_a.txt", 8, 1.848, (7, -1.488)),
    ("phase_slow_edge_b.txt", 7, -1.488, (8, 1.128)),
])
def test_one_level_for_every_phase(name, step, value, other):
    # phase 7's 80 ps edge crosses 0.807 V 2.07 ps earlier than a 40 ps edge
    # does; at the midpoint of its own swing it would not move at all
    t, v = load(name)
    errors, worst = phase.spacing_errors(phase.rising_edges(t, v, TT_LEVEL, MIN_SWING))
    assert worst == step
    assert errors[worst] == pytest.approx(value, abs=0.02)
    assert errors[other[0]] == pytest.approx(other[1], abs=0.02)
    result = phase.measure(t, v, TT_LEVEL, VDD)
    assert result["spacing_worst_step"] == step
    assert result["spacing_err_deg"] == pytest.approx(abs(value), abs=0.02)


@pytest.mark.parametrize("name, message", [
    ("phase_ripple_low.txt", "phase 0 is flat"),
    ("phase_ripple_level.txt", "phase 0 is flat"),
    ("phase_short_swing.txt", "phase 7 is flat .* swings 0.6 V, under 1.44 V"),
    ("phase_fading.txt", "phase 12 swings 0.6 V in the last whole period"),
])
def test_short_swing_fails(name, message):
    # the ripple records are sixteen phases in order with 1 mV of swing
    t, v = load(name)
    with pytest.raises(phase.RecordError, match=message):
        phase.measure(t, v, LEVEL, VDD)


def test_runt_on_phase_0_leaves_the_frequency():
    t, v = load("phase_runt_ph0.txt")
    result = phase.measure(t, v, LEVEL, VDD, start=0.6e-9)
    found = phase.runts(t, v, LEVEL, start=0.6e-9, half_period=0.25e-9)
    assert [k for k, _, _ in found] == [0]
    assert found[0][2] == pytest.approx(50e-12, abs=1e-12)
    assert result["runt_pulses"] == 1
    assert result["t_order_ns"] == pytest.approx(1.1, abs=1e-3)
    # over every mark after release it would read 2.31 GHz
    assert result["freq_ghz"] == pytest.approx(2.0, rel=1e-3)


def test_order_over_the_last_period_alone():
    t, v = load("phase_order_last.txt")
    result = phase.measure(t, v, LEVEL, VDD)
    assert result["phases_in_order"] == 16
    assert result["t_order_ns"] == pytest.approx(1.6, abs=1e-3)
    assert result["freq_ghz"] == pytest.approx(2.0, rel=1e-3)
    assert np.isnan(result["spacing_err_deg"])
    assert "no spacing" in result["note"]


def test_no_order_gives_no_frequency():
    t, v = load("phase_swapped.txt")
    result = phase.measure(t, v, LEVEL, VDD)
    assert np.isnan(result["freq_ghz"])
    assert np.isnan(result["spacing_err_deg"])
