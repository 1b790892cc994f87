# Committed Liberty against hand calculations and second simulations

import dataclasses
from pathlib import Path

import pytest

from nuswing import characterise, liberty, study
from nuswing.spice import integral, read_table

ROOT = Path(__file__).resolve().parent.parent
CORNERS = study.load_corners()
TT = CORNERS["tt_27"]

# Gate oxide of the thin NMOS, TGOXNW of the SG13G2 Process Specification (section on the LV NMOS), typical
OXIDE_NM = 2.45
EPSILON_OXIDE = 3.9 * 8.854e-12


def committed(name):
    return liberty.parse((ROOT / "lib" / f"{name}.lib").read_text()).one("cell", "RXBUF_EN")


def table_entry(cell, related, kind, slew, load):
    timing = next(group for group in cell.one("pin", "Y").find("timing") if group.attributes["related_pin"] == related)
    slews, loads, rows = liberty.lookup(timing.one(kind))
    return rows[slews.index(slew)][loads.index(load)]


def energy_entry(cell, related, kind, slew, load):
    power = next(group for group in cell.one("pin", "Y").find("internal_power") if group.attributes["related_pin"] == related)
    slews, loads, rows = liberty.lookup(power.one(kind))
    return rows[slews.index(slew)][loads.index(load)]


def leakage(cell, state):
    return next(float(group.attributes["value"]) for group in cell.find("leakage_power") if group.attributes["when"] == state)


# capacitance

def test_in_capacitance_against_its_gate_area():
    receiver = study.read_cdl((ROOT / "cells" / "RXBUF_EN.cdl").read_text())
    gates = [device for device in receiver.devices if device.nodes[1] == "IN"]
    area = sum(w * l for w, l, _ in map(study.device_size, gates))
    oxide = EPSILON_OXIDE / (OXIDE_NM * 1e-9) * 1e-12 * 1e15
    full = oxide * area
    capacitance = float(committed("nuswing_rx085_tt_27").one("pin", "IN").attributes["capacitance"]) * 1e3
    print(f"gates on IN: {', '.join(device.name for device in gates)}, {area:.3f} um2; Cox {oxide:.2f} fF/um2, "
          f"Cox W L {full:.1f} fF; Liberty {capacitance:.2f} fF")
    # With EN high the tail holds the pair's source below IN, so MN5 and MN15 invert over most of the swing.
    # Their charge lies between half and all of Cox W L, and a factor of 2 either way falls outside.
    assert {device.name for device in gates} == {"MN5", "MN15"}
    assert 0.5 * full <= capacitance <= full


# energy

def one_point_job(corner, slew, load):
    cell = dataclasses.replace(characterise.CELLS["RXBUF_EN"], grid=characterise.Grid((slew,), (load,)))
    setting = characterise.Setting(characterise.LIBRARIES["nuswing_rx085"], cell, corner)
    return characterise.ArcJob(setting, "IN", "Y", "rise")


def test_rise_energy_against_supply_charge_and_load(tmp_path):
    slew, load = 0.06, 0.065
    job = one_point_job(TT, slew, load)
    print(f"running {job.name} at slew {slew} ns and load {load} pF")
    characterise.run_ngspice(tmp_path / "run", job.deck())
    wave = read_table(tmp_path / "run" / "point_0_0_0.txt", ["time", "v(in)", "v(y)", "i(vvdd)", "i(vvref)"])
    cell = committed("nuswing_rx085_tt_27")

    # Count the supply charge of the run, and the leakage of Liberty's first state until IN's threshold
    t = wave["time"]
    t_in = characterise.START + characterise.ramp_time(slew) * 0.647
    charge = -integral(t, wave["i(vvdd)"], characterise.START, t[-1])
    first = leakage(cell, "!IN&EN") * 1e-12
    second = leakage(cell, "IN&EN") * 1e-12
    end = -TT.vdd * wave["i(vvdd)"][-1]
    static = (first * (t_in - characterise.START) + end * (t[-1] - t_in)) / TT.vdd
    beyond = charge - static
    load_charge = load * 1e-12 * TT.vdd
    hand = (beyond - load_charge) * TT.vdd * 1e15
    table = energy_entry(cell, "IN", "rise_power", slew, load) * 1e3
    print(f"supply charge {charge * 1e15:.2f} fC, leakage {static * 1e15:.2f} fC, load C V {load_charge * 1e15:.2f} fC; "
          f"by hand {hand:.2f} fJ, Liberty {table:.2f} fJ; static power at the end {end * 1e6:.2f} uW, "
          f"Liberty's IN&EN {second * 1e6:.2f} uW")

    # With IN high the receiver has settled by the run's end. A table that kept the load's C V squared, or
    # half of it, would lie 94 or 47 fJ off.
    assert end == pytest.approx(second, rel=0.02)
    assert hand == pytest.approx(table, abs=0.02 * load_charge * TT.vdd * 1e15)
    # The other edge's entry is far from this one, so a swapped edge fails
    assert abs(energy_entry(cell, "IN", "fall_power", slew, load) * 1e3 - hand) > 0.2 * load_charge * TT.vdd * 1e15


def hidden_energy(cell, pin, when):
    power = next(group for group in cell.one("pin", pin).find("internal_power") if group.attributes["when"] == when)
    return sum(float(power.one(kind).attributes["values"][0][0]) for kind in ("rise_power", "fall_power")) * 1e3


def test_enable_energy_with_in_low_against_a_second_run(tmp_path):
    # Checks the hidden EN energy, which only the sum of a rise and a fall in signoff's arcs check judges
    corner = CORNERS["ss_m40"]
    found = {}
    for library in ("nuswing_rx085", "nuswing_rx065"):
        setting = characterise.Setting(characterise.LIBRARIES[library], characterise.CELLS["RXBUF_EN"], corner)
        job = characterise.StaticJob(setting)
        print(f"running {job.name}", flush=True)
        folder = tmp_path / library
        characterise.run_ngspice(folder, job.deck())
        cell = committed(f"{library}_ss_m40")
        total = 0.0
        for direction, first in (("rise", "!IN&!EN"), ("fall", "!IN&EN")):
            wave = read_table(folder / f"charge_en_0_{direction}.txt", ["time", "v(en)", "i(ven)", "i(vvdd)", "i(vvref)"])
            t = wave["time"]
            power = -(corner.vdd * wave["i(vvdd)"] + setting.library.vref * wave["i(vvref)"])
            share = setting.library.threshold / 100
            share = share if direction == "rise" else 1 - share
            t_en = characterise.START + characterise.ramp_time(characterise.REFERENCE_SLEW) * share
            static = leakage(cell, first) * 1e-12 * (t_en - characterise.START) + power[-1] * (t[-1] - t_en)
            total += (integral(t, power, characterise.START, t[-1]) - static) * 1e15
        table = hidden_energy(cell, "EN", "!IN")
        print(f"{library}: EN rise plus fall with IN low, by hand {total:.2f} fJ, Liberty {table:.2f} fJ")
        assert table == pytest.approx(total, abs=0.05)
        found[library] = table
    # IN sits at 0 V in both libraries, so only VREF's 30 mV tells them apart
    assert found["nuswing_rx085"] == pytest.approx(found["nuswing_rx065"], rel=0.15)


# benches through signoff sim

@pytest.fixture(scope="module")
def benches():
    figures = {}
    for bench in ("rx_off", "rx250"):
        print(f"signoff sim signoff/nuswing.toml {bench}", flush=True)
        found, seconds = study.run_bench(bench, False, False)
        print(f"{bench}: {len(found)} figures in {seconds:.0f} s", flush=True)
        figures.update(found)
    return figures


def test_leakage_with_en_low_against_rx_off(benches):
    cell = committed("nuswing_rx085_tt_27")
    for state, figure in (("!IN&!EN", "idd_na_low"), ("IN&!EN", "idd_na_high")):
        liberty_na = leakage(cell, state) * 1e-12 / TT.vdd * 1e9
        bench_na = benches[f"tt_27.rx_off.{figure}"]
        print(f"{state}: Liberty {liberty_na:.4f} nA, rx_off {figure} {bench_na:.4f} nA")
        assert liberty_na == pytest.approx(bench_na, rel=0.1)


@pytest.mark.parametrize("library, swing", [("nuswing_rx085", "s085"), ("nuswing_rx065", "s065")])
def test_delay_against_rx250(benches, library, swing):
    # rx250's 50 ps edges are slews of 30 ps from 20 to 80 %, and 0.065 pF is its design load
    cell = committed(f"{library}_tt_27")
    for edge in ("rise", "fall"):
        table = table_entry(cell, "IN", f"cell_{edge}", 0.03, 0.065) * 1e3
        bench = benches[f"tt_27.rx250.rxbuf_en_{swing}_tpd_{edge}_65f_ps"]
        other = table_entry(cell, "IN", f"cell_{'fall' if edge == 'rise' else 'rise'}", 0.03, 0.065) * 1e3
        print(f"{library} {edge}: Liberty {table:.1f} ps, rx250 {bench:.1f} ps, other edge {other:.1f} ps")
        assert table == pytest.approx(bench, abs=max(0.05 * bench, 10))
        assert abs(other - bench) > abs(table - bench)
