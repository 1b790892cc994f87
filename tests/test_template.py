# Row template of every cell

import copy
import dataclasses

import pytest

from conftest import CELL_NAMES, drawing

# NuswingSite figures in nm, as the architecture's Template table gives them
SITE_WIDTH, HEIGHT = 480, 3780
RAIL_WIDTH, RAILS = 440, {"VSS": 0, "VDD": 3780}
TRACK_X0, TRACK_X_PITCH = 240, 480
TRACK_Y0, TRACK_Y_PITCH, TRACK_ROWS = 210, 420, 9
BIAS_WIDTH, BIAS_INSET, BIAS = 200, 120, {"VBIAS": 1470, "VREF": 2310}

# Edges of the kit's sg13g2_stdcell cells in nm, read from its GDS
NWELL = (-240, 1750, 240, 4170)
PSD_BAND = (-70, 1760, 70, 3600)
PTAP_PSD = (-70, -180, 70, 180)
TIES = {"VSS": (-150, 150), "VDD": (3630, 3930)}
N_ACTIV = (480, 1440)


def crossings(width):
    return [(x, TRACK_Y0 + k * TRACK_Y_PITCH) for x in range(TRACK_X0, width, TRACK_X_PITCH) for k in range(TRACK_ROWS)]


# Template rules

def size_problems(d):
    problems = []
    if d.width <= 0 or d.width % SITE_WIDTH:
        problems.append(f"width {d.width} nm is not a multiple of {SITE_WIDTH} nm")
    if d.height != HEIGHT:
        problems.append(f"height {d.height} nm is not {HEIGHT} nm")
    if d.shapes.get("prBoundary") != [(0, 0, d.width, d.height)]:
        problems.append(f"prBoundary is {d.shapes.get('prBoundary')}, not the outline")
    return problems


def rail_problems(d):
    problems = []
    for net, y in RAILS.items():
        rects = [(pin.layer, pin.rect) for pin in d.pins if pin.net == net]
        want = ("Metal1", (0, y - RAIL_WIDTH // 2, d.width, y + RAIL_WIDTH // 2))
        if rects != [want]:
            problems.append(f"{net} is {rects}, not {want}")
    return problems


def signal_pin_problems(d):
    problems = []
    points = crossings(d.width)
    for pin in d.pins:
        if pin.net in RAILS or pin.net in BIAS:
            continue
        x0, y0, x1, y1 = pin.rect
        if pin.layer != "Metal1":
            problems.append(f"{pin.net} is on {pin.layer}, not Metal1")
        if not any(x0 <= x <= x1 and y0 <= y <= y1 for x, y in points):
            problems.append(f"{pin.net} at {pin.rect} covers no crossing of a vertical and a horizontal track")
    return problems


def bias_pin_problems(d):
    problems = []
    nets = {pin.net for pin in d.pins}
    for net, y in BIAS.items():
        if net not in nets:
            continue
        rects = [(pin.layer, pin.rect) for pin in d.pins if pin.net == net]
        want = ("Metal3", (BIAS_INSET, y - BIAS_WIDTH // 2, d.width - BIAS_INSET, y + BIAS_WIDTH // 2))
        if rects != [want]:
            problems.append(f"{net} is {rects}, not {want}")
    if not nets & set(BIAS) and d.shapes.get("Metal3"):
        problems.append("a cell without bias pins draws Metal3")
    return problems


def edge_problems(d):
    """NWell, pSD and rail ties where the kit's cells have theirs, and N+ Activ inside its band."""
    problems = []
    grown = lambda edges: (edges[0], edges[1], d.width + edges[2], edges[3])
    nwell = d.shapes.get("NWell", [])
    if nwell != [grown(NWELL)]:
        problems.append(f"NWell is {nwell}, not {grown(NWELL)}")
    ties = [rect for rect in d.shapes.get("Activ", []) if rect[1] < 0 or rect[3] > d.height]
    for rect in d.shapes.get("pSD", []):
        if rect not in (grown(PSD_BAND), grown(PTAP_PSD)):
            problems.append(f"pSD {rect} is neither the band {grown(PSD_BAND)} nor a ptap's {grown(PTAP_PSD)}")
        if rect == grown(PTAP_PSD) and not ties:
            problems.append("a cell without ties draws the ptap's pSD")
    for rect in ties:
        if rect not in [(0, y0, d.width, y1) for y0, y1 in TIES.values()]:
            problems.append(f"tie Activ {rect} does not run side to side as the kit's")
    contacts = [rect for rect in d.shapes.get("Cont", []) if rect[1] < 0 or rect[3] > d.height]
    for x0, _, x1, _ in contacts:
        if (x0 + x1) // 2 % TRACK_X_PITCH != TRACK_X0:
            problems.append(f"rail Cont centred at x = {(x0 + x1) // 2} is off the vertical tracks")
    psd = d.shapes.get("pSD", [])
    for rect in d.shapes.get("Activ", []):
        if rect in ties or any(p[0] <= rect[0] and p[1] <= rect[1] and rect[2] <= p[2] and rect[3] <= p[3] for p in psd):
            continue
        if rect[1] < N_ACTIV[0] or rect[3] > N_ACTIV[1]:
            problems.append(f"N+ Activ {rect} leaves the band from {N_ACTIV[0]} to {N_ACTIV[1]} nm")
    return problems


CHECKS = [size_problems, rail_problems, signal_pin_problems, bias_pin_problems, edge_problems]


# Every cell

@pytest.mark.parametrize("check", CHECKS, ids=lambda check: check.__name__.removesuffix("_problems"))
@pytest.mark.parametrize("cell", CELL_NAMES)
def test_cell_keeps_the_template(cell, check):
    assert check(drawing(cell)) == []


@pytest.mark.parametrize("cell", CELL_NAMES)
def test_cell_has_rails(cell):
    assert {"VDD", "VSS"} <= {pin.net for pin in drawing(cell).pins}


# Cases one grid step past each limit

@dataclasses.dataclass
class Pin:
    net: str
    layer: str
    rect: tuple


@dataclasses.dataclass
class Sample:
    """A drawn cell of 4 sites with rails, one signal pin and both bias pins, all at their limits."""

    width: int = 4 * SITE_WIDTH
    height: int = HEIGHT
    pins: list = dataclasses.field(default_factory=list)
    shapes: dict = dataclasses.field(default_factory=dict)

    def __post_init__(self):
        self.shapes = {"prBoundary": [(0, 0, self.width, self.height)], "Metal3": [],
                       "NWell": [(-240, 1750, self.width + 240, 4170)], "pSD": [(-70, 1760, self.width + 70, 3600)],
                       "Activ": [(480, 480, 1440, 1440), (480, 2600, 1440, 3300)]}
        self.pins = [Pin("VSS", "Metal1", (0, -220, self.width, 220)), Pin("VDD", "Metal1", (0, 3560, self.width, 4000)),
                     Pin("A", "Metal1", (720, 1050, 880, 1210)),
                     Pin("VBIAS", "Metal3", (120, 1370, self.width - 120, 1570)), Pin("VREF", "Metal3", (120, 2210, self.width - 120, 2410))]
        self.shapes["Metal3"] = [pin.rect for pin in self.pins if pin.layer == "Metal3"]


def moved(sample, net, rect):
    changed = copy.deepcopy(sample)
    for pin in changed.pins:
        if pin.net == net:
            pin.rect = rect
    return changed


def test_sample_keeps_the_template():
    sample = Sample()
    assert [problem for check in CHECKS for problem in check(sample)] == []


@pytest.mark.parametrize("width", [4 * SITE_WIDTH - 5, 4 * SITE_WIDTH + 5])
def test_width_off_the_site_is_refused(width):
    sample = Sample()
    sample.width = width
    sample.shapes["prBoundary"] = [(0, 0, width, HEIGHT)]
    assert size_problems(sample)


@pytest.mark.parametrize("rect", [(0, -220, 1915, 220), (0, -225, 1920, 220), (0, -215, 1920, 225)])
def test_rail_one_step_off_is_refused(rect):
    assert rail_problems(moved(Sample(), "VSS", rect))


@pytest.mark.parametrize("rect, passes", [((720, 1050, 880, 1210), True), ((720, 1055, 880, 1215), False),
                                          ((725, 1050, 885, 1210), False), ((560, 1050, 715, 1210), False)])
def test_signal_pin_must_cover_a_crossing(rect, passes):
    # The sample's pin just reaches the crossing (720, 1050); one grid step less misses it
    assert (signal_pin_problems(moved(Sample(), "A", rect)) == []) == passes


def test_signal_pin_off_metal1_is_refused():
    sample = Sample()
    sample.pins[2].layer = "Metal2"
    assert signal_pin_problems(sample)


@pytest.mark.parametrize("net, rect", [("VBIAS", (120, 1375, 1800, 1575)), ("VREF", (115, 2210, 1800, 2410)),
                                       ("VREF", (120, 2210, 1805, 2410)), ("VBIAS", (120, 1370, 1800, 1575))])
def test_bias_pin_one_step_off_is_refused(net, rect):
    assert bias_pin_problems(moved(Sample(), net, rect))


def test_metal3_without_bias_pins_is_refused():
    sample = Sample()
    sample.pins = [pin for pin in sample.pins if pin.net not in BIAS]
    assert bias_pin_problems(sample)


@pytest.mark.parametrize("layer, index, rect", [
    ("NWell", 0, (-240, 1755, 2160, 4170)), ("NWell", 0, (-235, 1750, 2160, 4170)),
    ("pSD", 0, (-70, 1765, 1990, 3600)), ("pSD", 0, (-65, 1760, 1990, 3600)), ("pSD", 0, (-70, 1760, 1990, 3605)),
    ("Activ", 0, (480, 475, 1440, 1440)), ("Activ", 0, (480, 480, 1440, 1445)),
])
def test_edge_one_step_off_is_refused(layer, index, rect):
    sample = Sample()
    sample.shapes[layer][index] = rect
    assert edge_problems(sample)


def test_tie_one_step_short_of_a_side_is_refused():
    sample = Sample()
    sample.shapes["Activ"].append((5, 3630, 1920, 3930))
    assert edge_problems(sample)


def test_rail_contact_off_the_tracks_is_refused():
    sample = Sample()
    sample.shapes["Activ"].append((0, 3630, 1920, 3930))
    sample.shapes["Cont"] = [(165, 3700, 325, 3860)]
    assert edge_problems(sample)


def test_ptap_psd_without_ties_is_refused():
    sample = Sample()
    sample.shapes["pSD"].append((-70, -180, 1990, 180))
    assert edge_problems(sample)
