# Layout primitives against the rule table

import pytest

from conftest import enclosed, enclosure_problem, inside, overlaps, space
from nuswing import geometry, template

DEVICES = [("nmos", 1000, 130, 1), ("nmos", 2000, 500, 3), ("pmos", 1000, 130, 2), ("pmos", 800, 300, 4)]


def probe(table, width=9600):
    return geometry.Drawing("PROBE", table, width=width)


def device_drawing(table, kind, w, l, fingers):
    """One finger row with every strip contacted and a gate contact on its bar, taken up to Metal2."""
    d = probe(table)
    device = geometry.mos(d, kind, 480, w, l, fingers)
    for n in range(len(device.strips)):
        geometry.strip(d, device, n)
    x = bar_middle(device)
    y = geometry.gate_contact(d, device, x)
    geometry.via1(d, x, y, metal1_vertical=False)
    return d, device


def bar_middle(device):
    return geometry.snap((device.bar[0] + device.bar[2]) / 2)


def tie_drawing(table):
    d = probe(table, width=960)
    geometry.tie(d, "ptap", 90, 870, template.VSS_Y)
    geometry.tie(d, "ntap", 90, 870, template.VDD_Y)
    geometry.rails(d)
    return d


def drawings(table):
    yield from (device_drawing(table, *device)[0] for device in DEVICES)
    yield tie_drawing(table)


def cont_on(d, layer):
    return [cont for cont in d.shapes["Cont"] if any(inside(cont, shape) for shape in d.shapes[layer])]


def ids(device):
    kind, w, l, fingers = device
    return f"{kind}_w{w}_l{l}_f{fingers}"


# Rule checkers, one grid step either side

@pytest.mark.parametrize("short", [0, 5])
def test_enclosure_checker_holds_to_the_limit(short):
    cont = (0, 0, 160, 160)
    outer = (-70 + short, -70, 230, 230)
    assert (enclosure_problem(cont, outer, 70, 70) is None) == (short == 0)


@pytest.mark.parametrize("short", [0, 5])
def test_end_cap_checker_holds_to_the_limit(short):
    via = (0, 0, 190, 190)
    outer = (-10, -50, 200, 240 - short)
    assert (enclosure_problem(via, outer, 10, 50) is None) == (short == 0)


def test_end_cap_checker_takes_either_axis():
    via = (0, 0, 190, 190)
    assert enclosure_problem(via, (-50, -10, 240, 200), 10, 50) is None
    assert enclosure_problem(via, (-50, -50, 200, 200), 10, 50) is not None


@pytest.mark.parametrize("gap", [175, 180])
def test_space_checker_holds_to_the_limit(gap):
    assert (space((0, 0, 160, 160), (160 + gap, 0, 320 + gap, 160)) >= 180) == (gap == 180)


def test_space_checker_measures_corners():
    assert space((0, 0, 10, 10), (13, 14, 20, 20)) == 5.0


# Cont

@pytest.mark.parametrize("index", range(len(DEVICES) + 1))
def test_activ_encloses_cont(table, index):
    d = list(drawings(table))[index]
    side = table.nm("Cnt.c")
    conts = cont_on(d, "Activ")
    assert conts
    for cont in conts:
        assert enclosed(cont, d.shapes["Activ"], side, side), f"Cnt.c: Activ around {cont}"


@pytest.mark.parametrize("index", range(len(DEVICES) + 1))
def test_metal1_encloses_cont(table, index):
    d = list(drawings(table))[index]
    for cont in d.shapes["Cont"]:
        assert enclosed(cont, d.shapes["Metal1"], table.nm("M1.c"), table.nm("M1.c1")), f"M1.c, M1.c1: Metal1 around {cont}"


@pytest.mark.parametrize("index", range(len(DEVICES) + 1))
def test_cont_size_and_space(table, index):
    d = list(drawings(table))[index]
    size, least = table.nm("Cnt.a"), table.nm("Cnt.b")
    conts = d.shapes["Cont"]
    for cont in conts:
        assert (cont[2] - cont[0], cont[3] - cont[1]) == (size, size), f"Cnt.a: {cont}"
    for n, a in enumerate(conts):
        for b in conts[n + 1:]:
            assert space(a, b) >= least, f"Cnt.b: {a} and {b}"


@pytest.mark.parametrize("device", DEVICES, ids=ids)
def test_cont_clears_the_gate(table, device):
    d, _ = device_drawing(table, *device)
    least = table.nm("Cnt.f")
    for cont in cont_on(d, "Activ"):
        for gate in d.shapes["GatPoly"]:
            assert space(cont, gate) >= least, f"Cnt.f: {cont} and {gate}"


@pytest.mark.parametrize("device", DEVICES, ids=ids)
def test_gate_cont_is_enclosed_and_clear_of_activ(table, device):
    d, _ = device_drawing(table, *device)
    conts = cont_on(d, "GatPoly")
    assert len(conts) == 1
    side = table.nm("Cnt.d")
    assert enclosed(conts[0], d.shapes["GatPoly"], side, side), "Cnt.d"
    assert all(space(conts[0], activ) >= table.nm("Cnt.e") for activ in d.shapes["Activ"]), "Cnt.e"


@pytest.mark.parametrize("device", DEVICES[1:], ids=ids)
def test_gate_pad_encloses_cont(table, device):
    d, mos = device_drawing(table, *device)
    x = bar_middle(mos)
    pad = geometry.pad(d, x, geometry.gate_contact(d, mos, x))
    assert (pad[2] - pad[0]) * (pad[3] - pad[1]) >= table["M1.d"] * 1e6, "M1.d"
    for cont in cont_on(d, "GatPoly"):
        assert enclosure_problem(cont, pad, table.nm("M1.c"), table.nm("M1.c1")) is None


# GatPoly

@pytest.mark.parametrize("device", DEVICES, ids=ids)
def test_gatpoly_end_cap(table, device):
    d, mos = device_drawing(table, *device)
    cap = table.nm("Gat.c")
    x0, y0, x1, y1 = mos.activ
    fingers = [gate for gate in d.shapes["GatPoly"] if overlaps(gate, mos.activ)]
    assert len(fingers) == mos.fingers
    for gate in fingers:
        assert gate[1] <= y0 - cap and gate[3] >= y1 + cap, f"Gat.c: {gate} over {mos.activ}"
        assert gate[2] - gate[0] == mos.l


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_gatpoly_end_cap_without_bar(table, kind):
    d = probe(table)
    mos = geometry.mos(d, kind, 480, 1000, 130, 2, bar=False)
    cap = table.nm("Gat.c")
    for gate in d.shapes["GatPoly"]:
        assert (gate[1], gate[3]) == (mos.activ[1] - cap, mos.activ[3] + cap), f"Gat.c: {gate}"


# Vias

@pytest.mark.parametrize("metal1_vertical", [True, False])
@pytest.mark.parametrize("metal2_horizontal", [True, False])
def test_via1_enclosures(table, metal1_vertical, metal2_horizontal):
    d = probe(table)
    geometry.via1(d, 2400, 1890, metal1_vertical, metal2_horizontal)
    (via,) = d.shapes["Via1"]
    assert (via[2] - via[0], via[3] - via[1]) == (table.nm("V1.a"),) * 2
    assert enclosed(via, d.shapes["Metal1"], table.nm("V1.c"), table.nm("V1.c1")), "V1.c, V1.c1"
    assert enclosed(via, d.shapes["Metal2"], table.nm("Mn.c"), table.nm("Mn.c1")), "Mn.c, Mn.c1"


@pytest.mark.parametrize("metal2_horizontal", [True, False])
def test_via2_enclosures(table, metal2_horizontal):
    d = probe(table)
    geometry.via2(d, 2400, 1890, metal2_horizontal)
    (via,) = d.shapes["Via2"]
    assert (via[2] - via[0], via[3] - via[1]) == (table.nm("Vn.a"),) * 2
    assert enclosed(via, d.shapes["Metal2"], table.nm("Vn.c"), table.nm("Vn.c1")), "Vn.c, Vn.c1"
    assert enclosed(via, d.shapes["Metal3"], table.nm("Mn.c"), table.nm("Mn.c1")), "Mn.c, Mn.c1 on Metal3"


def test_stack_reaches_metal3(table):
    d = probe(table)
    geometry.stack(d, 2400, 1890)
    assert len(d.shapes["Via1"]) == len(d.shapes["Via2"]) == 1
    assert enclosed(d.shapes["Via2"][0], d.shapes["Metal2"], table.nm("Vn.c"), table.nm("Vn.c1"))


# Grid

def test_rectangle_off_the_grid_is_refused(table):
    d = probe(table)
    with pytest.raises(ValueError, match="grid"):
        d.rect("Metal1", 0, 0, 162, 160)
    assert d.rect("Metal1", 0, 0, 165, 160) == (0, 0, 165, 160)
    assert d.shapes["Metal1"] == [(0, 0, 165, 160)]


def test_empty_rectangle_is_refused(table):
    with pytest.raises(ValueError, match="empty"):
        probe(table).rect("Metal1", 0, 0, 0, 160)
