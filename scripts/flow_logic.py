#!/usr/bin/env python3
# Calibration logic through OpenROAD-flow-scripts
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "logic" / "config.mk"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "cal_logic"

# This script does not run LVS of the logic because the flow's LVS target fails as installed.
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]


def fail(message):
    print(f"flow_logic: error: {message}", file=sys.stderr)
    sys.exit(1)


def check_setup():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not point at OpenROAD-flow-scripts (no Makefile)")
    for tool in ["make", "openroad", "yosys", "klayout"]:
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    platform = Path(flow_home) / "platforms" / PLATFORM
    for name in ["config.mk", "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
                 "lib/sg13g2_stdcell_fast_1p32V_m40C.lib", "lef/sg13g2_stdcell.lef"]:
        if not (platform / name).is_file():
            fail(f"the {PLATFORM} platform lacks {name}")
    for path in [CONFIG, CONFIG.with_name("constraint.sdc"), ROOT / "rtl" / "cal_logic.sv"]:
        if not path.is_file():
            fail(f"{path.relative_to(ROOT)} is missing")
    return Path(flow_home)


def run_stages(flow_home):
    # Start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Keep TMPDIR short, because Yosys's abc can hang on a long one.
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2", WORK_HOME=str(WORK))
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", "NUM_CORES=2"]

    for stage in STAGES:
        print(f"flow_logic: running {stage} (build/flow/{stage}.log)", flush=True)
        log = WORK / f"{stage}.log"
        with open(log, "w") as out:
            result = subprocess.run(command + [stage], cwd=WORK, env=env,
                                    stdout=out, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            tail = log.read_text(errors="replace").splitlines()[-30:]
            print("\n".join(tail), file=sys.stderr)
            fail(f"the flow stopped at {stage} (build/flow/{stage}.log)")


def read_metric(name, key):
    path = WORK / "logs" / PLATFORM / DESIGN / "base" / name
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read {path.relative_to(ROOT)}: {error}")
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{path.relative_to(ROOT)} has no number for {key}")

    # Reject the huge slack that OpenSTA gives when no path is timed
    if not math.isfinite(value) or abs(value) >= 1e20:
        fail(f"{path.relative_to(ROOT)} gives {key} = {value}, which is no figure")
    return value


def main():
    flow_home = check_setup()
    run_stages(flow_home)

    # Collect the final figures
    print("flow_logic: reading the final metrics", flush=True)
    violations = read_metric("5_2_route.json", "detailedroute__route__drc_errors")
    antenna = read_metric("5_2_route.json", "detailedroute__antenna__violating__nets")
    setup = read_metric("6_report.json", "finish__timing__setup__ws")
    hold = read_metric("6_report.json", "finish__timing__hold__ws")

    print(f"violations = {int(violations) + int(antenna)}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
