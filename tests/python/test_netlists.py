import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from fenbeam import bench

ROOT = Path(__file__).resolve().parents[2]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim"}
CORNERS = {"tt", "ss_cold", "ss_hot", "ff_cold"}


def cards(path):
    """Element lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().split("\n"):
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def leaf_cells():
    return sorted((ROOT / "cells").glob("*.spice"))


@pytest.mark.parametrize("path", leaf_cells(), ids=lambda p: p.stem)
def test_leaf_holds_only_kit_devices_and_wire_estimates(path):
    subcircuits = {p.stem for p in leaf_cells()}
    for line in cards(path):
        name = line.split()[0].lower()
        if name.startswith("."):
            continue
        if name.startswith("x"):
            words = [w for w in line.split() if "=" not in w]
            assert words[-1] in KIT_DEVICES | subcircuits, f"{path.name}: {line}"
            assert not re.search(r"\bm\s*=", line) or words[-1] in KIT_DEVICES, f"m= on own subcircuit: {line}"
        else:
            assert name.startswith("cw_"), f"{path.name}: element that is no kit device: {line}"


def test_leaf_mos_devices_give_junction_geometry():
    for path in leaf_cells():
        for line in cards(path):
            if re.search(r"\bsg13_lv_[np]mos\b", line):
                for key in ("as", "ad", "ps", "pd"):
                    assert re.search(rf"\b{key}\s*=", line), f"{path.name}: {key} missing in {line}"


@pytest.mark.parametrize("name", ["allpass", "detector", "shifter_core", "phase_shifter"])
def test_upper_levels_only_instantiate(name):
    for line in cards(ROOT / "netlists" / f"{name}.spice"):
        assert line.startswith((".", "X", "x")), f"{name}: {line}"


def test_configuration_has_the_four_corners_and_every_leaf():
    limits = tomllib.loads((ROOT / "signoff/phase_shifter.limits.toml").read_text())
    assert {corner["name"] for corner in limits["corner"]} == CORNERS
    config = tomllib.loads((ROOT / "signoff/phase_shifter.toml").read_text())
    assert set(config["library"]["cells"]) == {p.stem for p in leaf_cells()}


def test_command_bench_refuses_to_run_outside_signoff(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/shifter.py")], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"}, cwd=tmp_path)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr


def test_table_reader_refuses_garbled_and_short_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1e9 0.5 -0.1\n2e9 0.4 -0.2\n")
    frequency, (value,) = bench.read_table(good, 1, complex_values=True, rows=2)
    assert np.allclose(value, [0.5 - 0.1j, 0.4 - 0.2j])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e9 0.5 -0.1\n2e9 nan? 1\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(garbled, 1, complex_values=True)
    with pytest.raises(bench.BenchError):
        bench.read_table(good, 1, complex_values=True, rows=3)
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "missing.txt", 1)


def test_echoed_values_ignore_other_lines():
    log = "bench started\nnet3 = -87.5\nphase = 1 2\nprobe = 0.91\n"
    assert bench.echoed(log) == {"net3": -87.5, "probe": 0.91}


def fake_ngspice(folder, monkeypatch, script):
    """Put a shell script named ngspice first on PATH."""
    fake = folder / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")


def test_run_keeps_a_value_whole_when_a_warning_comes_between(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "printf 'gain = '\nprintf 'warning: slow\\n' >&2\nprintf '1.5\\n'\n")
    log = bench.run(["* fake"], tmp_path, "fake")
    assert bench.echoed(log) == {"gain": 1.5}
    assert "warning: slow" in (tmp_path / "fake.log").read_text()


def test_run_fails_on_an_error_line(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: no such vector'\n")
    with pytest.raises(bench.BenchError):
        bench.run(["* fake"], tmp_path, "fake")
