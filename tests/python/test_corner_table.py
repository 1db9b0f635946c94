import importlib.util
import math
from pathlib import Path

import pytest

from fenbeam import corners, design

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("corner_table", ROOT / "scripts/corner_table.py")
corner_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(corner_table)

CODES = [60, 150]


@pytest.fixture(scope="module")
def env(tmp_path_factory):
    return corners.prepare(tmp_path_factory.mktemp("corner_table"), "tt", extracted=False)


def finite(values):
    return all(math.isfinite(value) for value in values)


def test_sweep_at_two_codes(env):
    print(f"corner table: sweep at codes {CODES}, tt, schematic cells")
    table = corner_table.sweep(env, "tt", CODES)
    assert table["codes"] == CODES
    for key in ("net", "s21", "gain", "itune"):
        assert len(table[key]) == len(CODES) and finite(table[key]), key

    # Check that the network phase rises with code and the current with it
    assert 20 < table["net"][1] - table["net"][0] < 270
    assert 0 < table["itune"][0] < table["itune"][1] < 1e-3
    assert all(-20 < gain < 10 for gain in table["gain"])


def test_network_alone(env):
    print("corner table: network alone at tt with the pin weights")
    settings = corner_table.state_codes(172.6, 34.4, design.WEIGHTS)
    alone = corner_table.network_alone(env, "tt", settings)
    assert finite(alone.values())
    assert 0 <= alone["phase_rms"] < 45
    assert 0 <= alone["gain_rms"] < 6
    assert design.BAND[0] / 1e9 <= alone["phase_at_ghz"] <= design.BAND[1] / 1e9
    assert -20 < alone["s21_min"] < 10


def test_node_budget_and_resonance(env):
    print("corner table: node budget and unit resonance at tt")
    budget = corner_table.node_budget(env, "tt", {"m90": 117e-6, "m270": 20e-6})
    assert finite(budget.values())
    for key in ("balun", "buffer", "detector", "c1", "unit_m90", "unit_m270", "in_m90", "out_m90", "mid_m270"):
        assert 0 < budget[key] < 2000, key
    assert 200 < budget["c1"] < 600
    frequency = corner_table.resonance(env, "tt", 20e-6)
    assert 2.4e9 < frequency < 40e9
