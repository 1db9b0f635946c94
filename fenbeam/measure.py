"""Measurements of the phase shifter: Fourier phase, RMS errors, stability factor."""

import math

import numpy as np

STATES = 16
STEP_DEG = 22.5


def wrap_deg(angle):
    """Angle in degrees folded into (-180, 180]."""
    folded = np.mod(np.asarray(angle, dtype=float) + 180.0, 360.0) - 180.0
    folded = np.where(folded == -180.0, 180.0, folded)
    return float(folded) if folded.ndim == 0 else folded


def fourier(time, value, frequency, start, stop):
    """Amplitude and phase (degrees, cosine reference) of one tone over whole periods in [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal one-dimensional arrays")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) >= 0):
        raise ValueError("waveform has a gap, a non-finite value or time running backwards")
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise ValueError("window is shorter than one period")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ValueError("window lies outside the waveform")

    # Resample on a uniform grid so that uneven time steps weigh nothing
    points = max(64 * periods, 256)
    grid = start + (stop - start) * np.arange(points) / points
    sample = np.interp(grid, time, value)
    in_phase = 2 * np.mean(sample * np.cos(2 * math.pi * frequency * grid))
    quadrature = 2 * np.mean(sample * np.sin(2 * math.pi * frequency * grid))
    return math.hypot(in_phase, quadrature), math.degrees(math.atan2(-quadrature, in_phase))


def relative_phases(phases):
    """Phase of each state relative to state 0, wrapped."""
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (STATES,):
        raise ValueError(f"expected {STATES} phases, got {phases.shape}")
    return wrap_deg(phases - phases[0])


def phase_errors(phases):
    """Error of each non-reference state against its ideal step of -22.5 degrees per state."""
    relative = relative_phases(phases)
    ideal = -STEP_DEG * np.arange(STATES)
    return wrap_deg(relative - ideal)[1:]


def rms_phase_error(phases):
    """RMS phase error over the 15 non-reference states (dissertation equation 5.7)."""
    errors = phase_errors(phases)
    return float(math.sqrt(np.sum(errors ** 2) / (STATES - 1)))


def rms_gain_error(gains_db):
    """RMS gain error of all 16 states about their mean gain (dissertation equation 5.8).

    Equation 5.8 sums over every state with 1/N and is plotted against the average gain, unlike the
    phase error of equation 5.7, which is taken against the reference state.
    """
    gains_db = np.asarray(gains_db, dtype=float)
    if gains_db.shape != (STATES,) or not np.all(np.isfinite(gains_db)):
        raise ValueError(f"expected {STATES} finite gains")
    errors = gains_db - np.mean(gains_db)
    return float(math.sqrt(np.sum(errors ** 2) / STATES))


def worst_over_frequency(per_frequency, metric):
    """Worst (largest) metric over frequencies; per_frequency maps frequency to the state values."""
    if not per_frequency:
        raise ValueError("no frequencies")
    worst = max(per_frequency, key=lambda frequency: metric(per_frequency[frequency]))
    return metric(per_frequency[worst]), worst


def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor mu of a two-port, at each point."""
    s11, s12, s21, s22 = (np.asarray(x, dtype=complex) for x in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def code_from_levels(levels, vdd):
    """Unsigned code from node voltages, most significant bit first; a level near mid-rail is an error."""
    code = 0
    for level in levels:
        if not math.isfinite(level) or 0.3 * vdd < level < 0.7 * vdd:
            raise ValueError(f"logic level {level} V is undecided at {vdd} V")
        code = 2 * code + (1 if level >= 0.7 * vdd else 0)
    return code


def compression_point(powers_dbm, gains_db):
    """Input power where the gain has fallen 1 dB below its first (small-signal) value, interpolated."""
    powers = np.asarray(powers_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if powers.shape != gains.shape or powers.size < 2 or not np.all(np.diff(powers) > 0):
        raise ValueError("powers must rise and match the gains")
    if not np.all(np.isfinite(gains)):
        raise ValueError("a gain is not finite")
    drop = gains[0] - gains
    for index in range(1, powers.size):
        if drop[index] >= 1:
            share = (1 - drop[index - 1]) / (drop[index] - drop[index - 1])
            return float(powers[index - 1] + share * (powers[index] - powers[index - 1]))
    raise ValueError(f"no compression up to {powers[-1]} dBm")
