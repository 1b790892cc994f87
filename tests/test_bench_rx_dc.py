# rx_dc bench on stand-in cells

from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "rx_dc.sp"
SWINGS = ("s085", "s065")
OFFSET_ROWS = ("rx_offset_RXBUF_EN_s085", "rx_offset_RXBUF_EN_s065")
HEADROOM_ROW = "rx_headroom_RXBUF_EN_s065"
COMPARATOR = {"reference_gain": 1, "threshold_offset": 0, "sense": 1, "tail_drop": 0.45}


spec_row = decks.row_named


def quantity(row):
    bench, _, name = row["figure"].partition(".")
    assert bench == "rx_dc", f"row {row['name']} reads {row['figure']}, not an rx_dc figure"
    return name


within = decks.within


def comparator(folder, **changes):
    return decks.run(DECK, "rx_dc_comparator.spice", folder, params=COMPARATOR | changes)


# hand calculations

def test_offset_above_reference(tmp_path):
    figures = comparator(tmp_path, threshold_offset=0.012)
    # Y rises where IN = VREF + 12 mV, so the trip point sits 12 mV above VREF at each swing
    for swing in SWINGS:
        assert figures[f"RXBUF_EN_{swing}_offset_mv"] == pytest.approx(12.0, abs=0.1)


def test_offset_below_reference(tmp_path):
    figures = comparator(tmp_path, threshold_offset=-0.012)
    # Y rises where IN = VREF - 12 mV, so the offset is -12 mV and its sign shows a swapped subtraction
    for swing in SWINGS:
        assert figures[f"RXBUF_EN_{swing}_offset_mv"] == pytest.approx(-12.0, abs=0.1)


def test_offset_against_each_swing_reference(tmp_path):
    figures = comparator(tmp_path, reference_gain=0, threshold_offset=0.562)
    # A fixed trip point at 0.562 V is 562 - 550 = +12 mV at s085 and 562 - 520 = +42 mV at s065
    assert figures["RXBUF_EN_s085_offset_mv"] == pytest.approx(12.0, abs=0.1)
    assert figures["RXBUF_EN_s065_offset_mv"] == pytest.approx(42.0, abs=0.1)


def test_offset_printed_once_per_swing(tmp_path):
    comparator(tmp_path, threshold_offset=0.012)
    log = (tmp_path / "run.log").read_text()
    # Print each offset once, because the mismatch row takes one value from each sample
    for swing in SWINGS:
        assert log.count(f"RXBUF_EN_{swing}_offset_mv =") == 1


def test_tail_with_input_low(tmp_path):
    figures = comparator(tmp_path, tail_drop=0.45)
    # ntail = VREF - 450 mV + IN / 2 with IN at 0 V: 550 - 450 = 100 mV at s085, 520 - 450 = 70 mV at s065
    assert figures["RXBUF_EN_s085_ntail_mv"] == pytest.approx(100.0, abs=0.01)
    assert figures["RXBUF_EN_s065_ntail_mv"] == pytest.approx(70.0, abs=0.01)


# sweeps without a single rising crossing

def test_falling_output_has_no_trip_point(tmp_path):
    figures = comparator(tmp_path, threshold_offset=0.012, sense=-1)
    for swing in SWINGS:
        assert f"RXBUF_EN_{swing}_offset_mv" not in figures
        assert f"RXBUF_EN_{swing}_ntail_mv" in figures


def test_two_crossings_have_no_trip_point(tmp_path):
    figures = decks.run(DECK, "rx_dc_window.spice", tmp_path)
    # Y rises at VREF + 12 mV and falls again at VREF + 40 mV
    for swing in SWINGS:
        assert figures[f"trip_{swing}"] == pytest.approx(figures[f"second_crossing_{swing}"] - 0.028, abs=1e-4)
        assert f"RXBUF_EN_{swing}_offset_mv" not in figures


# limits of the specification

@pytest.mark.parametrize("offset_mv, inside", [(29.8, True), (30.2, False), (-29.8, True), (-30.2, False)])
def test_offset_limits(tmp_path, offset_mv, inside):
    figures = comparator(tmp_path, threshold_offset=offset_mv / 1000)
    for name in OFFSET_ROWS:
        row = spec_row(name)
        value = figures[quantity(row)]
        assert value == pytest.approx(offset_mv, abs=0.1)
        assert within(value, row) == inside, f"{name}: {value:.2f} mV"


@pytest.mark.parametrize("ntail_mv, inside", [(99.0, False), (101.0, True)])
def test_headroom_limit(tmp_path, ntail_mv, inside):
    # ntail = 520 mV - tail_drop at s065, so the drop is chosen to put ntail at the case's value
    figures = comparator(tmp_path, tail_drop=(520 - ntail_mv) / 1000)
    row = spec_row(HEADROOM_ROW)
    value = figures[quantity(row)]
    assert value == pytest.approx(ntail_mv, abs=0.01)
    assert within(value, row) == inside, f"{HEADROOM_ROW}: {value:.2f} mV"


# broken receivers

def test_dead_receiver_fails(tmp_path):
    figures = decks.run(DECK, "rx_dc_dead.spice", tmp_path)
    headroom = spec_row(HEADROOM_ROW)
    assert figures[quantity(headroom)] == pytest.approx(0.0, abs=0.01)
    assert not within(figures[quantity(headroom)], headroom)
    for name in OFFSET_ROWS:
        assert quantity(spec_row(name)) not in figures


def test_missing_tail_net_errors(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.run(DECK, "rx_dc_no_tail.spice", tmp_path)
