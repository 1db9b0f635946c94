"""Corners of the phase shifter and the kit sections they select."""

import os
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "passives": "typ", "vdd": 1.2, "temp": 27},
    "ss_cold": {"process": "ss", "passives": "wcs", "vdd": 1.08, "temp": -40},
    "ss_hot": {"process": "ss", "passives": "wcs", "vdd": 1.08, "temp": 105},
    "ff_cold": {"process": "ff", "passives": "bcs", "vdd": 1.32, "temp": -40},
}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no kit at {kit}")
    return kit


def header(corner):
    """Model sections, temperature and supply of a corner, as deck lines."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner}")
    spec = CORNERS[corner]
    models = kit_root() / "libs.tech/ngspice/models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{spec['process']}",
        f".lib {models}/cornerRES.lib res_{spec['passives']}",
        f".lib {models}/cornerCAP.lib cap_{spec['passives']}",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
    ]) + "\n"


def spiceinit(folder):
    """Write an ngspice start-up file that loads the kit's compact models on one thread."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((kit_root() / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
