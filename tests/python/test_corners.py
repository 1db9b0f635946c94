import os
import subprocess
import sys
from pathlib import Path

import pytest

from fenbeam import corners

ROOT = Path(__file__).resolve().parents[2]


@pytest.mark.parametrize("name", list(corners.CORNERS) + list(corners.CROSSINGS))
def test_header_selects_the_corner_sections(name):
    print(f"corners: header of {name}")
    spec = corners.corner(name)
    lines = corners.header(name).split("\n")
    assert lines[0].endswith(f"cornerMOSlv.lib mos_{spec['process']}")
    assert lines[1].endswith(f"cornerRES.lib res_{spec['passives']}")
    assert lines[2].endswith(f"cornerCAP.lib cap_{spec['passives']}")
    assert lines[3:5] == [f".temp {spec['temp']}", f".param vdd={spec['vdd']}"]


def test_script_header_takes_the_mismatch_sections_with_a_seed():
    print("corners: printed header of tt with seed 3")
    result = subprocess.run([sys.executable, "fenbeam/corners.py", "tt", "3"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0
    assert result.stdout == corners.header("tt", mismatch=True, seed=3)
    assert "mos_tt_mismatch" in result.stdout and ".options seed=3" in result.stdout


def test_unknown_corner_fails():
    print("corners: unknown corner nokit")
    with pytest.raises(KeyError):
        corners.corner("nokit")
    result = subprocess.run([sys.executable, "fenbeam/corners.py", "nokit"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "unknown corner" in result.stderr


@pytest.mark.parametrize("corner, variables", [("nokit", {}), ("tt", {"DEVSIM_SEED": "2"})])
def test_devsim_refuses_before_it_simulates(tmp_path, corner, variables):
    print(f"corners: devsim at {corner} with {variables}")
    result = subprocess.run([str(ROOT / "scripts/devsim"), corner, "benches/blocks/dac_reference.sp",
                             str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, **variables})
    assert result.returncode == 2 and result.stderr
    assert not (tmp_path / "run").exists()


def test_cells_and_fingerprint(tmp_path, monkeypatch):
    print("corners: schematic cells, fingerprint and a missing extracted core")
    schematic = corners.cell_files(extracted=False)
    assert ROOT / "cells/inductor_core.spice" in schematic
    assert corners.fingerprint(False) == corners.fingerprint(False)
    assert corners.fingerprint(False, "deck") != corners.fingerprint(False)
    monkeypatch.setattr(corners, "EXTRACTED", tmp_path / "absent.spice")
    with pytest.raises(RuntimeError):
        corners.cell_files()


def test_prepare_writes_the_run_folder(tmp_path, monkeypatch):
    print("corners: run folder of ss_hot at 27 C and 1.2 V")
    monkeypatch.setitem(os.environ, "SPICE_USERINIT_DIR", "")
    env = corners.prepare(tmp_path, "ss_hot", extracted=False, temperature=27, supply=1.2)
    assert Path(env["SIGNOFF_HEADER"]).read_text() == corners.header("ss_hot", 27, 1.2)
    assert Path(env["SIGNOFF_NETLIST"]).read_text().split("\n")[:-1] == corners.cell_lines(extracted=False)
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1\n")
    assert (env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"]) == ("1.2", "27")


def test_prepare_of_a_relative_folder_gives_whole_paths(tmp_path, monkeypatch):
    print("corners: run folder given relative to the working folder")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setitem(os.environ, "SPICE_USERINIT_DIR", "")
    env = corners.prepare("run", "tt", extracted=False)
    assert all(Path(env[key]).is_absolute() for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    assert Path(env["SIGNOFF_HEADER"]) == tmp_path / "run/header.spice"
