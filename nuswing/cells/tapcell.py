"""TAPCELL generator"""

from .. import geometry, template

SITES = 2


def draw(rules):
    d = geometry.Drawing("TAPCELL", rules, width=SITES * template.SITE_WIDTH)
    d.boundary()
    geometry.nwell(d)

    # Keep the ptap's pSD clear of a neighbour's N+Activ (pSD.d) and the ties clear of its Activ (Act.b)
    inset = side_inset(rules)
    geometry.tie(d, "ptap", inset + rules.nm("pSD.c1"), d.width - inset - rules.nm("pSD.c1"), template.VSS_Y)
    geometry.tie(d, "ntap", inset + rules.nm("pSD.c1"), d.width - inset - rules.nm("pSD.c1"), template.VDD_Y)
    geometry.rails(d)
    return d


def side_inset(rules):
    """How far the ptap's pSD stays inside the cell, given that row cells keep Activ half of Act.b from their sides."""
    return max(rules.nm("pSD.d") - activ_inset(rules), 0)


def activ_inset(rules):
    return geometry.snap_up(rules.nm("Act.b") / 2, rules.nm("grid") * 2)


LEF_CLASS = "CORE WELLTAP"
