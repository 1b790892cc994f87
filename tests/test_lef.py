# LEF against the GDS of every cell

import gdstk
import pytest

from conftest import CELL_NAMES, ROOT
from nuswing import geometry, lef

METAL = {name: geometry.LAYERS[name][0] for name in lef.METAL_LAYERS}
BOUNDARY = geometry.LAYERS["prBoundary"]

# Metal layers of the kit above those that the cells draw
UPPER_METAL = {"Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}


class LefError(ValueError):
    pass


def nm(text):
    try:
        return round(float(text) * 1000)
    except ValueError:
        raise LefError(f"{text!r} is not a number") from None


def parse_macro(text):
    """The one MACRO of a cell LEF: name, size, pins with their rectangles per layer, and OBS rectangles."""
    macro, section, layer, pin = None, None, None, None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.replace(";", " ; ").split()
        if not words or words[0].startswith("#"):
            continue
        where = f"line {number}: {line.strip()}"
        head = words[0]
        if head in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR") and macro is None:
            continue
        if head == "MACRO" and macro is None and len(words) == 2:
            macro = {"name": words[1], "size": None, "pins": {}, "obs": {}, "site": None}
        elif macro is None:
            raise LefError(f"{where}: outside a MACRO")
        elif head in ("CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "DIRECTION", "USE", "SHAPE") and words[-1] == ";":
            if head == "ORIGIN" and [nm(value) for value in words[1:3]] != [0, 0]:
                raise LefError(f"{where}: the origin is not 0 0")
        elif head == "SITE" and len(words) == 3:
            macro["site"] = words[1]
        elif head == "SIZE" and len(words) == 5 and words[2] == "BY":
            macro["size"] = (nm(words[1]), nm(words[3]))
        elif head == "PIN" and len(words) == 2 and section is None:
            pin, section = words[1], "pin"
            macro["pins"][pin] = {}
        elif head == "PORT" and section == "pin":
            section = "port"
        elif head == "OBS" and section is None:
            section = "obs"
        elif head == "LAYER" and section in ("port", "obs") and len(words) == 3:
            layer = words[1]
        elif head == "RECT" and section in ("port", "obs") and layer and len(words) == 6 and words[5] == ";":
            rect = tuple(nm(value) for value in words[1:5])
            shapes = macro["pins"][pin] if section == "port" else macro["obs"]
            shapes.setdefault(layer, []).append(rect)
        elif head == "END" and len(words) == 1 and section in ("port", "obs"):
            section, layer = ("pin" if section == "port" else None), None
        elif head == "END" and len(words) == 2 and section == "pin" and words[1] == pin:
            section, pin = None, None
        elif head == "END" and len(words) == 2 and section is None and words[1] == macro["name"]:
            section = "done"
        elif head == "END" and words[1:] == ["LIBRARY"] and section == "done":
            return macro
        else:
            raise LefError(f"{where}: not understood")
    raise LefError("the LEF ends before END LIBRARY")


def rectangles(rects):
    return [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in rects]


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def differ(first, second):
    """Area in nm2 covered by one set of polygons and not by the other."""
    if not first or not second:
        return area(first) + area(second)
    return area(gdstk.boolean(first, second, "xor"))


def read_gds(path, name):
    """Polygons in nm per (layer, datatype), and labels per layer, of one cell."""
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    if name not in cells:
        raise LefError(f"{path} holds no cell {name}")
    shapes, labels = {}, {}
    for polygon in cells[name].get_polygons():
        polygon.scale(1000)
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    for label in cells[name].get_labels():
        labels.setdefault(label.layer, []).append((label.text, tuple(1000 * value for value in label.origin)))
    return shapes, labels


def boundary_size(shapes):
    polygons = shapes.get(BOUNDARY, [])
    if len(polygons) != 1:
        raise LefError(f"{len(polygons)} prBoundary shapes, not one")
    (x0, y0), (x1, y1) = polygons[0].bounding_box()
    if (round(x0), round(y0)) != (0, 0):
        raise LefError(f"prBoundary starts at ({x0}, {y0}), not at the origin")
    return round(x1), round(y1)


def pin_shapes(shapes, labels):
    """Pin polygons of the GDS per net and layer, named by the label that lies on each."""
    nets = {}
    for layer, number in METAL.items():
        for polygon in shapes.get((number, geometry.PIN_TYPE), []):
            names = {text for text, point in labels.get(number, []) if polygon.contain(point)}
            if len(names) != 1:
                raise LefError(f"a {layer} pin shape at {polygon.bounding_box()} carries labels {sorted(names)}")
            nets.setdefault(names.pop(), {}).setdefault(layer, []).append(polygon)
    return nets


def mismatches(macro, shapes, labels):
    """Every way in which a parsed LEF macro differs from the GDS of its cell."""
    problems = []
    size = boundary_size(shapes)
    if macro["size"] != size:
        problems.append(f"SIZE {macro['size']} is not the prBoundary {size}")
    gds_pins = pin_shapes(shapes, labels)
    if set(macro["pins"]) != set(gds_pins):
        problems.append(f"LEF pins {sorted(macro['pins'])} are not the GDS pins {sorted(gds_pins)}")

    # Compare each pin's rectangles on each layer
    for net in sorted(set(macro["pins"]) & set(gds_pins)):
        for layer in sorted(set(macro["pins"][net]) | set(gds_pins[net])):
            if layer not in METAL:
                problems.append(f"pin {net} is on {layer}, which the cells do not draw")
                continue
            if excess := differ(rectangles(macro["pins"][net].get(layer, [])), gds_pins[net].get(layer, [])):
                problems.append(f"pin {net} on {layer} differs from the GDS by {excess:.0f} nm2")

    # Compare all metal under PIN and OBS
    for layer, number in METAL.items():
        lef_rects = [rect for pin in macro["pins"].values() for rect in pin.get(layer, [])] + macro["obs"].get(layer, [])
        drawn = shapes.get((number, 0), []) + shapes.get((number, geometry.PIN_TYPE), [])
        if excess := differ(rectangles(lef_rects), drawn):
            problems.append(f"PIN and OBS on {layer} differ from the GDS metal by {excess:.0f} nm2")
    if unknown := set(macro["obs"]) - set(METAL):
        problems.append(f"OBS on layers {sorted(unknown)}, which the cells do not draw")
    for layer, number in UPPER_METAL.items():
        if any(key[0] == number for key in shapes):
            problems.append(f"the GDS draws {layer}, which the LEF does not carry")
    return problems


def built(fresh_build, cell):
    out = fresh_build(cell)
    return parse_macro((out / "lef" / f"{cell}.lef").read_text()), read_gds(out / "gds" / f"{cell}.gds", cell)


# Every cell

@pytest.mark.parametrize("cell", CELL_NAMES)
def test_lef_is_true_to_the_gds(fresh_build, cell):
    macro, (shapes, labels) = built(fresh_build, cell)
    assert macro["name"] == cell
    assert macro["site"] == "NuswingSite"
    assert mismatches(macro, shapes, labels) == []


@pytest.mark.parametrize("cell", CELL_NAMES)
def test_committed_lef_equals_a_fresh_build(fresh_build, cell):
    committed = ROOT / "lef" / f"{cell}.lef"
    assert committed.is_file(), f"{committed.relative_to(ROOT)} is missing; run make lef"
    assert committed.read_text() == (fresh_build(cell) / "lef" / f"{cell}.lef").read_text(), "run make lef"


def test_committed_site_equals_a_fresh_build():
    committed = ROOT / "lef" / "nuswing_site.lef"
    assert committed.is_file(), "lef/nuswing_site.lef is missing; run make lef"
    assert committed.read_text() == lef.site()


def test_every_committed_lef_has_a_generator():
    names = {path.stem for path in (ROOT / "lef").glob("*.lef")}
    assert names, "lef/ holds no LEF; run make lef"
    assert names - {"nuswing_site"} <= set(CELL_NAMES)


def test_site_is_the_template():
    assert "SIZE 0.480 BY 3.780 ;" in lef.site()
    assert "SITE NuswingSite" in lef.site()


# Cases one grid step past each limit

@pytest.fixture
def tapcell(fresh_build):
    out = fresh_build("TAPCELL")
    return (out / "lef" / "TAPCELL.lef").read_text(), read_gds(out / "gds" / "TAPCELL.gds", "TAPCELL")


def first_rect(text):
    return next(line for line in text.splitlines() if line.strip().startswith("RECT"))


def test_fresh_tapcell_matches(tapcell):
    text, (shapes, labels) = tapcell
    assert mismatches(parse_macro(text), shapes, labels) == []


def test_size_one_step_wide_is_refused(tapcell):
    text, (shapes, labels) = tapcell
    width = parse_macro(text)["size"][0]
    wide = text.replace(f"SIZE {width / 1000:.3f} BY", f"SIZE {(width + 5) / 1000:.3f} BY")
    assert any("SIZE" in problem for problem in mismatches(parse_macro(wide), shapes, labels))


def test_rect_one_step_short_is_refused(tapcell):
    text, (shapes, labels) = tapcell
    line = first_rect(text)
    x0, y0, x1, y1 = (float(value) for value in line.split()[1:5])
    short = text.replace(line, line.replace(f"{x1:.3f} {y1:.3f}", f"{x1 - 0.005:.3f} {y1:.3f}"), 1)
    assert short != text
    problems = mismatches(parse_macro(short), shapes, labels)
    assert any("Metal1" in problem for problem in problems)


def test_obs_over_no_metal_is_refused(tapcell):
    text, (shapes, labels) = tapcell
    extra = text.replace("END TAPCELL", "  OBS\n    LAYER Metal2 ;\n      RECT 0.200 1.000 0.400 1.200 ;\n  END\nEND TAPCELL")
    assert any("Metal2" in problem for problem in mismatches(parse_macro(extra), shapes, labels))


def test_missing_pin_is_refused(tapcell):
    text, (shapes, labels) = tapcell
    macro = parse_macro(text)
    del macro["pins"]["VSS"]
    assert any("pins" in problem for problem in mismatches(macro, shapes, labels))


def test_gds_without_the_cell_is_refused(fresh_build):
    with pytest.raises(LefError, match="no cell"):
        read_gds(fresh_build("TAPCELL") / "gds" / "TAPCELL.gds", "NOCELL")


def test_gds_without_boundary_is_refused(tapcell):
    _, (shapes, _) = tapcell
    with pytest.raises(LefError, match="prBoundary"):
        boundary_size({key: value for key, value in shapes.items() if key != BOUNDARY})


def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(OSError):
        read_gds(tmp_path / "none.gds", "TAPCELL")


@pytest.mark.parametrize("change", [("RECT", "RECT 0.000"), ("SIZE", "SIZE x"), ("END LIBRARY", "")])
def test_garbled_lef_is_refused(tapcell, change):
    text, _ = tapcell
    old, new = change
    with pytest.raises(LefError):
        parse_macro(text.replace(old, new, 1) if new else text.replace(old, ""))
