"""RXBUF_EN generator"""

from .. import geometry, template

# Device sizes in nm, equal to cells/RXBUF_EN.cdl: kind, total W, L, fingers
DEVICES = {
    "MN0": ("nmos", 5760, 470, 6),
    "MN5": ("nmos", 5760, 470, 6),
    "MN15": ("nmos", 750, 250, 1),
    "MP1": ("pmos", 720, 130, 2),
    "MP2": ("pmos", 1400, 130, 2),
    "MN4": ("nmos", 4800, 200, 5),
    "MN34": ("nmos", 960, 130, 1),
    "MN35": ("nmos", 300, 130, 1),
    "MP6": ("pmos", 300, 130, 1),
    "MP7": ("pmos", 300, 130, 1),
    "MN7": ("nmos", 600, 130, 1),
    "MP9": ("pmos", 300, 130, 1),
    "MP10": ("pmos", 300, 130, 1),
    "MN9": ("nmos", 600, 130, 1),
    "MN10": ("nmos", 600, 130, 1),
    "MP11": ("pmos", 300, 130, 1),
    "MP12": ("pmos", 300, 130, 1),
    "MN11": ("nmos", 300, 130, 1),
    "MN12": ("nmos", 300, 130, 1),
    "MP8": ("pmos", 800, 130, 2),
    "MN8": ("nmos", 450, 400, 1),
    "MP14": ("pmos", 900, 130, 2),
    "MN14": ("nmos", 450, 130, 1),
    "MP13": ("pmos", 2100, 130, 3),
    "MN13": ("nmos", 1200, 130, 2),
}

LEF_CLASS = "CORE"
DIRECTIONS = {"IN": "INPUT", "EN": "INPUT", "Y": "OUTPUT", "VREF": "INPUT", "VBIAS": "INPUT"}

HALF = 105
VIA_REACH = 145
M2_HALF = 100
LANDING = 620


class Receiver:
    """Drawing helpers on the receiver's two gate rows and its inner tracks."""

    def __init__(self, rules):
        self.rules = rules
        self.d = geometry.Drawing("RXBUF_EN", rules)
        cap, enclosure, size = rules.nm("Gat.c"), rules.nm("Cnt.d"), rules.nm("Cnt.a")
        self.band = {"nmos": (template.NMOS_TOP + cap, template.NMOS_TOP + cap + 2 * enclosure + size),
                     "pmos": (template.PMOS_BOTTOM - cap - 2 * enclosure - size, template.PMOS_BOTTOM - cap)}
        self.pad_y = {kind: (y0 + y1) // 2 for kind, (y0, y1) in self.band.items()}
        self.inner = geometry.inner_diffusion(rules)
        self.offset = rules.nm("Cnt.c") + size // 2
        tracks = template.METAL2_TRACKS
        self.y = {name: tracks[name] for name in ("n_low", "n_high", "n_gate", "p_gate", "p_strip")}

    def pitch(self, name):
        return DEVICES[name][2] + self.inner

    def device(self, name, first_strip):
        kind, w, l, fingers = DEVICES[name]
        return geometry.mos(self.d, kind, first_strip - self.offset, w // fingers, l, fingers, bar=False)

    def gate(self, kind, x0, x1, head):
        """Join finger tops from x0 to x1 in the gate row and contact the row at head."""
        y0, y1 = self.band[kind]
        reach = self.rules.nm("Cnt.a") // 2 + self.rules.nm("Cnt.d")
        self.d.rect("GatPoly", min(x0, head - reach), y0, max(x1, head + reach), y1)
        half = self.rules.nm("Cnt.a") // 2
        y = self.pad_y[kind]
        self.d.rect("Cont", head - half, y - half, head + half, y + half)

    def fingers(self, device, first=0, last=None):
        last = device.fingers - 1 if last is None else last
        return device.gates[first], device.gates[last] + device.l

    def contacts(self, kind, x, w):
        enclosure = self.rules.nm("Cnt.c")
        if kind == "nmos":
            y0, y1 = template.NMOS_TOP - w, template.NMOS_TOP
        else:
            y0, y1 = template.PMOS_BOTTOM, template.PMOS_BOTTOM + w
        return geometry.contact_span(self.d, x, y0 + enclosure, y1 - enclosure)

    def strip(self, kind, x, w, low=None, high=None):
        """Contact a diffusion strip and cover it with Metal1, stretched to low and high where given."""
        bottom, top = self.contacts(kind, x, w)
        cap = self.rules.nm("M1.c1")
        y0 = bottom - cap if low is None else min(low, bottom - cap)
        y1 = top + cap if high is None else max(high, top + cap)
        return self.d.rect("Metal1", x - HALF, y0, x + HALF, y1)

    def link(self, x, y0, y1):
        return self.d.rect("Metal1", x - HALF, y0, x + HALF, y1)

    def cut(self, layer, x, y):
        half = self.rules.nm("V1.a" if layer == "Via1" else "Vn.a") // 2
        self.d.rect(layer, x - half, y - half, x + half, y + half)

    def via(self, x, y, left=VIA_REACH, right=VIA_REACH):
        self.cut("Via1", x, y)
        self.d.rect("Metal2", x - left, y - M2_HALF, x + right, y + M2_HALF)

    def via2(self, x, y):
        self.cut("Via2", x, y)

    def column(self, x, n_width, p_width):
        """Contact an nmos and a pmos strip at x and join them across the channel."""
        bottom, _ = self.contacts("nmos", x, n_width)
        _, top = self.contacts("pmos", x, p_width)
        return self.d.rect("Metal1", x - HALF, bottom - 50, x + HALF, top + 50)

    def stage(self, nmos, pmos, before, before_drain):
        """Draw an inverter right of the pmos device before, its gate contact joined to the drain before_drain.

        The nmos and pmos devices share their first drain strip, which is returned with both devices.
        """
        reach = self.rules.nm("Cnt.a") // 2 + self.rules.nm("Cnt.d")
        head = before.gates[-1] + before.l + self.rules.nm("Gat.b") + reach
        drain = before.strips[-1] + self.rules.nm("Act.b") + 2 * self.offset + self.pitch(pmos)
        n, p = self.device(nmos, drain - self.pitch(nmos)), self.device(pmos, drain - self.pitch(pmos))
        self.head(head, n, p)
        n_pad0 = self.pad_y["nmos"] - VIA_REACH
        self.d.rect("Metal1", before_drain - HALF, n_pad0, head + HALF, n_pad0 + 2 * VIA_REACH)
        for x in n.strips[0::2]:
            self.strip("nmos", x, DEVICES[nmos][1] // DEVICES[nmos][3], low=template.VSS_Y)
        for x in p.strips[0::2]:
            self.strip("pmos", x, DEVICES[pmos][1] // DEVICES[pmos][3], high=template.VDD_Y)
        return drain, n, p

    def head(self, x, nmos, pmos):
        """Contact the gate rows of an nmos and a pmos device at x and link the two contacts."""
        self.gate("nmos", *self.fingers(nmos), x)
        self.gate("pmos", *self.fingers(pmos), x)
        self.link(x, self.pad_y["nmos"] - VIA_REACH, self.pad_y["pmos"] + VIA_REACH)

    def bias_stack(self, x, y):
        """Take a gate contact of the nmos row up to a bias track on Metal1, then through Via1 and Via2."""
        self.link(x, self.pad_y["nmos"] - VIA_REACH, y + VIA_REACH)
        self.via(x, y, left=LANDING)
        self.via2(x, y)

    def input_pin(self, net, x):
        """A Metal1 pin from a gate contact of the nmos row up over the pmos band."""
        self.d.pin(net, "Metal1", (x - HALF, self.pad_y["nmos"] - VIA_REACH, x + HALF, template.PMOS_HIGHEST), direction="INPUT")


def check_bands():
    """Refuse a finger that would leave its device band."""
    room = {"nmos": template.NMOS_TOP - template.NMOS_LOWEST, "pmos": template.PMOS_HIGHEST - template.PMOS_BOTTOM}
    for name, (kind, w, _, fingers) in DEVICES.items():
        if w % fingers or w // fingers > room[kind]:
            raise ValueError(f"RXBUF_EN: {name} of w={w} nm in {fingers} fingers does not fit the {kind} band of {room[kind]} nm")


def draw(rules):
    check_bands()
    r = Receiver(rules)
    d = r.d
    n_pad0 = r.pad_y["nmos"] - VIA_REACH
    p_pad0 = r.pad_y["pmos"] - VIA_REACH
    p_pad1 = r.pad_y["pmos"] + VIA_REACH
    y = r.y
    width = lambda name: DEVICES[name][1] // DEVICES[name][3]

    # Place the enable logic on a 0.51 um strip pitch
    logic = r.pitch("MN7")
    x_en = template.TRACK_X0 + template.TRACK_X_PITCH
    s = [x_en + logic * (k + 1) for k in range(5)]
    t = [s[4] + logic * (k + 1) for k in range(4)]

    # Draw the enable inverter and the NGOFF gate
    mn7, mn9, mn10 = r.device("MN7", s[0]), r.device("MN9", s[1]), r.device("MN10", s[2])
    mp7, mp9, mp10 = r.device("MP7", s[0]), r.device("MP9", s[1]), r.device("MP10", s[2])
    for kind, first, second, third in (("nmos", mn7, mn9, mn10), ("pmos", mp7, mp9, mp10)):
        r.gate(kind, first.gates[0], second.gates[0] + second.l, x_en)
        r.gate(kind, third.gates[0], third.gates[0] + third.l, s[4])
    r.via(x_en, 1890, left=580)
    r.via2(x_en, 1890)
    enb_bottom, _ = r.contacts("nmos", s[0], width("MN7"))
    _, enb_top = r.contacts("pmos", s[0], width("MP7"))
    r.link(s[0], enb_bottom - 50, max(enb_top + 50, y["p_strip"] + VIA_REACH))
    r.via(s[0], y["p_strip"])
    r.strip("nmos", s[1], width("MN7"), low=template.VSS_Y)
    r.strip("pmos", s[1], width("MP7"), high=template.VDD_Y)
    r.strip("nmos", s[2], width("MN9"), high=p_pad1)
    r.via(s[2], y["p_gate"])
    r.strip("nmos", s[3], width("MN10"), low=template.VSS_Y)
    r.strip("pmos", s[3], width("MP10"), low=r.pad_y["pmos"] - VIA_REACH)
    r.via(s[3], y["p_gate"])
    r.link(s[4], n_pad0, p_pad1)
    r.via(s[4], y["n_gate"])

    # Draw the NGON gate
    mn12, mn11 = r.device("MN12", t[0]), r.device("MN11", t[1])
    mp12, mp11 = r.device("MP12", t[0]), r.device("MP11", t[1])
    for kind, first, second in (("nmos", mn12, mn11), ("pmos", mp12, mp11)):
        r.gate(kind, first.gates[0], first.gates[0] + first.l, t[0])
        r.gate(kind, second.gates[0], second.gates[0] + second.l, t[3])
    bridge = (template.VDD_Y - template.RAIL_WIDTH // 2 - rules.nm("M1.e") - rules.nm("M1.a"), template.VDD_Y - template.RAIL_WIDTH // 2 - rules.nm("M1.e"))
    r.strip("nmos", t[0], width("MN12"), low=template.VSS_Y)
    r.strip("pmos", t[0], width("MP12"), high=bridge[1])
    r.link(t[0], n_pad0, p_pad1)
    r.via(t[0], y["p_gate"])
    r.strip("nmos", t[1], width("MN12"), high=bridge[1])
    r.via(t[1], y["n_gate"])
    d.rect("Metal1", t[0] - HALF, bridge[0], t[1] + HALF, bridge[1])
    r.strip("nmos", t[2], width("MN11"), low=template.VSS_Y)
    r.strip("pmos", t[2], width("MP11"), high=template.VDD_Y)
    r.link(t[3], n_pad0, y["p_strip"] + VIA_REACH)
    r.via(t[3], y["p_strip"])

    # Draw the tail switches MN35 and MN34
    # Keep MN34 on its own Activ, because a shared strip would put MN35's end cap beside MN34's wider Activ
    separate = r.rules.nm("Act.b") + 2 * r.offset
    u0 = t[3] + logic
    u1 = u0 + r.pitch("MN35")
    drain = u1 + separate
    u2 = drain + r.pitch("MN34")
    mn35, mn34 = r.device("MN35", u0), r.device("MN34", drain)
    r.gate("nmos", *r.fingers(mn35), u0)
    r.gate("nmos", *r.fingers(mn34), drain)
    r.strip("nmos", u0, width("MN35"), low=template.VSS_Y)
    r.link(u0, n_pad0, p_pad1)
    r.via(u0, y["p_gate"])
    r.strip("nmos", u1, width("MN35"), low=y["n_high"] - VIA_REACH, high=p_pad1)
    r.via(u1, y["p_gate"])
    r.via(u1, y["n_high"])
    r.strip("nmos", drain, width("MN34"))
    r.via(drain, y["n_high"])
    geometry.track(d, y["n_high"], u1, drain)

    # Contact MN34's gate over its drain, since its source rises to the VBIAS landing
    r.link(drain, n_pad0, n_pad0 + 430)
    r.via(drain, y["n_gate"])

    # Stack VBIAS from the MN34 source onto its Metal3 pin; the Metal2 landing reaches right for Mn.d
    r.strip("nmos", u2, width("MN34"), high=template.VBIAS_Y + VIA_REACH)
    r.cut("Via1", u2, template.VBIAS_Y)
    d.rect("Metal2", u2 - M2_HALF, template.VBIAS_Y - VIA_REACH, u2 + 575, template.VBIAS_Y + VIA_REACH)
    r.via2(u2, template.VBIAS_Y)

    # Draw the tail MN4, VSS on its even strips and NTAIL on its odd ones
    v0 = u2 + separate
    mn4 = r.device("MN4", v0)
    v1 = mn4.strips[1]
    r.gate("nmos", *r.fingers(mn4), v1)
    for n, x in enumerate(mn4.strips[:-1]):
        if n % 2:
            r.strip("nmos", x, width("MN4"), low=y["n_low"] - VIA_REACH)
            r.via(x, y["n_low"])
        else:
            r.strip("nmos", x, width("MN4"), low=template.VSS_Y)
    r.link(v1, n_pad0, p_pad1)
    r.via(v1, y["p_gate"])

    # Draw the pair, MN0 on the VREF side and MN5 on the IN side, on MN4's last NTAIL strip
    p0 = mn4.strips[-1]
    mn0 = r.device("MN0", p0)
    mn5 = r.device("MN5", mn0.strips[-1])
    p = mn0.strips + mn5.strips[1:]
    for n, x in enumerate(p):
        if n % 2 == 0:
            r.strip("nmos", x, width("MN0"), low=y["n_low"] - VIA_REACH)
            r.via(x, y["n_low"])
        else:
            r.strip("nmos", x, width("MN0"))
            r.via(x, y["n_high"])
    last_nd, first_nout = p[5], p[7]

    # Draw the helper MN15 past the pair, its source on ENB
    helper = p[-1] + separate
    mn15 = r.device("MN15", helper)
    r.strip("nmos", helper, width("MN15"), low=y["n_high"] - VIA_REACH)
    r.via(helper, y["n_high"])
    helper_source = mn15.strips[-1]
    r.strip("nmos", helper_source, width("MN15"), high=y["p_strip"] + VIA_REACH)
    r.via(helper_source, y["p_strip"])

    # Draw the mirror over the pair's inner drains, the diode MP1 contacted on its drain
    mirror = r.pitch("MP1")
    mp1 = r.device("MP1", last_nd - mirror)
    mp2 = r.device("MP2", first_nout - mirror)
    r.gate("pmos", mp1.gates[0], mp2.gates[-1] + mp2.l, last_nd)
    r.column(last_nd, width("MN0"), width("MP1"))
    r.column(first_nout, width("MN5"), width("MP2"))
    for x in (last_nd - mirror, last_nd + mirror):
        r.strip("pmos", x, width("MP1"), high=template.VDD_Y)
    for x in (first_nout - mirror, first_nout + mirror):
        r.strip("pmos", x, width("MP2"), high=template.VDD_Y)

    # Draw MP6 left of MP1, its gate contact under its source
    q0 = mp1.strips[0] - separate - logic
    q1 = q0 + logic
    mp6 = r.device("MP6", q0)
    r.gate("pmos", *r.fingers(mp6), q0)
    r.strip("pmos", q0, width("MP6"), high=template.VDD_Y)
    r.strip("pmos", q1, width("MP6"), low=y["n_gate"] - VIA_REACH)
    r.via(q1, y["n_gate"])
    r.link(q0, 1890 - VIA_REACH, p_pad1)
    r.via(q0, 1890, left=580)
    r.via2(q0, 1890)

    # Contact each gate row of the pair on a vertical track with free pmos band above it
    pitch_x = template.TRACK_X_PITCH
    on_track = lambda x: template.TRACK_X0 + pitch_x * -(-(x - template.TRACK_X0) // pitch_x)
    left = on_track(p[2])
    right = on_track(mp2.strips[-1] + 2 * HALF + rules.nm("M1.b"))
    r.gate("nmos", *r.fingers(mn0), left)
    r.gate("nmos", mn5.gates[0], mn15.gates[0] + mn15.l, right)

    # Bring VREF up to its Metal3 pin and IN out on a Metal1 pin
    r.bias_stack(left, template.VREF_Y)
    r.input_pin("IN", right)

    # Join the pair's drains and tails
    geometry.track(d, y["n_high"], p[1], last_nd)
    geometry.track(d, y["n_high"], first_nout, helper)
    geometry.track(d, y["n_low"], mn4.strips[1], p[-1])

    # Draw the sharpening inverter, its gate contact over its source
    o1 = helper_source + separate + r.pitch("MN8")
    h1 = o1 - r.pitch("MN8")
    mn8, mp8 = r.device("MN8", o1 - r.pitch("MN8")), r.device("MP8", o1 - r.pitch("MP8"))
    r.head(h1, mn8, mp8)
    r.strip("nmos", mn8.strips[0], width("MN8"), low=template.VSS_Y)
    for x in (mp8.strips[0], mp8.strips[2]):
        r.strip("pmos", x, width("MP8"), high=template.VDD_Y)
    r.column(o1, width("MN8"), width("MP8"))

    # Carry NOUT from MP6 past the mirror to the sharpening inverter
    r.via(first_nout, y["n_gate"])
    r.via(h1, y["n_gate"])
    geometry.track(d, y["n_gate"], q1, h1)

    # Draw the second inverter and the driver, each gate contact joined to the drains before it
    o2, mn14, mp14 = r.stage("MN14", "MP14", mp8, o1)
    r.column(o2, width("MN14"), width("MP14"))
    m, mn13, mp13 = r.stage("MN13", "MP13", mp14, o2)

    # Join Y's two pmos drains under the driver's sources and put the pin on the join
    # The join carries the pin because it crosses vertical tracks, and the driver's drain column lies between two.
    r.column(m, width("MN13"), width("MP13"))
    r.strip("pmos", mp13.strips[3], width("MP13"), low=p_pad0)
    d.pin("Y", "Metal1", (m - HALF, p_pad0, mp13.strips[3] + HALF, p_pad1), direction=DIRECTIONS["Y"])

    # Run the long nets on Metal2 and EN on Metal3
    geometry.track(d, y["p_strip"], s[0], helper_source)
    geometry.track(d, y["p_gate"], s[2], u0)
    geometry.track(d, y["n_gate"], s[4], drain)
    geometry.track(d, y["p_gate"], u1, v1)
    d.rect("Metal3", x_en - VIA_REACH, 1890 - M2_HALF, q0 + VIA_REACH, 1890 + M2_HALF)

    # Close the cell on the template
    d.width = geometry.snap_up(mp13.right + rules.nm("Act.b"), template.SITE_WIDTH)
    d.pin("EN", "Metal1", (x_en - HALF, 500, x_en + HALF, 3300), direction="INPUT")
    geometry.bias_track(d, "VBIAS", template.VBIAS_Y)
    geometry.bias_track(d, "VREF", template.VREF_Y)
    geometry.nwell(d)
    geometry.psd_band(d)
    geometry.rails(d)
    d.boundary()
    return d
