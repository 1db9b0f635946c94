"""Tests of the phase model"""

import json
import math

import numpy as np
import pytest

from fenbeam import design, model

OMEGA = 2 * math.pi * design.FREQUENCY


class Inductor:
    """Lossless inductance between two ports, L = 1 / current, so a test sets L through the DAC table."""

    def __init__(self, scale=1.0):
        self.scale = scale

    def admittance(self, current, frequency):
        current = np.asarray(current, dtype=float)[..., None]
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        across = self.scale * current / (1j * omega)
        return np.stack([np.stack([across, -across], -1), np.stack([-across, across], -1)], -2)


def diagonal(conductance, capacitance=0.0):
    return model.Port([[conductance, 0.0], [0.0, conductance]], [[capacitance, 0.0], [0.0, capacitance]])


def ideal_network(r0=150.0, c1=0.3e-12, shunt_scale=2.0, inverse_inductance=None):
    """Bridged-T of the plan with ideal parts: R0 source and load per side, C1, two shunt units."""
    drive = [model.Transfer(1.0, 0.0, 0.0, 0.0), model.Transfer(1.0, 0.0, math.pi, 0.0)]
    if inverse_inductance is None:
        inverse_inductance = np.linspace(1 / 200e-9, 1 / 5e-9, 256)
    return model.Model(dac=list(inverse_inductance), unit=Inductor(), shunt=Inductor(shunt_scale),
                       balun=[diagonal(1 / r0)] * 2, balun_current=[drive, drive[::-1]],
                       reference_tap=diagonal(0.0), signal_tap=diagonal(0.0), buffer=diagonal(1 / r0),
                       buffer_gain=[model.Transfer(1.0, 0.0, 0.0, 0.0), model.Transfer(1.0, 0.0, math.pi, 0.0)],
                       c1=model.Port([[0.0, 0.0], [0.0, 0.0]], [[c1, -c1], [-c1, c1]]))


def inductance_at(network, target):
    """Inductance where the ideal network's in-to-out phase passes the target, by bisection in 1/L."""
    low, high = 1 / 400e-9, 1 / 2e-9

    def phase(inverse):
        network.dac = [inverse] * 256
        voltage = network.node_voltages(0, 0, design.FREQUENCY)[0, 0]
        degrees = math.degrees(np.angle((voltage[4] - voltage[5]) / (voltage[0] - voltage[1])))
        return degrees - 360 * math.ceil(degrees / 360)

    for _ in range(80):
        middle = math.sqrt(low * high)
        if phase(middle) < target:
            low = middle
        else:
            high = middle
    return 1 / math.sqrt(low * high)


def test_ideal_network_inductance_ratio():
    print("model: -90 and -270 inductances of the ideal bridged-T")
    network = ideal_network()
    ratio = inductance_at(network, -270) / inductance_at(network, -90)
    assert ratio == pytest.approx(6.85, abs=0.02)


def test_ideal_points_depend_on_lc_alone():
    print("model: the calibration points against R0 and C1")
    reference = inductance_at(ideal_network(150, 0.3e-12), -90) * 0.3e-12
    assert inductance_at(ideal_network(100, 0.3e-12), -90) * 0.3e-12 == pytest.approx(reference, rel=1e-4)
    assert inductance_at(ideal_network(150, 0.45e-12), -90) * 0.45e-12 == pytest.approx(reference, rel=1e-4)


def test_doubled_shunt_pair_moves_the_ratio():
    print("model: one shunt unit where the plan has two")
    network = ideal_network(shunt_scale=1.0)
    ratio = inductance_at(network, -270) / inductance_at(network, -90)
    assert abs(ratio - 6.85) > 0.5


def test_state_law_takes_codes_half_a_code_back():
    print("model: state-code law")
    network = ideal_network()
    network.weights = [128, 0, 255, 1, 1, 1, 1]
    codes = [code for code, _ in network.state_codes(180, 35)]
    assert codes[0] == 180
    assert codes[1] == 180 + math.floor(128 * -145 / 256)
    assert codes[2] == 180
    assert codes[3] == 180 + math.floor(255 * -145 / 256)
    assert codes[4] == 179
    assert [invert for _, invert in network.state_codes(180, 35)] == [0] * 8 + [1] * 8


def synthetic(phase_of_code):
    """A model whose network phase at 2.4 GHz is given per code, with unit amplitudes."""
    network = ideal_network()
    codes = np.arange(256)
    network.network = lambda _codes: (phase_of_code(codes), np.ones(256), np.ones(256))
    return network


def test_search_stops_on_first_code_past_each_crossing():
    print("model: search against known crossings")
    network = synthetic(lambda codes: -300 + 230 * codes / 255.0)
    code_90, code_270, error = network.search()
    expected_90 = math.ceil((-90 + 300) * 255 / 230)
    expected_270 = math.ceil((-270 + 300) * 255 / 230)
    assert (code_90, code_270, error) == (expected_90, expected_270, False)


def test_search_ends_on_bound_with_error_when_no_crossing():
    print("model: search with the -90 degree point beyond the DAC range")
    network = synthetic(lambda codes: -330 + 200 * codes / 255.0)
    code_90, _, error = network.search()
    assert code_90 == 255 and error


def test_detector_sign_decides_the_search():
    print("model: swapped detector sense")
    network = synthetic(lambda codes: -300 + 230 * codes / 255.0)
    right = network.search()
    network.detector = model.Detector([(-1.0, 0.0, 0.0), (-1.0, 0.0, 0.0)])
    assert network.search() != right


def test_detector_fit_recovers_a_phase_offset():
    print("model: detector law from strobe values")
    network = synthetic(lambda codes: -300 + 230 * codes / 255.0)
    phase, _, _ = network.network(None)
    delay = math.radians(3.0)
    trials = [(0, code, math.cos(math.radians(phase[code]) - delay)) for code in (170, 212, 233, 223, 228, 230, 231, 232)]
    trials += [(1, code, math.cos(math.radians(phase[code]) - delay)) for code in (52, 37, 30, 33, 35, 34)]
    network.detector = model.fit_detector(network, trials)
    offsets = model.crossing_offsets(network)
    assert offsets[0] == pytest.approx(3.0, abs=0.5)
    assert offsets[1] == pytest.approx(3.0, abs=0.5)


def test_detector_fit_needs_decisions():
    network = synthetic(lambda codes: -300 + 230 * codes / 255.0)
    with pytest.raises(ValueError):
        model.fit_detector(network, [(0, 100, 0.1), (1, 30, -0.1)])


def test_worst_frequency_in_either_order():
    print("model: worst band edge picked in both orders")
    network = ideal_network()
    settings = network.state_codes(200, 40)
    frequencies = [2.3e9, 2.5e9]
    first = network.errors(settings, frequencies)
    second = network.errors(settings, frequencies[::-1])
    assert first["phase_rms"] == pytest.approx(second["phase_rms"])
    assert first["phase_at"] == second["phase_at"]


def test_missing_block_result_fails():
    print("model: missing and garbled block results")
    with pytest.raises(ValueError):
        model.from_blocks({"frequencies": [2.4e9]}, 27.0)


def test_garbled_dac_transfer_fails():
    raw = {key: [] for key in ["frequencies", "codes", "unit_z", "shunt_z", "balun0_y", "balun1_y", "balun0_current",
                               "balun1_current", "buffer_y", "buffer_gain", "ref_y", "sig_y", "cap_top", "cap_across",
                               "cap_bottom"]}
    raw["itune"] = [float("nan")] * 256
    with pytest.raises(ValueError):
        model.from_blocks(raw, 27.0)
    raw["itune"] = list(np.linspace(100e-6, 1e-6, 256))
    with pytest.raises(ValueError):
        model.from_blocks(raw, 27.0)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_blocks.json"
    path.write_text("{\"itune\": [1, 2")
    with pytest.raises(ValueError):
        model.load(path, 27.0)
    with pytest.raises(ValueError):
        model.load(tmp_path / "absent.json", 27.0)


def test_gyrator_law_from_known_device():
    print("model: gyrator law from a known unit")
    thermal = model.BOLTZMANN_PER_CHARGE * 300.15
    currents = np.array([5e-6, 20e-6, 80e-6, 160e-6])
    c_load = 12e-15
    specific = 1e-6
    unit = model.Gyrator(specific=specific, thermal=thermal, currents=list(currents), c_load=[c_load] * 4,
                         loss=[0.0] * 4, c_across=0.0, shunt_g=[0.0] * 4, shunt_c=[0.0] * 4)
    gm_forward = 2 * 3 * 20e-6 / (1.3 * thermal * (1 + math.sqrt(1 + 3 * 20e-6 / specific)))
    gm_return = 2 * 5 * 20e-6 / (1.3 * thermal * (1 + math.sqrt(1 + 5 * 20e-6 / specific)))
    assert 1 / unit.inverse_inductance(20e-6) == pytest.approx(c_load / (gm_forward * gm_return), rel=1e-9)
    admittance = unit.admittance([20e-6], [design.FREQUENCY])[0, 0]
    assert admittance[0, 1] == pytest.approx(-1 / (1j * OMEGA * c_load / (gm_forward * gm_return)), rel=1e-9)


def test_fitted_gyrator_returns_the_measured_unit():
    print("model: gyrator fit from Z-parameters of a known unit")
    thermal = model.BOLTZMANN_PER_CHARGE * 300.15
    frequencies = np.linspace(2.2e9, 2.6e9, 9)
    currents = np.geomspace(3e-6, 160e-6, 12)
    omega = 2 * math.pi * frequencies
    impedance = []
    for current in currents:
        inductance = 10e-9 * (60e-6 / current)
        across = 1 / (20 + 1j * omega * inductance) + 1j * omega * 8e-15
        shunt = 1e-4 + 1j * omega * 40e-15
        admittance = np.array([[shunt + across, -across], [-across, shunt + across]])
        z = np.linalg.inv(np.moveaxis(admittance, -1, 0))
        impedance.append(np.stack([np.moveaxis(z, 0, -1).real, np.moveaxis(z, 0, -1).imag], -1).tolist())
    unit = model.fit_gyrator(currents, impedance, frequencies, thermal)
    assert unit.c_across == pytest.approx(8e-15, abs=0.3e-15)
    for current in (4e-6, 60e-6, 150e-6):
        assert 1 / unit.inverse_inductance(current) == pytest.approx(10e-9 * 60e-6 / current, rel=0.02)


def test_load_reads_a_saved_file(tmp_path):
    path = tmp_path / "model_blocks.json"
    path.write_text(json.dumps({"frequencies": [2.4e9]}))
    with pytest.raises(ValueError):
        model.load(path, 27.0)


def test_ideal_network_error_with_its_own_weights():
    print("model: band error of the ideal network with weights from its own S21")
    network = ideal_network()
    inverse_90 = 1 / inductance_at(network, -90)
    inverse_270 = 1 / inductance_at(network, -270)

    # Make 1/L affine in the code, -90 degrees at code 200 and -270 degrees at code 30
    slope = (inverse_90 - inverse_270) / 170
    network.dac = list(inverse_270 + slope * (np.arange(256) - 30))
    fine = np.linspace(0, 255, 25501)
    voltage = network.node_voltages(fine, 0, design.FREQUENCY)[:, 0]
    phase = np.degrees(np.unwrap(np.angle(voltage[:, 4] - voltage[:, 5])))
    reference = np.interp(200, fine, phase)
    codes = [200.0]
    for state in range(1, 8):
        codes.append(float(np.interp(reference - 22.5 * state, phase, fine)))
    result = network.errors([(code, 0) for code in codes] + [(code, 1) for code in codes],
                            list(np.linspace(2.3e9, 2.5e9, 21)))
    assert result["phase_rms"] == pytest.approx(3.7, abs=0.1)
    assert result["phase_at"] == 2.3e9
