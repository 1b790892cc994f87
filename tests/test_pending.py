# Pending list and release-1 completion

import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from nuswing import release

PENDING = CASES / "pending"
REPORTS = PENDING / "reports"


def case_root(tmp_path, configurations=()):
    """A project root with the specification's limits files and the named configurations."""
    (tmp_path / "signoff").mkdir()
    for path in (ROOT / "signoff").glob("*.limits.toml"):
        shutil.copy(path, tmp_path / "signoff" / path.name)
    for name in configurations:
        limits = name if (tmp_path / "signoff" / f"{name}.limits.toml").exists() else "nuswing"
        (tmp_path / "signoff" / f"{name}.toml").write_text(f'include = "signoff/{limits}.limits.toml"\n')
    return tmp_path


def rows(case):
    return release.read_pending(PENDING / case)


def problems(case, root):
    return release.row_problems(rows(case), root)


def with_reports(root, reports):
    """Place one case report per configuration where signoff writes it."""
    for configuration, case in reports.items():
        folder = root / "build" / "signoff" / configuration
        folder.mkdir(parents=True)
        shutil.copy(REPORTS / case, folder / "report.json")
    return root


# The project's own list

def test_project_pending_reads():
    assert release.read_pending(ROOT / "signoff" / "pending")


def test_project_pending_keeps_rule_r7():
    found = release.row_problems(release.read_pending(ROOT / "signoff" / "pending"), ROOT)
    assert [str(problem) for problem in found] == []


# Rule R7 on cases

@pytest.mark.parametrize("case", ["wildcard_rxbuf_item.pending", "wildcard_rxbuf_cell.pending", "wildcard_release2_widened.pending"])
def test_wildcard_over_a_release1_name_is_refused(tmp_path, case):
    found = problems(case, case_root(tmp_path))
    assert len(found) == 1
    assert "RXBUF_EN" in found[0].why


def test_wildcard_over_release2_names_is_allowed(tmp_path):
    assert problems("wildcard_release2.pending", case_root(tmp_path)) == []


def test_every_garbled_row_is_refused(tmp_path):
    found = problems("garbled.pending", case_root(tmp_path))
    assert sorted({problem.what for problem in found}) == sorted(f"line {row.line}: {row.key}" for row in rows("garbled.pending"))


def test_empty_reason_is_refused(tmp_path):
    (found,) = problems("empty_reason.pending", case_root(tmp_path))
    assert "no reason" in found.why


def test_repeated_key_is_refused(tmp_path):
    (found,) = problems("repeated.pending", case_root(tmp_path))
    assert "repeats line 1" in found.why


def test_whole_configuration_before_it_runs_is_allowed(tmp_path):
    assert problems("whole_configuration.pending", case_root(tmp_path, ["nuswing_pvt"])) == []


def test_shared_part_is_no_configuration(tmp_path):
    root = case_root(tmp_path, ["nuswing"])
    (root / "signoff" / "library.toml").write_text('[library]\ncells = ["TAPCELL"]\n')
    found = release.row_problems(release.parse_pending("library:drc  a part that configurations include\n"), root)
    assert len(found) == 1 and "no configuration" in found[0].why


def test_whole_configuration_after_it_runs_is_refused(tmp_path):
    (found,) = problems("whole_configuration.pending", case_root(tmp_path, ["nuswing"]))
    assert "signoff/nuswing.toml" in found.why


@pytest.mark.parametrize("case", ["pvt_release1.pending", "release2_only.pending"])
def test_rows_without_wildcards_are_allowed(tmp_path, case):
    assert problems(case, case_root(tmp_path)) == []


def test_missing_pending_list_is_refused(tmp_path):
    with pytest.raises(release.ReleaseError):
        release.read_pending(tmp_path / "pending")


# Glob matching

@pytest.mark.parametrize("pattern, name, covers", [
    ("RXBUF*", "RXBUF_EN", True), ("RXBUF_*", "RXBUF", False), ("RXBUF/*", "RXBUF", True),
    ("*/size", "TAPCELL", True), ("rx_*_RXBUF_s0*", "rx_dc", False), ("rx_*_RXBUF_s0*", "rx_offset_RXBUF_s085", True),
    ("RXBUF_EN", "RXBUF_EN", True), ("RXBUF_E", "RXBUF_EN", False), ("RXBUF_EN**", "RXBUF_EN", True)])
def test_glob_covers_names_and_their_items(pattern, name, covers):
    assert release.glob_covers(pattern, name) == covers


@pytest.mark.parametrize("text, expected", [("rx_offset_RXBUF_EN_s085", 1), ("rx_offset_RXBUF_s085", 2), ("RXBUF_LP/size", 3),
                                            ("biasgen_tail_s085", 1), ("duty_CKBUF_X12", 2), ("RXBUF RXBUF_EN", 1), ("RXBUF_EN RXBUF", 1),
                                            ("VREFGEN RXBUF", 2), ("RXBUF VREFGEN", 2)])
def test_release_of_an_item(text, expected):
    assert release.release_of(text) == expected


# Release-1 completion from the rows

def test_pvt_row_over_a_release1_item_blocks(tmp_path):
    blockers = release.release1_blockers(rows("pvt_release1.pending"), case_root(tmp_path), reports=False)
    assert [blocker.what for blocker in blockers] == ["nuswing_pvt:spec:rx_duty_RXBUF_EN_s085"]


def test_release2_row_over_a_release1_cell_blocks(tmp_path):
    (blocker,) = release.release1_blockers(rows("misfiled.pending"), case_root(tmp_path), reports=False)
    assert blocker.what == "release2:cell:RXBUF_EN"


def test_release2_rows_alone_leave_nothing(tmp_path):
    assert release.release1_blockers(rows("release2_only.pending"), case_root(tmp_path), reports=False) == []


def test_release2_wildcards_leave_nothing(tmp_path):
    assert release.release1_blockers(rows("wildcard_release2.pending"), case_root(tmp_path), reports=False) == []


def test_whole_configuration_row_blocks(tmp_path):
    (blocker,) = release.release1_blockers(rows("whole_configuration.pending"), case_root(tmp_path), reports=False)
    assert blocker.what == "nuswing:*"


def test_project_pending_blocks_release1_now():
    blockers = release.release1_blockers(release.read_pending(ROOT / "signoff" / "pending"), ROOT, reports=False)
    assert any(blocker.what.startswith("release1:") for blocker in blockers)


# Release-1 completion from the runs

ALL_OPEN = {name: "open_release2.json" for name in release.COMPLETION}


def completion(tmp_path, reports, case="release2_only.pending"):
    root = with_reports(case_root(tmp_path, release.COMPLETION), reports)
    return release.release1_blockers(rows(case), root)


def test_three_open_runs_over_release2_complete_release1(tmp_path):
    assert completion(tmp_path, ALL_OPEN) == []


def test_pvt_run_is_required(tmp_path):
    reports = {name: case for name, case in ALL_OPEN.items() if name != "nuswing_pvt"}
    (blocker,) = completion(tmp_path, reports)
    assert "nuswing_pvt" in blocker.what and "not run" in blocker.why


def test_pvt_configuration_is_required(tmp_path):
    root = with_reports(case_root(tmp_path, ["nuswing", "nuswing_rx065"]), ALL_OPEN)
    (blocker,) = release.release1_blockers(rows("release2_only.pending"), root)
    assert "signoff/nuswing_pvt.toml does not exist" in blocker.why


@pytest.mark.parametrize("case, words", [
    ("open_release1.json", "release-1 item"), ("fail_unlisted.json", "no pending row"), ("error_item.json", "no pending row"), ("partial.json", "not run"),
    ("check_failed.json", "names no failed item"), ("garbled.json", "can't be read"), ("no_checks.json", "lacks a part")])
@pytest.mark.parametrize("configuration", release.COMPLETION)
def test_a_run_that_leaves_release1_open_blocks(tmp_path, configuration, case, words):
    blockers = completion(tmp_path, dict(ALL_OPEN, **{configuration: case}))
    assert blockers
    assert all(configuration in blocker.what for blocker in blockers)
    assert any(words in blocker.why for blocker in blockers)


def test_run_on_other_files_blocks(tmp_path):
    root = with_reports(case_root(tmp_path, release.COMPLETION), ALL_OPEN)
    with open(root / "signoff" / "nuswing.limits.toml", "a") as limits:
        limits.write("\n")
    blockers = release.release1_blockers(rows("release2_only.pending"), root)
    assert len(blockers) == 3
    assert all("changed after the run" in blocker.why for blocker in blockers)


# Command

def test_command_exits_non_zero_while_items_block(tmp_path):
    root = with_reports(case_root(tmp_path, release.COMPLETION), ALL_OPEN)
    shutil.copy(PENDING / "pvt_release1.pending", root / "signoff" / "pending")
    result = subprocess.run([sys.executable, "-m", "nuswing.release", "--root", str(root)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "nuswing_pvt:spec:rx_duty_RXBUF_EN_s085" in result.stdout


def test_command_passes_when_release1_is_complete(tmp_path):
    root = with_reports(case_root(tmp_path, release.COMPLETION), ALL_OPEN)
    shutil.copy(PENDING / "release2_only.pending", root / "signoff" / "pending")
    result = subprocess.run([sys.executable, "-m", "nuswing.release", "--root", str(root)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "release 1 is complete" in result.stdout
