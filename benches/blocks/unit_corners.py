#!/usr/bin/env python3
"""Inductor unit at the network's calibration currents."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from fenbeam import corners  # noqa: E402
from fenbeam.bench import BenchError, echoed, guarded, preamble, read_table, run  # noqa: E402

FREQUENCY = 2.4e9
CURRENTS = [4e-6 * 1.25 ** k for k in range(22)]
UNIT = ROOT / "cells/inductor_unit.spice"
TARGETS = {"m90": -90.0, "m270": -270.0}

# Differential source of 2 V open circuit through R0 per side, AC-coupled so the units keep their own level
STIMULUS = ["vsp sp 0 dc 0 ac 1", "vsn sn 0 dc 0 ac -1", "rsp sp cp 120", "rsn sn cn 120",
            "csp cp in_p 10n", "csn cn in_n 10n", "rload out_p out_n 240"]


def unit_cell():
    """Port list, internal nodes and MOS devices of the unit's schematic."""
    text = UNIT.read_text()
    header = re.search(r"^\.subckt\s+inductor_unit\s+(.*)$", text, re.M)
    if not header:
        raise BenchError(f"no inductor_unit in {UNIT.name}")
    ports = header.group(1).split()
    devices = []
    for line in text.split("\n"):
        words = line.split(";")[0].split()
        if words and words[0].upper().startswith("X") and len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices.append((words[0].lower(), words[5]))
    if not devices:
        raise BenchError(f"no MOS devices in {UNIT.name}")
    return text, ports, devices


def probe_cell(text):
    """Copy of the unit with its internal nodes x and y brought out, for the common-mode loop."""
    probe = re.sub(r"^\.subckt\s+inductor_unit\s+(.*)$", r".subckt unit_probe \1 x y", text, flags=re.M)
    return re.sub(r"^\.ends\s+inductor_unit", ".ends unit_probe", probe, flags=re.M)


def pins(ports, names):
    """Instance nodes in the order of the unit's ports."""
    missing = [port for port in ports if port not in names]
    if missing:
        raise BenchError(f"the bench has no node for unit port {', '.join(missing)}")
    return " ".join(names[port] for port in ports)


def network(env, corner):
    """Network phase and gain at 2.4 GHz against the tuning current of each unit."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = preamble(env, f"* network against tuning current {corner}")
    lines += [f"vdd vdd 0 {vdd}", "itune itune 0 dc 10u", "xap in_p in_n out_p out_n itune vdd 0 allpass"]
    lines += STIMULUS + [".control"]
    for index, current in enumerate(CURRENTS):
        lines += [f"alter itune dc = {current:.4e}", "op", f"let supply = -i(vdd) / 4",
                  f"echo \"supply{index} = $&supply\"", f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                  "let net = (v(out_p) - v(out_n)) / (v(in_p) - v(in_n))",
                  "let netph = 180 / pi * ph(net)", "let gain = db((v(out_p) - v(out_n)) / (v(sp) - v(sn)))",
                  f"echo \"phase{index} = $&netph\"", f"echo \"gain{index} = $&gain\"", "destroy all"]
    values = echoed(run(lines + [".endc"], env["SIGNOFF_DIR"], "network"))
    missing = [k for k in range(len(CURRENTS)) if f"phase{k}" not in values or f"gain{k}" not in values]
    if missing:
        raise BenchError(f"network at {corner}: no values at points {missing[:5]}")
    phase = np.degrees(np.unwrap(np.radians([values[f"phase{k}"] for k in range(len(CURRENTS))])))
    phase -= 360 * np.round((phase[-1] + 90) / 360)
    return phase, [values[f"gain{k}"] for k in range(len(CURRENTS))]


def crossing(phase, target):
    """Tuning current where the phase, rising with current, passes the target; log-interpolated, None if never."""
    for k in range(1, len(CURRENTS)):
        if phase[k - 1] < target <= phase[k]:
            share = (target - phase[k - 1]) / (phase[k] - phase[k - 1])
            return float(np.exp(np.log(CURRENTS[k - 1]) + share * np.log(CURRENTS[k] / CURRENTS[k - 1])))
    return None


def lone_unit(env, corner, label, current, ports, devices, probe):
    """Two-port, common-mode loop, supply and saturation margins of one unit at one tuning current."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = preamble(env, f"* lone unit {corner} {label}") + [probe, f"vdd vdd 0 {vdd}"]

    # Z columns from current injected at a (copy 1) and at b (copy 2)
    for copy, port in ((1, "a"), (2, "b")):
        names = {"a": f"a{copy}", "b": f"b{copy}", "itail": f"t{copy}", "vdd": "vdd", "vss": "0"}
        lines += [f"it{copy} vdd t{copy} dc {current:.4e}", f"xu{copy} {pins(ports, names)} inductor_unit",
                  f"ij{copy} 0 {port}{copy} dc 0 ac 1"]

    # Common-mode injection at the ports (copy 3) and at the internal nodes (copy 4)
    for copy, nodes in ((3, ("a", "b")), (4, ("x", "y"))):
        names = {"a": f"a{copy}", "b": f"b{copy}", "itail": f"t{copy}", "vdd": "vdd", "vss": "0"}
        lines += [f"it{copy} vdd t{copy} dc {current:.4e}",
                  f"xu{copy} {pins(ports, names)} x{copy} y{copy} unit_probe"]
        lines += [f"ic{copy}{node} 0 {node}{copy} dc 0 ac 1" for node in nodes]

    lines += [".control", "op", "let supply = -i(vdd) / 4", "echo \"supply = $&supply\""]
    for name, model in devices:
        lines += [f"let m = @n.xu1.{name}.n{model}[vds] - @n.xu1.{name}.n{model}[vdss]",
                  f"echo \"margin_{name} = $&m\""]
    lines += ["ac dec 40 0.1G 40G", "wrdata zmatrix.txt v(a1) v(b1) v(a2) v(b2)",
              "ac lin 1 1Meg 1Meg",
              "let loop = real((v(x3) / v(a3)) * (v(a4) / v(x4)))", "echo \"loop = $&loop\""]
    values = echoed(run(lines + [".endc"], env["SIGNOFF_DIR"], f"unit_{label}"))
    for key in ["supply", "loop"] + [f"margin_{name}" for name, _ in devices]:
        if key not in values:
            raise BenchError(f"lone unit at {corner} {label}: no {key}")

    # Two-port figures from the Z matrix
    frequency, (z11, z21, z12, z22) = read_table(Path(env["SIGNOFF_DIR"]) / "zmatrix.txt", 4, True)
    omega = 2 * np.pi * frequency
    k = int(np.argmin(abs(frequency - FREQUENCY)))
    zab = z11 - z12 - z21 + z22
    mu = []
    for z in zip(z11, z12, z21, z22):
        matrix = np.array([[z[0], z[1]], [z[2], z[3]]])
        s = (matrix - 50 * np.eye(2)) @ np.linalg.inv(matrix + 50 * np.eye(2))
        delta = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
        mu.append((1 - abs(s[0, 0]) ** 2) / (abs(s[1, 1] - delta * np.conj(s[0, 0])) + abs(s[0, 1] * s[1, 0])))
    band = (frequency >= 0.1e9) & (frequency <= 10e9)
    worst = int(np.argmin(np.where(band, mu, np.inf)))
    admittance = np.linalg.inv(np.array([[z11[k], z12[k]], [z21[k], z22[k]]]))
    resonance = None
    for n in range(1, len(frequency)):
        if zab.imag[n - 1] > 0 >= zab.imag[n]:
            share = zab.imag[n - 1] / (zab.imag[n - 1] - zab.imag[n])
            resonance = frequency[n - 1] + share * (frequency[n] - frequency[n - 1])
            break
    margins = {name: values[f"margin_{name}"] for name, _ in devices}
    least = min(margins, key=margins.get)
    return {"itune_ua": current * 1e6, "supply_ma": values["supply"] * 1e3, "cm_loop_gain": values["loop"],
            "mu_min": float(mu[worst]), "mu_min_ghz": frequency[worst] / 1e9,
            "margin_mv": margins[least] * 1e3, "margin_device": least,
            "l_nh": zab.imag[k] / omega[k] * 1e9, "r_ohm": zab.real[k],
            "port_ff": (admittance[0, 0] + admittance[0, 1]).imag / omega[k] * 1e15,
            "resonance_ghz": resonance / 1e9 if resonance else float("nan")}


def corner_figures(corner):
    text, ports, devices = unit_cell()
    probe = probe_cell(text)
    env = corners.prepare(ROOT / "build/blocks/unit_corners" / corner, corner, extracted=False)
    print(f"unit_corners: network sweep at {corner}", flush=True)
    phase, gain = network(env, corner)
    rows = {}
    for label, target in TARGETS.items():
        current = crossing(phase, target)
        if current is None:
            print(f"unit_corners: {corner} {label} not reached between {CURRENTS[0] * 1e6:.0f} and "
                  f"{CURRENTS[-1] * 1e6:.0f} uA (phase {phase[0]:.1f} to {phase[-1]:.1f} deg)", flush=True)
            continue
        rows[label] = lone_unit(env, corner, label, current, ports, devices, probe)
        rows[label]["network_gain_db"] = float(np.interp(np.log(current), np.log(CURRENTS), gain))
    return rows


def main():
    names = sys.argv[1:] or list(corners.CORNERS)
    table = {}
    for corner in names:
        table[corner] = corner_figures(corner)
        for label, row in table[corner].items():
            for key, value in row.items():
                text = value if isinstance(value, str) else f"{value:.4g}"
                print(f"{corner}_{label}_{key} = {text}")
    if "tt" in table and "m90" in table["tt"]:
        for corner in names:
            if "m90" in table[corner]:
                for key in ("itune_ua", "supply_ma"):
                    spread = table[corner]["m90"][key] / table["tt"]["m90"][key]
                    print(f"{corner}_m90_{key.split('_')[0]}_over_tt = {spread:.3g}")
    missing = [f"{corner} {label}" for corner in names for label in TARGETS if label not in table[corner]]
    if missing:
        raise BenchError(f"calibration points not reached: {', '.join(missing)}")


if __name__ == "__main__":
    guarded("unit_corners", main)
