import math

import numpy as np
import pytest

from fenbeam import measure


def tone(amplitude, phase_deg, frequency=2.4e9, points=4000, stop=5e-9, jitter=False):
    time = np.linspace(0, stop, points)
    if jitter:
        time = np.sort(np.concatenate([time, np.random.default_rng(1).uniform(0, stop, 500)]))
    return time, amplitude * np.cos(2 * math.pi * frequency * time + math.radians(phase_deg))


@pytest.mark.parametrize("phase", [-170.0, -90.0, 0.0, 33.0, 135.0])
def test_fourier_finds_known_tone(phase):
    time, value = tone(0.02, phase, jitter=True)
    amplitude, found = measure.fourier(time, value + 0.3, 2.4e9, 0.5e-9, 4.9e-9)
    assert amplitude == pytest.approx(0.02, rel=1e-3)
    assert measure.wrap_deg(found - phase) == pytest.approx(0, abs=0.05)


def test_fourier_sign_of_delay():
    time, early = tone(1, 0)
    _, late = tone(1, -45)
    _, phase_early = measure.fourier(time, early, 2.4e9, 0, 4e-9)
    _, phase_late = measure.fourier(time, late, 2.4e9, 0, 4e-9)
    assert measure.wrap_deg(phase_late - phase_early) == pytest.approx(-45, abs=0.05)


@pytest.mark.parametrize("bad", ["short", "outside", "nan", "shape"])
def test_fourier_refuses_bad_input(bad):
    time, value = tone(1, 0)
    if bad == "nan":
        value[100] = np.nan
    with pytest.raises(ValueError):
        if bad == "short":
            measure.fourier(time, value, 2.4e9, 1e-9, 1.2e-9)
        elif bad == "outside":
            measure.fourier(time, value, 2.4e9, 2e-9, 9e-9)
        elif bad == "shape":
            measure.fourier(time, value[:-1], 2.4e9, 0, 4e-9)
        else:
            measure.fourier(time, value, 2.4e9, 0, 4e-9)


def test_rms_phase_error_ideal_is_zero_and_offset_counts():
    ideal = [20 - 22.5 * k for k in range(16)]
    assert measure.rms_phase_error(ideal) == pytest.approx(0, abs=1e-9)
    shifted = list(ideal)
    shifted[5] += 6.0
    assert measure.rms_phase_error(shifted) == pytest.approx(6 / math.sqrt(15))


def test_rms_phase_error_catches_a_swapped_sign():
    mirrored = [22.5 * k for k in range(16)]
    assert measure.rms_phase_error(mirrored) > 50


def test_rms_phase_error_twice_the_error_twice_the_figure():
    base = [-22.5 * k + (2 if k % 2 else -1) for k in range(16)]
    doubled = [-22.5 * k + (4 if k % 2 else -2) for k in range(16)]
    assert measure.rms_phase_error(doubled) == pytest.approx(2 * measure.rms_phase_error(base), rel=1e-6)


def test_rms_phase_error_refuses_wrong_count():
    with pytest.raises(ValueError):
        measure.rms_phase_error([0.0] * 15)


def test_rms_gain_error_about_the_mean():
    gains = [1.0] * 16
    gains[3] = 2.5
    mean = 1.0 + 1.5 / 16
    expected = math.sqrt((15 * (1.0 - mean) ** 2 + (2.5 - mean) ** 2) / 16)
    assert measure.rms_gain_error(gains) == pytest.approx(expected)
    assert measure.rms_gain_error([0.0] * 8 + [2.0] * 8) == pytest.approx(1.0)
    assert measure.rms_gain_error([5.0] * 16) == 0.0
    with pytest.raises(ValueError):
        measure.rms_gain_error([1.0] * 15 + [float("nan")])


@pytest.mark.parametrize("order", [(2.3e9, 2.5e9), (2.5e9, 2.3e9)])
def test_worst_over_frequency_in_both_orders(order):
    ideal = [-22.5 * k for k in range(16)]
    bad = [p + (3 if k else 0) for k, p in enumerate(ideal)]
    table = {order[0]: ideal, order[1]: bad}
    value, frequency = measure.worst_over_frequency(table, measure.rms_phase_error)
    assert frequency == order[1]
    assert value == pytest.approx(3.0)


def test_mu_of_a_matched_attenuator_and_an_active_device():
    assert measure.mu_factor(0, 0.5, 0.5, 0) == pytest.approx(4.0)
    assert float(measure.mu_factor(0.9, 0.3, 3.0, 0.9)) < 1


def test_code_from_levels():
    assert measure.code_from_levels([1.2, 0, 0, 0, 0, 0, 0, 1.19], 1.2) == 129
    assert measure.code_from_levels([0.01, 1.2], 1.2) == 1
    with pytest.raises(ValueError):
        measure.code_from_levels([0.6], 1.2)


def test_compression_point_interpolates():
    powers = [-30, -20, -10, 0]
    gains = [10.0, 9.9, 9.4, 8.4]
    assert measure.compression_point(powers, gains) == pytest.approx(-6.0)


def test_compression_point_is_not_fooled_by_expansion():
    powers = [-30, -20, -10, 0]
    gains = [10.0, 10.5, 9.5, 8.0]
    assert measure.compression_point(powers, gains) == pytest.approx(-10 + 10 * 0.5 / 1.5)


def test_compression_point_fails_without_compression_or_with_garbage():
    with pytest.raises(ValueError):
        measure.compression_point([-30, -20], [10.0, 9.8])
    with pytest.raises(ValueError):
        measure.compression_point([-20, -30], [10.0, 8.0])
    with pytest.raises(ValueError):
        measure.compression_point([-30, -20], [10.0, float("nan")])
