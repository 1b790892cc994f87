# biasgen_dc and biasgen_start benches on stand-in cells

import math
from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parent.parent
DC_DECK = ROOT / "benches" / "biasgen_dc.sp"
START_DECK = ROOT / "benches" / "biasgen_start.sp"
TAIL_FIGURES = ("biasgen_dc.itail_ua_s085", "biasgen_dc.itail_ua_s065")
OFF_FIGURES = ("biasgen_dc.off_idd_na", "biasgen_dc.starved_idd_na")

# Mean of IN over one period at the 0.85 V swing, as a fraction of the swing: the flat top plus one edge
INPUT_MEAN = (0.375 * 4e-9 - 2 * 50e-12 * (1 - 0.55 / 0.85) + 50e-12) / 4e-9
QUIET = {"supply085": 0, "supply065": 0, "tail085": 0, "tail065": 0, "leak_low": 0, "leak_high": 0, "coupling": 0}

# Fraction of the settled tail reached 1 us after the release, on a 1 us time constant
RISEN = 1 - math.exp(-1)


spec_row = decks.row_reading
within = decks.within


def printed(figures, figure):
    return figures[figure.partition(".")[2]]


def biasgen_dc(folder, **currents):
    return decks.run(DC_DECK, "biasgen_dc_cells.spice", folder, params=QUIET | currents)


def biasgen_start(folder, tail, capacitance):
    return decks.run(START_DECK, "biasgen_start_cells.spice", folder, params={"tail": tail, "capacitance": capacitance})


# biasgen_dc hand calculations

def test_tail_of_each_swing(tmp_path):
    figures = biasgen_dc(tmp_path, tail085=30e-6, tail065=20e-6)
    # IN at 0 V leaves the whole set tail: 30 uA on VREF 0.55 V and 20 uA on VREF 0.52 V
    assert figures["itail_ua_s085"] == pytest.approx(30.0, abs=1e-3)
    assert figures["itail_ua_s065"] == pytest.approx(20.0, abs=1e-3)


@pytest.mark.parametrize("supply085, supply065", [(12e-6, 9e-6), (9e-6, 12e-6)])
def test_supply_takes_the_greater(tmp_path, supply085, supply065):
    figures = biasgen_dc(tmp_path, supply085=supply085, supply065=supply065)
    # The greater of 12 uA and 9 uA, whichever VREF draws it
    assert figures["isupply_ua"] == pytest.approx(12.0, abs=1e-3)


def test_off_supply_with_clocked_input(tmp_path):
    figures = biasgen_dc(tmp_path, supply085=2e-6, leak_low=300e-9, leak_high=700e-9)
    # BIASGEN's 2000 nA plus the leakage at the mean input: 2000 + 300 + 400 * 0.3787 = 2451.47 nA
    assert figures["off_idd_na"] == pytest.approx(2000 + 300 + 400 * INPUT_MEAN, abs=0.05)


def test_starved_supply_with_clocked_input(tmp_path):
    figures = biasgen_dc(tmp_path, supply085=2e-6, tail085=30e-6, tail065=20e-6)
    # BIASGEN's 2000 nA plus the 0.55 V tail at the mean input: 2000 + 30000 * (1 - 0.3787) = 20639.72 nA
    assert figures["starved_idd_na"] == pytest.approx(2000 + 30000 * (1 - INPUT_MEAN), abs=0.5)
    assert figures["off_idd_na"] == pytest.approx(2000, abs=0.05)


def test_off_supply_against_known_leakage(tmp_path):
    figures = biasgen_dc(tmp_path, leak_low=1e-9, leak_high=1e-9, coupling=20e-15)
    # 20 fF from IN to VDD returns its charge in every cycle, so only the 1 nA leakage remains
    assert figures["off_idd_na"] == pytest.approx(1.0, abs=0.01)


# biasgen_dc limits

@pytest.mark.parametrize("tail_ua, inside", [(14.9, False), (15.1, True), (44.9, True), (45.1, False)])
def test_tail_limits(tmp_path, tail_ua, inside):
    figures = biasgen_dc(tmp_path, tail085=tail_ua * 1e-6, tail065=tail_ua * 1e-6)
    for figure in TAIL_FIGURES:
        value = printed(figures, figure)
        assert value == pytest.approx(tail_ua, abs=1e-3)
        assert within(value, spec_row(figure)) == inside, f"{figure}: {value:.3f} uA"


@pytest.mark.parametrize("supply_ua, inside", [(14.9, True), (15.1, False)])
def test_supply_limit(tmp_path, supply_ua, inside):
    figures = biasgen_dc(tmp_path, supply085=supply_ua * 1e-6, supply065=supply_ua * 1e-6 / 2)
    value = figures["isupply_ua"]
    assert value == pytest.approx(supply_ua, abs=1e-3)
    assert within(value, spec_row("biasgen_dc.isupply_ua")) == inside, f"isupply_ua: {value:.3f} uA"


@pytest.mark.parametrize("current_na, inside", [(-10, False), (10, True), (990, True), (1010, False)])
def test_off_limits(tmp_path, current_na, inside):
    # BIASGEN alone sets both figures, since the disabled receiver leaks nothing and the starved one has no tail
    figures = biasgen_dc(tmp_path, supply085=current_na * 1e-9)
    for figure in OFF_FIGURES:
        value = printed(figures, figure)
        assert value == pytest.approx(current_na, abs=0.05)
        assert within(value, spec_row(figure)) == inside, f"{figure}: {value:.2f} nA"


# biasgen_dc on broken cells

def test_dead_receiver_fails(tmp_path):
    figures = biasgen_dc(tmp_path, supply085=12e-6, supply065=12e-6)
    # No tail at either swing: 0 uA, under the 15 uA minimum, while BIASGEN's 12000 nA still reaches the off figure
    for figure in TAIL_FIGURES:
        value = printed(figures, figure)
        assert value == pytest.approx(0.0, abs=1e-3)
        assert not within(value, spec_row(figure))
    assert figures["off_idd_na"] == pytest.approx(12000, abs=0.5)


def test_dc_deck_errors_on_a_missing_port(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.run(DC_DECK, "biasgen_ports_missing.spice", tmp_path)


# biasgen_start

def test_tail_one_microsecond_after_release(tmp_path):
    figures = biasgen_start(tmp_path, tail=30e-6, capacitance=1e-12)
    # 1 Mohm on 1 pF: 30 * (1 - exp(-1)) = 18.964 uA, and a hold that failed would read the full 30 uA
    assert figures["itail_ua"] == pytest.approx(30 * RISEN, rel=1e-3)


def test_slow_core_fails(tmp_path):
    figures = biasgen_start(tmp_path, tail=30e-6, capacitance=1e-9)
    # 1 Mohm on 1 nF: 30 * (1 - exp(-1e-3)) = 0.030 uA
    value = figures["itail_ua"]
    assert value == pytest.approx(30 * (1 - math.exp(-1e-3)), rel=1e-2)
    assert not within(value, spec_row("biasgen_start.itail_ua"))


@pytest.mark.parametrize("tail_ua, inside", [(14.9, False), (15.1, True), (44.9, True), (45.1, False)])
def test_start_limits(tmp_path, tail_ua, inside):
    figures = biasgen_start(tmp_path, tail=tail_ua * 1e-6 / RISEN, capacitance=1e-12)
    value = figures["itail_ua"]
    assert value == pytest.approx(tail_ua, abs=0.02)
    assert within(value, spec_row("biasgen_start.itail_ua")) == inside, f"itail_ua: {value:.3f} uA"


def test_start_deck_errors_on_a_missing_port(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.run(START_DECK, "biasgen_ports_missing.spice", tmp_path)
