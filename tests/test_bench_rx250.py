# rx250 bench on stand-in cells

import math
import re
from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "rx250.sp"
SWINGS = {"s085": (0.85, 0.55), "s065": (0.65, 0.52)}
LOADS = ("10f", "65f")
SHIFTS = ("plus45", "minus45")
PERIOD = 4e-9
EDGE = 50e-12
FIRST = 0.5e-9
HIGH_TIME = 0.375 * PERIOD
VDD = 1.2
# The ideal receiver: 300 ps both ways, threshold at VREF, full swing, 72 kOhm from VDD (20 uW at 1.2 V)
IDEAL = {"rise_delay": "300p", "fall_delay": "300p", "threshold_offset": 0, "y_top": VDD, "y_bottom": 0,
         "output_resistance": "1", "supply_resistance": "72k", "drop_at": "100n", "drop_width": "1n"}
# Per swing, the figures of the specification
SPEC = ("yhigh_pct", "ylow_pct", "errors", "tpd_ps", "dcd_pct", "dcd_offset_pct", "power_uw")
CROSSINGS = ("tpd_ps", "dcd_pct", "dcd_offset_pct")


def run(folder, cells="rx250_ideal.spice", vdd=VDD, edit=None, **changes):
    return decks.run(DECK, cells, folder, vdd=vdd, params=IDEAL | changes, edit=edit)


def spec_row(swing, quantity):
    return decks.row_reading(f"rx250.RXBUF_EN_{swing}_{quantity}")


within = decks.within


def slope_ps(swing, volts):
    """How far IN's edge moves in ps for a threshold moved by volts: the ramp is 50 ps from 0 to the swing."""
    return volts / (SWINGS[swing][0] / (EDGE * 1e12))


def dcd(rise_ps, fall_ps):
    return 100 * (fall_ps - rise_ps) / (PERIOD * 1e12)


def swap_loads(text):
    """Exchange the 10 fF and 65 fF capacitors, so that each receiver named 10f carries 65 fF and the reverse."""
    swapped, count = re.subn(r"(?m)^(c\S+ \S+ 0) (10f|65f)$", lambda match: f"{match[1]} {'65f' if match[2] == '10f' else '10f'}", text)
    assert count == 12, f"{count} load capacitors found, 12 expected"
    return swapped


failed_measures = decks.failed_measures


# the deck's circuit

def deck_lines(deck=DECK):
    return decks.deck_lines(deck)


def test_six_receivers_on_one_biasgen_per_swing():
    parts = decks.circuit(DECK)
    driven, biasgens, receivers, loads = parts["driven"], parts["biasgens"], parts["receivers"], parts["loads"]
    assert len(biasgens) == 2 and len(receivers) == 12
    # Every receiver has a supply source of its own, and none shares BIASGEN's
    supplies = [words[6] for words in receivers]
    assert len(set(supplies)) == 12 and not {words[4] for words in biasgens} & set(supplies)
    for swing in SWINGS:
        vref, enable, vbias, supply = next(words[1:5] for words in biasgens if words[1] == f"vref_{swing}")
        assert driven[vref] == [f"{{rx_vref{swing[1:]}}}"] and driven[supply] == ["{vdd}"]
        assert driven[enable] == ["{vdd}"]
        mine = {words[5]: words for words in receivers if words[3] == vbias}
        assert len(mine) == 6
        for shift, level in (("", ""), ("plus45_", " + rx_shift"), ("minus45_", " - rx_shift")):
            for load in LOADS:
                name = f"{swing}_{shift}{load}"
                pins = mine[f"y_{name}"]
                assert pins[1] == f"in_{swing}"
                assert driven[pins[2]] == f"{{rx_vref{swing[1:]}{level}}}".split(" ")
                assert driven[pins[4]] == ["{vdd}"] and driven[pins[6]] == ["{vdd}"]
                assert loads[f"y_{name}"] == load
    assert re.search(r"(?m)^\.param .*\brx_shift=45m\b", DECK.read_text())


def test_step_of_at_most_5ps():
    # A 5 ps maximum step keeps each delay within about 1 ps of a 1 ps step
    tran = re.search(r"(?m)^tran (\S+) (\S+) (\S+) (\S+)$", DECK.read_text())
    assert tran and tran[4] == "5p"


def test_crossing_measures_listed_in_may_fail():
    may_fail, crossings = decks.crossing_measures("rx250", DECK)
    assert crossings == {"yrise", "yfall"}
    assert may_fail == crossings


# hand calculations on the ideal receiver

@pytest.mark.parametrize("rise_ps, fall_ps", [(300, 400), (400, 300), (350, 350)])
def test_ideal_delays(tmp_path, rise_ps, fall_ps):
    figures = run(tmp_path, rise_delay=f"{rise_ps}p", fall_delay=f"{fall_ps}p")
    for swing in SWINGS:
        for load in LOADS:
            assert figures[f"RXBUF_EN_{swing}_tpd_rise_{load}_ps"] == pytest.approx(rise_ps, abs=0.5)
            assert figures[f"RXBUF_EN_{swing}_tpd_fall_{load}_ps"] == pytest.approx(fall_ps, abs=0.5)
            assert figures[f"RXBUF_EN_{swing}_dcd_{load}_pct"] == pytest.approx(dcd(rise_ps, fall_ps), abs=0.01)
        # tpd = max(tr, tf), dcd = 100 (tf - tr) / 4 ns
        assert figures[f"RXBUF_EN_{swing}_tpd_ps"] == pytest.approx(max(rise_ps, fall_ps), abs=0.5)
        assert figures[f"RXBUF_EN_{swing}_dcd_pct"] == pytest.approx(dcd(rise_ps, fall_ps), abs=0.01)
        assert figures[f"RXBUF_EN_{swing}_errors"] == 0
        assert figures[f"RXBUF_EN_{swing}_yhigh_pct"] == pytest.approx(100, abs=0.01)
        assert figures[f"RXBUF_EN_{swing}_ylow_pct"] == pytest.approx(0, abs=0.01)


def test_figures_printed_once(tmp_path):
    run(tmp_path)
    log = (tmp_path / "run.log").read_text()
    # signoff judges every value printed under a name, so each figure stands once
    for swing in SWINGS:
        for quantity in SPEC:
            assert len(re.findall(rf"(?m)^RXBUF_EN_{swing}_{quantity} = \S+$", log)) == 1, quantity


def test_power_of_the_10f_receiver_alone(tmp_path):
    # VDD^2 / 72 kOhm = 20 uW at 1.2 V and 16.2 uW at 1.08 V; BIASGEN's 100 kOhm + 100 kOhm is not counted
    for vdd, power in ((1.2, 20.0), (1.08, 16.2)):
        figures = run(tmp_path / str(vdd), vdd=vdd, y_top=vdd)
        for swing in SWINGS:
            assert figures[f"RXBUF_EN_{swing}_power_uw"] == pytest.approx(power, rel=1e-4)
            assert figures[f"RXBUF_EN_{swing}_power_10f_uw"] == pytest.approx(power, rel=1e-4)
            assert figures[f"RXBUF_EN_{swing}_yhigh_pct"] == pytest.approx(100, abs=0.01)


def test_threshold_above_vref(tmp_path):
    # A comparator that trips at VREF + 20 mV rises late and falls early by 20 mV over the ramp's slope;
    # the receivers whose VREF pin is moved by +45 mV and -45 mV trip at VREF + 65 mV and VREF - 25 mV,
    # while the input's fraction is still taken at the nominal VREF.
    figures = run(tmp_path, rise_delay="300p", fall_delay="300p", threshold_offset=0.02)
    for swing in SWINGS:
        move = slope_ps(swing, 0.02)
        assert figures[f"RXBUF_EN_{swing}_tpd_rise_10f_ps"] == pytest.approx(300 + move, abs=0.5)
        assert figures[f"RXBUF_EN_{swing}_tpd_fall_10f_ps"] == pytest.approx(300 - move, abs=0.5)
        assert figures[f"RXBUF_EN_{swing}_tpd_ps"] == pytest.approx(300 + move, abs=0.5)
        assert figures[f"RXBUF_EN_{swing}_dcd_pct"] == pytest.approx(dcd(move, -move), abs=0.01)
        plus, minus = slope_ps(swing, 0.065), slope_ps(swing, -0.025)
        for load in LOADS:
            assert figures[f"RXBUF_EN_{swing}_dcd_plus45_{load}_pct"] == pytest.approx(dcd(plus, -plus), abs=0.01)
            assert figures[f"RXBUF_EN_{swing}_dcd_minus45_{load}_pct"] == pytest.approx(dcd(minus, -minus), abs=0.01)
        # The larger in magnitude of the four is the +45 mV one, negative
        assert figures[f"RXBUF_EN_{swing}_dcd_offset_pct"] == pytest.approx(dcd(plus, -plus), abs=0.01)
    # s085: 65 mV at 17 mV/ps is 3.82 ps each way, -0.191 points
    assert figures["RXBUF_EN_s085_dcd_offset_pct"] == pytest.approx(-0.191, abs=0.002)


def test_offset_sign_follows_the_worse_shift(tmp_path):
    # Tripping at VREF - 20 mV makes the -45 mV receivers the worse ones, with a positive error
    figures = run(tmp_path, threshold_offset=-0.02)
    for swing in SWINGS:
        minus = slope_ps(swing, -0.065)
        assert figures[f"RXBUF_EN_{swing}_dcd_offset_pct"] == pytest.approx(dcd(minus, -minus), abs=0.01)
        assert figures[f"RXBUF_EN_{swing}_dcd_offset_pct"] > 0


def test_high_level_of_1v10(tmp_path):
    figures = run(tmp_path, y_top=1.10)
    for swing in SWINGS:
        # 100 x 1.10 / 1.20 = 91.67 %, below the 95 % row
        assert figures[f"RXBUF_EN_{swing}_yhigh_pct"] == pytest.approx(91.67, abs=0.01)
        assert not within(figures[f"RXBUF_EN_{swing}_yhigh_pct"], spec_row(swing, "yhigh_pct"))


def test_low_level_of_0v03(tmp_path):
    figures = run(tmp_path, y_bottom=0.03)
    for swing in SWINGS:
        # 100 x 0.03 / 1.20 = 2.5 %, within the 5 % row
        assert figures[f"RXBUF_EN_{swing}_ylow_pct"] == pytest.approx(2.5, abs=0.01)
        assert within(figures[f"RXBUF_EN_{swing}_ylow_pct"], spec_row(swing, "ylow_pct"))


# the worse of the two loads, in both orders

def rc_receiver(tau_ps, delay_ps=300):
    """Levels in % and delays in ps of a square wave of 37.5 % duty, delayed by delay_ps, through an RC of tau_ps, settled."""
    tau, high, low = tau_ps * 1e-12, HIGH_TIME, PERIOD - HIGH_TIME
    top = (1 - math.exp(-high / tau)) / (1 - math.exp(-PERIOD / tau))
    bottom = top * math.exp(-low / tau)
    rise = delay_ps + tau_ps * math.log((1 - bottom) / 0.5)
    fall = delay_ps + tau_ps * math.log(top / 0.5)
    return {"yhigh": 100 * top, "ylow": 100 * bottom, "rise": rise, "fall": fall, "dcd": dcd(rise, fall)}


@pytest.mark.parametrize("swapped", [False, True])
def test_worse_load_taken(tmp_path, swapped):
    # 9 kOhm in series: tau = 90 ps into 10 fF and 585 ps into 65 fF
    figures = run(tmp_path, "rx250_rout.spice", output_resistance="9k", edit=swap_loads if swapped else None)
    small, large = rc_receiver(90), rc_receiver(585)
    # 65 fF: high 92.40 %, low 1.29 %, rise 300 + 397.9 ps, fall 300 + 359.3 ps, dcd -0.97 points. The
    # levels come out about 0.1 point nearer mid-rail, since the comparator's ramps start 6 ps before the crossings.
    assert large["yhigh"] == pytest.approx(92.40, abs=0.01) and large["rise"] == pytest.approx(697.9, abs=0.1)
    on_10f, on_65f = (large, small) if swapped else (small, large)
    for swing in SWINGS:
        for load, expected in (("10f", on_10f), ("65f", on_65f)):
            assert figures[f"RXBUF_EN_{swing}_yhigh_{load}_pct"] == pytest.approx(expected["yhigh"], abs=0.15)
            assert figures[f"RXBUF_EN_{swing}_ylow_{load}_pct"] == pytest.approx(expected["ylow"], abs=0.15)
            assert figures[f"RXBUF_EN_{swing}_tpd_rise_{load}_ps"] == pytest.approx(expected["rise"], abs=1)
            assert figures[f"RXBUF_EN_{swing}_tpd_fall_{load}_ps"] == pytest.approx(expected["fall"], abs=1)
            assert figures[f"RXBUF_EN_{swing}_dcd_{load}_pct"] == pytest.approx(expected["dcd"], abs=0.03)
        # In either order the figures are the 65 fF receiver's, the slower one
        assert figures[f"RXBUF_EN_{swing}_yhigh_pct"] == pytest.approx(large["yhigh"], abs=0.15)
        assert figures[f"RXBUF_EN_{swing}_ylow_pct"] == pytest.approx(large["ylow"], abs=0.15)
        assert figures[f"RXBUF_EN_{swing}_tpd_ps"] == pytest.approx(large["rise"], abs=1)
        assert figures[f"RXBUF_EN_{swing}_dcd_pct"] == pytest.approx(large["dcd"], abs=0.03)
        # The power is the receiver's named 10f, whatever it carries; this one draws no more for a load
        assert figures[f"RXBUF_EN_{swing}_power_uw"] == pytest.approx(20.0, rel=1e-4)


@pytest.mark.parametrize("swapped", [False, True])
def test_worse_errors_taken(tmp_path, swapped):
    # 30 kOhm in series: tau = 1.95 ns into 65 fF, which is still below VDD/2 in the middle of each high
    # phase (10 errors) and crosses it late, against 0.3 ns into 10 fF (no error)
    figures = run(tmp_path, "rx250_rout.spice", output_resistance="30k", edit=swap_loads if swapped else None)
    bad, good = ("10f", "65f") if swapped else ("65f", "10f")
    for swing in SWINGS:
        assert figures[f"RXBUF_EN_{swing}_errors_{bad}"] == 10
        assert figures[f"RXBUF_EN_{swing}_errors_{good}"] == 0
        assert figures[f"RXBUF_EN_{swing}_errors"] == 10
        slow = figures[f"RXBUF_EN_{swing}_tpd_rise_{bad}_ps"]
        assert slow > 1000 and figures[f"RXBUF_EN_{swing}_tpd_rise_{good}_ps"] < 600
        assert figures[f"RXBUF_EN_{swing}_tpd_ps"] == slow


# just inside and just past the limits

@pytest.mark.parametrize("changes, quantity, value, passes", [
    ({"fall_delay": "496p"}, "dcd_pct", 4.9, True),
    ({"fall_delay": "504p"}, "dcd_pct", 5.1, False),
    ({"rise_delay": "496p"}, "dcd_pct", -4.9, True),
    ({"rise_delay": "504p"}, "dcd_pct", -5.1, False),
    ({"rise_delay": "790p", "fall_delay": "790p"}, "tpd_ps", 790, True),
    ({"rise_delay": "810p", "fall_delay": "810p"}, "tpd_ps", 810, False),
    ({"y_top": 1.146}, "yhigh_pct", 95.5, True),
    ({"y_top": 1.134}, "yhigh_pct", 94.5, False),
    # Y held low through skipped cycle 0, then through measured cycle 5
    ({"drop_at": "0.5n", "drop_width": "4n"}, "errors", 0, True),
    ({"drop_at": "20.5n", "drop_width": "4n"}, "errors", 1, False),
])
def test_limits(tmp_path, changes, quantity, value, passes):
    figures = run(tmp_path, **changes)
    for swing in SWINGS:
        figure = figures[f"RXBUF_EN_{swing}_{quantity}"]
        assert figure == pytest.approx(value, abs=0.01)
        assert within(figure, spec_row(swing, quantity)) == passes


def test_offset_limit(tmp_path):
    # Tripping 20 mV above VREF with tf - tr = 200 ps: +5 points nominal, and the -45 mV receivers trip at VREF - 25 mV
    figures = run(tmp_path, threshold_offset=0.02, fall_delay="500p")
    for swing in SWINGS:
        move, minus = slope_ps(swing, 0.02), slope_ps(swing, -0.025)
        assert figures[f"RXBUF_EN_{swing}_dcd_pct"] == pytest.approx(dcd(300 + move, 500 - move), abs=0.01)
        assert figures[f"RXBUF_EN_{swing}_dcd_offset_pct"] == pytest.approx(dcd(300 + minus, 500 - minus), abs=0.01)
        assert within(figures[f"RXBUF_EN_{swing}_dcd_pct"], spec_row(swing, "dcd_pct"))
        assert not within(figures[f"RXBUF_EN_{swing}_dcd_offset_pct"], spec_row(swing, "dcd_offset_pct"))


# receivers that never switch in phase

@pytest.mark.parametrize("cells, high", [("rx250_tail_cut.spice", 0.0), ("rx250_swapped.spice", 100.0)])
def test_fault_fails_levels_and_logic(tmp_path, cells, high):
    figures = run(tmp_path, cells)
    for swing in SWINGS:
        # Levels and errors come from samples, so they stand and fail; the crossings are missing
        assert figures[f"RXBUF_EN_{swing}_errors"] == 10
        assert not within(figures[f"RXBUF_EN_{swing}_errors"], spec_row(swing, "errors"))
        assert figures[f"RXBUF_EN_{swing}_yhigh_pct"] == pytest.approx(high, abs=0.01)
        assert f"RXBUF_EN_{swing}_ylow_pct" in figures
        assert figures[f"RXBUF_EN_{swing}_power_uw"] == pytest.approx(20.0, rel=1e-4)
        for quantity in CROSSINGS:
            assert f"RXBUF_EN_{swing}_{quantity}" not in figures
    if high == 0:
        assert not within(figures["RXBUF_EN_s085_yhigh_pct"], spec_row("s085", "yhigh_pct"))
    # Only the crossing measures failed, and signoff lets them, so the run is not voided
    failed = failed_measures((tmp_path / "run.log").read_text())
    assert failed == {"yrise", "yfall"} and failed <= decks.crossing_measures("rx250", DECK)[0]


def test_glitch_leaves_duty_missing(tmp_path):
    # Y dropping for 0.3 ns late in the high phase of cycle 5 (after the sample in its middle) crosses
    # VDD/2 twice more in that cycle, so its high fraction no longer follows from the delays: the duty
    # figures go missing, while the delays of the first crossings and the samples stand.
    figures = run(tmp_path, drop_at="21.4n", drop_width="0.3n")
    for swing in SWINGS:
        assert figures[f"RXBUF_EN_{swing}_errors"] == 0
        assert figures[f"RXBUF_EN_{swing}_tpd_ps"] == pytest.approx(300, abs=0.5)
        assert f"RXBUF_EN_{swing}_dcd_pct" not in figures
        assert f"RXBUF_EN_{swing}_dcd_offset_pct" not in figures
    assert failed_measures((tmp_path / "run.log").read_text()) == set()
