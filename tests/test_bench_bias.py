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
PERIOD = 4e-9
EDGE = 50e-12

# Counting windows of 50 cycles, from the first edge of IN plus each figure's settle
WINDOW = 50 * PERIOD
STARVED_COUNT_START = 0.5e-9 + 0.1e-6
OFF_COUNT_START = 0.5e-9 + 2e-6

# Mean of IN over one period at the 0.85 V swing, as a fraction of the swing: the flat top plus one edge
INPUT_MEAN = (0.375 * 4e-9 - 2 * 50e-12 * (1 - 0.55 / 0.85) + 50e-12) / 4e-9
QUIET = {"supply085": 0, "supply065": 0, "tail085": 0, "tail065": 0, "leak_low": 0, "leak_high": 0, "coupling": 0,
         "starved": 0, "enable_ignored": 0, "y_level": 0.55, "y_sense": 1, "early": 0, "early_until": 1e-9}

# Fraction of the settled tail reached 1 us after the release, on a 1 us time constant
RISEN = 1 - math.exp(-1)


spec_row = decks.row_reading
within = decks.within


def printed(figures, figure):
    return figures[figure.partition(".")[2]]


def biasgen_dc(folder, **currents):
    return decks.run(DC_DECK, "biasgen_dc_cells.spice", folder, params=QUIET | currents)


def biasgen_start(folder, tail, capacitance, enable_ignored=0):
    return decks.run(START_DECK, "biasgen_start_cells.spice", folder,
                     params={"tail": tail, "capacitance": capacitance, "enable_ignored": enable_ignored})


def input_above(level):
    """Share of the period with IN above level at the 0.85 V swing: the flat top plus the part of each edge."""
    width = 0.375 * PERIOD - 2 * EDGE * (1 - 0.55 / 0.85)
    return (width + 2 * EDGE * (1 - level / 0.85)) / PERIOD


# the decks' circuits

def test_off_and_starved_biasgens_are_disabled():
    parts = decks.circuit(DC_DECK)
    enables = {words[0]: words[2] for words in parts["biasgens"]}
    assert enables == {"xbias085": "enable", "xbias065": "enable", "xbiasoff": "0", "xbiasstarved": "0"}
    assert parts["driven"]["enable"] == ["{vdd}"]
    receivers = {words[0]: words[4] for words in parts["receivers"]}
    assert receivers["xreceiveroff"] == "0" and receivers["xreceiverstarved"] == "enable"


def test_starved_input_copies_the_clock():
    # The starved receiver has its own source for IN, so that the off transient can hold it, with the same pulse
    parts = decks.circuit(DC_DECK)
    inputs = {words[0]: words[1] for words in parts["receivers"]}
    assert inputs["xreceiveroff"] == "clock" and inputs["xreceiverstarved"] == "clockstarved"
    assert parts["driven"]["clockstarved"] == parts["driven"]["clock"]
    assert parts["driven"]["clock"][0].startswith("PULSE(0")


def test_start_releases_biasgen_by_enable():
    parts = decks.circuit(START_DECK)
    (bias,) = parts["biasgens"]
    assert parts["driven"][bias[2]] == ["PWL(0", "0", "10n", "0", "10.001n", "{vdd})"]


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
    # BIASGEN with EN low draws none of its 2000 nA, leaving the leakage at the mean input: 300 + 400 * 0.3787 = 451.47 nA
    assert figures["off_idd_na"] == pytest.approx(300 + 400 * INPUT_MEAN, abs=0.05)


def test_starved_supply_with_clocked_input(tmp_path):
    figures = biasgen_dc(tmp_path, supply085=2e-6, tail085=30e-6, tail065=20e-6, starved=3e-6)
    # BIASGEN with EN low draws none of its 2000 nA and leaves VBIAS at VSS, so the 30 uA tail stays off
    # and only the receiver's starved 3000 nA remains; the disabled pair draws nothing
    assert figures["starved_idd_na"] == pytest.approx(3000, abs=0.5)
    assert figures["off_idd_na"] == pytest.approx(0, abs=0.05)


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
    # The receivers alone set both figures, since BIASGEN with EN low draws nothing
    current = current_na * 1e-9
    figures = biasgen_dc(tmp_path, supply085=12e-6, leak_low=current, leak_high=current, starved=current)
    for figure in OFF_FIGURES:
        value = printed(figures, figure)
        assert value == pytest.approx(current_na, abs=0.05)
        assert within(value, spec_row(figure)) == inside, f"{figure}: {value:.2f} nA"


# biasgen_dc on broken cells

def test_dead_receiver_fails(tmp_path):
    figures = biasgen_dc(tmp_path, supply085=12e-6, supply065=12e-6)
    # No tail at either swing: 0 uA, under the 15 uA minimum, while BIASGEN's 12000 nA stays out of the off figure
    for figure in TAIL_FIGURES:
        value = printed(figures, figure)
        assert value == pytest.approx(0.0, abs=1e-3)
        assert not within(value, spec_row(figure))
    assert figures["off_idd_na"] == pytest.approx(0, abs=0.05)


def test_enable_that_does_nothing_fails(tmp_path):
    figures = biasgen_dc(tmp_path, supply085=12e-6, enable_ignored=1)
    # BIASGEN runs with EN low: its 12000 nA reaches both figures, past the 1000 nA maximum, and VBIAS stays at 0.8 * 550 mV
    for figure in OFF_FIGURES:
        value = printed(figures, figure)
        assert value == pytest.approx(12000, abs=0.5)
        assert not within(value, spec_row(figure)), f"{figure}: {value:.2f} nA"
    assert figures["starved_vbias_mv"] == pytest.approx(440, abs=0.01)
    # With VBIAS up the starved receiver is not starved, and Y stays at VSS
    assert figures["starved_y_high_pct"] == pytest.approx(0, abs=1e-6)


def test_dc_deck_errors_on_a_missing_port(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.run(DC_DECK, "biasgen_ports_missing.spice", tmp_path)


def test_dc_deck_errors_on_a_biasgen_without_enable(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.run(DC_DECK, "biasgen_enable_missing.spice", tmp_path)


# biasgen_dc, the starved receiver's Y and VBIAS

@pytest.mark.parametrize("level, sense, expected", [
    (0.55, 1, 37.5),
    (0.55, -1, 62.5),
    (0.30, 1, 100 * input_above(0.30)),
    (0.30, -1, 100 * (1 - input_above(0.30))),
    (1.00, 1, 0.0),
])
def test_starved_y_high_share(tmp_path, level, sense, expected):
    print(f"Y crossing half of VDD at IN = {level} V, sense {sense}: {expected:.4f} % expected")
    figures = biasgen_dc(tmp_path, y_level=level, y_sense=sense)
    # Y above half of VDD while IN is above the level, or below it for the inverted Y: at 0.55 V that is
    # the 37.5 % high phase of IN, and at 0.30 V the flat top plus 0.6471 of each 50 ps edge, 38.2353 %
    assert figures["starved_y_high_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["starved_vbias_mv"] == pytest.approx(0, abs=1e-6)


def replaced(old, new):
    def edit(text):
        changed = text.replace(old, new)
        assert changed != text
        return changed

    return edit


def test_starved_vbias_reads_a_held_level(tmp_path):
    # A starved pair whose VBIAS a source holds at 0.3 V reads 300 mV, where a factor of 2 would read 150 or 600
    hold = replaced("xbiasstarved referencestarved 0 biasstarved starved 0 BIASGEN", "vbiasstarved biasstarved 0 0.3")
    print("starved VBIAS held at 0.3 V: 300 mV expected")
    figures = decks.run(DC_DECK, "biasgen_dc_cells.spice", tmp_path, params=QUIET, edit=hold)
    assert figures["starved_vbias_mv"] == pytest.approx(300, abs=0.01)


def test_starved_y_high_share_needs_the_starved_y(tmp_path):
    # Without the node ystarved the share has no waveform to read, and the run fails
    rename = replaced("enable ystarved starved 0 RXBUF_EN", "enable yelsewhere starved 0 RXBUF_EN")
    with pytest.raises(decks.DeckError):
        decks.run(DC_DECK, "biasgen_dc_cells.spice", tmp_path, params=QUIET, edit=rename)


def test_run_that_stops_inside_the_starved_window_fails(tmp_path):
    # A starved transient that ends before its counting window does misses its measures, and the figures built on them fail
    cut = replaced("let starved_tran_stop = starved_count_stop + 0.5n", "let starved_tran_stop = starved_count_stop - 10n")
    with pytest.raises(decks.DeckError):
        decks.run(DC_DECK, "biasgen_dc_cells.spice", tmp_path, params=QUIET, edit=cut)


def test_run_that_stops_inside_the_off_window_fails(tmp_path):
    # The same for the off transient and off_idd_na
    cut = replaced("let off_tran_stop = off_count_stop + 0.5n", "let off_tran_stop = off_count_stop - 10n")
    with pytest.raises(decks.DeckError):
        decks.run(DC_DECK, "biasgen_dc_cells.spice", tmp_path, params=QUIET, edit=cut)


# biasgen_dc counting windows

@pytest.mark.parametrize("until, starved_share, off_share", [
    (STARVED_COUNT_START - 10e-9, 0, 0),
    (STARVED_COUNT_START + 20e-9, 20e-9 / WINDOW, 0),
    (OFF_COUNT_START - 10e-9, 1, 0),
    (OFF_COUNT_START + 20e-9, 1, 20e-9 / WINDOW),
])
def test_window_counts_from_its_settle_on(tmp_path, until, starved_share, off_share):
    starved_na, off_na = 2000 * starved_share, 2000 * off_share
    print(f"2000 nA drawn until {until * 1e6:.4f} us: {starved_na:.0f} nA starved and {off_na:.0f} nA off expected")
    figures = biasgen_dc(tmp_path, early=2e-6, early_until=until)
    # A current that stops 20 ns into a window reads as a tenth of itself, and one that stops before it reads nothing
    assert figures["starved_idd_na"] == pytest.approx(starved_na, abs=0.5)
    assert figures["off_idd_na"] == pytest.approx(off_na, abs=0.5)


# biasgen_start

def test_tail_one_microsecond_after_release(tmp_path):
    figures = biasgen_start(tmp_path, tail=30e-6, capacitance=1e-12)
    # 1 Mohm on 1 pF: 30 * (1 - exp(-1)) = 18.964 uA, and a hold that failed would read the full 30 uA
    assert figures["itail_ua"] == pytest.approx(30 * RISEN, rel=1e-3)


def test_core_that_ignores_enable_reads_its_settled_tail(tmp_path):
    figures = biasgen_start(tmp_path, tail=30e-6, capacitance=1e-12, enable_ignored=1)
    # Running from the start, the core has settled long before the figure: the full 30 uA instead of 18.964 uA.
    # That is inside the row, so biasgen_off is the row that catches such a BIASGEN.
    assert figures["itail_ua"] == pytest.approx(30, rel=1e-3)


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


def test_start_deck_errors_on_a_biasgen_without_enable(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.run(START_DECK, "biasgen_enable_missing.spice", tmp_path)
