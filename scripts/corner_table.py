#!/usr/bin/env python3
"""Corner table: calibration codes, S21 weights, node budget and the network-alone figure."""

import csv
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fenbeam import corners, design, measure  # noqa: E402
from fenbeam.bench import NETWORK, BenchError, core_deck, echoed, preamble, run, set_code  # noqa: E402

STEP = 2
BAND_POINTS = 11
DAC_LEGS = [f"@n.xdut.xcore.xdac.xmw{bit}.nsg13_lv_nmos[ids]" for bit in range(8)]
DAC_LEGS += ["@n.xdut.xcore.xdac.xms8.nsg13_lv_nmos[ids]"]

# Source of 2 V open circuit and load of the core decks
STIMULUS = ["vrf src 0 dc 0 ac 2", "rsrc src rin 50", "cin rin rf_in 100p", "cblock rf_out load 100p",
            "rload load 0 50"]


def simulate(env, lines, name):
    """Run a deck in the corner's folder; a failed run raises."""
    return echoed(run(lines + [".endc"], env["SIGNOFF_DIR"], name))


def sweep(env, corner, codes=None):
    """Network phase, S21 and tuning current at 2.4 GHz against code (source of 2 V open circuit, so S21 = v(load))."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = core_deck(env, f"* corner sweep {corner}", vdd, STIMULUS)
    if codes is None:
        codes = list(range(0, 256, STEP)) + ([255] if 255 % STEP else [])
    for code in codes:
        lines += set_code(code, 0, vdd)
        lines += ["op", f"let itune = {' + '.join(DAC_LEGS)}", f"echo \"itune{code} = $&itune\"",
                  f"ac lin 1 {design.FREQUENCY} {design.FREQUENCY}", f"let net = {NETWORK}",
                  "let netph = 180 / pi * ph(net)", "let s21ph = 180 / pi * ph(v(load))", "let s21db = db(v(load))",
                  f"echo \"net{code} = $&netph\"", f"echo \"s21ph{code} = $&s21ph\"", f"echo \"s21db{code} = $&s21db\"",
                  "destroy all"]
    values = simulate(env, lines, "sweep")
    missing = [code for code in codes if f"net{code}" not in values or f"s21ph{code}" not in values]
    if missing:
        raise BenchError(f"sweep at {corner}: no values at codes {missing[:5]}")
    net = unwrap([values[f"net{code}"] for code in codes], -90)
    s21 = unwrap([values[f"s21ph{code}"] for code in codes], None)
    return {"codes": codes, "net": net.tolist(), "s21": s21.tolist(), "gain": [values[f"s21db{code}"] for code in codes],
            "itune": [abs(values[f"itune{code}"]) for code in codes]}


def unwrap(phases, anchor):
    """Unwrapped phase in degrees, the top code placed nearest the anchor."""
    phase = np.degrees(np.unwrap(np.radians(phases)))
    if anchor is not None:
        phase -= 360 * np.round((phase[-1] - anchor) / 360)
    return phase


def crossing(codes, phase, target):
    """Code where the phase, rising with code, passes the target, interpolated; None when it never does."""
    for index in range(1, len(codes)):
        if phase[index - 1] < target <= phase[index]:
            share = (target - phase[index - 1]) / (phase[index] - phase[index - 1])
            return codes[index - 1] + share * (codes[index] - codes[index - 1])
    return None


def s21_weights(table, code_90, code_270):
    """Weights w_1..w_7 from the S21 phase relative to its value at the -90 code."""
    reference = float(np.interp(code_90, table["codes"], table["s21"]))
    weights = []
    for step in range(1, 8):
        code = crossing(table["codes"], table["s21"], reference - 22.5 * step)
        weights.append(None if code is None else 256 * (code - code_90) / (code_270 - code_90))
    return weights


def state_codes(code_90, code_270, weights):
    """Sixteen (code, invert) settings of the state law from exact calibration codes."""
    base = [int(round(code_90))] + [int(round(code_90 + w * (code_270 - code_90) / 256)) for w in weights]
    base = [min(255, max(0, code)) for code in base]
    return [(code, 0) for code in base] + [(code, 1) for code in base]


def network_alone(env, corner, settings):
    """Band phase and gain RMS errors of the analog core at the given state settings."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = core_deck(env, f"* network alone {corner}", vdd, STIMULUS)
    for index, (code, invert) in enumerate(settings):
        lines += set_code(code, invert, vdd)
        lines += [f"ac lin {BAND_POINTS} {design.BAND[0]} {design.BAND[1]}"]
        for point in range(BAND_POINTS):
            lines += [f"let ph = 180 / pi * ph(v(load)[{point}])", f"let db = db(v(load)[{point}])",
                      f"echo \"ph{index}_{point} = $&ph\"", f"echo \"db{index}_{point} = $&db\""]
        lines += ["destroy all"]
    values = simulate(env, lines, "network_alone")
    phases, gains = {}, {}
    for point in range(BAND_POINTS):
        key = point
        try:
            phases[key] = [values[f"ph{index}_{point}"] for index in range(16)]
            gains[key] = [values[f"db{index}_{point}"] for index in range(16)]
        except KeyError as error:
            raise BenchError(f"network alone at {corner}: {error} missing") from error
    phase_rms, phase_at = measure.worst_over_frequency(phases, measure.rms_phase_error)
    gain_rms, _ = measure.worst_over_frequency(gains, measure.rms_gain_error)
    frequency = design.BAND[0] + phase_at * (design.BAND[1] - design.BAND[0]) / (BAND_POINTS - 1)
    worst_gain = min(min(row) for row in gains.values())
    return {"phase_rms": phase_rms, "phase_at_ghz": frequency / 1e9, "gain_rms": gain_rms, "s21_min": worst_gain}


def node_budget(env, corner, currents):
    """Capacitance at 2.4 GHz that each neighbour puts on the network's nodes, per side, in fF."""
    vdd = float(env["SIGNOFF_VDD"])
    omega = 2 * np.pi * design.FREQUENCY
    lines = preamble(env, f"* node budget {corner}")
    lines += [f"vdd vdd 0 {vdd}", "xbias vdd 0 nbal nbuf ndac nlo nrf nsp bias",
              "xdac nsp nsp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1",
              "xdd ndac ndac 0 0 sg13_lv_nmos w=2u l=0.5u ng=1",
              # balun output, rf_in terminated, out_n loaded by R0
              "rin bin 0 50", "xbal bin 0 bop bon vdd 0 nbal balun", "vbp bop 0 dc 0 ac 1", "rbn bon 0 120",
              # buffer input, in_n held by R0
              "xbuf fin_p fin_n fout vdd 0 nbuf buffer", "vfp fip 0 dc 0 ac 1", "cfp fip fin_p 100p",
              "cfn fin_n fnn 100p", "rfn fnn 0 120", "rfo fout 0 50",
              # detector tap, the other inputs held by R0
              "xdet dref_p dref_n dsig_p dsig_n 0 dcomp 0 vdd 0 nlo nrf detector", "vdp dp 0 dc 0 ac 1",
              "cdp dp dref_p 100p", "cdn dref_n dn 100p", "rdn dn 0 60", "csp dsig_p sp 100p", "rsp sp 0 60",
              "csn dsig_n sn 100p", "rsn sn 0 60",
              # series capacitor plates: bottom grounded, top grounded, bottom floating
              "xcapa cta 0 0 allpass_cap", "vcta cta 0 dc 0 ac 1",
              "xcapb 0 cbb 0 allpass_cap", "vcbb cbb 0 dc 0 ac 1",
              "xcapf ctf cbf 0 allpass_cap", "vctf ctf 0 dc 0 ac 1",
              # core ports, each pair driven alike so the inductances carry nothing
              "xcore itu ua ub ua2 ub2 um1 um2 um1 um2 vdd 0 inductor_core", "itu itu 0 dc 10u",
              "iua 0 ua dc 0 ac 1", "iub 0 ub dc 0 ac 1", "ium1 0 um1 dc 0 ac 1", "ium2 0 um2 dc 0 ac 1",
              "ca2 ua2 0 100p", "cb2 ub2 0 100p",
              ".control"]
    for label, current in currents.items():
        lines += [f"alter itu dc = {current:.4e}", "op", f"ac lin 1 {design.FREQUENCY} {design.FREQUENCY}",
                  f"let cunit = imag(1 / v(ua)) / {omega} * 1e15", f"echo \"unit_{label} = $&cunit\"",
                  f"let cmid = imag(1 / v(um1)) / {omega} * 1e15", f"echo \"midports_{label} = $&cmid\"",
                  f"let cbal = imag(-i(vbp)) / {omega} * 1e15", f"echo \"balun = $&cbal\"",
                  f"let cbuf = imag(-i(vfp)) / {omega} * 1e15", f"echo \"buffer = $&cbuf\"",
                  f"let cdet = imag(-i(vdp)) / {omega} * 1e15", f"echo \"detector = $&cdet\"",
                  f"let capa = imag(-i(vcta)) / {omega} * 1e15", f"echo \"cap_a = $&capa\"",
                  f"let capb = imag(-i(vcbb)) / {omega} * 1e15", f"echo \"cap_b = $&capb\"",
                  f"let capf = imag(-i(vctf)) / {omega} * 1e15", f"echo \"cap_f = $&capf\"",
                  "destroy all"]
    values = simulate(env, lines, "node_budget")
    missing = [key for key in ("balun", "buffer", "detector", "cap_a", "cap_b", "cap_f") if key not in values]
    if missing:
        raise BenchError(f"node budget at {corner}: no {', '.join(missing)}")
    budget = {key: values[key] for key in ("balun", "buffer", "detector")}

    # Separate C1 from its plates: a = C1 + top, b = C1 + bottom, f = top + C1 bottom / (C1 + bottom)
    series = np.sqrt(values["cap_b"] * (values["cap_a"] - values["cap_f"]))
    budget["c1"] = series
    budget["plate_top"] = values["cap_a"] - series
    budget["plate_bottom"] = values["cap_b"] - series
    for label in currents:
        budget[f"unit_{label}"] = values[f"unit_{label}"]
        budget[f"midports_{label}"] = values[f"midports_{label}"]
        share = {"in": budget[f"unit_{label}"] + budget["balun"] + budget["detector"] + budget["plate_top"],
                 "out": budget[f"unit_{label}"] + budget["buffer"] + budget["detector"] + budget["plate_top"],
                 "mid": budget[f"midports_{label}"] + 2 * budget["plate_bottom"]}
        for node, total in share.items():
            budget[f"{node}_{label}"] = total
            budget[f"{node}_{label}_per_c1"] = total / series
    return budget


def resonance(env, corner, current):
    """Self-resonance of a lone unit at a tuning current, from the zero of its port reactance."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = preamble(env, f"* unit resonance {corner}")
    lines += [f"vdd vdd 0 {vdd}", "xunit ua ub ut vdd 0 inductor_unit", f"itu vdd ut dc {current:.4e}",
              "iua 0 ua dc 0 ac 0.5", "iub 0 ub dc 0 ac -0.5", ".control", "op", "ac dec 100 1G 40G",
              "let zi = imag(v(ua) - v(ub))", "meas ac fres when zi=0 fall=1", "echo \"fres = $&fres\""]
    values = simulate(env, lines, "resonance")
    if "fres" not in values:
        raise BenchError(f"resonance at {corner}: no zero of the port reactance below 40 GHz")
    return values["fres"]


def corner_row(corner, folder, extracted):
    """Calibration codes, weights, node budget and the network-alone figure of one corner in its own folder."""
    env = corners.prepare(Path(folder) / corner, corner, extracted)
    print(f"corner_table: sweeping {corner}", flush=True)
    table = sweep(env, corner)
    codes = table["codes"]
    points = {target: crossing(codes, table["net"], target) for target in (-90, -180, -270)}
    row = {"corner": corner, "code_90": points[-90], "code_180": points[-180], "code_270": points[-270],
           "gain_min_db": round(min(table["gain"]), 2), "sweep": table}
    if points[-90] is None or points[-270] is None:
        print(f"corner_table: {corner} misses a calibration point", flush=True)
        return row
    itune = {"m90": float(np.interp(points[-90], codes, table["itune"])),
             "m270": float(np.interp(points[-270], codes, table["itune"]))}
    row["itune_90_ua"] = itune["m90"] * 1e6
    row["itune_270_ua"] = itune["m270"] * 1e6
    row["weights"] = s21_weights(table, points[-90], points[-270])
    net_weights = []
    for step in range(1, 8):
        code = crossing(codes, table["net"], -90 - 22.5 * step)
        net_weights.append(None if code is None else 256 * (code - points[-90]) / (points[-270] - points[-90]))
    row["net_weights"] = net_weights
    print(f"corner_table: {corner} network alone and node budget", flush=True)
    row["alone"] = network_alone(env, corner, state_codes(points[-90], points[-270], design.WEIGHTS))
    row["nodes"] = node_budget(env, corner, itune)
    row["resonance_270_ghz"] = resonance(env, corner, itune["m270"]) / 1e9
    return row


def main(out, names, extracted):
    if extracted:
        if not corners.EXTRACTED.exists():
            raise SystemExit("corner_table: no extracted core; run make extracted first")
        print(f"corner_table: inductor core from {corners.EXTRACTED.relative_to(ROOT)}", flush=True)
    out = Path(out)
    folder = out.parent / out.stem
    with ProcessPoolExecutor(max_workers=len(names)) as pool:
        rows = list(pool.map(corner_row, names, [folder] * len(names), [extracted] * len(names)))
    (out.with_suffix(".json")).write_text(json.dumps(rows, indent=1, default=float))
    fields = ["corner", "code_90", "code_180", "code_270", "itune_90_ua", "itune_270_ua", "gain_min_db",
              "resonance_270_ghz", "weights", "net_weights", "alone", "nodes"]
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (json.dumps(value, default=float) if isinstance(value, (list, dict)) else value)
                             for key, value in row.items()})
    for row in rows:
        shown = {key: value for key, value in row.items() if key != "sweep"}
        print(f"corner_table: {json.dumps(shown, default=lambda x: round(float(x), 3))}", flush=True)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    extracted = "--extracted" in arguments
    arguments = [argument for argument in arguments if argument != "--extracted"]
    unknown = [name for name in arguments[1:] if name not in corners.CORNERS and name not in corners.CROSSINGS]
    if unknown:
        raise SystemExit(f"corner_table: unknown corner {', '.join(unknown)}")
    main(arguments[0] if arguments else "build/tables/corner_table.csv", arguments[1:] or list(corners.CORNERS),
         extracted)
