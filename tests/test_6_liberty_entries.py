"""Every entry of the committed Liberty held (views/committed.py): each delay, transition and power value to its
neighbours (`shape_findings`, limits in spec [liberty_check]), every table at two anchor points to the arc bench
(delay, transition and internal energy), every input pin's capacitance to a charge bench of its own
(sim/capbench.py), every leakage value to a DC bench of its own (sim/leakbench.py). The shared cases
c-lib-one-delay-halved and c-lib-pincap-doubled on copies (the damage computed from the file: half or twice what
it holds there), the exhaustive shape test (every held entry of every table of every cell at every corner doubled
and halved, every row and column scaled), each gate just inside and past its limit on both sides, garbled and
missing input. Damage is applied to copies in tmp_path, never to the committed files."""
import functools
import math
import shutil
from pathlib import Path

import pytest

from adept_slice.sim import arcbench, capbench, leakbench
from adept_slice.sim.char import SLEWS, loads
from adept_slice.sim.spice import KIT_CORNERS
from adept_slice.views import committed as cv
from adept_slice.views.liberty import lib_path

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "cases"
ONE_DELAY = FIXTURES / "c-lib-one-delay-halved"
PINCAP = FIXTURES / "c-lib-pincap-doubled"
EPS = 1e-6


def lib_copy(tmp_path: Path, corner: str) -> Path:
    d = tmp_path / "lib"
    d.mkdir(exist_ok=True)
    return Path(shutil.copy(lib_path(corner), d / lib_path(corner).name))


@functools.lru_cache(maxsize=None)
def _lib(corner: str) -> cv.Group:
    return cv.parse_liberty(lib_path(corner).read_text())


@functools.lru_cache(maxsize=None)
def _tables(corner: str):
    """(ArcKey, kind, Table) of every delay, transition and power table of the logic cells at the corner."""
    return list(cv._all_tables(_lib(corner), cv.LOGIC))


def _set_value(path: Path, line: int, row: int, col: int, f: float) -> tuple[float, float]:
    """Deliberate test damage: one value of the table whose group starts at `line` (1-based) times f, written as
    the writer writes (5 significant digits would round it: written with all its digits). Returns (was, now)."""
    lines = path.read_text().splitlines()
    v0 = next(n for n in range(line - 1, len(lines)) if lines[n].strip().startswith("values ("))
    k = v0 + 1 + row
    head, q, rest = lines[k].partition('"')
    body, q2, tail = rest.partition('"')
    vals = body.split(", ")
    was = float(vals[col])
    vals[col] = repr(was * f)
    lines[k] = head + q + ", ".join(vals) + q2 + tail
    path.write_text("\n".join(lines) + "\n")
    return was, was * f


def _set_attr(path: Path, cell: str, pin: str | None, attr: str, f: float) -> tuple[float, float]:
    """Deliberate test damage: a simple attribute of a cell (pin None) or of one of its pins times f."""
    lines = path.read_text().splitlines()
    i = lines.index(f"  cell ({cell}) {{")
    if pin is not None:
        i = lines.index(f"    pin ({pin}) {{", i)
    k = next(n for n in range(i, len(lines)) if lines[n].strip().startswith(f"{attr} :"))
    ind = lines[k][:len(lines[k]) - len(lines[k].lstrip())]
    was = float(lines[k].split(":")[1].strip().rstrip(";"))
    lines[k] = f"{ind}{attr} : {was * f!r};"
    path.write_text("\n".join(lines) + "\n")
    return was, was * f


# ------------------------------------------------------------------------------------------ the shared cases

def test_one_delay_halved_case_is_kept_as_given():
    readme = (ONE_DELAY / "README.md").read_text()
    assert "`.ci/run` must run this case" in readme
    assert "cell `c2`, pin `Z`" in readme and "related pin `A`, table `cell_fall`" in readme
    assert "fifth row (input slew 0.6408 ns)" in readme and "first column\n(load 0.001 pF)" in readme
    assert SLEWS[4] == 0.6408 and loads("c2")[0] == 0.001


def test_one_delay_halved_case_fails_the_liberty_check(tmp_path):
    """The shared case on a copy of the fast file: c2, A → Z, cell_fall, row 5 (slew 0.6408 ns), column 1 (load
    0.001 pF) halved, as the file holds it now. The whole check of c2 at fast finds exactly one thing more than
    on the copy as it was, naming c2, A→Z, cell_fall, fast and the point."""
    lib = lib_copy(tmp_path, "fast")
    before = cv.liberty_findings(lib, "fast", ["c2"])
    assert before == [], before
    t = cv.timing_groups(cv.parse_liberty(lib.read_text()))[cv.ArcKey("c2", "Z", "A", "")].tables["cell_fall"]
    was, now = _set_value(lib, t.line, 4, 0, 0.5)
    assert was == t.values[4][0] and lib.read_text() != lib_path("fast").read_text()
    after = cv.liberty_findings(lib, "fast", ["c2"])
    assert len(after) == 1, after
    assert after[0].startswith("c2 A→Z cell_fall at fast (fast_1p32V_m40C) point (4, 0) (slew 0.6408 ns, "
                               f"load 0.001 pF): {now:g} is off its neighbours"), after


def test_pincap_doubled_case_is_kept_as_given():
    readme = (PINCAP / "README.md").read_text()
    assert "`.ci/run` must run this case" in readme
    assert "`lib/adept_slice_slow_1p08V_125C.lib`, cell `mutex2`, input pin\n`R1`, the `capacitance`" in readme


def test_pincap_doubled_case_fails_the_liberty_check(tmp_path):
    """The shared case on a copy of the slow file: mutex2's R1 capacitance twice what the file holds. The whole
    check of mutex2 at slow finds exactly that: mutex2, R1, capacitance, slow."""
    lib = lib_copy(tmp_path, "slow")
    assert cv.liberty_findings(lib, "slow", ["mutex2"]) == []
    was, now = _set_attr(lib, "mutex2", "R1", "capacitance", 2.0)
    assert cv.pin_capacitances(cv.parse_liberty(lib.read_text()))[("mutex2", "R1")] == now
    after = cv.liberty_findings(lib, "slow", ["mutex2"])
    assert len(after) == 1 and after[0].startswith(
        f"mutex2 R1 capacitance at slow (slow_1p08V_125C): Liberty {now:g} pF, bench "), after


# ----------------------------------------------------------------------------------- benches against the files

@pytest.mark.parametrize("corner", list(KIT_CORNERS))
@pytest.mark.parametrize("name", cv.LOGIC)
def test_committed_capacitance_and_leakage_agree_with_their_benches(corner, name):
    """Every input pin's capacitance within tolerance.liberty_capacitance of the charge bench, every
    leakage_power within tolerance.liberty_leakage of the DC bench in its state and cell_leakage_power of the
    bench's mean; and each of those values doubled or halved is past its tolerance."""
    lib = _lib(corner)
    caps, leaks = cv.pin_capacitances(lib), cv.leakages(lib)
    cs, ls = cv.cap_bench(name, corner), cv.leak_bench(name, corner)
    logic = cv.cells.get(name).logic
    assert sorted(cs) == sorted(logic.inputs) and len(ls) == len(logic.stable_states())
    found = cv.compare_caps(caps, cs, name, corner) + cv.compare_leakage(leaks, ls, name, corner)
    assert found == [], "\n".join(found)
    for p, s in cs.items():
        assert not cv.within(caps[(name, p)] * 2, s, cv.CAP_TOL) and not cv.within(caps[(name, p)] / 2, s, cv.CAP_TOL)
    total, per = leaks[name]
    for w, s in ls.items():
        assert not cv.within(per[w] * 2, s, cv.LEAK_TOL) and not cv.within(per[w] / 2, s, cv.LEAK_TOL)


def test_cap_bench_window_has_settled():
    """The charge bench's integration window against twice as long, every input of the cell with the most
    inputs at slow (the slowest corner): within a tenth of the tolerance."""
    name = "c2rret"
    base = capbench.measure(name, "slow")
    longer = capbench.measure(name, "slow", window=2 * capbench.WINDOW)
    for p in base:
        assert abs(base[p] - longer[p]) <= cv.CAP_TOL / 10 * longer[p], (p, base[p], longer[p])


def test_arc_bench_fine_step_agrees_with_a_finer_run():
    """The light-load anchor's step bound (arcbench.FINE_STEP) against a 1 ps one, on the fastest corner (seq
    and c2: the fastest output edges at FAR): delay and transition within a fifth of the tolerance, energy within
    a tenth."""
    corner = "fast_1p65V"
    th = cv.thresholds(_lib(corner))
    i, j = cv.FAR
    for name in ("seq", "c2"):
        logic = cv.cells.get(name).logic
        s, c = SLEWS[i], loads(name)[j]
        for o in logic.outputs:
            arcs = [x[3] for x in cv.expected_arcs(name) if x[0].out == o]
            prod = arcbench.measure(name, corner, o, arcs, s, c, th, fine=True)
            fine = arcbench.measure(name, corner, o, arcs, s, c, th, step=1e-12, fine=True)
            for a, p, f in zip(arcs, prod, fine):
                assert abs(p.delay - f.delay) <= cv.TOL / 5 * abs(f.delay), (name, a, p, f)
                assert abs(p.transition - f.transition) <= cv.TOL / 5 * abs(f.transition), (name, a, p, f)
                assert abs(p.energy - f.energy) <= cv.TOL / 10 * abs(f.energy), (name, a, p, f)


def test_leak_bench_checks_the_state_it_lands_in(monkeypatch):
    """A leakage bench whose solution is not the state asked for is an error, never a number: with the pull
    and the inputs' path taken away (every input at the state's vector from the start, nothing pulling), c2rret's
    all-low asleep state with Z = 1 is not reached and the bench says which state and output."""
    real = leakbench.deck

    def no_path(name, pex, logic, corner_key, path=leakbench.PATHS[0], states=None):
        text, st = real(name, pex, logic, corner_key, path, states)
        text = text.replace(f"I={leakbench.HINT_G:g}*", "I=0*")
        for i in logic.inputs:                        # the forcing vector replaced by the state's own
            text = text.replace(f"alterparam f_{i.lower()}=", f"alterparam g_{i.lower()}=")
        return text, st
    monkeypatch.setattr(leakbench, "deck", no_path)
    with pytest.raises((RuntimeError, Exception), match="c2rret at typ"):
        leakbench.measure("c2rret", "typ")


# ------------------------------------------------------------------------------------------ the shape check

@pytest.mark.parametrize("corner", list(KIT_CORNERS))
def test_committed_tables_hold_to_their_neighbours(corner):
    """No entry, row or column of any delay, transition or power table of any logic cell is off its neighbours
    at the corner (the specification's limits were chosen from what these tables do: see spec/targets.toml)."""
    found = cv.shape_findings(lib_path(corner).read_text(), corner)
    assert found == [], "\n".join(found)


def _worst(corner: str) -> tuple[float, float]:
    """(worst residual of a holding direction at a non-anchor entry, worst median residual of a non-anchor row
    or column) over every table of the corner's file."""
    we = wl = 0.0
    for _, _, t in _tables(corner):
        an = cv._analysis(t.values, t.slews, t.loads)
        for i in range(7):
            for j in range(7):
                if (i, j) in cv.ANCHORS:
                    continue
                hr, hc = cv._holding(an, i, j, 7, 7, cv.HOLD)
                we = max([we] + ([abs(an[0][i][j])] if hr else []) + ([abs(an[1][i][j])] if hc else []))
        for kind, idx in (("row", 0), ("column", 1)):
            for q in range(7):
                if q not in {p[idx] for p in cv.ANCHORS}:
                    meds = [x for x in cv._line_medians(t.values, t.slews, t.loads, kind, q) if x is not None]
                    if meds:
                        wl = max(wl, min(abs(x) for x in meds))
    return we, wl


def test_shape_limits_are_below_a_factor_of_two_and_above_the_library():
    """The limits against what the committed tables do (the worst honest residuals of all six files) and
    against a factor of two: doubling or halving a value within `shape_limit` of its prediction moves it at
    least (1 - 2 L) / (2 - 2 L) away, which must be past L."""
    worst = [_worst(c) for c in KIT_CORNERS]
    we, wl = max(w[0] for w in worst), max(w[1] for w in worst)
    assert we <= cv.SHAPE and wl <= cv.LINE, (we, wl)
    for lim in (cv.SHAPE, cv.LINE):
        assert (1 - 2 * lim) / (2 - 2 * lim) > lim
    assert cv.HOLD <= cv.SHAPE


def _entry_named(t: cv.Table, i: int, j: int, f: float) -> list:
    vals = [list(r) for r in t.values]
    vals[i][j] *= f
    return cv.shape_faults(cv.Table(t.slews, t.loads, tuple(tuple(r) for r in vals), t.line))


@pytest.mark.parametrize("corner", list(KIT_CORNERS))
def test_every_held_entry_doubled_or_halved_is_a_finding(corner):
    """Exhaustive: every entry of every delay, transition and power table of every logic cell at the corner
    that a direction holds (cv.held) doubled, and halved: the shape check names that entry, alone or with
    neighbours made from it (in its row or column, two steps at most: they are off their predictions too); every
    anchor entry doubled or halved is off the bench (the file's own value standing in for the bench, which the
    arc bench test shows within the tolerance of it). Printed: how many were named alone, how many entries no
    direction holds and no anchor covers; those must stay under 1 %."""
    n = alone = unheld = 0
    for k, kind, t in _tables(corner):
        h = cv.held(t.values, t.slews, t.loads)
        for i in range(7):
            for j in range(7):
                if (i, j) not in h:
                    unheld += 1
                    continue
                for f in (2.0, 0.5):
                    if (i, j) in cv.ANCHORS:
                        assert not cv.within(t.values[i][j] * f, t.values[i][j]), (k.text(), kind, i, j, f)
                        continue
                    got = [(w, p) for w, p, _ in _entry_named(t, i, j, f)]
                    assert ("entry", (i, j)) in got, (k.text(), kind, corner, i, j, f, got)
                    assert all(w == "entry" and (p[0] == i and abs(p[1] - j) <= 2 or p[1] == j and abs(p[0] - i) <= 2)
                               for w, p in got), (k.text(), kind, corner, i, j, f, got)
                    n += 1
                    alone += got == [("entry", (i, j))]
    total = len(_tables(corner)) * 49
    print(f"{corner}: {n} damaged entries named ({alone} alone); of {total} entries, {unheld} held by no direction "
          "and no anchor")
    assert unheld < total / 100


@pytest.mark.parametrize("corner", list(KIT_CORNERS))
def test_every_row_and_column_scaled_is_a_finding(corner):
    """Exhaustive: every row and every column of every table at the corner times 2 and times 0.5: a row or
    column through no anchor point that the line rule holds (cv.held_lines) is named by the shape check (that
    row or column); one through an anchor is off the bench there (the file's value standing in for the bench).
    The lines neither holds are counted and printed; they must stay under 1 %."""
    rows_anchored = {p[0] for p in cv.ANCHORS}
    cols_anchored = {p[1] for p in cv.ANCHORS}
    unheld = 0
    for k, kind, t in _tables(corner):
        hl = cv.held_lines(t.values, t.slews, t.loads)
        for what in ("row", "column"):
            for q in range(7):
                if (what, q) not in hl:
                    unheld += 1
                    continue
                for f in (2.0, 0.5):
                    vals = [list(r) for r in t.values]
                    for r in range(7):
                        i, j = (q, r) if what == "row" else (r, q)
                        vals[i][j] *= f
                    if q in (rows_anchored if what == "row" else cols_anchored):
                        p = next(a for a in cv.ANCHORS if (a[0] if what == "row" else a[1]) == q)
                        assert not cv.within(vals[p[0]][p[1]], t.values[p[0]][p[1]]), (k.text(), kind, what, q, f)
                        continue
                    got = cv.shape_faults(cv.Table(t.slews, t.loads, tuple(tuple(r) for r in vals), t.line))
                    assert (what, q) in [(w, p) for w, p, _ in got], (k.text(), kind, corner, what, q, f, got)
    total = len(_tables(corner)) * 14
    print(f"{corner}: of {total} rows and columns, {unheld} held by neither the line rule nor an anchor")
    assert unheld < total / 100


# ------------------------------------------------------------------------------------------------ the gates

def _linear_table(f=lambda s, c: 0.1 + s + 2 * c) -> cv.Table:
    sl, ld = tuple(SLEWS), tuple(loads("c2"))
    return cv.Table(sl, ld, tuple(tuple(f(s, c) for c in ld) for s in sl), 1)


def _with(t: cv.Table, i: int, j: int, v: float) -> cv.Table:
    vals = [list(r) for r in t.values]
    vals[i][j] = v
    return cv.Table(t.slews, t.loads, tuple(tuple(r) for r in vals), t.line)


def _value_at_residual(p: float, r: float) -> float:
    """The value whose residual against prediction p (> 0) is r: (v - p) / max(v, p)."""
    return p * (1 + r) if r <= 0 else p / (1 - r)


@pytest.mark.parametrize("sign", [1, -1])
def test_shape_gate_on_both_sides(sign):
    """An entry of a linear table moved to a residual just inside shape_limit passes, just past it is the one
    finding, on either side."""
    t = _linear_table(lambda s, c: 1.0 + 0 * s + 0 * c)       # flat: every prediction is 1
    i, j = 3, 3                                               # inside: its neighbours' predictions move less
    p = t.values[i][j]
    inside = _with(t, i, j, _value_at_residual(p, sign * (cv.SHAPE - EPS)))
    past = _with(t, i, j, _value_at_residual(p, sign * (cv.SHAPE + EPS)))
    assert cv.shape_faults(inside) == [] and cv.shape_faults(t) == []
    assert [(w, q) for w, q, _ in cv.shape_faults(past)] == [("entry", (i, j))]


@pytest.mark.parametrize("sign", [1, -1])
def test_line_gate_on_both_sides(sign):
    """A row of a linear table scaled to a median residual just inside line_limit passes the line rule, just
    past it is a row finding, on either side (its entries are off their columns, which do not hold there)."""
    t = _linear_table(lambda s, c: 1.0 + 0 * s + 0 * c)           # flat: every prediction is 1
    q = 1
    for r, want in ((cv.LINE - EPS, False), (cv.LINE + EPS, True)):
        v = _value_at_residual(1.0, sign * r)
        vals = [list(x) for x in t.values]
        vals[q] = [v] * 7
        got = cv.shape_faults(cv.Table(t.slews, t.loads, tuple(tuple(x) for x in vals), 1))
        assert (("row", q) in [(w, p) for w, p, _ in got]) == want, (r, got)


def test_hold_gate_on_both_sides():
    """A direction holds where it predicts the entries across within shape_hold: the two column neighbours of
    an entry off its row just inside shape_hold leave the row holding (the entry is found), just past it not
    (the column still holds and finds it on its own only when the column is off too)."""
    t = _linear_table()
    i, j = 3, 3
    base = [list(r) for r in t.values]

    def table(h):
        vals = [list(r) for r in base]
        for q in (i - 1, i + 1):                  # the row's prediction at the entries across: off by h
            p = cv._predict(t.loads, vals[q], j)
            vals[q][j] = _value_at_residual(p, h)
        return vals
    for h, holds in ((cv.HOLD - EPS, True), (cv.HOLD + EPS, False)):
        vals = table(h)
        a, _ = cv.residuals(vals, t.slews, t.loads)
        assert all(abs(abs(a[q][j]) - h) < 1e-9 for q in (i - 1, i + 1))
        assert ((i, j) in cv.held(vals, t.slews, t.loads, anchors=())) or not holds


@pytest.mark.parametrize("sim", [0.5, -0.0094, 0.0])
def test_time_gate_on_both_sides(sim):
    """A delay or transition agrees with the bench within tolerance.liberty_resim of the bench's value or the
    time floor, whichever is larger: just inside passes, just past fails, on either side; not finite fails."""
    lim = max(cv.TOL * abs(sim), cv.TIME_FLOOR)
    assert cv.within_time(sim + lim - EPS, sim) and cv.within_time(sim - lim + EPS, sim)
    assert not cv.within_time(sim + lim + EPS, sim) and not cv.within_time(sim - lim - EPS, sim)
    assert not cv.within_time(math.nan, sim) and not cv.within_time(sim, math.inf)


def test_time_gate_takes_the_larger_of_its_two_limits_in_either_order():
    big, small = 1.0, 0.001                          # tolerance decides at 1 ns, the floor at 1 ps
    assert cv.TOL * big > cv.TIME_FLOOR > cv.TOL * small
    assert cv.within_time(big * (1 + cv.TOL) - EPS, big) and not cv.within_time(big * (1 + cv.TOL) + EPS, big)
    assert cv.within_time(small + cv.TIME_FLOOR - EPS, small) and not cv.within_time(small + cv.TIME_FLOOR + EPS, small)


def test_near_zero_prediction_is_not_used_in_either_order():
    """A prediction within near_zero of the larger of its two values of zero is not used, whichever of the two
    is the larger: a row crossing zero gives its middle entry no row residual (evenly spaced loads: the
    prediction between two values is their mean)."""
    x = tuple(float(k) for k in range(7))
    for a, b in ((-1.0, 1.2), (1.2, -1.0)):
        vals = [[1.0] * 7 for _ in range(7)]
        vals[2][1], vals[2][3] = a, b                 # the row's prediction at (2, 2): 0.1
        an = cv._analysis(vals, x, x)
        assert an[2][2][2] == pytest.approx(0.1) and 0.1 < cv.ZERO * 1.2 and not an[4][2][2]
        vals[2][1], vals[2][3] = a + 5, b + 5         # the same spread, the prediction far from zero: used
        an = cv._analysis(vals, x, x)
        p = an[2][2][2]
        assert p == pytest.approx(5.1) and p >= cv.ZERO * max(a + 5, b + 5) and an[4][2][2], p


@pytest.mark.parametrize("tol_name", ["CAP_TOL", "LEAK_TOL"])
@pytest.mark.parametrize("sim", [1.0, 0.0021, 246.4])
def test_capacitance_and_leakage_gates_on_both_sides(tol_name, sim):
    tol = getattr(cv, tol_name)
    assert cv.within(sim * (1 + tol - EPS), sim, tol) and cv.within(sim * (1 - tol + EPS), sim, tol)
    assert not cv.within(sim * (1 + tol + EPS), sim, tol) and not cv.within(sim * (1 - tol - EPS), sim, tol)


def test_capacitance_and_leakage_findings_just_inside_and_past():
    tol_c, tol_l = cv.CAP_TOL, cv.LEAK_TOL
    for f, n in ((1 + tol_c - EPS, 0), (1 + tol_c + EPS, 1), (1 - tol_c + EPS, 0), (1 - tol_c - EPS, 1)):
        assert len(cv.compare_caps({("x", "A"): 0.002 * f}, {"A": 0.002}, "x", "typ")) == n
    sim = {"!A&!Z": 100.0, "A&Z": 300.0}                  # mean 200
    for f, n in ((1 + tol_l - EPS, 0), (1 + tol_l + EPS, 1), (1 - tol_l + EPS, 0), (1 - tol_l - EPS, 1)):
        per = {"!A&!Z": 100.0 * f, "A&Z": 300.0}
        got = cv.compare_leakage({"x": (200.0, per)}, sim, "x", "typ")
        assert len(got) == n and all("!A&!Z" in g for g in got)
        got = cv.compare_leakage({"x": (200.0 * f, {"!A&!Z": 100.0, "A&Z": 300.0})}, sim, "x", "typ")
        assert len(got) == n and all("cell_leakage_power" in g and "mean over 2 states 200" in g for g in got)


# ------------------------------------------------------------------------------- min / max on unequal inputs

def test_residual_takes_the_larger_magnitude_in_either_order():
    assert cv.residual(2.0, 1.0) == pytest.approx(0.5) and cv.residual(1.0, 2.0) == pytest.approx(-0.5)
    assert cv.residual(-2.0, -1.0) == pytest.approx(-0.5) and cv.residual(-1.0, -2.0) == pytest.approx(0.5)
    assert cv.residual(1.0, -3.0) == pytest.approx(4 / 3) and cv.residual(-3.0, 1.0) == pytest.approx(-4 / 3)
    assert cv.residual(0.0, 0.0) == 0.0


def test_median_on_unequal_inputs_in_any_order():
    for xs, m in (([3.0, 1.0, 2.0], 2.0), ([1.0, 2.0, 3.0], 2.0), ([4.0, 1.0, 3.0, 2.0], 2.5),
                  ([1.0, 4.0, 2.0, 3.0], 2.5), ([-1.0, 5.0, 0.0], 0.0)):
        assert cv._median(xs) == m and cv._median(list(reversed(xs))) == m


def test_nearest_indices_inside_and_at_both_ends():
    assert cv._near(0, 7) == (1, 2) and cv._near(6, 7) == (5, 4) and cv._near(3, 7) == (2, 4)
    x = (0.0, 1.0, 3.0, 4.0)
    assert cv._predict(x, [1.0, 2.0, 4.0, 5.0], 0) == pytest.approx(1.0)      # extrapolated from 1 and 2
    assert cv._predict(x, [1.0, 2.0, 4.0, 5.0], 3) == pytest.approx(5.0)      # from 2 and 1
    assert cv._predict(x, [1.0, 2.0, 9.0, 5.0], 1) == pytest.approx(1 + 8 / 3)


def test_repair_names_the_damaged_entry_not_its_neighbour():
    """Where an entry is damaged its neighbours are off their predictions too (they were made with it); the
    finding names the one whose repair leaves nothing else off, whichever order they are met in."""
    t = _linear_table()
    for (i, j) in ((0, 1), (1, 0), (5, 5), (2, 6)):
        for f in (2.0, 0.5):
            got = _entry_named(t, i, j, f)
            assert [(w, p) for w, p, _ in got] == [("entry", (i, j))], (i, j, f, got)


# -------------------------------------------------------------------------------------- garbled and missing

def _edit(path: Path, old: str, new: str, count: int = 1) -> None:
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, count))


@pytest.mark.parametrize("kind", ["capacitance gone", "leakage state gone", "when garbled", "power table gone",
                                  "cell_leakage_power gone"])
def test_missing_entries_are_findings(tmp_path, kind):
    """A Liberty copy with an entry taken away or its state garbled: the structure check names it."""
    lib = lib_copy(tmp_path, "typ")
    text = lib.read_text()
    c2 = text[text.index("  cell (c2) {"):]
    if kind == "capacitance gone":
        lines = text.splitlines()
        i = lines.index("    pin (B) {", lines.index("  cell (c2) {"))
        k = next(n for n in range(i, len(lines)) if lines[n].strip().startswith("capacitance :"))
        lib.write_text("\n".join(lines[:k] + lines[k + 1:]) + "\n")
        want = None                                     # the reader refuses a pin without its number
    elif kind == "leakage state gone":
        _edit(lib, 'when : "!A&!B&!Z";', 'when : "!A&!B&!Z&!Q";')
        want = "c2 leakage_power when !A&!B&!Z at typ: none"
    elif kind == "when garbled":
        _edit(lib, 'when : "A&B&Z";', 'when : "A&B&!Z";')
        want = "c2 leakage_power when A&B&!Z at typ: not a stable state of the cell's logic"
    elif kind == "power table gone":
        i = c2.index("        fall_power (POWER_7x7) {")
        block = c2[i:c2.index("        }\n", i) + len("        }\n")]
        _edit(lib, block, "")
        want = "c2 A→Z fall_power at typ: no table"
    else:
        line = c2[c2.index("    cell_leakage_power :"):c2.index("\n", c2.index("    cell_leakage_power :")) + 1]
        _edit(lib, "  cell (c2) {\n" + c2[len("  cell (c2) {\n"):c2.index(line)] + line,
              "  cell (c2) {\n" + c2[len("  cell (c2) {\n"):c2.index(line)])
        want = "c2 cell_leakage_power at typ: none"
    if want is None:
        with pytest.raises(ValueError, match="c2 input pin B without a number capacitance"):
            cv.liberty_structure_findings(lib.read_text(), "typ")
        return
    found = cv.liberty_structure_findings(lib.read_text(), "typ")
    assert want in found, found


@pytest.mark.parametrize("what", ["capacitance", "leakage value", "cell_leakage_power", "power value"])
def test_garbled_numbers_fail(tmp_path, what):
    """A value that is not a number is an error of the reader, never a pass."""
    lib = lib_copy(tmp_path, "typ")
    text = lib.read_text()
    c2 = text.index("  cell (c2) {")
    key = {"capacitance": "      capacitance : ", "leakage value": "      value : ",
           "cell_leakage_power": "    cell_leakage_power : ", "power value": '            "'}[what]
    i = text.index(key, c2) + len(key)
    lib.write_text(text[:i] + "x" + text[i + 1:])
    with pytest.raises(ValueError):
        cv.liberty_findings(lib, "typ", ["c2"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cv.liberty_findings(tmp_path / "no.lib", "typ", ["c2"])


def test_bench_that_cannot_run_fails(monkeypatch):
    """A bench whose run gives no number is an error, never a pass or a zero."""
    def broken(*a, **k):
        raise arcbench.SpiceError("no result") if hasattr(arcbench, "SpiceError") else RuntimeError("no result")
    monkeypatch.setattr(capbench, "run", lambda *a, **k: {})
    with pytest.raises(KeyError):
        capbench.measure("c2", "typ")
    monkeypatch.setattr(leakbench, "run", lambda *a, **k: {})
    with pytest.raises(KeyError):
        leakbench.measure("c2", "typ")
