#!/usr/bin/env python3
"""Input match and stability at every DAC code in both balun states."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from fenbeam import design, measure  # noqa: E402
from fenbeam.bench import (SP_PORTS, BenchError, core_deck, echoed, environment, guarded,  # noqa: E402
                           read_table, run, set_code)

BAND_POINTS = 5
WIDE_POINTS = 41
UNIT_PORTS = {"bridge_p": ("in_p", "out_p"), "bridge_n": ("in_n", "out_n"), "shunt": ("xap.mid_p", "xap.mid_n")}


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    deck = core_deck(env, "* sparam", vdd, SP_PORTS)
    settings = [(code, invert) for invert in (0, 1) for code in range(256)]
    for index, (code, invert) in enumerate(settings):
        deck += set_code(code, invert, vdd)
        deck += ["op"]
        for unit, (left, right) in UNIT_PORTS.items():
            deck += [f"let dc_{unit} = abs(v(xdut.xcore.{left}) - v(xdut.xcore.{right}))",
                     f"echo \"dc{index}_{unit} = $&dc_{unit}\""]
        deck += [f"sp lin {BAND_POINTS} {design.BAND[0]} {design.BAND[1]}", f"wrdata band{index}.txt S_1_1",
                 "sp dec 20 0.1G 10G", f"wrdata wide{index}.txt S_1_1 S_1_2 S_2_1 S_2_2", "destroy all"]
    deck += [".endc"]
    values = echoed(run(deck, folder, "sparam"))

    s11_worst, mu_worst, dc_worst = -1e9, 1e9, 0.0
    for index, (code, invert) in enumerate(settings):
        readings = [values.get(f"dc{index}_{unit}") for unit in UNIT_PORTS]
        if None in readings:
            raise BenchError(f"no DC reading at code {code}, invert {invert}")
        dc_worst = max(dc_worst, *readings)
        _, (s11,) = read_table(folder / f"band{index}.txt", 1, complex_values=True, rows=BAND_POINTS)
        s11_worst = max(s11_worst, float(np.max(20 * np.log10(np.abs(s11)))))
        _, (a, b, c, d) = read_table(folder / f"wide{index}.txt", 4, complex_values=True, rows=WIDE_POINTS)
        mu = measure.mu_factor(a, b, c, d)
        if float(np.min(mu)) < mu_worst:
            mu_worst, mu_at = float(np.min(mu)), (code, invert)
    print(f"s11_max_db = {s11_worst:.4f}")
    print(f"mu_min = {mu_worst:.4f}")
    print(f"unit_dc_max_mv = {dc_worst * 1e3:.4f}")
    print(f"sparam: least mu at code {mu_at[0]}, invert {mu_at[1]}")


if __name__ == "__main__":
    guarded("sparam", main)
