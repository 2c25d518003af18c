"""Finger merging of an extracted netlist, on a small case with known sums."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def merged_devices():
    lines = merge_fingers.merge(CASE.read_text().splitlines())
    return {line.split()[0]: line for line in lines if line.startswith("X")}, lines


def values(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_fingers_of_one_device_add_up():
    devices, _ = merged_devices()
    first = values(devices["X0"])
    # X0, X1 (turned round) and X2: widths add, and each node keeps its own area
    assert devices["X0"].split()[1:5] == ["vss", "a", "y", "vss"]
    assert float(first["w"]) == pytest.approx(4.0)
    assert first["nf"] == "3"
    assert float(first["ad"]) == pytest.approx(0.5 + 0.6 + 0.5)
    assert float(first["as"]) == pytest.approx(0.3 + 0.2 + 0.3)
    assert float(first["pd"]) == pytest.approx(4.0 + 4.6 + 4.0)
    assert float(first["ps"]) == pytest.approx(2.6 + 2.2 + 2.6)


def test_other_gate_model_or_length_stays_apart():
    devices, _ = merged_devices()
    assert set(devices) == {"X0", "X3", "X4", "X5"}
    assert values(devices["X3"])["w"] == "1"
    assert values(devices["X4"])["w"] == "2"
    assert values(devices["X5"])["l"] == "0.5"


def test_capacitors_and_subcircuit_kept():
    _, lines = merged_devices()
    assert "Cw0 a y 1.5e-15" in lines
    assert lines[1].startswith(".subckt inv_pair")
    assert lines[-1] == ".ends inv_pair"


def test_missing_junction_fails():
    with pytest.raises(merge_fingers.NetlistError, match="no ad"):
        merge_fingers.merge(["X0 y a vss vss sky130_fd_pr__nfet_01v8 pd=2.6 as=0.5 ps=4.0 w=1 l=0.15"])


def test_garbled_transistor_fails():
    with pytest.raises(merge_fingers.NetlistError, match="cannot read"):
        merge_fingers.merge(["X0 y a sky130_fd_pr__nfet_01v8 w=1"])


def test_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                           str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "error:" in done.stderr
