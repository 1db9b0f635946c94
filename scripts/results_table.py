#!/usr/bin/env python3
"""Results table of the README and the datasheet from a sign-off run's values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fenbeam.corners import CORNERS  # noqa: E402

# Benches whose netlist holds the inductor core, which sign-off takes extracted from its layout
CORE_BENCHES = {"shifter", "sparam", "power", "p1db", "noise"}

# Rows measured in one state only
STATE_ROWS = {"p1db": "reference state"}


def view(spec, netlists):
    bench = spec["figure"].split(".")[0]
    if not netlists:
        return "not built yet"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed logic"
    if spec["name"] == "model_agreement":
        return "model against the extracted core"
    if "layout" in netlists:
        return "extracted"
    if bench in CORE_BENCHES:
        return "extracted core, other blocks schematic"
    return "schematic"


def main(values, style):
    limits = tomllib.loads((ROOT / "signoff/phase_shifter.limits.toml").read_text())
    upper = {spec["name"]: "max" in spec for spec in limits["spec"]}
    found, netlists = {}, {}
    for row in csv.DictReader(open(values)):
        where = "mismatch" if "sample" in row["where"] else row["where"]
        value = float(row["value"])
        key = (row["row"], where)
        netlists.setdefault(row["row"], set()).add(row.get("netlist", ""))
        worse = value > found.get(key, value) if upper.get(row["row"], True) else value < found.get(key, value)
        if key not in found or worse:
            found[key] = value
    head = ["Row", "Limit", *CORNERS, "8 mismatch samples (worst)", "Netlist"]
    if style == "rst":
        print(".. list-table::\n   :header-rows: 1\n")
        print("\n".join(f"   {'*' if k == 0 else ' '} - {name}" for k, name in enumerate(head)))
    else:
        print("| " + " | ".join(head) + " |")
        print("|---" * len(head) + "|")
    for spec in limits["spec"]:
        bound = f"at most {spec['max']:g}" if "max" in spec else f"at least {spec['min']:g}"
        unit = spec.get("unit", "")
        cells = []
        for where in [*CORNERS, "mismatch"]:
            value = found.get((spec["name"], where))
            cells.append("" if value is None else f"{value:.3g}")
        if not any(cells):
            cells[0] = "not measured"
        notes = ["stretch"] if spec.get("stretch") else []
        notes += [STATE_ROWS[spec["name"]]] if spec["name"] in STATE_ROWS else []
        label = f"{spec['name']} ({', '.join(notes)})" if notes else spec["name"]
        row = [label, f"{bound} {unit}".strip()] + cells
        row.append(view(spec, netlists.get(spec["name"], set())))
        if style == "rst":
            print("\n".join(f"   {'*' if k == 0 else ' '} - {value}".rstrip() for k, value in enumerate(row)))
        else:
            print("| " + " | ".join(row) + " |")


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--rst"]
    main(arguments[0] if arguments else "build/signoff/phase_shifter/spec/values.csv",
         "rst" if "--rst" in sys.argv else "markdown")
