#!/usr/bin/env python3
"""gm/ID tables of the kit's low-voltage devices at the four corners."""

import csv
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from fenbeam.corners import CORNERS, header, spiceinit  # noqa: E402

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS = ["0.13u", "0.26u", "0.5u"]
WIDTH_UM = 10.0
PARAMS = ["gm", "ids", "gds", "cgg", "cgsol", "cgdol"]


def deck(corner, device, length):
    name = f"n.xm1.n{DEVICES[device]}"
    sign = 1 if device == "nmos" else -1
    saves = " ".join(f"@{name}[{p}]" for p in PARAMS)
    lines = [f"* gm/ID {device} {length} {corner}", header(corner)]
    lines += [f"vd d 0 {0.6 * sign}", "vg g 0 0",
              f"XM1 d g 0 0 {DEVICES[device]} w={WIDTH_UM}u l={length} ng=2",
              f".save {saves}", ".control", f"dc vg 0 {sign * 1.0} {sign * 0.01}",
              f"wrdata table.txt {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, device, length, folder):
    (folder / "run.sp").write_text(deck(corner, device, length))
    spiceinit(folder)
    env = {"SPICE_USERINIT_DIR": str(folder), "PATH": "/usr/local/bin:/usr/bin:/bin"}
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    table = folder / "table.txt"
    if result.returncode != 0 or not table.exists():
        raise RuntimeError(f"ngspice failed for {device} {length} at {corner}:\n{result.stdout[-2000:]}")
    rows = []
    for line in table.read_text().split("\n"):
        words = line.split()
        if not words or not words[0][0] in "-0123456789":
            continue
        values = [float(w) for w in words[1::2]]
        vgs = abs(float(words[0]))
        gm, ids, gds, cgg, cgsol, cgdol = (abs(v) for v in values)
        if ids < 1e-9:
            continue
        cgate = cgg + cgsol + cgdol
        rows.append({"corner": corner, "device": device, "l": length, "vgs": round(vgs, 3),
                     "gm_id": gm / ids, "id_w_ua_um": ids / WIDTH_UM * 1e6,
                     "gm_gds": gm / gds if gds else float("inf"),
                     "cgate_ff_um": cgate / WIDTH_UM * 1e15, "ft_ghz": gm / (6.2832 * cgate) / 1e9})
    if not rows:
        raise RuntimeError(f"no points for {device} {length} at {corner}")
    return rows


def main(out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    rows = []
    with tempfile.TemporaryDirectory() as scratch:
        for corner in CORNERS:
            for device in DEVICES:
                for length in LENGTHS:
                    print(f"gmid: {device} l={length} at {corner}", flush=True)
                    folder = Path(scratch) / f"{corner}_{device}_{length}"
                    folder.mkdir()
                    rows += sweep(corner, device, length, folder)
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"gmid: {len(rows)} points written to {out}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gmid/gmid.csv")
