"""TAPCELL generator"""

from .. import geometry, template

SITES = 2


def draw(rules):
    d = geometry.Drawing("TAPCELL", rules, width=SITES * template.SITE_WIDTH)
    d.boundary()
    geometry.nwell(d)

    # Run both ties to the cell sides, as the kit's rail ties do
    geometry.tie(d, "ptap", 0, d.width, template.VSS_Y)
    geometry.tie(d, "ntap", 0, d.width, template.VDD_Y)
    geometry.rails(d)
    return d


def activ_inset(rules):
    return geometry.snap_up(rules.nm("Act.b") / 2, rules.nm("grid") * 2)


LEF_CLASS = "CORE WELLTAP"
