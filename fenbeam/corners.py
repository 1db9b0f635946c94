"""Corners of the phase shifter, the kit sections they select, and the run folders of the scripts."""

import hashlib
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted/inductor_core.spice"
NETLISTS = ["netlists/allpass.spice", "netlists/detector.spice", "netlists/logic.spice",
            "netlists/shifter_core.spice", "netlists/phase_shifter.spice"]

# Sign-off corners, as in the specification's limits
CORNERS = {
    "tt": {"process": "tt", "passives": "typ", "vdd": 1.2, "temp": 27},
    "ss_cold": {"process": "ss", "passives": "wcs", "vdd": 1.08, "temp": -40},
    "ss_hot": {"process": "ss", "passives": "wcs", "vdd": 1.08, "temp": 105},
    "ff_cold": {"process": "ff", "passives": "bcs", "vdd": 1.32, "temp": -40},
}

# Crossings that the ranges allow, run once outside sign-off
CROSSINGS = {
    "ff_hot": {"process": "ff", "passives": "bcs", "vdd": 1.08, "temp": 105},
    "ss_cold_bcs": {"process": "ss", "passives": "bcs", "vdd": 1.08, "temp": -40},
    "ff_cold_wcs": {"process": "ff", "passives": "wcs", "vdd": 1.32, "temp": -40},
}


def corner(name):
    """Settings of a sign-off corner or a crossing."""
    if name in CORNERS:
        return CORNERS[name]
    if name in CROSSINGS:
        return CROSSINGS[name]
    raise KeyError(f"unknown corner {name}")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no kit at {kit}")
    return kit


def header(name, temperature=None, supply=None, mismatch=False, seed=None):
    """Model sections, temperature and supply of a corner as deck lines, with overrides for the records."""
    spec = corner(name)
    models = kit_root() / "libs.tech/ngspice/models"
    suffix = "_mismatch" if mismatch else ""
    lines = [f".lib {models}/cornerMOSlv.lib mos_{spec['process']}{suffix}",
             f".lib {models}/cornerRES.lib res_{spec['passives']}{suffix}",
             f".lib {models}/cornerCAP.lib cap_{spec['passives']}{suffix}",
             f".temp {spec['temp'] if temperature is None else temperature}",
             f".param vdd={spec['vdd'] if supply is None else supply}"]
    if seed is not None:
        lines.append(f".options seed={seed}")
    return "\n".join(lines) + "\n"


def cell_files(extracted=True):
    """Leaf netlists, with the extracted inductor core in place of its schematic when asked.

    Asking for the extracted core before it is extracted fails, so a record never falls back to the
    schematic without saying so.
    """
    files = []
    for path in sorted((ROOT / "cells").glob("*.spice")):
        if extracted and path.stem == "inductor_core":
            if not EXTRACTED.exists():
                raise RuntimeError("no extracted inductor core: run make extracted first")
            path = EXTRACTED
        files.append(path)
    return files


def cell_lines(extracted=True):
    """Include lines of the standard cells and the leaf netlists."""
    lines = [f".include {kit_root()}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    return lines + [f".include {path}" for path in cell_files(extracted)]


def fingerprint(extracted=True, *texts):
    """Hash of the sources of the circuit and of any deck text, so a saved result is read only for the same circuit.

    The extracted core is made from the cells and the layout script, so those sources stand for it,
    and a sign-off run, which extracts in its own folder, gives the same hash as a script here.
    """
    digest = hashlib.sha256()
    sources = sorted((ROOT / "cells").glob("*.spice")) + [ROOT / name for name in NETLISTS]
    if extracted:
        sources.append(ROOT / "scripts/layout_core.py")
    for path in sources:
        digest.update(path.read_bytes())
    for text in texts:
        digest.update(text.encode())
    return digest.hexdigest()


def spiceinit(folder):
    """Write an ngspice start-up file that loads the kit's compact models on one thread."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((kit_root() / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def prepare(folder, name, extracted=True, temperature=None, supply=None):
    """Header, cells and start-up file of a script's run folder, and the environment its decks take.

    The environment has the names that signoff gives a command bench, so the benches' deck builders
    serve the scripts too.
    """
    spec = corner(name)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(name, temperature, supply))
    (folder / "cells.spice").write_text("\n".join(cell_lines(extracted)) + "\n")
    spiceinit(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_DIR": str(folder),
            "SIGNOFF_VDD": str(spec["vdd"] if supply is None else supply),
            "SIGNOFF_TEMP": str(spec["temp"] if temperature is None else temperature)}


if __name__ == "__main__":
    # Print a corner's header for the shell runner
    arguments = sys.argv[1:]
    if len(arguments) not in (1, 2):
        raise SystemExit("usage: corners.py CORNER [SEED]")
    try:
        print(header(arguments[0], mismatch=len(arguments) == 2,
                     seed=int(arguments[1]) if len(arguments) == 2 else None), end="")
    except (KeyError, ValueError, RuntimeError) as error:
        raise SystemExit(f"corners: {error}")
