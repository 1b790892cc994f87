"""BIASGEN generator"""

from .. import geometry, template
from . import tapcell

# Device sizes in nm, equal to cells/BIASGEN.cdl: kind, total W, L, fingers
DEVICES = {
    "MP0": ("pmos", 2200, 2000, 2),
    "MN0": ("nmos", 4800, 500, 6),
    "MN4": ("nmos", 5700, 500, 6),
    "MN9": ("nmos", 7200, 1900, 8),
}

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


def runs(points, cuts):
    """Split sorted points into runs that no cut falls inside."""
    groups = [[]]
    for x in sorted(points):
        if groups[-1] and any(groups[-1][-1] < cut < x for cut in cuts):
            groups.append([])
        groups[-1].append(x)
    return groups


def draw(rules):
    _, nmos_top, pmos_bottom, pmos_top, psd = bands(rules)
    via_half = rules.nm("V1.a") // 2
    act_space = rules.nm("Act.b")
    side = tapcell.activ_inset(rules)

    # Place gate Conts just past the Activ and keep strips clear of their Metal1
    nmos_gate_y = nmos_top + rules.nm("Cnt.e") + rules.nm("Cnt.a") // 2
    pmos_gate_y = pmos_bottom - rules.nm("Cnt.e") - rules.nm("Cnt.a") // 2
    strip_top = nmos_gate_y - via_half - rules.nm("V1.c") - rules.nm("M1.b")

    # Check that the inner Metal2 tracks land on the NMOS strips
    low_y, high_y = template.METAL2_TRACKS["n_low"], template.METAL2_TRACKS["n_high"]
    if low_y - via_half - rules.nm("V1.c1") < template.NMOS_STRIP_LOWEST or high_y + via_half + rules.nm("V1.c1") > strip_top:
        raise ValueError("BIASGEN: the NMOS Metal2 tracks do not fit on the strips")

    # Size the cell from the NMOS row
    widths = {name: geometry.mos_width(rules, size(name)[1], size(name)[2]) for name in DEVICES}
    row = widths["MN0"] + act_space + widths["MN4"] + act_space + widths["MN9"]
    width = geometry.snap_up(row + 2 * side, template.SITE_WIDTH)
    d = geometry.Drawing("BIASGEN", rules, width=width)
    d.boundary()
    geometry.nwell(d)

    geometry.psd_band(d)
    if psd[0] < template.PSD_BOTTOM or psd[1] > template.PSD_TOP:
        raise ValueError(f"BIASGEN: MP0 needs pSD from {psd[0]} to {psd[1]} nm, outside the template's band")

    # Place the NMOS row
    # Draw the fingers without a GatPoly bar, which would meet the MP0 gates, and contact each finger on its own tab.
    def nmos(name, x0):
        w, l, fingers = size(name)
        return geometry.mos(d, "nmos", x0, w, l, fingers, bar=False, bottom=nmos_top - w)

    mn0 = nmos("MN0", geometry.snap((width - row) / 2))
    mn4 = nmos("MN4", mn0.right + act_space)
    mn9 = nmos("MN9", mn4.right + act_space)
    if mn0.activ[0] < side or width - mn9.right < side:
        raise ValueError("BIASGEN: NMOS row is too close to the cell sides")

    # Place MP0 over MN9 with its first gate centred on the second MN9 strip
    w, l, fingers = size("MP0")
    mp0 = geometry.mos(d, "pmos", mn9.strips[1] - geometry.end_diffusion(rules) - l // 2, w, l, fingers, bar=False, bottom=pmos_top - w)
    if mp0.activ[0] < PMOS_SIDE_INSET or width - mp0.right < PMOS_SIDE_INSET:
        raise ValueError("BIASGEN: MP0 is too close to the cell sides")
    vbias_x = mp0.strips[1]

    # Wire MN0 sources and drains
    ntail, drains = [], []
    for n, x in enumerate(mn0.strips):
        geometry.strip(d, mn0, n, low=template.NMOS_STRIP_LOWEST, high=strip_top)
        geometry.via1(d, x, low_y if n % 2 == 0 else high_y)
        (ntail if n % 2 == 0 else drains).append(x)

    # Wire MN4 and MN9 strips
    for n, x in enumerate(mn4.strips):
        if n % 2:
            geometry.strip(d, mn4, n, low=template.NMOS_STRIP_LOWEST, high=strip_top)
            geometry.via1(d, x, low_y)
            ntail.append(x)
        else:
            geometry.strip(d, mn4, n, low=template.VSS_Y, high=strip_top)
    for n in range(len(mn9.strips)):
        geometry.strip(d, mn9, n, low=template.VSS_Y, high=strip_top)

    # Run NTAIL and the MN0 drains on Metal2
    geometry.track(d, low_y, ntail[0], ntail[-1])
    geometry.track(d, high_y, drains[0], drains[-1])

    # Contact every gate finger
    # The MN9 finger under the MP0 drain takes its tab there, where the MP0 drain drop can pick it up.
    ground_tabs = [mp0.gate_centre(n) for n in range(mp0.fingers)]
    for x in ground_tabs:
        tab(d, mp0, x, pmos_gate_y)
    vbias_tabs = []
    for device in (mn0, mn4, mn9):
        for n in range(device.fingers):
            if device is mn9 and device.gates[n] < vbias_x < device.gates[n] + device.l:
                x = vbias_x
            else:
                x = tab_place(rules, device, n, ground_tabs)
            tab(d, device, x, nmos_gate_y)
            if device is not mn0:
                vbias_tabs.append(x)
    check_tabs(rules, vbias_tabs, ground_tabs)

    # Bias pins
    geometry.bias_track(d, "VBIAS", template.VBIAS_Y)
    geometry.bias_track(d, "VREF", template.VREF_Y)

    # Take the MN0 gates to VREF
    gate_line(d, mn0.gate_centre(0), mn0.gate_centre(mn0.fingers - 1), nmos_gate_y)
    x = mn0.gate_centre(0)
    geometry.via1(d, x, nmos_gate_y, metal1_vertical=False, metal2_horizontal=True)
    geometry.wire(d, "Metal2", x, nmos_gate_y, x, template.VREF_Y)
    geometry.via2(d, x, template.VREF_Y)

    # Lift the MN0 drains to VBIAS
    geometry.wire(d, "Metal2", drains[-1], high_y, drains[-1], template.VBIAS_Y)
    geometry.via2(d, drains[-1], template.VBIAS_Y)

    # Ground each MP0 gate through the MN9 source strip below it
    # The MP0 and MN9 gate Conts face each other closer than M1.b, so their Metal1 must not overlap in x.
    ground_pads = []
    for x in ground_tabs:
        strip = min(mn9.strips, key=lambda s: abs(s - x))
        ground_pads.append(gate_line(d, min(x, strip), max(x, strip), pmos_gate_y))
        geometry.via1(d, strip, pmos_gate_y, metal1_vertical=False, metal2_horizontal=False)
        geometry.via1(d, strip, high_y, metal2_horizontal=False)
        geometry.wire(d, "Metal2", strip, high_y, strip, pmos_gate_y)

    # Join the MN4 and MN9 gates in runs between the MP0 gate pads
    space = rules.nm("M1.b")
    cuts = [edge for x0, _, x1, _ in ground_pads for edge in (x0 - space, x1 + space)]
    for group in runs(vbias_tabs, cuts):
        line = gate_line(d, group[0], group[-1], nmos_gate_y)
        if any(x0 - space < line[2] and line[0] < x1 + space for x0, _, x1, _ in ground_pads):
            raise ValueError("BIASGEN: an MN9 gate line runs under an MP0 gate pad")
        x = vbias_x if group[0] <= vbias_x <= group[-1] else group[0]
        geometry.via1(d, x, nmos_gate_y, metal1_vertical=False, metal2_horizontal=False)
        if x != vbias_x:
            geometry.track(d, template.VBIAS_Y, x, x)
            geometry.via2(d, x, template.VBIAS_Y, metal2_horizontal=True)

    # Drop the MP0 drain onto VBIAS
    geometry.strip(d, mp0, 1, high=template.PMOS_STRIP_HIGHEST)
    drain_via_y = template.METAL2_TRACKS["p_low"]
    geometry.via1(d, vbias_x, drain_via_y, metal2_horizontal=False)
    geometry.wire(d, "Metal2", vbias_x, template.VBIAS_Y, vbias_x, drain_via_y)
    geometry.via2(d, vbias_x, template.VBIAS_Y)

    # Tie the MP0 sources to VDD
    for n in (0, len(mp0.strips) - 1):
        geometry.strip(d, mp0, n, high=template.VDD_Y)

    geometry.rails(d)
    return d


def tab_reach(rules):
    return rules.nm("Cnt.a") + 2 * rules.nm("Cnt.d") + rules.nm("Gat.b")


def tab_place(rules, device, n, pmos_tabs):
    """The centre of finger n if it clears the PMOS tabs, else whichever end of the finger does."""
    half = rules.nm("Cnt.a") // 2 + rules.nm("Cnt.d")
    left, right = device.gates[n] + half, device.gates[n] + device.l - half
    places = [device.gate_centre(n)] + ([left, right] if left < right else [])
    for x in places:
        if all(abs(x - xp) >= tab_reach(rules) for xp in pmos_tabs):
            return x
    return places[0]


def check_tabs(rules, nmos_tabs, pmos_tabs):
    """Refuse an NMOS and a PMOS gate tab that face each other closer than Gat.b."""
    for xn in nmos_tabs:
        for xp in pmos_tabs:
            if abs(xn - xp) < tab_reach(rules):
                raise ValueError(f"BIASGEN: NMOS gate tab at {xn} nm faces the PMOS gate tab at {xp} nm")


LEF_CLASS = "CORE"
