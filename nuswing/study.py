# Receiver and bias schematic study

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

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
CELLS = ROOT / "cells"
BUILD = ROOT / "build" / "study"
LIMITS = ROOT / "signoff" / "nuswing.limits.toml"
PVT_LIMITS = ROOT / "signoff" / "nuswing_pvt.limits.toml"

# operating points
PERIOD = 4e-9
DUTY = 0.375
EDGE = 50e-12
LOAD = 10e-15
FIRST_EDGE = 0.5e-9
SKIP_CYCLES = 2
MEASURED_CYCLES = 10
STEP = 5e-12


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


class MeasurementError(ValueError):
    pass


# waveform measurements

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
    above = v >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _first_between(times, start, stop, what):
    inside = times[(times >= start) & (times < stop)]
    if inside.size == 0:
        raise MeasurementError(f"no {what} between {start * 1e9:.3f} ns and {stop * 1e9:.3f} ns")
    return inside[0]


def cycle_bounds(t, vin, vref, start, count):
    rises = crossings(t, vin, vref, +1)
    rises = rises[rises >= start]
    if rises.size < count + 1:
        raise MeasurementError(f"the input rises {rises.size} times after {start * 1e9:.3f} ns, {count + 1} are needed")
    return rises[: count + 1]


def edge_delays(t, vin, vout, vref, vhalf, bounds):
    in_rise = crossings(t, vin, vref, +1)
    in_fall = crossings(t, vin, vref, -1)
    out_rise = crossings(t, vout, vhalf, +1)
    out_fall = crossings(t, vout, vhalf, -1)
    rise, fall = [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        r = _first_between(in_rise, start, stop, "input rise")
        f = _first_between(in_fall, r, stop, "input fall")
        rise.append(_first_between(out_rise, r, f + (stop - start), "output rise") - r)
        fall.append(_first_between(out_fall, f, stop + (stop - start), "output fall") - f)
    return np.array(rise), np.array(fall)


def worst_delay(rise, fall):
    return max(float(np.max(rise)), float(np.max(fall)))


def time_above(t, v, level, start, stop):
    t, v = _trace(t, v)
    ta = np.clip(t[:-1], start, stop)
    tb = np.clip(t[1:], start, stop)
    span = t[1:] - t[:-1]
    keep = (tb > ta) & (span > 0)
    ta, tb = ta[keep], tb[keep]
    slope = (v[1:] - v[:-1])[keep] / span[keep]
    base_t, base_v = t[:-1][keep], v[:-1][keep]
    va = base_v + slope * (ta - base_t)
    vb = base_v + slope * (tb - base_t)
    both = (va >= level) & (vb >= level)
    total = np.sum((tb - ta)[both])
    mixed = (va >= level) != (vb >= level)
    tc = ta[mixed] + (level - va[mixed]) * (tb[mixed] - ta[mixed]) / (vb[mixed] - va[mixed])
    starts_high = va[mixed] >= level
    total += np.sum(np.where(starts_high, tc - ta[mixed], tb[mixed] - tc))
    return float(total)


def cycle_high_fractions(t, v, level, bounds):
    rises = crossings(t, v, level, +1)
    falls = crossings(t, v, level, -1)
    fractions = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        switched = np.any((rises >= start) & (rises < stop)) and np.any((falls >= start) & (falls < stop))
        fractions.append(time_above(t, v, level, start, stop) / (stop - start) if switched else np.nan)
    return np.array(fractions)


def duty_cycle_error(t, vin, vout, vref, vhalf, bounds):
    fin = cycle_high_fractions(t, vin, vref, bounds)
    fout = cycle_high_fractions(t, vout, vhalf, bounds)
    if np.any(np.isnan(fin)):
        raise MeasurementError("the input does not switch in every cycle")
    if np.any(np.isnan(fout)):
        missing = int(np.nonzero(np.isnan(fout))[0][0])
        raise MeasurementError(f"the output does not cross half of VDD both ways in cycle {missing}")
    return 100.0 * float(np.mean(fout - fin))


def output_levels(t, v, vdd, start, stop):
    t, v = _trace(t, v)
    window = v[(t >= start) & (t <= stop)]
    if window.size == 0:
        raise MeasurementError("no output samples in the settled window")
    return 100.0 * float(np.max(window)) / vdd, 100.0 * float(np.min(window)) / vdd


def _phase_samples(t, vin, vout, vref, bounds):
    in_fall = crossings(t, vin, vref, -1)
    high, low = [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        f = _first_between(in_fall, start, stop, "input fall")
        high.append(np.interp(0.5 * (start + f), t, vout))
        low.append(np.interp(0.5 * (f + stop), t, vout))
    return np.array(high), np.array(low)


def cycle_logic_ok(t, vin, vout, vref, vhalf, bounds):
    t, vout = _trace(t, vout)
    high, low = _phase_samples(t, vin, vout, vref, bounds)
    return (high >= vhalf) & (low < vhalf)


def logic_errors(t, vin, vout, vref, vhalf, bounds):
    return int(np.sum(~cycle_logic_ok(t, vin, vout, vref, vhalf, bounds)))


def cycle_duty_errors(t, vin, vout, vref, vhalf, bounds):
    fin = cycle_high_fractions(t, vin, vref, bounds)
    if np.any(np.isnan(fin)):
        raise MeasurementError("the input does not switch in every cycle")
    return 100.0 * (cycle_high_fractions(t, vout, vhalf, bounds) - fin)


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


def integral(t, v, start, stop):
    t, v = _trace(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError("the window lies outside the trace")
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)))


def settle_time(t, v, target, tolerance, start):
    t, v = _trace(t, v)
    outside = np.nonzero((np.abs(v - target) > tolerance) & (t >= start))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == t.size - 1:
        raise MeasurementError(f"the trace is still more than {tolerance * 1e3:.1f} mV from its target at the end")
    return float(t[outside[-1] + 1] - start)


# ngspice output

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_values(text, names):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        if not re.fullmatch(NUMBER, match.group(2)):
            raise MeasurementError(f"ngspice printed {match.group(1)} = {match.group(2)}, which is no number")
        values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"ngspice did not print {', '.join(missing)}")
    return values


def read_table(path, names):
    lines = Path(path).read_text().splitlines()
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


# schematic netlists

DEVICE_LIMITS = {
    "sg13_lv_nmos": (0.30, 1.00),
    "sg13_lv_pmos": (0.30, 1.10),
}
ROW_LIMIT = 28.0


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
            subckt = Subckt(words[1], words[2:])
        elif keyword == ".ENDS":
            if subckt is None:
                raise MeasurementError(".ENDS without .SUBCKT")
            return subckt
        elif keyword.startswith("M") and subckt is not None:
            if len(words) < 6 or words[5] not in DEVICE_LIMITS:
                raise MeasurementError(f"{words[0]} is not a four-terminal device of a known model")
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
    return _length(device.params["w"]), _length(device.params["l"]), int(device.params["ng"])


def on_grid(value):
    return abs(value * 100 - round(value * 100)) < 1e-6


def check_sizes(subckt):
    rows = {model: 0.0 for model in DEVICE_LIMITS}
    problems = []
    for device in subckt.devices:
        w, l, ng = device_size(device)
        low, high = DEVICE_LIMITS[device.model]
        finger = w / ng
        if not low - 1e-9 <= finger <= high + 1e-9:
            problems.append(f"{device.name} finger width {finger:.3f} um")
        if not (on_grid(finger) and on_grid(l)):
            problems.append(f"{device.name} off the 0.01 um grid")
        if not 0.13 - 1e-9 <= l <= 8.0 + 1e-9:
            problems.append(f"{device.name} length {l:.2f} um")
        rows[device.model] += ng * (l + 0.40) + 0.8
    for model, width in rows.items():
        if width >= ROW_LIMIT:
            problems.append(f"{model} row {width:.2f} um")
    return rows, problems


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


# specification

def load_corners():
    base = tomllib.loads(LIMITS.read_text())
    pvt = tomllib.loads(PVT_LIMITS.read_text())
    corners = {}
    for row in base["corner"] + pvt["corner"]:
        corners[row["name"]] = Corner(row["name"], row["process"], row["vdd"], row["temp"])
    return corners


def load_rows():
    return {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}


def judge(value, row):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def duty_limit():
    row = load_rows()["rx_duty_RXBUF_EN_s085"]
    return max(abs(row["min"]), abs(row["max"]))


# decks

def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_lines(corner):
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    diode = "dio_ss" if corner.process == "ss" else "dio_tt"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib {diode}",
        f".include {models}/sg13g2_bondpad.lib",
    ])


def spiceinit():
    osdi = sorted((pdk_root() / KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise MeasurementError(f"no OSDI models under {pdk_root()}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]) + "\n"


def cell_netlists():
    receiver = read_cdl((CELLS / "RXBUF_EN.cdl").read_text())
    bias = read_cdl((CELLS / "BIASGEN.cdl").read_text())
    return "\n\n".join([spice_subckt(receiver), original_enable(receiver), spice_subckt(bias)]) + "\n"


def pulse(swing, delay=FIRST_EDGE):
    # Place the ramps so that the input is above VREF for 37.5 % of the period.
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
        "xbias vref vbias vddbg 0 BIASGEN",
    ])


def dc_deck(corner, swing):
    return "\n".join([
        deck_head(f"bias and off state, {corner.name}, {swing.name}", corner, swing),
        "vin in 0 0",
        f"ven en 0 {corner.vdd}",
        "xrx in vref vbias en y vddrx 0 RXBUF_EN",
        f"cy y 0 {LOAD}",
        ".control",
        "op",
        "let itail = @n.xrx.xmn4.nsg13_lv_nmos[ids]",
        "let ntail = v(xrx.ntail)",
        "let vbias = v(vbias)",
        "let isupply = -i(vddbg)",
        "let irx = -i(vddrx)",
        "print itail ntail vbias isupply irx",
        "alter ven dc = 0",
        "op",
        "let ioff_low = -i(vddrx)",
        "print ioff_low",
        f"alter vin dc = {swing.high}",
        "op",
        "let ioff_high = -i(vddrx)",
        "print ioff_high",
        ".endc",
        ".end",
    ]) + "\n"


DC_NAMES = ["itail", "ntail", "vbias", "isupply", "irx", "ioff_low", "ioff_high"]
RUN_CYCLES = SKIP_CYCLES + MEASURED_CYCLES + 1


def tran_deck(corner, swing):
    stop = FIRST_EDGE + RUN_CYCLES * PERIOD + 0.5e-9
    return "\n".join([
        deck_head(f"250 MHz, {corner.name}, {swing.name}", corner, swing),
        f"vin in 0 {pulse(swing)}",
        f"ven en 0 {corner.vdd}",
        "xrx in vref vbias en y vddrx 0 RXBUF_EN",
        f"cy y 0 {LOAD}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(in) v(y) i(vddrx)",
        f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
        "wrdata wave.txt v(in) v(y) i(vddrx)",
        ".endc",
        ".end",
    ]) + "\n"


ENABLE_AT = FIRST_EDGE + 6.25 * PERIOD
ENABLE_CYCLES = 12


def enable_deck(corner, swing, variant, ramp):
    cell = "RXBUF_EN" if variant == "new" else "RXBUF_EN_ORIGINAL"
    stop = ENABLE_AT + ramp + (ENABLE_CYCLES + 1.5) * PERIOD
    return "\n".join([
        deck_head(f"enable with a running neighbour, {corner.name}, {swing.name}, {variant}, {ramp * 1e12:.0f} ps", corner, swing),
        f"vin in 0 {pulse(swing)}",
        f"vddnew vddnew 0 {corner.vdd}",
        f"ven1 en1 0 {corner.vdd}",
        f"ven2 en2 0 PWL(0 0 {ENABLE_AT:.4e} 0 {ENABLE_AT + ramp:.4e} {corner.vdd})",
        "xrun in vref vbias en1 y1 vddrx 0 RXBUF_EN",
        "vcharge vbias vbias2 0",
        f"xnew in vref vbias2 en2 y2 vddnew 0 {cell}",
        f"cy1 y1 0 {LOAD}",
        f"cy2 y2 0 {LOAD}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(in) v(y1) v(y2) v(en2) v(vbias) v(xnew.ngate) i(vcharge) i(vddnew)",
        f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
        "wrdata wave.txt v(in) v(y1) v(y2) v(en2) v(vbias) v(xnew.ngate) i(vcharge) i(vddnew)",
        ".endc",
        ".end",
    ]) + "\n"


# jobs

@dataclass
class Job:
    kind: str
    corner: Corner
    swing: Swing
    variant: str = "new"
    ramp: float = 0.0

    @property
    def name(self):
        name = f"{self.kind}.{self.corner.name}.{self.swing.name}"
        if self.kind == "enable":
            name += f".{self.variant}.{self.ramp * 1e12:.0f}ps"
        return name


def run_ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "cells.spice").write_text(cell_netlists())
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    trouble = [line for line in text.splitlines() if re.search(r"\berror\b|\bfatal\b|too small", line, re.IGNORECASE)]
    if result.returncode != 0 or trouble:
        raise MeasurementError(f"ngspice failed in {folder}: {'; '.join(trouble[:3]) or result.returncode}")
    return text


def measure_dc(job, text):
    v = parse_values(text, DC_NAMES)
    prefix = f"{job.corner.name}."
    s = job.swing.name
    return {
        prefix + f"biasgen_dc.itail_ua_{s}": v["itail"] * 1e6,
        prefix + f"biasgen_dc.isupply_ua_{s}": v["isupply"] * 1e6,
        prefix + f"biasgen_dc.vbias_mv_{s}": v["vbias"] * 1e3,
        prefix + f"rx_dc.RXBUF_EN_{s}_ntail_mv": v["ntail"] * 1e3,
        prefix + f"rx_dc.RXBUF_EN_{s}_idd_ua": v["irx"] * 1e6,
        prefix + f"rx_off.idd_na_low_{s}": v["ioff_low"] * 1e9,
        prefix + f"rx_off.idd_na_high_{s}": v["ioff_high"] * 1e9,
    }


def measure_tran(job, folder):
    wave = read_table(folder / "wave.txt", ["time", "v(in)", "v(y)", "i(vddrx)"])
    t, vin, y = wave["time"], wave["v(in)"], wave["v(y)"]
    vdd, vref = job.corner.vdd, job.swing.vref
    bounds = cycle_bounds(t, vin, vref, FIRST_EDGE + (SKIP_CYCLES - 0.5) * PERIOD, MEASURED_CYCLES)
    high, low = output_levels(t, y, vdd, bounds[0], bounds[-1])
    prefix = f"{job.corner.name}.rx250.RXBUF_EN_{job.swing.name}_"
    figures = {
        prefix + "yhigh_pct": high,
        prefix + "ylow_pct": low,
        prefix + "errors": logic_errors(t, vin, y, vref, vdd / 2, bounds),
        prefix + "power_uw": -vdd * average(t, wave["i(vddrx)"], bounds[0], bounds[-1]) * 1e6,
    }
    rise, fall = edge_delays(t, vin, y, vref, vdd / 2, bounds)
    figures[prefix + "tpd_rise_ps"] = float(np.max(rise)) * 1e12
    figures[prefix + "tpd_fall_ps"] = float(np.max(fall)) * 1e12
    figures[prefix + "tpd_ps"] = worst_delay(rise, fall) * 1e12
    figures[prefix + "dcd_pct"] = duty_cycle_error(t, vin, y, vref, vdd / 2, bounds)
    return figures


def measure_enable(job, folder):
    names = ["time", "v(in)", "v(y1)", "v(y2)", "v(en2)", "v(vbias)", "v(xnew.ngate)", "i(vcharge)", "i(vddnew)"]
    wave = read_table(folder / "wave.txt", names)
    t, vin = wave["time"], wave["v(in)"]
    vdd, vref = job.corner.vdd, job.swing.vref
    limit = duty_limit()
    enabled = crossings(t, wave["v(en2)"], vdd / 2, +1)
    if enabled.size != 1:
        raise MeasurementError(f"EN crosses half of VDD {enabled.size} times")
    before = cycle_bounds(t, vin, vref, FIRST_EDGE + (SKIP_CYCLES - 0.5) * PERIOD, 3)
    after = cycle_bounds(t, vin, vref, enabled[0], ENABLE_CYCLES)
    prefix = f"{job.corner.name}.enable.{job.swing.name}.{job.variant}.{job.ramp * 1e12:.0f}ps."

    # Judge each cycle of the newly enabled receiver
    good = cycle_logic_ok(t, vin, wave["v(y2)"], vref, vdd / 2, after)
    dcd = cycle_duty_errors(t, vin, wave["v(y2)"], vref, vdd / 2, after)
    good &= ~np.isnan(dcd) & (np.abs(np.nan_to_num(dcd, nan=1e9)) <= limit)

    # Measure the neighbour over the 10 cycles after the enable
    neighbour = cycle_duty_errors(t, vin, wave["v(y1)"], vref, vdd / 2, after[:11])
    baseline = duty_cycle_error(t, vin, wave["v(y1)"], vref, vdd / 2, before)

    start = ENABLE_AT
    vbias_before = float(np.interp(start, t, wave["v(vbias)"]))
    window = (t >= start)
    figures = {
        prefix + "charge_fc": integral(t, wave["i(vcharge)"], start, t[-1]) * 1e15,
        prefix + "vbias_dip_mv": (vbias_before - float(np.min(wave["v(vbias)"][window]))) * 1e3,
        prefix + "ngate_settle_ns": settle_time(t, wave["v(xnew.ngate)"] - wave["v(vbias)"], 0.0, 0.005, enabled[0]) * 1e9,
        prefix + "neighbour_dcd_pct": largest_magnitude(neighbour),
        prefix + "neighbour_shift_pct": largest_magnitude(neighbour - baseline),
        prefix + "idd_off_na_clocked": -average(t, wave["i(vddnew)"], before[0], before[-1]) * 1e9,
    }
    try:
        figures[prefix + "first_good_cycle"] = first_good_cycle(good)
    except MeasurementError as error:
        figures[prefix + "first_good_cycle"] = f"missing ({error})"
    return figures


def run_job(job):
    folder = BUILD / job.name
    started = time.monotonic()
    if job.kind == "dc":
        text = run_ngspice(folder, dc_deck(job.corner, job.swing))
        figures = measure_dc(job, text)
    elif job.kind == "tran":
        run_ngspice(folder, tran_deck(job.corner, job.swing))
        figures = measure_tran(job, folder)
    else:
        run_ngspice(folder, enable_deck(job.corner, job.swing, job.variant, job.ramp))
        figures = measure_enable(job, folder)
    return figures, time.monotonic() - started


def plan(corners, quick):
    ci = [corners["tt_27"], corners["ss_m40"]]
    dc_corners = ci if quick else list(corners.values())
    jobs = [Job("dc", corner, swing) for corner in dc_corners for swing in SWINGS.values()]
    jobs += [Job("tran", corner, swing) for corner in ci for swing in SWINGS.values()]
    jobs += [Job("enable", corner, swing, "new", EDGE) for corner in ci for swing in SWINGS.values()]
    if not quick:
        for corner in ci:
            for variant in ("original", "new"):
                for ramp in (500e-12, 2e-9):
                    jobs.append(Job("enable", corner, SWINGS["s085"], variant, ramp))
    return jobs


# verdicts against the specification

def spec_figures(figures, corners):
    rows = load_rows()
    verdicts = {}
    for corner in corners:
        for s in SWINGS:
            supply = [figures.get(f"{corner}.biasgen_dc.isupply_ua_{name}") for name in SWINGS]
            if None not in supply:
                figures[f"{corner}.biasgen_dc.isupply_ua"] = max(supply)
        settle = figures.get(f"{corner}.enable.s085.new.50ps.first_good_cycle")
        if settle is not None:
            figures[f"{corner}.rx_enable.first_good_cycle"] = settle
        for s in SWINGS:
            off = figures.get(f"{corner}.enable.{s}.new.50ps.idd_off_na_clocked")
            if off is not None and s == "s085":
                figures[f"{corner}.rx_off.idd_na_clocked"] = off
            for level in ("low", "high"):
                value = figures.get(f"{corner}.rx_off.idd_na_{level}_{s}")
                if value is not None and s == "s085":
                    figures[f"{corner}.rx_off.idd_na_{level}"] = value
    for name, row in rows.items():
        if "samples" in row:
            continue
        for corner in corners:
            key = f"{corner}.{row['figure']}"
            if key not in figures:
                continue
            value = figures[key]
            if isinstance(value, str):
                verdict = "fail"
            else:
                verdict = "pass" if judge(value, row) else "fail"
            if row.get("stretch"):
                verdict += " (stretch)"
            verdicts[f"verdict.{corner}.{name}"] = verdict
    return verdicts


def show(name, value):
    if isinstance(value, float):
        text = f"{value:.4g}" if abs(value) < 1e4 else f"{value:.1f}"
    else:
        text = str(value)
    print(f"{name} = {text}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nuswing.study", description="Schematic study of RXBUF_EN and BIASGEN")
    parser.add_argument("--quick", action="store_true", help="CI corners only, no comparison of the enables")
    parser.add_argument("--workers", type=int, default=min(os.cpu_count() or 1, 8))
    args = parser.parse_args(argv)

    # Check the committed schematics first
    for cell in ("RXBUF_EN", "BIASGEN"):
        rows, problems = check_sizes(read_cdl((CELLS / f"{cell}.cdl").read_text()))
        for model, width in rows.items():
            show(f"size.{cell}.{model}_row_um", width)
        for problem in problems:
            print(f"study: {cell}: {problem}", flush=True)
        if problems:
            return 1

    corners = load_corners()
    jobs = plan(corners, args.quick)
    print(f"study: {len(jobs)} jobs on {args.workers} workers, run folders under {BUILD}", flush=True)
    started = time.monotonic()
    figures, failed = {}, []
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        pending = {pool.submit(run_job, job): job for job in jobs}
        for done, future in enumerate(as_completed(pending), start=1):
            job = pending[future]
            try:
                result, seconds = future.result()
            except MeasurementError as error:
                failed.append(job.name)
                print(f"study: [{done}/{len(jobs)}] {job.name} failed: {error}", flush=True)
                continue
            print(f"study: [{done}/{len(jobs)}] {job.name} done in {seconds:.1f} s", flush=True)
            for name in sorted(result):
                show(name, result[name])
            figures.update(result)

    # Judge the figures that match rows of the specification
    verdicts = spec_figures(figures, [name for name in corners])
    for name in sorted(verdicts):
        show(name, verdicts[name])
    tails = [value for key, value in figures.items() if ".biasgen_dc.itail_ua_" in key]
    if tails:
        show("study.itail_ua_least", min(tails))
        show("study.itail_ua_greatest", max(tails))
    show("study.failed_jobs", len(failed))
    show("study.wall_s", time.monotonic() - started)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
