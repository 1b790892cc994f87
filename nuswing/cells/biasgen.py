"""BIASGEN generator"""

from .. import geometry, template
from . import tapcell

# Device sizes in nm, equal to cells/BIASGEN.cdl: kind, total W, L, fingers
DEVICES = {
    "MP7": ("pmos", 300, 130, 1),
    "MN7": ("nmos", 300, 130, 1),
    "MP1": ("pmos", 700, 4000, 1),
    "MP2": ("pmos", 700, 4000, 1),
    "MP3": ("pmos", 500, 2000, 1),
    "MN1A": ("nmos", 1920, 500, 2),
    "MN1B": ("nmos", 1920, 500, 2),
    "MN2": ("nmos", 6720, 500, 7),
    "MN3": ("nmos", 600, 1360, 1),
    "MN3B": ("nmos", 300, 500, 1),
    "MN5": ("nmos", 300, 3500, 1),
    "MP5": ("pmos", 300, 4000, 1),
    "MP6": ("pmos", 300, 4000, 1),
    "MN6": ("nmos", 960, 500, 1),
    "MN8": ("nmos", 300, 130, 1),
    "MN10": ("nmos", 300, 1000, 1),
    "MP8": ("pmos", 300, 130, 1),
    "MP0": ("pmos", 1650, 2000, 3),
    "MN0": ("nmos", 1920, 470, 2),
    "MN4": ("nmos", 1600, 200, 2),
    "MN11": ("nmos", 300, 130, 1),
    "MN9": ("nmos", 1800, 1900, 2),
}

# Diffusion chains from left to right, and the net of each strip
# Devices of one chain have one finger width and share the strip between them. STACK, between MP5 and MP6, takes no contact.
# MN1A and MN1B interleave so that their chain ends on VSS and shares it with MN6, which keeps the cell inside WIDEST_ROW_CELL:
# the inner two fingers are MN1A and the outer two MN1B. The chain draws two fingers under each name, and with one size for
# both, the strip nets alone decide which finger is which.
NMOS_ROW = (
    (("MN7", "MN8"), "ENB VSS STARTUP"),
    (("MN11", "MN10"), "VBIAS VSS MIRROR"),
    (("MN6", "MN1B", "MN1A"), "STARTUP VSS STACKN DIODE STACKN VSS"),
    (("MN2",), "MIRROR RESISTOR MIRROR RESISTOR MIRROR RESISTOR MIRROR RESISTOR"),
    (("MN3B",), "VSS MID"),
    (("MN3",), "MID RESISTOR"),
    (("MN5",), "RESISTOR TRIODE"),
    (("MN0",), "NTAIL VBIAS NTAIL"),
    (("MN4",), "NTAIL VSS NTAIL"),
    (("MN9",), "VSS VSS VSS"),
)
PMOS_ROW = (
    (("MP7", "MP8"), "ENB VDD MIRROR"),
    (("MP5", "MP6"), "VDD STACK STARTUP"),
    (("MP3",), "TRIODE VDD"),
    (("MP1", "MP2"), "DIODE VDD MIRROR"),
    (("MP0",), "VDD VBIAS VDD VBIAS"),
)

LEF_CLASS = "CORE"

PMOS_SIDE_INSET = 180


def size(name):
    kind, w, l, fingers = DEVICES[name]
    if w % fingers:
        raise ValueError(f"BIASGEN: {name} of w={w} nm does not split into {fingers} equal fingers")
    return w // fingers, l, fingers


def widest(kind):
    return max(size(name)[0] for name, entry in DEVICES.items() if entry[0] == kind)


def tap_reach(rules):
    """How far the TAPCELL ties reach into a cell from the shared rails: top of the ptap's Activ and pSD, bottom of the ntap's Activ."""
    tap = tapcell.draw(rules)

    def across(layer, y):
        return [(y0, y1) for _, y0, _, y1 in tap.shapes[layer] if y0 < y < y1]

    return {"ptap": max(y1 for _, y1 in across("Activ", template.VSS_Y)),
            "ptap_psd": max(y1 for _, y1 in across("pSD", template.VSS_Y)),
            "ntap": min(y0 for y0, _ in across("Activ", template.VDD_Y))}


def bands(rules):
    """NMOS Activ bottom and top, PMOS Activ bottom and top, and the pSD band, all clear of a TAPCELL in the next row."""
    reach = tap_reach(rules)
    nmos_bottom = max(reach["ptap_psd"] + rules.nm("pSD.j"), reach["ptap_psd"] + rules.nm("pSD.d"), reach["ptap"] + rules.nm("Act.b"))
    nmos_top = nmos_bottom + widest("nmos")
    if nmos_top > template.NWELL_BOTTOM - rules.nm("NW.d"):
        raise ValueError(f"BIASGEN: NMOS fingers of {widest('nmos')} nm do not fit between {nmos_bottom} nm and the NWell")

    psd_top = reach["ntap"] - rules.nm("pSD.d1")
    pmos_top = psd_top - rules.nm("pSD.i")
    pmos_bottom = pmos_top - widest("pmos")
    if pmos_bottom < template.NWELL_BOTTOM + rules.nm("NW.c"):
        raise ValueError(f"BIASGEN: PMOS fingers of {widest('pmos')} nm do not fit between the NWell edge and {pmos_top} nm")
    return nmos_bottom, nmos_top, pmos_bottom, pmos_top, (pmos_bottom - rules.nm("pSD.i"), psd_top)


def tab(d, device, x, y):
    """A GatPoly tab from a finger's end cap out to a gate Cont centred at (x, y)."""
    rules = d.rules
    half = rules.nm("Cnt.a") // 2 + rules.nm("Cnt.d")
    _, y0, _, y1 = device.activ
    cap = rules.nm("Gat.c")
    if device.kind == "nmos":
        d.rect("GatPoly", x - half, y1 + cap, x + half, y + half)
    else:
        d.rect("GatPoly", x - half, y - half, x + half, y0 - cap)
    size = rules.nm("Cnt.a") // 2
    d.rect("Cont", x - size, y - size, x + size, y + size)


def gate_line(d, x0, x1, y):
    """Metal1 along gate Conts at y, tall enough for a Via1 anywhere on it and long enough for M1.d."""
    rules = d.rules
    half = rules.nm("V1.a") // 2 + rules.nm("V1.c")
    end = rules.nm("V1.a") // 2 + rules.nm("V1.c1")
    shortfall = geometry.snap_up(rules["M1.d"] * 1e6 / (2 * half), 2 * rules.nm("grid")) - (x1 - x0 + 2 * end)
    if shortfall > 0:
        end += geometry.snap_up(shortfall / 2)
    return d.rect("Metal1", x0 - end, y - half, x1 + end, y + half)


class Rows:
    """The two device rows of BIASGEN, their gate rows and the nets of their strips."""

    def __init__(self, rules):
        self.rules = rules
        self.d = geometry.Drawing("BIASGEN", rules)
        _, self.nmos_top, self.pmos_bottom, _, self.psd = bands(rules)
        cap, enclosure, cont = rules.nm("Gat.c"), rules.nm("Cnt.d"), rules.nm("Cnt.a")
        reach = cap + enclosure + cont // 2
        self.gate_y = {"nmos": self.nmos_top + reach, "pmos": self.pmos_bottom - reach}
        self.bar_y = {"nmos": (self.nmos_top + cap, self.nmos_top + cap + 2 * enclosure + cont),
                      "pmos": (self.pmos_bottom - cap - 2 * enclosure - cont, self.pmos_bottom - cap)}
        self.offset = rules.nm("Cnt.c") + cont // 2
        self.half = rules.nm("V1.a") // 2 + rules.nm("V1.c")
        self.devices = {}
        self.strips = {"nmos": [], "pmos": []}

    def chain(self, kind, names, nets, first):
        """Draw one diffusion chain with its first strip at x = first; returns the x of its last strip."""
        nets = nets.split()
        x, strips = first, []
        width = size(names[0])[0]
        for name in names:
            w, l, fingers = size(name)
            if DEVICES[name][0] != kind or w != width:
                raise ValueError(f"BIASGEN: {name} does not share a {kind} chain of {width} nm fingers")
            bottom = self.nmos_top - w if kind == "nmos" else self.pmos_bottom
            device = geometry.mos(self.d, kind, x - self.offset, w, l, fingers, bar=False, bottom=bottom)
            self.devices[name] = device
            strips += [(device, n) for n in range(0 if not strips else 1, fingers + 1)]
            x = device.strips[-1]
        if len(nets) != len(strips):
            raise ValueError(f"BIASGEN: chain {' '.join(names)} has {len(strips)} strips, not {len(nets)}")
        self.strips[kind] += [(net, device.strips[n], device, n) for net, (device, n) in zip(nets, strips)]
        return x

    def place(self, kind, row, first):
        for names, nets in row:
            last = self.chain(kind, names, nets, first)
            first = last + 2 * self.offset + self.rules.nm("Act.b")
        return last

    def all(self, kind, net):
        """The x of every strip of a net in a row, from left to right."""
        return [x for name, x, _, _ in self.strips[kind] if name == net]

    def at(self, kind, net, n=0):
        return self.all(kind, net)[n]

    def strip(self, kind, x, low=None, high=None):
        """Contact the strip at x and cover it with Metal1, stretched to low and high and at least as tall as M1.d needs."""
        device, n = next((device, n) for _, sx, device, n in self.strips[kind] if sx == x)
        x0, y0, x1, y1 = geometry.strip(self.d, device, n)
        y0 = y0 if low is None else min(y0, low)
        y1 = y1 if high is None else max(y1, high)
        least = geometry.snap_up(self.rules["M1.d"] * 1e6 / (x1 - x0), 2 * self.rules.nm("grid"))
        if y1 - y0 < least:
            if kind == "nmos":
                y0 = y1 - least
            else:
                y1 = y0 + least
        return self.d.rect("Metal1", x0, y0, x1, y1)

    def bar(self, kind, x0, x1):
        """GatPoly in the gate row from x0 to x1, joining the fingers that end on it."""
        y0, y1 = self.bar_y[kind]
        self.d.rect("GatPoly", x0, y0, x1, y1)

    def cont(self, x, y):
        size = self.rules.nm("Cnt.a") // 2
        self.d.rect("Cont", x - size, y - size, x + size, y + size)

    def contact(self, name, x):
        """A gate Cont of a device at x in its gate row."""
        device = self.devices[name]
        tab(self.d, device, x, self.gate_y[device.kind])

    def gates(self, name):
        device = self.devices[name]
        return [device.gate_centre(n) for n in range(device.fingers)]

    def span(self, name):
        device = self.devices[name]
        return device.gates[0], device.gates[-1] + device.l

    def clear(self, x):
        """Whether a Metal1 riser at x keeps M1.b from every PMOS strip."""
        room = 2 * self.half + self.rules.nm("M1.b")
        return all(abs(x - sx) >= room for _, sx, _, _ in self.strips["pmos"])

    def join(self, net, y):
        """Contact every NMOS strip of a net and join them with Via1s on the Metal2 track at y."""
        reach = self.rules.nm("V1.a") // 2 + self.rules.nm("V1.c1")
        strips = self.all("nmos", net)
        for x in strips:
            self.strip("nmos", x, low=y - reach)
            geometry.via1(self.d, x, y)
        geometry.track(self.d, y, strips[0], strips[-1])

    def link(self, x, y0, y1):
        """A vertical Metal1 link of strip width."""
        return self.d.rect("Metal1", x - self.half, y0, x + self.half, y1)

    def drop(self, x, y, bias_y):
        """Take a net from a Via1 at (x, y) along a Metal2 wire to a Via2 on its Metal3 bias pin.

        A short drop runs on past the Via2, away from the Via1, until the wire meets Mn.d.
        """
        rules = self.rules
        geometry.via1(self.d, x, y, metal1_vertical=y not in self.gate_y.values(), metal2_horizontal=True)
        reach = geometry.snap_up(rules["Mn.d"] * 1e6 / rules.nm("Mn.a"), 2 * rules.nm("grid")) - rules.nm("Mn.a")
        step = 1 if bias_y > y else -1
        geometry.wire(self.d, "Metal2", x, y, x, y + step * max(abs(bias_y - y), reach))
        geometry.via2(self.d, x, bias_y)


def draw(rules):
    r = Rows(rules)
    d = r.d
    n_gate, p_gate = r.gate_y["nmos"], r.gate_y["pmos"]
    half = r.half
    head = rules.nm("Cnt.a") // 2 + rules.nm("Cnt.d")
    tracks = {"low": template.METAL2_TRACKS["n_low"], "high": template.METAL2_TRACKS["n_high"], "strip": template.METAL2_TRACKS["p_strip"]}
    n_line = (n_gate - half, n_gate + half)
    p_line = (p_gate - half, p_gate + half)

    # Check that the Metal2 tracks clear the rails and the gate rows
    space = rules.nm("M1.b")
    reach = rules.nm("V1.a") // 2 + rules.nm("V1.c1")
    if tracks["low"] - reach < template.RAIL_WIDTH // 2 + space or tracks["high"] + reach > n_line[0] - space:
        raise ValueError("BIASGEN: the NMOS Metal2 tracks do not fit on the strips")
    if tracks["strip"] - reach < p_line[1] + space or tracks["strip"] + reach > template.VDD_Y - template.RAIL_WIDTH // 2 - space:
        raise ValueError("BIASGEN: the PMOS Metal2 track does not fit on the strips")

    # Place both rows, EN on the second vertical track and the enable chains beside it
    x_en = template.TRACK_X0 + template.TRACK_X_PITCH
    first = x_en + size("MN7")[1] + geometry.inner_diffusion(rules)
    nmos_end = r.place("nmos", NMOS_ROW, first)
    pmos_end = r.place("pmos", PMOS_ROW, first)
    side = tapcell.activ_inset(rules)
    d.width = geometry.snap_up(max(nmos_end + r.offset + side, pmos_end + r.offset + PMOS_SIDE_INSET), template.SITE_WIDTH)
    if d.width > template.WIDEST_ROW_CELL:
        raise ValueError(f"BIASGEN: {d.width} nm is wider than a row cell may be")

    # Tie sources to the rails
    for x in r.all("nmos", "VSS"):
        r.strip("nmos", x, low=template.VSS_Y)
    for x in r.all("pmos", "VDD"):
        r.strip("pmos", x, high=template.VDD_Y)

    # EN to the enable inverter and MP8
    r.bar("nmos", x_en - head, r.span("MN7")[1])
    r.bar("pmos", x_en - head, r.span("MP8")[1])
    r.cont(x_en, n_gate)
    r.cont(x_en, p_gate)
    d.pin("EN", "Metal1", (x_en - half, n_gate - reach, x_en + half, p_gate + reach), direction="INPUT")

    # ENB from the inverter to MN8, MN11 and MP5
    enb = r.at("nmos", "ENB")
    r.strip("nmos", enb)
    r.strip("pmos", enb)
    r.link(enb, r.devices["MN7"].activ[1], r.devices["MP7"].activ[3])
    mn8, mn11 = r.gates("MN8")[0], r.gates("MN11")[0]
    r.contact("MN8", mn8)
    r.contact("MN11", mn11)
    r.contact("MP5", mn11)
    gate_line(d, enb, mn11, n_gate)
    r.link(mn11, n_line[0], p_line[1])
    gate_line(d, mn11, mn11, p_gate)

    # STARTUP from MN8 and MN6 over MP5 to MP6 and the MN10 gate
    mn8_drain, startup = r.all("nmos", "STARTUP")
    r.strip("nmos", mn8_drain, low=tracks["low"] - reach)
    r.strip("nmos", startup, low=tracks["low"] - reach, high=tracks["strip"] + reach)
    for x in (mn8_drain, startup):
        geometry.via1(d, x, tracks["low"])
    geometry.track(d, tracks["low"], mn8_drain, startup)
    geometry.via1(d, startup, tracks["strip"])
    mp6_drain = r.at("pmos", "STARTUP")
    r.strip("pmos", mp6_drain, high=tracks["strip"] + reach)
    geometry.via1(d, mp6_drain, tracks["strip"])
    geometry.track(d, tracks["strip"], startup, mp6_drain)
    mn10 = r.gates("MN10")[0]
    r.contact("MN10", mn10)
    gate_line(d, mn10, startup, n_gate)

    # TRIODE from MN6 up to MP6 and MP3
    # MN6 takes its contact off the centre, on the side away from the STARTUP link, to keep M1.b with its pad.
    mn6 = r.span("MN6")[1] - head
    r.contact("MN6", mn6)
    line = gate_line(d, mn6, mn6, n_gate)
    if line[0] - space < startup + reach:
        raise ValueError("BIASGEN: the MN6 gate pad runs into the STARTUP link")
    r.link(mn6, n_line[0], p_line[1])
    mp6 = r.gates("MP6")[0]
    mp3_drain = r.at("pmos", "TRIODE")
    if not mn6 < mp6 < mp3_drain:
        raise ValueError("BIASGEN: the MP6 gate is not between the MN6 gate and the MP3 drain")
    r.contact("MP6", mp6)
    r.strip("pmos", mp3_drain, low=p_line[0])
    gate_line(d, mn6, mp3_drain, p_gate)

    # TRIODE from MP3 along the PMOS Metal2 track to MN5 and MN3
    # It comes down at the middle of the MP2 gate, where the PMOS row has no Metal1, and contacts MN5 there.
    mn5 = r.gates("MP2")[0]
    mn3 = r.gates("MN3")[0]
    mn5_drain = r.at("nmos", "TRIODE")
    if not r.span("MN5")[0] + head <= mn5 <= r.span("MN5")[1] - head:
        raise ValueError("BIASGEN: the MN5 gate is not under the middle of the MP2 gate")
    if not r.clear(mn5):
        raise ValueError("BIASGEN: the TRIODE drop runs into a PMOS strip")
    geometry.via1(d, mp3_drain, tracks["strip"])
    geometry.track(d, tracks["strip"], mp3_drain, mn5)
    geometry.via1(d, mn5, tracks["strip"])
    r.link(mn5, n_line[0], tracks["strip"])
    r.contact("MN5", mn5)
    r.contact("MN3", mn3)
    r.strip("nmos", mn5_drain, high=n_line[1])
    gate_line(d, mn3, mn5_drain, n_gate)

    # RESISTOR from the MN2 sources to MN3 and MN5
    r.join("RESISTOR", tracks["low"])

    # MID between MN3B and MN3
    mid = r.all("nmos", "MID")
    for x in mid:
        r.strip("nmos", x, low=tracks["high"] - half)
    d.rect("Metal1", mid[0], tracks["high"] - half, mid[1], tracks["high"] + half)

    # VDD on the MN3B gate, straight up over the MP1 gate
    mn3b = r.gates("MN3B")[0]
    if not r.clear(mn3b):
        raise ValueError("BIASGEN: the MN3B gate riser runs into a PMOS strip")
    r.contact("MN3B", mn3b)
    gate_line(d, mn3b, mn3b, n_gate)
    r.link(mn3b, n_line[0], template.VDD_Y)

    # STACKN between MN1A and MN1B
    r.join("STACKN", tracks["low"])

    # DIODE on the MN1 and MN2 gates, the MN1A drain and the MP1 drain
    diode = r.at("pmos", "DIODE")
    gates = [(name, x) for name in ("MN1B", "MN1A", "MN2") for x in r.gates(name)]
    if not gates[0][1] < diode:
        raise ValueError("BIASGEN: the MP1 drain misses the DIODE gate line")
    r.bar("nmos", r.span("MN1B")[0], r.span("MN2")[1])
    for name, x in gates:
        r.contact(name, x)
    r.strip("nmos", r.at("nmos", "DIODE"), high=n_line[1])
    gate_line(d, gates[0][1], max(gates[-1][1], diode), n_gate)
    r.strip("pmos", diode, low=n_line[0])

    # MIRROR: the MN10 and MN2 drains, up at the MP2 drain to the PMOS gate bar, and over to MP8
    # MP3, MP1 and MP0 take MIRROR through the GatPoly bar alone, under the Metal1 that crosses it.
    mirror = r.all("nmos", "MIRROR")
    mp2_drain = r.at("pmos", "MIRROR", 1)
    if mirror[-1] > mp2_drain:
        raise ValueError("BIASGEN: an MN2 MIRROR strip lies past the MP2 drain")
    room = 2 * reach + rules.nm("Mn.b")
    if any(mirror[0] - room < x < mp2_drain + room for x in r.all("nmos", "VBIAS")):
        raise ValueError("BIASGEN: the MIRROR track to the MP2 drain runs into a VBIAS drop")
    for x in mirror:
        r.strip("nmos", x, low=tracks["high"] - reach)
        geometry.via1(d, x, tracks["high"])
    geometry.track(d, tracks["high"], mirror[0], mp2_drain)
    r.bar("pmos", r.span("MP3")[0], r.span("MP0")[1])
    r.cont(mp2_drain, p_gate)
    r.strip("pmos", mp2_drain, low=p_line[0])
    gate_line(d, mp2_drain, mp2_drain, p_gate)
    geometry.wire(d, "Metal2", mp2_drain, tracks["high"], mp2_drain, p_gate)
    geometry.via1(d, mp2_drain, p_gate, metal1_vertical=False)
    mp8_drain = r.at("pmos", "MIRROR")
    r.strip("pmos", mp8_drain, low=p_gate - reach)
    geometry.via1(d, mp8_drain, p_gate)
    geometry.track(d, p_gate, mp8_drain, mp2_drain)

    # VREF to the MN0 gates
    geometry.bias_track(d, "VREF", template.VREF_Y)
    mn0 = r.gates("MN0")
    for x in mn0:
        r.contact("MN0", x)
    vref = gate_line(d, mn0[0], mn0[-1], n_gate)
    geometry.via1(d, mn0[-1], n_gate, metal1_vertical=False, metal2_horizontal=False)
    geometry.wire(d, "Metal2", mn0[-1], n_gate, mn0[-1], template.VREF_Y)
    geometry.via2(d, mn0[-1], template.VREF_Y)

    # NTAIL between MN0 and MN4
    r.join("NTAIL", tracks["low"])

    # VBIAS: MN4 and MN9 gates, the MP0 drains, MN0 and MN11 drains on the Metal3 pin
    # The MN0 and MN11 drains join the rest of VBIAS only through the pin's Metal3.
    mn4, mn9 = r.gates("MN4"), r.gates("MN9")
    mp0_drains = r.all("pmos", "VBIAS")
    r.bar("nmos", r.span("MN4")[0], r.span("MN9")[1])
    for name in ("MN4", "MN9"):
        for x in r.gates(name):
            r.contact(name, x)
    line = gate_line(d, min(mn4[0], mp0_drains[0]), max(mn9[-1], mp0_drains[-1]), n_gate)
    if line[0] - space < vref[2]:
        raise ValueError("BIASGEN: the VBIAS gate line runs into the VREF one")
    for x in mp0_drains:
        r.strip("pmos", x, low=n_line[0])
    geometry.bias_track(d, "VBIAS", template.VBIAS_Y)
    r.drop(mn9[1], n_gate, template.VBIAS_Y)
    for x in r.all("nmos", "VBIAS"):
        r.strip("nmos", x, low=tracks["high"] - reach)
        r.drop(x, tracks["high"], template.VBIAS_Y)

    # Close the cell on the template
    d.boundary()
    geometry.nwell(d)
    geometry.psd_band(d)
    if r.psd[0] < template.PSD_BOTTOM or r.psd[1] > template.PSD_TOP:
        raise ValueError(f"BIASGEN: the PMOS row needs pSD from {r.psd[0]} to {r.psd[1]} nm, outside the template's band")
    geometry.rails(d)
    return d
