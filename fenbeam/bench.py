"""Running ngspice decks from the command benches and reading what they write."""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from fenbeam.corners import NETLISTS

ROOT = Path(__file__).resolve().parents[1]


class BenchError(RuntimeError):
    pass


def environment():
    """What signoff hands a command bench; a bench run any other way fails."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def preamble(env, title, reltol="1e-4", method="gear"):
    """Title, models, cells and options of a command bench's deck.

    rshunt puts 1e-12 S on every node: without it the operating point of the whole circuit with its
    logic bridges does not converge.
    """
    lines = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / path}" for path in NETLISTS]
    lines += [f".options method={method} reltol={reltol} rshunt=1e12"]
    return lines


def run(deck, folder, name):
    """Run a deck in folder; any error line, a time-step failure or a non-zero exit fails."""
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n.end\n")
    print(f"bench: running {name}", flush=True)

    # Wait on the run itself, so its own processor time is known when several run at once
    # The two streams go to separate files, because a warning on stderr can land inside a line of stdout.
    started = time.monotonic()
    streams = [Path(folder) / f"{name}.{stream}" for stream in ("stdout", "stderr")]
    with streams[0].open("w") as out, streams[1].open("w") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    print(f"bench: {name} took {time.monotonic() - started:.0f} s, {usage.ru_utime + usage.ru_stime:.0f} s of "
          "processor time", flush=True)
    log = "".join(stream.read_text(errors="replace") for stream in streams)
    (Path(folder) / f"{name}.log").write_text(log)
    for stream in streams:
        stream.unlink()
    bad = [line.strip() for line in log.split("\n")
           if line.strip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if process.returncode != 0 or bad:
        raise BenchError(f"{name} failed: {(bad or log.split(chr(10))[-5:])[:3]}")
    return log


def echoed(log):
    """Values that a deck echoed as 'name = number'."""
    values = {}
    for line in log.split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                pass
    return values


def read_table(path, columns, complex_values=False, rows=None):
    """Sweep and columns of a wrdata file; complex vectors take a real and an imaginary column."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no output {path.name}")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    try:
        data = np.array([[float(word) for word in line] for line in lines if line[0][0] in "-0123456789"])
    except ValueError as error:
        raise BenchError(f"garbled line in {path.name}: {error}") from error
    width = 3 if complex_values else 2
    if data.ndim != 2 or data.shape[1] != width * columns or (rows is not None and len(data) != rows):
        raise BenchError(f"{path.name} has {data.shape} values, not {columns} columns"
                         + (f" of {rows} rows" if rows else ""))
    if complex_values:
        return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def code_sources(vdd):
    """DC sources on the code and invert pins, altered by the decks."""
    return ["vinv invert 0 0"] + [f"vcode{bit} code{bit} 0 0" for bit in range(8)]


def set_code(code, invert, vdd):
    lines = [f"alter vinv dc = {vdd * invert}"]
    return lines + [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(8)]


CORE_PINS = "rf_in rf_out invert code7 code6 code5 code4 code3 code2 code1 code0 strobe comp zero vdd"


def core_wrapper():
    """The analog part under the same hierarchy as in the whole circuit, so mismatch draws line up."""
    return [f".subckt core_wrapper {CORE_PINS} vss",
            f"XCORE {CORE_PINS} vss shifter_core",
            ".ends core_wrapper"]


# Differential network gain, out against in, inside the analog core
NETWORK = "(v(xdut.xcore.out_p) - v(xdut.xcore.out_n)) / (v(xdut.xcore.in_p) - v(xdut.xcore.in_n))"

SP_PORTS = ["vp1 p1 0 dc 0 ac 1 portnum=1 z0=50", "cb1 p1 rf_in 100p",
            "vp2 p2 0 dc 0 portnum=2 z0=50", "cb2 p2 rf_out 100p"]


def core_deck(env, title, vdd, stimulus, **options):
    """Head of a deck of the analog core with DC code pins, up to and including .control."""
    deck = preamble(env, title, **options) + core_wrapper()
    deck += [f"vdd vdd 0 {vdd}", "vstrobe strobe 0 0", "vzero zero 0 0"] + stimulus + code_sources(vdd)
    return deck + [f"XDUT {CORE_PINS} 0 core_wrapper", ".control"]


def guarded(name, main):
    """Run a bench's main; any failure ends it with a message and a non-zero exit, never a figure."""
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
