# Shared test fixtures

import functools
import math
from pathlib import Path

import pytest

from nuswing import build, rules
from nuswing.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL_NAMES = list(CELLS)


@pytest.fixture(scope="session")
def table():
    return rules.load()


@functools.cache
def drawing(name):
    """One cell drawn from the committed rule table, drawn once per session."""
    return CELLS[name].draw(rules.load())


@pytest.fixture(scope="session")
def fresh_build(tmp_path_factory):
    """Build one cell's GDS and LEF into a scratch folder on first use; returns that folder."""
    out = tmp_path_factory.mktemp("build")
    built = set()

    def build_cell(name):
        if name not in built:
            assert build.main([name, "--out", str(out)]) == 0, f"python -m nuswing.build {name} failed"
            built.add(name)
        return out

    return build_cell


# Rectangle geometry in integer nm

def margins(inner, outer):
    """Left, bottom, right and top margin of inner within outer."""
    return (inner[0] - outer[0], inner[1] - outer[1], outer[2] - inner[2], outer[3] - inner[3])


def enclosure_problem(inner, outer, side, end):
    """Why outer fails to enclose inner by side on every edge and by end on two opposite edges, or None."""
    left, bottom, right, top = margins(inner, outer)
    if min(left, bottom, right, top) < side:
        return f"{outer} encloses {inner} by {min(left, bottom, right, top)} nm, under {side} nm"
    if min(left, right) < end and min(bottom, top) < end:
        return f"{outer} gives {inner} no end cap of {end} nm on two opposite edges (margins {left}, {bottom}, {right}, {top})"
    return None


def enclosed(inner, outers, side, end):
    """True when one of the outer rectangles encloses inner by the rule."""
    return any(enclosure_problem(inner, outer, side, end) is None for outer in outers)


def space(a, b):
    """Euclidean space between two rectangles; 0 where they touch or overlap."""
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return math.hypot(dx, dy)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def inside(inner, outer):
    return min(margins(inner, outer)) >= 0
