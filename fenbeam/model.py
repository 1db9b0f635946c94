"""Phase model of the shifter: gyrator law, bridged-T network, detector, search and state law."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fenbeam import design, measure

BOLTZMANN_PER_CHARGE = 8.617333e-5
SLOPE_FACTOR = 1.3
FORWARD_SHARE = 3.0
RETURN_SHARE = 5.0
TARGETS = (-90.0, -270.0)
CODE90_LOW = 86
K270 = (26, 90)
SEARCH_STEPS = (8, 6)
DRIVE_PASSES = 20
DRIVE_TOLERANCE = 1e-6


# -270 degree search window
def window_270(code_90):
    """Codes of the -270 degree search, scaled from the -90 degree code and held to 64 codes."""
    low = (code_90 * K270[0]) >> 8
    return low, min((code_90 * K270[1]) >> 8, low + 63)


# Gyrator law
def transconductance(current, specific, thermal):
    """gm of one device from weak to strong inversion: gm = 2 I / (n UT (1 + sqrt(1 + I / I_k)))."""
    return 2 * current / (SLOPE_FACTOR * thermal * (1 + np.sqrt(1 + current / specific)))


@dataclass
class Gyrator:
    """A floating gyrator inductor between two ports: 1/L = gm_f gm_r / C_L and R = g_i L / C_L.

    C_L, g_i and the shunt conductance and capacitance of each port are tables against the tuning
    current, because the internal nodes' gate capacitance and the negative conductance move with
    the inversion level. They are interpolated in log current.
    """
    specific: float
    thermal: float
    currents: list
    c_load: list
    loss: list
    c_across: float
    shunt_g: list
    shunt_c: list

    def table(self, values, current):
        return np.interp(np.log(current), np.log(self.currents), values)

    def inverse_inductance(self, current):
        gm_forward = transconductance(FORWARD_SHARE * current, self.specific, self.thermal)
        gm_return = transconductance(RETURN_SHARE * current, self.specific, self.thermal)
        return gm_forward * gm_return / self.table(self.c_load, current)

    def admittance(self, current, frequency):
        """2x2 nodal admittance of the ports, broadcast over current and frequency."""
        return self.driven_admittance(current, frequency, 1.0, 1.0)

    def driven_admittance(self, current, frequency, inverse_ratio, loss_ratio):
        """admittance() with the branch's 1/L and g_i multiplied by ratios shaped (current, frequency)."""
        current = np.asarray(current, dtype=float)[..., None]
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        inductance = 1 / (self.inverse_inductance(current) * inverse_ratio)
        resistance = self.table(self.loss, current) * loss_ratio * inductance / self.table(self.c_load, current)
        across = 1 / (resistance + 1j * omega * inductance) + 1j * omega * self.c_across
        shunt = self.table(self.shunt_g, current) + 1j * omega * self.table(self.shunt_c, current)
        return np.stack([np.stack([shunt + across, -across], -1), np.stack([-across, shunt + across], -1)], -2)

    def resonance(self, current):
        return 1 / (2 * math.pi * math.sqrt(self.c_across / self.inverse_inductance(current)))


@dataclass
class Port:
    """Linear two-port at a network node pair: 2x2 G + jwC, with an optional Norton current or a gain."""
    conductance: list
    capacitance: list

    def admittance(self, frequency):
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        return np.asarray(self.conductance)[..., None] + 1j * np.asarray(self.capacitance)[..., None] * omega


@dataclass
class Transfer:
    """Gain and phase linear in frequency about 2.4 GHz, with a group delay."""
    gain: float
    gain_slope: float
    phase: float
    delay: float

    def at(self, frequency):
        offset = np.asarray(frequency, dtype=float) - design.FREQUENCY
        return (self.gain + self.gain_slope * offset) * np.exp(1j * (self.phase - 2 * math.pi * self.delay * offset))


@dataclass
class Detector:
    """Filtered mixer output at a strobe: D = |v_in| |v_out| (a cos phi + b sin phi) + offset, per search."""
    laws: list = field(default_factory=lambda: [(1.0, 0.0, 0.0), (1.0, 0.0, 0.0)])

    def above(self, search, phase_deg, in_amplitude, out_amplitude):
        """The decision that the logic reads as 'at or past the crossing' in each search."""
        cosine, sine, offset = self.laws[search]
        phase = np.radians(phase_deg)
        value = in_amplitude * out_amplitude * (cosine * np.cos(phase) + sine * np.sin(phase)) + offset
        return value > 0 if search == 0 else value < 0


# Drive law
@dataclass
class UnitDrive:
    """Describing function of one gyrator against the peak voltage A across its ports.

    At tuning current I the branch takes 1/L(I, A) = r_L(I, A) / L(I) and g_i(I, A) = r_g(I, A) g_i(I),
    while the ports' shunt keeps its small-signal law. Each table holds the ratios at rising amplitudes
    for one current. They are interpolated in A squared, then in log current, and held beyond the
    first and last current. An amplitude above the smallest table top has no law and fails.
    """
    currents: list
    amplitudes: list
    inverse_ratio: list
    loss_ratio: list

    def ratios(self, current, amplitude):
        """r_L and r_g, broadcast over current and amplitude."""
        current, amplitude = np.broadcast_arrays(np.asarray(current, dtype=float), np.asarray(amplitude, dtype=float))
        top = min(table[-1] for table in self.amplitudes)
        if not np.all(amplitude <= top):
            raise ValueError(f"a unit sees {np.max(amplitude) * 1e3:.1f} mV, above the drive law's {top * 1e3:.1f} mV")

        # Interpolate each table at the amplitude
        square = amplitude ** 2
        inverse = np.array([np.interp(square, np.square(a), r) for a, r in zip(self.amplitudes, self.inverse_ratio)])
        loss = np.array([np.interp(square, np.square(a), r) for a, r in zip(self.amplitudes, self.loss_ratio)])

        # Blend the two neighbouring tables in log current
        # The form a + (b - a) s keeps a law of ones exactly one, which (1 - s) a + s b does not.
        position = np.interp(np.log(current), np.log(self.currents), np.arange(len(self.currents)))
        low = np.minimum(np.floor(position).astype(int), len(self.currents) - 2)
        share = position - low

        def blend(tables):
            below = np.take_along_axis(tables, low[None], 0)[0]
            above = np.take_along_axis(tables, low[None] + 1, 0)[0]
            return below + (above - below) * share

        return blend(inverse), blend(loss)


@dataclass
class DriveLaw:
    """Describing functions of a bridging unit and of the shunt pair."""
    unit: UnitDrive
    shunt: UnitDrive

    def table(self):
        return {"unit": vars(self.unit), "shunt": vars(self.shunt)}


@dataclass
class Model:
    """The analog core at one corner, and the calibration around it."""
    dac: list
    unit: Gyrator
    shunt: Gyrator
    balun: list
    balun_current: list
    reference_tap: Port
    signal_tap: Port
    buffer: Port
    buffer_gain: list
    c1: Port
    detector: Detector = field(default_factory=Detector)
    weights: list = field(default_factory=lambda: list(design.WEIGHTS))

    def current(self, code):
        """Tuning current of every unit at a DAC code, as the DAC's own transfer gives it."""
        return np.interp(np.asarray(code, dtype=float), np.arange(256), self.dac)

    def node_voltages(self, code, invert, frequency):
        """Voltages of in_p, in_n, mid_p, mid_n, out_p and out_n per unit source EMF."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        current = self.current(np.atleast_1d(code))
        unit = self.unit.admittance(current, frequency)
        return self.solve_nodes(current, frequency, invert, unit, unit, self.shunt.admittance(current, frequency))

    def network(self, codes):
        """In-to-out phase of the network at 2.4 GHz, unwrapped over the codes, and the node amplitudes."""
        voltage = self.node_voltages(codes, 0, design.FREQUENCY)[:, 0]
        v_in = voltage[:, 0] - voltage[:, 1]
        v_out = voltage[:, 4] - voltage[:, 5]
        phase = np.degrees(np.unwrap(np.angle(v_out / v_in)))
        phase -= 360 * np.round((phase[-1] + 90) / 360)
        return phase, np.abs(v_in), np.abs(v_out)

    def s21(self, codes, inverts, frequency):
        """S21 from a 50 ohm source into a 50 ohm load, one row per (code, invert)."""
        rows = []
        for code, invert in zip(codes, inverts):
            voltage = self.node_voltages(code, invert, frequency)[0]
            gain_p, gain_n = (transfer.at(frequency) for transfer in self.buffer_gain)
            rows.append(2 * (gain_p * voltage[:, 4] + gain_n * voltage[:, 5]))
        return np.array(rows)

    # Calibration as the logic runs it
    def search(self):
        """Found -90 and -270 codes and cal_error, step by step like the logic."""
        codes = np.arange(256)
        phase, v_in, v_out = self.network(codes)
        windows = [(CODE90_LOW, 255), None]
        found, error = [], False
        for search, steps in enumerate(SEARCH_STEPS):
            if search == 1:
                windows[1] = window_270(found[0])
            low, high = windows[search]
            trial = (low + high) >> 1
            for _ in range(steps):
                if low != high:
                    if self.detector.above(search, phase[trial], v_in[trial], v_out[trial]):
                        high = trial
                    else:
                        low = trial + 1
                trial = (low + high) >> 1
            found.append(low)
            error = error or low in windows[search]
        return found[0], found[1], error

    def state_codes(self, code_90, code_270):
        """Sixteen (code, invert) settings of the state law, w_0 = 0."""
        codes = []
        for weight in [0] + list(self.weights):
            code = code_90 + math.floor(weight * (code_270 - code_90) / 256)
            codes.append(min(255, max(0, code)))
        return [(code, 0) for code in codes] + [(code, 1) for code in codes]

    def errors(self, settings, frequencies):
        """Worst RMS phase and gain error over the frequencies, with the frequency of each."""
        codes, inverts = zip(*settings)
        s21 = self.s21(codes, inverts, frequencies)
        phases = {f: np.degrees(np.angle(s21[:, k])) for k, f in enumerate(frequencies)}
        gains = {f: 20 * np.log10(np.abs(s21[:, k])) for k, f in enumerate(frequencies)}
        phase_rms, phase_at = measure.worst_over_frequency(phases, measure.rms_phase_error)
        gain_rms, gain_at = measure.worst_over_frequency(gains, measure.rms_gain_error)
        return {"phase_rms": phase_rms, "phase_at": phase_at, "gain_rms": gain_rms, "gain_at": gain_at,
                "s21_min": float(min(min(g) for g in gains.values()))}

    def predict(self, frequencies):
        code_90, code_270, error = self.search()
        result = self.errors(self.state_codes(code_90, code_270), frequencies)
        result.update({"code_90": code_90, "code_270": code_270, "cal_error": error})
        return result

    # Solution at a drive
    def solve_nodes(self, current, frequency, invert, unit_p, unit_n, shunt):
        """Node voltages with the admittances of the two bridging units and the shunt pair given."""
        shape = (current.size, frequency.size)
        matrix = np.zeros(shape + (6, 6), dtype=complex)

        def stamp(nodes, block):
            for row, node_row in enumerate(nodes):
                for column, node_column in enumerate(nodes):
                    matrix[..., node_row, node_column] += block[..., row, column]

        def port(block):
            return np.moveaxis(block.admittance(frequency), -1, 0)[None]

        stamp((0, 1), port(self.balun[invert]) + port(self.reference_tap))
        stamp((4, 5), port(self.buffer) + port(self.signal_tap))
        c1 = port(self.c1)
        for top, bottom in ((0, 2), (4, 2), (1, 3), (5, 3)):
            stamp((top, bottom), np.broadcast_to(c1, shape + (2, 2)))
        stamp((0, 4), unit_p)
        stamp((1, 5), unit_n)
        stamp((2, 3), shunt)

        source = np.zeros(shape + (6,), dtype=complex)
        source[..., 0] = self.balun_current[invert][0].at(frequency)
        source[..., 1] = self.balun_current[invert][1].at(frequency)
        return np.linalg.solve(matrix, source[..., None])[..., 0]

    def driven_voltages(self, code, invert, frequency, emf, law, passes=DRIVE_PASSES):
        """node_voltages at a peak source EMF with every unit on the drive law, and the last change.

        Each pass takes the peak voltage across each unit from the solve before, scales the unit's 1/L
        and loss by the law's ratios at that voltage and solves the network again. The change is the
        largest move of a node voltage in the last pass over the largest node voltage.
        """
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        current = self.current(np.atleast_1d(code))
        voltage = Model.node_voltages(self, code, invert, frequency)
        change = math.inf
        for _ in range(passes):
            across = [emf * np.abs(voltage[..., top] - voltage[..., bottom])
                      for top, bottom in ((0, 4), (1, 5), (2, 3))]
            blocks = [(self.unit, law.unit), (self.unit, law.unit), (self.shunt, law.shunt)]
            admittances = [gyrator.driven_admittance(current, frequency, *table.ratios(current[:, None], span))
                           for (gyrator, table), span in zip(blocks, across)]
            solved = self.solve_nodes(current, frequency, invert, *admittances)
            change = float(np.max(np.max(np.abs(solved - voltage), -1) / np.max(np.abs(solved), -1)))
            voltage = solved
        return voltage, change

    def at_drive(self, law, emf):
        """The same model with every solve at a peak source EMF on the drive law."""
        return DrivenModel(**{**vars(self), "law": law, "emf": emf})


@dataclass
class DrivenModel(Model):
    """Model whose network, search and S21 are solved at one source EMF; a solve that has not settled fails."""
    law: DriveLaw = None
    emf: float = 0.0
    worst_change: float = 0.0

    def node_voltages(self, code, invert, frequency):
        if self.law is None:
            raise ValueError("a driven model needs a drive law")
        voltage, change = self.driven_voltages(code, invert, frequency, self.emf, self.law)
        if not change <= DRIVE_TOLERANCE:
            raise ValueError(f"drive solve at {self.emf * 1e3:.2f} mV EMF still moved {change:.2g} in its last pass")
        self.worst_change = max(self.worst_change, change)
        return voltage


# Parameters from the block simulations
def complex_array(packed):
    packed = np.asarray(packed, dtype=float)
    return packed[..., 0] + 1j * packed[..., 1]


def fit_gyrator(currents, impedance, frequencies, thermal):
    """Gyrator law from the port Z-parameters of a unit at each tuning current."""
    omega = 2 * math.pi * np.asarray(frequencies)
    admittance = np.linalg.inv(np.moveaxis(complex_array(impedance), -1, 1))
    across = -(admittance[..., 0, 1] + admittance[..., 1, 0]) / 2
    shunt = (admittance[..., 0, 0] + admittance[..., 1, 1]) / 2 - across

    # Take one capacitance across the ports for every current, then L and R at each current
    def branch(c_across):
        series = 1 / (across - 1j * omega * c_across)
        inductance = np.mean(series.imag / omega, axis=-1)
        resistance = np.mean(series.real, axis=-1)
        fitted = 1 / (resistance[:, None] + 1j * omega * inductance[:, None]) + 1j * omega * c_across
        return inductance, resistance, float(np.sum(np.abs(fitted - across) ** 2 / np.abs(across) ** 2))

    grid = np.linspace(0, 60e-15, 241)
    c_across = grid[int(np.argmin([branch(c)[2] for c in grid]))]
    inductance, resistance, _ = branch(c_across)

    # Fit the specific current that keeps C_L flattest, then tabulate C_L and the losses
    currents = np.asarray(currents, dtype=float)
    best = None
    for specific in np.logspace(-7, -2, 401):
        product = (transconductance(FORWARD_SHARE * currents, specific, thermal)
                   * transconductance(RETURN_SHARE * currents, specific, thermal))
        spread = np.std(np.log(product * inductance))
        if best is None or spread < best[0]:
            best = (spread, specific, product * inductance)
    _, specific, c_load = best
    return Gyrator(specific=float(specific), thermal=thermal, currents=currents.tolist(), c_load=c_load.tolist(),
                   loss=(resistance * c_load / inductance).tolist(), c_across=float(c_across),
                   shunt_g=np.mean(shunt.real, axis=-1).tolist(), shunt_c=np.mean(shunt.imag / omega, axis=-1).tolist())


def fit_port(admittance, frequencies):
    """2x2 G + jwC, least squares over the sweep."""
    omega = 2 * math.pi * np.asarray(frequencies)
    conductance = np.mean(admittance.real, axis=-1)
    capacitance = np.sum(admittance.imag * omega, axis=-1) / np.sum(omega ** 2)
    return Port(conductance.tolist(), capacitance.tolist())


def fit_transfer(values, frequencies):
    """Gain, phase and delay, linear about 2.4 GHz over the sweep."""
    values = complex_array(values)
    offset = np.asarray(frequencies) - design.FREQUENCY
    slope, phase = np.polyfit(offset, np.unwrap(np.angle(values)), 1)
    gain_slope, gain = np.polyfit(offset, np.abs(values), 1)
    return Transfer(float(gain), float(gain_slope), float(phase), float(-slope / (2 * math.pi)))


def from_blocks(raw, temperature):
    """Model of one corner from the raw results of fenbeam.blocks."""
    required = ["frequencies", "codes", "itune", "unit_z", "shunt_z", "balun0_y", "balun1_y", "balun0_current",
                "balun1_current", "buffer_y", "buffer_gain", "ref_y", "sig_y", "cap_top", "cap_across", "cap_bottom"]
    missing = [key for key in required if key not in raw]
    if missing:
        raise ValueError(f"block results lack {', '.join(missing)}")
    frequencies = raw["frequencies"]
    thermal = BOLTZMANN_PER_CHARGE * (temperature + 273.15)
    dac = np.abs(np.asarray(raw["itune"], dtype=float))
    if dac.shape != (256,) or not np.all(np.isfinite(dac)) or not np.all(np.diff(dac) > -0.05 * dac[1:]):
        raise ValueError("the DAC transfer needs 256 finite currents that rise with the code")
    currents = dac[np.asarray(raw["codes"], dtype=int)]
    unit = fit_gyrator(currents, raw["unit_z"], frequencies, thermal)
    shunt = fit_gyrator(currents, raw["shunt_z"], frequencies, thermal)
    top, across, bottom = (complex_array(raw[name]) for name in ("cap_top", "cap_across", "cap_bottom"))
    c1 = fit_port(np.array([[top, -across], [-across, bottom]]), frequencies)
    return Model(dac=dac.tolist(), unit=unit, shunt=shunt,
                 balun=[fit_port(complex_array(raw[f"balun{state}_y"]), frequencies) for state in (0, 1)],
                 balun_current=[[negated(fit_transfer(side, frequencies)) for side in raw[f"balun{state}_current"]]
                                for state in (0, 1)],
                 reference_tap=fit_port(complex_array(raw["ref_y"]), frequencies),
                 signal_tap=fit_port(complex_array(raw["sig_y"]), frequencies),
                 buffer=fit_port(complex_array(raw["buffer_y"]), frequencies),
                 buffer_gain=[fit_transfer(side, frequencies) for side in raw["buffer_gain"]],
                 c1=c1)


def fit_unit_drive(gyrator, currents, amplitudes, admittances, name="unit", frequency=design.FREQUENCY):
    """Drive law of one gyrator from its differential admittance y = (i_a - i_b) / 2 (v_a - v_b).

    y is measured at rising amplitudes per current, the first one small. Its change from that first
    value is put on the branch, y(A) - y(A_0) = Y_branch(A) - Y_branch, with the ports' shunt held.
    """
    omega = 2 * math.pi * frequency
    inverse_ratio, loss_ratio = [], []
    for current, measured in zip(currents, admittances):
        measured = complex_array(measured)
        inductance = 1 / gyrator.inverse_inductance(current)
        resistance = gyrator.table(gyrator.loss, current) * inductance / gyrator.table(gyrator.c_load, current)
        branch = 1 / (resistance + 1j * omega * inductance)
        series = 1 / (branch + measured - measured[0])
        inverse_ratio.append([1.0] + (inductance * omega / series[1:].imag).tolist())
        loss_ratio.append([1.0] + ((series[1:].real * omega / series[1:].imag) / (resistance / inductance)).tolist())
    return unit_drive({"currents": list(currents), "amplitudes": [list(a) for a in amplitudes],
                       "inverse_ratio": inverse_ratio, "loss_ratio": loss_ratio}, name)


def fit_drive(fitted, raw):
    """Drive law of the bridging unit and the shunt pair from the raw results of the drive decks."""
    missing = [key for key in ("currents", "unit", "shunt") if key not in raw]
    missing += [f"{name} {key}" for name in ("unit", "shunt") for key in ("amplitudes", "admittance")
                if name in raw and key not in raw[name]]
    if missing:
        raise ValueError(f"drive results lack {', '.join(missing)}")
    return DriveLaw(*(fit_unit_drive(gyrator, raw["currents"], raw[name]["amplitudes"], raw[name]["admittance"], name)
                      for gyrator, name in ((fitted.unit, "unit"), (fitted.shunt, "shunt"))))


def unit_drive(table, name):
    """UnitDrive from a saved table; tables that do not line up, fall or are not finite fail."""
    try:
        currents = np.asarray(table["currents"], dtype=float)
        columns = [[np.asarray(row, dtype=float) for row in table[key]]
                   for key in ("amplitudes", "inverse_ratio", "loss_ratio")]
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"drive law {name} is garbled: {error!r}") from error
    rising = currents.ndim == 1 and currents.size >= 2 and np.all(np.diff(currents) > 0)
    if not (rising and np.all(np.isfinite(currents))):
        raise ValueError(f"drive law {name} needs at least two finite rising currents")
    for amplitude, inverse, loss in zip(*columns):
        if not (amplitude.ndim == 1 and amplitude.size >= 2 and amplitude.shape == inverse.shape == loss.shape):
            raise ValueError(f"drive law {name} has a table whose amplitudes and ratios do not line up")
        if not (np.all(np.isfinite(amplitude)) and np.all(np.diff(amplitude) > 0) and amplitude[0] >= 0):
            raise ValueError(f"drive law {name} has amplitudes that are not finite and rising")
        if not (np.all(np.isfinite(inverse)) and np.all(inverse > 0) and np.all(np.isfinite(loss))):
            raise ValueError(f"drive law {name} has a ratio that is not finite, or a 1/L ratio that is not positive")
    if not all(len(column) == currents.size for column in columns):
        raise ValueError(f"drive law {name} has {currents.size} currents and tables of another count")
    return UnitDrive(currents=currents.tolist(), amplitudes=[a.tolist() for a in columns[0]],
                     inverse_ratio=[r.tolist() for r in columns[1]], loss_ratio=[r.tolist() for r in columns[2]])


def load(path, temperature):
    """Model from a saved file of block results; a missing or garbled file fails."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no block results at {path}")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"garbled block results in {path.name}: {error}") from error
    return from_blocks(raw, temperature)


def load_drive(path):
    """Drive law from a saved file; a missing or garbled file fails."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no drive law at {path}")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"garbled drive law in {path.name}: {error}") from error
    if not isinstance(raw, dict) or not all(isinstance(raw.get(name), dict) for name in ("unit", "shunt")):
        raise ValueError(f"drive law in {path.name} needs a unit and a shunt table")
    return DriveLaw(unit_drive(raw["unit"], "unit"), unit_drive(raw["shunt"], "shunt"))


def negated(transfer):
    """The blocks print the current into the source; the network takes the current out of the balun."""
    return Transfer(transfer.gain, transfer.gain_slope, transfer.phase + math.pi, transfer.delay)


def fit_detector(model, trials):
    """Detector law of each search from the filtered mixer output at its strobes.

    trials holds (search, code, value) of every decision of the calibration transient, search 0
    for -90 and 1 for -270. The model's own network phase and node amplitudes at each trial code
    carry the law, so the crossing follows the model's network as it follows the circuit's.
    """
    phase, v_in, v_out = model.network(np.arange(256))
    laws = []
    for search in (0, 1):
        rows = [(code, value) for index, code, value in trials if index == search]
        if len(rows) < 4:
            raise ValueError(f"search {search} has {len(rows)} decisions, at least 4 are needed")
        codes = np.array([code for code, _ in rows], dtype=int)
        values = np.array([value for _, value in rows], dtype=float)
        if not np.all(np.isfinite(values)) or np.any((codes < 0) | (codes > 255)):
            raise ValueError(f"search {search} has a code or value out of range")
        amplitude = v_in[codes] * v_out[codes]
        radians = np.radians(phase[codes])
        basis = np.stack([amplitude * np.cos(radians), amplitude * np.sin(radians), np.ones(codes.size)], -1)
        solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
        laws.append(tuple(float(x) for x in solution))
    return Detector(laws)


def crossing_offsets(model):
    """Network phase at which each search's detector law changes sign, less its target, in degrees."""
    phase, v_in, v_out = model.network(np.arange(256))
    offsets = []
    for search, target in enumerate(TARGETS):
        above = model.detector.above(search, phase, v_in, v_out)
        near = int(np.argmin(np.abs(phase - target)))
        edges = [code for code in range(1, 256) if above[code] and not above[code - 1]]
        if not edges:
            offsets.append(None)
            continue
        code = min(edges, key=lambda edge: abs(edge - near))
        offsets.append(float((phase[code] + phase[code - 1]) / 2 - target))
    return offsets
