# Cell characterisation

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import liberty, logic
from .spice import NUMBER, MeasurementError, crossings, integral, model_lines, read_table, run_ngspice
from .study import Corner, load_corners

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "lef"
RUNS = ROOT / "build" / "characterise"
CI_CORNERS = ("tt_27", "ss_m40")
COMMAND = "python -m nuswing.characterise"

# timing of each run, in seconds
START = 0.1e-9
SETTLE = 3e-9
LONGEST_STEP = 10e-12
RAMP_SHARE = 0.6
ANALOG_STEP = 0.05
ANALOG_FREQUENCY = 100e6
GMIN = (1e-12, 1e-15)

# limits of a run and the reference edge
RAIL_MARGIN = 0.1
REFERENCE_SLEW = 0.05


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple = ()
    outputs: dict = field(default_factory=dict)
    analog: dict = field(default_factory=dict)
    fixture: bool = False
    grid: Grid | None = None
    max_capacitance: float | None = None
    leakage_when: tuple | None = None


@dataclass(frozen=True)
class Library:
    name: str
    cells: tuple
    threshold: float
    levels: dict
    vref: float
    about: str


# Slews run from 20 % to 80 % of the swing, in ns, and loads are in pF. 0.03 ns is the 50 ps full-swing edge of
# rx250, and 0.01 and 0.065 pF are its two loads, so the tables hold rx250's points.
RECEIVER_GRID = Grid((0.015, 0.03, 0.06, 0.12, 0.25, 0.5, 1.0), (0.002, 0.005, 0.01, 0.025, 0.065, 0.1, 0.15))

CELLS = {
    "RXBUF_EN": Cell("RXBUF_EN", ("IN", "EN"), {"Y": "(IN&EN)"}, {"VREF": ("input", "vref"), "VBIAS": ("input", "fixture")},
                     fixture=True, grid=RECEIVER_GRID, max_capacitance=0.1),
    # BIASGEN's current with EN high is its bias current, which biasgen_dc states, so Liberty gives its leakage with EN low
    "BIASGEN": Cell("BIASGEN", ("EN",), {}, {"VREF": ("input", "vref"), "VBIAS": ("inout", None)}, leakage_when=("!EN",)),
    "TAPCELL": Cell("TAPCELL"),
}

LIBRARIES = {
    "nuswing": Library("nuswing", ("BIASGEN", "TAPCELL"), 50.0, {}, 0.55,
                       "logic and bias cells, inputs from 0 V to VDD, BIASGEN on a VREF of 0.55 V"),
    "nuswing_rx085": Library("nuswing_rx085", ("RXBUF_EN",), 64.7, {"IN": 0.85}, 0.55,
                             "receivers with IN from 0 to 0.85 V and VREF at 0.55 V, VBIAS from a BIASGEN on the same VREF"),
    "nuswing_rx065": Library("nuswing_rx065", ("RXBUF_EN",), 80.0, {"IN": 0.65}, 0.52,
                             "receivers with IN from 0 to 0.65 V and VREF at 0.52 V, VBIAS from a BIASGEN on the same VREF"),
}


# cell views

def netlist_path(cell):
    return EXTRACTED / f"{cell}.spice"


def netlist_ports(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing; run signoff extract signoff/nuswing.toml")
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return tuple(words[2:])
    raise MeasurementError(f"{path} holds no .subckt line")


def lef_area(cell, folder=LEF):
    path = Path(folder) / f"{cell}.lef"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    match = re.search(r"^\s*SIZE\s+(" + NUMBER + r")\s+BY\s+(" + NUMBER + r")\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise MeasurementError(f"{path} states no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# stimulus

def ramp_time(slew_ns):
    return slew_ns * 1e-9 / RAMP_SHARE


def pwl(points):
    return "[ " + " ".join(f"{value:.6g}" for pair in points for value in pair) + " ]"


def held(level):
    return pwl([(0, level), (1e-6, level)])


def edge(start, end, slew_ns):
    return pwl([(0, start), (START, start), (START + ramp_time(slew_ns), end), (1e-6, end)])


def stop_time(slew_ns):
    return START + ramp_time(slew_ns) + SETTLE


def node(port):
    return port.lower()


# decks

@dataclass(frozen=True)
class Setting:
    library: Library
    cell: Cell
    corner: Corner

    @property
    def key(self):
        return f"{self.library.name}.{self.corner.name}.{self.cell.name}"

    def level(self, pin):
        return self.library.levels.get(pin, self.corner.vdd)

    def supplies(self):
        """Sources whose power the cell draws, with their voltage."""
        sources = {"vvdd": self.corner.vdd}
        if "VREF" in self.cell.analog:
            sources["vvref"] = self.library.vref
        return sources

    def drivers(self):
        return {f"v{node(pin)}": 0.0 for pin in self.cell.inputs}


def power_expression(sources):
    return " + ".join(f"({volts:.6g}) * i({name})" for name, volts in sources.items())


def circuit(setting, title):
    library, cell, corner = setting.library, setting.cell, setting.corner
    ports = netlist_ports(netlist_path(cell.name))
    missing = set(cell.inputs) | set(cell.outputs) | set(cell.analog) | {"VDD", "VSS"}
    missing -= set(ports)
    if missing:
        raise MeasurementError(f"{cell.name}'s netlist has no port {', '.join(sorted(missing))}")
    lines = [f"* {title}", model_lines(corner), f".include {netlist_path(cell.name)}"]
    if cell.fixture:
        lines.append(f".include {netlist_path('BIASGEN')}")
    # Hold the truncation error to trtol=0.3, which takes small steps on the output's edge. With the default
    # and a 10 ps longest step, a 19 ps slew read 2.6 ps high.
    lines += [f".temp {corner.temp:g}", ".option method=gear reltol=1e-4 trtol=0.3",
              f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for pin in cell.inputs:
        lines.append(f"v{node(pin)} {node(pin)} 0 pwl(0 0 1u 0)")
    for pin, (_, source) in cell.analog.items():
        if source == "vref":
            lines.append(f"v{node(pin)} {node(pin)} 0 pwl(0 {library.vref:g} 1u {library.vref:g})")
        elif source == "fixture":
            # Feed the fixture's BIASGEN from a supply and a VREF of its own, so that neither its current nor its
            # gate charge enters the cell's figures. The series source steps only to measure the pin.
            lines += [f"vfixture_vdd fixture_vdd 0 {corner.vdd:g}", f"vfixture_ref fixture_ref 0 {library.vref:g}",
                      "xfixture fixture_ref fixture_vdd fixture_vbias fixture_vdd 0 BIASGEN",
                      f"v{node(pin)} fixture_{node(pin)} {node(pin)} pwl(0 0 1u 0)"]
        else:
            lines.append(f"i{node(pin)} 0 {node(pin)} dc 0 ac 0")
    for pin in cell.outputs:
        lines.append(f"c{node(pin)} {node(pin)} 0 1f")
    lines.append(f"xdut {' '.join(node(port) for port in ports)} {cell.name}")
    return lines


def control_head():
    return [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]


def transient(slew_ns):
    stop = stop_time(slew_ns)
    step = min(LONGEST_STEP, ramp_time(slew_ns) / 10)
    return f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"


# arcs

@dataclass(frozen=True)
class ArcJob:
    setting: Setting
    pin: str
    output: str
    edge: str

    @property
    def name(self):
        return f"{self.setting.key}.{self.pin}-{self.output}.{self.edge}"

    def sides(self):
        """Side states that let pin move the output, with the input's direction for this output edge."""
        cell = self.setting.cell
        found = []
        for side, sense in logic.sensitising(cell.outputs[self.output], self.pin, cell.inputs):
            rising = (sense > 0) == (self.edge == "rise")
            found.append((side, rising))
        if not found:
            raise MeasurementError(f"{self.name}: {self.pin} never moves {self.output}")
        return found

    def columns(self):
        return ["time", f"v({node(self.pin)})", f"v({node(self.output)})"] + [f"i({name})" for name in self.setting.supplies()]

    def deck(self):
        s = self.setting
        grid = s.cell.grid
        level = s.level(self.pin)
        lines = circuit(s, f"{self.name} at {s.corner.name}") + control_head()
        vectors = " ".join(self.columns()[1:])
        for k, (side, rising) in enumerate(self.sides()):
            lines.append(f"* side state {k}: {logic.condition(side) or 'none'}")
            for pin, value in side.items():
                lines.append(f"alter @v{node(pin)}[pwl] = {held(s.level(pin) * value)}")
            start, end = (0.0, level) if rising else (level, 0.0)
            for i, slew in enumerate(grid.slews):
                for j, load in enumerate(grid.loads):
                    lines += [f"alter @v{node(self.pin)}[pwl] = {edge(start, end, slew)}",
                              f"alter c{node(self.output)} = {load * 1e-12:.6g}",
                              transient(slew), f"wrdata point_{k}_{i}_{j}.txt {vectors}", "destroy all"]
        return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def printed(text, name):
    match = re.search(r"^\s*" + re.escape(name) + r"\s*=\s*(" + NUMBER + r")\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasurementError(f"ngspice printed no {name}")
    return float(match.group(1))


def supply_power(wave, sources):
    return -sum(volts * wave[f"i({name})"] for name, volts in sources.items())


def measure_edge(wave, pin, output, threshold, rising_in, rising_out, vdd, load, sources, what):
    """Delay, output slew and internal energy of one output edge, in s, s and J."""
    t = wave["time"]
    vin, vout = wave[f"v({node(pin)})"], wave[f"v({node(output)})"]
    direction_in = +1 if rising_in else -1
    direction_out = +1 if rising_out else -1

    # Check the starting and final rails of the output
    begin = 0.0 if rising_out else vdd
    end = vdd if rising_out else 0.0
    before = vout[t <= START]
    if before.size == 0 or abs(before[-1] - begin) > RAIL_MARGIN * vdd:
        raise MeasurementError(f"{what}: {output} starts at {before[-1] if before.size else float('nan'):.3f} V, not at {begin:.2f} V")
    if abs(vout[-1] - end) > RAIL_MARGIN * vdd:
        raise MeasurementError(f"{what}: {output} ends at {vout[-1]:.3f} V, not at {end:.2f} V")

    # Take the input's threshold and the output's crossings
    found = crossings(t, vin, threshold, direction_in)
    if found.size != 1:
        raise MeasurementError(f"{what}: {pin} crosses {threshold:.4f} V {found.size} times")
    t_in = found[0]
    half = crossings(t, vout, 0.5 * vdd, direction_out)
    half = half[half >= START]
    if half.size == 0:
        raise MeasurementError(f"{what}: {output} never crosses half of VDD")
    t_half = half[0]
    first_level, second_level = (0.2, 0.8) if rising_out else (0.8, 0.2)
    first = crossings(t, vout, first_level * vdd, direction_out)
    second = crossings(t, vout, second_level * vdd, direction_out)
    first, second = first[first <= t_half], second[second >= t_half]
    if first.size == 0 or second.size == 0:
        raise MeasurementError(f"{what}: {output} lacks a crossing of 20 % or 80 % of VDD")

    power = supply_power(wave, sources)
    energy = internal_energy(t, power, t_in, power[0]) - (load * vdd * vdd if rising_out else 0.0)
    return t_half - t_in, second[0] - first[-1], energy


def internal_energy(t, power, split, before):
    """Supply energy from the edge's start to the run's end, less the static power of the first state until
    split, the input's threshold, and of the second state from then on.

    The second state's static power is read at the run's end. RXBUF_EN's tail takes up to 16 ns to settle
    after EN rises, far past the run, and the settled leakage of the enabled state would count that
    settling as negative energy.
    """
    if not START <= split <= t[-1]:
        raise MeasurementError(f"the input's threshold at {split:.4g} s lies outside the run")
    return integral(t, power, START, t[-1]) - before * (split - START) - power[-1] * (t[-1] - split)


def measure_arc(job, folder):
    s = job.setting
    grid = s.cell.grid
    threshold = s.library.threshold / 100 * s.level(job.pin)
    sides = job.sides()
    shape = (len(grid.slews), len(grid.loads))
    tables = {name: np.full((len(sides),) + shape, np.nan) for name in ("delay", "slew", "energy")}
    for k, (side, rising) in enumerate(sides):
        for i, slew in enumerate(grid.slews):
            for j, load in enumerate(grid.loads):
                what = (f"{s.cell.name} {job.pin} to {job.output} {job.edge} at {s.corner.name} ({s.library.name}), "
                        f"side state {logic.condition(side) or 'none'}, slew {slew:g} ns, load {load:g} pF")
                try:
                    wave = read_table(folder / f"point_{k}_{i}_{j}.txt", job.columns())
                except MeasurementError as error:
                    raise MeasurementError(f"{what}: {error}") from None
                delay, slew_out, energy = measure_edge(wave, job.pin, job.output, threshold, rising, job.edge == "rise",
                                                       s.corner.vdd, load * 1e-12, s.supplies(), what)
                tables["delay"][k, i, j] = delay
                tables["slew"][k, i, j] = slew_out
                tables["energy"][k, i, j] = energy
    return slowest(tables, [logic.condition(side) for side, _ in sides])


def slowest(tables, conditions):
    """Each grid point's figures from the side state with the largest delay there."""
    delay = np.asarray(tables["delay"])
    if delay.ndim != 3 or delay.shape[0] != len(conditions) or delay.shape[0] == 0:
        raise MeasurementError("the tables do not hold one layer for each side state")
    if np.any(np.isnan(delay)):
        raise MeasurementError("a delay is missing")
    pick = np.argmax(delay, axis=0)
    chosen = {name: np.take_along_axis(np.asarray(values), pick[None], axis=0)[0] for name, values in tables.items()}
    chosen["side"] = [[conditions[k] for k in row] for row in pick]
    return chosen


# static figures

@dataclass(frozen=True)
class StaticJob:
    setting: Setting

    @property
    def name(self):
        return f"{self.setting.key}.static"

    def reference(self):
        grid = self.setting.cell.grid
        return REFERENCE_SLEW, grid.loads[0] if grid else 0.001

    def analog_inputs(self):
        return [pin for pin, (direction, source) in self.setting.cell.analog.items() if source is not None]

    def analog_driven(self):
        return [pin for pin, (direction, source) in self.setting.cell.analog.items() if source is None]

    def deck(self):
        s = self.setting
        cell = s.cell
        lines = circuit(s, f"{self.name} at {s.corner.name}") + control_head()
        slew, load = self.reference()

        # Solve each input state twice, at the default gmin and at a smaller one
        for k, state in enumerate(logic.states(cell.inputs)):
            lines.append(f"* input state {k}: {logic.condition(state) or 'none'}")
            for pin, value in state.items():
                lines.append(f"alter @v{node(pin)}[pwl] = {held(s.level(pin) * value)}")
            every = s.supplies() | {f"v{node(pin)}": s.level(pin) * value for pin, value in state.items()}
            for g, gmin in enumerate(GMIN):
                lines += [f"option gmin={gmin:g}", "op",
                          f"let leakage_{k}_{g} = -({power_expression(every)})", f"print leakage_{k}_{g}",
                          f"let supply_{k}_{g} = -({power_expression(s.supplies())})", f"print supply_{k}_{g}", "destroy all"]
            lines.append(f"option gmin={GMIN[0]:g}")

        # Charge each logic input over its swing in every state of the others
        for pin in cell.inputs:
            others = [name for name in cell.inputs if name != pin]
            for k, side in enumerate(logic.states(others)):
                for name, value in side.items():
                    lines.append(f"alter @v{node(name)}[pwl] = {held(s.level(name) * value)}")
                for direction, (start, end) in (("rise", (0.0, s.level(pin))), ("fall", (s.level(pin), 0.0))):
                    lines.append(f"alter @v{node(pin)}[pwl] = {edge(start, end, slew)}")
                    lines += [f"alter c{node(out)} = {load * 1e-12:.6g}" for out in cell.outputs]
                    columns = " ".join([f"v({node(pin)})", f"i(v{node(pin)})"] + [f"i({name})" for name in s.supplies()])
                    lines += [transient(slew), f"wrdata charge_{node(pin)}_{k}_{direction}.txt {columns}", "destroy all"]
                lines.append(f"alter @v{node(pin)}[pwl] = {held(0.0)}")

        # Step each analog input by 50 mV in every input state
        for pin in self.analog_inputs():
            base = s.library.vref if cell.analog[pin][1] == "vref" else 0.0
            for k, state in enumerate(logic.states(cell.inputs)):
                for name, value in state.items():
                    lines.append(f"alter @v{node(name)}[pwl] = {held(s.level(name) * value)}")
                lines += [f"alter @v{node(pin)}[pwl] = {edge(base, base + ANALOG_STEP, REFERENCE_SLEW)}",
                          transient(REFERENCE_SLEW), f"wrdata step_{node(pin)}_{k}.txt i(v{node(pin)})", "destroy all",
                          f"alter @v{node(pin)}[pwl] = {held(base)}"]

        # Drive each pin that the cell itself holds with 1 A of AC, and take its admittance
        for pin in self.analog_driven():
            for k, state in enumerate(logic.states(cell.inputs)):
                for name, value in state.items():
                    lines.append(f"alter @v{node(name)}[pwl] = {held(s.level(name) * value)}")
                lines += [f"alter @i{node(pin)}[acmag] = 1", f"ac lin 1 {ANALOG_FREQUENCY:g} {ANALOG_FREQUENCY:g}",
                          f"let admittance_{node(pin)}_{k} = imag(1 / v({node(pin)})) / (2 * pi * {ANALOG_FREQUENCY:g})",
                          f"print admittance_{node(pin)}_{k}", "destroy all", f"alter @i{node(pin)}[acmag] = 0"]
        return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def charge_over_swing(t, current, swing, what):
    """Charge that a source delivers from the edge's start to the run's end, over the swing it moved."""
    if swing == 0:
        raise MeasurementError(f"{what}: the swing is zero")
    charge = -integral(t, current, START, t[-1])
    capacitance = charge / swing
    if not capacitance > 0:
        raise MeasurementError(f"{what}: the source delivered {charge:.4g} C over a swing of {swing:g} V")
    return capacitance


def admittance_capacitance(text, name, what):
    capacitance = printed(text, name)
    if not capacitance > 0:
        raise MeasurementError(f"{what}: the admittance gives {capacitance:.4g} F")
    return capacitance


def larger(first, second):
    return first if first >= second else second


def measure_static(job, folder, text):
    s = job.setting
    cell = s.cell
    figures = {"leakage": {}, "supply": {}, "capacitance": {}, "energy": {}}
    input_states = logic.states(cell.inputs)
    for k, state in enumerate(input_states):
        found = [printed(text, f"leakage_{k}_{g}") for g in range(len(GMIN))]
        figures["leakage"][logic.condition(state)] = larger(*found)
        figures["supply"][logic.condition(state)] = printed(text, f"supply_{k}_0")

    slew, _ = job.reference()
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        best = {}
        for k, side in enumerate(logic.states(others)):
            for direction in ("rise", "fall"):
                what = f"{cell.name} {pin} {direction} at {s.corner.name} ({s.library.name}), side state {logic.condition(side) or 'none'}"
                columns = ["time", f"v({node(pin)})", f"i(v{node(pin)})"] + [f"i({name})" for name in s.supplies()]
                try:
                    wave = read_table(folder / f"charge_{node(pin)}_{k}_{direction}.txt", columns)
                except MeasurementError as error:
                    raise MeasurementError(f"{what}: {error}") from None
                swing = s.level(pin) if direction == "rise" else -s.level(pin)
                capacitance = charge_over_swing(wave["time"], wave[f"i(v{node(pin)})"], swing, what)
                best[direction] = larger(best.get(direction, 0.0), capacitance)

                # Keep the energy of edges that move no output, for the pin's own power
                if cell.outputs and not moves_output(cell, pin, side):
                    found = crossings(wave["time"], wave[f"v({node(pin)})"], s.library.threshold / 100 * s.level(pin),
                                      +1 if direction == "rise" else -1)
                    if found.size != 1:
                        raise MeasurementError(f"{what}: {pin} crosses its threshold {found.size} times")
                    first = state_key(cell, side | {pin: 0 if direction == "rise" else 1})
                    energy = internal_energy(wave["time"], supply_power(wave, s.supplies()), found[0], figures["supply"][first])
                    figures["energy"].setdefault(pin, {}).setdefault(logic.condition(side), {})[direction] = energy
        figures["capacitance"][pin] = best

    for pin in job.analog_inputs():
        best = 0.0
        for k, state in enumerate(input_states):
            what = f"{cell.name} {pin} step at {s.corner.name} ({s.library.name}), state {logic.condition(state) or 'none'}"
            try:
                wave = read_table(folder / f"step_{node(pin)}_{k}.txt", ["time", f"i(v{node(pin)})"])
            except MeasurementError as error:
                raise MeasurementError(f"{what}: {error}") from None
            current = wave[f"i(v{node(pin)})"]
            # Take the steady current before the step out of the charge, since a gate draws almost none
            current = current - current[0]
            best = larger(best, charge_over_swing(wave["time"], current, ANALOG_STEP, what))
        figures["capacitance"][pin] = {"rise": best, "fall": best}

    for pin in job.analog_driven():
        best = 0.0
        for k, state in enumerate(input_states):
            what = f"{cell.name} {pin} at {s.corner.name} ({s.library.name}), state {logic.condition(state) or 'none'}"
            best = larger(best, admittance_capacitance(text, f"admittance_{node(pin)}_{k}", what))
        figures["capacitance"][pin] = {"rise": best, "fall": best}
    return figures


def state_key(cell, state):
    return logic.condition({pin: state[pin] for pin in cell.inputs})


def moves_output(cell, pin, side):
    return any(logic.evaluate(logic.parse(function), side | {pin: 0}) != logic.evaluate(logic.parse(function), side | {pin: 1})
               for function in cell.outputs.values())


# jobs

def plan(libraries, corners):
    jobs = []
    for library in libraries:
        for corner in corners:
            for name in library.cells:
                cell = CELLS[name]
                setting = Setting(library, cell, corner)
                if cell.inputs or cell.analog:
                    jobs.append(StaticJob(setting))
                for output in cell.outputs:
                    for pin in cell.inputs:
                        for edge_name in ("rise", "fall"):
                            jobs.append(ArcJob(setting, pin, output, edge_name))
    return jobs


def run(job, runs=RUNS):
    folder = runs / job.name
    done = run_ngspice(folder, job.deck())
    result = measure_arc(job, folder) if isinstance(job, ArcJob) else measure_static(job, folder, done.text)
    return result, done.processor_seconds


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def characterise(libraries, corners, out, runs=RUNS, worker_count=None):
    jobs = plan(libraries, corners)
    worker_count = worker_count or workers()
    print(f"characterise: {len(jobs)} runs on {worker_count} workers", flush=True)
    results, seconds = {}, {}
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=worker_count) as pool:
        pending = {pool.submit(run, job, runs): job for job in sorted(jobs, key=lambda job: isinstance(job, StaticJob))}
        for done, future in enumerate(as_completed(pending), start=1):
            job = pending[future]
            try:
                result, took = future.result()
            except MeasurementError as error:
                for other in pending:
                    other.cancel()
                raise MeasurementError(f"{job.name}: {error}") from None
            results[job.name] = (job, result)
            seconds[job.setting.corner.name] = seconds.get(job.setting.corner.name, 0.0) + took
            print(f"characterise: [{done}/{len(jobs)}] {job.name} done in {took:.1f} processor-seconds", flush=True)

    out.mkdir(parents=True, exist_ok=True)
    for library in libraries:
        for corner in corners:
            cells = []
            for name in library.cells:
                cell = CELLS[name]
                setting = Setting(library, cell, corner)
                static = results.get(StaticJob(setting).name, (None, None))[1]
                arcs = {(job.pin, job.output, job.edge): result for job, result in results.values()
                        if isinstance(job, ArcJob) and job.setting.key == setting.key}
                cells.append(liberty.CellFigures(cell, lef_area(name), static, arcs))
            path = out / f"{library.name}_{corner.name}.lib"
            path.write_text(liberty.library(library, corner, cells, COMMAND))
            print(f"characterise: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}", flush=True)
    for corner, total in sorted(seconds.items()):
        print(f"characterise: {corner} took {total / 60:.2f} processor-minutes in ngspice", flush=True)
    print(f"characterise: {time.monotonic() - started:.1f} s wall", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nuswing.characterise",
                                     description="Characterise the cells on their extracted netlists and write Liberty.")
    parser.add_argument("--corner", action="append", help="corner of the specification (default: tt_27 and ss_m40)")
    parser.add_argument("--library", action="append", choices=sorted(LIBRARIES), help="library to write (default: all)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "lib")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    corners = load_corners()
    names = args.corner or list(CI_CORNERS)
    if unknown := [name for name in names if name not in corners]:
        parser.error(f"no corner {', '.join(unknown)} in the specification")
    libraries = [LIBRARIES[name] for name in (args.library or LIBRARIES)]
    try:
        characterise(libraries, [corners[name] for name in names], args.out, worker_count=args.workers)
    except MeasurementError as error:
        print(f"characterise: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
