"""Layer 9: the block report's figures held to a simulation of their own (adept_slice/block/blockcheck.py).

The gated FIFO with lv slices that tests/test_9_block.py routes (the flow's cached steps: no P&R of its own) is
run once through this bench of its own and once through the block bench (block/measure.py: active and sleep, as
`adept-slice block` runs them, through the flow's step cache). Its figures in the committed
reports/block_fifo4.json and .md, and those the block bench and the report compute now, must agree with this
bench within the specification's tolerance; the deliberate test bugs of tests/fixtures/faults/block_*.patch,
each applied to a copy of the package, must be found, figure by figure, and nothing else. The gate just inside
and just past its limit on each side; the report missing or garbled; the break-even idle time's sense."""
from __future__ import annotations

import json
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from adept_slice.block import blockcheck as fc
from adept_slice.block.run import DEFAULT_SLICES, Result, Variant, run_variant
from adept_slice.paths import BUILD, REPORTS

FAULTS = Path(__file__).resolve().parent / "fixtures" / "faults"
TAG = f"gated_lv_n{DEFAULT_SLICES}"
TOP = "fifo4_gated"
TOL = fc.tolerance()
NAMES = {what: fig for fig, (what, *_) in fc.FIGURES.items()}
FINDING = re.compile(r"^[^:]+: (" + "|".join(re.escape(w) for w in NAMES) + r") \(")


def found(findings: list[str]) -> set[str]:
    """The figures the findings name; a finding that names none is an error of the check."""
    out = set()
    for f in findings:
        m = FINDING.match(f)
        assert m, f"a finding that names no figure: {f}"
        out.add(NAMES[m.group(1)])
    return out


VARIANT = Variant("fifo4", "gated", "lv", DEFAULT_SLICES)


def _routed() -> Result:
    """The routed, signed-off, extracted block of tests/test_9_block.py (cached steps; made here if not yet)."""
    return run_variant(VARIANT, jobs=2, benches=())


def _own(routed: Result) -> dict:
    """This bench's figures of the block (kept under build/ by its decks), with the routed block's core area."""
    got = fc.own_figures(Path(routed.spice), TOP, BUILD / "block" / "fifo4" / routed.tag / "blockcheck")
    return {**got, "area": fc.def_area(Path(routed.gds).with_suffix(".def"))}


def _inrush_fault(routed: Result) -> dict:
    """The block bench's sleep run from a copy with block_inrush_max_for_min.patch (kept under build/)."""
    return fc.bench_patched(FAULTS / "block_inrush_max_for_min.patch", Path(routed.spice), TOP, "sleep",
                            BUILD / "block" / "fifo4" / routed.tag / "blockcheck" / "fault_inrush_max_for_min")


@pytest.fixture(scope="module")
def runs():
    """(this bench's figures, the block bench's Result now, the block bench's sleep figures from a copy with
    block_inrush_max_for_min.patch): the three run side by side, each kept under build/ (this bench's by its
    decks, the flow's by its step keys, the fault's by the fault file and the sources it changes)."""
    routed = _routed()
    with ThreadPoolExecutor(3) as ex:
        now = ex.submit(run_variant, VARIANT, 2, print, ("active", "sleep"))
        fault = ex.submit(_inrush_fault, routed)
        return _own(routed), now.result(), fault.result()


def test_own_bench_is_settled_and_reads_every_figure(runs):
    own, _, _ = runs
    assert fc.settled(own) == [], own
    assert all(fc._number(own[f]) and own[f] > 0 for f in fc.FIGURES), own
    assert own["break_even"] == pytest.approx(own["transition"] / (own["idle"] - own["standby"]))


def test_block_bench_now_agrees_with_the_own_bench(runs):
    """block/measure.py's active and sleep benches as they are, the block report's break-even idle time from
    them, the P&R's core area."""
    own, now, _ = runs
    assert now.ok and not now.errors, (now.errors, now.reads_ok)
    got = fc.bench_now(now)
    assert set(got) == set(fc.FIGURES)
    assert fc.compare(got, own, f"{TAG} now") == []


def test_committed_block_report_agrees_with_the_own_bench(runs):
    own, _, _ = runs
    c = fc.committed(TAG)
    assert set(c["json"]) | set(c["md"]) == set(fc.FIGURES)
    assert fc.compare(c["json"], own, f"reports/block_fifo4.json {TAG}") == []
    assert fc.compare(c["md"], own, f"reports/block_fifo4.md {TAG}") == []


def test_inrush_taken_as_the_greatest_current_is_found(runs):
    """tests/fixtures/faults/block_inrush_max_for_min.patch: the copy's sleep bench on the extracted block; only
    the peak inrush current is found."""
    own, _, bad = runs
    assert set(bad) == {"idle", "standby", "wake", "inrush", "transition"}
    assert found(fc.compare(bad, own, "patched")) == {"inrush"}, fc.compare(bad, own, "patched")


def test_break_even_with_the_transition_counted_twice_is_found(runs, tmp_path):
    """tests/fixtures/faults/block_breakeven_transition_doubled.patch: the copy's report computes the break-even
    idle time from the block bench's figures now; only it is found."""
    from adept_slice.verify.faults import run_patched
    own, now, _ = runs
    bad = run_patched(FAULTS / "block_breakeven_transition_doubled.patch", "adept_slice.block.blockcheck:bench_now",
                      (now,), work=tmp_path)
    assert found(fc.compare(bad, own, "patched")) == {"break_even"}


def test_every_block_fault_file_is_tried():
    assert sorted(p.stem for p in FAULTS.glob("block_*.patch")) == ["block_breakeven_transition_doubled",
                                                                    "block_inrush_max_for_min"]


# --------------------------------------------------------------------------------------------------------------
# the gate and the break-even idle time, on stated figures

REF = {"energy": 1.64e-12, "cycle": 2.8e-9, "latency": 2.87e-9, "i_peak": 1.0e-3, "idle": 1.38e-7,
       "standby": 3.69e-9, "wake": 1.66e-9, "inrush": 6.7e-3, "transition": 7.6e-12, "break_even": 5.66e-5,
       "area": 5406.9}


@pytest.mark.parametrize("fig", sorted(REF))
@pytest.mark.parametrize("factor, ok", [(1 + TOL * 0.99, True), (1 + TOL * 1.01, False),
                                        (1 - TOL * 0.99, True), (1 - TOL * 1.01, False)],
                         ids=["above-inside", "above-past", "below-inside", "below-past"])
def test_block_gate_just_inside_and_past_either_side(fig, factor, ok):
    got = fc.compare({fig: REF[fig] * factor}, REF, "t")
    assert (got == []) is ok and (ok or found(got) == {fig}), got


def test_no_number_never_agrees():
    for bad in (None, float("nan"), "56.6", True):
        got = fc.compare({"break_even": bad}, REF, "t")
        assert len(got) == 1 and "no figure" in got[0], got
    assert "no figure to hold it to" in fc.compare({"wake": 1.66e-9}, {"wake": None}, "t")[0]
    assert "no bench holds" in fc.compare({"droop": 1e-3}, REF, "t")[0]


@pytest.mark.parametrize("idle, standby", [(1.38e-7, 3.69e-9), (3.69e-9, 1.38e-7)], ids=["as-given", "reversed"])
def test_break_even_is_over_idle_less_standby_and_none_where_sleep_saves_nothing(idle, standby):
    """Unequal idle and standby powers in both orders: the break-even is transition / (idle − standby) where the
    block leaks less asleep, and none (never a negative time) the other way round."""
    got = fc.break_even({"transition": 7.6e-12, "idle": idle, "standby": standby})
    if idle > standby:
        assert got == pytest.approx(7.6e-12 / (idle - standby))
    else:
        assert got is None
    assert fc.break_even({"transition": 7.6e-12, "idle": idle, "standby": None}) is None


@pytest.mark.parametrize("first, ok", [(1 + TOL * 0.99, True), (1 + TOL * 1.01, False),
                                       (1 - TOL * 0.99, True), (1 - TOL * 1.01, False)],
                         ids=["first-above-inside", "first-above-past", "first-below-inside", "first-below-past"])
def test_standby_halves_must_agree(first, ok):
    """The own bench's standby is settled when its first half agrees with its second (the figure) within the
    tolerance, either way."""
    got = fc.settled({"standby_first": 3.6e-9 * first, "standby": 3.6e-9, "idle": 1.38e-7})
    assert (got == []) is ok, got


def test_standby_not_below_idle_fails():
    assert fc.settled({"standby_first": 1.4e-7, "standby": 1.4e-7, "idle": 1.38e-7})
    assert fc.settled({"standby_first": None, "standby": 3.6e-9, "idle": 1.38e-7})


def test_core_area_from_the_rows_of_a_def(tmp_path):
    d = tmp_path / "b.def"
    d.write_text("UNITS DISTANCE MICRONS 1000 ;\nROW ROW_0 CoreSite 6720 7560 N DO 149 BY 1 STEP 480 0 ;\n"
                 "ROW ROW_1 CoreSite 6720 11340 FS DO 100 BY 1 STEP 480 0 ;\n")
    assert fc.def_area(d) == pytest.approx(249 * 0.48 * 3.78)
    d.write_text("UNITS DISTANCE MICRONS 1000 ;\nROW ROW_0 NoSite 0 0 N DO 1 BY 1 STEP 480 0 ;\n")
    with pytest.raises(fc.CheckError, match="does not size"):
        fc.def_area(d)
    d.write_text("UNITS DISTANCE MICRONS 1000 ;\n")
    with pytest.raises(fc.CheckError, match="no ROW"):
        fc.def_area(d)


# --------------------------------------------------------------------------------------------------------------
# the committed report missing or garbled (copies)

@pytest.fixture
def copies(tmp_path):
    for s in ("json", "md"):
        shutil.copy(REPORTS / f"block_fifo4.{s}", tmp_path / f"block_fifo4.{s}")
    return tmp_path


def test_report_copies_read_as_committed(copies):
    c = fc.committed(TAG, reports=copies)
    assert set(c["json"]) == {f for f, (_, k, _, _) in fc.FIGURES.items() if k}
    assert set(c["md"]) == set(fc.MD_ROWS_BY)
    # json and table agree to the table's three digits
    assert fc.compare(c["md"], c["json"] | {"break_even": c["md"]["break_even"]}, "t", tol=0.005) == []


@pytest.mark.parametrize("which", ["json", "md"])
def test_missing_report_fails(copies, which):
    (copies / f"block_fifo4.{which}").unlink()
    with pytest.raises(fc.CheckError, match="is missing"):
        fc.committed(TAG, reports=copies)


def test_garbled_json_fails(copies):
    j = copies / "block_fifo4.json"
    j.write_text(j.read_text()[:300])
    with pytest.raises(fc.CheckError, match="no report's figures"):
        fc.committed(TAG, reports=copies)


@pytest.mark.parametrize("key", ["sleep.standby", "active.energy", "core_area_um2"])
def test_json_figure_removed_or_no_number_fails(copies, key):
    j = copies / "block_fifo4.json"
    data = json.loads(j.read_text())
    del data["figures"][f"{TAG}.{key}"]
    j.write_text(json.dumps(data))
    with pytest.raises(fc.CheckError, match=re.escape(f"{TAG}.{key} is missing")):
        fc.committed(TAG, reports=copies)
    data["figures"][f"{TAG}.{key}"] = "3.69e-09"
    j.write_text(json.dumps(data))
    with pytest.raises(fc.CheckError, match="no number"):
        fc.committed(TAG, reports=copies)


def _md_cell(md: Path, row: str, new: str) -> None:
    text = md.read_text()
    head = next(l for l in text.splitlines() if l.startswith("| |") and f" {TAG} " in l)
    col = [h.strip() for h in head.strip().strip("|").split("|")].index(TAG)
    line = next(l for l in text.splitlines() if l.startswith(f"| {row} |"))
    cells = line.strip().strip("|").split("|")
    cells[col] = f" {new} "
    md.write_text(text.replace(line, "|" + "|".join(cells) + "|"))


def test_md_number_garbled_fails(copies):
    _md_cell(copies / "block_fifo4.md", "break-even idle time µs", "56,6")
    with pytest.raises(fc.CheckError, match="'56,6' is no number"):
        fc.committed(TAG, reports=copies)


def test_md_figure_left_out_fails(copies):
    _md_cell(copies / "block_fifo4.md", "wake-up: SLEEP low → VDDV at 95 % ns", "—")
    with pytest.raises(fc.CheckError, match="no number"):
        fc.committed(TAG, reports=copies)


def test_md_row_removed_fails(copies):
    md = copies / "block_fifo4.md"
    md.write_text("\n".join(l for l in md.read_text().splitlines() if not l.startswith("| transition energy")))
    with pytest.raises(fc.CheckError, match="no row 'transition energy"):
        fc.committed(TAG, reports=copies)


def test_md_without_the_blocks_column_fails(copies):
    md = copies / "block_fifo4.md"
    md.write_text(md.read_text().replace(f"| {TAG} |", "| gated_lv |"))
    with pytest.raises(fc.CheckError, match=f"no table with a column {TAG}"):
        fc.committed(TAG, reports=copies)


def test_md_break_even_doubled_is_found(copies):
    md = copies / "block_fifo4.md"
    c = fc.committed(TAG, reports=copies)
    _md_cell(md, "break-even idle time µs", f"{c['md']['break_even'] * 2e6:.3g}")
    bad = fc.committed(TAG, reports=copies)
    assert found(fc.compare(bad["md"], c["md"], "t")) == {"break_even"}


# --------------------------------------------------------------------------------------------------------------
# a run that stops on its time step is made again with a smaller one, at most three times (a stated runner)

def _stated_runner(monkeypatch, outcomes):
    """blockcheck.run replaced: each call takes the next outcome ("step": stopped on a time step too small,
    "other": failed otherwise, "ok": every figure of the active run) and records the deck's largest step."""
    steps = []

    def run(text, keep, timeout, strict):
        steps.append(re.search(r"^tran \S+ \S+ 0 (\S+) uic", text, re.M).group(1))
        what = outcomes[len(steps) - 1]
        keep.mkdir(parents=True, exist_ok=True)
        (keep / "ngspice.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 5e-06\n"
                                          if what == "step" else "Error: something else\n")
        return {k: 1e-12 for k in fc.RUNS["active"]} if what == "ok" else {}
    monkeypatch.setattr(fc, "run", run)
    return steps


def _one_active_run(tmp_path):
    spice = tmp_path / "b.spice"
    spice.write_text(".subckt fifo4_gated Ain Aout D[0] Q[0] RESET_B Rin Rout SLEEP SLEEP_B VDD VDDV VSS\n.ends\n")
    return fc._own_run(spice, TOP, tmp_path / "work", "active", "typ", fc.Plan())


@pytest.mark.parametrize("outcomes, tries", [(["ok"], 1), (["step", "ok"], 2), (["step", "step", "ok"], 3)],
                         ids=["first", "second", "third"])
def test_a_run_stopped_on_its_step_is_made_again_with_a_smaller_one(monkeypatch, tmp_path, outcomes, tries):
    steps = _stated_runner(monkeypatch, outcomes)
    assert _one_active_run(tmp_path) == {k: 1e-12 for k in fc.RUNS["active"]}
    assert steps == ["20p", "16p", "12p"][:tries], steps


@pytest.mark.parametrize("outcomes, tries", [(["step", "step", "step"], 3), (["other"], 1), (["step", "other"], 2)],
                         ids=["three-steps", "other-failure", "step-then-other"])
def test_a_run_that_fails_otherwise_or_three_times_fails(monkeypatch, tmp_path, outcomes, tries):
    steps = _stated_runner(monkeypatch, outcomes)
    with pytest.raises(fc.CheckError, match="gave no energy"):
        _one_active_run(tmp_path)
    assert len(steps) == tries, steps
