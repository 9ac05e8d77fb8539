"""reports/arbitration.md's matched-delay figures held to benches of their own (adept_slice/sim/figbench.py,
compared by adept_slice/reports/figcheck.py). The report keeps no JSON: its figures are read from its text
(figcheck.arbitration_figures), the committed file's and the lines the report's code writes now alike. Held: the
kit FO4 inverter's delay at typ / slow / fast, each matched delay's rising delay at the three corners, its
falling delay and bench energy at typ, its ratio to the FO4 delay per corner, and the kit delay gates' delays and
energy, each within tolerance.figure_bench of the shaped bench of figbench; each spread against the one its own
printed ratios give (within their rounding); mutex2's balance point and the time constant τ of its metastable
resolution at typ against a race bench of its own (its own bisection, τ from two offsets on either side). The deliberate test bug tests/fixtures/faults/arb_fo4_sum.patch (the
FO4 delay the sum of its two edges, not their mean) applied to a copy of the package must make the check of the
report's code fail naming the FO4 delays and every ratio made of them. A missing report, or one whose section,
line or rows cannot be read, fails.

Not held here: mutex2 at slow and fast, its overlap and longest resolution, the four-phase delays read from the
characterisation and the lctl chain (tests/test_8_arbitration.py runs them against their own limits)."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from adept_slice import spec
from adept_slice.reports import figcheck as fc
from adept_slice.verify.faults import apply_patch

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve()
PATCH = ROOT / "tests" / "fixtures" / "faults" / "arb_fo4_sum.patch"


def both_orders(a, b):
    return pytest.mark.parametrize("first, second", [(a, b), (b, a)], ids=["as-given", "reversed"])


def test_committed_arbitration_figures_agree_with_their_benches():
    figs = fc.arbitration_figures(fc.committed_md("arbitration", fc.ARB_TITLE))
    expected = fc.arbitration_expected()
    for k, v in expected.items():
        print(f"{k}: report {figs.get(k)!r}, bench {v:.6g}")
    bad = fc.compare(figs, expected) + fc.spread_findings(figs)
    assert not bad, "\n".join(bad)


def test_arbitration_report_code_figures_agree_with_their_benches():
    """The matched-delay section as the report's code writes it now (its benches run as they are)."""
    from adept_slice.reports import arbitration as arb
    lines, _ = arb.delay_tracking(jobs=2)
    figs = fc.arbitration_figures("\n".join(lines))
    bad = fc.compare(figs, fc.arbitration_expected()) + fc.spread_findings(figs)
    assert not bad, "FIGURES OFF:\n" + "\n".join(bad)


def test_committed_mutex_figures_agree_with_their_bench_at_typ():
    figs = fc.mutex_figures(fc.committed_md("arbitration", fc.ARB_TITLE))
    expected = fc.mutex_expected("typ")
    for k, v in expected.items():
        print(f"{k}: report {figs.get(k)!r}, bench {v:.6g}")
    bad = fc.compare(figs, expected)
    assert not bad, "\n".join(bad)


def test_mutex_report_code_figures_agree_with_their_bench_at_typ(monkeypatch):
    """The mutex2 section as the report's code writes it now at typ (its race bench, bisection and sweep run as
    they are; the other corners left out, the characterised four-phase delays stated)."""
    from adept_slice.reports import arbitration as arb
    from adept_slice.sim import char
    monkeypatch.setattr(arb, "LIB_CORNERS", {"typ": arb.LIB_CORNERS["typ"]})
    table = [[0.25] * 7 for _ in range(7)]
    arcs = [{"out": o, "pin": p, "edge": e, "delay": table} for o, p, e in
            (("G1", "R1", "rise"), ("G1", "R1", "fall"), ("G2", "R1", "fall"))]
    monkeypatch.setattr(char, "characterise", lambda *a, **k: type("Stated", (), {"arcs": arcs})())
    figs = fc.mutex_figures("\n".join(arb.mutex_section(jobs=1)))
    assert not any(k.startswith(("mutex.slow", "mutex.fast")) for k in figs), figs
    bad = fc.compare(figs, fc.mutex_expected("typ"))
    assert not bad, "FIGURES OFF:\n" + "\n".join(bad)


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("## mutex2", "## mutex"),
    lambda t: re.sub(r"^\| (typ|slow|fast) \| -?[\d.]+ \|.*\n", "", t, flags=re.M),
    lambda t: re.sub(r"^(\| typ \| -?[\d.]+ \| \d+ \| [\d.]+ \([^)]*\) \| )([\d.]+)", r"\1t\2", t, flags=re.M),
], ids=["no-section", "no-rows", "number-garbled"])
def test_a_garbled_mutex_section_fails(damage):
    text = _text()
    bad = damage(text)
    assert bad != text
    with pytest.raises(fc.FigureError):
        fc.mutex_figures(bad)


@pytest.mark.parametrize("center", [0.9e-15, -1.4e-15], ids=["R2-later", "R2-earlier"])
def test_the_mutex_bench_bisects_to_the_balance_point(monkeypatch, center):
    """The bench's balance point is where the winner changes, on whichever side of zero it lies (the race stated:
    R1 wins when R2 comes more than `center` after it); its τ is the mean of the two sides' slopes, unequal here."""
    import math
    from adept_slice.sim import figbench as fb
    tau = 80e-12
    calls = []

    def race(corner_key, sep, pex=None):
        calls.append(sep)
        w = 1 if sep > center else 2
        return fb.Race(sep, w, 0.3e-9 - tau * math.log(abs(sep - center)) * (1.0 if w == 1 else 1.2), 0.0)
    monkeypatch.setattr(fb, "race", race)
    got = fb.tau("typ")
    assert abs(got["balance_s"] - center) <= 1e-17 and got["runs"] == len(calls), got
    assert got["tau_s"] == pytest.approx(tau * 1.1, rel=1e-6), got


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
                           f"{HERE}::{test}"], cwd=copy, env=env, capture_output=True, text=True, timeout=1800)


def test_planted_doubled_fo4_delay_is_caught_naming_the_figures(tmp_path):
    """arb_fo4_sum.patch applied to a copy of the package: the check of the report's code fails there, naming the
    FO4 delay at each corner and each matched delay's ratio to it, and nothing else (the spreads, ratios over
    ratios, stay)."""
    assert PATCH.read_text().startswith("Deliberate test bug")
    bad = _run_in(_copy_with(PATCH, tmp_path / "patched"), "test_arbitration_report_code_figures_agree_with_their_benches")
    out = bad.stdout + bad.stderr
    assert bad.returncode == 1 and "1 failed" in bad.stdout, out[-3000:]
    named = set(re.findall(r"^E\s+(\S+): [\d.e+-]+ against the bench", out, re.M))
    want = {f"fo4_ps.{c}" for c in fc.KIT_CORNERS} | {f"dly_{k}.ratio.{c}" for k in (1, 2, 3, 4) for c in fc.KIT_CORNERS}
    assert named == want, out[-3000:]


# -- a report that cannot be read ----------------------------------------------------------------------------------

def _text():
    return (ROOT / "reports" / "arbitration.md").read_text()


def test_a_missing_arbitration_report_or_another_fails(tmp_path):
    with pytest.raises(fc.FigureError):
        fc.committed_md("arbitration", fc.ARB_TITLE, tmp_path)
    (tmp_path / "arbitration.md").write_text(_text().replace(fc.ARB_TITLE, "# Kit comparison", 1))
    with pytest.raises(fc.FigureError):
        fc.committed_md("arbitration", fc.ARB_TITLE, tmp_path)


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("## Matched delays", "## Delays"),
    lambda t: re.sub(r"Kit FO4 inverter delay: [^\n]*?\. ", "", t),
    lambda t: re.sub(r"slow [\d.]+ ps, ", "", t, count=1),
    lambda t: re.sub(r"^\| dly_\d \| \d × \d \|.*\n", "", t, flags=re.M),
    lambda t: re.sub(r"^(\| dly_2 \| \d × \d \| )(\d+)", r"\1x\2", t, count=1, flags=re.M),
    lambda t: re.sub(r"^\| \S+( \(kit\))? \| [\d.]+ \| \d+ / \d+ \| [\d.]+ \|\n", "", t, flags=re.M),
], ids=["no-section", "no-fo4-line", "fo4-corner-missing", "no-delay-rows", "number-garbled", "no-gate-rows"])
def test_a_garbled_arbitration_report_fails(damage):
    text = _text()
    bad = damage(text)
    assert bad != text
    with pytest.raises(fc.FigureError):
        fc.arbitration_figures(bad)


def test_a_row_left_out_is_a_missing_figure():
    """One matched delay's row gone (the others read): its figures are missing, and the comparison names them."""
    text = re.sub(r"^\| dly_3 \| \d × \d \|.*\n", "", _text(), flags=re.M)
    figs = fc.arbitration_figures(text)
    bad = fc.compare(figs, {"dly_3.rise_ps.typ": 626.0, "dly_2.rise_ps.typ": figs["dly_2.rise_ps.typ"]})
    assert len(bad) == 1 and bad[0].startswith("dly_3.rise_ps.typ: missing"), bad


# -- the spread against its own ratios ------------------------------------------------------------------------------

@both_orders(1.91, 2.08)
def test_spread_is_greatest_less_least_over_the_mean(first, second):
    s = fc.spread([first, 2.0, second])
    assert s == pytest.approx(0.17 / ((1.91 + 2.0 + 2.08) / 3))


@pytest.mark.parametrize("factor, ok", [(1.0, True), (2.0, False), (0.5, False)], ids=["as-printed", "doubled", "halved"])
def test_a_spread_off_its_own_ratios_is_named(factor, ok):
    figs = fc.arbitration_figures(_text())
    figs["dly_1.spread"] *= factor
    bad = fc.spread_findings(figs)
    assert (not bad) is ok, bad
    if not ok:
        assert len(bad) == 1 and bad[0].startswith("dly_1.spread: "), bad


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)], ids=["inside", "past"])
def test_a_spread_just_inside_or_past_its_rounding_bound(side, factor, ok):
    """The spread's gate: its own ratios, printed to two decimals, allow (2h + s h) / (mean - h) + 0.05 % (h half
    a unit of the last decimal); just inside it on either side agrees, just past it is named."""
    figs = fc.arbitration_figures(_text())
    q = [figs[f"dly_2.ratio.{c}"] for c in ("typ", "slow", "fast")]
    s, m, h = fc.spread(q), sum(q) / 3, 0.005
    figs["dly_2.spread"] = s + side * factor * ((2 * h + s * h) / (m - h) + 0.0005)
    bad = fc.spread_findings(figs)
    assert (not bad) is ok, bad
