#!/usr/bin/env python3
"""Whole phase shifter: calibration from reset, sixteen states at real drive, then S-parameters."""

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fenbeam import blocks, design, measure, model  # noqa: E402
from fenbeam.bench import (SP_PORTS, BenchError, core_deck, echoed, environment, guarded, preamble,  # noqa: E402
                           read_table, run, set_code)

RELEASE = 50e-9
CAL_CLOCKS = 20
STATE_CLOCKS = 2
SETTLED = 12e-9
SLIDE = 5 / design.FREQUENCY
POINTS = 21


def transient(env, folder, vdd):
    weights = design.weight_bits()
    weight_nodes = [f"w{k}_{b}" for k in range(1, 8) for b in range(7, -1, -1)]
    start = RELEASE + CAL_CLOCKS * design.CLOCK_PERIOD
    window = STATE_CLOCKS * design.CLOCK_PERIOD
    stop = start + 16 * window
    edge = 100e-12

    # State pins step a quarter clock after a rising edge
    state_pwl = {bit: ["0 0"] for bit in range(4)}
    for state in range(16):
        at = start + state * window + design.CLOCK_PERIOD / 4
        for bit in range(4):
            level = vdd * ((state >> bit) & 1)
            state_pwl[bit] += [f"{at:.4e} {state_pwl[bit][-1].split()[1]}", f"{at + edge:.4e} {level}"]

    # A relative tolerance of 1e-3 halves the time points; phases are compared between states of one run
    deck = preamble(env, "* shifter transient", reltol="1e-3")
    deck += [f"vdd vdd 0 {vdd}",
             f"vrf src 0 dc 0 sin(0 {design.source_emf():.6g} {design.FREQUENCY})",
             f"rsrc src rf_in {design.SOURCE_OHM}",
             "cblock rf_out load 100p", "rload load 0 50",
             f"vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {design.CLOCK_PERIOD / 2 - edge} {design.CLOCK_PERIOD})",
             f"vrst rst_n 0 pwl(0 0 {RELEASE} 0 {RELEASE + edge} {vdd})"]
    deck += [f"vstate{bit} state{bit} 0 pwl({' '.join(state_pwl[bit])})" for bit in range(4)]
    deck += [f"vw_{node} {node} 0 {vdd * level}" for node, level in zip(weight_nodes, weights)]
    deck += ["XDUT rf_in rf_out clk rst_n state3 state2 state1 state0 " + " ".join(weight_nodes)
             + " code7 code6 code5 code4 code3 code2 code1 code0 invert strobe cal_done cal_error vdd 0 phase_shifter"]
    saves = ["v(load)", "v(cal_done)", "v(cal_error)", "v(invert)"] + [f"v(code{b})" for b in range(7, -1, -1)]
    saves += [f"v({design.DRAW_PROBE})", "v(strobe)", "v(xdut.xcore.xdet.dc_p)", "v(xdut.xcore.xdet.dc_n)"]
    deck += [f".save {' '.join(saves)}",
             f".tran 20p {stop:.4e} 0 20p",
             ".control", "run", f"wrdata transient.txt {' '.join(saves)}", ".endc"]
    run(deck, folder, "transient")
    time, values = read_table(Path(folder) / "transient.txt", len(saves))
    names = ["out", "done", "error", "invert"] + [f"code{b}" for b in range(7, -1, -1)]
    names += ["probe", "strobe", "dc_p", "dc_n"]
    return time, dict(zip(names, values)), start, window


def level_at(time, wave, at):
    return float(np.interp(at, time, wave))


def code_at(time, waves, at, vdd):
    return measure.code_from_levels([level_at(time, waves[f"code{b}"], at) for b in range(7, -1, -1)], vdd)


def calibration(time, waves, start, vdd):
    done = np.nonzero(waves["done"] > vdd / 2)[0]
    if done.size == 0:
        raise BenchError("cal_done never rose")
    done_at = time[done[0]]
    if level_at(time, waves["error"], start) > vdd / 2:
        print("shifter: cal_error is asserted", flush=True)
    return done_at - RELEASE


def switching_time(time, out, step_at, stop, final):
    """Time from the state pins' step until the phase stays within 1 degree of its final value, or None."""
    starts = np.arange(step_at, stop - SLIDE, SLIDE / 4)
    settled_from = None
    for begin in starts:
        _, phase = measure.fourier(time, out, design.FREQUENCY, begin, begin + SLIDE)
        if abs(measure.wrap_deg(phase - final)) > 1.0:
            settled_from = None
        elif settled_from is None:
            settled_from = begin
    return None if settled_from is None else settled_from - step_at


def state_phases(time, waves, start, window, vdd):
    phases, codes, drift, switching = [], [], [], []
    for state in range(16):
        stop = start + (state + 1) * window - 1e-9
        amplitude, phase = measure.fourier(time, waves["out"], design.FREQUENCY, stop - SETTLED, stop)
        if amplitude <= 0:
            raise BenchError(f"no tone at the output in state {state}")
        _, early = measure.fourier(time, waves["out"], design.FREQUENCY, stop - SETTLED, stop - SETTLED / 2)
        _, late = measure.fourier(time, waves["out"], design.FREQUENCY, stop - SETTLED / 2, stop)
        drift.append(abs(measure.wrap_deg(late - early)))
        if state:
            step_at = start + state * window + design.CLOCK_PERIOD / 4
            switching.append(switching_time(time, waves["out"], step_at, stop, phase))
        phases.append(phase)
        codes.append((code_at(time, waves, stop, vdd), int(level_at(time, waves["invert"], stop) > vdd / 2)))
    print(f"shifter: largest phase drift between the two halves of a window {max(drift):.2f} deg", flush=True)
    settled = [value for value in switching if value is not None]
    unsettled = [state + 1 for state, value in enumerate(switching) if value is None]
    if unsettled:
        print(f"shifter: the phase of states {' '.join(map(str, unsettled))} never stays within 1 deg of its "
              "final value inside the window, so no switching time is given for them", flush=True)
    if settled:
        print(f"shifter: switching time to within 1 deg of the final phase {max(settled) * 1e9:.1f} ns worst, "
              f"{np.median(settled) * 1e9:.1f} ns median over {len(settled)} steps (from the state pins' step, "
              "logic clock included)", flush=True)
    return phases, codes


def decisions(time, waves, cal_time, vdd):
    """Trial code and filtered detector output just ahead of every comparator strobe of the calibration.

    The strobe pin carries the raw clock gated by the logic's enable, so a strobe shows as a high
    level early in the clock's high half. The first two strobes belong to the first muted trial, whose
    second edge stores the detector's offset. Eight decisions of the -90 degree search follow, then a
    muted trial at the found code that stores the offset again, then six decisions of the -270 degree
    search. Each value is taken less the filter output at the edge that stored the offset it sees.
    """
    trials = []
    edge = math.ceil(RELEASE / design.CLOCK_PERIOD) * design.CLOCK_PERIOD
    while edge <= RELEASE + cal_time:
        if level_at(time, waves["strobe"], edge + design.CLOCK_PERIOD / 8) > vdd / 2:
            value = level_at(time, waves["dc_p"], edge - 0.2e-9) - level_at(time, waves["dc_n"], edge - 0.2e-9)
            trials.append((code_at(time, waves, edge - 0.5e-9, vdd), value))
        edge += design.CLOCK_PERIOD
    if len(trials) != 17:
        raise BenchError(f"the calibration made {len(trials)} comparator strobes, not 17")
    stored = (trials[1][1], trials[10][1])
    print(f"shifter: stored detector offset {stored[0] * 1e3:.2f} and {stored[1] * 1e3:.2f} mV at the filter",
          flush=True)
    return ([(0, code, value - stored[0]) for code, value in trials[2:10]]
            + [(1, code, value - stored[1]) for code, value in trials[11:]])


def phase_model(env, folder, vdd, trials, frequencies):
    """Fit the model from block simulations at this corner and predict the calibrated phase error."""
    raw = blocks.characterise(env, folder, vdd)
    blocks.save(raw, Path(folder) / "model_blocks.json")
    fitted = model.from_blocks(raw, float(env["SIGNOFF_TEMP"]))
    fitted.detector = model.fit_detector(fitted, trials)
    (Path(folder) / "model_detector.json").write_text(json.dumps(fitted.detector.laws))
    offsets = model.crossing_offsets(fitted)
    shown = " and ".join("none" if value is None else f"{value:.2f}" for value in offsets)
    print(f"model: detector crossings {shown} deg from -90 and -270 in the model's network", flush=True)
    return fitted.predict(frequencies)


def small_signal(env, folder, vdd, settings):
    """S-parameters of the analog part at fixed codes, and the network's own phase at 2.4 GHz."""
    deck = core_deck(env, "* shifter small signal", vdd, SP_PORTS)
    deck += ["op", f"let probe = v({design.DRAW_PROBE})", "echo \"probe = $&probe\""]
    for index, (code, invert) in enumerate(settings):
        deck += set_code(code, invert, vdd)
        deck += [f"sp lin {POINTS} {design.BAND[0]} {design.BAND[1]}",
                 f"wrdata sp{index}.txt S_2_1 S_1_1",
                 f"ac lin 1 {design.FREQUENCY} {design.FREQUENCY}",
                 "let net = (v(xdut.xcore.out_p) - v(xdut.xcore.out_n)) / (v(xdut.xcore.in_p) - v(xdut.xcore.in_n))",
                 "let netph = 180 / pi * ph(net)", f"echo \"net{index} = $&netph\"", "destroy all"]
    deck += [".endc"]
    values = echoed(run(deck, folder, "small_signal"))
    results = []
    for index in range(len(settings)):
        frequency, (s21, s11) = read_table(Path(folder) / f"sp{index}.txt", 2, complex_values=True, rows=POINTS)
        if f"net{index}" not in values:
            raise BenchError(f"no network phase for setting {index}")
        results.append({"frequency": frequency, "s21": s21, "s11": s11, "net": values[f"net{index}"]})
    if "probe" not in values:
        raise BenchError("no mismatch probe in the small-signal deck")
    return results, values["probe"]


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    logic = ROOT / "build/rtl/cal_logic.vvp"
    if not logic.exists():
        raise BenchError("build/rtl/cal_logic.vvp is missing: run make logic")
    link = folder / "cal_logic.vvp"
    if link.exists() or link.is_symlink():
        link.unlink()
    link.symlink_to(logic)

    # Calibrate and step the states at real drive
    time, waves, start, window = transient(env, folder, vdd)
    cal_time = calibration(time, waves, start, vdd)
    phases, codes = state_phases(time, waves, start, window, vdd)
    code_90 = codes[0][0]
    code_270 = code_at(time, waves, RELEASE + cal_time - design.CLOCK_PERIOD / 2, vdd)
    print(f"shifter: code_90 {code_90}, code_270 {code_270}", flush=True)
    print("shifter: state codes " + " ".join(f"{c}{'i' if i else ''}" for c, i in codes), flush=True)
    print(f"cal_time_ns = {cal_time * 1e9:.3f}")
    print(f"function_rms_deg = {measure.rms_phase_error(phases):.4f}")
    for state, (phase, error) in enumerate(zip(phases, [0.0, *measure.phase_errors(phases)])):
        print(f"shifter: state {state:2d} code {codes[state][0]:3d} invert {codes[state][1]} "
              f"phase {measure.wrap_deg(phase - phases[0]):8.2f} error {error:6.2f}", flush=True)

    # Small signal at the codes the logic chose
    results, probe = small_signal(env, folder, vdd, codes + [(code_90, 0), (code_270, 0)])
    drawn = float(np.mean(waves["probe"][time > start]))
    delta = abs(drawn - probe)
    print(f"shifter: mismatch probe {drawn:.6f} V in the transient, {probe:.6f} V in the small-signal deck")
    if delta > 1e-3:
        raise BenchError(f"the decks see different mismatch draws ({delta * 1e3:.2f} mV apart)")
    states = results[:16]
    frequencies = states[0]["frequency"]
    phase_table = {f: [math.degrees(np.angle(s["s21"][i])) for s in states] for i, f in enumerate(frequencies)}
    gain_table = {f: [20 * math.log10(abs(s["s21"][i])) for s in states] for i, f in enumerate(frequencies)}
    phase_rms, phase_at = measure.worst_over_frequency(phase_table, measure.rms_phase_error)
    gain_rms, gain_at = measure.worst_over_frequency(gain_table, measure.rms_gain_error)
    s21_min = min(min(gains) for gains in gain_table.values())
    cal_m90 = abs(measure.wrap_deg(results[16]["net"] + 90))
    cal_m270 = abs(measure.wrap_deg(results[17]["net"] + 270))
    print(f"phase_rms_deg = {phase_rms:.4f}")
    print(f"gain_rms_db = {gain_rms:.4f}")
    print(f"s21_min_db = {s21_min:.4f}")
    print(f"cal_m90_error_deg = {cal_m90:.4f}")
    print(f"cal_m270_error_deg = {cal_m270:.4f}")
    print(f"shifter: worst phase at {phase_at / 1e9:.3f} GHz, worst gain at {gain_at / 1e9:.3f} GHz; "
          f"network phase {results[16]['net']:.2f} and {results[17]['net']:.2f} deg at the calibration codes")

    # Fit the phase model at the corners only
    # The kit's mismatch draws follow the order of the instances, so the block decks of a mismatch
    # sample would not see the whole circuit's draw, and their operating points converge slowly there.
    trials = decisions(time, waves, cal_time, vdd)
    if "_mismatch" in Path(env["SIGNOFF_HEADER"]).read_text():
        print("shifter: mismatch sample, so the phase model is not fitted; its rows are judged at the corners",
              flush=True)
        return
    predicted = phase_model(env, folder, vdd, trials, frequencies)
    print(f"model: code_90 {predicted['code_90']}, code_270 {predicted['code_270']}, cal_error "
          f"{int(predicted['cal_error'])}; gain_rms {predicted['gain_rms']:.3f} dB, s21_min "
          f"{predicted['s21_min']:.2f} dB", flush=True)
    print(f"model_rms_deg = {predicted['phase_rms']:.4f}")
    print(f"model_agreement_deg = {abs(predicted['phase_rms'] - phase_rms):.4f}")


if __name__ == "__main__":
    guarded("shifter", main)
