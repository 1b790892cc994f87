# rx_off bench on stand-in cells

from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "rx_off.sp"
FIGURES = ("rx_off.idd_na_clocked", "rx_off.idd_na_high", "rx_off.idd_na_low")

# Mean of IN over one period at the 0.85 V swing, as a fraction of the swing: the flat top plus one edge
INPUT_MEAN = (0.375 * 4e-9 - 2 * 50e-12 * (1 - 0.55 / 0.85) + 50e-12) / 4e-9


spec_row = decks.row_reading
within = decks.within


def printed(figures, figure):
    return figures[figure.partition(".")[2]]


def leaking(folder, low, high, coupling=0):
    return decks.run(DECK, "rx_off_cells.spice", folder, params={"leak_low": low, "leak_high": high, "coupling": coupling})


# hand calculations

def test_held_and_clocked_leakage(tmp_path):
    figures = leaking(tmp_path, 300e-9, 700e-9)
    # 300 nA at IN = 0 V, 700 nA at 0.85 V, and 300 + 400 * 0.3787 = 451.47 nA at the mean clocked input
    assert figures["idd_na_low"] == pytest.approx(300.0, abs=0.01)
    assert figures["idd_na_high"] == pytest.approx(700.0, abs=0.01)
    assert figures["idd_na_clocked"] == pytest.approx(300 + 400 * INPUT_MEAN, abs=0.01)


def test_clocked_against_known_leakage(tmp_path):
    figures = leaking(tmp_path, 1e-9, 1e-9, coupling=20e-15)
    # 20 fF from IN to VDD returns its charge in every cycle, so only the 1 nA leakage remains
    assert figures["idd_na_clocked"] == pytest.approx(1.0, abs=0.01)


def test_clocked_coupling_alone(tmp_path):
    figures = leaking(tmp_path, 0, 0, coupling=20e-15)
    # 20 fF charged by 0.85 V and discharged in every cycle, with no DC path: no average current
    assert figures["idd_na_clocked"] == pytest.approx(0.0, abs=0.01)


# limits of the specification

@pytest.mark.parametrize("current_na, inside", [(-10, False), (10, True), (990, True), (1010, False)])
def test_off_limits(tmp_path, current_na, inside):
    figures = leaking(tmp_path, current_na * 1e-9, current_na * 1e-9, coupling=20e-15)
    for figure in FIGURES:
        value = printed(figures, figure)
        assert value == pytest.approx(current_na, abs=0.05)
        assert within(value, spec_row(figure)) == inside, f"{figure}: {value:.2f} nA"


# broken receivers

def test_receiver_that_stays_on_fails(tmp_path):
    figures = decks.run(DECK, "rx_off_always_on.spice", tmp_path)
    # EN ignored: 30 uA in every state
    for figure in FIGURES:
        value = printed(figures, figure)
        assert value == pytest.approx(30000.0, abs=0.5)
        assert not within(value, spec_row(figure))


def test_missing_port_errors(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.run(DECK, "rx_off_ports_missing.spice", tmp_path)
