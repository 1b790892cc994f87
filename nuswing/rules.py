"""Rule table loader"""

import math
import tomllib
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "rules" / "sg13g2.toml"

# Entries that the generators read
NAMES = (
    "grid",
    "NW.c", "NW.d", "NW.e", "NW.f",
    "Act.a", "Act.b", "Act.c", "Act.d",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.i", "pSD.j", "pSD.k",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "M1.e",
    "Mn.a", "Mn.b", "Mn.c", "Mn.c1", "Mn.d",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "Vn.a", "Vn.b", "Vn.c", "Vn.c1",
    "LU.a", "LU.b", "LU.d", "LU.d1",
)
GRID_NM = 5
FIELDS = {"section", "value", "about", "unit"}


class RulesError(ValueError):
    pass


class Rules:
    def __init__(self, entries):
        self.entries = entries

    def __getitem__(self, name):
        return self.entries[name]["value"]

    def nm(self, name):
        """The value in integer nanometres."""
        return round(self[name] * 1000)

    def section(self, name):
        return self.entries[name]["section"]


def check_entry(name, entry):
    if not isinstance(entry, dict):
        raise RulesError(f"rule table: entry {name} is not a table")
    if unknown := set(entry) - FIELDS:
        raise RulesError(f"rule table: entry {name} has unknown fields {', '.join(sorted(unknown))}")
    if not isinstance(entry.get("section"), str) or not entry["section"]:
        raise RulesError(f"rule table: entry {name} names no section of the layout rules")
    value = entry.get("value")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RulesError(f"rule table: entry {name} has a value that is not a number: {value!r}")
    if value < 0:
        raise RulesError(f"rule table: entry {name} is negative: {value}")
    unit = entry.get("unit", "um")
    if unit not in ("um", "um2"):
        raise RulesError(f"rule table: entry {name} has unit {unit!r}, not um or um2")

    # Check lengths against the drawing grid; areas are not lengths.
    if unit == "um" and name != "grid":
        steps = value * 1000 / GRID_NM
        if abs(steps - round(steps)) > 1e-6:
            raise RulesError(f"rule table: entry {name} = {value} um is off the {GRID_NM} nm grid")


def load(path=TABLE):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RulesError(f"rule table {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise RulesError(f"rule table {path} can't be read: {error}") from None

    if unknown := sorted(set(table) - set(NAMES)):
        raise RulesError(f"rule table: unknown entry {', '.join(unknown)}")
    if missing := [name for name in NAMES if name not in table]:
        raise RulesError(f"rule table: missing entry {', '.join(missing)}")
    for name in NAMES:
        check_entry(name, table[name])
    if round(table["grid"]["value"] * 1000, 6) != GRID_NM:
        raise RulesError(f"rule table: entry grid is {table['grid']['value']} um, not the kit's {GRID_NM} nm")
    return Rules(table)
