"""Fault files (deliberate test bugs applied to a copy of the package, adept_slice.verify.faults): what
draw_patched refuses before it draws anything, and that it draws from a patched copy. Each refused file is one
edit away from an accepted one (tests/fixtures/faults/seq_sense_contact.patch)."""
from pathlib import Path

import gdstk
import pytest

from adept_slice.layout.build import build
from adept_slice.verify.faults import FAULT_HEAD, PACKAGE, draw_patched

FAULTS = Path(__file__).parent / "fixtures" / "faults"
GOOD = FAULTS / "seq_sense_contact.patch"


def variant(tmp_path: Path, name: str, text: str) -> Path:
    p = tmp_path / f"{name}.patch"
    p.write_text(text)
    return p


def refused(tmp_path: Path, patch: Path, error: type, match: str) -> None:
    out = tmp_path / "out" / f"{patch.stem}.gds"
    with pytest.raises(error, match=match):
        draw_patched(patch, "seq", out, work=tmp_path / "work")
    assert not out.exists()


def test_every_fault_file_says_first_that_it_is_a_deliberate_test_bug():
    files = sorted(FAULTS.iterdir())
    assert any(f.suffix == ".patch" for f in files) and any(f.suffix == ".py" for f in files)
    for f in files:
        first = f.read_text().splitlines()[0]
        assert first.removeprefix('"""').startswith(FAULT_HEAD), (f.name, first)


def test_a_good_fault_file_is_drawn_from_a_patched_copy(tmp_path):
    out = draw_patched(GOOD, "seq", tmp_path / "out" / "seq.gds", work=tmp_path / "work")
    lib = gdstk.read_gds(str(out))
    assert [c.name for c in lib.top_level()] == ["seq"]
    assert out.read_bytes() != build("seq")[1].read_bytes()          # the copy's generator, not the product's


def test_without_the_deliberate_test_bug_line_it_is_refused(tmp_path):
    text = GOOD.read_text()
    assert text.startswith(FAULT_HEAD)
    refused(tmp_path, variant(tmp_path, "no_head", text.split("\n", 1)[1]), ValueError, "begins with")
    # the words further down do not count: they must come first
    refused(tmp_path, variant(tmp_path, "late_head", "A test file.\n" + text), ValueError, "begins with")


def test_aimed_outside_the_package_it_is_refused(tmp_path):
    text = GOOD.read_text()
    head, diff = text.split("\ndiff --git", 1)
    rel = "adept_slice/layout/cells/sequencer.py"
    to_cdl = "\ndiff --git" + diff.replace(rel, "cdl/seq.cdl")
    assert to_cdl.count("cdl/seq.cdl") == 4 and "adept_slice/" not in to_cdl
    refused(tmp_path, variant(tmp_path, "to_cdl", head + to_cdl), ValueError, "outside the adept_slice package")
    # one file of the package and one outside it
    refused(tmp_path, variant(tmp_path, "both", text + to_cdl.lstrip("\n")), ValueError, "cdl/seq.cdl")
    # a path that climbs out of the package
    up = text.replace("adept_slice/layout/cells/sequencer.py", "adept_slice/../cdl/seq.cdl")
    refused(tmp_path, variant(tmp_path, "climbs", up), ValueError, "outside the adept_slice package")


def test_a_context_that_does_not_match_is_refused(tmp_path):
    text = GOOD.read_text()
    head, diff = text.split("\ndiff --git", 1)
    ctx = [l for l in diff.split("\n@@", 1)[1].splitlines()[1:] if l.startswith(" ") and l.strip()]
    assert ctx
    bad = head + "\ndiff --git" + diff.replace(ctx[0] + "\n", ctx[0] + "  # not in the source\n", 1)
    refused(tmp_path, variant(tmp_path, "context", bad), RuntimeError, "does not apply")


def test_without_a_diff_part_it_is_refused(tmp_path):
    head = GOOD.read_text().split("\ndiff --git", 1)[0] + "\n"
    assert FAULT_HEAD in head and "+++" not in head
    refused(tmp_path, variant(tmp_path, "no_diff", head), ValueError, "no file changed")


def test_a_diff_that_changes_nothing_is_refused(tmp_path):
    rel = "adept_slice/layout/cells/sequencer.py"
    first, *after = (PACKAGE.parent / rel).read_text().splitlines()[:4]
    same = (f"{FAULT_HEAD}: a diff whose removed and added lines are the same.\n\n"
            f"diff --git a/{rel} b/{rel}\n--- a/{rel}\n+++ b/{rel}\n@@ -1,4 +1,4 @@\n-{first}\n+{first}\n"
            + "".join(f" {l}\n" for l in after))
    refused(tmp_path, variant(tmp_path, "same", same), RuntimeError, "unchanged")
