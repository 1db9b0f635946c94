#!/usr/bin/env python3
"""Input 1 dB compression point of the reference state at 2.4 GHz."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from fenbeam import design, measure  # noqa: E402
from fenbeam.bench import BenchError, core_deck, environment, guarded, read_table, run, set_code  # noqa: E402

POWERS_DBM = list(range(-35, 1, 1))
STOP = 12e-9
WINDOW = (6e-9, 11.99e-9)


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    source = [f"vrf src 0 dc 0 sin(0 {design.source_emf(POWERS_DBM[0])} {design.FREQUENCY})",
              "rsrc src rf_in 50", "cblock rf_out load 100p", "rload load 0 50"]
    deck = core_deck(env, "* p1db", vdd, source) + set_code(design.REFERENCE_CODE, 0, vdd)

    # Keep gear at 10 ps. Every gain is taken against -35 dBm at the same step, which puts
    # p1db_in_dbm 0.02 dB from gear at 5 ps, while the printed small-signal gain reads 0.12 dB low.
    for index, power in enumerate(POWERS_DBM):
        deck += [f"alter @vrf[sin] = [ 0 {design.source_emf(power):.6g} {design.FREQUENCY} ]",
                 f"tran 10p {STOP} 0 10p", f"wrdata out{index}.txt v(load)", "destroy all"]
    deck += [".endc"]
    run(deck, folder, "p1db")
    gains = []
    for index, power in enumerate(POWERS_DBM):
        time, (out,) = read_table(folder / f"out{index}.txt", 1)
        amplitude, _ = measure.fourier(time, out, design.FREQUENCY, *WINDOW)
        if amplitude <= 0:
            raise BenchError(f"no output tone at {power} dBm")
        gains.append(20 * math.log10(amplitude / (design.source_emf(power) / 2)))
    p1db = measure.compression_point(POWERS_DBM, gains)
    print(f"p1db: small-signal gain {gains[0]:.2f} dB at code {design.REFERENCE_CODE}")
    print(f"p1db_in_dbm = {p1db:.3f}")


if __name__ == "__main__":
    guarded("p1db", main)
