"""max_capacitance: each timed output's limit is a load its cell drives within max_transition at every corner.
The limit is derived from the transition tables (views/liberty.py writes it, verify/conform.py derives it again);
here the derivation is tested on unequal tables in both orders, an ngspice bench of its own (sim/maxcap.py) drives
every output of the committed library at its limit and just past it, with planted Liberty copies on both sides;
and each _x2 cell's drive against its x1 is read from the committed typ Liberty."""
import re

import numpy as np
import pytest

from adept_slice import figures, spec
from adept_slice.reports import unmet
from adept_slice.sim import maxcap
from adept_slice.verify import conform
from adept_slice.views import liberty

LIBS = conform.committed_liberty()
LIMITS = conform.output_limits(LIBS)
MT = spec.value("liberty.max_transition_ns")
LEVEL = MT * (1 - spec.value("tolerance.liberty_resim"))
BUG = "/* deliberate test bug: {} */\n"


def _pin_span(text: str, cell: str, pin: str) -> tuple[int, int]:
    i = text.index(f"\n  cell ({cell}) {{\n")
    i = text.index(f"\n    pin ({pin}) {{\n", i)
    return i, text.index("\n    }\n", i)


def _tables(text: str, cell: str, pin: str, edge: str | None = None):
    """(start, end) of every transition table of an output (of one edge) in a text, in order."""
    i, end = _pin_span(text, cell, pin)
    pat = rf"^        ({edge or 'rise|fall'})_transition \(\w+\) \{{\n.*?^        \}}"
    return [(m.start() + i, m.end() + i) for m in re.finditer(pat, text[i:end], re.M | re.S)]


def _edit_table(text: str, span: tuple[int, int], rows=None, slew_index=None) -> str:
    """One table with its rows scaled (`rows`: row index -> factor) and its slew index replaced."""
    t = text[span[0]:span[1]]
    if slew_index is not None:
        t = re.sub(r'index_1 \("[^"]+"\)', 'index_1 ("' + ", ".join(f"{s:g}" for s in slew_index) + '")', t)
    if rows:
        head, vals = t[:t.index("values")], t[t.index("values"):]
        parts = re.split(r'"([^"]+)"', vals)           # text, row 0, text, row 1, ...
        for r in range(len(parts) // 2):
            f = rows.get(r, 1.0)
            parts[2 * r + 1] = '"' + ", ".join(f"{float(x) * f:.5g}" for x in parts[2 * r + 1].split(",")) + '"'
        t = head + "".join(parts)
    return text[:span[0]] + t + text[span[1]:]


def _group(text: str, cell: str) -> list[str]:
    i = text.index(f"\n  cell ({cell}) {{\n") + 1
    return text[i:text.index("\n  }\n", i) + 4].splitlines()


def _crossing(row, loads, level=LEVEL) -> float:
    return float(np.interp(level, row, loads))


def _row(text: str, span: tuple[int, int], r: int) -> list[float]:
    t = text[span[0]:span[1]]
    return [float(x) for x in re.findall(r'"([^"]+)"', t[t.index("values"):])[r].split(",")]


def _loads(text: str, span: tuple[int, int]) -> list[float]:
    return [float(x) for x in re.search(r'index_2 \("([^"]+)"\)', text[span[0]:span[1]]).group(1).split(",")]


# ------------------------------------------------------------------------------------------ the derivation

def test_both_derivations_agree_with_the_committed_files():
    """The writer's limit of every timed output (from the six committed files) is the one conform derives, and
    the one written; every one of the library is set by a transition at the slow corner today."""
    assert len(LIMITS) >= 28
    for (cell, pin), lim in LIMITS.items():
        w = liberty.output_limits(cell)[pin]
        assert w == pytest.approx(lim.value, rel=1e-9) == conform.written_max_capacitance(LIBS["typ"], cell, pin)
        assert lim.by_transition and lim.binding[0] == "slow", lim


def _plant_typ_fall(factor: float) -> str:
    """c2/Z in the typ file: the fall_transition row at the fastest input slew of its first fall table times
    `factor` (the committed limit is set by a rise at the slowest slew at the slow corner)."""
    text = LIBS["typ"]
    span = _tables(text, "c2", "Z", "fall")[0]
    return BUG.format(f"c2/Z typ fall row 0 x {factor}") + _edit_table(text, span, rows={0: factor})


def test_the_least_load_wins_over_corners_edges_and_slews_in_both_orders():
    """Committed: slow, rise, slowest slew binds (below typ, fall, fastest slew). Planted: typ's fall row at the
    fastest slew three times slower binds instead, below the slow rise. Both derivations follow the least
    load each time (one taking the greatest would fail one of the two orders)."""
    base = LIMITS[("c2", "Z")]
    assert base.binding[0] == "slow" and base.binding[3] == "rise" and base.binding[4] == max(spec.value("liberty.slews_ns"))
    planted = _plant_typ_fall(3.0)
    span = _tables(planted, "c2", "Z", "fall")[0]
    want = liberty.floor_digits(_crossing(_row(planted, span, 0), _loads(planted, span)))
    got = conform.output_limits(dict(LIBS, typ=planted))[("c2", "Z")]
    assert got.binding[0] == "typ" and got.binding[3] == "fall" and got.binding[4] == min(spec.value("liberty.slews_ns"))
    assert got.value == pytest.approx(want, rel=1e-9) and got.value < base.value
    assert liberty.output_limits("c2", _group(planted, "c2"), "typ")["Z"] == pytest.approx(want, rel=1e-9)
    # the other order: the same row made faster leaves the committed binding row alone
    faster = _plant_typ_fall(0.5)
    assert conform.output_limits(dict(LIBS, typ=faster))[("c2", "Z")].value == pytest.approx(base.value, rel=1e-9)
    assert liberty.output_limits("c2", _group(faster, "c2"), "typ")["Z"] == pytest.approx(base.value, rel=1e-9)


@pytest.mark.parametrize("beyond", (False, True))
def test_only_input_slews_within_max_transition_count(beyond):
    """A typ rise row made three times slower binds while its slew is within max_transition; with its slew
    index moved past max_transition (3 ns) it no longer counts and the committed limit stands."""
    slews = list(spec.value("liberty.slews_ns"))
    text = LIBS["typ"]
    span = _tables(text, "c2", "Z", "rise")[0]
    planted = BUG.format("c2/Z typ rise row 6 x 3" + (", its slew 3 ns" if beyond else "")) + _edit_table(
        text, span, rows={6: 3.0}, slew_index=slews[:-1] + [3.0] if beyond else None)
    c = conform.output_limits(dict(LIBS, typ=planted))[("c2", "Z")].value
    w = liberty.output_limits("c2", _group(planted, "c2"), "typ")["Z"]
    if beyond:
        assert c == pytest.approx(LIMITS[("c2", "Z")].value, rel=1e-9) and w == pytest.approx(c, rel=1e-9)
    else:
        assert c < LIMITS[("c2", "Z")].value and w == pytest.approx(c, rel=1e-9)


def test_an_output_whose_tables_stay_within_the_limit_gets_the_kits_value():
    """c2/Z with every transition table of all six files halved (no row reaches the limit within 0.3 pF): the
    kit's value, from both derivations."""
    texts = {}
    for k, text in LIBS.items():
        for span in reversed(_tables(text, "c2", "Z")):
            text = _edit_table(text, span, rows={r: 0.5 for r in range(7)})
        texts[k] = BUG.format("c2/Z transitions halved") + text
    kit = spec.value("liberty.max_capacitance_x1_pf")
    lim = conform.output_limits(texts)[("c2", "Z")]
    assert lim.value == kit and not lim.by_transition
    assert liberty.output_limits("c2", at={k: _group(t, "c2") for k, t in texts.items()})["Z"] == kit


def test_an_output_that_drives_no_load_of_its_table_within_the_limit_is_an_error():
    """A typ fall row of c2/Z already past max_transition at the table's first load: the writer refuses it, and
    the conformance check flags the written value against a derived limit of nothing."""
    planted = _plant_typ_fall(1000.0)
    with pytest.raises(ValueError, match="already reaches"):
        liberty.output_limits("c2", _group(planted, "c2"), "typ")
    bad = conform.liberty_mismatches(planted, others=LIBS)
    assert len(bad) == 1 and bad[0].startswith("c2/Z: max_capacitance "), bad


# ------------------------------------------------------------------------------------------ the bench

@pytest.mark.parametrize("out", sorted(LIMITS), ids=lambda o: f"{o[0]}/{o[1]}")
def test_every_output_drives_its_max_capacitance_within_max_transition(out):
    """The bench of its own at the corner, arc and input slew that set the limit: at max_capacitance the
    transition is within max_transition; just past a limit the transition sets, beyond it."""
    b = maxcap.bench(*out)
    print(b.row())
    assert b.corner == LIMITS[out].binding[0]
    assert b.ok, b.row()


def _with_limit(texts: dict, cell: str, pin: str, value: float, why: str) -> dict:
    out = {}
    for k, text in texts.items():
        i, _ = _pin_span(text, cell, pin)
        j = text.index("max_capacitance : ", i)
        e = text.index(";", j)
        out[k] = BUG.format(why) + text[:j] + f"max_capacitance : {value:.6g}" + text[e:]
    return out


@pytest.mark.parametrize("factor,passes", [(1.015, True), (0.985, True), (1.03, False), (0.97, False)])
def test_a_limit_off_by_a_few_percent_fails_the_bench(factor, passes):
    """c2/Z's max_capacitance planted in all six files 1.5 % above or below its value (inside the bench's
    margin: passes) and 3 % above (the transition at the limit beyond max_transition) or below (the load just
    past it still within: the limit is needlessly low): fails."""
    lim = conform.written_max_capacitance(LIBS["slow"], "c2", "Z")
    b = maxcap.bench("c2", "Z", _with_limit(LIBS, "c2", "Z", lim * factor, f"c2/Z max_capacitance x {factor}"))
    print(b.row())
    assert b.ok == passes, b.row()


def test_tables_faster_than_the_cell_fail_the_bench():
    """c2/Z's transition tables planted 40 % faster in all six files, with the max_capacitance they give
    written (the kit's 0.3 pF: a self-consistent Liberty the conformance check passes): the bench of the real
    cell at that load at the slow corner is beyond max_transition."""
    texts = {}
    for k, text in LIBS.items():
        for span in reversed(_tables(text, "c2", "Z")):
            text = _edit_table(text, span, rows={r: 0.6 for r in range(7)})
        texts[k] = text
    cap = conform.output_limits(texts)[("c2", "Z")].value
    texts = _with_limit(texts, "c2", "Z", cap, "c2/Z transition tables x 0.6")
    assert all(conform.liberty_mismatches(t, others=texts) == [] for t in texts.values())
    b = maxcap.bench("c2", "Z", texts)
    print(b.row())
    assert not b.by_transition and b.transitions[0] > MT and not b.ok, b.row()


# ------------------------------------------------------------------------------------------ named drives

def _x2_bound() -> tuple[spec.Target, float]:
    t = spec.target("drive.x2")
    bounds = set(t.max)
    assert len(bounds) == 1 and None not in bounds, t
    return t, bounds.pop()


def test_x2_cells_drive_twice_their_x1_or_are_listed_not_met():
    """Each _x2 cell's slowest transition (every arc and input slew, each output and edge) at twice the kit's
    load against its x1's at once that load, from the committed typ Liberty: the figures the unmet list reads
    (the specification's target drive.x2, reports/kit_compare.json) are these, and a ratio past the target's
    bound is a row of the unmet list; none passes unlisted."""
    ratios = liberty.drive_ratios(LIBS["typ"])
    for k, r in ratios.items():
        print(f"{k}: {r:.3f}")
    t, bound = _x2_bound()
    assert sorted(t.figures) == sorted(f"drive_load.{k}" for k in ratios), t.figures
    got = figures.load(t.report)
    assert got is not None, f"no reports/{t.report}.json"
    for k, r in ratios.items():
        assert got.get(f"drive_load.{k}") == pytest.approx(r, rel=1e-6), (k, got.get(f"drive_load.{k}"), r)
    verdict = {f: ok for f, _, ok in t.verdict(got)}
    assert all(verdict[f"drive_load.{k}"] == (r <= bound) for k, r in ratios.items()), verdict
    listed = {u.id for u, _, _ in unmet.unmet_targets()}
    assert (t.id in listed) == any(r > bound for r in ratios.values())


@pytest.mark.parametrize("factor", (1 - 1e-3, 1 + 1e-3))
def test_an_x2_ratio_just_inside_and_just_past_its_bound(factor):
    """c2_x2's rise tables scaled so that its ratio sits just inside or just past the target's bound: the
    verdict flips there."""
    t, bound = _x2_bound()
    text = LIBS["typ"]
    r0 = liberty.drive_ratios(text)["c2_x2.Z.rise"]
    for span in reversed(_tables(text, "c2_x2", "Z", "rise")):
        text = _edit_table(text, span, rows={r: bound * factor / r0 for r in range(7)})
    ratios = liberty.drive_ratios(BUG.format("c2_x2 rise tables scaled to the bound") + text)
    got = {f"drive_load.{k}": v for k, v in ratios.items()}
    ok = {f: o for f, _, o in t.verdict(got)}["drive_load.c2_x2.Z.rise"]
    assert ok == (factor < 1), (ratios["c2_x2.Z.rise"], bound)


@pytest.mark.parametrize("which", ("c2_x2", "c2"))
def test_x2_ratio_reads_the_slowest_row_and_the_right_cell(which):
    """One middle row (slew index 3) of the first rise table at 1.5 times, in the _x2 cell (its ratio rises)
    or in its x1 (the ratio falls): the ratio reads the slowest row of each, _x2 over x1, and no other."""
    text = LIBS["typ"]
    r0 = liberty.drive_ratios(text)["c2_x2.Z.rise"]
    span = _tables(text, which, "Z", "rise")[0]
    planted = BUG.format(f"{which} rise row 3 x 1.5") + _edit_table(text, span, rows={3: 1.5})
    r1 = liberty.drive_ratios(planted)["c2_x2.Z.rise"]
    assert (r1 > r0 * 1.05) if which == "c2_x2" else (r1 < r0 / 1.05), (r0, r1)
    assert liberty.drive_ratios(planted)["c2_x2.Z.fall"] == pytest.approx(liberty.drive_ratios(text)["c2_x2.Z.fall"])
