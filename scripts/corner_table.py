#!/usr/bin/env python3
"""Network phase against DAC code at each corner: calibration codes, state weights and windows."""

import csv
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fenbeam.bench import CORE_PINS, code_sources, core_wrapper, echoed, set_code  # noqa: E402
from fenbeam.corners import CORNERS, header, kit_root, spiceinit  # noqa: E402

STEP = 4


def deck(corner):
    vdd = CORNERS[corner]["vdd"]
    lines = [f"* corner table {corner}", header(corner),
             f".include {kit_root()}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    lines += [f".include {path}" for path in sorted((ROOT / "cells").glob("*.spice"))]
    lines += [f".include {ROOT / 'netlists' / name}" for name in ("allpass.spice", "detector.spice", "shifter_core.spice")]
    lines += [".options method=gear reltol=1e-4"] + core_wrapper()
    lines += [f"vdd vdd 0 {vdd}", "vstrobe strobe 0 0", "vrf src 0 dc 0 ac 1", "rsrc src rin 50",
              "cin rin rf_in 100p", "cblock rf_out load 100p", "rload load 0 50"] + code_sources(vdd)
    lines += [f"XDUT {CORE_PINS} 0 core_wrapper", ".control"]
    for code in range(0, 256, STEP):
        lines += set_code(code, 0, vdd)
        lines += ["ac lin 1 2.4G 2.4G",
                  "let net = (v(xdut.xcore.out_p) - v(xdut.xcore.out_n)) / (v(xdut.xcore.in_p) - v(xdut.xcore.in_n))",
                  "let phase = 180 / pi * ph(net)", "let gain = db(net)",
                  f"echo \"phase{code} = $&phase\"", f"echo \"gain{code} = $&gain\"", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def sweep(corner):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text(deck(corner))
        spiceinit(folder)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env={"SPICE_USERINIT_DIR": folder, "PATH": "/usr/local/bin:/usr/bin:/bin"})
    values = echoed(result.stdout)
    codes = list(range(0, 256, STEP))
    if result.returncode != 0 or any(f"phase{code}" not in values for code in codes):
        raise RuntimeError(f"corner {corner} failed:\n{result.stdout[-1500:]}")
    phase = np.unwrap(np.radians([values[f"phase{code}"] for code in codes]))
    phase = np.degrees(phase)
    # Keep the -90 point near -90, not +270
    phase -= 360 * np.round((phase[-1] + 90) / 360)
    return codes, phase, [values[f"gain{code}"] for code in codes]


def crossing(codes, phase, target):
    """Code where the phase, rising with code, passes the target, interpolated; None when it never does."""
    for index in range(1, len(codes)):
        if phase[index - 1] < target <= phase[index]:
            share = (target - phase[index - 1]) / (phase[index] - phase[index - 1])
            return codes[index - 1] + share * (codes[index] - codes[index - 1])
    return None


def main(out, corners):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner in corners:
        print(f"corner_table: sweeping {corner}", flush=True)
        codes, phase, gain = sweep(corner)
        points = {target: crossing(codes, phase, target) for target in [-90 - 22.5 * k for k in range(9)]}
        row = {"corner": corner}
        row.update({f"code{-target:g}": (None if code is None else round(code, 1)) for target, code in points.items()})
        if points[-90] is not None and points[-270] is not None:
            span = points[-270] - points[-90]
            row["weights"] = " ".join(str(round(256 * (points[-90 - 22.5 * k] - points[-90]) / span))
                                      if points[-90 - 22.5 * k] is not None else "-" for k in range(1, 8))
            row["ratio_270_90"] = round(points[-270] / points[-90], 3)
        row["gain_min_db"] = round(min(gain), 2)
        rows.append(row)
        print(f"corner_table: {row}", flush=True)
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=sorted({key for row in rows for key in row}, key=str))
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/tables/corner_table.csv", sys.argv[2:] or list(CORNERS))
