import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from fenbeam import model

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


def logic_waves(settings, start, window, latency, vdd=1.2):
    """Pin waveforms of a logic that takes each state's setting a latency after the state pins step."""
    time = np.linspace(0, start + 17 * window, 20000)
    waves = {pin: np.zeros_like(time) for pin in shifter.PINS}
    for state, setting in enumerate(settings):
        at = 0 if state == 0 else start + state * window + window / 4 + latency
        for pin in shifter.PINS:
            waves[pin][time >= at] = vdd * shifter.bit_of(setting, pin)
    return time, waves


def test_logic_codes_reads_each_state_and_its_latency():
    settings = [(200 - 9 * state, state >= 8) for state in range(16)]
    start, window = 550e-9, 25e-9
    time, waves = logic_waves(settings, start, window, 21.75e-9)
    found, latencies = shifter.logic_codes(time, waves, start, window, 1.2)
    assert found == [(code, int(invert)) for code, invert in settings]
    assert latencies[0] is None
    assert all(value == pytest.approx(21.75e-9, abs=0.1e-9) for value in latencies[1:])


def test_logic_codes_refuse_an_undecided_pin():
    settings = [(200 - 9 * state, 0) for state in range(16)]
    start, window = 550e-9, 25e-9
    time, waves = logic_waves(settings, start, window, 21.75e-9)
    waves["code3"][time > start + 5 * window] = 0.6
    with pytest.raises(ValueError):
        shifter.logic_codes(time, waves, start, window, 1.2)


def test_crossing_error_is_zero_inside_the_code_step_and_signed_outside():
    assert shifter.crossing_error(-90.3, -89.9, -90) == 0.0
    assert shifter.crossing_error(-89.6, -89.2, -90) == pytest.approx(0.4)
    assert shifter.crossing_error(-91.5, -90.7, -90) == pytest.approx(-0.7)
    assert shifter.crossing_error(89.2, 90.3, -270) == pytest.approx(0.0)
    assert shifter.crossing_error(91.0, 91.4, -270) == pytest.approx(1.0)


def test_read_back_weight_gives_every_code_270_of_its_window():
    for code_90 in range(model.CODE90_LOW, 256):
        low, high = model.window_270(code_90)
        for code_270 in range(low, high + 1):
            assert code_90 + math.floor(shifter.READ_BACK_WEIGHT * (code_270 - code_90) / 256) == code_270
    assert 200 + math.floor(shifter.READ_BACK_WEIGHT * 2 / 256) != 202


def test_replay_steps_the_read_back_weight_in_its_window_alone():
    lines = shifter.logic_sources(1.2, 53e-9, step_states=True)
    stepped = [line for line in lines if line.startswith("vw_") and "pwl" in line]
    assert len(stepped) == 8
    assert all(line.startswith(f"vw_w{shifter.READ_BACK_STATE}_") and line.endswith(" 1.2)") for line in stepped)
    assert not any("pwl" in line for line in shifter.logic_sources(1.2, 53e-9, step_states=False)
                   if line.startswith("vw_"))
