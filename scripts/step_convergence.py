#!/usr/bin/env python3
"""Step convergence of the network's phase in a transient of the analog core."""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fenbeam import design, measure  # noqa: E402
from fenbeam.bench import NETWORK, BenchError, core_deck, echoed, read_table, run, set_code  # noqa: E402
from fenbeam.corners import CORNERS, prepare  # noqa: E402

OUT = ROOT / "build/convergence"
NODES = ["v(xdut.xcore.in_p)", "v(xdut.xcore.in_n)", "v(xdut.xcore.out_p)", "v(xdut.xcore.out_n)"]
TARGETS = (-90, -270)
STOP = 20e-9
SETTLED = (10e-9, 20e-9)

# The shifter transient's relative tolerance, so the record holds for its step
RELTOL = "1e-3"


def say(text):
    print(f"step_convergence: {text}", flush=True)


def source():
    return [f"vrf src 0 dc 0 ac 2 sin(0 {design.source_emf():.6g} {design.FREQUENCY})",
            f"rsrc src rf_in {design.SOURCE_OHM}", "cblock rf_out load 100p", "rload load 0 50"]


def ac_phases(env, folder, vdd, codes, name):
    """Network phase at 2.4 GHz at each code, unwrapped along the codes."""
    deck = core_deck(env, "* step convergence: network phase against code", vdd, source())
    for code in codes:
        deck += set_code(code, 0, vdd)
        deck += [f"ac lin 1 {design.FREQUENCY} {design.FREQUENCY}", f"let net = 180 / pi * ph({NETWORK})",
                 f"echo \"net{code} = $&net\"", "destroy all"]
    values = echoed(run(deck + [".endc"], folder, name))
    missing = [code for code in codes if f"net{code}" not in values]
    if missing:
        raise BenchError(f"AC sweep printed no phase at codes {missing[:5]}")
    return np.degrees(np.unwrap(np.radians([values[f"net{code}"] for code in codes])))


def calibration_codes(env, folder, vdd):
    """Code nearest each target in AC, from a coarse sweep refined around the crossings, with its phase.

    The phase is placed so that code 255 lies nearest -90 degrees; a target the network never
    reaches gives None.
    """
    coarse = list(range(0, 256, 8)) + [255]
    phase = ac_phases(env, folder, vdd, coarse, "ac_coarse")
    phase -= 360 * np.round((phase[-1] + 90) / 360)
    found = {}
    for target in TARGETS:
        above = np.nonzero(phase >= target)[0]
        if above.size == 0 or phase[0] > target:
            found[target] = None
            continue
        first = int(above[0])
        low, high = coarse[max(first - 1, 0)], coarse[first]
        fine = list(range(low, high + 1))
        fine_phase = ac_phases(env, folder, vdd, fine, f"ac_fine{-target}")
        fine_phase += 360 * np.round((phase[first] - fine_phase[fine.index(high)]) / 360)
        best = int(np.argmin(np.abs(fine_phase - target)))
        found[target] = (fine[best], float(fine_phase[best]))
    return found


def transient(env, folder, vdd, code, method, step):
    """Network phase out against in by Fourier over the settled part, and its move between the halves."""
    name = f"tran_{code}_{method}_{step * 1e12:g}ps"
    deck = core_deck(env, f"* step convergence: code {code}, {method}, {step * 1e12:g} ps", vdd, source(),
                     reltol=RELTOL, method=method)
    deck += set_code(code, 0, vdd)
    deck += [f"tran {step:.4g} {STOP:.4g} 0 {step:.4g}", f"wrdata {name}.txt {' '.join(NODES)}", ".endc"]
    started = time.time()
    run(deck, folder, name)
    seconds = time.time() - started
    points, (in_p, in_n, out_p, out_n) = read_table(Path(folder) / f"{name}.txt", 4)

    def network(start, stop):
        _, phase_in = measure.fourier(points, in_p - in_n, design.FREQUENCY, start, stop)
        _, phase_out = measure.fourier(points, out_p - out_n, design.FREQUENCY, start, stop)
        return measure.wrap_deg(phase_out - phase_in)

    middle = sum(SETTLED) / 2
    return {"phase": network(*SETTLED), "halves": measure.wrap_deg(network(middle, SETTLED[1])
                                                                  - network(SETTLED[0], middle)),
            "points": len(points), "seconds": seconds}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ff_cold"])
    parser.add_argument("--steps", nargs="+", type=float, default=[20, 10, 7, 6, 5, 2.5], help="maximum steps in ps")
    parser.add_argument("--methods", nargs="+", default=["gear", "trap"])
    parser.add_argument("--jobs", type=int, default=6)
    arguments = parser.parse_args()

    # Find each corner's calibration codes in AC
    settings, folders, envs = [], {}, {}
    for corner in arguments.corners:
        folders[corner] = OUT / corner
        envs[corner] = prepare(folders[corner], corner)
    say(f"AC sweeps of the network phase at {', '.join(arguments.corners)}")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        found = dict(zip(arguments.corners, pool.map(
            lambda corner: calibration_codes(envs[corner], folders[corner], CORNERS[corner]["vdd"]),
            arguments.corners)))
    ac = {}
    for corner in arguments.corners:
        for target in TARGETS:
            if found[corner][target] is None:
                say(f"{corner}: the network never reaches {target} deg, so that point is left out")
                continue
            code, phase = found[corner][target]
            settings.append((corner, target, code))
            ac[(corner, code)] = phase
            say(f"{corner}: code {code} for {target} deg, AC phase {phase:.3f} deg")

    # Run every step and method of every setting, one thread per ngspice run
    runs = [(corner, target, code, method, step * 1e-12) for corner, target, code in settings
            for method in arguments.methods for step in arguments.steps]
    say(f"{len(runs)} transients of {STOP * 1e9:.0f} ns, {arguments.jobs} at a time")

    def one(item):
        corner, target, code, method, step = item
        try:
            return transient(envs[corner], folders[corner], CORNERS[corner]["vdd"], code, method, step)
        except BenchError as error:
            say(f"{corner} code {code} {method} {step * 1e12:g} ps failed: {error}")
            return None

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(one, runs))

    # Tabulate against AC
    rows = []
    say("corner, target, code, method, step (ps): transient phase, less AC, move between halves, points, "
        "wall seconds")
    for (corner, target, code, method, step), result in zip(runs, results):
        row = {"corner": corner, "target": target, "code": code, "method": method, "step_ps": step * 1e12,
               "ac": ac[(corner, code)]}
        if result is None:
            row["failed"] = True
            say(f"{corner:8s} {target:5d} {code:4d} {method:5s} {step * 1e12:5.1f}: did not run through")
        else:
            error = measure.wrap_deg(result["phase"] - row["ac"])
            row.update(result, error=error, failed=False)
            say(f"{corner:8s} {target:5d} {code:4d} {method:5s} {step * 1e12:5.1f}: {result['phase']:9.3f} "
                f"{error:+7.3f} {result['halves']:+7.3f} {result['points']:7d} {result['seconds']:6.0f}")
        rows.append(row)

    # Pick the coarsest step of each method that holds 0.2 deg at every setting
    for method in arguments.methods:
        good = [step for step in sorted(arguments.steps, reverse=True)
                if all(not row["failed"] and abs(row["error"]) <= 0.2 for row in rows
                       if row["method"] == method and row["step_ps"] == step)]
        say(f"{method}: " + (f"{good[0]:g} ps is the coarsest step within 0.2 deg of AC at every setting"
                             if good else "no step within 0.2 deg of AC at every setting"))
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "convergence.json").write_text(json.dumps(rows, indent=1))
    say(f"wrote {(OUT / 'convergence.json').relative_to(ROOT)}")
    failed = [row for row in rows if row["failed"]]
    if failed:
        raise SystemExit(f"step_convergence: {len(failed)} transients did not run through")


if __name__ == "__main__":
    main()
