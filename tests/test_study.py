# Tests of the study's measurements

import re
from pathlib import Path

import numpy as np
import pytest

from nuswing import study
from nuswing.study import MeasurementError

CASES = Path(__file__).resolve().parent / "cases" / "study"
PERIOD = 4e-9
EDGE = 50e-12
HIGH = 0.85
VREF = 0.55
VDD = 1.2


def piecewise(points, step=1e-12):
    times = np.array([p[0] for p in points])
    values = np.array([p[1] for p in points])
    t = np.union1d(np.arange(times[0], times[-1], step), times)
    return t, np.interp(t, times, values)


def input_points(cycles, first=0.5e-9):
    width = study.DUTY * PERIOD - 2 * EDGE * (1 - VREF / HIGH)
    points = [(0.0, 0.0)]
    for k in range(cycles):
        start = first + k * PERIOD
        points += [(start, 0.0), (start + EDGE, HIGH), (start + EDGE + width, HIGH), (start + 2 * EDGE + width, 0.0)]
    points.append((first + cycles * PERIOD + 0.5e-9, 0.0))
    return points


def output_points(cycles, rise_delay, fall_delay, first=0.5e-9, edge=100e-12, skip=()):
    width = study.DUTY * PERIOD - 2 * EDGE * (1 - VREF / HIGH)
    points = [(0.0, 0.0)]
    for k in range(cycles):
        if k in skip:
            continue
        start = first + k * PERIOD
        in_rise = start + EDGE * VREF / HIGH
        in_fall = start + EDGE + width + EDGE * (1 - VREF / HIGH)
        up = in_rise + rise_delay
        down = in_fall + fall_delay
        points += [(up - edge / 2, 0.0), (up + edge / 2, VDD), (down - edge / 2, VDD), (down + edge / 2, 0.0)]
    points.append((first + cycles * PERIOD + 0.5e-9, 0.0))
    return points


def receiver_traces(cycles=5, rise_delay=300e-12, fall_delay=400e-12, skip=()):
    t, vin = piecewise(input_points(cycles))
    y = np.interp(t, *zip(*output_points(cycles, rise_delay, fall_delay, skip=skip)))
    bounds = study.cycle_bounds(t, vin, VREF, 0.0, cycles - 1)
    return t, vin, y, bounds


# crossings and cycles

def test_crossing_of_a_ramp():
    print("crossing of a 0 to 0.85 V ramp at 0.55 V")
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 0.85, 0.85, 0.0])

    # Hand calculation: 0.55 / 0.85 of the 1 ns rise, and 0.30 / 0.85 into the fall.
    assert study.crossings(t, v, 0.55, +1) == pytest.approx([0.55 / 0.85 * 1e-9], abs=1e-18)
    assert study.crossings(t, v, 0.55, -1) == pytest.approx([2e-9 + 0.30 / 0.85 * 1e-9], abs=1e-18)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0], [0.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0, np.nan]),
])
def test_crossings_refuse_a_garbled_trace(t, v):
    with pytest.raises(MeasurementError):
        study.crossings(t, v, 0.5, +1)


def test_crossings_refuse_an_unknown_direction():
    with pytest.raises(MeasurementError):
        study.crossings([0.0, 1.0], [0.0, 1.0], 0.5, 0)


def test_cycle_bounds_count_input_rises():
    t, vin = piecewise(input_points(4))
    bounds = study.cycle_bounds(t, vin, VREF, 0.0, 3)
    assert len(bounds) == 4
    assert np.diff(bounds) == pytest.approx([PERIOD] * 3, abs=1e-15)

    # Ask for one cycle more than the trace holds
    with pytest.raises(MeasurementError):
        study.cycle_bounds(t, vin, VREF, 0.0, 4)


# duty cycle

def test_duty_cycle_against_hand_calculation():
    t, vin, y, bounds = receiver_traces()

    # Hand calculation: Y crosses 0.6 V in the middle of each 100 ps ramp, 300 ps after IN rises through
    # VREF and 400 ps after it falls through VREF. Y is high for 1.5 + 0.4 - 0.3 = 1.6 ns of 4 ns, that is
    # 40 %, against 37.5 % for IN, so the error is +2.5 points.
    assert study.duty_cycle_error(t, vin, y, VREF, VDD / 2, bounds) == pytest.approx(2.5, abs=1e-6)
    assert all(study.cycle_logic_ok(t, vin, y, VREF, VDD / 2, bounds))


def test_duty_cycle_error_changes_sign_with_the_slower_edge():
    t, vin, y, bounds = receiver_traces(rise_delay=400e-12, fall_delay=300e-12)
    assert study.duty_cycle_error(t, vin, y, VREF, VDD / 2, bounds) == pytest.approx(-2.5, abs=1e-6)


def test_input_pulse_is_high_for_the_duty_cycle_at_vref():
    for swing in study.SWINGS.values():
        print(f"input pulse of {swing.name}")
        fields = re.findall(study.NUMBER, study.pulse(swing))
        low, high, delay, rise, fall, width, period = map(float, fields)
        points = [(0.0, low), (delay, low), (delay + rise, high), (delay + rise + width, high),
                  (delay + rise + width + fall, low), (period + delay, low)]
        t, v = piecewise(points)

        # Allow for the seven digits that the deck prints
        assert study.time_above(t, v, swing.vref, delay, period + delay) / period == pytest.approx(study.DUTY, abs=1e-6)


def test_time_above_splits_crossing_segments():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])

    # Hand calculation: above 0.25 from 0.25 to 1.75.
    assert study.time_above(t, v, 0.25, 0.0, 2.0) == pytest.approx(1.5)
    assert study.time_above(t, v, 0.25, 0.5, 1.0) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        study.time_above(t, v, 0.25, 0.0, 3.0)


# enable figures

@pytest.mark.parametrize("good, expected", [
    ([True, True, True], 0),
    ([False, True, True], 1),
    ([True, False, True, True], 2),
    ([False, True, False, True], 3),
])
def test_first_good_cycle_follows_the_last_bad_cycle(good, expected):
    assert study.first_good_cycle(good) == expected


@pytest.mark.parametrize("good", [[], [True, False]])
def test_first_good_cycle_refuses_an_unsettled_receiver(good):
    with pytest.raises(MeasurementError):
        study.first_good_cycle(good)


def test_largest_magnitude_in_either_order():
    assert study.largest_magnitude([1.0, -3.0, 2.0]) == -3.0
    assert study.largest_magnitude([-1.0, 3.0, -2.0]) == 3.0
    assert study.largest_magnitude([-2.0, 1.0]) == -2.0
    assert study.largest_magnitude([2.0, -1.0]) == 2.0


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_largest_magnitude_refuses_a_missing_value(values):
    with pytest.raises(MeasurementError):
        study.largest_magnitude(values)


def ngate_trace(levels):
    bounds = np.arange(len(levels) + 1) * PERIOD
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels):
        points += [(bounds[k] + 1e-12, level), (bounds[k + 1], level)]
    t, v = piecewise(points, step=1e-11)
    return t, v, bounds


def test_settle_cycles_just_inside_and_past_the_tolerance():
    t, v, bounds = ngate_trace([0.30, 0.50, 0.5559, 0.56, 0.56])
    assert study.settle_cycles(t, v, bounds, 5e-3) == 2
    t, v, bounds = ngate_trace([0.30, 0.50, 0.5549, 0.56, 0.56])
    assert study.settle_cycles(t, v, bounds, 5e-3) == 3


def test_integral_and_average_against_hand_calculation():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 2.0])

    # Hand calculation: the triangle over [0, 1] has area 1 and the rectangle over [1, 2] area 2. From 0.5
    # to 1 the trapezoid has area 0.75.
    assert study.integral(t, v, 0.0, 2.0) == pytest.approx(3.0)
    assert study.integral(t, v, 0.5, 1.0) == pytest.approx(0.75)
    assert study.average(t, v, 0.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(MeasurementError):
        study.integral(t, v, -1.0, 1.0)


def test_through_charge_counts_the_smaller_current_in_either_order():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    gate = np.array([0.0, 4.0, 4.0, 0.0])
    leak = np.array([0.0, -1.0, -1.0, 0.0])

    # Hand calculation: the smaller magnitude is a trapezoid of height 1 over [0, 3], area 2.
    assert study.through_charge(t, gate, leak, 0.0, 3.0) == pytest.approx(2.0)
    assert study.through_charge(t, leak, gate, 0.0, 3.0) == pytest.approx(2.0)
    assert study.through_charge(t, gate, np.zeros(4), 0.0, 3.0) == 0.0
    with pytest.raises(MeasurementError):
        study.through_charge(t, gate, leak[:3], 0.0, 3.0)


# signoff sim output

def test_sim_output_gives_figures_by_corner():
    figures = study.parse_sim("rx_dc", (CASES / "sim_good.txt").read_text())
    assert figures["tt_27.rx_dc.rxbuf_en_s085_offset_mv"] == pytest.approx(-1.8237)
    assert figures["ss_m40.rx_dc.rxbuf_en_s065_ntail_mv"] == pytest.approx(24.081)
    assert figures["tt_27.rx_dc.rxbuf_en_s085_offset_mv_sigma"] == pytest.approx(3.92)
    assert "ss_m40.rx_dc.rxbuf_en_s085_offset_mv" not in figures
    assert len(figures) == 8


@pytest.mark.parametrize("name", ["sim_garbled.txt", "sim_voided.txt", "sim_twice.txt", "sim_mismatch.txt",
                                  "sim_spread_garbled.txt", "sim_range_garbled.txt", "sim_empty.txt"])
def test_sim_output_refuses_a_garbled_or_voided_run(name):
    with pytest.raises(MeasurementError):
        study.parse_sim("rx_dc", (CASES / name).read_text())


def test_sim_output_keeps_the_extremes_of_a_repeated_figure():
    figures = study.parse_sim("rx250", (CASES / "sim_repeated.txt").read_text())
    assert figures["tt_27.rx250.yrise_least"] == pytest.approx(8.81e-09)
    assert figures["tt_27.rx250.yrise_greatest"] == pytest.approx(4.54e-08)
    assert figures["tt_27.rx250.rxbuf_en_s085_tpd_ps"] == pytest.approx(757.08)


def test_run_log_gives_every_figure_and_the_extremes_of_a_repeated_one():
    figures = study.log_figures(CASES / "run_log.txt")
    assert figures == {"rise_least": 1.0e-09, "rise_greatest": 3.0e-09, "ymax": 1.213137, "rxbuf_en_s085_tpd_ps": 757.077,
                       "rxbuf_en_s085_dcd_pct": -7.10588}
    with pytest.raises(MeasurementError):
        study.log_figures(CASES / "absent_log.txt")


@pytest.mark.parametrize("printed, passes", [(757.08, True), (757.9, False), (None, False)])
def test_printed_figures_must_agree_with_the_run_log(printed, passes):
    logged = {"tt_27.rx250.rxbuf_en_s085_tpd_ps": 757.077}
    shown = {"tt_27.rx250.rxbuf_en_s085_tpd_ps": printed} if printed else {"tt_27.rx250.rxbuf_en_s065_tpd_ps": 700.0}
    if passes:
        assert study.merge_figures(shown, logged) == logged
    else:
        with pytest.raises(MeasurementError):
            study.merge_figures(shown, logged)


def test_mismatch_spread_is_taken_as_printed():
    printed = {"tt_27.rx_dc.rxbuf_en_s085_offset_mv_sigma": 3.92}
    assert study.merge_figures(printed, {}) == printed


def test_sim_output_cut_short_by_signoff_is_read():
    figures = study.parse_sim("rx250", "rx250 tt_27: rxbuf_en_s085_tpd_ps=757.08, rxbuf_en_s085_dcd_pct=-7.1059 and 25 more\n")
    assert figures == {"tt_27.rx250.rxbuf_en_s085_tpd_ps": 757.08, "tt_27.rx250.rxbuf_en_s085_dcd_pct": -7.1059}


def test_benches_come_from_the_bench_table(tmp_path):
    assert study.bench_names()[:2] == ["biasgen_dc", "biasgen_start"]
    assert "rx250" in study.bench_names()
    (tmp_path / "empty.toml").write_text("")
    (tmp_path / "garbled.toml").write_text("[[bench]\nname = 1\n")
    for name in ("empty.toml", "garbled.toml", "absent.toml"):
        with pytest.raises(MeasurementError):
            study.bench_names(tmp_path / name)


def test_sim_command_names_the_configuration_and_the_schematic():
    assert study.sim_command("rx250", False, True) == ["signoff", "sim", "signoff/nuswing.toml", "rx250", "--schematic"]
    assert study.sim_command("rx250", True, False) == ["signoff", "sim", "signoff/nuswing_pvt.toml", "rx250"]


# ngspice output

def test_read_table_reads_columns():
    table = study.read_table(CASES / "wave_good.txt", ["time", "v(y)"])
    assert table["v(y)"] == pytest.approx([1.2, 0.0, 1.2])


@pytest.mark.parametrize("name", ["wave_short_row.txt", "wave_text_field.txt", "wave_not_finite.txt",
                                  "wave_empty.txt", "wave_absent.txt"])
def test_read_table_refuses_a_garbled_file(name):
    with pytest.raises(MeasurementError):
        study.read_table(CASES / name, ["time", "v(y)"])


def test_read_table_refuses_a_missing_column():
    with pytest.raises(MeasurementError, match="no column"):
        study.read_table(CASES / "wave_good.txt", ["time", "v(vbias)"])


# schematics

def test_read_cdl_joins_continuation_lines():
    cell = study.read_cdl((CASES / "cell_good.cdl").read_text())
    assert cell.name == "PAIRCELL"
    assert [device.name for device in cell.devices] == ["MN0", "MP1"]
    assert study.device_size(cell.devices[0]) == (1.90, 0.50, 2)
    assert study.check_sizes(cell) == []


@pytest.mark.parametrize("name", ["cell_no_ng.cdl", "cell_unknown_model.cdl", "cell_twice.cdl",
                                  "cell_unclosed.cdl", "cell_nanometres.cdl"])
def test_read_cdl_refuses_a_garbled_schematic(name):
    with pytest.raises(MeasurementError):
        cell = study.read_cdl((CASES / name).read_text())
        study.check_sizes(cell)


def one_device(model, w, l, ng, cell="PAIRCELL", name="MN0"):
    return study.read_cdl(f".SUBCKT {cell} A Y VDD VSS\n{name} Y A VSS VSS {model} w={w}u l={l}u ng={ng}\n.ENDS\n")


@pytest.mark.parametrize("model, w, l, ng, passes", [
    ("sg13_lv_nmos", "1.92", "0.13", 2, True),
    ("sg13_lv_nmos", "1.94", "0.13", 2, False),
    ("sg13_lv_pmos", "1.40", "0.13", 2, True),
    ("sg13_lv_pmos", "1.42", "0.13", 2, False),
    ("sg13_lv_nmos", "0.60", "0.13", 2, True),
    ("sg13_lv_nmos", "0.58", "0.13", 2, False),
    ("sg13_lv_pmos", "0.29", "0.13", 1, False),
    ("sg13_lv_nmos", "0.61", "0.13", 2, False),
    ("sg13_lv_nmos", "0.60", "0.505", 2, False),
    ("sg13_lv_nmos", "0.60", "0.12", 2, False),
    ("sg13_lv_nmos", "0.60", "0.13", 0, False),
])
def test_finger_width_and_grid_limits(model, w, l, ng, passes):
    assert (study.check_sizes(one_device(model, w, l, ng)) == []) is passes


@pytest.mark.parametrize("l, passes", [("0.29", False), ("0.30", True), ("0.50", True), ("0.51", False)])
def test_pair_length_limits(l, passes):
    cell = one_device("sg13_lv_nmos", "4.80", l, 6, cell="RXBUF_EN", name="MN5")
    assert (study.check_sizes(cell) == []) is passes


def committed(cell):
    return study.read_cdl((study.CELLS / f"{cell}.cdl").read_text())


def test_committed_schematics_keep_their_devices():
    receiver = committed("RXBUF_EN")
    bias = committed("BIASGEN")
    assert len(receiver.devices) == 25
    assert len(bias.devices) == 22
    assert {"MP0", "MN0", "MN4", "MN9", "MN11"} <= {device.name for device in bias.devices}


def test_helper_stops_while_disabled():
    nodes = {device.name: device.nodes for device in committed("RXBUF_EN").devices}
    assert nodes["MN15"][:3] == ["NOUT", "IN", "ENB"]
    assert nodes["MN7"][:3] == ["ENB", "EN", "VSS"]


def test_committed_schematics_keep_the_size_limits():
    assert study.check_sizes(committed("RXBUF_EN")) == []
    assert study.check_sizes(committed("BIASGEN")) == []


def test_enable_is_a_cross_coupled_nor_pair():
    nodes = {device.name: device.nodes for device in committed("RXBUF_EN").devices}
    assert nodes["MN34"][:3] == ["NGATE", "NGON", "VBIAS"]
    assert nodes["MN35"][:3] == ["NGATE", "NGOFF", "VSS"]
    assert {nodes["MN11"][1], nodes["MN12"][1]} == {"ENB", "NGOFF"}
    assert {nodes["MN9"][1], nodes["MN10"][1]} == {"EN", "NGON"}
    assert nodes["MN11"][0] == nodes["MN12"][0] == "NGON"
    assert nodes["MN9"][0] == nodes["MN10"][0] == "NGOFF"


def test_spice_netlist_uses_instances_without_multipliers():
    receiver = committed("RXBUF_EN")
    text = study.spice_subckt(receiver)
    devices = text.splitlines()[1:-1]
    assert len(devices) == 25
    assert all(line.startswith("X") for line in devices)
    assert " m=" not in text


def test_original_enable_gates_the_switches_from_en_and_enb():
    text = study.original_enable(committed("RXBUF_EN"))
    lines = {line.split()[0]: line.split() for line in text.splitlines()[1:-1]}
    assert lines["XMN34"][2] == "EN"
    assert lines["XMN35"][2] == "ENB"
    assert text.splitlines()[0].startswith(".subckt RXBUF_EN_ORIGINAL ")
    with pytest.raises(MeasurementError):
        study.original_enable(one_device("sg13_lv_nmos", "0.60", "0.13", 1))


def test_enable_deck_runs_biasgen_with_en_tied_high():
    corner = study.Corner("ss_m40", "ss", 1.08, -40.0)
    deck = study.enable_deck(corner, study.SWINGS["s085"], "new", 500e-12, "none")
    lines = [line.split() for line in deck.splitlines()]
    sources = {words[1]: words[3] for words in lines if words and words[0].startswith("v")}
    instances = [words for words in lines if words and words[-1] == "BIASGEN"]
    assert len(instances) == 1
    nodes = dict(zip(committed("BIASGEN").ports, instances[0][1:-1], strict=True))
    print(f"BIASGEN ports in the enable deck: {nodes}")
    assert nodes == {"VREF": "vref", "EN": "vddbg", "VBIAS": "vbias", "VDD": "vddbg", "VSS": "0"}
    assert float(sources["vddbg"]) == corner.vdd


# specification

def test_tail_extremes_in_either_order():
    for values in ({"tt_m40.x": 36.0, "ss_150.x": 18.0}, {"ss_150.x": 18.0, "tt_m40.x": 36.0}):
        assert study.least_and_greatest(values) == ("ss_150.x", "tt_m40.x")
    with pytest.raises(MeasurementError):
        study.least_and_greatest({})


def test_corners_come_from_the_specification():
    corners = study.load_corners()
    assert set(study.CI_CORNERS) <= set(corners)
    assert len(corners) == 7
    assert corners["ss_m40"] == study.Corner("ss_m40", "ss", 1.08, -40.0)
    assert study.duty_limit() == 5
