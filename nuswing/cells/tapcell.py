"""TAPCELL generator"""

from .. import geometry, template

SITES = 2


def draw(rules):
    d = geometry.Drawing("TAPCELL", rules, width=SITES * template.SITE_WIDTH)
    d.boundary()
    geometry.nwell(d)

    # Keep the ptap's pSD clear of a neighbour's N+Activ and of another tap's pSD
    inset = side_inset(rules)
    geometry.tie(d, "ptap", inset + rules.nm("pSD.c1"), d.width - inset - rules.nm("pSD.c1"), template.VSS_Y)
    geometry.tie(d, "ntap", inset + rules.nm("pSD.c1"), d.width - inset - rules.nm("pSD.c1"), template.VDD_Y)
    geometry.rails(d)
    return d


def side_inset(rules):
    """How far the ptap's pSD stays inside the cell: clear of a neighbour's N+Activ, and half of pSD.b from a neighbouring tap."""
    half_space = geometry.snap_up(rules.nm("pSD.b") / 2, rules.nm("grid"))
    return max(rules.nm("pSD.d") - activ_inset(rules), half_space)


def activ_inset(rules):
    return geometry.snap_up(rules.nm("Act.b") / 2, rules.nm("grid") * 2)


LEF_CLASS = "CORE WELLTAP"
