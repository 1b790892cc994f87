# Tests of the BIASGEN mismatch bench

import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT
from nuswing import mismatch, spice, study
from nuswing.mismatch import Sample
from nuswing.spice import MeasurementError

HEADER = ROOT / "tests" / "fixtures" / "signoff_header_ss_m40.spice"
EXTRACTED = ROOT / "build" / "extracted"


def sample(seed, tails):
    """A sample whose receivers all carry the same tail on each swing, given as {swing: uA}."""
    return Sample(seed, {(swing, load): tails[swing] for swing in mismatch.SWINGS for load in mismatch.LOADS})


def bench_output(swing, errors=0, tpd=None, dcd=None):
    lines = [f"RXBUF_EN_{swing}_errors = {errors}"]
    if tpd is not None:
        lines.append(f"RXBUF_EN_{swing}_tpd_ps = {tpd}")
    if dcd is not None:
        lines.append(f"RXBUF_EN_{swing}_dcd_pct = {dcd}")
    return study.text_figures("\n".join(lines))


# header

def test_header_loads_the_mismatch_sections_with_its_own_seed():
    header = mismatch.mismatch_header(HEADER.read_text(), 17)
    print(header)
    assert "cornerMOSlv.lib mos_ss_mismatch" in header
    assert "cornerMOShv.lib mos_ss_mismatch" in header
    assert "res_typ\n" in header and "dio_ss\n" in header
    assert [line for line in header.splitlines() if "seed" in line] == [".option seed=17"]


def test_header_without_a_seed_gets_one():
    text = "\n".join(line for line in HEADER.read_text().splitlines() if "seed" not in line)
    assert mismatch.mismatch_header(text, 3).splitlines()[-1] == ".option seed=3"


def test_header_without_mos_models_fails():
    text = "\n".join(line for line in HEADER.read_text().splitlines() if "cornerMOS" not in line)
    with pytest.raises(MeasurementError, match="no MOS section"):
        mismatch.mismatch_header(text, 1)


def test_header_already_on_mismatch_fails():
    with pytest.raises(MeasurementError, match="already"):
        mismatch.mismatch_header(mismatch.mismatch_header(HEADER.read_text(), 1), 2)


# deck

def test_rx250_splits_into_circuit_and_control():
    title, circuit, control = mismatch.split_deck(mismatch.DECK.read_text())
    assert title.startswith("*")
    assert any(line.startswith("x_s065_65f ") for line in circuit)
    assert control[0] == ".control" and "tran" in " ".join(control)


@pytest.mark.parametrize("text", ["* no control\nr1 a 0 1\n.end\n",
                                  "* two\n.control\nop\n.endc\n.control\nop\n.endc\n",
                                  "* unclosed\n.control\nop\n", ""])
def test_deck_without_one_control_block_fails(text):
    with pytest.raises(MeasurementError):
        mismatch.split_deck(text)


def test_both_decks_share_the_circuit_lines():
    title, circuit, control = mismatch.split_deck(mismatch.DECK.read_text())
    tail = mismatch.assemble(title, "* header", "cells.spice", circuit, mismatch.tail_control())
    bench = mismatch.assemble(title, "* header", "cells.spice", circuit, control + mismatch.check_lines())
    assert tail.split(".control")[0] == bench.split(".control")[0]


# output

def test_tails_are_read_by_swing_and_load():
    text = "\n".join(f"tail_{swing}_{load} = {n + 1}.5" for n, (swing, load) in
                     enumerate((s, l) for s in mismatch.SWINGS for l in mismatch.LOADS))
    assert mismatch.read_tails(4, text).tails[("s065", "65f")] == 4.5


@pytest.mark.parametrize("line", ["tail_s065_65f = abc", "tail_s065_65f =", "", "tail_s065_65f = -2.0", "tail_s065_65f = 0"])
def test_missing_garbled_or_negative_tail_fails(line):
    text = "\n".join(f"tail_{swing}_{load} = 20" for swing in mismatch.SWINGS for load in mismatch.LOADS
                     if (swing, load) != ("s065", "65f"))
    with pytest.raises(MeasurementError, match="seed 9"):
        mismatch.read_tails(9, text + "\n" + line)


def test_a_tail_printed_twice_fails():
    text = "\n".join(f"tail_{swing}_{load} = 20" for swing in mismatch.SWINGS for load in mismatch.LOADS)
    with pytest.raises(MeasurementError, match="seed 2: the operating point printed no tail_s085_10f"):
        mismatch.read_tails(2, text + "\ntail_s085_10f = 21\n")


@pytest.mark.parametrize("ratio, fails", [(1 + 0.9e-3, False), (1 + 1.1e-3, True), (1 - 0.9e-3, False), (1 - 1.1e-3, True)])
def test_bench_run_must_start_at_the_same_sample(ratio, fails):
    drawn = sample(5, {"s085": 20.0, "s065": 10.0})
    found = {"start_s085_10f": 20.0, "start_s065_10f": 10.0 * ratio}
    if fails:
        with pytest.raises(MeasurementError, match="different samples"):
            mismatch.check_sample(drawn, found)
    else:
        mismatch.check_sample(drawn, found)


def test_bench_run_without_its_start_fails():
    with pytest.raises(MeasurementError, match="start_s065_10f"):
        mismatch.check_sample(sample(5, {"s085": 20.0, "s065": 10.0}), {"start_s085_10f": 20.0})


# statistics

def test_spread_against_hand_figures():
    samples = [sample(1, {"s085": 10.0, "s065": 1.0}), sample(2, {"s085": 14.0, "s065": 1.0})]
    mean, deviation, least = mismatch.spread(samples, "s085")
    assert (mean, least) == (12.0, 10.0)
    assert math.isclose(deviation, statistics.stdev([10.0, 10.0, 14.0, 14.0]))


def test_spread_of_one_tail_fails():
    with pytest.raises(MeasurementError):
        mismatch.spread([], "s085")


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_samples_in_either_order(order):
    samples = [sample(seed, {"s085": tail, "s065": 30.0 - tail}) for seed, tail in
               zip(range(1, 8), (12.0, 3.0, 25.0, 7.5, 18.0, 4.0, 9.0))][::order]
    assert [s.seed for s in mismatch.lowest_samples(samples, "s085", 3)] == [2, 6, 4]
    assert [s.seed for s in mismatch.lowest_samples(samples, "s065", 2)] == [3, 5]


def test_lowest_tail_is_the_lower_receiver():
    drawn = Sample(1, {("s085", "10f"): 12.0, ("s085", "65f"): 11.0, ("s065", "10f"): 9.0, ("s065", "65f"): 9.5})
    assert mismatch.lowest_tail(drawn, "s085") == 11.0
    assert mismatch.lowest_tail(drawn, "s065") == 9.0


def test_equal_tails_go_by_seed():
    samples = [sample(seed, {"s085": 5.0, "s065": 5.0}) for seed in (9, 2, 4)]
    assert [s.seed for s in mismatch.lowest_samples(samples, "s085", 2)] == [2, 4]


def test_fewer_samples_than_asked_fails():
    with pytest.raises(MeasurementError, match="fewer than 5"):
        mismatch.lowest_samples([sample(1, {"s085": 1.0, "s065": 1.0})], "s085")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    runs = [(1, bench_output("s065", 0, 640.0, -3.2)), (2, bench_output("s065", 4, 810.0, 2.1)), (3, bench_output("s065", 1, 700.0, 0.5))]
    assert mismatch.worst(dict(runs[::order]), "s065") == {"errors": 4, "tpd_ps": 810.0, "dcd_pct": -3.2}


@pytest.mark.parametrize("order", [1, -1])
def test_positive_duty_error_of_larger_magnitude_wins(order):
    runs = [(1, bench_output("s085", 0, 300.0, 3.2)), (2, bench_output("s085", 0, 310.0, -2.1))]
    assert mismatch.worst(dict(runs[::order]), "s085")["dcd_pct"] == 3.2


def test_run_without_a_delay_leaves_the_delay_unmeasured():
    runs = {1: bench_output("s065", 10), 2: bench_output("s065", 0, 500.0, 0.2)}
    assert mismatch.worst(runs, "s065") == {"errors": 10}


def test_run_without_its_error_count_fails():
    with pytest.raises(MeasurementError, match="errors"):
        mismatch.worst({1: bench_output("s085", 0, 300.0, 0.1)}, "s065")


def test_report_names_every_figure():
    samples = [sample(seed, {"s085": 10.0 + seed, "s065": 20.0 - seed}) for seed in range(1, 7)]
    chosen = {swing: mismatch.lowest_samples(samples, swing) for swing in mismatch.SWINGS}
    results = {seed: {**bench_output("s085", 0, 400.0, 0.3), **bench_output("s065", 2, 850.0, -1.0)} for seed in range(1, 7)}
    lines = mismatch.report(samples, chosen, results)
    print("\n".join(lines))
    assert "biasgen_tail_lowest_ua_s065 = 14" in lines
    assert "RXBUF_EN_s065_tpd_ps = 850" in lines
    assert len(lines) == 12


# expected measure failures

def test_bench_table_gives_rx250_its_measures():
    assert set(mismatch.may_fail()) == {"yrise", "yfall"}


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no bench rx250"):
        mismatch.may_fail(path=tmp_path / "benches.toml")


@pytest.mark.parametrize("line, allowed, expected", [
    ("Error: measure  yrise  when(WHEN) : out of interval", ("yrise", "yfall"), True),
    ("Error: measure  YFALL  when(WHEN) : out of interval", ("yrise", "yfall"), True),
    ("Error: measure  ymax  max : out of interval", ("yrise", "yfall"), False),
    ("Error: measure  yrise  when(WHEN) : out of interval", (), False),
    ("Error on line 4: could not find a valid modelname", ("yrise",), False)])
def test_only_allowed_measures_may_fail(line, allowed, expected):
    assert spice.expected_failure(line, allowed) == expected


# second simulation

def test_mean_of_samples_against_the_nominal_run(tmp_path):
    """The mean tail of 20 samples at ss, -40 C lies within three standard errors of the nominal models' tail."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((EXTRACTED / f"{cell}.spice").read_text() for cell in ("BIASGEN", "RXBUF_EN")))
    title, circuit, _ = mismatch.split_deck(mismatch.DECK.read_text())
    header = HEADER.read_text()

    print("running the nominal operating point and 20 samples at ss_m40")
    nominal = spice.run_ngspice(tmp_path / "nominal", mismatch.assemble(title, header, netlist, circuit, mismatch.tail_control()))
    reference = mismatch.read_tails(0, nominal.text)

    def draw(seed):
        deck = mismatch.assemble(title, mismatch.mismatch_header(header, seed), netlist, circuit, mismatch.tail_control())
        return mismatch.read_tails(seed, spice.run_ngspice(tmp_path / f"seed_{seed}", deck).text)

    with ThreadPoolExecutor(4) as pool:
        samples = list(pool.map(draw, range(1, 21)))

    for swing in mismatch.SWINGS:
        mean, deviation, least = mismatch.spread(samples, swing)
        expected = reference.tails[(swing, "10f")]
        print(f"{swing}: nominal {expected:.2f} uA, samples mean {mean:.2f}, sd {deviation:.2f}, lowest {least:.2f} uA")
        assert deviation > 0
        assert abs(mean - expected) < 3 * deviation / math.sqrt(len(samples))
