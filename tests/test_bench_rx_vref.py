# rx_vref bench on stand-in cells

import re
from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "rx_vref.sp"
RX250 = ROOT / "benches" / "rx250.sp"
SWINGS = {"s085": {"high": 0.85, "nominal": 0.55, "top": 0.80}, "s065": {"high": 0.65, "nominal": 0.52, "top": 0.62}}
LOADS = ("10f", "65f")
BOTTOM = 0.30
PERIOD = 4e-9
# The ideal receiver: threshold on its VREF pin, 300 ps both ways, correct at every VREF
IDEAL = {"rise_delay": "300p", "fall_delay": "300p", "reference_gain": 1, "threshold_level": 0,
         "lowest": 0, "highest": 10, "hole_bottom": 0, "hole_top": 0, "weak_above": 10, "weak_resistance": 1}
RANGE = ".param rx_bottom=0.30 rx_top085=0.80 rx_top065=0.62 rx_vref_step=10m"
NARROW = ".param rx_bottom=0.44 rx_top085=0.66 rx_top065=0.62 rx_vref_step=10m"
STEP_LINE = re.compile(r"^(s085|s065) (10f|65f) at (\d+) mV: (\d+) errors, "
                       r"(?:duty-cycle error (\S+) points|no single crossing each way per cycle)$")


def narrow(text):
    """Step VREF from 0.44 V only to 0.66 V and 0.62 V, so that a run takes 23 steps rather than 51."""
    assert RANGE in text, "the deck's VREF range has moved"
    return text.replace(RANGE, NARROW)


def run(folder, cells="rx_vref_ideal.spice", edit=narrow, **changes):
    return decks.run(DECK, cells, folder, params=IDEAL | changes, edit=edit)


def steps(folder):
    """{(swing, load, VREF in mV): (errors, duty-cycle error or None)} from the deck's line per step."""
    found = {}
    for line in (Path(folder) / "run.log").read_text().splitlines():
        match = STEP_LINE.match(line)
        if match:
            duty = float(match[5]) if match[5] is not None else None
            found[(match[1], match[2], int(match[3]))] = (int(match[4]), duty)
    return found


def spec_row(swing):
    return decks.row_reading(f"rx_vref.RXBUF_EN_{swing}_window_mv")


within = decks.within


failed_measures = decks.failed_measures


def assert_window(figures, swing, low_mv, high_mv):
    assert figures[f"RXBUF_EN_{swing}_window_mv"] == pytest.approx(high_mv - low_mv, abs=0.01)
    assert figures[f"RXBUF_EN_{swing}_vref_low_mv"] == pytest.approx(low_mv, abs=0.01)
    assert figures[f"RXBUF_EN_{swing}_vref_high_mv"] == pytest.approx(high_mv, abs=0.01)


def assert_no_window(figures, swing):
    assert figures[f"RXBUF_EN_{swing}_window_mv"] == 0
    assert f"RXBUF_EN_{swing}_vref_low_mv" not in figures
    assert f"RXBUF_EN_{swing}_vref_high_mv" not in figures


# the deck's circuit

def deck_lines(deck=DECK):
    return decks.deck_lines(deck)


def deck_params(deck):
    params = {}
    for line in deck.read_text().splitlines():
        if line.startswith(".param "):
            params |= dict(word.split("=", 1) for word in line.split()[1:])
    return params


def test_one_vref_for_biasgen_and_both_receivers():
    parts = decks.circuit(DECK)
    driven, biasgens, receivers, loads = parts["driven"], parts["biasgens"], parts["receivers"], parts["loads"]
    assert len(biasgens) == 2 and len(receivers) == 4
    for swing in SWINGS:
        vref, enable, vbias, supply = next(words[1:5] for words in biasgens if words[1] == f"vref_{swing}")
        assert driven[vref] == [f"{{rx_vref{swing[1:]}}}"] and driven[supply] == ["{vdd}"]
        assert driven[enable] == ["{vdd}"]
        mine = {words[5]: words for words in receivers if words[3] == vbias}
        assert set(mine) == {f"y_{swing}_{load}" for load in LOADS}
        for load in LOADS:
            pins = mine[f"y_{swing}_{load}"]
            assert pins[1:3] == [f"in_{swing}", vref]
            assert driven[pins[4]] == ["{vdd}"] and driven[pins[6]] == ["{vdd}"]
            assert loads[f"y_{swing}_{load}"] == load
    # The stepped source is the one that the control loop alters
    assert re.search(r"(?m)^\s*alter vref_\{\$sw\} dc = ", DECK.read_text())


def test_stimulus_as_in_rx250():
    mine = {words[0]: words for words in deck_lines() if words[0].startswith("vin_")}
    theirs = {words[0]: words for words in deck_lines(RX250) if words[0].startswith("vin_")}
    assert mine == theirs and set(mine) == {f"vin_{swing}" for swing in SWINGS}
    shared = ("rx_period", "rx_duty", "rx_edge", "rx_first", "rx_high085", "rx_vref085", "rx_high065", "rx_vref065")
    assert {name: deck_params(DECK)[name] for name in shared} == {name: deck_params(RX250)[name] for name in shared}


def test_duty_limit_is_the_duty_rows():
    text = DECK.read_text()
    match = re.search(r"(?m)^\* (.*)\n\.param rx_dcd_limit=(\S+)$", text)
    assert match, "rx_dcd_limit needs its own .param line under a comment naming its rows"
    for swing in SWINGS:
        row = decks.row_named(f"rx_duty_RXBUF_EN_{swing}")
        assert f"rx_duty_RXBUF_EN_{swing}" in match[1]
        assert float(match[2]) == row["max"] == -row["min"]


def test_vref_steps_cover_each_swing():
    params = deck_params(DECK)
    assert RANGE in DECK.read_text()
    assert float(params["rx_bottom"]) == BOTTOM and params["rx_vref_step"] == "10m"
    for swing, values in SWINGS.items():
        assert float(params[f"rx_top{swing[1:]}"]) == values["top"] < values["high"]
        # The nominal VREF sits on a step, inside the range
        assert float(params[f"rx_vref{swing[1:]}"]) == values["nominal"]
        assert BOTTOM < values["nominal"] < values["top"] and round(values["nominal"] * 1000) % 10 == 0


def test_crossing_measures_listed_in_may_fail():
    may_fail, crossings = decks.crossing_measures("rx_vref", DECK)
    assert crossings == {"yrise", "yfall"}
    assert may_fail == crossings


# hand calculations on the ideal receiver

def test_ideal_receiver_over_the_whole_swing(tmp_path):
    figures = run(tmp_path, edit=None)
    # IN crosses every step below its swing, so the ideal receiver is correct from 300 mV to each top
    assert_window(figures, "s085", 300, 800)
    assert_window(figures, "s065", 300, 620)
    found = steps(tmp_path)
    for swing, values in SWINGS.items():
        levels = sorted({vref for (each, load, vref) in found if each == swing})
        assert levels == list(range(300, round(values["top"] * 1000) + 1, 10))
        for vref in levels:
            for load in LOADS:
                errors, duty = found[(swing, load, vref)]
                assert errors == 0 and duty == pytest.approx(0, abs=0.05)
    # signoff judges every value printed under a name, so each figure stands once
    log = (tmp_path / "run.log").read_text()
    for swing in SWINGS:
        for quantity in ("window_mv", "vref_low_mv", "vref_high_mv"):
            assert len(re.findall(rf"(?m)^RXBUF_EN_{swing}_{quantity} = \S+$", log)) == 1, quantity
    assert failed_measures(log) == set()


@pytest.mark.parametrize("rise_ps, fall_ps, duty, correct", [
    (300, 496, 4.9, True),
    (300, 504, 5.1, False),
    (496, 300, -4.9, True),
    (504, 300, -5.1, False),
])
def test_duty_cycle_limit(tmp_path, rise_ps, fall_ps, duty, correct):
    figures = run(tmp_path, rise_delay=f"{rise_ps}p", fall_delay=f"{fall_ps}p")
    # 100 x (tf - tr) / 4 ns at every step: 196 ps is 4.9 points, within the 5 of the duty rows, and 204 ps is 5.1
    assert duty == pytest.approx(100 * (fall_ps - rise_ps) * 1e-12 / PERIOD)
    for (swing, load, vref), (errors, measured) in steps(tmp_path).items():
        assert errors == 0 and measured == pytest.approx(duty, abs=0.05), (swing, load, vref)
    if correct:
        assert_window(figures, "s085", 440, 660)
        assert_window(figures, "s065", 440, 620)
    else:
        assert_no_window(figures, "s085")
        assert_no_window(figures, "s065")


def test_input_fraction_taken_at_the_stepped_vref(tmp_path):
    # With 1 ns ramps IN is above v for 1.5 ns + 2 ns x (nominal - v) / swing, so a threshold fixed at 0.55 V
    # errs by 100 x 2 ns x (v - 0.55) / swing / 4 ns: 58.8 points per volt at s085, within 5 points from 470
    # to 630 mV, and 76.9 points per volt at s065, within 5 points from 490 to 610 mV.
    def long_ramps(text):
        assert "rx_edge=50p" in text
        return narrow(text).replace("rx_edge=50p", "rx_edge=1n")

    fixed = run(tmp_path / "fixed", edit=long_ramps, reference_gain=0, threshold_level=0.55)
    assert_window(fixed, "s085", 470, 630)
    assert_window(fixed, "s065", 490, 610)
    found = steps(tmp_path / "fixed")
    assert found[("s085", "10f", 630)][1] == pytest.approx(100 * 2 * 0.08 / 0.85 / 4, abs=0.05)
    assert found[("s085", "10f", 640)][1] == pytest.approx(100 * 2 * 0.09 / 0.85 / 4, abs=0.05)
    assert found[("s065", "65f", 480)][1] == pytest.approx(-100 * 2 * 0.07 / 0.65 / 4, abs=0.05)

    # The same ramps with the threshold on the VREF pin leave no error at any step
    following = run(tmp_path / "following", edit=long_ramps)
    assert_window(following, "s085", 440, 660)
    assert_window(following, "s065", 440, 620)


# just inside and just past the window rows

@pytest.mark.parametrize("highest, swing, window, passes", [
    (0.625, "s085", 150, True),
    (0.615, "s085", 140, False),
    (0.575, "s065", 100, True),
    (0.565, "s065", 90, False),
])
def test_window_limits(tmp_path, highest, swing, window, passes):
    # Y is held low below 465 mV and above highest, between the steps, so both swings are correct
    # from 470 mV up to the last step below highest
    figures = run(tmp_path, lowest=0.465, highest=highest)
    top = round(highest * 1000 - 5)
    for each in SWINGS:
        assert_window(figures, each, 470, top)
    assert figures[f"RXBUF_EN_{swing}_window_mv"] == pytest.approx(window, abs=0.01)
    assert within(figures[f"RXBUF_EN_{swing}_window_mv"], spec_row(swing)) == passes


def test_failing_nominal_step_gives_no_window(tmp_path):
    # Correct only from 560 mV up, above both nominal steps (550 and 520 mV), so neither swing has a window
    figures = run(tmp_path, lowest=0.555)
    for swing in SWINGS:
        assert_no_window(figures, swing)
        assert not within(figures[f"RXBUF_EN_{swing}_window_mv"], spec_row(swing))
    found = steps(tmp_path)
    assert found[("s085", "10f", 550)][0] == 10 and found[("s085", "10f", 560)][0] == 0


def test_window_ends_at_the_nearest_failing_step(tmp_path):
    # A hole at 480 mV and a bound above 610 mV cut the window to 490 to 610 mV, though 440 to 470 mV is correct too
    figures = run(tmp_path, hole_bottom=0.475, hole_top=0.485, highest=0.615)
    for swing in SWINGS:
        assert_window(figures, swing, 490, 610)
        assert steps(tmp_path)[(swing, "10f", 470)] == (0, pytest.approx(0, abs=0.05))


# the worse of the two loads, in both orders

def swap_loads(text):
    """Exchange the 10 fF and 65 fF capacitors, so that each receiver named 10f carries 65 fF and the reverse."""
    swapped, count = re.subn(r"(?m)^(c\S+ \S+ 0) (10f|65f)$", lambda match: f"{match[1]} {'65f' if match[2] == '10f' else '10f'}", text)
    assert count == 4, f"{count} load capacitors found, 4 expected"
    return swapped


@pytest.mark.parametrize("swapped", [False, True])
def test_worse_load_bounds_the_window(tmp_path, swapped):
    # 30 kOhm above 605 mV: tau = 1.95 ns into 65 fF leaves Y below VDD/2 in the middle of every high phase,
    # while 0.3 ns into 10 fF crosses it about 0.2 ns late both ways
    figures = run(tmp_path, weak_above=0.605, weak_resistance="30k",
                  edit=(lambda text: swap_loads(narrow(text))) if swapped else narrow)
    bad, good = ("10f", "65f") if swapped else ("65f", "10f")
    found = steps(tmp_path)
    for swing in SWINGS:
        assert_window(figures, swing, 440, 600)
        assert found[(swing, bad, 610)][0] == 10
        assert found[(swing, good, 610)] == (0, pytest.approx(0, abs=0.1))
        assert found[(swing, bad, 600)] == (0, pytest.approx(0, abs=0.05))


# receivers that never switch, and runs that fail

def test_receiver_that_never_switches(tmp_path):
    figures = decks.run(DECK, "rx_vref_tail_cut.spice", tmp_path)
    found = steps(tmp_path)
    assert len(found) == 2 * (51 + 33)
    # Errors come from samples, so every step still reports 10 and no crossing, and the rows fail
    assert set(found.values()) == {(10, None)}
    for swing in SWINGS:
        assert_no_window(figures, swing)
        assert not within(figures[f"RXBUF_EN_{swing}_window_mv"], spec_row(swing))
    # Only the crossing measures failed, and signoff lets them, so the run is not voided
    failed = failed_measures((tmp_path / "run.log").read_text())
    assert failed == {"yrise", "yfall"} and failed <= decks.crossing_measures("rx_vref", DECK)[0]


def test_missing_port_voids_the_run(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.run(DECK, "rx_vref_ports_missing.spice", tmp_path)
