# Bench decks on stand-in cells

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STANDINS = ROOT / "tests" / "cases" / "benches"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DeckError(RuntimeError):
    pass


def body(deck):
    """The deck without its title line, as signoff places it under its own header."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DeckError(f"{deck} has no title line")
    return "\n".join(lines[1:]) + "\n"


def figures(text):
    """Every 'name = number' line that ngspice printed; the last value of a name wins."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return values


def run(deck, cells, folder, vdd=1.2, temp=27, params=None, edit=None):
    """Run a bench deck under ngspice on stand-in cells, with the header that signoff writes.

    cells is the text of the stand-in subcircuits, or a file name under tests/cases/benches.
    edit, if given, maps the deck body to a changed one, as a test of the deck's own logic.
    Returns the printed figures; raises DeckError when ngspice fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(cells, str) and "\n" not in cells:
        cells = (STANDINS / cells).read_text()
    text = body(deck)
    if edit is not None:
        text = edit(text)
    extra = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(f"* stand-in run\n.temp {temp}\n.param vdd={vdd}\n{extra}.include cells.spice\n{text}")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise DeckError("ngspice is not installed") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    # Leave failed measures to the figures, because a bench expects some of them to miss
    trouble = [line for line in log.splitlines()
               if re.search(r"^\s*(error|fatal)\b|could not find|unknown subckt", line, re.IGNORECASE) and "measure" not in line]
    if result.returncode != 0 or trouble:
        raise DeckError(f"ngspice failed on {deck} in {folder}: {'; '.join(trouble[:3]) or result.returncode}")
    return figures(log)


# Rows of the specification

LIMITS = ROOT / "signoff" / "nuswing.limits.toml"


def rows():
    return tomllib.loads(LIMITS.read_text())["spec"]


def row_named(name):
    return next(row for row in rows() if row["name"] == name)


def row_reading(figure):
    """The one row that reads BENCH.NAME."""
    found = [row for row in rows() if row.get("figure") == figure]
    assert len(found) == 1, f"the specification reads {figure} in {len(found)} rows"
    return found[0]


def within(value, row):
    return row.get("min", float("-inf")) <= value <= row.get("max", float("inf"))


# Deck text

def failed_measures(log):
    """The names of the measures that failed, read as signoff reads them."""
    pattern = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
    return {(match[1] or match[2]).lower() for match in map(pattern.match, log.splitlines()) if match}


def deck_lines(deck):
    """The element lines of a deck, split into words."""
    return [line.split() for line in Path(deck).read_text().splitlines() if line and line[0] not in "*.+"]


def circuit(deck):
    """Sources by their positive node, BIASGEN and RXBUF_EN instances, and loads by their node."""
    lines = deck_lines(deck)
    return {
        "driven": {words[1]: words[3:] for words in lines if words[0][0] in "vV"},
        "biasgens": [words for words in lines if words[-1] == "BIASGEN"],
        "receivers": [words for words in lines if words[-1] == "RXBUF_EN"],
        "loads": {words[1]: words[3] for words in lines if words[0][0] in "cC"},
    }


def crossing_measures(bench, deck):
    """The bench's may_fail list in signoff/benches.toml and the crossing measures (meas tran ... when) of its deck."""
    table = tomllib.loads((ROOT / "signoff" / "benches.toml").read_text())["bench"]
    entry = next(item for item in table if item["name"] == bench)
    assert entry["deck"] == str(Path(deck).relative_to(ROOT))
    crossings = set(re.findall(r"(?m)^\s*meas tran (\w+) when\b", Path(deck).read_text()))
    return set(entry.get("may_fail", [])), crossings
