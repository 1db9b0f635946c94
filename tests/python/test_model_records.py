import importlib.util
import json
import os
from pathlib import Path

import pytest

from fenbeam import corners, model

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("model_records", ROOT / "scripts/model_records.py")
model_records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_records)

LAWS = [[0.9, 0.1, 0.002], [1.1, -0.2, -0.001]]


@pytest.fixture
def runs(tmp_path, monkeypatch):
    """Write a shifter run's detector file at tt under a scratch root, newest last."""
    monkeypatch.setattr(corners, "fingerprint", lambda *arguments: "present")
    count = [0]

    def write(content, name="phase_shifter"):
        path = tmp_path / f"build/signoff/{name}/spec/shifter/tt/model_detector.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(content if isinstance(content, str) else json.dumps(content))
        count[0] += 1
        os.utime(path, (1e9 + count[0], 1e9 + count[0]))
        return path
    return tmp_path, write


def test_no_run_gives_the_ideal_law(runs):
    print("records: no shifter run")
    root, _ = runs
    detector, source = model_records.detector_for("tt", root)
    assert detector == model.Detector() and "no shifter run" in source


def test_laws_of_the_present_cells_are_taken(runs):
    print("records: detector laws with the present fingerprint")
    root, write = runs
    write({"laws": LAWS, "fingerprint": "present"})
    detector, source = model_records.detector_for("tt", root)
    assert detector.laws == [tuple(law) for law in LAWS]
    assert source.endswith("model_detector.json")


@pytest.mark.parametrize("content, reason", [(LAWS, "no fingerprint"),
                                             ({"laws": LAWS, "fingerprint": "older"}, "other cells")])
def test_laws_of_other_cells_fall_back_to_the_ideal_law(runs, content, reason):
    print(f"records: detector laws with {reason}")
    root, write = runs
    write(content)
    detector, source = model_records.detector_for("tt", root)
    assert detector == model.Detector()
    assert source.startswith("ideal, because") and reason in source


def test_newest_run_of_the_present_cells_is_taken(runs):
    print("records: two shifter runs, the newer one of other cells")
    root, write = runs
    write({"laws": LAWS, "fingerprint": "present"}, "phase_shifter.sim.shifter")
    write({"laws": [[1, 0, 0], [1, 0, 0]], "fingerprint": "older"}, "phase_shifter")
    detector, _ = model_records.detector_for("tt", root)
    assert detector.laws == [tuple(law) for law in LAWS]


@pytest.mark.parametrize("content", ["{\"laws\": [", {"laws": [[1, 0]], "fingerprint": "present"},
                                     {"laws": [[1, 0, "x"], [1, 0, 0]], "fingerprint": "present"},
                                     {"fingerprint": "present"}])
def test_garbled_laws_fail(runs, content):
    print("records: garbled detector file")
    root, write = runs
    write(content)
    with pytest.raises(ValueError):
        model_records.detector_for("tt", root)


def test_saved_result_is_reused_only_with_its_fingerprint(tmp_path):
    print("records: reuse of a saved result by fingerprint")
    path = tmp_path / "model_blocks.json"
    assert model_records.reused(path, "present") is None
    path.write_text(json.dumps({"itune": [1.0], "fingerprint": "older"}))
    assert model_records.reused(path, "present") is None
    path.write_text("{\"itune\": [")
    assert model_records.reused(path, "present") is None
    path.write_text(json.dumps({"itune": [1.0], "fingerprint": "present"}))
    assert model_records.reused(path, "present")["itune"] == [1.0]
