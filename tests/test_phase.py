"""Phase extractor against records with known answers (tests/cases)."""

from pathlib import Path

import numpy as np
import pytest

from luzrot import phase

CASES = Path(__file__).resolve().parent / "cases"
DEG_PER_PS = 360.0 / 500.0
OFFSETS_PS = np.array([0.0, 0.5, -0.3, 0.8, 0.0, 0.0, -1.2, 0.4, 0.0, 0.2, 0.0, -0.6, 0.9, 0.0, 0.0, 0.3])


def load(name):
    return phase.read_wrdata(CASES / name, 16)


def test_known_set():
    t, v = load("phase_known.txt")
    result = phase.measure(t, v)
    edges = phase.rising_edges(t, v)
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
    edges = phase.rising_edges(t, v, level=0.9, start=0.099e-9)
    first = np.array([e[0] for e in edges])
    nominal = 0.1e-9 + np.arange(16) * 31.25e-12 + OFFSETS_PS * 1e-12
    np.testing.assert_allclose(first, nominal, atol=0.01e-12)


def test_swapped_phases():
    t, v = load("phase_swapped.txt")
    result = phase.measure(t, v)
    assert result["phases_in_order"] == 14
    assert result["misplaced"] == [5, 9]
    assert np.isnan(result["t_order_ns"])


def test_truncated_record_fails():
    t, v = load("phase_truncated.txt")
    with pytest.raises(phase.RecordError, match="truncated"):
        phase.measure(t, v)


@pytest.mark.parametrize("name, step, sign", [("phase_worst_a.txt", 3, 1), ("phase_worst_b.txt", 11, -1)])
def test_worst_step_in_both_orders(name, step, sign):
    t, v = load(name)
    errors, worst = phase.spacing_errors(phase.rising_edges(t, v))
    assert worst == step
    assert errors[worst] == pytest.approx(sign * 2.0 * DEG_PER_PS, abs=0.02)
    other = 11 if step == 3 else 3
    assert errors[other] == pytest.approx(-sign * 1.5 * DEG_PER_PS, abs=0.02)


def test_runt_first_pulse():
    t, v = load("phase_runt.txt")
    result = phase.measure(t, v, start=0.6e-9)
    found = phase.runts(t, v, start=0.6e-9, half_period=0.25e-9)
    assert result["runt_pulses"] == 1
    assert found[0][0] == 6
    assert found[0][2] == pytest.approx(60e-12, abs=1e-12)
    assert result["t_order_ns"] == pytest.approx(1.1, abs=1e-3)
    assert result["phases_in_order"] == 16


def test_flat_phase_fails():
    t, v = load("phase_flat.txt")
    with pytest.raises(phase.RecordError, match="phase 7 is flat"):
        phase.measure(t, v)


@pytest.mark.parametrize("name, message", [
    ("phase_missing.txt", "cannot read"),
    ("phase_garbled.txt", "columns"),
    ("phase_ragged.txt", "unequal length"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(phase.RecordError, match=message):
        load(name)


def test_command_line(capsys):
    assert phase.main([str(CASES / "phase_known.txt"), "--phases", "16"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(lines["phases_in_order"]) == 16
    assert float(lines["freq_ghz"]) == pytest.approx(2.0, rel=1e-4)
    assert float(lines["spacing_err_deg"]) == pytest.approx(1.152, abs=0.02)
    assert phase.main([str(CASES / "phase_truncated.txt")]) == 1
