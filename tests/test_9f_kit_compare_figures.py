"""reports/kit_compare.json's measured figures held to benches of their own (adept_slice/sim/figbench.py, compared by
adept_slice/reports/figcheck.py): each cell family (c2, c3, acel, c2r with their named drives) against its kit
composite, written in the bench from its function with the kit cells' own pin names, every arc of a cell in one
transient at the three Liberty corners: the delay ratio per corner (worst arc over worst arc), the energy ratio
(mean per transition, the greatest over the corners), the best drive and its ratios; and each named drive's
drive_load (c2_x2, acel_x2, c2r_x2, lctl_x2: each output's slowest transition at twice the load over its x1's,
simulated at the largest input slew within max_transition). The committed report (every family) and the figures the report's code computes now (the c2
family: its benches run as they are) are each held to the benches within tolerance.figure_bench; the deliberate
test bug tests/fixtures/faults/kit_energy_ratio_doubled.patch applied to a copy of the package must make the
second check fail naming the energy ratios. Also the best drive and the greatest energy ratio on unequal inputs
in both orders, and a missing or garbled report.

Not distinguishable by the benches: the least corner's energy ratio for the greatest (c2: 0.795 against 0.807,
1.5 % apart, within the benches' agreement); tests/test_9d_figures_order.py holds that order on stated inputs."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from adept_slice import spec
from adept_slice.reports import figcheck as fc
from adept_slice.sim import figbench as fb
from adept_slice.verify.faults import apply_patch

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve()
PATCH = ROOT / "tests" / "fixtures" / "faults" / "kit_energy_ratio_doubled.patch"


def quiet(*_a, **_k):
    pass


def both_orders(a, b):
    return pytest.mark.parametrize("first, second", [(a, b), (b, a)], ids=["as-given", "reversed"])


def test_committed_kit_compare_figures_agree_with_their_benches():
    figs = fc.committed("kit_compare", fc.KIT_CMD)
    expected = fc.kit_expected()
    for k, v in expected.items():
        print(f"{k}: report {figs.get(k)!r}, bench {v if isinstance(v, str) else f'{v:.6g}'}")
    bad = fc.compare(figs, expected)
    assert not bad, "\n".join(bad)


def test_committed_drive_load_of_lctl_x2_agrees_with_its_bench():
    """lctl_x2 (no kit composite): its three outputs' drive_load, each output at twice the load with the other two
    at the reference load."""
    figs = fc.committed("kit_compare", fc.KIT_CMD)
    expected = fc.drive_load_expected(("lctl_x2",))
    assert len(expected) == 6, expected
    bad = fc.compare(figs, expected)
    assert not bad, "\n".join(bad)


def kit_compare_now(tmp_path: Path, monkeypatch) -> dict:
    """reports/kit_compare.json as the report's code writes it now, into tmp_path, for the c2 family alone (c2,
    c2_x2 and their kit composite at the three corners, the report's own benches), with the area table and the
    drive ratios as the report reads them."""
    from adept_slice.reports import kitcompare as kc
    monkeypatch.setattr(kc, "EQUIV", {"c2": kc.EQUIV["c2"]})
    out = kc.report(tmp_path / "kit_compare.md", progress=quiet)
    return fc.committed("kit_compare", fc.KIT_CMD, out.parent)


def test_kit_compare_report_code_figures_agree_with_their_benches(tmp_path, monkeypatch):
    figs = kit_compare_now(tmp_path, monkeypatch)
    expected = fc.kit_expected(("c2",))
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


def test_planted_doubled_energy_ratio_is_caught_naming_the_figures(tmp_path):
    """kit_energy_ratio_doubled.patch (each drive's energy ratio taken against half the kit composite's energy)
    applied to a copy of the package: the check of the report's code fails there, naming the energy ratios of c2,
    c2_x2 and the family's best drive, and nothing else."""
    assert PATCH.read_text().startswith("Deliberate test bug")
    bad = _run_in(_copy_with(PATCH, tmp_path / "patched"), "test_kit_compare_report_code_figures_agree_with_their_benches")
    out = bad.stdout + bad.stderr
    assert bad.returncode == 1 and "1 failed" in bad.stdout, out[-3000:]
    named = set(re.findall(r"^E\s+(\S+): [\d.e+-]+ against the bench", out, re.M))
    assert named == {"drive.c2.energy_ratio", "drive.c2_x2.energy_ratio", "c2.energy_ratio"}, out[-3000:]


@pytest.mark.parametrize("what", ["missing", "garbled", "another-command", "no-figures"])
def test_a_missing_or_garbled_kit_compare_report_fails(tmp_path, what):
    good = json.loads((ROOT / "reports" / "kit_compare.json").read_text())
    text = {"missing": None, "garbled": "{" + json.dumps(good), "another-command": json.dumps(dict(good, command=fc.SEQ_CMD)),
            "no-figures": json.dumps({k: v for k, v in good.items() if k != "figures"})}[what]
    if text is not None:
        (tmp_path / "kit_compare.json").write_text(text)
    with pytest.raises(fc.FigureError):
        fc.committed("kit_compare", fc.KIT_CMD, tmp_path)


@both_orders(0.95, 1.10)
def test_best_drive_is_the_least_worst_corner_ratio(first, second):
    worst = {"c2": first, "c2_x2": second}
    assert fc.best_drive(worst) == ("c2" if first < second else "c2_x2")
    assert fc.best_drive({"c2": 1.0, "c2_x2": 1.0}) == "c2"              # the first on a tie


@both_orders(0.79, 0.81)
def test_energy_ratio_is_the_greatest_over_the_corners(first, second):
    assert fc.greatest_over_corners({"typ": first, "slow": 0.8, "fast": second}) == 0.81


@both_orders(1800.0, 2600.0)
def test_drive_ratio_reads_the_slowest_transition(first, second):
    assert fb.slowest([first, 2000.0, second]) == 2600.0
    with pytest.raises(fb.BenchError):
        fb.slowest([])


def test_kit_composites_are_the_cells_functions():
    """Each composite, evaluated on its kit cells' functions with the state fed back, is its cell's logic on every
    input vector from both states."""
    from adept_slice.layout import cells
    f = {"sg13g2_o21ai_1": lambda p: 1 - ((p["A1"] | p["A2"]) & p["B1"]), "sg13g2_nand2_1": lambda p: 1 - (p["A"] & p["B"]),
         "sg13g2_nand3_1": lambda p: 1 - (p["A"] & p["B"] & p["C"]), "sg13g2_or3_1": lambda p: p["A"] | p["B"] | p["C"],
         "sg13g2_a21o_1": lambda p: (p["A1"] & p["A2"]) | p["B1"], "sg13g2_and2_1": lambda p: p["A"] & p["B"],
         "sg13g2_nor2b_1": lambda p: 1 - (p["A"] | (1 - p["B_N"]))}
    import itertools
    for fam, insts in fb.KIT_COMPOSITES.items():
        logic = cells.get(fam).logic
        for vec in itertools.product((0, 1), repeat=len(logic.inputs)):
            for z in (0, 1):
                nets = dict(zip(logic.inputs, vec), Z=z)
                for _ in range(len(insts) + 1):            # settle the inner nets, Z held at its old value
                    for cell, pins in insts:
                        out = next(p for p in pins if p in ("Y", "X"))
                        if pins[out] != "Z":
                            nets[pins[out]] = f[cell]({p: nets.get(n, 0) for p, n in pins.items() if p != out})
                cell, pins = next((c, p) for c, p in insts if p.get("Y", p.get("X")) == "Z")
                out = "Y" if "Y" in pins else "X"
                z1 = f[cell]({p: nets[n] for p, n in pins.items() if p != out})
                assert z1 == logic.nxt(dict(zip(logic.inputs, vec)), z), (fam, vec, z)


@pytest.mark.parametrize("failures, ok", [(0, True), (2, True), (3, False)], ids=["none", "two", "every-bound"])
def test_the_arc_bench_tries_other_step_bounds_only_where_ngspice_stops_on_its_step(tmp_path, monkeypatch, failures,
                                                                                      ok):
    """ngspice stopping with 'Timestep too small' is tried again at 0.8 and 0.6 of the step bound; after the
    third it is an error, and any other failure is one at once."""
    import numpy as np
    from adept_slice.sim.spice import SpiceError
    calls = []

    def waves(deck, vecs, analysis, timeout=1800):
        calls.append(analysis)
        if len(calls) <= failures:
            raise SpiceError("doAnalyses: TRAN:  Timestep too small; time = 2.67456e-08")
        t = np.linspace(0, 40e-9, 4001)
        return {"scale": t, **{v: np.where(t > 4e-9, 1.2, 0.0) if v.startswith("v(") else np.zeros_like(t)
                                for v in vecs}}
    netlist = tmp_path / "stated.spice"
    netlist.write_text("* stated\n")
    monkeypatch.setattr(fb, "waves", waves)
    monkeypatch.setattr(fb, "cell_pex", lambda name: netlist)
    monkeypatch.setattr(fb, "instance", lambda *a, **k: "XDUT stated")
    if ok:
        with pytest.raises(fb.BenchError, match="does not"):    # the stated waveform: no edge after the first
            fb.arcs_bench("c2", "typ")
    else:
        with pytest.raises(SpiceError):
            fb.arcs_bench("c2", "typ")
    assert [a.split()[-1] for a in calls] == [f"{f:g}p" for f in fb.STEP_TRIES][:min(failures + 1, 3)], calls
    monkeypatch.setattr(fb, "waves", lambda *a, **k: (_ for _ in ()).throw(SpiceError("ngspice exit 1, no results")))
    with pytest.raises(SpiceError):
        fb.arcs_bench("c2", "typ")
