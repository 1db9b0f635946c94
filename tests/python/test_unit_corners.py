import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fenbeam.bench import BenchError

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("unit_corners", ROOT / "benches/blocks/unit_corners.py")
unit_corners = importlib.util.module_from_spec(spec)
spec.loader.exec_module(unit_corners)


def test_crossing_at_known_current():
    currents = np.array(unit_corners.CURRENTS)
    phase = -300 + 40 * np.log(currents / currents[0])
    found = unit_corners.crossing(phase, -270.0)
    assert found == pytest.approx(currents[0] * np.exp(30 / 40), rel=1e-6)


def test_crossing_needs_rising_phase():
    falling = -np.linspace(60, 300, len(unit_corners.CURRENTS))
    assert unit_corners.crossing(falling, -90.0) is None


def test_crossing_missed():
    flat = np.full(len(unit_corners.CURRENTS), -120.0)
    assert unit_corners.crossing(flat, -90.0) is None


def test_probe_brings_out_internal_nodes():
    text = ".subckt inductor_unit a b itail vdd vss\nXM1 x a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends inductor_unit\n"
    probe = unit_corners.probe_cell(text)
    assert ".subckt unit_probe a b itail vdd vss x y" in probe
    assert ".ends unit_probe" in probe


def test_missing_port_fails():
    with pytest.raises(BenchError):
        unit_corners.pins(["a", "b", "mate_a"], {"a": "a1", "b": "b1"})
