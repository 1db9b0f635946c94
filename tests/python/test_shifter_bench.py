import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("shifter_bench", ROOT / "benches/shifter.py")
shifter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(shifter)


def stepped_tone(phase_of_time, stop=50e-9, points=60000, frequency=2.4e9):
    time = np.linspace(0, stop, points)
    return time, np.cos(2 * math.pi * frequency * time + np.radians(phase_of_time(time)))


def test_switching_time_of_a_settling_step():
    time, wave = stepped_tone(lambda t: -45 * (1 - np.exp(-np.maximum(t - 5e-9, 0) / 3e-9)))
    found = shifter.switching_time(time, wave, 5e-9, 49e-9, -45.0)
    # 45 exp(-t / 3 ns) falls below 1 degree after 11.4 ns; the 2 ns sliding window adds up to its length
    assert found == pytest.approx(11.4e-9, abs=2.5e-9)


def test_switching_time_of_a_phase_off_its_final_value_is_none():
    time, wave = stepped_tone(lambda t: 2 + np.sin(2 * math.pi * t / 8e-9))
    assert shifter.switching_time(time, wave, 5e-9, 49e-9, 0.0) is None
