#!/usr/bin/env python3
"""Detector crossing error after offset storage over fixed mismatch seeds."""

import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches/blocks/detector_offset.sp"
FIELDS = ["crossing_plain_deg", "crossing_stored_deg", "crossing_stored_21mv_deg", "latch_offset_deg",
          "crossing_deg", "latch_slope_mv_per_deg", "mute_residue"]


def draw(corner, seed, folder):
    env = dict(os.environ, DEVSIM_MISMATCH="1", DEVSIM_SEED=str(seed))
    run = Path(folder) / f"seed{seed}"
    run.mkdir(parents=True, exist_ok=True)

    subprocess.run([str(ROOT / "scripts/devsim"), corner, str(DECK), str(run)],
                   env=env, capture_output=True, text=True)
    log = run / "run.log"
    values = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M)) if log.exists() else {}
    row = {name: float(values[name]) for name in FIELDS if name in values}
    print(f"seed {seed:2d}: " + ", ".join(f"{name} {value:.3f}" for name, value in row.items()), flush=True)
    return seed, row


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    seeds = range(1, int(sys.argv[2]) + 1) if len(sys.argv) > 2 else range(1, 17)
    folder = sys.argv[3] if len(sys.argv) > 3 else str(ROOT / f"build/dev/detector_offset.{corner}.mc")
    workers = int(sys.argv[4]) if len(sys.argv) > 4 else 3

    # Keep to a few ngspice runs at a time, one folder per seed
    with ThreadPoolExecutor(max_workers=workers) as pool:
        rows = dict(pool.map(lambda seed: draw(corner, seed, folder), seeds))

    good = [row for row in rows.values() if len(row) == len(FIELDS)]
    print(f"draws = {len(good)} of {len(rows)}")
    for name in FIELDS[:5]:
        values = [row[name] for row in good]
        print(f"{name}_mean = {statistics.mean(values):.3f}")
        print(f"{name}_sigma = {statistics.stdev(values):.3f}")


if __name__ == "__main__":
    main()
