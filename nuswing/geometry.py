"""Layout primitives on the SG13G2 layers"""

from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

from . import template

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "prBoundary": (189, 4),
}
PIN_TYPE, TEXT_TYPE = 2, 25
METALS = ("Metal1", "Metal2", "Metal3")


@dataclass
class Pin:
    net: str
    layer: str
    rect: tuple
    use: str = "SIGNAL"
    direction: str = "INOUT"


@dataclass
class Drawing:
    """Rectangles in integer nm on named layers, with the pins of one cell."""

    name: str
    rules: object
    width: int = 0
    height: int = template.HEIGHT
    shapes: dict = field(default_factory=lambda: defaultdict(list))
    pins: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            if value % self.rules.nm("grid"):
                raise ValueError(f"{self.name}: {layer} edge at {value} nm is off the drawing grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} rectangle {(x0, y0, x1, y1)}")
        self.shapes[layer].append((x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def pin(self, net, layer, rect, use="SIGNAL", direction="INOUT"):
        self.rect(layer, *rect)
        self.pins.append(Pin(net, layer, tuple(rect), use, direction))

    def boundary(self):
        self.rect("prBoundary", 0, 0, self.width, self.height)

    def cell(self):
        cell = gdstk.Cell(self.name)
        for layer, rects in self.shapes.items():
            number, kind = LAYERS[layer]
            for x0, y0, x1, y1 in rects:
                cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=kind))
        for pin in self.pins:
            number, _ = LAYERS[pin.layer]
            x0, y0, x1, y1 = pin.rect
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=PIN_TYPE))
            cell.add(gdstk.Label(pin.net, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=number, texttype=TEXT_TYPE))
        return cell

    def merged(self, layer):
        """The layer's shapes as merged gdstk polygons."""
        rects = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in self.shapes.get(layer, [])]
        return gdstk.boolean(rects, [], "or") if rects else []


def snap(value, grid=5):
    return grid * round(value / grid)


def snap_up(value, grid=5):
    return int(-grid * (-value // grid))


# Cuts

def contact_span(d, x, y0, y1):
    """Place a column of Cont centred at x over the span y0..y1; returns (lowest, highest) Cont edge."""
    size, space = d.rules.nm("Cnt.a"), d.rules.nm("Cnt.b")
    count = max(1, (y1 - y0 - size) // (size + space) + 1)
    height = count * size + (count - 1) * space
    bottom = snap((y0 + y1 - height) / 2)
    for n in range(count):
        y = bottom + n * (size + space)
        d.rect("Cont", x - size // 2, y, x + size // 2, y + size)
    return bottom, bottom + height


def via1(d, x, y, metal1_vertical=True, metal2_horizontal=True):
    """Via1 with its Metal1 and Metal2 enclosures; the end caps lie along each metal's direction."""
    half = d.rules.nm("V1.a") // 2
    d.rect("Via1", x - half, y - half, x + half, y + half)
    side, end = d.rules.nm("V1.c"), d.rules.nm("V1.c1")
    across, along = (side, end) if metal1_vertical else (end, side)
    lower = d.rect("Metal1", x - half - across, y - half - along, x + half + across, y + half + along)
    side, end = d.rules.nm("Mn.c"), d.rules.nm("Mn.c1")
    across, along = (side, end) if metal2_horizontal else (end, side)
    upper = d.rect("Metal2", x - half - along, y - half - across, x + half + along, y + half + across)
    return lower, upper


def via2(d, x, y, metal2_horizontal=False):
    """Via2 with its Metal2 and Metal3 enclosures; Metal3 runs horizontally."""
    half = d.rules.nm("Vn.a") // 2
    d.rect("Via2", x - half, y - half, x + half, y + half)
    side, end = d.rules.nm("Vn.c"), d.rules.nm("Vn.c1")
    lower = d.rect("Metal2", x - half - (end if metal2_horizontal else side), y - half - (side if metal2_horizontal else end),
                   x + half + (end if metal2_horizontal else side), y + half + (side if metal2_horizontal else end))
    upper = d.rect("Metal3", x - half - end, y - half - side, x + half + end, y + half + side)
    return lower, upper


def stack(d, x, y, top="Metal3"):
    """Via1, and Via2 where the top is Metal3, at one point."""
    via1(d, x, y, metal1_vertical=True, metal2_horizontal=False)
    if top == "Metal3":
        via2(d, x, y)


# Wires

def wire(d, layer, x0, y0, x1, y1, width=None):
    """A straight wire of the layer's width between two points on one axis."""
    width = width or d.rules.nm("M1.a" if layer == "Metal1" else "Mn.a")
    half = width // 2
    if y0 == y1:
        return d.rect(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    if x0 == x1:
        return d.rect(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    raise ValueError(f"{d.name}: {layer} wire from ({x0}, {y0}) to ({x1}, {y1}) is not straight")


def track(d, y, x0, x1):
    """A horizontal Metal2 segment from via x0 to via x1, long enough for Mn.d."""
    half, end = d.rules.nm("Mn.a") // 2, d.rules.nm("V1.a") // 2 + d.rules.nm("Mn.c1")
    length = max(x1 - x0 + 2 * end, snap_up(d.rules["Mn.d"] * 1e6 / d.rules.nm("Mn.a")))
    middle = (x0 + x1) // 2
    left = snap(middle - length / 2)
    return d.rect("Metal2", min(left, x0 - end), y - half, max(left + length, x1 + end), y + half)


def rails(d):
    half = template.RAIL_WIDTH // 2
    d.pin("VSS", "Metal1", (0, template.VSS_Y - half, d.width, template.VSS_Y + half), use="GROUND")
    d.pin("VDD", "Metal1", (0, template.VDD_Y - half, d.width, template.VDD_Y + half), use="POWER")


def nwell(d):
    past = template.NWELL_PAST_SIDE
    d.rect("NWell", -past, template.NWELL_BOTTOM, d.width + past, template.NWELL_TOP)


def psd_band(d):
    """pSD over the whole pmos band and past both sides, as the kit's cells draw it."""
    past = template.PSD_PAST_SIDE
    d.rect("pSD", -past, template.PSD_BOTTOM, d.width + past, template.PSD_TOP)


def bias_track(d, net, y):
    """A bias pin on Metal3, inset from both sides so that abutted cells never join bias nets."""
    half = template.BIAS_WIDTH // 2
    d.pin(net, "Metal3", (template.BIAS_INSET, y - half, d.width - template.BIAS_INSET, y + half), direction="INPUT" if net == "VREF" else "INOUT")


# Ties

def tie(d, kind, x0, x1, y):
    """An ntap1 or ptap1 strip centred at y from x0 to x1, with a Cont on every vertical track.

    The contacts sit on the tracks, as the kit's rail ties do, so that ties of abutted cells of either
    library keep Cnt.b. A ptap's pSD reaches PSD_PAST_SIDE past both ends, as the kit's does.
    """
    size, enclosure = d.rules.nm("Cnt.a"), d.rules.nm("Cnt.c")
    half = template.TIE_HALF
    if half < size // 2 + enclosure:
        raise ValueError(f"{d.name}: a tie of {2 * half} nm does not enclose a Cont by Cnt.c")
    activ = d.rect("Activ", x0, y - half, x1, y + half)
    columns = [x for x in range(template.TRACK_X0, x1, template.TRACK_X_PITCH) if x - size // 2 - enclosure >= x0 and x + size // 2 + enclosure <= x1]
    if not columns:
        raise ValueError(f"{d.name}: the {kind} from {x0} to {x1} nm holds no vertical track")
    for x in columns:
        d.rect("Cont", x - size // 2, y - size // 2, x + size // 2, y + size // 2)
    if kind == "ptap":
        past, grow = template.PSD_PAST_SIDE, d.rules.nm("pSD.c1")
        if (x1 - x0 + 2 * past) * 2 * (half + grow) < d.rules["pSD.k"] * 1e6:
            raise ValueError(f"{d.name}: the ptap's pSD from {x0} to {x1} nm is under pSD.k")
        d.rect("pSD", x0 - past, y - half - grow, x1 + past, y + half + grow)
    return activ


# Transistors

@dataclass
class Mos:
    """One finger row: strip centres from left to right, gate left edges, and the Activ box."""

    kind: str
    x0: int
    w: int
    l: int
    fingers: int
    activ: tuple
    strips: list
    gates: list
    bar: tuple | None

    @property
    def right(self):
        return self.activ[2]

    def gate_centre(self, n):
        return self.gates[n] + self.l // 2


def end_diffusion(rules):
    """Activ from its end to the first gate: enclosure, Cont, and Cont to GatPoly."""
    return max(rules.nm("Cnt.c") + rules.nm("Cnt.a") + rules.nm("Cnt.f"), rules.nm("Act.c"))


def inner_diffusion(rules):
    return rules.nm("Cnt.a") + 2 * rules.nm("Cnt.f")


def finger_pitch(rules, l):
    return l + inner_diffusion(rules)


def mos_width(rules, l, fingers):
    return 2 * end_diffusion(rules) + fingers * l + (fingers - 1) * inner_diffusion(rules)


def mos(d, kind, x0, w, l, fingers, bar=True, bottom=None):
    """A row of gate fingers of sg13_lv_nmos or sg13_lv_pmos from x0, in its band of the template.

    An nmos row hangs from NMOS_TOP and a pmos row stands on PMOS_BOTTOM unless bottom is given.
    With bar, the fingers join in a GatPoly bar on the side that faces the middle of the cell.
    """
    rules = d.rules
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"{d.name}: no device kind {kind}")
    if l < rules.nm("Gat.a") or w < rules.nm("Act.a"):
        raise ValueError(f"{d.name}: {kind} of w={w} l={l} nm is under the kit's least size")
    if kind == "nmos":
        y1 = template.NMOS_TOP if bottom is None else bottom + w
        y0 = y1 - w
    else:
        y0 = template.PMOS_BOTTOM if bottom is None else bottom
        y1 = y0 + w
    end, inner, cap = end_diffusion(rules), inner_diffusion(rules), rules.nm("Gat.c")
    width = mos_width(rules, l, fingers)
    activ = d.rect("Activ", x0, y0, x0 + width, y1)
    gates = [x0 + end + n * (l + inner) for n in range(fingers)]
    strips = [x0 + rules.nm("Cnt.c") + rules.nm("Cnt.a") // 2] + [g + l + inner // 2 for g in gates[:-1]] + [gates[-1] + l + end - rules.nm("Cnt.c") - rules.nm("Cnt.a") // 2]

    # Draw the fingers and their bar
    bar_box = None
    bar_near, bar_far = cap, cap + 2 * rules.nm("Cnt.d") + rules.nm("Cnt.a")
    for g in gates:
        if kind == "nmos":
            d.rect("GatPoly", g, y0 - cap, g + l, y1 + (bar_far if bar else cap))
        else:
            d.rect("GatPoly", g, y0 - (bar_far if bar else cap), g + l, y1 + cap)
    if bar:
        if kind == "nmos":
            bar_box = d.rect("GatPoly", gates[0], y1 + bar_near, gates[-1] + l, y1 + bar_far)
        else:
            bar_box = d.rect("GatPoly", gates[0], y0 - bar_far, gates[-1] + l, y0 - bar_near)

    return Mos(kind, x0, w, l, fingers, activ, strips, gates, bar_box)


def strip(d, device, n, low=None, high=None):
    """Contact diffusion strip n of a device and cover it with Metal1 from low to high (default: the contacts)."""
    rules = d.rules
    x = device.strips[n]
    _, y0, _, y1 = device.activ
    enclosure = rules.nm("Cnt.c")
    c0, c1 = y0 + enclosure, y1 - enclosure
    if low is not None:
        c0 = max(c0, low + rules.nm("M1.c1"))
    if high is not None:
        c1 = min(c1, high - rules.nm("M1.c1"))
    bottom, top = contact_span(d, x, c0, c1)
    half = (rules.nm("V1.a") + 2 * rules.nm("V1.c")) // 2
    m0 = bottom - rules.nm("M1.c1") if low is None else min(low, bottom - rules.nm("M1.c1"))
    m1 = top + rules.nm("M1.c1") if high is None else max(high, top + rules.nm("M1.c1"))
    return d.rect("Metal1", x - half, m0, x + half, m1)


def gate_contact(d, device, x, y=None):
    """A Cont on the device's GatPoly bar at x, with a GatPoly head that gives it Cnt.d on every side."""
    rules = d.rules
    if device.bar is None:
        raise ValueError(f"{d.name}: gate contact on a device without a bar")
    bx0, by0, bx1, by1 = device.bar
    y = (by0 + by1) // 2 if y is None else y
    size, enclosure = rules.nm("Cnt.a"), rules.nm("Cnt.d")
    reach = size // 2 + enclosure
    d.rect("GatPoly", min(bx0, x - reach), by0, max(bx1, x + reach), by1)
    d.rect("Cont", x - size // 2, y - size // 2, x + size // 2, y + size // 2)
    return y


def pad(d, x, y, width=None):
    """A Metal1 pad centred at (x, y) that holds a Cont and a Via1 and meets M1.d."""
    rules = d.rules
    height = rules.nm("V1.a") + 2 * rules.nm("V1.c1")
    width = width or snap_up(rules["M1.d"] * 1e6 / height, 2 * rules.nm("grid"))
    return d.rect("Metal1", x - width // 2, y - height // 2, x + width // 2, y + height // 2)
