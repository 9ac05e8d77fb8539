"""A missing kit, flow or tool: every verb stops in one line on stderr with exit 2, before it writes anything; a
block run in which a step crashed leaves the committed block report and its figures as they were."""
import hashlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from adept_slice.cli import NEEDS
from adept_slice.paths import ROOT

CASES = ROOT / "tests" / "fixtures" / "cases"
ARGS = {"block": ["fifo4", "--flavour", "lv"], "loop": ["fifo4", "--flavour", "lv"], "rerun": ["fifo4"]}
COMMITTED = ("reports", "lef", "lib", "verilog", "docs", "cdl")


def _argv(verb: str) -> list[str]:
    from adept_slice.cli import TAKES_CELLS
    return [verb, *(["c2"] if verb in TAKES_CELLS else ARGS.get(verb, []))]


def _snapshot() -> dict[str, str]:
    return {str(f.relative_to(ROOT)): hashlib.sha256(f.read_bytes()).hexdigest()
            for d in COMMITTED for f in sorted((ROOT / d).rglob("*")) if f.is_file()}


def _run(argv, **env_over):
    env = {**os.environ, **env_over}
    return subprocess.run([sys.executable, "-m", "adept_slice.cli", *argv], env=env, capture_output=True,
                          text=True, cwd=ROOT, timeout=300)


def _one_line_exit_2(p, *words):
    assert p.returncode == 2, (p.returncode, p.stdout[-2000:], p.stderr[-2000:])
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1, p.stderr
    assert p.stdout == "", p.stdout
    for w in words:
        assert w in lines[0], lines[0]


NEEDING = [v for v, need in NEEDS.items() if need is not None]


def test_every_verb_says_what_it_needs():
    from adept_slice.cli import VERBS
    assert set(NEEDS) == set(VERBS)
    assert NEEDS["unmet"] is None        # reads the specification and the reports only


@pytest.mark.parametrize("verb", NEEDING)
def test_missing_kit_is_one_line_and_writes_nothing(verb):
    before = _snapshot()
    _one_line_exit_2(_run(_argv(verb), PDK_ROOT="/nonexistent"), "/nonexistent/ihp-sg13g2", "PDK_ROOT")
    assert _snapshot() == before


@pytest.mark.parametrize("verb", NEEDING)
def test_missing_flow_is_one_line_and_writes_nothing(verb):
    before = _snapshot()
    _one_line_exit_2(_run(_argv(verb), FLOW_HOME="/nonexistent"), "/nonexistent", "FLOW_HOME")
    assert _snapshot() == before


@pytest.mark.parametrize("verb", [v for v in NEEDING if NEEDS[v]])
def test_each_missing_tool_is_one_line_and_writes_nothing(verb, tmp_path):
    """PATH holds every tool the verb needs but one (links in a folder of their own), for each of its tools."""
    before = _snapshot()
    for gone in NEEDS[verb]:
        bin_ = tmp_path / gone
        bin_.mkdir()
        for t in NEEDS[verb]:
            if t not in (gone, "kit-python"):
                (bin_ / t).symlink_to(shutil.which(t))
        env = {"PATH": str(bin_)}
        if gone == "kit-python":
            env["ADEPT_KIT_PYTHON"] = str(tmp_path / "no-python")
        _one_line_exit_2(_run(_argv(verb), **env), "not found")
    assert _snapshot() == before


def test_the_case_block_without_kit_or_flow():
    """tests/fixtures/cases/c-block-missing-kit, as it states: both runs exit 2 with one line, nothing written."""
    assert (CASES / "c-block-missing-kit" / "README.md").is_file()
    before = _snapshot()
    for env in ({"PDK_ROOT": "/nonexistent"}, {"FLOW_HOME": "/nonexistent"}):
        _one_line_exit_2(_run(["block", "fifo4", "--flavour", "lv"], **env))
    assert _snapshot() == before


def _fake_block(monkeypatch, tmp_path, fail):
    """block_case with run_variant replaced: every variant 'runs' at once; `fail(tag)` raises for some."""
    from adept_slice.block import run
    monkeypatch.setattr(run, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(run, "BUILD", tmp_path / "build")
    (tmp_path / "reports").mkdir()

    def fake(v, jobs=1, progress=print, benches=("active", "sleep"), vdd=None, ideal=False, fill=False):
        fail(v.tag)
        r = run.Result(v.tag)
        return r
    monkeypatch.setattr(run, "run_variant", fake)
    return run


def test_a_crashed_step_leaves_the_report_and_figures_alone(monkeypatch, tmp_path):
    def fail(tag):
        if tag == "ungated":
            raise RuntimeError("a step crashed (test)")
    run = _fake_block(monkeypatch, tmp_path, fail)
    (tmp_path / "reports" / "block_fifo4.md").write_text("kept\n")
    out, res = run.block_case("fifo4", ("lv",), None, 1, lambda *_: None)
    assert (tmp_path / "reports" / "block_fifo4.md").read_text() == "kept\n"
    assert not (tmp_path / "reports" / "block_fifo4.json").exists()
    assert out == tmp_path / "build" / "block" / "fifo4" / "block_fifo4.failed.md"
    text = out.read_text()
    assert "a step crashed (test)" in text
    assert "| core area µm² | — |" in text and "| router DRVs | — |" in text      # not measured: never a zero


def test_a_run_without_crash_writes_the_report(monkeypatch, tmp_path):
    run = _fake_block(monkeypatch, tmp_path, lambda tag: None)
    out, _ = run.block_case("fifo4", ("lv",), None, 1, lambda *_: None)
    assert out == tmp_path / "reports" / "block_fifo4.md"
    assert (tmp_path / "reports" / "block_fifo4.json").is_file()


def test_a_tool_missing_inside_a_variant_stops_the_run(monkeypatch, tmp_path):
    from adept_slice.needs import NotInstalled

    def fail(tag):
        if tag.startswith("gated"):
            raise NotInstalled("openroad not found on PATH")
    run = _fake_block(monkeypatch, tmp_path, fail)
    with pytest.raises(NotInstalled):
        run.block_case("fifo4", ("lv",), None, 1, lambda *_: None)
    assert not any((tmp_path / "reports").iterdir())
