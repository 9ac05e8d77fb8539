"""reports/sequencer.json's measured figures held to benches of their own (adept_slice/sim/figbench.py, compared by
adept_slice/reports/figcheck.py): the wake-up of 20 hdr_lv_x2 slices in K = 1, 2, 4 groups behind extracted seq
stages on separate and on shared VDDV rails, and all at once (peak inrush, request to the last acknowledge,
request to every rail at 95 %, and the ratios made of them), the sense stage's threshold and currents (DC), and
ohc_f's and ohc's sleep leakage at tt 125 °C. The committed report (at the VDDV load it states) and the figures
the report's code computes now (its K = 1 and K = 4 chains on separate rails, all at once, the sense stage and
the tt 125 °C sleeps run as they are, the rest stubbed) are each held to the benches within
tolerance.figure_bench; the deliberate test bug tests/fixtures/faults/seq_inrush_doubled.patch (the chain bench's
peak inrush doubled) applied to a copy of the package must make the second check fail naming the inrush figures.
Also the bench's latest acknowledge and rail on unequal groups in both orders, and a missing or garbled report."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from adept_slice import spec
from adept_slice.reports import figcheck as fc
from adept_slice.sim import figbench as fb
from adept_slice.verify.faults import apply_patch

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve()
PATCH = ROOT / "tests" / "fixtures" / "faults" / "seq_inrush_doubled.patch"
C_NOW = 5.55          # pF: the VDDV load the report's code is run with here (its own stand-in without a block)


def quiet(*_a, **_k):
    pass


def test_committed_sequencer_figures_agree_with_their_benches():
    figs = fc.committed("sequencer", fc.SEQ_CMD)
    c_pf = figs.get("chain.load_c_pf")
    assert isinstance(c_pf, float) and 1.0 < c_pf < 50.0, c_pf
    expected = fc.seq_expected(c_pf)
    for k, v in expected.items():
        print(f"{k}: report {figs.get(k)!r}, bench {v:.6g}")
    bad = fc.compare(figs, expected)
    assert not bad, "\n".join(bad)


def sequencer_report_now(tmp_path: Path, monkeypatch) -> dict:
    """reports/sequencer.json as the report's code writes it now, into tmp_path, at a stated VDDV load: its chain
    bench for K = 1 and K = 4 on separate rails and all at once, its sense-stage sweep, ohc_f's sleep bench at
    tt 125 °C and ohc's run as they are; the other chains (K = 2, shared rails, the load and slice-count runs,
    the faults) and ohc_f's other corners replaced by stated stand-ins whose figures are not compared."""
    from adept_slice.reports import pgcells
    from adept_slice.reports import sequencer as rs
    from adept_slice.sim import footer_hold
    from adept_slice.sim.sequencer import ChainResult, Load
    real_chain, real_hold = rs.chain, footer_hold.hold

    def chain(k, n, load, **kw):
        if n == rs.N_SLICES and load.c_pf == C_NOW and load.link_ohm is None and not kw.get("probe_ns") and \
                "fault" not in kw and k in (1, 4):
            return real_chain(k, n, load, **kw)
        return ChainResult(k, n, load, 1e-3, 3.0, 4.0, [0.8] * k, [1.0] * k, 0.01, 1e-4, 1e-3, 0.5, 1.2,
                           {"v_at": {tp: 0.8 for tp in kw.get("probe_ns", ())}})

    def hold(corner, v, **kw):
        if corner == "tt125" and not kw:
            return real_hold(corner, v)
        return SimpleNamespace(held=True, z_min=0.0, z_max=1.2, a_max=1.2, leak_w=1e-9, vdd=1.2)
    monkeypatch.setattr(rs, "fifo_load", lambda progress: (Load(C_NOW, 1.03e7), "stated"))
    monkeypatch.setattr(rs, "chain", chain)
    monkeypatch.setattr(rs, "chain_patched", lambda patch, k, n, load, **kw: chain(k, n, load, fault=patch, **kw))
    monkeypatch.setattr(footer_hold, "hold", hold)
    assert pgcells.hold is not None                      # ohc's reference hold runs as it is
    out = rs.report(tmp_path / "sequencer.md", quiet, jobs=2)
    return fc.committed("sequencer", fc.SEQ_CMD, out.parent)


def test_sequencer_report_code_figures_agree_with_their_benches(tmp_path, monkeypatch):
    figs = sequencer_report_now(tmp_path, monkeypatch)
    assert figs["chain.load_c_pf"] == C_NOW
    expected = fc.seq_expected(C_NOW, chains=("sep",), ks=(1, 4))
    bad = fc.compare(figs, expected)
    assert not bad, "FIGURES OFF:\n" + "\n".join(bad)


def _copy_with(patch: Path, dst: Path) -> Path:
    """A copy of the package with `patch` applied, beside links to this checkout's build/, cdl/, lib/, lef/,
    verilog/, docs/ and spec/: the copy's code on the same cells, netlists and caches."""
    shutil.copytree(ROOT / "adept_slice", dst / "adept_slice", ignore=shutil.ignore_patterns("__pycache__"))
    (ROOT / "build").mkdir(exist_ok=True)
    for d in ("build", "cdl", "lib", "lef", "verilog", "docs", "spec"):
        if (ROOT / d).exists():
            (dst / d).symlink_to(ROOT / d)
    target = dst / re.search(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M).group(1)
    before = target.read_text()
    apply_patch(patch, dst, str(target))
    assert target.read_text() != before
    return dst


def _run_in(copy: Path, test: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(copy), ADEPT_SLICE_SPEC=str(spec.SPEC))
    where = subprocess.run([sys.executable, "-c", "import adept_slice; print(adept_slice.__file__)"], cwd=copy,
                           env=env, capture_output=True, text=True, timeout=120)
    assert where.returncode == 0 and Path(where.stdout.strip()).resolve().is_relative_to(copy.resolve()), where
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist",
                           f"{HERE}::{test}"], cwd=copy, env=env, capture_output=True, text=True, timeout=3600)


def test_planted_doubled_inrush_is_caught_naming_the_figures(tmp_path):
    """seq_inrush_doubled.patch (the chain bench's peak inrush twice what it measured) applied to a copy of the
    package: the check of the report's code fails there, naming the inrush of K = 1, K = 4 and all at once, and
    nothing else (the ratios of two doubled figures stay)."""
    assert PATCH.read_text().startswith("Deliberate test bug")
    bad = _run_in(_copy_with(PATCH, tmp_path / "patched"), "test_sequencer_report_code_figures_agree_with_their_benches")
    out = bad.stdout + bad.stderr
    assert bad.returncode == 1 and "1 failed" in bad.stdout, out[-3000:]
    named = set(re.findall(r"^E\s+(\S+): [\d.e+-]+ against the bench", out, re.M))
    assert named == {"chain.inrush_mA.k1", "chain.inrush_mA.k4", "chain.all_at_once.inrush_mA"}, out[-3000:]


@pytest.mark.parametrize("what", ["missing", "garbled", "another-command", "no-figures"])
def test_a_missing_or_garbled_sequencer_report_fails(tmp_path, what):
    good = json.loads((ROOT / "reports" / "sequencer.json").read_text())
    text = {"missing": None, "garbled": json.dumps(good)[: len(json.dumps(good)) // 2],
            "another-command": json.dumps(dict(good, command=fc.PG_CMD)), "no-figures": json.dumps(dict(good, figures=[]))}[what]
    if text is not None:
        (tmp_path / "sequencer.json").write_text(text)
    with pytest.raises(fc.FigureError):
        fc.committed("sequencer", fc.SEQ_CMD, tmp_path)


@pytest.mark.parametrize("late", [0, 3], ids=["first-group", "last-group"])
def test_wake_up_is_the_latest_group(late):
    """A chain's acknowledge time and 95 % time are those of its latest group, wherever it is; a group that never
    got there leaves no figure."""
    acks = [1.0, 2.0, 3.0, 2.5]
    acks[late] = 9.0
    w = fb.Wake(4, 1e-3, acks, [x + 0.5 for x in acks], [0.9] * 4)
    assert w.last_ack_ns == 9.0 and w.wake95_ns == 9.5
    with pytest.raises(fb.BenchError):
        fb.Wake(4, 1e-3, acks[:3] + [None], acks, [0.9] * 4).last_ack_ns


def test_slices_split_into_groups_as_the_report_states():
    assert fb.split(20, 1) == [20] and fb.split(20, 4) == [5] * 4 and fb.split(10, 4) == [3, 3, 2, 2]


@pytest.mark.parametrize("ks", [(1, 2), (2, 4)])
def test_the_chain_ratios_need_k1_and_k4(ks):
    with pytest.raises(ValueError):
        fc.seq_expected(5.0, ks=ks)
