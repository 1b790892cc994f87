# Release rules for signoff/pending

import argparse
import hashlib
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CELLS = {
    1: ("RXBUF_EN", "BIASGEN", "INV_X1", "BUF_X2", "TAPCELL", "TIE_X1", "FILL_X1", "FILL_X2", "FILL_X4", "FILL_X8"),
    2: ("RXBUF", "INV_X4", "BUF_X8", "CKBUF_X4", "CKBUF_X12"),
    3: ("RXBUF_PSW", "VREFGEN", "RXBUF_LP"),
}
RELEASE_OF_CELL = {cell: release for release, cells in CELLS.items() for cell in cells}
PROJECT_KEYS = {"release1": 1, "release2": 2, "release3": 3}

# Configurations whose runs decide release 1
COMPLETION = ("nuswing", "nuswing_rx065", "nuswing_pvt")

CHECKS = ("lock", "drc", "abutment", "lvs", "pex", "lef", "original", "routed", "logic", "liberty", "arcs",
          "reference", "spec", "rebuilt", "goals", "faults")
FIELD = re.compile(r"[A-Za-z0-9_.\-/*]+")

# Match the longest cell name first, so that RXBUF_EN is never read as RXBUF
CELL_NAME = re.compile(r"(?<![A-Za-z0-9])(" + "|".join(sorted(RELEASE_OF_CELL, key=len, reverse=True)) + r")(?![A-Za-z0-9])")


class ReleaseError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    reason: str

    @property
    def fields(self):
        return self.key.split(":")

    @property
    def owner(self):
        return self.fields[0]


@dataclass(frozen=True)
class Blocker:
    what: str
    why: str

    def __str__(self):
        return f"{self.what}: {self.why}"


# Pending list

def parse_pending(text):
    """Rows of a pending list; blank lines and comments are skipped."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        key, *reason = stripped.split(None, 1)
        rows.append(Row(number, key, reason[0] if reason else ""))
    return rows


def read_pending(path):
    path = Path(path)
    try:
        return parse_pending(path.read_text())
    except FileNotFoundError:
        raise ReleaseError(f"{path} is missing") from None
    except UnicodeDecodeError as error:
        raise ReleaseError(f"{path} is not text: {error}") from None


# Glob matching

def glob_states(pattern, text):
    """Positions in the pattern that can be reached after reading text, with * as the only wildcard."""

    def closure(states):
        states = set(states)
        for position in sorted(states):
            while position < len(pattern) and pattern[position] == "*":
                position += 1
                states.add(position)
        return states

    states = closure({0})
    for character in text:
        following = set()
        for position in states:
            if position < len(pattern):
                if pattern[position] == "*":
                    following.add(position)
                elif pattern[position] == character:
                    following.add(position + 1)
        states = closure(following)
        if not states:
            break
    return states


def glob_matches(pattern, text):
    return len(pattern) in glob_states(pattern, text)


def glob_covers(pattern, name):
    """True when the pattern matches the name itself or an item under it, such as NAME/size.

    An item under a name ends in words of its check and names no other cell, so a pattern that still
    needs a cell name after NAME/ does not cover it.
    """
    if glob_matches(pattern, name):
        return True
    for position in glob_states(pattern, name + "/"):
        if not any(CELL_NAME.search(part) for part in pattern[position:].split("*")):
            return True
    return False


# Release names

def release_of(text):
    """1 for an item of release 1 or of no cell, otherwise the lowest release among the cells it names."""
    releases = {RELEASE_OF_CELL[cell] for cell in CELL_NAME.findall(text)}
    return min(releases) if releases else 1


def configurations(root):
    """Configuration names that signoff/ holds or plans, by their .limits.toml files or .toml files with an include.

    A file without an include, such as the shared library.toml, is a part that configurations include.
    """
    folder = Path(root) / "signoff"
    names = {path.name.removesuffix(".limits.toml") for path in folder.glob("*.limits.toml")}
    names |= {path.stem for path in folder.glob("*.toml") if not path.name.endswith(".limits.toml") and "include" in read_toml(path)}
    return names


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReleaseError(f"{path} can't be read: {error}") from None


def specification_items(root):
    """Names of specification rows, goal figures and benches, from every configuration and limits file."""
    items = []
    for path in sorted((Path(root) / "signoff").glob("*.toml")):
        table = read_toml(path)
        for row in table.get("spec", []):
            text = f"{row.get('name', '')} {row.get('figure', '')}"
            items.append((row.get("name", ""), text))
            if "." in row.get("figure", ""):
                bench = row["figure"].split(".")[0]
                items.append((bench, text))
        for goal in table.get("goal", []):
            items.append((goal.get("figure", ""), goal.get("figure", "")))
        for bench in table.get("bench", []):
            items.append((bench.get("name", ""), f"{bench.get('name', '')} {bench.get('cell', '')}"))
    return [(name, text) for name, text in items if name]


def release_names(root, rows):
    """The names of each release: cells, items of releaseN: rows, and specification rows, goals and benches."""
    names = {release: set(cells) for release, cells in CELLS.items()}
    for row in rows:
        release = PROJECT_KEYS.get(row.owner)
        if release and len(row.fields) > 1 and "*" not in row.key:
            names[release].add(row.fields[-1])

    # Give a bench or row the release of the cells it names; a bench that any release-1 row reads is release 1
    for name, text in specification_items(root):
        names[release_of(text)].add(name)
    names[2] -= names[1]
    names[3] -= names[1] | names[2]
    return names


# Rule of design review R7

def row_problems(rows, root):
    """Rows that signoff/pending may not hold, each with the reason."""
    root = Path(root)
    known = configurations(root)
    names = release_names(root, rows)
    problems = []
    seen = {}
    for row in rows:
        where = f"line {row.line}: {row.key}"
        fields = row.fields
        if not row.reason:
            problems.append(Blocker(where, "the row gives no reason"))
        if len(fields) not in (2, 3) or not all(FIELD.fullmatch(field) for field in fields):
            problems.append(Blocker(where, "the key is not NAME:CHECK or NAME:CHECK:ITEM in letters, digits and _ . - / *"))
            continue
        if row.key in seen:
            problems.append(Blocker(where, f"the key repeats line {seen[row.key]}"))
        seen.setdefault(row.key, row.line)

        # Judge a project row
        owner = row.owner
        if owner in PROJECT_KEYS:
            for field in fields[1:]:
                if "*" in field and (hits := release_hits(field, names[1])):
                    problems.append(Blocker(where, f"the wildcard matches release-1 names ({hits})"))
            continue

        # Judge a signoff row
        matched = {name for name in known if glob_matches(owner.split("-")[0], name)}
        if not matched:
            problems.append(Blocker(where, f"{owner} is no configuration in signoff/ and not release1, release2 or release3"))
            continue
        check = fields[1]
        if len(fields) == 2 and check == "*":
            if existing := sorted(name for name in matched if (root / "signoff" / f"{name}.toml").exists()):
                problems.append(Blocker(where, f"a whole configuration may stand open only before it runs, and {', '.join(f'signoff/{name}.toml' for name in existing)} exists"))
            continue
        if check not in CHECKS:
            problems.append(Blocker(where, f"{check} is no check of signoff"))
            continue
        if len(fields) == 3 and "*" in fields[2] and (hits := release_hits(fields[2], names[1])):
            problems.append(Blocker(where, f"the wildcard matches release-1 names ({hits})"))
    return problems


def release_hits(pattern, names):
    hits = sorted(name for name in names if glob_covers(pattern, name))
    return ", ".join(hits[:5]) + (f" and {len(hits) - 5} more" if len(hits) > 5 else "")


# Release-1 completion

def row_blocks(row, names):
    """Why a pending row keeps release 1 open, or None when it names only release-2 or release-3 items."""
    fields = row.fields
    if row.owner in PROJECT_KEYS:
        if PROJECT_KEYS[row.owner] == 1:
            return "release-1 work stands open"
        return f"the row stands under {row.owner} but names a release-1 item" if fields[-1] in names[1] else None
    if len(fields) == 2:
        return "the row covers a whole configuration" if fields[1] == "*" else "the row covers a whole check"
    item = fields[2]
    if "*" not in item:
        return None if release_of(item) > 1 else "the item is of release 1"
    if release_hits(item, names[1]):
        return "the wildcard matches release-1 names"
    if not release_hits(item, names[2] | names[3]):
        return "the wildcard names no release-2 or release-3 item"
    return None


def report_name(root, configuration):
    """The folder that signoff writes for a configuration: its name key, else the file's name."""
    path = Path(root) / "signoff" / f"{configuration}.toml"
    name = read_toml(path).get("name", configuration)
    if not isinstance(name, str) or "$" in name:
        raise ReleaseError(f"{path}: the name {name!r} is not a plain name")
    return name


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def report_blockers(root, configuration, report_path):
    """Why one configuration's report keeps release 1 open."""
    root = Path(root)
    what = f"signoff run signoff/{configuration}.toml"
    try:
        report = json.loads(Path(report_path).read_text())
    except FileNotFoundError:
        return [Blocker(what, f"no report at {report_path}; the configuration has not run")]
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        return [Blocker(what, f"{report_path} can't be read: {error}")]

    # Read the parts of the report that the rule needs
    try:
        verdict, checks, inputs, not_run = report["verdict"], report["checks"], report["inputs"], report["not_run"]
        if not (isinstance(verdict, str) and isinstance(checks, dict) and isinstance(inputs, dict) and isinstance(not_run, list)):
            raise TypeError("verdict, checks, inputs or not_run has the wrong type")
        failed = []
        for check, result in checks.items():
            items = [item for item in result["items"] if item["status"] not in ("pass", "n/a")]
            failed += [(check, item["name"], item.get("pending")) for item in items]
            if result["status"] not in ("pass", "n/a") and not items:
                failed.append((check, None, None))
    except (KeyError, TypeError) as error:
        return [Blocker(what, f"{report_path} lacks a part or holds the wrong type: {error}")]

    blockers = []
    if verdict not in ("PASS", "OPEN"):
        blockers.append(Blocker(what, f"the verdict is {verdict}, not PASS or OPEN"))
    if not_run:
        blockers.append(Blocker(what, f"checks not run: {', '.join(map(str, not_run))}"))
    for check, item, pending in failed:
        if item is None:
            blockers.append(Blocker(f"{configuration}:{check}", "the check did not pass and names no failed item"))
        elif pending is None:
            blockers.append(Blocker(f"{configuration}:{check}:{item}", "fails with no pending row"))
        elif release_of(item) == 1:
            blockers.append(Blocker(f"{configuration}:{check}:{item}", f"a release-1 item stands open ({pending})"))

    # Hold the run to the files of this commit
    for name, digest in sorted(inputs.items()):
        path = root / name
        if not path.is_file():
            blockers.append(Blocker(what, f"{name} was read by the run and is gone"))
        elif sha256(path) != digest:
            blockers.append(Blocker(what, f"{name} changed after the run"))
    return blockers


def release1_blockers(rows, root=ROOT, reports=True):
    """Everything that keeps release 1 from completion: rows and, with reports, the three runs."""
    root = Path(root)
    names = release_names(root, rows)
    blockers = list(row_problems(rows, root))
    for row in rows:
        if len(row.fields) in (2, 3) and (why := row_blocks(row, names)):
            blockers.append(Blocker(row.key, why))
    if reports:
        for configuration in COMPLETION:
            if not (root / "signoff" / f"{configuration}.toml").exists():
                blockers.append(Blocker(f"signoff run signoff/{configuration}.toml", f"signoff/{configuration}.toml does not exist"))
                continue
            report = root / "build" / "signoff" / report_name(root, configuration) / "report.json"
            blockers += report_blockers(root, configuration, report)
    return blockers


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nuswing.release", description="List what keeps release 1 from completion.")
    parser.add_argument("--root", type=Path, default=ROOT, help="the project's root")
    parser.add_argument("--pending-only", action="store_true", help="judge signoff/pending alone and read no report")
    args = parser.parse_args(argv)

    pending = args.root / "signoff" / "pending"
    try:
        rows = read_pending(pending)
        print(f"release: {len(rows)} rows in signoff/pending", flush=True)
        blockers = release1_blockers(rows, args.root, reports=not args.pending_only)
    except ReleaseError as error:
        print(f"release: {error}", file=sys.stderr)
        return 2
    for blocker in blockers:
        print(f"blocks  {blocker}")
    if blockers:
        print(f"release: {len(blockers)} items keep release 1 open")
        return 1
    print("release: release 1 is complete")
    return 0


if __name__ == "__main__":
    sys.exit(main())
