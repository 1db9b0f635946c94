"""Tests of the model's drive law"""

import dataclasses
import json
import math

import numpy as np
import pytest

from fenbeam import design, model

THERMAL = model.BOLTZMANN_PER_CHARGE * 300.15
CURRENTS = [1e-6, 10e-6, 50e-6, 200e-6]


def gyrator(c_load=12e-15, loss=1e-5):
    return model.Gyrator(specific=1e-6, thermal=THERMAL, currents=CURRENTS, c_load=[c_load] * 4, loss=[loss] * 4,
                         c_across=1e-15, shunt_g=[1e-4] * 4, shunt_c=[20e-15] * 4)


def diagonal(conductance, capacitance=0.0):
    return model.Port([[conductance, 0.0], [0.0, conductance]], [[capacitance, 0.0], [0.0, capacitance]])


def network(unit=None, shunt=None):
    """Bridged-T with gyrator units on a DAC of 2 to 200 uA, 120 ohm per side, C1 of 0.375 pF."""
    drive = [model.Transfer(1 / 50, 0.0, 0.0, 0.0), model.Transfer(1 / 50, 0.0, math.pi, 0.0)]
    c1 = 0.375e-12
    return model.Model(dac=list(np.geomspace(2e-6, 200e-6, 256)), unit=unit or gyrator(), shunt=shunt or gyrator(6e-15),
                       balun=[diagonal(1 / 120, 50e-15)] * 2, balun_current=[drive, drive[::-1]],
                       reference_tap=diagonal(0.0, 5e-15), signal_tap=diagonal(0.0, 5e-15),
                       buffer=diagonal(1 / 120, 50e-15),
                       buffer_gain=[model.Transfer(1.0, 0.0, 0.0, 0.0), model.Transfer(1.0, 0.0, math.pi, 0.0)],
                       c1=model.Port([[0.0, 0.0], [0.0, 0.0]], [[c1, -c1], [-c1, c1]]))


def flat(inverse, loss=1.0, amplitudes=(0.0, 10.0)):
    """A table with the same ratios at every current and amplitude."""
    count = len(amplitudes)
    return model.UnitDrive(currents=CURRENTS, amplitudes=[list(amplitudes)] * 4,
                           inverse_ratio=[[inverse] * count] * 4, loss_ratio=[[loss] * count] * 4)


def test_law_of_ones_is_the_small_signal_model():
    print("drive: ratio 1 everywhere against the small-signal solve")
    small = network()
    driven = small.at_drive(model.DriveLaw(flat(1.0), flat(1.0)), 0.1)
    settings = small.state_codes(200, 40)
    codes, inverts = zip(*settings)
    frequencies = [design.BAND[0], design.FREQUENCY, design.BAND[1]]
    assert np.array_equal(driven.s21(codes, inverts, frequencies), small.s21(codes, inverts, frequencies))
    assert np.array_equal(driven.network(np.arange(256))[0], small.network(np.arange(256))[0])
    assert driven.search() == small.search()
    _, change = small.driven_voltages(np.arange(256), 0, frequencies, 0.1, driven.law)
    assert change == 0.0


@pytest.mark.parametrize("block", ["unit", "shunt"])
def test_halved_inverse_inductance_moves_the_phase_like_the_small_signal_model(block):
    print(f"drive: 1/L of the {block} halved at every amplitude")
    small = network()
    law = model.DriveLaw(**{"unit": flat(1.0), "shunt": flat(1.0), block: flat(0.5)})
    driven = small.at_drive(law, 0.1)

    # Halve 1/L by doubling C_L, and double g_i too so that R = g_i L / C_L follows L as under the law
    original = getattr(small, block)
    halved = dataclasses.replace(original, c_load=[2 * c for c in original.c_load], loss=[2 * g for g in original.loss])
    expected = dataclasses.replace(small, **{block: halved})
    assert 1 / halved.inverse_inductance(50e-6) == pytest.approx(2 / original.inverse_inductance(50e-6), rel=1e-12)

    phase = driven.network(np.arange(256))[0]
    assert phase == pytest.approx(expected.network(np.arange(256))[0], abs=1e-9)
    assert np.max(np.abs(phase - small.network(np.arange(256))[0])) > 10


def test_law_follows_the_amplitude_of_the_solve():
    print("drive: a law that halves 1/L only above 10 mV")
    small = network()
    step = model.UnitDrive(currents=CURRENTS, amplitudes=[[0.0, 1e-3, 10e-3, 1e3]] * 4,
                           inverse_ratio=[[1.0, 1.0, 0.5, 0.5]] * 4, loss_ratio=[[1.0] * 4] * 4)
    law = model.DriveLaw(step, step)
    halved = dataclasses.replace(small, **{name: dataclasses.replace(
        getattr(small, name), c_load=[2 * c for c in getattr(small, name).c_load],
        loss=[2 * g for g in getattr(small, name).loss]) for name in ("unit", "shunt")})
    codes = np.arange(256)
    assert np.array_equal(small.at_drive(law, 1e-7).network(codes)[0], small.network(codes)[0])
    assert small.at_drive(law, 100.0).network(codes)[0] == pytest.approx(halved.network(codes)[0], abs=1e-9)


def test_amplitude_beyond_the_law_fails():
    print("drive: a unit voltage above the law's tables")
    driven = network().at_drive(model.DriveLaw(flat(1.0, amplitudes=(0.0, 1e-3)), flat(1.0)), 1.0)
    with pytest.raises(ValueError):
        driven.search()
    with pytest.raises(ValueError):
        network().at_drive(None, 0.1).search()


def test_fitted_law_returns_a_known_branch():
    print("drive: ratios from the differential admittance of a known branch")
    unit = gyrator()
    inverse_ratio, loss_ratio = [1.0, 0.9, 0.7], [1.0, 1.5, 3.0]
    admittances = []
    for current in (10e-6, 50e-6):
        matrix = unit.driven_admittance([current], [design.FREQUENCY], np.array([inverse_ratio]),
                                        np.array([loss_ratio]))[0]
        y = (matrix[:, 0, 0] - matrix[:, 0, 1]) / 2
        admittances.append([[value.real, value.imag] for value in y])
        expected = unit.admittance([current], [design.FREQUENCY])[0, 0]
        assert y[0] == pytest.approx((expected[0, 0] - expected[0, 1]) / 2, rel=1e-12)
    law = model.fit_unit_drive(unit, [10e-6, 50e-6], [[1e-3, 0.05, 0.1]] * 2, admittances)
    for row in range(2):
        assert law.inverse_ratio[row] == pytest.approx(inverse_ratio, rel=1e-9)
        assert law.loss_ratio[row] == pytest.approx(loss_ratio, rel=1e-9)


def test_missing_or_garbled_drive_law_fails(tmp_path):
    print("drive: missing and garbled drive-law files")
    with pytest.raises(ValueError):
        model.load_drive(tmp_path / "absent.json")
    path = tmp_path / "drive_law.json"
    path.write_text("{\"unit\": {\"currents\": [1e-6, ")
    with pytest.raises(ValueError):
        model.load_drive(path)
    table = vars(flat(1.0))
    garbled = [{"unit": table}, {"unit": table, "shunt": {**table, "amplitudes": [[0.0, 10.0]] * 3}},
               {"unit": table, "shunt": {**table, "amplitudes": [[10.0, 0.0]] * 4}},
               {"unit": table, "shunt": {**table, "inverse_ratio": [[1.0, "x"]] * 4}}, [1, 2]]
    for content in garbled:
        path.write_text(json.dumps(content))
        with pytest.raises(ValueError):
            model.load_drive(path)
    path.write_text(json.dumps(model.DriveLaw(flat(1.0), flat(0.5)).table()))
    assert model.load_drive(path).shunt.inverse_ratio[0] == [0.5, 0.5]
