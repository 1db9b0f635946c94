#!/usr/bin/env python3
"""Model records: error against frequency, temperature and supply after calibration at each corner."""

import argparse
import csv
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fenbeam import blocks, corners, design, measure, model  # noqa: E402
from fenbeam.bench import guarded  # noqa: E402

OUT = ROOT / "build/model"
FREQUENCIES = np.linspace(2.2e9, 2.6e9, 41)
TEMPERATURES = [-40, 27, 105]
SUPPLIES = [1.08, 1.2, 1.32]
BAND = list(np.linspace(*design.BAND, 21))


def say(text):
    print(f"model_records: {text}", flush=True)


def reused(path, key):
    """A saved result whose fingerprint matches the key, or None."""
    try:
        saved = json.loads(Path(path).read_text())
    except (OSError, ValueError):
        return None
    return saved if isinstance(saved, dict) and saved.get("fingerprint") == key else None


def characterise(corner, temperature, supply):
    """Block simulations of one condition in a folder of its own; returns the saved file.

    A saved file is read back only when its fingerprint, taken over the cells, the netlists, the header
    and the decks, matches the present one, so a changed cell is simulated again.
    """
    spec = corners.corner(corner)
    folder = OUT / f"{spec['process']}_{spec['passives']}_{temperature}C_{supply}V"
    env = corners.prepare(folder, corner, True, temperature, supply)
    path = folder / "model_blocks.json"
    key = corners.fingerprint(True, Path(env["SIGNOFF_HEADER"]).read_text(),
                              "\n".join(blocks.tuning_deck(env, supply)), "\n".join(blocks.ports_deck(env, supply)))
    if reused(path, key):
        say(f"reading {path.relative_to(ROOT)}, made from the present cells")
        return str(path)
    say(f"block simulations at {folder.name}" + (", the saved ones being of other cells" if path.exists() else ""))
    raw = blocks.characterise(env, folder, supply)
    raw["fingerprint"] = key
    blocks.save(raw, path)
    return str(path)


def detector_for(corner, root=ROOT):
    """Detector laws of the newest shifter run made from the present cells, or the ideal law and the reason."""
    runs = root.glob(f"build/signoff/phase_shifter*/spec/shifter/{corner}/model_detector.json")
    runs = sorted(runs, key=lambda path: path.stat().st_mtime, reverse=True)
    if not runs:
        return model.Detector(), "ideal, no shifter run found"
    present = corners.fingerprint()
    reasons = []
    for path in runs:
        name = str(path.relative_to(root))
        try:
            saved = json.loads(path.read_text())
        except ValueError as error:
            raise ValueError(f"garbled detector laws in {name}: {error}") from error
        if not isinstance(saved, dict):
            reasons.append(f"{name} has no fingerprint")
        elif saved.get("fingerprint") != present:
            reasons.append(f"{name} was made from other cells")
        else:
            laws = saved.get("laws")
            try:
                laws = [tuple(float(value) for value in law) for law in laws]
            except (TypeError, ValueError) as error:
                raise ValueError(f"garbled detector laws in {name}: {error}") from error
            if len(laws) != 2 or not all(len(law) == 3 and np.all(np.isfinite(law)) for law in laws):
                raise ValueError(f"{name} does not hold two detector laws of three finite numbers")
            return model.Detector(laws), name
    return model.Detector(), "ideal, because " + "; ".join(reasons)


def rms_against_frequency(fitted, settings):
    codes, inverts = zip(*settings)
    s21 = fitted.s21(codes, inverts, FREQUENCIES)
    phase = [measure.rms_phase_error(np.degrees(np.angle(s21[:, k]))) for k in range(len(FREQUENCIES))]
    gain = [measure.rms_gain_error(20 * np.log10(np.abs(s21[:, k]))) for k in range(len(FREQUENCIES))]
    return phase, gain


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", choices=list(corners.CORNERS), default=list(corners.CORNERS))
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    if not corners.EXTRACTED.exists():
        raise SystemExit("model_records: no extracted core; run make extracted first")
    OUT.mkdir(parents=True, exist_ok=True)

    # Simulate the blocks at each corner and at every temperature and supply of its process
    conditions, kinds = [], set()
    for corner in arguments.corners:
        kind = (corners.CORNERS[corner]["process"], corners.CORNERS[corner]["passives"])
        if kind not in kinds:
            kinds.add(kind)
            conditions += [(corner, t, v) for t in TEMPERATURES for v in SUPPLIES]
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        simulated = dict(zip(conditions, pool.map(characterise, *zip(*conditions))))
    files = {}
    for (corner, temperature, supply), path in simulated.items():
        kind = (corners.CORNERS[corner]["process"], corners.CORNERS[corner]["passives"])
        for other in arguments.corners:
            if (corners.CORNERS[other]["process"], corners.CORNERS[other]["passives"]) == kind:
                files[(other, temperature, supply)] = path

    # Calibrate at the corner, then hold the codes over temperature and supply, and calibrate again
    rows, curves = [], {}
    for corner in arguments.corners:
        spec = corners.CORNERS[corner]
        detector, source = detector_for(corner)
        home = model.load(files[(corner, spec["temp"], spec["vdd"])], spec["temp"])
        home.detector = detector
        code_90, code_270, error = home.search()
        settings = home.state_codes(code_90, code_270)
        phase, gain = rms_against_frequency(home, settings)
        curves[corner] = {"frequency": FREQUENCIES.tolist(), "phase_rms": phase, "gain_rms": gain,
                          "code_90": code_90, "code_270": code_270, "cal_error": error, "detector": source}
        say(f"{corner} code_90 {code_90} code_270 {code_270} cal_error {int(error)}, detector {source}")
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
                say(f"{corner} calibrated, then {temperature} C {supply} V: phase_rms "
                    f"{result['phase_rms']:.2f} deg, gain_rms {result['gain_rms']:.2f} dB; calibrated there "
                    f"again: codes {found_90} {found_270}, phase_rms {again['phase_rms']:.2f} deg")
    (OUT / "frequency.json").write_text(json.dumps(curves, indent=1))
    with (OUT / "drift.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    say(f"wrote {OUT.relative_to(ROOT)}/frequency.json and drift.csv")


if __name__ == "__main__":
    guarded("model_records", main)
