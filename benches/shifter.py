#!/usr/bin/env python3
"""Whole phase shifter: calibration from reset, sixteen states at real drive, then S-parameters."""

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fenbeam import blocks, corners, design, measure, model  # noqa: E402
from fenbeam.bench import (CORE_PINS, NETWORK, SP_PORTS, BenchError, core_deck, core_wrapper, echoed, environment,  # noqa: E402
                           guarded, preamble, read_table, run, set_code)

POINTS = 21

# Reset release
# The logic samples rst_n on its own clock, the clk pin delayed 2 to 5 ns, so the release is placed
# 0.1 ns after the logic's edge that follows RESET_EDGE. Calibration then waits the longest for its
# first clock edge, which is the case the cal_time row must hold.
RESET_EDGE = 50e-9
AFTER_LOGIC_EDGE = 0.1e-9
LOGIC_CLOCKS = 19

# Integration of every transient that measures phase
# The network's phase error falls as the square of the step, and trapezoidal integration at a step is
# as close as gear at half of it. 7 ps is the coarsest trapezoidal step that keeps the network within
# 0.2 deg of AC at both calibration codes at tt and ff_cold (make step-convergence).
METHOD = "trap"
STEP = 7e-12
RELTOL = "1e-3"

# State transients at the logic's codes
# Each starts at the previous state's setting and steps the code and invert pins at CODE_STEP.
STATE_STOP = 25e-9
CODE_STEP = 1e-9
SETTLED = 12e-9
SLIDE = 5 / design.FREQUENCY
EDGE = 50e-12
PINS = ["invert"] + [f"code{bit}" for bit in range(7, -1, -1)]


def source():
    return [f"vrf src 0 dc 0 sin(0 {design.source_emf():.6g} {design.FREQUENCY})",
            f"rsrc src rf_in {design.SOURCE_OHM}", "cblock rf_out load 100p", "rload load 0 50"]


WEIGHT_NODES = [f"w{k}_{b}" for k in range(1, 8) for b in range(7, -1, -1)]
LOGIC_PINS = ("clk rst_n comp state3 state2 state1 state0 " + " ".join(WEIGHT_NODES)
              + " code7 code6 code5 code4 code3 code2 code1 code0 invert strobe cal_done cal_error")
LOGIC_EDGE = 100e-12
START = RESET_EDGE + (LOGIC_CLOCKS + 1) * design.CLOCK_PERIOD
WINDOW = design.CLOCK_PERIOD

# Read-back of the -270 degree code
# With a weight of 255 the state law gives code_90 + floor(255 (code_270 - code_90) / 256), which is
# exactly code_270 while code_270 lies below code_90, as its window keeps it. The replay shows it in
# one window after the sixteen states, in state 1 with weight_1 at 255.
READ_BACK_STATE = 1
READ_BACK_WEIGHT = 255
WINDOWS = 17


def logic_sources(vdd, release, step_states):
    """Clock, reset, weight pins and state pins.

    With step_states the state pins step a quarter clock after each edge from START through the sixteen
    states and the read-back window.
    """
    edge = LOGIC_EDGE
    state_pwl = {bit: ["0 0"] for bit in range(4)}
    windows = list(range(16)) + [READ_BACK_STATE] if step_states else []
    for index, state in enumerate(windows):
        at = START + index * WINDOW + design.CLOCK_PERIOD / 4
        for bit in range(4):
            level = vdd * ((state >> bit) & 1)
            state_pwl[bit] += [f"{at:.4e} {state_pwl[bit][-1].split()[1]}", f"{at + edge:.4e} {level}"]
    lines = [f"vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {design.CLOCK_PERIOD / 2 - edge} {design.CLOCK_PERIOD})",
             f"vrst rst_n 0 pwl(0 0 {release:.6e} 0 {release + edge:.6e} {vdd})"]
    lines += [f"vstate{bit} state{bit} 0 pwl({' '.join(state_pwl[bit])})" for bit in range(4)]

    # Step the read-back state's weight with it
    at = START + (WINDOWS - 1) * WINDOW + design.CLOCK_PERIOD / 4
    for node, level in zip(WEIGHT_NODES, design.weight_bits()):
        pin, bit = (int(part) for part in node[1:].split("_"))
        if step_states and pin == READ_BACK_STATE:
            later = (READ_BACK_WEIGHT >> bit) & 1
            lines.append(f"vw_{node} {node} 0 pwl(0 {vdd * level} {at:.4e} {vdd * level} {at + edge:.4e} "
                         f"{vdd * later})")
        else:
            lines.append(f"vw_{node} {node} 0 {vdd * level}")
    return lines


def clock_delay(env, folder, vdd):
    """Delay of the logic's clock behind the clk pin at mid-rail, from the logic alone at this corner."""
    deck = preamble(env, "* shifter logic clock delay")
    deck += [f"vdd vdd 0 {vdd}", "vcomp comp 0 0"] + logic_sources(vdd, RESET_EDGE, step_states=False)
    deck += [f"XLOGIC {LOGIC_PINS} zero vdd 0 cal_logic_core", "czero zero 0 10f"]
    edge = round(RESET_EDGE / design.CLOCK_PERIOD) + 1
    deck += [".control", f"tran 20p {RESET_EDGE + 10e-9:.4e} 0 20p",
             f"meas tran delay trig v(clk) val={vdd / 2} rise={edge} targ v(xlogic.clk_late) val={vdd / 2} "
             f"rise={edge}", "echo \"clock_delay = $&delay\"", ".endc"]
    values = echoed(run(deck, folder, "clock_delay"))
    if "clock_delay" not in values:
        raise BenchError("no delay of the logic's clock")
    return values["clock_delay"]


def transient(env, folder, vdd, release):
    """Calibration from reset, whole circuit with the logic in d_cosim, at the converged step.

    The logic raises cal_done LOGIC_CLOCKS of its clock edges after the release, and the run ends 12 ns
    after that edge, where the pins hold the state-0 setting.
    """
    deck = preamble(env, "* shifter calibration", reltol=RELTOL, method=METHOD)
    deck += [f"vdd vdd 0 {vdd}"] + source() + logic_sources(vdd, release, step_states=False)
    deck += [f"XDUT rf_in rf_out {' '.join(LOGIC_PINS.split()[:2])} {' '.join(LOGIC_PINS.split()[3:])} vdd 0 "
             "phase_shifter"]
    saves = ["v(cal_done)", "v(cal_error)"] + [f"v({pin})" for pin in PINS]
    saves += [f"v({design.DRAW_PROBE})", "v(strobe)", "v(xdut.xcore.xdet.dc_p)", "v(xdut.xcore.xdet.dc_n)",
              "v(xdut.comp)"]
    deck += [f".save {' '.join(saves)}",
             f".tran {STEP:.4g} {release + LOGIC_CLOCKS * design.CLOCK_PERIOD + 12e-9:.4e} 0 {STEP:.4g}",
             ".control", "run", f"wrdata transient.txt {' '.join(saves)}", ".endc"]
    run(deck, folder, "transient")
    time, values = read_table(Path(folder) / "transient.txt", len(saves))
    names = ["done", "error"] + PINS + ["probe", "strobe", "dc_p", "dc_n", "comp"]
    return time, dict(zip(names, values))


def replay(env, folder, vdd, release, time, comp):
    """The logic alone, fed the comparator output of the calibration, then stepped through the states and the read-back.

    The comparator output enters the logic through a mid-rail bridge, so a source that crosses mid-rail
    at the same instants gives the logic the same decisions. Nothing analog is measured here, so the
    run takes a coarse step.
    """
    high = comp > vdd / 2
    crossings = time[1:][high[1:] != high[:-1]]
    level = vdd * float(high[0])
    points = [f"0 {level}"]
    for at in crossings:
        points += [f"{at - LOGIC_EDGE / 2:.6e} {level}", f"{at + LOGIC_EDGE / 2:.6e} {vdd - level}"]
        level = vdd - level
    deck = preamble(env, "* shifter logic replay")
    deck += [f"vdd vdd 0 {vdd}", f"vcomp comp 0 pwl({' '.join(points)})"]
    deck += logic_sources(vdd, release, step_states=True)
    deck += [f"XLOGIC {LOGIC_PINS} zero vdd 0 cal_logic_core", "czero zero 0 10f"]
    deck += [f"cpin_{pin} {pin} 0 10f" for pin in PINS]
    saves = ["v(cal_done)", "v(cal_error)"] + [f"v({pin})" for pin in PINS] + ["v(strobe)"]
    deck += [f".save {' '.join(saves)}", f".tran 50p {START + (WINDOWS + 1) * WINDOW:.4e} 0 50p",
             ".control", "run", f"wrdata replay.txt {' '.join(saves)}", ".endc"]
    run(deck, folder, "replay")
    replayed, values = read_table(Path(folder) / "replay.txt", len(saves))
    return replayed, dict(zip(["done", "error"] + PINS + ["strobe"], values))


def level_at(time, wave, at):
    return float(np.interp(at, time, wave))


def code_at(time, waves, at, vdd):
    return measure.code_from_levels([level_at(time, waves[f"code{b}"], at) for b in range(7, -1, -1)], vdd)


def calibration(time, waves, release, vdd):
    done = np.nonzero(waves["done"] > vdd / 2)[0]
    if done.size == 0:
        raise BenchError("cal_done never rose")
    done_at = time[done[0]]
    if level_at(time, waves["error"], done_at + 1e-9) > vdd / 2:
        print("shifter: cal_error is asserted", flush=True)
    return done_at - release


def strobe_edges(time, waves, release, cal_time, vdd):
    """Clock edges of the calibration at which the comparator was strobed.

    The strobe pin carries the raw clock gated by the logic's enable, so a strobe shows as a high
    level early in the clock's high half.
    """
    edges = []
    edge = math.ceil(release / design.CLOCK_PERIOD) * design.CLOCK_PERIOD
    while edge <= release + cal_time:
        if level_at(time, waves["strobe"], edge + design.CLOCK_PERIOD / 8) > vdd / 2:
            edges.append(edge)
        edge += design.CLOCK_PERIOD
    if len(edges) != 17:
        raise BenchError(f"the calibration made {len(edges)} comparator strobes, not 17")
    return edges


def check_replay(calibrated, replayed, release, edges, cal_time, vdd):
    """Fail unless the replayed logic tried the same codes at the same strobes and finished at the same clock."""
    tried = [[code_at(*run, edge - 0.5e-9, vdd) for edge in edges] for run in (calibrated, replayed)]
    if tried[0] != tried[1]:
        raise BenchError(f"the replayed logic tried {tried[1]}, the calibration {tried[0]}")
    again = calibration(*replayed, release, vdd)
    if abs(again - cal_time) > 1e-9 or strobe_edges(*replayed, release, again, vdd) != edges:
        raise BenchError(f"the replayed logic finished at {again * 1e9:.1f} ns, the calibration at "
                         f"{cal_time * 1e9:.1f} ns")


def pin_levels(time, waves, at, vdd):
    """Code and invert that the pins hold at a time."""
    return code_at(time, waves, at, vdd), int(level_at(time, waves["invert"], at) > vdd / 2)


def logic_codes(time, waves, start, window, vdd, windows=16):
    """The logic's setting in each window, and its latency from the state pins' step to the last pin that moves."""
    settings, latencies = [], []
    previous = pin_levels(time, waves, start + design.CLOCK_PERIOD / 4, vdd)
    for state in range(windows):
        step_at = start + state * window + design.CLOCK_PERIOD / 4
        settled_at = start + (state + 1) * window + 0.8 * window
        setting = pin_levels(time, waves, settled_at, vdd)
        moved = []
        for pin in PINS:
            inside = (time >= step_at) & (time <= settled_at)
            high = waves[pin][inside] > vdd / 2
            changes = np.nonzero(high[1:] != high[:-1])[0]
            if changes.size:
                moved.append(time[inside][changes[-1] + 1])
        latencies.append(max(moved) - step_at if moved else None)
        if setting != previous and not moved:
            raise BenchError(f"state {state}: the setting changed but no pin crossed mid-rail")
        settings.append(setting)
        previous = setting
    return settings, latencies


def state_deck(env, vdd, settings, before):
    """Transients of the analog core at each state's setting, stepped from the setting before it.

    The code and invert pins are driven through the logic's own output buffers, placed after the core
    so that a mismatch draw reaches the core's devices as in the whole circuit.
    """
    deck = preamble(env, "* shifter states", reltol=RELTOL, method=METHOD) + core_wrapper()
    deck += [f"vdd vdd 0 {vdd}", "vstrobe strobe 0 0", "vzero zero 0 0"] + source()
    deck += [f"XDUT {CORE_PINS} 0 core_wrapper"]
    deck += [f"v{pin} {pin}_a 0 pwl(0 0 {STATE_STOP:.4e} 0)" for pin in PINS]
    deck += [f"xbuf_{pin} {pin} {pin}_a vdd 0 sg13g2_buf_2" for pin in PINS]
    saves = ["v(load)", f"v({design.DRAW_PROBE})"] + [f"v({pin})" for pin in PINS]
    deck += [f".save {' '.join(saves)}", ".control"]
    for state, (setting, earlier) in enumerate(zip(settings, [before] + settings[:-1])):
        for pin in PINS:
            old, new = (bit_of(value, pin) * vdd for value in (earlier, setting))
            deck += [f"alter @v{pin}[pwl] = [ 0 {old} {CODE_STEP:.4e} {old} {CODE_STEP + EDGE:.4e} {new} "
                     f"{STATE_STOP:.4e} {new} ]"]
        deck += [f"tran {STEP:.4g} {STATE_STOP:.4e} 0 {STEP:.4g}", f"wrdata state{state}.txt {' '.join(saves)}",
                 "destroy all"]
    return deck + [".endc"], len(saves)


def bit_of(setting, pin):
    code, invert = setting
    return invert if pin == "invert" else (code >> int(pin[4:])) & 1


def switching_time(time, out, step_at, stop, final):
    """Time from a step until the phase stays within 1 degree of its final value, or None."""
    starts = np.arange(step_at, stop - SLIDE, SLIDE / 4)
    settled_from = None
    for begin in starts:
        _, phase = measure.fourier(time, out, design.FREQUENCY, begin, begin + SLIDE)
        if abs(measure.wrap_deg(phase - final)) > 1.0:
            settled_from = None
        elif settled_from is None:
            settled_from = begin
    return None if settled_from is None else settled_from - step_at


def state_phases(env, folder, vdd, settings, before, latencies):
    """Output phase of each state at real drive, its drift within the window and its switching time."""
    deck, columns = state_deck(env, vdd, settings, before)
    run(deck, folder, "states")
    phases, drift, switching, probes = [], [], [], []
    for state, setting in enumerate(settings):
        time, values = read_table(Path(folder) / f"state{state}.txt", columns)
        out, probe, pins = values[0], values[1], dict(zip(PINS, values[2:]))
        stop = time[-1]
        seen = pin_levels(time, pins, stop, vdd)
        if seen != setting:
            raise BenchError(f"state {state}: the pins hold {seen}, not the logic's {setting}")
        amplitude, phase = measure.fourier(time, out, design.FREQUENCY, stop - SETTLED, stop)
        if amplitude <= 0:
            raise BenchError(f"no tone at the output in state {state}")
        _, early = measure.fourier(time, out, design.FREQUENCY, stop - SETTLED, stop - SETTLED / 2)
        _, late = measure.fourier(time, out, design.FREQUENCY, stop - SETTLED / 2, stop)
        drift.append(abs(measure.wrap_deg(late - early)))
        settle = switching_time(time, out, CODE_STEP, stop, phase)
        if state and latencies[state] is not None and settle is not None:
            switching.append(latencies[state] + settle)
        elif state:
            switching.append(None)
        phases.append(phase)
        probes.append(float(np.mean(probe)))
    print(f"shifter: largest phase drift between the two halves of a state's last {SETTLED * 1e9:.0f} ns "
          f"{max(drift):.2f} deg", flush=True)
    settled = [value for value in switching if value is not None]
    unsettled = [state + 1 for state, value in enumerate(switching) if value is None]
    if unsettled:
        print(f"shifter: states {' '.join(map(str, unsettled))} have no switching time: their pins did not move "
              f"or their phase never stays within 1 deg of its final value", flush=True)
    if settled:
        print(f"shifter: switching time to within 1 deg of the final phase {max(settled) * 1e9:.1f} ns worst, "
              f"{np.median(settled) * 1e9:.1f} ns median over {len(settled)} steps (from the state pins' step: "
              "the logic's latency in the replay and the core's settling in the state transient)",
              flush=True)
    return phases, probes


def crossing_error(before, found, target):
    """Error of a search that ends on the first code past its target, less what its code step explains.

    The phase rises with the code, so the target should lie between the phase one code below the
    found code and the phase at it; the error is how far it lies outside that step, in degrees.
    """
    low = target + measure.wrap_deg(before - target)
    high = target + measure.wrap_deg(found - target)
    if low <= target <= high:
        return 0.0
    return low - target if low > target else high - target


def decisions(time, waves, edges, vdd):
    """Trial code and filtered detector output just ahead of every comparator strobe of the calibration.

    The first two strobes belong to the first muted trial, whose second edge stores the detector's
    offset. Eight decisions of the -90 degree search follow, then a muted trial at the found code that
    stores the offset again, then six decisions of the -270 degree search. Each value is taken less the
    filter output at the edge that stored the offset it sees.
    """
    trials = []
    for edge in edges:
        value = level_at(time, waves["dc_p"], edge - 0.2e-9) - level_at(time, waves["dc_n"], edge - 0.2e-9)
        trials.append((code_at(time, waves, edge - 0.5e-9, vdd), value))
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
    saved = {"laws": fitted.detector.laws, "fingerprint": corners.fingerprint()}
    (Path(folder) / "model_detector.json").write_text(json.dumps(saved))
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
                 f"let net = {NETWORK}",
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

    # Release reset just after the logic's clock edge
    delay = clock_delay(env, folder, vdd)
    release = RESET_EDGE + delay + AFTER_LOGIC_EDGE
    print(f"shifter: the logic's clock edge follows clk by {delay * 1e9:.3f} ns, and rst_n is released "
          f"{release * 1e9:.3f} ns into the run", flush=True)

    # Calibrate at the converged step
    sample = "_mismatch" in Path(env["SIGNOFF_HEADER"]).read_text()
    time, waves = transient(env, folder, vdd, release)
    cal_time = calibration(time, waves, release, vdd)
    edges = strobe_edges(time, waves, release, cal_time, vdd)
    last_trial = pin_levels(time, waves, release + cal_time - design.CLOCK_PERIOD / 2, vdd)
    first = pin_levels(time, waves, release + cal_time + 5e-9, vdd)
    print(f"cal_time_ns = {cal_time * 1e9:.3f}")

    # Read every state code and the -270 degree code from the logic, fed the calibration's decisions
    replayed = replay(env, folder, vdd, release, time, waves["comp"])
    check_replay((time, waves), replayed, release, edges, cal_time, vdd)
    codes, latencies = logic_codes(*replayed, START, WINDOW, vdd, windows=WINDOWS)
    code_90, code_270 = first[0], codes.pop()[0]
    latencies.pop()
    if codes[0] != first:
        raise BenchError(f"the replayed logic gives {codes[0]} in state 0, the calibration {first}")
    if code_270 > code_90:
        raise BenchError(f"the read-back gives {code_270}, above code_90 {code_90}, so it is not code_270")
    points = [(code_90, 0), (code_270, 0)] + [(max(code - 1, 0), 0) for code in (code_90, code_270)]
    print(f"shifter: code_90 {code_90}, code_270 {code_270}", flush=True)

    # Judge a mismatch sample's calibration points alone
    # Its rows are cal_time, cal_m90 and cal_m270, so the state transients and the band figures are
    # left out.
    if sample:
        print("shifter: mismatch sample, so the states and the phase model are not run; their rows are judged "
              "at the corners", flush=True)
        results, probe = small_signal(env, folder, vdd, points)
        same_draw(time, waves, release + cal_time, probe, [])
        calibration_points(results)
        return
    print("shifter: state codes " + " ".join(f"{c}{'i' if i else ''}" for c, i in codes), flush=True)

    # Step the core through the states at real drive
    phases, probes = state_phases(env, folder, vdd, codes, last_trial, latencies)
    print(f"function_rms_deg = {measure.rms_phase_error(phases):.4f}")
    for state, (phase, error) in enumerate(zip(phases, [0.0, *measure.phase_errors(phases)])):
        print(f"shifter: state {state:2d} code {codes[state][0]:3d} invert {codes[state][1]} "
              f"phase {measure.wrap_deg(phase - phases[0]):8.2f} error {error:6.2f}", flush=True)

    # Small signal at the codes the logic chose
    results, probe = small_signal(env, folder, vdd, codes + points)
    same_draw(time, waves, release + cal_time, probe, probes)
    states = results[:16]
    frequencies = states[0]["frequency"]
    phase_table = {f: [math.degrees(np.angle(s["s21"][i])) for s in states] for i, f in enumerate(frequencies)}
    gain_table = {f: [20 * math.log10(abs(s["s21"][i])) for s in states] for i, f in enumerate(frequencies)}
    phase_rms, phase_at = measure.worst_over_frequency(phase_table, measure.rms_phase_error)
    gain_rms, gain_at = measure.worst_over_frequency(gain_table, measure.rms_gain_error)
    s21_min = min(min(gains) for gains in gain_table.values())
    print(f"phase_rms_deg = {phase_rms:.4f}")
    print(f"gain_rms_db = {gain_rms:.4f}")
    print(f"s21_min_db = {s21_min:.4f}")
    print(f"shifter: worst phase at {phase_at / 1e9:.3f} GHz, worst gain at {gain_at / 1e9:.3f} GHz", flush=True)
    calibration_points(results[16:])

    # Fit the phase model at the corners only
    # The kit's mismatch draws follow the order of the instances, so the block decks of a mismatch
    # sample would not see the whole circuit's draw, and their operating points converge slowly there.
    predicted = phase_model(env, folder, vdd, decisions(time, waves, edges, vdd), frequencies)
    print(f"model: code_90 {predicted['code_90']}, code_270 {predicted['code_270']}, cal_error "
          f"{int(predicted['cal_error'])}; gain_rms {predicted['gain_rms']:.3f} dB, s21_min "
          f"{predicted['s21_min']:.2f} dB", flush=True)
    print(f"model_rms_deg = {predicted['phase_rms']:.4f}")
    print(f"model_agreement_deg = {abs(predicted['phase_rms'] - phase_rms):.4f}")


def same_draw(time, waves, done_at, probe, probes):
    """Fail unless every deck sees the mismatch draw of the calibration transient."""
    drawn = float(np.mean(waves["probe"][time > done_at - WINDOW]))
    print(f"shifter: mismatch probe {drawn:.6f} V in the calibration transient, {probe:.6f} V in the "
          "small-signal deck" + (f", {min(probes):.6f} to {max(probes):.6f} V in the state transients" if probes
                                 else ""), flush=True)
    delta = max(abs(value - probe) for value in [drawn, *probes])
    if delta > 1e-3:
        raise BenchError(f"the decks see different mismatch draws ({delta * 1e3:.2f} mV apart)")


def calibration_points(results):
    """Network phase at both calibration codes against its target, and each crossing beyond the code step.

    results holds the small-signal results at code_90, code_270 and one code below each.
    """
    found_90, found_270, below_90, below_270 = results
    print(f"cal_m90_error_deg = {abs(measure.wrap_deg(found_90['net'] + 90)):.4f}")
    print(f"cal_m270_error_deg = {abs(measure.wrap_deg(found_270['net'] + 270)):.4f}")
    for name, target, found, before in (("-90", -90, found_90, below_90), ("-270", -270, found_270, below_270)):
        left = crossing_error(before["net"], found["net"], target)
        print(f"shifter: {name} deg crossing error beyond the code step {left:+.2f} deg (network {before['net']:.2f} "
              f"deg one code below the found code, {found['net']:.2f} at it)", flush=True)


if __name__ == "__main__":
    guarded("shifter", main)
