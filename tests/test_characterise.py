# Tests of the characteriser's measurements

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from nuswing import characterise, logic
from nuswing.characterise import START, MeasurementError
from nuswing.study import Corner

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
VDD = 1.2
HIGH = 0.85
THRESHOLD = 0.647 * HIGH
STEP = 0.5e-12
SOURCES = {"vvdd": VDD}
TT = Corner("tt_27", "tt", 1.20, 27)


def piecewise(points, t):
    times, values = zip(*points)
    return np.interp(t, times, values)


def edge_wave(rising_in=True, rising_out=True, ramp=50e-12, delay=200e-12, out_edge=100e-12, stop=3e-9,
              before=0.0, after=None, charge=0.0, start_level=None, end_level=None):
    """Input ramp from START, output ramp centred delay after the input's threshold, and a supply current.

    The supply draws before until the input's threshold and after from then on, in amperes, and the
    charge in coulombs evenly over the output's edge.
    """
    t = np.arange(0.0, stop + STEP / 2, STEP)
    share = THRESHOLD / HIGH if rising_in else 1 - THRESHOLD / HIGH
    t_in = START + share * ramp
    vin = piecewise([(0, 0 if rising_in else HIGH), (START, 0 if rising_in else HIGH),
                     (START + ramp, HIGH if rising_in else 0), (stop, HIGH if rising_in else 0)], t)
    low, high = (0.0, VDD) if rising_out else (VDD, 0.0)
    low = low if start_level is None else start_level
    high = high if end_level is None else end_level
    centre = t_in + delay
    vout = piecewise([(0, low), (centre - out_edge / 2, low), (centre + out_edge / 2, high), (stop, high)], t)
    after = before if after is None else after
    current = np.where(t < t_in, before, after)
    current = current + np.where(np.abs(t - centre) <= out_edge / 2, charge / out_edge, 0.0)
    return {"time": t, "v(in)": vin, "v(y)": vout, "i(vvdd)": -current}, t_in


def measure(wave, rising_in=True, rising_out=True, load=10e-15, threshold=THRESHOLD):
    return characterise.measure_edge(wave, "IN", "Y", threshold, rising_in, rising_out, VDD, load, SOURCES, "test")


# delay and slew

@pytest.mark.parametrize("rising_in, rising_out", [(True, True), (False, False), (True, False), (False, True)])
def test_delay_and_slew_of_a_ramp(rising_in, rising_out):
    wave, _ = edge_wave(rising_in, rising_out, delay=250e-12, out_edge=100e-12)
    delay, slew, _ = measure(wave, rising_in, rising_out)
    print(f"input rising {rising_in}, output rising {rising_out}: {delay * 1e12:.3f} ps, {slew * 1e12:.3f} ps")
    # 250 ps from the input's threshold to the centre of a straight 100 ps output edge, whose 20 to 80 % take 60 ps
    assert delay == pytest.approx(250e-12, abs=0.01e-12)
    assert slew == pytest.approx(60e-12, abs=0.01e-12)


def test_delay_counts_from_the_library_threshold_not_from_half():
    wave, t_in = edge_wave(ramp=1e-9, delay=300e-12)
    at_threshold, _, _ = measure(wave)
    at_half, _, _ = measure(wave, threshold=0.5 * HIGH)
    # The input takes (0.647 - 0.5) of its 1 ns ramp between the two levels
    assert at_half - at_threshold == pytest.approx(0.147e-9, abs=0.01e-12)


def test_output_that_crosses_before_the_threshold_gives_a_negative_delay():
    wave, _ = edge_wave(ramp=1e-9, delay=-200e-12)
    delay, _, _ = measure(wave)
    assert delay == pytest.approx(-200e-12, abs=0.01e-12)


# rails and crossings

@pytest.mark.parametrize("offset, fails", [(0.09, False), (0.11, True)])
def test_output_must_start_at_its_rail(offset, fails):
    wave, _ = edge_wave(start_level=offset * VDD)
    if fails:
        with pytest.raises(MeasurementError, match="starts at"):
            measure(wave)
    else:
        measure(wave)


@pytest.mark.parametrize("offset, fails", [(0.09, False), (0.11, True)])
def test_output_must_settle_at_its_rail(offset, fails):
    wave, _ = edge_wave(rising_out=False, end_level=offset * VDD)
    if fails:
        with pytest.raises(MeasurementError, match="ends at"):
            measure(wave, rising_out=False)
    else:
        measure(wave, rising_out=False)


def test_output_that_never_switches_fails():
    wave, _ = edge_wave()
    wave["v(y)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError):
        measure(wave)


def test_output_that_stops_short_of_80_percent_fails():
    # It ends within 10 % of VDD, so the rail check passes, but 80 % is never crossed
    wave, _ = edge_wave(end_level=0.78 * VDD, start_level=0.0)
    wave["v(y)"] = np.minimum(wave["v(y)"], 0.79 * VDD)
    with pytest.raises(MeasurementError):
        measure(wave)


@pytest.mark.parametrize("level, fails", [(THRESHOLD - 0.01, True), (THRESHOLD + 0.01, False)])
def test_input_must_cross_its_threshold_once(level, fails):
    wave, _ = edge_wave()
    # A dip of the input back below the threshold adds a second rising crossing
    dip = (wave["time"] > 1.0e-9) & (wave["time"] < 1.2e-9)
    wave["v(in)"] = np.where(dip, level, wave["v(in)"])
    if fails:
        with pytest.raises(MeasurementError, match="crosses"):
            measure(wave)
    else:
        measure(wave)


# energy

def test_energy_of_a_rising_output_is_supply_energy_less_leakage_and_load():
    load = 20e-15
    internal = 30e-15
    wave, t_in = edge_wave(before=20e-6, after=60e-6, charge=internal + load * VDD)
    _, _, energy = measure(wave, load=load)
    # The supply's charge is the internal charge plus C V on the load, and C V squared leaves with the load
    print(f"internal energy {energy * 1e15:.4f} fJ, expected {internal * VDD * 1e15:.4f} fJ")
    assert energy == pytest.approx(internal * VDD, rel=1e-3)


def test_energy_of_a_falling_output_keeps_the_whole_supply_charge():
    wave, _ = edge_wave(rising_out=False, before=60e-6, after=20e-6, charge=30e-15)
    _, _, energy = measure(wave, rising_out=False, load=20e-15)
    assert energy == pytest.approx(30e-15 * VDD, rel=1e-3)


def test_energy_takes_each_state_from_its_own_side_of_the_threshold():
    wave, t_in = edge_wave(before=20e-6, after=60e-6, charge=30e-15)
    t, power = wave["time"], -VDD * wave["i(vvdd)"]
    right = characterise.internal_energy(t, power, t_in, 20e-6 * VDD)
    # A split 1 ns late counts 40 uA at 1.2 V of the second state as the edge's for 1 ns, 48 fJ
    late = characterise.internal_energy(t, power, t_in + 1e-9, 20e-6 * VDD)
    print(f"right {right * 1e15:.3f} fJ, split 1 ns late {late * 1e15:.3f} fJ")
    assert right == pytest.approx(30e-15 * VDD, rel=1e-3)
    assert late == pytest.approx(right + 48e-15, rel=1e-3)


def test_second_state_is_read_at_the_end_of_the_run():
    t = np.linspace(0, 3e-9, 3001)
    # The static power still climbs at the end of the run; only what lies above its last value counts
    power = np.where(t < 0.2e-9, 0.0, 1e-6 + 1e-6 * (t - 0.2e-9) / 2.8e-9)
    energy = characterise.internal_energy(t, power, 0.2e-9, 0.0)
    assert energy == pytest.approx(-0.5 * 1e-6 * 2.8e-9, rel=1e-3)


@pytest.mark.parametrize("split, fails", [(START - 1e-12, True), (START, False), (3e-9, False), (3e-9 + 1e-12, True)])
def test_threshold_must_lie_inside_the_run(split, fails):
    t = np.linspace(0, 3e-9, 301)
    power = np.ones_like(t) * 1e-6
    if fails:
        with pytest.raises(MeasurementError, match="outside the run"):
            characterise.internal_energy(t, power, split, 1e-6)
    else:
        assert characterise.internal_energy(t, power, split, 1e-6) == pytest.approx(0.0, abs=1e-20)


# worst cases

def tables(delays):
    delays = np.asarray(delays, dtype=float)
    return {"delay": delays, "slew": delays * 0.5, "energy": delays * 2}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_side_state_wins_in_either_order(order):
    slow = [[3.0, 1.0], [2.0, 5.0]]
    fast = [[1.0, 0.5], [1.5, 4.0]]
    layers = [slow, fast] if order == (0, 1) else [fast, slow]
    conditions = ["A", "!A"] if order == (0, 1) else ["!A", "A"]
    chosen = characterise.slowest(tables(layers), conditions)
    assert chosen["delay"].tolist() == slow
    assert chosen["slew"].tolist() == (np.array(slow) * 0.5).tolist()
    assert chosen["side"] == [["A", "A"], ["A", "A"]]


def test_slowest_side_state_is_chosen_point_by_point():
    chosen = characterise.slowest(tables([[[3.0, 1.0]], [[2.0, 4.0]]]), ["A", "!A"])
    assert chosen["delay"].tolist() == [[3.0, 4.0]]
    assert chosen["side"] == [["A", "!A"]]


def test_missing_delay_fails():
    with pytest.raises(MeasurementError):
        characterise.slowest(tables([[[np.nan, 1.0]]]), ["A"])
    with pytest.raises(MeasurementError):
        characterise.slowest(tables([[[1.0, 1.0]]]), ["A", "!A"])


@pytest.mark.parametrize("first, second", [(697e-12, 512e-12), (512e-12, 697e-12)])
def test_larger_leakage_in_either_order(first, second):
    assert characterise.larger(first, second) == 697e-12


# capacitance

def test_charge_over_swing():
    t = np.linspace(0, 1e-9, 1001)
    # 25 fF charged to 0.85 V over 100 ps: the source delivers 21.25 fC, drawn as a negative current
    current = np.where((t > 0.2e-9) & (t <= 0.3e-9), -25e-15 * 0.85 / 0.1e-9, 0.0)
    assert characterise.charge_over_swing(t, current, 0.85, "test") == pytest.approx(25e-15, rel=1e-2)
    assert characterise.charge_over_swing(t, -current, -0.85, "test") == pytest.approx(25e-15, rel=1e-2)


@pytest.mark.parametrize("swing", [0.0, -0.85])
def test_charge_of_the_wrong_sign_or_no_swing_fails(swing):
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        characterise.charge_over_swing(t, -np.ones_like(t) * 1e-6, swing, "test")


@pytest.mark.parametrize("value, fails", [("1e-18", False), ("0", True), ("-3.0e-14", True)])
def test_admittance_must_give_a_positive_capacitance(value, fails):
    text = f"admittance_vbias_0 = {value}\n"
    if fails:
        with pytest.raises(MeasurementError, match="admittance"):
            characterise.admittance_capacitance(text, "admittance_vbias_0", "test")
    else:
        assert characterise.admittance_capacitance(text, "admittance_vbias_0", "test") == 1e-18


# ngspice output

def arc_job():
    grid = characterise.Grid((0.03,), (0.01,))
    cell = dataclasses.replace(characterise.CELLS["RXBUF_EN"], grid=grid)
    setting = characterise.Setting(characterise.LIBRARIES["nuswing_rx085"], cell, TT)
    return characterise.ArcJob(setting, "IN", "Y", "rise")


def test_missing_point_names_cell_arc_corner_and_point(tmp_path):
    with pytest.raises(MeasurementError) as error:
        characterise.measure_arc(arc_job(), tmp_path)
    message = str(error.value)
    print(message)
    for part in ("RXBUF_EN", "IN to Y rise", "tt_27", "slew 0.03 ns", "load 0.01 pF", "is missing"):
        assert part in message


def test_garbled_point_fails(tmp_path):
    (tmp_path / "point_0_0_0.txt").write_text((CASES / "point_garbled.txt").read_text())
    with pytest.raises(MeasurementError, match="line 3"):
        characterise.measure_arc(arc_job(), tmp_path)


def test_point_without_its_columns_fails(tmp_path):
    (tmp_path / "point_0_0_0.txt").write_text((CASES / "point_no_supply.txt").read_text())
    with pytest.raises(MeasurementError, match="no column i\\(vvdd\\)"):
        characterise.measure_arc(arc_job(), tmp_path)


def test_point_read_from_a_file(tmp_path):
    (tmp_path / "point_0_0_0.txt").write_text((CASES / "point_good.txt").read_text())
    chosen = characterise.measure_arc(arc_job(), tmp_path)
    # Y crosses 0.6 V at 0.45 ns and IN crosses 0.55 V at 0.1 + 0.0324 ns; Y's edge of 0.2 ns gives 0.12 ns
    assert chosen["delay"][0, 0] == pytest.approx(0.45e-9 - (0.1e-9 + 0.05e-9 * 0.55 / 0.85), abs=1e-14)
    assert chosen["slew"][0, 0] == pytest.approx(0.12e-9, abs=1e-14)


def test_missing_printed_figure_fails():
    with pytest.raises(MeasurementError, match="leakage_0_0"):
        characterise.printed("leakage_1_0 = 1\n", "leakage_0_0")
    assert characterise.printed("leakage_0_0 = -1.5e-06\n", "leakage_0_0") == -1.5e-6


def test_ngspice_error_stops_the_run(tmp_path):
    with pytest.raises(MeasurementError, match="ngspice failed"):
        characterise.run_ngspice(tmp_path / "run", "* broken\nx1 a b NOSUCHCELL\n.end\n")


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "EXTRACTED", tmp_path)
    with pytest.raises(MeasurementError, match="signoff extract"):
        arc_job().deck()


# decks

def test_one_deck_sweeps_the_whole_grid():
    job = characterise.ArcJob(characterise.Setting(characterise.LIBRARIES["nuswing_rx085"], characterise.CELLS["RXBUF_EN"], TT),
                              "IN", "Y", "rise")
    deck = job.deck()
    grid = characterise.RECEIVER_GRID
    assert deck.count("\ntran ") == len(grid.slews) * len(grid.loads)
    assert deck.count("wrdata point_0_") == len(grid.slews) * len(grid.loads)
    # EN high is the one side state that lets IN move Y
    assert "alter @ven[pwl] = [ 0 1.2 1e-06 1.2 ]" in deck


def test_fixture_has_its_own_supply_and_reference():
    deck = arc_job().deck()
    assert "vfixture_vdd fixture_vdd 0 1.2" in deck
    assert "vfixture_ref fixture_ref 0 0.55" in deck
    assert "xfixture fixture_ref fixture_vdd fixture_vbias fixture_vdd 0 BIASGEN" in deck
    # The receiver's energy and leakage count VDD and VREF and not the fixture's supply
    assert "i(vfixture_vdd)" not in deck
    assert "wrdata point_0_0_0.txt v(in) v(y) i(vvdd) i(vvref)" in deck
    static = characterise.StaticJob(arc_job().setting).deck()
    assert "i(vfixture_vdd)" not in static
    assert "let supply_0_0 = -((1.2) * i(vvdd) + (0.55) * i(vvref))" in static


def test_receiver_libraries_drive_in_at_their_swing():
    for name, high, vref, threshold in (("nuswing_rx085", 0.85, 0.55, 64.7), ("nuswing_rx065", 0.65, 0.52, 80.0)):
        library = characterise.LIBRARIES[name]
        assert (library.levels["IN"], library.vref, library.threshold) == (high, vref, threshold)
        setting = characterise.Setting(library, characterise.CELLS["RXBUF_EN"], TT)
        assert setting.level("IN") == high and setting.level("EN") == 1.2


def test_ramp_runs_its_slew_over_60_percent_of_the_swing():
    # A 30 ps slew from 20 to 80 % is a 50 ps straight ramp, the edge of rx250
    assert characterise.ramp_time(0.03) == pytest.approx(50e-12)
    assert characterise.edge(0, 0.85, 0.03) == "[ 0 0 1e-10 0 1.5e-10 0.85 1e-06 0.85 ]"


def test_area_from_the_lef(tmp_path):
    assert characterise.lef_area("RXBUF_EN") == pytest.approx(27.84 * 3.78)
    (tmp_path / "BROKEN.lef").write_text("MACRO BROKEN\nEND BROKEN\n")
    with pytest.raises(MeasurementError):
        characterise.lef_area("BROKEN", tmp_path)
    with pytest.raises(MeasurementError):
        characterise.lef_area("MISSING", tmp_path)


def test_hidden_power_only_where_no_output_moves():
    cell = characterise.CELLS["RXBUF_EN"]
    assert characterise.moves_output(cell, "IN", {"EN": 1})
    assert not characterise.moves_output(cell, "IN", {"EN": 0})
    assert characterise.state_key(cell, {"EN": 1, "IN": 0}) == logic.condition({"IN": 0, "EN": 1})
