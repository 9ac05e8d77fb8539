"""Worst, least and greatest values of the reports, the block flow and the sizing loop, each on unequal inputs in
both orders (a figure that takes the greatest where it should take the least, or the other way round, fails
here), and the rerun's agreement gate just inside and just past the specification's tolerance on either side.

No block is routed and no simulator runs: the functions are given results as the flow would, or their
simulation step is replaced by one that returns stated figures. The last tests apply the deliberate test bugs of
tests/fixtures/cases (c-worst-slack-order, c-penalty-order) to a copy of the package and run the order tests
that must see them against that copy."""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from adept_slice import spec
from adept_slice.block.run import Result, block_figures
from adept_slice.verify.faults import apply_patch

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve()
FIXTURES = ROOT / "tests" / "fixtures" / "cases"


def both_orders(a, b):
    """The two orders of a pair, as parametrize ids say them."""
    return pytest.mark.parametrize("first, second", [(a, b), (b, a)], ids=["as-given", "reversed"])


def quiet(*_a, **_k):
    pass


# --------------------------------------------------------------------------------------------------------------
# the block report (block/run.py block_figures): worst STA slacks over the corners, the failing density span

def _sta(latency_slack: float, margins: dict) -> dict:
    return {"latency": 5.0 - latency_slack, "latency_slack": latency_slack, "cycle": 4.0, "margin": margins}


@both_orders(1.9, -0.05)
def test_block_worst_latency_slack_is_the_least_over_the_corners(first, second):
    """A latency slack of +1.9 ns at one corner and -0.05 ns at another is a worst slack of -0.05 ns, whichever
    corner comes first; a third corner in between changes nothing."""
    r = Result("gated_lv_n5", sta={"typ": _sta(first, {1: 0.2, 2: 0.3}), "slow": _sta(second, {1: 0.2, 2: 0.3}),
                                    "fast": _sta(0.7, {1: 0.2, 2: 0.3})})
    F = block_figures({"gated_lv_n5": r}, 1.0)
    assert F["sta_slack"]["latency"]["lv"] == min(first, second) == -0.05, F["sta_slack"]


@both_orders(0.31, -0.024)
def test_block_worst_bundling_margin_is_the_least_over_corners_and_stages(first, second):
    """The bundling margin figure is the least over every corner and every stage with logic."""
    r = Result("gated_hv_n6", sta={"typ": _sta(1.0, {1: first, 2: 0.5}), "slow": _sta(1.0, {1: 0.4, 2: second}),
                                    "fast": _sta(1.0, {1: 0.6, 2: 0.45})})
    F = block_figures({"gated_hv_n6": r}, 1.0)
    assert F["sta_slack"]["bundling"]["hv"] == -0.024, F["sta_slack"]
    assert F["sta_slack"]["latency"]["hv"] == 1.0


@both_orders(0.05, 0.2)
def test_block_density_span_runs_from_the_least_to_the_greatest(first, second):
    """A density rule failing on two blocks is reported with its figure from the least to the greatest."""
    dens = lambda x: SimpleNamespace(failed=["M2.j"], rules=[SimpleNamespace(rule="M2.j", status="FAIL", measured=x)])
    res = {"gated_lv_n5": Result("gated_lv_n5", density=dens(first)),
           "ungated": Result("ungated", density=dens(second))}
    F = block_figures(res, 1.0)
    assert F["density"]["failing_text"] == "M2.j on 2 of 2 (5.0%–20.0%)", F["density"]


# --------------------------------------------------------------------------------------------------------------
# the sizing loop (block/loop.py): the switch penalty, the gate on it, the winner, the search, the figures

def _pair(cycle_ratio: float, latency_ratio: float, energy: float = 1e-13, ok: bool = True):
    """A gated block and its VDDV-tied reference whose cycle and latency differ by the given ratios."""
    cb, lb = 4e-9, 3e-9
    res = Result("gated_lv", ok=ok, figures={"active.cycle": cb * cycle_ratio, "active.latency": lb * latency_ratio,
                                              "active.energy": energy})
    ideal = Result("gated_lv_tied", ok=True, figures={"active.cycle": cb, "active.latency": lb})
    return res, ideal


@both_orders(1.02, 1.12)
def test_switch_penalty_is_the_worse_ratio(first, second):
    """Cycle ratio 1.02 and latency ratio 1.12 (or the other way round): the switch's penalty is 12 %."""
    from adept_slice.block.loop import _penalty
    res, ideal = _pair(first, second)
    assert _penalty(res, ideal) == pytest.approx(0.12, abs=1e-12)


def _fake_loop(monkeypatch, model):
    """run_loop with the estimate and the measurement replaced: model(n) -> (cycle ratio, latency ratio, energy)."""
    from adept_slice.block import loop
    monkeypatch.setattr(loop, "estimate", lambda base, droop, penalty, cell: (4, {}))

    def with_ideal(case, flavour, n, jobs, progress, benches):
        c, l, e = model(n)
        res, ideal = _pair(c, l, e)
        res.tag = f"gated_{flavour}_n{n}"
        return res, ideal
    monkeypatch.setattr(loop, "_with_ideal", with_ideal)
    return loop


TARGET = max(spec.value("loop.penalties"))
D = TARGET * 1e-3            # just inside / just past the target


@pytest.mark.parametrize("cycle, latency, meets", [
    (1 + TARGET - D, 1.0, True), (1 + TARGET + D, 1.0, False),
    (1.0, 1 + TARGET - D, True), (1.0, 1 + TARGET + D, False),
    (1 + TARGET - D, 1 + TARGET + D, False), (1 + TARGET + D, 1 + TARGET - D, False)],
    ids=["cycle-inside", "cycle-past", "latency-inside", "latency-past", "worse-latency-past", "worse-cycle-past"])
def test_loop_count_meets_only_when_its_worse_ratio_does(monkeypatch, cycle, latency, meets):
    """The loop's gate: a count meets the penalty target when the worse of its two ratios is within it; just past
    it on either ratio (the other one inside) it misses and is no winner."""
    loop = _fake_loop(monkeypatch, lambda n: (cycle, latency, 1e-13))
    lr = loop.run_loop("fifo4", TARGET, "lv", Result("ungated"), Result("ungated"), jobs=1, progress=quiet,
                       max_rounds=1, start=6, width=1)
    assert [r.n for r in lr.rounds] == [6]
    r = lr.rounds[0]
    assert r.penalty == pytest.approx(max(cycle, latency) - 1, rel=1e-9)
    assert r.meets is meets and (lr.winner is r if meets else lr.winner is None), (r.penalty, TARGET)


@both_orders(1e-13, 2e-13)
def test_loop_winner_is_the_least_energy_among_the_counts_that_meet(monkeypatch, first, second):
    """Counts 4 and 8 both meet, 2 and 3 miss; the winner is whichever of 4 and 8 costs less energy."""
    loop = _fake_loop(monkeypatch, lambda n: (1.0 if n >= 4 else 1 + 2 * TARGET, 1.0,
                                              {4: first, 8: second}.get(n, 5e-13)))
    lr = loop.run_loop("fifo4", TARGET, "lv", Result("ungated"), Result("ungated"), jobs=3, progress=quiet,
                       max_rounds=4, start=8, width=3)
    assert {r.n for r in lr.rounds if r.meets} >= {4, 8}
    assert lr.winner is not None and lr.winner.n == (4 if first < second else 8), ([(r.n, r.energy) for r in lr.rounds],
                                                                                 lr.stop)
    assert lr.winner.energy == min(first, second)


def test_loop_search_bracket_is_the_greatest_miss_and_the_least_meet():
    """Known counts 3 and 5 miss, 9 and 12 meet: the next round splits 5 … 9, and the search ends on the
    greatest count that misses beside the least that meets."""
    from adept_slice.block.loop import search
    rounds = []
    model = lambda n: SimpleNamespace(meets=n >= 7, energy=1.0 + n, penalty=TARGET * 7 / n)
    stop = search(10, model, max_rounds=2, target=TARGET, width=3, on_round=lambda k, c: rounds.append((k, list(c))),
                  known=[12, 3, 9, 5])
    assert rounds[0] == (0, [12, 9, 5, 3]) and rounds[1] == (1, [8, 7, 6]), rounds
    assert "N = 6 misses, N = 7 meets" in stop, stop


@both_orders(10.0, 8.0)
def test_loop_search_stops_when_the_smaller_count_costs_more(first, second):
    """Counts 4 and 6 both meet: the search stops when 4 costs more energy than 6, and not the other way round."""
    from adept_slice.block.loop import search
    energy = {4: first, 6: second}
    stop = search(6, lambda n: SimpleNamespace(meets=True, energy=energy[n], penalty=0.0), max_rounds=0,
                  target=TARGET, width=1, known=[6, 4])
    if first > second:
        assert stop == "N = 4 meets but costs more energy than N = 6", stop
    else:
        assert stop.startswith("round limit"), stop


@pytest.mark.parametrize("penalty, raised", [(10 * TARGET, 16), (1.6 * TARGET, 7), (0.5 * TARGET, 5)],
                         ids=["capped-at-4n", "n-times-penalty-over-target", "at-least-n-plus-1"])
def test_loop_search_raises_a_missing_count_within_its_bounds(penalty, raised):
    """A count of 4 that misses (its penalty given) is raised to 4·penalty/target, at least 5 and at most 16."""
    from adept_slice.block.loop import search
    rounds = []
    search(4, lambda n: SimpleNamespace(meets=False, energy=1.0, penalty=penalty if n == 4 else 2 * TARGET),
           max_rounds=1, target=TARGET, width=1, on_round=lambda k, c: rounds.append((k, list(c))), known=[4])
    assert rounds == [(0, [4]), (1, [raised])], rounds


@pytest.mark.parametrize("flavour, winner, half", [("lv", 10, 5), ("lv", 2, 1), ("hv", 12, 6), ("hv", 4, 2)])
def test_loop_halved_count_is_half_the_winner_not_below_one_unit(monkeypatch, flavour, winner, half):
    """The winner with half its slices: half of it (hv: in row pairs), never fewer than one slice (hv: a pair)."""
    from adept_slice.block.loop import LoopResult, Round, halved
    _fake_loop(monkeypatch, lambda n: (1 + 2 * TARGET, 1.0, 1e-13))
    lr = LoopResult(flavour, TARGET, winner, {}, winner=Round(winner, Result("w"), 0.01, 1e-13, True, 1.0))
    h = halved("fifo4", lr, Result("ungated"), jobs=1, progress=quiet)
    assert h is not None and h.n == half and not h.meets


def test_loop_first_size_is_the_ceiling_of_ron_over_the_allowed_resistance(monkeypatch):
    """Mutoh's first size: ceil(Ron / R_max), at least one slice."""
    from adept_slice.block import loop
    base = Result("ungated", figures={"active.cycle": 4e-9, "active.i_avg": 1e-4, "active.i_peak": 1e-3})
    droop = Result("ungated", figures={"active.cycle": 4.2e-9})
    s = (4.2 / 4.0 - 1) / loop.DV
    r_max = TARGET / s / 1e-3
    for ron, n0 in ((6.5 * r_max, 7), (0.2 * r_max, 1)):
        monkeypatch.setattr(loop, "slice_ron", lambda cell, ron=ron: ron)
        got, est = loop.estimate(base, droop, TARGET, "hdr_lv_x2")
        assert got == n0 and est["r_max"] == pytest.approx(r_max), (got, est)


@both_orders(30.0, 120.0)
def test_loop_figures_take_the_longest_count_and_the_last_round(first, second):
    """reports/loop_*.json: the longest count this run measured (round 0, counts of earlier runs, left out) and
    the last round of each flavour."""
    from adept_slice.block.loop import LoopResult, Round, loop_figures
    rd = lambda n, it, sec: Round(n, Result("x"), 0.05, 1e-13, True, sec, None, it)
    lv = LoopResult("lv", TARGET, 4, {}, rounds=[rd(4, 0, 999.0), rd(5, 1, first), rd(6, 2, second)])
    hv = LoopResult("hv", TARGET, 4, {}, rounds=[rd(8, 3, 10.0), rd(6, 1, 20.0)])
    F = loop_figures([lv, hv], {}, 500.0)
    assert F["count_wall_max_s"] == 120.0 and F["counts_measured"] == 4, F
    assert F["rounds"] == {"lv": 2, "hv": 3}, F


# --------------------------------------------------------------------------------------------------------------
# the rerun (block/rerun.py): agreement within the specification's tolerance, and the greatest difference

TOL = spec.value("tolerance.rerun")


@pytest.mark.parametrize("loop_value", [2.5e-9, 3.1e-14, -4.0e-7], ids=["cycle-like", "energy-like", "negative"])
@pytest.mark.parametrize("factor, ok", [(1 + TOL * 0.999, True), (1 + TOL * 1.001, False),
                                        (1 - TOL * 0.999, True), (1 - TOL * 1.001, False), (1.0, True)],
                         ids=["above-inside", "above-past", "below-inside", "below-past", "equal"])
def test_rerun_agrees_within_the_tolerance_on_either_side(loop_value, factor, ok):
    """A rerun figure just inside the tolerance above or below the loop's agrees; just past it, it does not."""
    from adept_slice.block.rerun import within
    assert within(loop_value, loop_value * factor) is ok, (loop_value, factor, TOL)


def test_rerun_without_a_figure_never_agrees():
    from adept_slice.block.rerun import within
    assert within(2.5e-9, None) is False


@both_orders(0.03, 0.08)
def test_rerun_report_keeps_the_greatest_difference(tmp_path, first, second):
    """reports/rerun_*.json max_rel_diff is the greatest relative difference, whichever figure it is."""
    import json
    from adept_slice.block.rerun import write_report, within
    rows = [(k, a, a * (1 + d), within(a, a * (1 + d)))
            for k, a, d in (("active.cycle", 4e-9, first), ("active.energy", 2e-13, -second),
                            ("active.latency", 3e-9, 0.01))]
    out = write_report(tmp_path / "rerun_fifo4_p05_lv.md", "test", tmp_path, rows, 1.0)
    got = json.loads(out.with_suffix(".json").read_text())["figures"]
    assert got["max_rel_diff"] == pytest.approx(0.08), got
    # a figure the rerun lost leaves no figure to judge
    rows.append(("sleep.idle", 1e-9, None, False))
    out = write_report(tmp_path / "rerun_fifo4_p05_lv.md", "test", tmp_path, rows, 1.0)
    assert json.loads(out.with_suffix(".json").read_text())["figures"]["max_rel_diff"] is None


# --------------------------------------------------------------------------------------------------------------
# block STA (block/sta.py): the worst delay of an arc, the slowest neighbouring pair, the worst bit

def _dcalc(tag: str, delays) -> str:
    return f"DCALC {tag}\n" + "".join(f"Delay = {d:.4f}\n" for d in delays) + f"ENDD {tag}\n"


@both_orders(0.12, 0.31)
def test_sta_arc_delay_is_the_worst_over_its_edges_and_inputs(first, second):
    """An arc reported twice (two inputs of one step) with rise and fall delays: its delay is the greatest."""
    from adept_slice.block.sta import parse_dcalc
    text = _dcalc("ack1_0", [first, 0.05]) + _dcalc("ack1_0", [0.07, second]) + _dcalc("ack2_0", [second, first])
    assert parse_dcalc(text) == {"ack1_0": 0.31, "ack2_0": 0.31}


def _sta_log(stage_fwd: list[float], ack_arc: float, slacks: dict[int, list[float]]) -> str:
    """An STA log as the block's script prints it (both passes alike): forward path, data paths, acknowledge arcs."""
    from adept_slice.block.fifo import STAGES
    from adept_slice.block.sta import ACK_CHAIN
    pins = ["Rin"] + [f"s{k}_ctl/ZC" for k in range(1, STAGES)] + [f"s{STAGES}_ctl/Z", "Rout"]
    times = [0.0]
    for f in stage_fwd:
        times.append(times[-1] + f)
    times.append(times[-1] + 0.05)
    L = ["ANNOT", "Found 0 unannotated drivers.", "ENDANNOT", "BEGIN forward"]
    L += [f"   {t:.4f}   {t:.4f} ^ {p}" for p, t in zip(pins, times)]
    L += ["   1.0000   slack (MET)", "END forward"]
    for k, ss in slacks.items():
        for i, s in enumerate(ss):
            L += [f"BEGIN data{k}_{i}", f"   {s:.4f}   slack ({'MET' if s >= 0 else 'VIOLATED'})", f"END data{k}_{i}"]
    text = "\n".join(L) + "\n"
    for k in range(1, STAGES + 1):
        for j in range(len(ACK_CHAIN["gated"])):
            text += _dcalc(f"ack{k}_{j}", [ack_arc])
    return text


@pytest.mark.parametrize("slow_stage", [2, 4], ids=["first-pair", "last-pair"])
@pytest.mark.parametrize("worst_bit", [0, 7], ids=["first-bit", "last-bit"])
def test_sta_cycle_is_the_slowest_pair_and_margin_the_worst_bit(tmp_path, monkeypatch, slow_stage, worst_bit):
    """STA of a block whose forward delays are 0.4 ns but one stage's 1.0 ns: the cycle estimate is that of the
    slowest neighbouring pair, wherever it is; the bundling margin of a stage is its worst bit's slack (plus the
    margin the budget keeps), wherever that bit is."""
    from adept_slice.block import sdc, sta
    from adept_slice.block.fifo import STAGES, WIDTH
    fwd = [1.0 if k == slow_stage else 0.4 for k in range(1, STAGES + 1)]
    bits = [0.3 - 0.01 * i for i in range(WIDTH)]
    bits[worst_bit] = -0.02
    text = _sta_log(fwd, 0.05, {1: bits, 2: [0.5] * WIDTH})
    monkeypatch.setattr(sta, "_openroad", lambda *a, **k: text)
    odb = tmp_path / "fifo4_gated.odb"
    odb.with_suffix(".v").write_text("module fifo4_gated (Rin);\n  input Rin;\nendmodule\n")
    r = sta.run(odb, "gated", "typ", tmp_path / "sta")
    v = sdc.values()
    ack = v["derate_late"] * 0.05 * len(sta.ACK_CHAIN["gated"])
    assert r.cycle == pytest.approx(2 * (1.0 + ack)), (r.forward, r.acknowledge)
    assert r.margin[1] == pytest.approx(-0.02 + v["bundling_margin"]) and \
        r.margin[2] == pytest.approx(0.5 + v["bundling_margin"]), r.margin


# --------------------------------------------------------------------------------------------------------------
# density after fill (block/density.py): a window rule's figure is its worst window

@both_orders(0.12, 0.31)
def test_density_window_figure_is_the_worst_window(first, second):
    """A minimum-density window rule reports its least window, a maximum-density one its greatest."""
    from adept_slice.block.density import _judge, density_rules
    rules = {r["rule"]: r for r in density_rules()}
    lo = next(n for n, r in rules.items() if r["kind"] == "window" and r["bound"] == "min")
    hi = next(n for n, r in rules.items() if r["kind"] == "window" and r["bound"] == "max")
    pct = lambda *xs: [{"ratio_percent": 100 * x} for x in xs]
    markers = {lo: pct(first, 0.2, second), hi: pct(first, 0.2, second)}
    got = {r.rule: r for r in _judge({"layers": {}}, markers, {"layers": {}}, (1000.0, 1000.0))}
    assert got[lo].status == got[hi].status == "FAIL"
    assert got[lo].measured == pytest.approx(0.12) and got[hi].measured == pytest.approx(0.31), (got[lo], got[hi])


# --------------------------------------------------------------------------------------------------------------
# block P&R plan (block/pnr.py): the switch column's width, the group a slice row belongs to

@both_orders(3, 5)
def test_pnr_column_width_is_its_widest_row(first, second):
    from adept_slice.block.pnr import column_width
    mac = {"iso_l": SimpleNamespace(width=1.0), "iso_r": SimpleNamespace(width=1.0), "s": SimpleNamespace(width=2.0)}
    col = {0: [("a", "iso_l")] + [(f"x{j}", "s") for j in range(first)] + [("b", "iso_r")],
           1: [("c", "iso_l")] + [(f"y{j}", "s") for j in range(second)] + [("d", "iso_r")]}
    assert column_width(col, mac) == 2.0 + 2.0 * 5


@pytest.mark.parametrize("wide_first", [True, False], ids=["wide-first", "wide-last"])
def test_pnr_core_holds_its_widest_cell(wide_first):
    """A core whose cells' area alone would make it narrower than its widest cell is still that cell and two
    sites wide, wherever the wide cell is in the list."""
    from adept_slice.block.pnr import SITE_W, Macro, plan
    mac = {"a": Macro("a", 1.0, 3.78, "CORE", {}), "big": Macro("big", 60.0, 3.78, "CORE", {})}
    cells = ["big"] + ["a"] * 4 if wide_first else ["a"] * 4 + ["big"]
    rows, w, col, cw = plan(cells, mac, False, None, 0)
    assert w >= 60.0 + 2 * SITE_W - 1e-9 and col == {} and cw == 0.0, (rows, w)


def test_pnr_slice_rows_follow_the_last_stage_at_or_below_them():
    """Sequenced column, stages in rows 0 and 2: rows 0-1 are group 0, rows 2-3 group 1."""
    from adept_slice.block.pnr import column_connections
    col = {r: [(f"r{r}_s", "hdr_lv_x2")] + ([(f"r{r}_seq", "seq")] if r in (0, 2) else []) for r in range(4)}
    c = column_connections(col)
    assert [c[f"r{r}_s"]["SLEEP"] for r in range(4)] == ["SLEEP_G0", "SLEEP_G0", "SLEEP_G1", "SLEEP_G1"], c


# --------------------------------------------------------------------------------------------------------------
# reports: matched-delay spread, mutex worst races, kit comparison, switch length, topology, sequencer, pg cells

@both_orders(0.9, 1.2)
def test_matched_delay_spread_is_greatest_less_least_over_the_mean(first, second):
    from adept_slice.reports.arbitration import tracking_spread
    s = tracking_spread([first, 1.0, second])
    assert s == pytest.approx(0.3 / ((0.9 + 1.0 + 1.2) / 3)) and s > 0


@pytest.mark.parametrize("at", [0, -1], ids=["first-race", "last-race"])
def test_mutex_sweep_keeps_the_longest_resolution_and_the_highest_overlap(monkeypatch, at):
    """Over the races of a sweep, the longest resolution time and the greatest overlap of both grants, wherever
    they fall."""
    from adept_slice.reports import arbitration as arb
    calls = []
    n = 16                                   # 8 offsets either side of the balance point

    def race(corner, sep, pex=None):
        i = len(calls)
        calls.append(sep)
        big = i == (at % n)
        return arb.Race(sep, 1, 5e-10 if big else 1e-10 + 1e-12 * i, 0.3 if big else 0.01 + 0.001 * i)
    monkeypatch.setattr(arb, "balance", lambda corner, pex=None: (1e-15, 10))
    monkeypatch.setattr(arb, "race", race)
    got = arb.sweep("typ")
    assert len(calls) == n and got["longest"] == 5e-10 and got["peak"] == 0.3, got


def _fake_measure(monkeypatch, delays_by_arc):
    from adept_slice.reports import kitcompare as kc
    it = iter(delays_by_arc)
    monkeypatch.setattr(kc, "_arc_deck", lambda *a, **k: "deck")
    monkeypatch.setattr(kc, "run", lambda deck: {f"d_{kc.SLEW}_{round(kc.load_pf(), 5)}": next(it) * 1e-12,
                                                 f"e_{kc.SLEW}_{round(kc.load_pf(), 5)}": 1e-15})
    monkeypatch.setattr(kc, "leakage", lambda *a, **k: 1e-12)
    return kc


@pytest.mark.parametrize("at", [0, -1], ids=["first-arc", "last-arc"])
def test_kit_compare_delay_is_the_worst_arc(monkeypatch, at):
    from adept_slice.layout import cells
    logic = cells.get("c2").logic
    n = len(logic.arcs())
    ds = [50.0 + i for i in range(n)]
    ds[at] = 300.0
    kc = _fake_measure(monkeypatch, ds)
    assert kc.measure("c2", Path("c2.spice"), logic)["delay"] == pytest.approx(300.0)


@pytest.mark.parametrize("order", ["c2-worse", "c2_x2-worse"])
def test_kit_compare_best_drive_and_worst_energy_ratio(tmp_path, monkeypatch, order):
    """Per drive the energy ratio is the greatest over the corners; per family the best drive is the one with
    the least worst-corner delay ratio (c2: worst 1.3, c2_x2: worst 1.2, or the other way round)."""
    import json
    from adept_slice.reports import kitcompare as kc
    a, b = ((0.9, 1.3, 0.8), (1.2, 1.1, 1.15)) if order == "c2-worse" else ((1.2, 1.1, 1.15), (0.9, 1.3, 0.8))
    ours = {"c2": a, "c2_x2": b}
    energy = {"c2": (0.9, 1.25, 1.1), "c2_x2": (1.25, 0.9, 1.1)}

    def measure(name, netlist, logic, corner="typ"):
        i = kc.CORNERS.index(corner)
        if str(netlist) == "kit":
            return {"delay": 100.0, "energy": 10.0, "leak": 1.0}
        return {"delay": 100.0 * ours.get(name, (1.0,) * 3)[i], "energy": 10.0 * energy.get(name, (1.0,) * 3)[i],
                "leak": 1.0}

    class AnySize(dict):
        def __contains__(self, k):
            return True

        def __getitem__(self, k):
            return (1.0, 1.0)
    monkeypatch.setattr(kc, "measure", measure)
    monkeypatch.setattr(kc, "_wrapper", lambda *a: Path("kit"))
    monkeypatch.setattr(kc, "cell_pex", lambda name: Path("ours"))
    monkeypatch.setattr(kc, "build", lambda name: (SimpleNamespace(width=1000, height=1000), None))
    monkeypatch.setattr(kc, "kit_sizes", lambda: AnySize())
    out = kc.report(tmp_path / "kit_compare.md", progress=quiet)
    F = json.loads(out.with_suffix(".json").read_text())["figures"]
    assert F["c2.best_drive"] == ("c2_x2" if order == "c2-worse" else "c2"), F["c2.best_drive"]
    assert F["drive.c2.energy_ratio"] == pytest.approx(1.25) and F["drive.c2_x2.energy_ratio"] == pytest.approx(1.25)
    best = [F[f"c2.delay_ratio.{c}"] for c in kc.CORNERS]
    assert max(best) == pytest.approx(1.2), best


@pytest.mark.parametrize("best", [130, 500])
@pytest.mark.parametrize("kind", ["header", "footer"])
def test_switch_length_is_the_least_figure_of_merit(monkeypatch, kind, best):
    """The slice's channel length is the one with the least Ron·Ioff(125 °C)·Ron·area, first or last."""
    from adept_slice.reports import switch as sw
    lengths = (130, 200, 300, 400, 500)
    monkeypatch.setattr(sw, "slice_pex", lambda cell, l: (Path(f"{l}"), "top", 1.0))
    ioff = "ioff_vddv0" if kind == "header" else "ioff_vssv1"
    fom = lambda l: 1.0 if l == best else 2.0 + l / 1000

    def measure(pex, top, corner, cap=False):
        return {"ron": 1.0, ioff: fom(int(str(pex))) if corner == "tt125" else 1e-3}
    monkeypatch.setattr(sw, "measure" if kind == "header" else "measure_footer", measure)
    rows, choice = (sw.lv_length_sweep if kind == "header" else sw.ftr_length_sweep)(lengths, jobs=1)
    assert choice == best and len(rows) == len(lengths)


@pytest.mark.parametrize("cheap", [0, -1], ids=["first", "last"])
def test_topology_choice_is_the_least_energy(tmp_path, monkeypatch, cheap):
    from adept_slice.reports import topology as tp
    keys = list(tp.CIRCUITS)
    es = {k: 3e-15 + 1e-16 * i for i, k in enumerate(keys)}
    es[keys[cheap]] = 1e-15
    by_body = {v: es[k] for k, v in tp.CIRCUITS.items()}
    monkeypatch.setattr(tp, "measure", lambda body: {"e": by_body[body], "dr": 1e-10, "df": 1e-10})
    _, best = tp.report(tmp_path / "c_topology.md", progress=quiet)
    assert best == keys[cheap]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_keeper_fault_lost_by_is_the_least_sleep_that_lost(order):
    from adept_slice.reports.pgcells import keeper_fault_figures
    rows = [(1.0, True), (2.0, False), (5.0, False), (10.0, False)]
    got = keeper_fault_figures(rows if order == "rising" else rows[::-1])
    assert got["lost_by_us"] == 2.0 and got["lost_by_us_text"] == "held at 1 µs, lost by 2 µs", got


@pytest.mark.parametrize("last", [0, 2], ids=["first-group", "last-group"])
def test_sequencer_chain_times_are_the_last_groups(monkeypatch, last):
    """A chain's wake-up is its last acknowledge, its 95 % time that of its last rail, its sleep the last SLEEP."""
    from adept_slice.sim import sequencer as sq
    k = 3
    late = lambda g, early, latest: latest if g == last else early + 0.1e-9 * g
    r = {"ipw": 1e-3, "dw": 0.01, "ips": 1e-4, "ds": 1e-3}
    for g in range(k):
        r |= {f"ta{g}": late(g, 4e-9, 9e-9), f"t9{g}": late(g, 5e-9, 11e-9), f"to{g}": late(g, 43e-9, 47e-9),
              f"va{g}": 0.8}
    monkeypatch.setattr(sq, "chain_deck", lambda *a, **kw: "deck")
    monkeypatch.setattr(sq, "run", lambda deck, **kw: r)
    c = sq.chain(k, 20, sq.Load(5.0))
    t0 = sq.T_REQ + sq.T_EDGE / 2
    assert c.t_ack == pytest.approx(9.0 - t0) and c.t_95 == pytest.approx(11.0 - t0)
    assert c.t_off == pytest.approx(47.0 - (t0 + 40.0))


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_sequencer_report_ranges_and_worst_hold(tmp_path, monkeypatch, order):
    """reports/sequencer.md: the acknowledge levels, times and fixed-delay levels of the load runs from the
    least to the greatest, and ohc_f's costliest hold at the corner where it costs most."""
    from adept_slice.reports import pgcells
    from adept_slice.reports import sequencer as rs
    from adept_slice.sim import footer_hold
    from adept_slice.sim.sequencer import ChainResult, Load
    var = ["sep1", "c0.5", "c2.0", "n10", "n40"]
    if order == "falling":
        var = var[::-1]
    va = dict(zip(var, (0.61, 0.66, 0.72, 0.80, 0.93)))
    ta = dict(zip(var, (2.0, 2.5, 3.0, 4.0, 6.0)))
    vd = dict(zip(var, (0.40, 0.55, 0.70, 0.85, 1.05)))
    C = 5.0

    def key_of(k, n, load, kw):
        if kw.get("ideal_k1"):
            return "all_sep"
        if kw.get("fault") == "seq_bench_acks_tied.patch":
            return "tied"
        if kw.get("fault") == "seq_bench_vddv_pin_on_vdd.patch":
            return "vddsense"
        if n != rs.N_SLICES:
            return f"n{n}"
        if load.c_pf != C:
            return f"c{load.c_pf / C}"
        return ("sh" if load.link_ohm else "sep") + str(k)

    def chain(k, n, load, **kw):
        key = key_of(k, n, load, kw)
        v_at = {tp: vd[key] for tp in kw.get("probe_ns", ())}
        vddv = [va.get(key, 0.8)] + [0.8] * (k - 1)
        return ChainResult(k, n, load, 1e-3 / k, ta.get(key, 3.0), 4.0 * k, vddv, [1.0] * k, 0.01, 1e-4, 1e-3, 0.5,
                           1.2, {"v_at": v_at})
    corners = list(footer_hold.HOLD_CORNERS)
    leaks = dict(zip(corners if order == "rising" else corners[::-1], (1e-9, 2e-9, 3e-9, 7e-9)))
    hold = lambda c, v, **kw: SimpleNamespace(held=True, z_min=0.0, z_max=1.2, a_max=0.1,
                                              leak_w=leaks[c] if v == 1 else 1e-10)
    monkeypatch.setattr(rs, "fifo_load", lambda progress: (Load(C, 1e6), "stated"))
    monkeypatch.setattr(rs, "chain", chain)
    monkeypatch.setattr(rs, "chain_patched", lambda patch, k, n, load, **kw: chain(k, n, load, fault=patch.name, **kw))
    monkeypatch.setattr(rs, "threshold", lambda: {"vth": 0.5, "iawake": 1e-6, "isleep": 1e-12})
    monkeypatch.setattr(rs, "build", lambda name: (SimpleNamespace(width=6240), None))
    monkeypatch.setattr(rs, "parallel", lambda fn, names, what, jobs: {n: fn(n) for n in names})
    monkeypatch.setattr(footer_hold, "hold", hold)
    monkeypatch.setattr(pgcells, "hold", lambda cell, corner, v: SimpleNamespace(leak_w=1e-9, held=True))
    text = rs.report(tmp_path / "sequencer.md", quiet, jobs=1).read_text()
    assert "the rail between 0.61 and 0.93 V in every case" in text
    assert "(the time moves instead, 2.00–6.00 ns)" in text
    # sep1 has no probe: its own acknowledge level stands for the fixed delay's
    lo_vd = min(vd[k] if k != "sep1" else va["sep1"] for k in var)
    hi_vd = max(vd[k] if k != "sep1" else va["sep1"] for k in var)
    assert f"anywhere from {lo_vd:.2f} to {hi_vd:.2f} V" in text, text
    worst = max(leaks, key=leaks.get)
    assert f"Holding 1 costs more than holding 0 (7.0 nW at {worst})" in text


# --------------------------------------------------------------------------------------------------------------
# the deliberate test bugs: each applied to a copy of the package, the order tests that must see it fail there

CASES = {
    "c-worst-slack-order": ("run.patch", "adept_slice/block/run.py",
                            ["test_block_worst_latency_slack_is_the_least_over_the_corners[as-given]",
                             "test_block_worst_latency_slack_is_the_least_over_the_corners[reversed]"]),
    "c-penalty-order": ("loop.patch", "adept_slice/block/loop.py",
                        ["test_switch_penalty_is_the_worse_ratio[as-given]",
                         "test_switch_penalty_is_the_worse_ratio[reversed]",
                         "test_loop_count_meets_only_when_its_worse_ratio_does[worse-latency-past]",
                         "test_loop_count_meets_only_when_its_worse_ratio_does[worse-cycle-past]"]),
}


def _package_copy(dst: Path) -> Path:
    shutil.copytree(ROOT / "adept_slice", dst / "adept_slice", ignore=shutil.ignore_patterns("__pycache__"))
    return dst


def _run_tests(copy: Path, tests: list[str]) -> subprocess.CompletedProcess:
    """The named tests of this file in a fresh interpreter that imports the package from `copy`."""
    env = dict(os.environ, PYTHONPATH=str(copy), ADEPT_SLICE_SPEC=str(spec.SPEC))
    where = subprocess.run([sys.executable, "-c", "import adept_slice.block.run as r, adept_slice.block.loop as l; "
                            "print(r.__file__); print(l.__file__)"], cwd=copy, env=env, capture_output=True,
                           text=True, timeout=120)
    assert where.returncode == 0, where.stderr
    assert all(Path(f).resolve().is_relative_to(copy.resolve()) for f in where.stdout.split()), where.stdout
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist",
                           *[f"{HERE}::{t}" for t in tests]], cwd=copy, env=env, capture_output=True, text=True,
                          timeout=600)


@pytest.mark.parametrize("case", sorted(CASES))
def test_deliberate_bug_is_caught_by_the_order_tests(tmp_path, case):
    """The order tests pass on a copy of the package as it is, and each of them fails on the copy with the
    case's patch applied (which must still apply to the package)."""
    patch_name, target, tests = CASES[case]
    patch = FIXTURES / case / patch_name
    text = patch.read_text()
    assert text.splitlines()[0].startswith("Deliberate test damage"), text[:200]
    assert (FIXTURES / case / "README.md").is_file()

    plain = _run_tests(_package_copy(tmp_path / "plain"), tests)
    assert plain.returncode == 0 and f"{len(tests)} passed" in plain.stdout, plain.stdout + plain.stderr

    copy = _package_copy(tmp_path / "patched")
    before = (copy / target).read_text()
    apply_patch(patch, copy, target)
    assert (copy / target).read_text() != before
    bad = _run_tests(copy, tests)
    out = bad.stdout + bad.stderr
    assert bad.returncode == 1, out                        # tests ran and failed (not an error, not a pass)
    failed = set(re.findall(r"^FAILED \S+::(\S+)", bad.stdout, re.M))
    assert failed == set(tests), out
    assert f"{len(tests)} failed" in bad.stdout, out
