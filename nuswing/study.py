# Receiver and bias study

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import template
from .spice import NUMBER, MeasurementError, crossings, integral, model_lines, read_table, run_ngspice, window, _trace

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
BUILD = ROOT / "build" / "study"
LIMITS = ROOT / "signoff" / "nuswing.limits.toml"
PVT_LIMITS = ROOT / "signoff" / "nuswing_pvt.limits.toml"
CI_CORNERS = ("tt_27", "ss_m40")
CONFIGS = {False: "signoff/nuswing.toml", True: "signoff/nuswing_pvt.toml"}
BENCH_TABLE = ROOT / "signoff" / "benches.toml"
MOST_WORKERS = 4

# operating points
PERIOD = 4e-9
DUTY = 0.375
EDGE = 50e-12
LOAD = 10e-15
FIRST_EDGE = 0.5e-9
SKIP_CYCLES = 2
STEP = 5e-12

# enable study
ENABLE_AT = FIRST_EDGE + 6.25 * PERIOD
ENABLE_CYCLES = 12
NEIGHBOUR_CYCLES = 10
NGATE_TOLERANCE = 5e-3
OTHERS = 6


@dataclass(frozen=True)
class Swing:
    name: str
    high: float
    vref: float


SWINGS = {
    "s085": Swing("s085", 0.85, 0.55),
    "s065": Swing("s065", 0.65, 0.52),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# waveform measurements

def _first_between(times, start, stop, what):
    inside = times[(times >= start) & (times < stop)]
    if inside.size == 0:
        raise MeasurementError(f"no {what} between {start * 1e9:.3f} ns and {stop * 1e9:.3f} ns")
    return inside[0]


def cycle_bounds(t, vin, vref, start, count):
    if count < 1:
        raise MeasurementError("at least one cycle is needed")
    rises = crossings(t, vin, vref, +1)
    rises = rises[rises >= start]
    if rises.size < count + 1:
        raise MeasurementError(f"the input rises {rises.size} times after {start * 1e9:.3f} ns, {count + 1} are needed")
    return rises[: count + 1]


def time_above(t, v, level, start, stop):
    tw, vw = window(t, v, start, stop)
    ta, tb, va, vb = tw[:-1], tw[1:], vw[:-1], vw[1:]
    high_a, high_b = va >= level, vb >= level
    total = np.sum((tb - ta)[high_a & high_b])

    # Split the segments that cross the level at the crossing
    mixed = high_a != high_b
    tc = ta[mixed] + (level - va[mixed]) * (tb[mixed] - ta[mixed]) / (vb[mixed] - va[mixed])
    total += np.sum(np.where(high_a[mixed], tc - ta[mixed], tb[mixed] - tc))
    return float(total)


def cycle_high_fractions(t, v, level, bounds):
    rises = crossings(t, v, level, +1)
    falls = crossings(t, v, level, -1)
    fractions = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        switched = np.any((rises >= start) & (rises < stop)) and np.any((falls >= start) & (falls < stop))
        fractions.append(time_above(t, v, level, start, stop) / (stop - start) if switched else np.nan)
    return np.array(fractions)


def cycle_duty_errors(t, vin, vout, vref, vhalf, bounds):
    fin = cycle_high_fractions(t, vin, vref, bounds)
    if np.any(np.isnan(fin)):
        raise MeasurementError("the input does not switch in every cycle")
    return 100.0 * (cycle_high_fractions(t, vout, vhalf, bounds) - fin)


def duty_cycle_error(t, vin, vout, vref, vhalf, bounds):
    errors = cycle_duty_errors(t, vin, vout, vref, vhalf, bounds)
    if np.any(np.isnan(errors)):
        missing = int(np.nonzero(np.isnan(errors))[0][0])
        raise MeasurementError(f"the output does not cross half of VDD both ways in cycle {missing}")
    return float(np.mean(errors))


def cycle_logic_ok(t, vin, vout, vref, vhalf, bounds):
    t, vout = _trace(t, vout)
    in_fall = crossings(t, vin, vref, -1)
    high, low = [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        f = _first_between(in_fall, start, stop, "input fall")
        high.append(np.interp(0.5 * (start + f), t, vout))
        low.append(np.interp(0.5 * (f + stop), t, vout))
    return (np.array(high) >= vhalf) & (np.array(low) < vhalf)


def first_good_cycle(good):
    good = np.asarray(good, dtype=bool)
    if good.size == 0:
        raise MeasurementError("no cycles to judge")
    if not good[-1]:
        raise MeasurementError(f"the receiver is still wrong in the last of {good.size} cycles")
    bad = np.nonzero(~good)[0]
    return 0 if bad.size == 0 else int(bad[-1]) + 1


def largest_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)):
        raise MeasurementError("a value is missing")
    return float(values[np.argmax(np.abs(values))])


def average(t, v, start, stop):
    return integral(t, v, start, stop) / (stop - start)


def through_charge(t, first, second, start, stop):
    # Count only the current that both switches carry at once, so that gate charging through MN34 and
    # coupling into NGATE through MN35 drop out.
    t, first = _trace(t, first)
    t, second = _trace(t, second)
    return integral(t, np.minimum(np.abs(first), np.abs(second)), start, stop)


def cycle_means(t, v, bounds):
    return np.array([average(t, v, start, stop) for start, stop in zip(bounds[:-1], bounds[1:])])


def settle_cycles(t, v, bounds, tolerance):
    means = cycle_means(t, v, bounds)
    return first_good_cycle(np.abs(means - means[-1]) <= tolerance)


# ngspice output

# schematic netlists

# Take the widest finger from the template's device bands, which every drawn cell keeps
FINGER_LIMITS = {
    "sg13_lv_nmos": (0.30, (template.NMOS_TOP - template.NMOS_LOWEST) / 1000),
    "sg13_lv_pmos": (0.30, (template.PMOS_HIGHEST - template.PMOS_BOTTOM) / 1000),
}
SHORTEST = 0.13
PAIR = {"RXBUF_EN": ("MN0", "MN5"), "BIASGEN": ("MN0",)}
PAIR_LENGTH = (0.30, 0.50)


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)


def _joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _length(value):
    match = re.fullmatch(r"(" + NUMBER + r")u", value, flags=re.IGNORECASE)
    if not match:
        raise MeasurementError(f"size {value} is not written in um")
    return float(match.group(1))


def read_cdl(text):
    subckt = None
    for line in _joined_lines(text):
        words = line.split()
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if subckt is not None:
                raise MeasurementError("a .SUBCKT opens inside another")
            if len(words) < 3:
                raise MeasurementError(".SUBCKT without a name and ports")
            subckt = Subckt(words[1], words[2:])
        elif keyword == ".ENDS":
            if subckt is None:
                raise MeasurementError(".ENDS without .SUBCKT")
            if not subckt.devices:
                raise MeasurementError(f"{subckt.name} holds no devices")
            return subckt
        elif keyword.startswith("M") and subckt is not None:
            if len(words) < 6 or words[5] not in FINGER_LIMITS:
                raise MeasurementError(f"{words[0]} is not a four-terminal device of a known model")
            if words[0] in {device.name for device in subckt.devices}:
                raise MeasurementError(f"{words[0]} appears twice")
            params = {}
            for word in words[6:]:
                key, _, value = word.partition("=")
                params[key.lower()] = value
            if set(params) != {"w", "l", "ng"}:
                raise MeasurementError(f"{words[0]} must give exactly w, l and ng")
            subckt.devices.append(Device(words[0], words[1:5], words[5], params))
        else:
            raise MeasurementError(f"unexpected line in the CDL: {line}")
    raise MeasurementError("the CDL has no complete .SUBCKT")


def device_size(device):
    try:
        fingers = int(device.params["ng"])
    except ValueError:
        raise MeasurementError(f"{device.name} has ng={device.params['ng']}, which is no whole number") from None
    return _length(device.params["w"]), _length(device.params["l"]), fingers


def on_grid(value):
    return abs(value * 100 - round(value * 100)) < 1e-6


def check_sizes(subckt):
    problems = []
    for device in subckt.devices:
        w, l, ng = device_size(device)
        low, high = FINGER_LIMITS[device.model]
        if ng < 1:
            problems.append(f"{device.name} has {ng} fingers")
            continue
        finger = w / ng
        if not low - 1e-9 <= finger <= high + 1e-9:
            problems.append(f"{device.name} finger width {finger:.3f} um outside {low:.2f} to {high:.2f} um")
        if not (on_grid(finger) and on_grid(l)):
            problems.append(f"{device.name} finger width or length off the 0.01 um grid")
        if l < SHORTEST - 1e-9:
            problems.append(f"{device.name} length {l:.2f} um below {SHORTEST:.2f} um")
        pair = PAIR.get(subckt.name, ())
        if device.name in pair and not PAIR_LENGTH[0] - 1e-9 <= l <= PAIR_LENGTH[1] + 1e-9:
            problems.append(f"{device.name} length {l:.2f} um outside {PAIR_LENGTH[0]:.2f} to {PAIR_LENGTH[1]:.2f} um")
    return problems


def spice_subckt(subckt, name=None, gates=None):
    gates = gates or {}
    lines = [f".subckt {name or subckt.name} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        d, g, s, b = device.nodes
        g = gates.get(device.name, g)
        sizes = " ".join(f"{key}={device.params[key]}" for key in ("w", "l", "ng"))
        lines.append(f"X{device.name} {d} {g} {s} {b} {device.model} {sizes}")
    lines.append(".ends")
    return "\n".join(lines)


def original_enable(subckt):
    names = {device.name for device in subckt.devices}
    if not {"MN34", "MN35"} <= names:
        raise MeasurementError("RXBUF_EN has no MN34 and MN35")
    return spice_subckt(subckt, "RXBUF_EN_ORIGINAL", {"MN34": "EN", "MN35": "ENB"})


def cell_netlists():
    """The subcircuits of RXBUF_EN, of RXBUF_EN with the original enable gating, and of BIASGEN, from the schematics."""
    receiver = read_cdl((CELLS / "RXBUF_EN.cdl").read_text())
    bias = read_cdl((CELLS / "BIASGEN.cdl").read_text())
    return "\n\n".join([spice_subckt(receiver), original_enable(receiver), spice_subckt(bias)]) + "\n"


# specification

def load_corners():
    corners = {}
    for path in (LIMITS, PVT_LIMITS):
        for row in tomllib.loads(path.read_text())["corner"]:
            corners[row["name"]] = Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]))
    missing = [name for name in CI_CORNERS if name not in corners]
    if missing:
        raise MeasurementError(f"the specification names no corner {', '.join(missing)}")
    return corners


def duty_limit():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    row = rows["rx_duty_RXBUF_EN_s085"]
    return min(abs(row["min"]), abs(row["max"]))


# decks

def pulse(swing, delay=FIRST_EDGE):
    # Shorten the flat top so that the input is above VREF for 37.5 % of the period.
    width = DUTY * PERIOD - 2 * EDGE * (1 - swing.vref / swing.high)
    return f"PULSE(0 {swing.high} {delay:.4e} {EDGE:.4e} {EDGE:.4e} {width:.6e} {PERIOD:.4e})"


def deck_head(title, corner, swing):
    return "\n".join([
        f"* {title}",
        model_lines(corner),
        ".include cells.spice",
        f".temp {corner.temp}",
        f"vddrx vddrx 0 {corner.vdd}",
        f"vddbg vddbg 0 {corner.vdd}",
        f"vref vref 0 {swing.vref}",
        "xbias vref vddbg vbias vddbg 0 BIASGEN",
    ])




SWITCH_CURRENTS = ["@n.xnew.xmn34.nsg13_lv_nmos[ids]", "@n.xnew.xmn35.nsg13_lv_nmos[ids]"]
ENABLE_NAMES = ["time", "v(in)", "v(y1)", "v(y2)", "v(en2)", "v(vbias)", "v(xnew.ngate)", "i(vcharge)"] + SWITCH_CURRENTS


def enable_deck(corner, swing, variant, ramp, others):
    cell = "RXBUF_EN" if variant == "new" else "RXBUF_EN_ORIGINAL"
    stop = ENABLE_AT + ramp + (ENABLE_CYCLES + 1.5) * PERIOD
    lines = [
        deck_head(f"enable beside a running receiver, {corner.name}, {swing.name}, {variant}, "
                  f"{ramp * 1e12:.0f} ps, others {others}", corner, swing),
        f"vin in 0 {pulse(swing)}",
        f"ven1 en1 0 {corner.vdd}",
        f"ven2 en2 0 PWL(0 0 {ENABLE_AT:.4e} 0 {ENABLE_AT + ramp:.4e} {corner.vdd})",
        "xrun in vref vbias en1 y1 vddrx 0 RXBUF_EN",
        "vcharge vbias vbias2 0",
        f"xnew in vref vbias2 en2 y2 vddrx 0 {cell}",
        f"cy1 y1 0 {LOAD}",
        f"cy2 y2 0 {LOAD}",
    ]
    if others != "none":
        enable = "en1" if others == "running" else "0"
        for index in range(OTHERS):
            lines.append(f"xother{index} in vref vbias {enable} yother{index} vddrx 0 RXBUF_EN")
            lines.append(f"cyother{index} yother{index} 0 {LOAD}")
    vectors = " ".join(ENABLE_NAMES[1:])
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
        f"wrdata wave.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# enable study

@dataclass(frozen=True)
class Job:
    kind: str
    corner: Corner
    swing: Swing
    variant: str = "new"
    ramp: float = EDGE
    others: str = "none"

    @property
    def name(self):
        name = f"{self.kind}.{self.corner.name}.{self.swing.name}"
        if self.kind == "enable":
            name += f".{self.variant}.{self.ramp * 1e12:.0f}ps.{self.others}"
        return name


def settled_bounds(t, vin, vref, count):
    return cycle_bounds(t, vin, vref, FIRST_EDGE + (SKIP_CYCLES - 0.5) * PERIOD, count)


def measure_enable(job, folder):
    wave = read_table(folder / "wave.txt", ENABLE_NAMES)
    t, vin, vbias = wave["time"], wave["v(in)"], wave["v(vbias)"]
    vdd, vref = job.corner.vdd, job.swing.vref
    enabled = crossings(t, wave["v(en2)"], vdd / 2, +1)
    if enabled.size != 1:
        raise MeasurementError(f"EN crosses half of VDD {enabled.size} times")

    # Take the cycles before, around and after the enable
    rises = crossings(t, vin, vref, +1)
    if not np.any(rises <= ENABLE_AT):
        raise MeasurementError("the input does not rise before the enable")
    before = settled_bounds(t, vin, vref, 3)
    if before[-1] > ENABLE_AT:
        raise MeasurementError("the cycles before the enable run past it")
    around = cycle_bounds(t, vin, vref, rises[rises <= ENABLE_AT][-1], NEIGHBOUR_CYCLES)
    after = cycle_bounds(t, vin, vref, enabled[0], ENABLE_CYCLES)

    # Judge each cycle of the newly enabled receiver
    good = cycle_logic_ok(t, vin, wave["v(y2)"], vref, vdd / 2, after)
    errors = cycle_duty_errors(t, vin, wave["v(y2)"], vref, vdd / 2, after)
    good &= np.abs(np.nan_to_num(errors, nan=np.inf)) <= duty_limit()

    # Measure the running receiver and VBIAS
    neighbour = cycle_duty_errors(t, vin, wave["v(y1)"], vref, vdd / 2, around)
    baseline = duty_cycle_error(t, vin, wave["v(y1)"], vref, vdd / 2, before)
    level = average(t, vbias, before[0], before[-1])
    quiet = (t >= before[0]) & (t <= before[-1])
    disturbed = (t >= ENABLE_AT) & (t <= around[-1])
    switches = [wave[name] for name in SWITCH_CURRENTS]

    figures = {
        "through_charge_fc": through_charge(t, *switches, ENABLE_AT, around[-1]) * 1e15,
        "vbias_charge_fc": integral(t, wave["i(vcharge)"], ENABLE_AT, around[-1]) * 1e15,
        "vbias_mv": level * 1e3,
        "vbias_ripple_mv": (level - float(np.min(vbias[quiet]))) * 1e3,
        "vbias_dip_mv": (level - float(np.min(vbias[disturbed]))) * 1e3,
        "neighbour_dcd_pct": largest_magnitude(neighbour),
        "neighbour_baseline_pct": baseline,
        "neighbour_shift_pct": largest_magnitude(neighbour - baseline),
        "ngate_settle_cycles": settle_cycles(t, wave["v(xnew.ngate)"], after, NGATE_TOLERANCE),
    }
    try:
        figures["first_good_cycle"] = first_good_cycle(good)
    except MeasurementError as error:
        figures["first_good_cycle"] = f"missing ({error})"
    prefix = f"enable.{job.swing.name}.{job.variant}.{job.ramp * 1e12:.0f}ps.{job.others}."
    return {prefix + name: value for name, value in figures.items()}


def run_job(job, netlists, build=BUILD):
    folder = build / job.name
    started = time.monotonic()
    run_ngspice(folder, enable_deck(job.corner, job.swing, job.variant, job.ramp, job.others), {"cells.spice": netlists})
    figures = {f"{job.corner.name}.{name}": value for name, value in measure_enable(job, folder).items()}
    return figures, time.monotonic() - started


def plan(corners, every_corner):
    ci = [corners[name] for name in CI_CORNERS]
    full = list(corners.values()) if every_corner else ci
    s085 = SWINGS["s085"]
    design = corners["ss_m40"]
    jobs = [Job("enable", corner, swing) for corner in full for swing in SWINGS.values()]

    # Compare the original gating with the non-overlapping one
    for variant in ("original", "new"):
        for ramp in (500e-12, 2e-9):
            jobs.append(Job("enable", design, s085, variant, ramp))

    # Enable one of eight with the other six off or running
    for others in ("off", "running"):
        jobs.append(Job("enable", design, s085, "new", 500e-12, others))
    return jobs


# bench decks through signoff sim

SIM_LINE = re.compile(r"^(\w+) (\w+)( mismatch)?: (.*)$")
SIM_FIGURE = re.compile(r"^(\w+)=(" + NUMBER + r"|none)$")
SIM_RANGE = re.compile(r"^(\w+)=(" + NUMBER + r")\.\.(" + NUMBER + r")$")
SIM_MORE = re.compile(r" and \d+ more$")
SIM_FOLDER = re.compile(r"runs in (\S+)$", re.MULTILINE)
LOG_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(" + NUMBER + r")(?:\s|$)")
SIM_SPREAD = re.compile(r"^(\w+)=(?:none|" + NUMBER + r"\.\." + NUMBER + r"\(sigma (" + NUMBER + r")\))$")


def bench_entries(path=BENCH_TABLE):
    """The [[bench]] entries of signoff/benches.toml, in their order."""
    try:
        entries = tomllib.loads(Path(path).read_text())["bench"]
        names = [entry["name"] for entry in entries]
    except (FileNotFoundError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path} names no benches: {error}") from None
    if not names:
        raise MeasurementError(f"{path} names no benches")
    return entries


def bench_names(path=BENCH_TABLE):
    """The benches that the configurations include, in the order of signoff/benches.toml."""
    return [entry["name"] for entry in bench_entries(path)]


def sim_command(bench, every_corner, schematic):
    command = ["signoff", "sim", CONFIGS[every_corner], bench]
    return command + ["--schematic"] if schematic else command


def parse_sim(bench, text):
    """Figures of one signoff sim run, keyed CORNER.BENCH.NAME; a figure printed as none is left out.

    signoff shortens a long line with "and N more"; run_bench reads the rest from the run logs.
    Every line that names the bench must be a corner followed by name=value pairs, or the spread of
    the mismatch samples, whose sigma is kept as NAME_sigma. A name that the deck printed more than
    once, as a measure inside a loop does, comes as least..greatest and is kept as NAME_least and
    NAME_greatest. A run that signoff voided or could not read raises, so that no missing corner
    passes unseen.
    """
    figures, seen = {}, set()
    for line in text.splitlines():
        if not line.startswith(bench + " "):
            continue
        match = SIM_LINE.match(line)
        if not match or match.group(1) != bench:
            raise MeasurementError(f"signoff sim {bench}: unreadable line: {line}")
        corner, spread, rest = match.group(2), bool(match.group(3)), match.group(4)
        rest = SIM_MORE.sub("", rest)
        if (corner, spread) in seen:
            raise MeasurementError(f"signoff sim {bench}: corner {corner} printed twice")
        seen.add((corner, spread))
        for pair in rest.split(", "):
            span = None if spread else SIM_RANGE.match(pair)
            if span:
                figures[f"{corner}.{bench}.{span.group(1)}_least"] = float(span.group(2))
                figures[f"{corner}.{bench}.{span.group(1)}_greatest"] = float(span.group(3))
                continue
            figure = (SIM_SPREAD if spread else SIM_FIGURE).match(pair)
            if not figure:
                raise MeasurementError(f"signoff sim {bench} {corner}: {rest}")
            if spread and figure.group(2) is not None:
                figures[f"{corner}.{bench}.{figure.group(1)}_sigma"] = float(figure.group(2))
            elif not spread and figure.group(2) != "none":
                figures[f"{corner}.{bench}.{figure.group(1)}"] = float(figure.group(2))
    if not any(not spread for _, spread in seen):
        raise MeasurementError(f"signoff sim {bench} printed no figures")
    return figures


def run_bench(bench, every_corner, schematic):
    started = time.monotonic()
    command = sim_command(bench, every_corner, schematic)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise MeasurementError("signoff is not on PATH") from None
    text = result.stdout + result.stderr
    # Take exit status 1 as a missed row, which the study reports and signoff judges
    if result.returncode not in (0, 1):
        last = text.strip().splitlines()[-1] if text.strip() else "no output"
        raise MeasurementError(f"{' '.join(command)} exited with {result.returncode}: {last}")
    printed = parse_sim(bench, text)
    folder = SIM_FOLDER.search(text)
    if not folder:
        raise MeasurementError(f"{' '.join(command)} named no run folder")
    corners = {key.split(".")[0] for key in printed}
    logged = {}
    for corner in sorted(corners):
        logged.update({f"{corner}.{bench}.{name}": value
                       for name, value in log_figures(ROOT / folder.group(1) / bench / corner / "run.log").items()})
    return merge_figures(printed, logged), time.monotonic() - started


def log_figures(path):
    """Every 'name = number' line of one ngspice log, as text_figures reads them."""
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return text_figures(path.read_text())


def text_figures(text):
    """Every 'name = number' line of ngspice's output, named as signoff prints it (lower case).

    A name printed more than once, as a measure inside a loop is, gives NAME_least and NAME_greatest.
    """
    values = {}
    for line in text.splitlines():
        match = LOG_FIGURE.match(line)
        if match:
            values.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    figures = {}
    for name, found in values.items():
        if len(found) == 1:
            figures[name] = found[0]
        else:
            figures[name + "_least"], figures[name + "_greatest"] = min(found), max(found)
    return figures


def merge_figures(printed, logged):
    """The logged figures, after checking that each figure that signoff printed agrees with its log.

    The spread of mismatch samples comes from runs whose logs lie elsewhere, so it is taken as printed.
    """
    merged = dict(logged)
    for key, value in printed.items():
        if key.endswith("_sigma"):
            merged[key] = value
            continue
        if key not in logged:
            raise MeasurementError(f"{key} is printed by signoff but missing from its run log")
        if abs(logged[key] - value) > 1e-3 * max(abs(value), abs(logged[key])) + 1e-15:
            raise MeasurementError(f"{key} is {value:g} in signoff's output and {logged[key]:g} in its run log")
    return merged


# report

def least_and_greatest(values):
    if not values:
        raise MeasurementError("no values to compare")
    return min(values, key=values.get), max(values, key=values.get)


def show(name, value, log=None):
    if isinstance(value, float):
        text = f"{value:.4g}"
    else:
        text = str(value)
    line = f"{name} = {text}"
    print(line, flush=True)
    if log is not None:
        log.append(line)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nuswing.study", description="Study of RXBUF_EN and BIASGEN on the project's bench decks")
    parser.add_argument("--pvt", action="store_true",
                        help="run at the seven corners of nuswing_pvt, not only at tt_27 and ss_m40")
    parser.add_argument("--extracted", action="store_true",
                        help="run the bench decks on the netlists of signoff extract instead of the schematics")
    parser.add_argument("--workers", type=int, default=MOST_WORKERS, choices=range(1, MOST_WORKERS + 1))
    args = parser.parse_args(argv)
    log = []

    # Check the sizes in the schematics
    for cell in ("RXBUF_EN", "BIASGEN"):
        problems = check_sizes(read_cdl((CELLS / f"{cell}.cdl").read_text()))
        for problem in problems:
            print(f"study: {cell}: {problem}", flush=True)
        show(f"size.{cell}.problems", len(problems), log)
        if problems:
            return 1

    # Keep the enable runs on the schematic, because they probe MN34 and MN35 by name
    corners = load_corners()
    build = BUILD.with_name("study_extracted") if args.extracted else BUILD
    jobs = [] if args.extracted else plan(corners, args.pvt)
    try:
        netlists = cell_netlists()
        benches = bench_names()
    except MeasurementError as error:
        print(f"study: {error}", flush=True)
        return 1
    print(f"study: {len(benches)} benches through signoff sim and {len(jobs)} enable runs on {args.workers} workers", flush=True)
    started = time.monotonic()
    figures, failed = {}, []
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        pending = {pool.submit(run_bench, bench, args.pvt, not args.extracted): bench for bench in benches}
        pending |= {pool.submit(run_job, job, netlists, build): job.name for job in jobs}
        total = len(pending)
        for done, future in enumerate(as_completed(pending), start=1):
            name = pending[future]
            try:
                result, seconds = future.result()
            except MeasurementError as error:
                failed.append(name)
                print(f"study: [{done}/{total}] {name} failed: {error}", flush=True)
                continue
            print(f"study: [{done}/{total}] {name} done in {seconds:.1f} s", flush=True)
            for key in sorted(result):
                show(key, result[key], log)
            figures.update(result)

    # Show the spread of the tail current
    tails = {key: value for key, value in figures.items() if ".biasgen_dc.itail_ua_" in key}
    if tails:
        least, greatest = least_and_greatest(tails)
        show("study.itail_ua_least", f"{tails[least]:.4g} ({least.split('.')[0]})", log)
        show("study.itail_ua_greatest", f"{tails[greatest]:.4g} ({greatest.split('.')[0]})", log)
    show("study.failed_runs", len(failed), log)
    show("study.wall_s", round(time.monotonic() - started, 1), log)

    build.mkdir(parents=True, exist_ok=True)
    command = "PYTHONPATH=. .venv/bin/python -m nuswing.study" + (" --pvt" if args.pvt else "") + (" --extracted" if args.extracted else "")
    source = "Bench decks on the netlists of signoff extract" if args.extracted else "Bench decks and enable runs on the schematics"
    header = [f"# Generated by {command}; do not edit", f"# {source}; signoff sim prints the figures and judges nothing"]
    (build / "figures.txt").write_text("\n".join(header + log) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
