#!/usr/bin/env python3
"""Model records: error against frequency, temperature and supply after calibration at each corner."""

import argparse
import csv
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fenbeam import blocks, design, measure, model  # noqa: E402
from fenbeam.corners import CORNERS, kit_root, spiceinit  # noqa: E402

EXTRACTED = ROOT / "build/extracted/inductor_core.spice"
OUT = ROOT / "build/model"
FREQUENCIES = np.linspace(2.2e9, 2.6e9, 41)
TEMPERATURES = [-40, 27, 105]
SUPPLIES = [1.08, 1.2, 1.32]
BAND = list(np.linspace(*design.BAND, 21))


def header(corner, temperature, supply):
    spec = CORNERS[corner]
    models = kit_root() / "libs.tech/ngspice/models"
    return "\n".join([f".lib {models}/cornerMOSlv.lib mos_{spec['process']}",
                      f".lib {models}/cornerRES.lib res_{spec['passives']}",
                      f".lib {models}/cornerCAP.lib cap_{spec['passives']}",
                      f".temp {temperature}", f".param vdd={supply}", ""])


def cells():
    lines = [f".include {kit_root()}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    for path in sorted((ROOT / "cells").glob("*.spice")):
        lines.append(f".include {EXTRACTED if path.stem == 'inductor_core' else path}")
    return "\n".join(lines) + "\n"


def characterise(corner, temperature, supply):
    """Block simulations of one condition in a folder of its own; returns the saved file.

    A condition simulated before is read back, so rerun `make clean` after a change of a cell.
    """
    spec = CORNERS[corner]
    folder = OUT / f"{spec['process']}_{spec['passives']}_{temperature}C_{supply}V"
    if (folder / "model_blocks.json").exists():
        print(f"model_records: reading {folder.name}", flush=True)
        return str(folder / "model_blocks.json")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, temperature, supply))
    (folder / "cells.spice").write_text(cells())
    spiceinit(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    env = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")}
    print(f"model_records: block simulations at {folder.name}", flush=True)
    raw = blocks.characterise(env, folder, supply)
    blocks.save(raw, folder / "model_blocks.json")
    return str(folder / "model_blocks.json")


def detector_for(corner):
    """Detector laws of the corner's last shifter run, or the ideal law when there is none."""
    for path in sorted(ROOT.glob(f"build/signoff/phase_shifter*/spec/shifter/{corner}/model_detector.json")):
        return model.Detector([tuple(law) for law in json.loads(path.read_text())]), str(path.relative_to(ROOT))
    return model.Detector(), "ideal (no shifter run found)"


def rms_against_frequency(fitted, settings):
    codes, inverts = zip(*settings)
    s21 = fitted.s21(codes, inverts, FREQUENCIES)
    phase = [measure.rms_phase_error(np.degrees(np.angle(s21[:, k]))) for k in range(len(FREQUENCIES))]
    gain = [measure.rms_gain_error(20 * np.log10(np.abs(s21[:, k]))) for k in range(len(FREQUENCIES))]
    return phase, gain


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    if not EXTRACTED.exists():
        raise SystemExit("model_records: no extracted core; run make extracted first")
    OUT.mkdir(parents=True, exist_ok=True)

    # Simulate the blocks at each corner and at every temperature and supply of its process
    conditions, kinds = [], set()
    for corner in arguments.corners:
        kind = (CORNERS[corner]["process"], CORNERS[corner]["passives"])
        if kind not in kinds:
            kinds.add(kind)
            conditions += [(corner, t, v) for t in TEMPERATURES for v in SUPPLIES]
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        simulated = dict(zip(conditions, pool.map(characterise, *zip(*conditions))))
    files = {}
    for (corner, temperature, supply), path in simulated.items():
        kind = (CORNERS[corner]["process"], CORNERS[corner]["passives"])
        for other in arguments.corners:
            if (CORNERS[other]["process"], CORNERS[other]["passives"]) == kind:
                files[(other, temperature, supply)] = path

    # Calibrate at the corner, then hold the codes over temperature and supply, and calibrate again
    rows, curves = [], {}
    for corner in arguments.corners:
        spec = CORNERS[corner]
        detector, source = detector_for(corner)
        home = model.load(files[(corner, spec["temp"], spec["vdd"])], spec["temp"])
        home.detector = detector
        code_90, code_270, error = home.search()
        settings = home.state_codes(code_90, code_270)
        phase, gain = rms_against_frequency(home, settings)
        curves[corner] = {"frequency": FREQUENCIES.tolist(), "phase_rms": phase, "gain_rms": gain,
                          "code_90": code_90, "code_270": code_270, "cal_error": error, "detector": source}
        print(f"model_records: {corner} code_90 {code_90} code_270 {code_270} cal_error {int(error)}, detector {source}",
              flush=True)
        for temperature in TEMPERATURES:
            for supply in SUPPLIES:
                moved = model.load(files[(corner, temperature, supply)], temperature)
                result = moved.errors(settings, BAND)

                # Calibrate again at the new condition with an ideal detector
                # The detector law fitted at the corner's own condition does not carry to another one.
                moved.detector = model.Detector()
                found_90, found_270, moved_error = moved.search()
                again = moved.errors(moved.state_codes(found_90, found_270), BAND)
                rows.append({"corner": corner, "temperature": temperature, "supply": supply,
                             "phase_rms": round(result["phase_rms"], 3), "gain_rms": round(result["gain_rms"], 3),
                             "s21_min": round(result["s21_min"], 2),
                             "code_90_again": found_90, "code_270_again": found_270,
                             "cal_error_again": int(moved_error),
                             "phase_rms_again": round(again["phase_rms"], 3),
                             "gain_rms_again": round(again["gain_rms"], 3)})
                print(f"model_records: {corner} calibrated, then {temperature} C {supply} V: phase_rms "
                      f"{result['phase_rms']:.2f} deg, gain_rms {result['gain_rms']:.2f} dB; calibrated there "
                      f"again: codes {found_90} {found_270}, phase_rms {again['phase_rms']:.2f} deg", flush=True)
    (OUT / "frequency.json").write_text(json.dumps(curves, indent=1))
    with (OUT / "drift.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"model_records: wrote {OUT.relative_to(ROOT)}/frequency.json and drift.csv", flush=True)


if __name__ == "__main__":
    main()
