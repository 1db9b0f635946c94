#!/usr/bin/env python3
"""Model record of phase against drive at typical."""

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fenbeam import blocks, corners, design, measure, model  # noqa: E402
from fenbeam.bench import BenchError, core_deck, echoed, guarded, preamble, read_table, run, set_code  # noqa: E402
from model_records import characterise, reused  # noqa: E402

CORNER = "tt"
FOLDER = ROOT / "build/drive" / CORNER
RECORD = ROOT / "build/model/drive.json"
POWERS_DBM = list(range(-35, -15))
FREQUENCIES = [design.BAND[0], design.FREQUENCY, design.BAND[1]]
JOBS = 3

# Codes, peak voltages across a unit, source and run length of the drive decks
LAW_CODES = [17, 37, 64, 128, 181, 255]
LAW_AMPLITUDES = [0.001, 0.005, 0.01, 0.02, 0.035, 0.05, 0.07, 0.1, 0.14]
BLOCK_OHM = design.SOURCE_OHM
BLOCK_FARAD = 100e-12
LAW_STOP = 12e-9
LAW_WINDOW = (8e-9, 11.99e-9)

# Integration of the drive decks and of the whole-core check
# Gear at 10 ps put the large-to-small admittance ratio 0.7 % and 0.2 deg, and the fitted loss ratio
# 2.7 %, off a trapezoidal run at 2.5 ps. Trapezoidal at 10 ps stays within 0.2 % and 0.05 deg on the
# ratio and 0.6 % on the loss ratio, at the same run time.
METHOD = "trap"
STEP = 10e-12

# Drives, states and run length of the whole-core check, the run length as in the p1db bench
# States 8 and 12 with invert 0 would repeat the codes of states 0 and 4, so the check takes states
# 0, 2, 4 and 7, which reach from code_90 down to the lowest state code.
CHECK_DBM = [-35, -25, -16]
CHECK_STATES = [0, 2, 4, 7]
CORE_STOP = 12e-9
CORE_WINDOW = (6e-9, 11.99e-9)


def say(text):
    print(f"model_drive: {text}", flush=True)


def small_signal():
    """Small-signal model of the corner from the block simulations of model_records."""
    spec = corners.CORNERS[CORNER]
    path = characterise(CORNER, spec["temp"], spec["vdd"])
    return model.load(path, spec["temp"]), path


# Drive decks of the units
def differential_admittance(gyrator, current):
    """y = (i_a - i_b) / 2 (v_a - v_b) of a gyrator at 2.4 GHz, as its small-signal law gives it."""
    admittance = gyrator.admittance([current], [design.FREQUENCY])[0, 0]
    return (admittance[0, 0] - admittance[0, 1]) / 2


def block_emfs(fitted, code):
    """Peak differential EMF per target amplitude of the bridging unit and of the shunt pair at a code."""
    source = BLOCK_OHM + 1 / (2j * math.pi * design.FREQUENCY * BLOCK_FARAD)
    current = float(fitted.current(code))
    return {name: [amplitude * abs(1 + 2 * source * differential_admittance(gyrator, current))
                   for amplitude in LAW_AMPLITUDES]
            for name, gyrator in (("unit", fitted.unit), ("shunt", fitted.shunt))}


def drive_deck(env, vdd, codes, emfs, method=METHOD, step=STEP):
    """The DAC, bias and core of tuning_deck with the bridging unit (a, b) and the shunt pair (m, n) driven
    by 2.4 GHz sources in antiphase through 50 ohm and a blocking capacitor, one transient per code and amplitude."""
    deck = preamble(env, "* model drive: bridging unit and shunt pair at large signal", method=method)
    deck += [f"vdd vdd 0 {vdd}"] + [f"vc{bit} c{bit} 0 0" for bit in range(8)]
    deck += ["xdac c7 c6 c5 c4 c3 c2 c1 c0 itd vdd 0 nd dac", "vit itd it dc 0",
             "xbias vdd 0 nba nbb nd nbc nbd ns bias", "xsp ns ns 0 0 sg13_lv_nmos w=2u l=0.5u ng=1",
             "xcore it a b e f m n m n vdd 0 inductor_core", "ce e 0 100p", "cf f 0 100p"]
    for port in "abmn":
        deck += [f"vs{port} s{port} 0 dc 0 sin(0 0 {design.FREQUENCY})", f"rs{port} s{port} r{port} {BLOCK_OHM}",
                 f"cs{port} r{port} {port} {BLOCK_FARAD}"]
    deck += [".control"]
    for code in codes:
        deck += blocks.code_lines(code, vdd)
        deck += ["op", "let itune = -i(vit)", f"echo \"itune_{code} = $&itune\"", "destroy all"]
        for index in range(len(emfs[code]["unit"])):
            for name, ports in (("unit", "ab"), ("shunt", "mn")):
                half = emfs[code][name][index] / 2
                deck += [f"alter @vs{ports[0]}[sin] = [ 0 {half:.6g} {design.FREQUENCY} ]",
                         f"alter @vs{ports[1]}[sin] = [ 0 {-half:.6g} {design.FREQUENCY} ]"]
            deck += [f"tran {step:.3g} {LAW_STOP} 0 {step:.3g}",
                     f"wrdata drive_{code}_{index}.txt v(a) v(b) i(vsa) i(vsb) v(m) v(n) i(vsm) i(vsn)", "destroy all"]
    return deck + [".endc"]


def phasor(time_points, value):
    amplitude, phase = measure.fourier(time_points, value, design.FREQUENCY, *LAW_WINDOW)
    return amplitude * np.exp(1j * math.radians(phase))


def read_drive(code, index, folder=FOLDER):
    """Peak voltage across each block and its differential admittance at the fundamental."""
    time_points, columns = read_table(Path(folder) / f"drive_{code}_{index}.txt", 8)
    v_a, v_b, i_a, i_b, v_m, v_n, i_m, i_n = (phasor(time_points, column) for column in columns)

    # Take the port currents out of the sources, which print the current into their positive node
    result = {}
    for name, (top, bottom, into_top, into_bottom) in (("unit", (v_a, v_b, -i_a, -i_b)),
                                                        ("shunt", (v_m, v_n, -i_m, -i_n))):
        across = top - bottom
        result[name] = (abs(across), (into_top - into_bottom) / (2 * across))
    return result


def drive_law(env, fitted, blocks_path):
    """Drive law of the corner from the drive decks, simulated again only when the circuit changed."""
    vdd = corners.CORNERS[CORNER]["vdd"]
    path = FOLDER / "drive_law.json"
    emfs = {code: block_emfs(fitted, code) for code in LAW_CODES}
    groups = [LAW_CODES[job::JOBS] for job in range(JOBS)]
    decks = [drive_deck(env, vdd, group, emfs) for group in groups]
    key = corners.fingerprint(True, *("\n".join(deck) for deck in decks), Path(blocks_path).read_text())
    saved = reused(path, key)
    if saved:
        say(f"reading the drive law in {path.relative_to(ROOT)}")
        return model.load_drive(path)

    # Run the drive decks three at a time, each on one thread
    say(f"drive decks: {len(LAW_CODES)} codes by {len(LAW_AMPLITUDES)} amplitudes in {JOBS} runs")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        logs = list(pool.map(lambda job: run(decks[job], FOLDER, f"drive_{job}"), range(JOBS)))
    itune = {}
    for log in logs:
        itune.update(echoed(log))
    missing = [code for code in LAW_CODES if f"itune_{code}" not in itune]
    if missing:
        raise BenchError(f"drive decks printed no tuning current at codes {missing}")

    # Gather the admittances against amplitude per code
    raw = {"codes": LAW_CODES, "currents": [abs(itune[f"itune_{code}"]) for code in LAW_CODES]}
    measured = {code: [read_drive(code, index) for index in range(len(LAW_AMPLITUDES))] for code in LAW_CODES}
    for name, gyrator in (("unit", fitted.unit), ("shunt", fitted.shunt)):
        raw[name] = {"amplitudes": [], "admittance": []}
        for code, current in zip(LAW_CODES, raw["currents"]):
            points = [point[name] for point in measured[code]]
            raw[name]["amplitudes"].append([amplitude for amplitude, _ in points])
            raw[name]["admittance"].append([[y.real, y.imag] for _, y in points])

            # Check the smallest drive against the small-signal law
            # The ratios cancel the transient's own small error, so a gap of more than 5 % means a wrong deck.
            expected = differential_admittance(gyrator, current)
            mismatch = abs(points[0][1] - expected) / abs(expected)
            say(f"{name} at code {code}: {current * 1e6:.1f} uA, small drive y within {100 * mismatch:.1f} % "
                f"of the small-signal law")
            if mismatch > 0.05:
                raise BenchError(f"{name} at code {code}: transient and small-signal admittance differ by "
                                 f"{100 * mismatch:.1f} %")
    (FOLDER / "unit_drive.json").write_text(json.dumps(raw))
    law = model.fit_drive(fitted, raw)
    path.write_text(json.dumps({**law.table(), "fingerprint": key}))
    return law


def print_law(law):
    for name, table in (("unit", law.unit), ("shunt", law.shunt)):
        for code, amplitudes, inverse, loss in zip(LAW_CODES, table.amplitudes, table.inverse_ratio, table.loss_ratio):
            points = ", ".join(f"{1e3 * a:.0f} mV {r:.3f}/{g:.2f}" for a, r, g in zip(amplitudes, inverse, loss))
            say(f"law {name} code {code} (1/L and loss ratios): {points}")


# Record against drive
def state_phases(driven, settings):
    """S21 phase (degree) and gain (dB) of each setting at each frequency."""
    codes, inverts = zip(*settings)
    s21 = driven.s21(codes, inverts, FREQUENCIES)
    return np.degrees(np.angle(s21)), 20 * np.log10(np.abs(s21))


def largest_spans(fitted, law, settings, power):
    """Largest peak voltage across a bridging unit and across the shunt pair over the settings and frequencies."""
    spans = np.zeros(2)
    for code, invert in settings:
        voltage, _ = fitted.driven_voltages(code, invert, FREQUENCIES, design.source_emf(power), law)
        spans = np.maximum(spans, [np.max(np.abs(voltage[..., 0] - voltage[..., 4])),
                                   np.max(np.abs(voltage[..., 2] - voltage[..., 3]))])
    return (design.source_emf(power) * spans).tolist()


def record(fitted, law):
    """Calibrate at -25 dBm, hold the codes, and sweep the drive."""
    home = fitted.at_drive(law, design.source_emf(design.DRIVE_DBM))
    home.detector = model.Detector()
    code_90, code_270, cal_error = home.search()
    settings = home.state_codes(code_90, code_270)
    say(f"calibrated at {design.DRIVE_DBM:.0f} dBm with an ideal detector: code_90 {code_90}, code_270 {code_270}, "
        f"cal_error {int(cal_error)}")
    reference_phase, _ = state_phases(home, settings)

    # Take the small-signal model with the same codes for comparison
    codes, inverts = zip(*settings)
    s21 = fitted.s21(codes, inverts, FREQUENCIES)
    found_90, found_270, _ = fitted.search()
    small = {"code_90": found_90, "code_270": found_270,
             "phase_rms": [measure.rms_phase_error(np.degrees(np.angle(s21[:, k]))) for k in range(len(FREQUENCIES))],
             "gain_rms": [measure.rms_gain_error(20 * np.log10(np.abs(s21[:, k]))) for k in range(len(FREQUENCIES))]}
    say("small-signal model with these codes: phase_rms " + " ".join(f"{v:.2f}" for v in small["phase_rms"])
        + " deg, gain_rms " + " ".join(f"{v:.3f}" for v in small["gain_rms"])
        + f" dB at 2.3 2.4 2.5 GHz; its own search gives {small['code_90']} and {small['code_270']}")

    rows = []
    centre = FREQUENCIES.index(design.FREQUENCY)
    for power in POWERS_DBM:
        driven = fitted.at_drive(law, design.source_emf(power))
        phase, gain = state_phases(driven, settings)
        move = measure.wrap_deg(phase - reference_phase)
        relative = measure.wrap_deg(move - move[0])
        row = {"power_dbm": power, "emf": design.source_emf(power), "worst_change": driven.worst_change,
               "phase_rms": [measure.rms_phase_error(phase[:, k]) for k in range(len(FREQUENCIES))],
               "gain_rms": [measure.rms_gain_error(gain[:, k]) for k in range(len(FREQUENCIES))],
               "state_move": move.T.tolist(), "state_move_relative": relative.T.tolist(),
               "largest_unit_voltage": largest_spans(fitted, law, settings, power)}

        # Calibrate again at this drive for comparison
        driven.detector = model.Detector()
        found_90, found_270, error_again = driven.search()
        again, _ = state_phases(driven, driven.state_codes(found_90, found_270))
        row.update({"code_90_again": found_90, "code_270_again": found_270, "cal_error_again": error_again,
                    "phase_rms_again": [measure.rms_phase_error(again[:, k]) for k in range(len(FREQUENCIES))]})
        rows.append(row)
        say(f"{power:4d} dBm: phase_rms " + " ".join(f"{value:.2f}" for value in row["phase_rms"])
            + " deg, gain_rms " + " ".join(f"{value:.3f}" for value in row["gain_rms"])
            + f" dB at 2.3 2.4 2.5 GHz; units up to {1e3 * row['largest_unit_voltage'][0]:.0f} and "
            f"{1e3 * row['largest_unit_voltage'][1]:.0f} mV; last change {driven.worst_change:.1e}")
        say("      state phase move at 2.4 GHz (deg): " + " ".join(f"{value:+.2f}" for value in move[:, centre]))
        say(f"      calibrated again at this drive: codes {found_90} {found_270}, phase_rms "
            + " ".join(f"{value:.2f}" for value in row["phase_rms_again"]) + " deg")

    # Summarise the largest moves from -25 dBm
    summary = {}
    for key in ("state_move", "state_move_relative"):
        moves = np.array([row[key] for row in rows])
        summary[key] = {f"{frequency / 1e9:.1f}": float(np.max(np.abs(moves[:, k]))) for k, frequency in
                        enumerate(FREQUENCIES)}
    for name, label in (("state_move", "of a state"), ("state_move_relative", "of a state relative to state 0")):
        say(f"largest phase move {label} from {POWERS_DBM[0]} to {POWERS_DBM[-1]} dBm against {design.DRIVE_DBM:.0f} "
            "dBm: " + ", ".join(f"{value:.3f} deg at {frequency} GHz" for frequency, value in summary[name].items()))
    return {"corner": CORNER, "core": "extracted",
            "calibration_dbm": design.DRIVE_DBM, "code_90": code_90, "code_270": code_270, "cal_error": cal_error,
            "settings": settings, "frequencies": FREQUENCIES, "small_signal": small, "rows": rows,
            "largest_move": summary}


# Whole-core check
def core_runs(env, settings):
    """Output phase and gain of the check states at each check drive, from the transistors.

    The decks take the same cells as the model, so the extracted inductor core.
    """
    vdd = corners.CORNERS[CORNER]["vdd"]
    decks = []
    for power in CHECK_DBM:
        source = [f"vrf src 0 dc 0 sin(0 {design.source_emf(power):.6g} {design.FREQUENCY})", "rsrc src rf_in 50",
                  "cblock rf_out load 100p", "rload load 0 50"]
        deck = core_deck(env, f"* model drive check at {power} dBm", vdd, source, method=METHOD)
        for state in CHECK_STATES:
            deck += set_code(settings[state][0], 0, vdd)
            deck += [f"tran {STEP:.3g} {CORE_STOP} 0 {STEP:.3g}", f"wrdata core_{-power}_{state}.txt v(load)",
                     "destroy all"]
        decks.append(deck + [".endc"])
    say(f"whole-core transients: {len(CHECK_STATES)} states at {', '.join(str(p) for p in CHECK_DBM)} dBm")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        list(pool.map(lambda job: run(decks[job], FOLDER, f"core_{-CHECK_DBM[job]}"), range(len(CHECK_DBM))))
    phases, gains = np.zeros((len(CHECK_DBM), len(CHECK_STATES))), np.zeros((len(CHECK_DBM), len(CHECK_STATES)))
    for row, power in enumerate(CHECK_DBM):
        for column, state in enumerate(CHECK_STATES):
            time_points, (out,) = read_table(FOLDER / f"core_{-power}_{state}.txt", 1)
            amplitude, phase = measure.fourier(time_points, out, design.FREQUENCY, *CORE_WINDOW)
            if amplitude <= 0:
                raise BenchError(f"no output tone at {power} dBm in state {state}")
            phases[row, column], gains[row, column] = phase, 20 * math.log10(amplitude / (design.source_emf(power) / 2))
    return phases, gains


def model_runs(fitted, law, settings):
    phases, gains = np.zeros((len(CHECK_DBM), len(CHECK_STATES))), np.zeros((len(CHECK_DBM), len(CHECK_STATES)))
    for row, power in enumerate(CHECK_DBM):
        driven = fitted.at_drive(law, design.source_emf(power))
        s21 = driven.s21([settings[state][0] for state in CHECK_STATES], [0] * len(CHECK_STATES), [design.FREQUENCY])
        phases[row], gains[row] = np.degrees(np.angle(s21[:, 0])), 20 * np.log10(np.abs(s21[:, 0]))
    return phases, gains


def check(env, fitted, law, settings):
    """Phase of each check state relative to state 0 and its move from -25 dBm, transistors beside the model."""
    start = time.time()
    results = {"transistors": core_runs(env, settings), "model": model_runs(fitted, law, settings)}
    say(f"whole-core transients took {time.time() - start:.0f} s")
    centre = CHECK_DBM.index(design.DRIVE_DBM)
    table = {"powers_dbm": CHECK_DBM, "states": CHECK_STATES, "codes": [settings[s][0] for s in CHECK_STATES]}
    for source, (phases, gains) in results.items():
        relative = measure.wrap_deg(phases - phases[:, :1])
        table[source] = {"relative_phase": relative.tolist(),
                         "move": measure.wrap_deg(relative - relative[centre]).tolist(),
                         "own_move": measure.wrap_deg(phases - phases[centre]).tolist(),
                         "gain_db": gains.tolist(), "gain_move_db": (gains - gains[centre]).tolist()}
    say(f"at {', '.join(str(p) for p in CHECK_DBM)} dBm: phase relative to state 0, its move from "
        f"{design.DRIVE_DBM:.0f} dBm, the state's own phase move and its gain move")
    for column, state in enumerate(CHECK_STATES):
        for source in results:

            def values(key, form):
                return " ".join(format(table[source][key][row][column], form) for row in range(len(CHECK_DBM)))

            say(f"state {state} code {table['codes'][column]} {source:11s}: {values('relative_phase', '8.3f')} deg, "
                f"move {values('move', '+.3f')} deg, own move {values('own_move', '+.3f')} deg, "
                f"gain move {values('gain_move_db', '+.3f')} dB")
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistors", action="store_true",
                        help="also run whole-core transients at -35, -25 and -16 dBm and compare them with the model")
    arguments = parser.parse_args()
    start = time.time()
    if not corners.EXTRACTED.exists():
        raise BenchError("no extracted inductor core: run make extracted first")
    say(f"corner {CORNER}, inductor core from {corners.EXTRACTED.relative_to(ROOT)}")

    fitted, blocks_path = small_signal()
    env = corners.prepare(FOLDER, CORNER)
    law = drive_law(env, fitted, blocks_path)
    print_law(law)
    result = record(fitted, law)
    if arguments.transistors:
        result["check"] = check(env, fitted, law, result["settings"])

    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(json.dumps(result, indent=1))
    say(f"wrote {RECORD.relative_to(ROOT)} in {time.time() - start:.0f} s")


if __name__ == "__main__":
    guarded("model_drive", main)
