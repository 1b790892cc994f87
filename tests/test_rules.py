# Rule table loader

import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from nuswing import rules

HEADER = re.compile(r'^\[\s*"?([^"\]]+)"?\s*\]\s*$')


def blocks(text):
    """The table's text cut into (entry name, lines) blocks; the lines before the first entry have no name."""
    result = [(None, [])]
    for line in text.splitlines(keepends=True):
        if match := HEADER.match(line):
            result.append((match.group(1), []))
        result[-1][1].append(line)
    return result


def table_with(tmp_path, case=None, drop=()):
    """Write the committed table with the case's entries in place of its own and the dropped entries left out."""
    fragment = (CASES / "rules" / case).read_text() if case else ""
    replaced = {name for name, _ in blocks(fragment) if name} | set(drop)
    kept = ["".join(lines) for name, lines in blocks(rules.TABLE.read_text()) if name not in replaced]
    path = tmp_path / "sg13g2.toml"
    path.write_text("".join(kept) + "\n" + fragment)
    return path


def refusal(path):
    with pytest.raises(rules.RulesError) as error:
        rules.load(path)
    return str(error.value)


# Good tables

def test_committed_table_loads():
    table = rules.load()
    assert set(table.entries) == set(rules.NAMES)
    assert table.nm("grid") == 5
    assert table.nm("Cnt.a") == 160
    assert table.section("Gat.c") == "5.8"


def test_rebuilt_table_loads_unchanged(tmp_path):
    assert rules.load(table_with(tmp_path)).entries == rules.load().entries


def test_value_on_the_grid_loads(tmp_path):
    assert rules.load(table_with(tmp_path, "on_grid.toml")).nm("Act.b") == 215


# Refused tables

@pytest.mark.parametrize("case", ["off_grid.toml", "just_off_grid.toml"])
def test_value_off_the_grid_is_refused(tmp_path, case):
    message = refusal(table_with(tmp_path, case))
    assert "Act.b" in message and "grid" in message


def test_missing_entry_is_refused(tmp_path):
    assert "Cnt.f" in refusal(table_with(tmp_path, drop=["Cnt.f"]))


def test_unknown_entry_is_refused(tmp_path):
    assert "Act.z" in refusal(table_with(tmp_path, "unknown.toml"))


def test_garbled_entry_is_refused(tmp_path):
    message = refusal(table_with(tmp_path, "garbled.toml"))
    assert "Cnt.f" in message and "not a number" in message


def test_entry_without_section_is_refused(tmp_path):
    assert "Cnt.f" in refusal(table_with(tmp_path, "no_section.toml"))


def test_unreadable_table_is_refused(tmp_path):
    assert "can't be read" in refusal(table_with(tmp_path, "unreadable.toml"))


def test_missing_table_is_refused(tmp_path):
    assert "missing" in refusal(tmp_path / "none.toml")


# Kit name

def run_build(*arguments):
    return subprocess.run([sys.executable, "-m", "nuswing.build", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_build_refuses_another_kit(tmp_path):
    result = run_build("--kit", "nokit", "--out", str(tmp_path / "out"), "TAPCELL")
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not (tmp_path / "out").exists()


def test_build_takes_the_kit(tmp_path):
    result = run_build("--kit", "ihp-sg13g2", "--out", str(tmp_path / "out"), "TAPCELL")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out" / "gds" / "TAPCELL.gds").is_file()


def test_build_refuses_a_bad_table(tmp_path):
    result = run_build("--rules", str(table_with(tmp_path, "off_grid.toml")), "--out", str(tmp_path / "out"), "TAPCELL")
    assert result.returncode != 0
    assert "Act.b" in result.stderr
