"""reports/pg_cells.json's measured figures held to benches of their own (adept_slice/sim/figbench.py, compared by
adept_slice/reports/figcheck.py): ohc's A→Z delays, the sleep leakages of ohc (typ, tt 125 °C) and c2ret, the
awake leakages of c2ret and c2 (DC, every stable state), their ratio, the kit sighold's leakage read from the kit
Liberty. The committed report and the figures the report's code computes now (its sleep, delay and leakage
benches run, the rest of the report stubbed) are each held to the benches within tolerance.figure_bench; the
deliberate test bug tests/fixtures/faults/pg_c2ret_asleep_sum.patch applied to a copy of the package must make
the second check fail naming the figures it doubles. Also: the comparison's gate just inside and past the
tolerance on either side, what it does with a figure missing or not a number, a missing or garbled report, and
the benches' and the check's worst values on unequal inputs in both orders."""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from adept_slice import spec
from adept_slice.reports import figcheck as fc
from adept_slice.sim import figbench as fb
from adept_slice.verify.faults import apply_patch

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve()
PATCH = ROOT / "tests" / "fixtures" / "faults" / "pg_c2ret_asleep_sum.patch"
TOL = spec.value("tolerance.figure_bench")


def quiet(*_a, **_k):
    pass


def both_orders(a, b):
    return pytest.mark.parametrize("first, second", [(a, b), (b, a)], ids=["as-given", "reversed"])


# -- the reports' figures against the benches -----------------------------------------------------------------------

def test_committed_pg_figures_agree_with_their_benches():
    figs = fc.committed("pg_cells", fc.PG_CMD)
    expected = fc.pg_expected()
    for k, v in expected.items():
        print(f"{k}: report {figs.get(k)!r}, bench {v:.6g}")
    bad = fc.compare(figs, expected)
    assert not bad, "\n".join(bad)


def pg_report_now(tmp_path: Path, monkeypatch) -> dict:
    """reports/pg_cells.json as the report's code writes it now, into tmp_path: its sleep bench for ohc (typ,
    tt125) and c2ret (typ), its ohc delay bench and the characterisation's leakage of c2 and c2ret run as they
    are; every other bench of the report (the other cells and corners, the switch runs, the faulted cells, LVS,
    equiv, wake-up, the output-stage comparison, the characterisation's arcs) replaced by a stated stand-in
    whose figures are not compared."""
    from adept_slice.reports import pgcells
    from adept_slice.sim import char, equiv
    from adept_slice.sim.spice import KIT_CORNERS
    real_hold, real_run = pgcells.hold, pgcells.run
    measured = {("ohc", "typ"), ("ohc", "tt125"), ("c2ret", "typ")}
    fault = Path("stand-in-fault.spice")

    def hold(name, corner, v, pex=None, sleep_us=pgcells.SLEEP_US):
        if pex is None and sleep_us == pgcells.SLEEP_US and (name, corner) in measured:
            return real_hold(name, corner, v)
        V = pgcells.HOLD_CORNERS[corner].vdd
        return pgcells.Hold(name, corner, v, V * v, V * v, V * v, 1e-9, None, V)

    def leakage_only(name, corner_key, jobs=4, progress=None):
        logic = char.logic_of(name)
        return SimpleNamespace(leakage=[{"watts": char.leakage(name, char.cell_pex(name), logic,
                                                                 KIT_CORNERS[corner_key], vec, z)}
                                        for vec, z in logic.stable_states()])
    monkeypatch.setattr(pgcells, "hold", hold)
    monkeypatch.setattr(pgcells, "run", lambda deck, **kw: ({"zmin": 1.2, "zmax": 1.2, "vddv_end": 1.2}
                                                            if "VSLEEP" in deck else real_run(deck, **kw)))
    monkeypatch.setattr(pgcells, "variant_pex", lambda name, tag, patch, work=None: (Path("stand-in.gds"), fault))
    monkeypatch.setattr(pgcells, "lvs_gds", lambda *a, **k: SimpleNamespace(ok=False))
    monkeypatch.setattr(pgcells, "wake_time", lambda *a, **k: (0.0, 5e-10))
    monkeypatch.setattr(pgcells, "output_stage_check", lambda corner_key="typ": [
        {"output": "stand-in", "res": {(t, e): (0.1, 0.1) for t in ("inv", "cap") for e in ("rise", "fall")}}])
    monkeypatch.setattr(equiv, "equiv", lambda *a, **k: SimpleNamespace(ok=True, detail="stand-in"))
    monkeypatch.setattr(char, "characterise", leakage_only)
    out = pgcells.report(tmp_path / "pg_cells.md", progress=quiet, jobs=2)
    return fc.committed("pg_cells", fc.PG_CMD, out.parent)


def test_pg_report_code_figures_agree_with_their_benches(tmp_path, monkeypatch):
    figs = pg_report_now(tmp_path, monkeypatch)
    expected = fc.pg_expected()
    bad = fc.compare(figs, expected)
    assert not bad, "FIGURES OFF:\n" + "\n".join(bad)


def _copy_with(patch: Path | None, dst: Path) -> Path:
    """A copy of the package (patched when `patch` is given) beside links to this checkout's build/, cdl/, lib/,
    lef/, verilog/, docs/ and spec/: the copy's code on the same cells, netlists and caches."""
    shutil.copytree(ROOT / "adept_slice", dst / "adept_slice", ignore=shutil.ignore_patterns("__pycache__"))
    (ROOT / "build").mkdir(exist_ok=True)
    for d in ("build", "cdl", "lib", "lef", "verilog", "docs", "spec"):
        if (ROOT / d).exists():
            (dst / d).symlink_to(ROOT / d)
    if patch is not None:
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


def test_planted_doubled_sleep_leakage_is_caught_naming_the_figures(tmp_path):
    """pg_c2ret_asleep_sum.patch (c2ret's sleep leakage the sum of its two states, not their mean) applied to a
    copy of the package: the check of the report's code fails there, naming c2ret.asleep_leak_pW and the ratio
    made of it, and nothing else."""
    assert PATCH.read_text().startswith("Deliberate test bug")
    bad = _run_in(_copy_with(PATCH, tmp_path / "patched"), "test_pg_report_code_figures_agree_with_their_benches")
    out = bad.stdout + bad.stderr
    assert bad.returncode == 1 and "1 failed" in bad.stdout, out[-3000:]
    named = set(re.findall(r"^E\s+(\S+): [\d.e+-]+ against the bench", out, re.M))
    assert named == {"c2ret.asleep_leak_pW", "c2ret.asleep_leak_ratio_c2"}, out[-3000:]


# -- the comparison itself ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("expect", [164.5, -3.2e-9], ids=["positive", "negative"])
@pytest.mark.parametrize("factor, ok", [(1 + TOL * 0.999, True), (1 + TOL * 1.001, False), (1 - TOL * 0.999, True),
                                        (1 - TOL * 1.001, False), (1.0, True), (2.0, False), (0.5, False)],
                         ids=["above-inside", "above-past", "below-inside", "below-past", "equal", "doubled", "halved"])
def test_a_figure_agrees_within_the_tolerance_on_either_side(expect, factor, ok):
    f = fc.finding("x.y", expect * factor, expect)
    assert (f is None) is ok, f
    if not ok:
        assert f.startswith("x.y: "), f


@pytest.mark.parametrize("got", [None, True, "164.5", math.nan, math.inf], ids=["missing", "flag", "text", "nan", "inf"])
def test_a_figure_missing_or_not_a_number_never_agrees(got):
    f = fc.finding("ohc.delay_ps.rise", got, 240.0)
    assert f is not None and f.startswith("ohc.delay_ps.rise: "), f


def test_a_text_figure_agrees_only_when_equal():
    assert fc.finding("c2.best_drive", "c2_x2", "c2_x2") is None
    assert fc.finding("c2.best_drive", "c2", "c2_x2").startswith("c2.best_drive: ")


def test_compare_names_every_figure_off_and_only_those():
    exp = {"a": 1.0, "b": 2.0, "c": 3.0, "d": "x"}
    assert fc.compare({"a": 1.01, "b": 4.0, "d": "y"}, exp) == [
        fc.finding("b", 4.0, 2.0), fc.finding("c", None, 3.0), fc.finding("d", "y", "x")]


@pytest.mark.parametrize("what", ["missing", "garbled", "empty", "another-command", "no-figures"])
def test_a_missing_or_garbled_pg_report_fails(tmp_path, what):
    f = tmp_path / "pg_cells.json"
    good = json.loads((ROOT / "reports" / "pg_cells.json").read_text())
    text = {"missing": None, "garbled": json.dumps(good)[:-40], "empty": "",
            "another-command": json.dumps(dict(good, command="adept-slice kit-compare")),
            "no-figures": json.dumps(dict(good, figures={}))}[what]
    if text is not None:
        f.write_text(text)
    with pytest.raises(fc.FigureError):
        fc.committed("pg_cells", fc.PG_CMD, tmp_path)
    if what == "missing":
        f.write_text(json.dumps(good))
        assert fc.committed("pg_cells", fc.PG_CMD, tmp_path) == good["figures"]


def test_kit_leakage_reads_the_kit_liberty_in_its_unit():
    """sighold: 138.903 pW holding 1 and 184.238 pW holding 0 in the kit's typ Liberty (unit 1pW), over 1.2 V."""
    got = fc.kit_leakage_pa("sg13g2_sighold", "typ")
    V = fb.corner("typ").vdd
    from adept_slice.layout.rules import STDCELL, kit_path
    lib = kit_path(*STDCELL, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    assert 'leakage_power_unit : "1pW"' in lib
    body = lib[lib.index("cell (sg13g2_sighold)"):]
    vals = dict((w, float(v)) for v, w in re.findall(r'value : ([\d.]+);\s*when : "([^"]+)"', body)[:2])
    assert got == pytest.approx({w: v / V for w, v in vals.items()}, rel=1e-12), (got, vals)


# -- the benches' measurements, and their worst values in both orders -------------------------------------------------

def _t(n=11):
    return np.linspace(0.0, 1e-9, n)


def test_crossing_finds_the_edge_asked_for_after_the_time_given():
    t = _t()
    y = np.array([0, 0.2, 0.6, 1.0, 1.2, 1.2, 0.8, 0.4, 0.0, 0.0, 0.0])
    assert fb.crossing(t, y, 0.6, "rise") == pytest.approx(0.2e-9)
    assert fb.crossing(t, y, 0.6, "fall") == pytest.approx(0.65e-9)
    assert fb.crossing(t, y, 0.6, "rise", after=0.3e-9) is None
    assert fb.crossing(t, y, 1.3, "rise") is None


@both_orders(0.3, 1.1)
def test_greatest_and_least_of_a_window(first, second):
    t = _t()
    y = np.full(11, 0.7)
    y[3], y[7] = first, second
    assert fb.greatest(t, y, 0.0, 1e-9) == 1.1 and fb.least(t, y, 0.0, 1e-9) == 0.3
    assert fb.greatest(t, y, 0.55e-9, 1e-9) == max(0.7, second)       # only inside the window


def test_mean_and_integral_over_a_window():
    t = _t()
    y = np.linspace(0.0, 1.0, 11)
    assert fb.integral(t, y, 0.0, 1e-9) == pytest.approx(0.5e-9)
    assert fb.mean(t, y, 0.25e-9, 0.75e-9) == pytest.approx(0.5)
    with pytest.raises(fb.BenchError):
        fb.mean(t, y, 0.5e-9, 2e-9)


@both_orders(240.0, 300.0)
def test_worst_delay_is_the_greatest_arc(first, second):
    arcs = [fb.ArcFigure("A", "rise", "rise", first, 1.0, 1.0), fb.ArcFigure("B", "rise", "rise", 250.0, 1.0, 1.0),
            fb.ArcFigure("A", "fall", "fall", second, 1.0, 1.0)]
    assert fb.worst_delay(arcs) == 300.0
    assert fb.mean_energy(arcs) == 1.0


def test_parse_waves_refuses_what_it_cannot_read():
    ok = [" time v(z) i(vvdd)", " 0 1 2", " 1e-9 1.1 2.2"]
    w = fb.parse_waves(ok, ["v(z)", "i(vvdd)"])
    assert list(w["v(z)"]) == [1.0, 1.1]
    for bad in ([], [" time v(a) i(vvdd)", " 0 1 2", " 1 1 2"], ok[:1] + [" 0 1 x", " 1 1 2"], ok[:2]):
        with pytest.raises(fb.BenchError):
            fb.parse_waves(bad, ["v(z)", "i(vvdd)"])


@pytest.mark.parametrize("v, z_min, z_max, held", [
    (1, 0.9 * 1.2 * 1.001, 1.2, True), (1, 0.9 * 1.2 * 0.999, 1.2, False),
    (0, 0.0, 0.1 * 1.2 * 0.999, True), (0, 0.0, 0.1 * 1.2 * 1.001, False)],
    ids=["one-inside", "one-past", "zero-inside", "zero-past"])
def test_a_sleep_bench_holds_only_within_its_bounds(v, z_min, z_max, held):
    """The sleep benches' premise (the figure is the leakage of a cell that holds): Z never below 90 % of VDD
    holding 1, never above 10 % holding 0; just inside and just past each."""
    assert fb.Asleep(1e-10, z_min, z_max, 1.2).held(v) is held
