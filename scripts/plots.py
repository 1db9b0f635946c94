#!/usr/bin/env python3
"""Generates the datasheet's curves: doc/states_tt.png and doc/rms_error_model.png."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fenbeam.bench import read_table  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def states(run, out):
    """Phase relative to state 0 and gain of the sixteen states from a shifter run's S-parameter files."""
    s21 = []
    for state in range(16):
        frequency, (values, _) = read_table(Path(run) / f"sp{state}.txt", 2, complex_values=True)
        s21.append(values)
    s21 = np.array(s21)
    relative = np.degrees(np.angle(s21 / s21[0]))
    relative = np.where(relative > 1, relative - 360, relative)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    for state in range(16):
        left.plot(frequency / 1e9, relative[state], lw=1)
        right.plot(frequency / 1e9, 20 * np.log10(np.abs(s21[state])), lw=1)
    left.set(xlabel="Frequency (GHz)", ylabel="Phase to state 0 (deg)", yticks=np.arange(-360, 1, 45))
    right.set(xlabel="Frequency (GHz)", ylabel="S21 (dB)")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out}", flush=True)


def errors(records, out):
    """RMS phase and gain error against frequency at each corner, from the model records."""
    curves = json.loads(Path(records).read_text())
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner, curve in curves.items():
        frequency = np.array(curve["frequency"]) / 1e9
        left.plot(frequency, curve["phase_rms"], label=corner)
        right.plot(frequency, curve["gain_rms"], label=corner)
    left.set(xlabel="Frequency (GHz)", ylabel="RMS phase error (deg)")
    right.set(xlabel="Frequency (GHz)", ylabel="RMS gain error (dB)")
    for axis in (left, right):
        axis.axvspan(2.3, 2.5, color="0.9")
        axis.grid(alpha=0.3)
    left.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--shifter-run", default="build/signoff/phase_shifter/spec/shifter/tt")
    parser.add_argument("--records", default="build/model/frequency.json")
    arguments = parser.parse_args()
    states(ROOT / arguments.shifter_run, ROOT / "doc/states_tt.png")
    errors(ROOT / arguments.records, ROOT / "doc/rms_error_model.png")


if __name__ == "__main__":
    main()
