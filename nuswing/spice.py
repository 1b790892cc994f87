# ngspice runs and traces

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TROUBLE = re.compile(r"\berror\b|\bfatal\b|too small|not found|singular", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*error:\s*measure\s+(\w+)\s", re.IGNORECASE)


class MeasurementError(ValueError):
    pass


# traces

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("a trace needs equal-length time and value arrays of at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the trace holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time runs backwards in the trace")
    return t, v


def crossings(t, v, level, direction):
    t, v = _trace(t, v)
    if direction not in (+1, -1):
        raise MeasurementError(f"direction {direction} is neither +1 nor -1")
    above = v >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(t, v, start, stop):
    """The trace's points from start to stop, with both ends interpolated."""
    t, v = _trace(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError("the window lies outside the trace")
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return tw, vw


def integral(t, v, start, stop):
    tw, vw = window(t, v, start, stop)
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)))


# ngspice output

def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path} is empty")
    header = [name.lower() for name in lines[0].split()]
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasurementError(f"{path} has no column {name}")
        columns[name] = header.index(name.lower())
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path} line {number} has {len(fields)} fields, the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: {error}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for name, index in columns.items()}


# kit models

def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_lines(corner):
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    return f".lib {models}/cornerMOSlv.lib mos_{corner.process}"


def spiceinit():
    osdi = sorted((pdk_root() / KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise MeasurementError(f"no OSDI models under {pdk_root()}")
    return "\n".join(["set num_threads=1"] + [f"osdi {path}" for path in osdi]) + "\n"


# runs

@dataclass(frozen=True)
class Run:
    text: str
    processor_seconds: float


def expected_failure(line, allowed):
    match = FAILED_MEASURE.match(line)
    return bool(match) and match.group(1).lower() in {name.lower() for name in allowed}


def run_ngspice(folder, deck, files=None, allowed=()):
    """Run one deck in an emptied folder, with one thread, and return ngspice's output and processor time.

    files maps further file names in the folder to their text, such as the cells that the deck includes.
    allowed names the measures whose failure the deck expects, as a bench's may_fail does.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        process = subprocess.Popen(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed") from None

    # Reap the process here, so that its own processor time can be read
    text = process.stdout.read()
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    (folder / "ngspice.log").write_text(text)
    trouble = [line for line in text.splitlines() if TROUBLE.search(line) and not expected_failure(line, allowed)]
    if process.returncode != 0 or trouble:
        raise MeasurementError(f"ngspice failed in {folder}: {'; '.join(trouble[:3]) or process.returncode}")
    return Run(text, usage.ru_utime + usage.ru_stime)
