#!/usr/bin/env python3
"""Model check: the model's network against the transistor core at typical."""

import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fenbeam import blocks, corners, design, model  # noqa: E402
from fenbeam.bench import NETWORK, SP_PORTS, core_deck, echoed, run, set_code  # noqa: E402

CORNER = "tt"
CODES = [20, 40, 60, 90, 120, 150, 180, 210, 240]
LIMIT_DEG = 1.0


def main():
    vdd = corners.CORNERS[CORNER]["vdd"]
    with tempfile.TemporaryDirectory(prefix="model_check_") as scratch:
        folder = Path(scratch)

        # Take the schematic cells
        env = corners.prepare(folder, CORNER, extracted=False)

        # Fit the model from its block simulations
        print(f"model_check: block simulations at {CORNER}, schematic cells", flush=True)
        fitted = model.from_blocks(blocks.characterise(env, folder, vdd), corners.CORNERS[CORNER]["temp"])

        # Read the transistor network's phase at the same codes
        print("model_check: network phase of the transistor core", flush=True)
        deck = core_deck(env, "* model check", vdd, SP_PORTS)
        for code in CODES:
            deck += set_code(code, 0, vdd)
            deck += [f"ac lin 1 {design.FREQUENCY} {design.FREQUENCY}",
                     f"let net = {NETWORK}",
                     "let netph = 180 / pi * ph(net)", f"echo \"net{code} = $&netph\"", "destroy all"]
        values = echoed(run(deck + [".endc"], folder, "network"))
    missing = [code for code in CODES if f"net{code}" not in values]
    if missing:
        print(f"model_check: no transistor phase at codes {missing}", flush=True)
        sys.exit(1)

    # Compare, folding whole turns
    predicted, _, _ = fitted.network(np.arange(256))
    worst = 0.0
    for code in CODES:
        difference = (predicted[code] - values[f"net{code}"] + 180) % 360 - 180
        worst = max(worst, abs(difference))
        print(f"model_check: code {code:3d} model {predicted[code]:8.2f} transistors {values[f'net{code}']:8.2f} deg",
              flush=True)
    print(f"model_check: largest difference {worst:.2f} deg against {LIMIT_DEG}", flush=True)
    if worst > LIMIT_DEG:
        print("model_check: network phase of the model and the transistors disagree", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
