"""Equivalence at the typical and the slow corner of the specification: every cell with logic, its extracted
netlist run at each corner against the Verilog model timed for that corner (the model's own specify delays at
the corner they are written for, the corner's own Liberty delays elsewhere). The delay tolerance
(tolerance.equivalence_delay) just inside and just past its limit on each side, as a judgement and on real runs
(a model copy at typ, a Liberty copy at slow); the slow run is timed by the slow Liberty and fails with the typ
delays."""
from __future__ import annotations

import copy
import re

import pytest

from adept_slice import spec
from adept_slice.layout import cells
from adept_slice.paths import VERILOG
from adept_slice.sim import equiv as E
from adept_slice.sim.char import loads
from adept_slice.sim.spice import KIT_CORNERS, LIB_CORNERS, load_pf

TOL = spec.value("tolerance.equivalence_delay")
LOGIC = [n for n in cells.all_cells() if cells.get(n).logic is not None]
CORNERS = E.equiv_corners()
SLOW = CORNERS[1]
# the model's delays pass through iverilog's time resolution (timescale 1ns/1ps): the real cases sit three
# resolution steps inside or past the limit
EPS_NS = 0.003


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", LOGIC)
def test_extracted_simulation_matches_verilog(name, corner):
    r = E.equiv(name, corner_key=corner)
    assert r.ok, (r.detail, r.mismatches, r.delay_errors)
    assert r.corner == corner and r.delays


# -- the corners ---------------------------------------------------------------------------------------------------
def test_equiv_corners_are_the_typical_and_slow_corners_of_the_design_supply():
    data = spec.load()
    typ, slow = CORNERS
    assert data["corners"][typ]["process"] == "typical" and data["corners"][slow]["process"] == "slow"
    assert float(data["corners"][typ]["family"]) == float(data["corners"][slow]["family"]) == data["kit"]["vdd"]
    assert typ == E.MODEL_CORNER
    # a specification with two slow corners of the family, or none, names no one slow corner: an error
    two = copy.deepcopy(data)
    two["corners"]["slow_b"] = dict(data["corners"][slow], name="slow_b")
    with pytest.raises(spec.SpecError, match="2 slow corners"):
        E.equiv_corners(two)
    none = copy.deepcopy(data)
    del none["corners"][slow]
    with pytest.raises(spec.SpecError, match="0 slow corners"):
        E.equiv_corners(none)


def test_liberty_file_is_the_views_file():
    from adept_slice.views.liberty import lib_path
    for c in KIT_CORNERS:
        assert E.liberty_file(c) == lib_path(c), c


# -- the judgement ---------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("ref", [0.05, 0.2263, 1.7])
def test_delay_judgement_just_inside_and_just_past_each_side(ref):
    eps = 1e-3
    assert E.delay_agrees(ref * (1 + TOL - eps), ref)
    assert not E.delay_agrees(ref * (1 + TOL + eps), ref)
    assert E.delay_agrees(ref * (1 - TOL + eps), ref)
    assert not E.delay_agrees(ref * (1 - TOL - eps), ref)
    assert E.delay_agrees(ref, ref)
    # the tolerance is a fraction of the extracted run's delay (the reference), not of the model's
    assert E.delay_error(ref * (1 + TOL + eps), ref) == pytest.approx(TOL + eps)


def test_no_reference_delay_is_an_error():
    for bad in (0.0, -0.1, float("nan")):
        with pytest.raises(E.EquivError):
            E.delay_error(0.2, bad)


def test_worst_delay_is_the_furthest_off_in_either_order():
    close = ("Z", 3, 0.200, 0.205)     # 2.5 % slow
    above = ("Z", 5, 0.200, 0.224)     # 12 % slow
    below = ("Z", 7, 0.200, 0.178)     # 11 % fast
    for pairs in ([close, above], [above, close]):
        assert E.worst_delay(pairs) == above
    for pairs in ([close, below], [below, close]):
        assert E.worst_delay(pairs) == below
    for pairs in ([above, below], [below, above]):
        assert E.worst_delay(pairs) == above
    assert E.worst_delay([]) is None


# -- the corner's own delays -----------------------------------------------------------------------------------------
def _timing_tables(text: str, cell: str, out: str, pin: str, when: str) -> dict:
    """cell_rise / cell_fall tables of a timing group, read with regular expressions (independently of the
    equivalence's Liberty reader)."""
    body = text[text.index(f"cell ({cell})"):]
    body = body[:body.index("\n  }\n")]
    body = body[body.index(f"\n    pin ({out}) {{"):]
    nxt = body.find("\n    pin (", 1)
    body = body if nxt < 0 else body[:nxt]
    head = lambda g: g.split("cell_")[0]          # the group's attributes before its first table
    groups = [g for g in body.split("timing () {")[1:] if f'related_pin : "{pin}";' in head(g)
              and (f'when : "{when}";' in head(g) if when else "when :" not in head(g))]
    assert len(groups) == 1, (cell, out, pin, when)
    out_t = {}
    for kind in ("cell_rise", "cell_fall"):
        if f"{kind} (TIMING_7x7)" in groups[0]:
            t = groups[0][groups[0].index(f"{kind} (TIMING_7x7)"):]
            v0 = t.index("values")
            out_t[kind] = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]+)"', t[v0:t.index(");", v0)])]
    return out_t


def test_retimed_model_carries_the_corner_liberty_delays():
    """At the slow corner every specify path of every cell with logic gets the slow Liberty's delay of its
    timing group (output, input, condition) at the bench's slew into the reference load."""
    from adept_slice.views.verilog import interp
    model, lib = VERILOG.read_text(), E.liberty_file(SLOW).read_text()
    for name in LOGIC:
        timed = E.timed_model(name, SLOW)
        assert timed == E.retime(model, name, lib)
        after = E.specify_paths(timed, name)
        body = model[model.index(f"module {name} ("):]
        lines = body[body.index("  specify\n"):body.index("  endspecify")].splitlines()[1:]
        assert len(lines) == len(after)
        for line, (out, pin, cond, r1, f1) in zip(lines, after):
            m = re.match(r"\s*(?:if \((.*)\) )?\((\w+) [+-]?=> (\w+)\)", line)
            assert (m[2], m[3]) == (pin, out), line
            t = _timing_tables(lib, name, out, pin, (m[1] or "").replace(" && ", "&"))
            want = {k: interp(v, E.SLEW, load_pf(), loads(name)) for k, v in t.items()}
            rise = want.get("cell_rise", want.get("cell_fall"))
            fall = want.get("cell_fall", want.get("cell_rise"))
            assert (r1, f1) == pytest.approx((rise, fall), abs=1e-4), (name, line)
        # the model outside the specify block is untouched: functions and paths are the model's
        strip = lambda s: re.sub(r"= \([-\d.]+, [-\d.]+\);", "", s)
        assert strip(timed) == strip(model)


def test_model_delays_are_those_of_its_corner():
    """The model's specify delays (views/verilog.py) are the ones of MODEL_CORNER: every path is that corner's
    committed Liberty delay at the bench's slew into the reference load (to the model's four decimals), and
    nearer it than any other corner's of the design supply's family, both edges."""
    model = VERILOG.read_text()
    libs = {c: E.liberty_file(c).read_text() for c in LIB_CORNERS}
    assert set(CORNERS) <= set(libs) and len(libs) == 3
    for name in LOGIC:
        mine = E.specify_paths(model, name)
        at = {c: E.specify_paths(E.retime(model, name, t), name) for c, t in libs.items()}
        for i, p in enumerate(mine):
            assert at[E.MODEL_CORNER][i][3:5] == pytest.approx(p[3:5], abs=1.5e-4), (name, p)
            for e in (3, 4):
                dist = {c: abs(at[c][i][e] - p[e]) for c in at}
                assert min(dist, key=dist.get) == E.MODEL_CORNER, (name, p, dist)


def test_retiming_that_cannot_be_done_is_an_error():
    model, lib = VERILOG.read_text(), E.liberty_file(SLOW).read_text()
    c2 = model[model.index("module c2 ("):]
    path = next(ln for ln in c2.splitlines() if ln.strip().startswith("(A +=> Z) = ("))   # c2's A -> Z path
    assert path in model
    # a path whose condition has no timing group
    extra = model.replace(path, path + "\n    if (B) " + path.strip(), 1)
    with pytest.raises(E.EquivError, match="no timing group"):
        E.retime(extra, "c2", lib)
    # a specify line that is not a path delay
    odd = model.replace(path, path + "\n    $width(posedge A, 0.1);", 1)
    with pytest.raises(E.EquivError, match="unparsed specify line"):
        E.retime(odd, "c2", lib)
    # the cell missing from the Liberty, a statement of its group not read, a timing group without tables
    with pytest.raises(E.EquivError, match="no cell c2"):
        E.retime(model, "c2", lib.replace("cell (c2) {", "cell (c2_gone) {"))
    c2 = lib.index("cell (c2) {")
    with pytest.raises(E.EquivError, match="unparsed"):
        E.retime(model, "c2", lib[:c2] + lib[c2:].replace("timing_type : combinational;", "timing_type combinational;", 1))
    body = lib[c2:lib.index("\n  }\n", c2)]
    notab = re.sub(r"cell_(rise|fall) \(TIMING_7x7\)", r"ncell_\1 (TIMING_7x7)", body)
    with pytest.raises(E.EquivError, match="no delay table"):
        E.retime(model, "c2", lib.replace(body, notab))
    with pytest.raises(E.EquivError, match="no module c2"):
        E.retime(model.replace("module c2 (", "module c2_gone ("), "c2", lib)


# -- real runs just inside and just past the limit -------------------------------------------------------------------
def _a_rise_z_rise_delays(x: E.Extracted) -> dict[int, float]:
    """Step -> measured delay of c2's steps where A rises and Z rises (the path (A +=> Z), rise)."""
    zs, ds = x.outputs["Z"]
    out = {}
    for k, d in ds:
        pin = next(i for i in x.seq[k] if x.seq[k][i] != x.seq[k - 1][i])
        if pin == "A" and x.seq[k]["A"] == 1 and zs[k] == 1:
            out[k] = d
    assert out
    return out


def _limits(ds: dict[int, float]) -> dict[str, float]:
    """Delays of the path just inside and just past the tolerance on each side, for every measured delay."""
    lo, hi = min(ds.values()), max(ds.values())
    v = {"inside_above": lo * (1 + TOL) - EPS_NS, "past_above": hi * (1 + TOL) + EPS_NS,
         "inside_below": hi * (1 - TOL) + EPS_NS, "past_below": lo * (1 - TOL) - EPS_NS}
    assert v["inside_above"] > v["inside_below"]        # one value lies inside for every step
    return v


def test_model_delay_moved_past_the_tolerance_fails_equiv():
    """A copy of the Verilog model with c2's (A +=> Z) rise delay moved just inside and just past the tolerance
    on each side of the extracted run's delays, at typ: inside passes, past fails, on that path alone."""
    x = E.simulate("c2", E.MODEL_CORNER)
    ds = _a_rise_z_rise_delays(x)
    model = VERILOG.read_text()
    line = re.search(r"^    \(A \+=> Z\) = \(([\d.]+), ([\d.]+)\);$", model[model.index("module c2 ("):], re.M)
    for case, v in _limits(ds).items():
        bad = ("// deliberate test bug: c2's (A +=> Z) rise delay moved to " + case.replace("_", " ")
               + " the equivalence tolerance\n" + model.replace(line[0], f"    (A +=> Z) = ({v:.4f}, {line[2]});", 1))
        assert bad.count(f"({v:.4f}, {line[2]})") == 1
        r = E.equiv("c2", bad)
        if case.startswith("inside"):
            assert r.ok, (case, v, ds, r.detail, r.delay_errors)
        else:
            assert not r.ok and not r.mismatches, (case, v, ds, r.detail)
            assert r.delay_errors and {k for _, k, _, _ in r.delay_errors} <= set(ds), r.delay_errors
            assert all(m == pytest.approx(v, abs=0.0015) for _, _, _, m in r.delay_errors), r.delay_errors


def test_slow_liberty_delay_moved_past_the_tolerance_fails_equiv():
    """A copy of the slow Liberty with c2's Z-from-A cell_rise table scaled so that its delay at the bench's
    point sits just inside and just past the tolerance on each side: the slow run passes and fails with it."""
    x = E.simulate("c2", SLOW)
    ds = _a_rise_z_rise_delays(x)
    lib = E.liberty_file(SLOW).read_text()
    now = E.specify_paths(E.timed_model("c2", SLOW), "c2")
    r0 = next(p[3] for p in now if p[:3] == ("Z", "A", frozenset()))
    a = lib.index("cell (c2) {")
    t0 = lib.index('related_pin : "A";', a)
    c0 = lib.index("cell_rise (TIMING_7x7)", t0)
    v0 = lib.index("values", c0)
    v1 = lib.index(");", v0)
    for case, v in _limits(ds).items():
        scaled = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", lambda m: f"{float(m[0]) * v / r0:.6g}", lib[v0:v1])
        bad = ("/* deliberate test bug: c2's Z-from-A rise delays scaled to " + case.replace("_", " ")
               + " the equivalence tolerance */\n" + lib[:v0] + scaled + lib[v1:])
        timed = E.specify_paths(E.timed_model("c2", SLOW, liberty_text=bad), "c2")
        assert next(p[3] for p in timed if p[:3] == ("Z", "A", frozenset())) == pytest.approx(v, abs=2e-4)
        r = E.equiv("c2", corner_key=SLOW, liberty_text=bad)
        if case.startswith("inside"):
            assert r.ok, (case, v, ds, r.detail, r.delay_errors)
        else:
            assert not r.ok and not r.mismatches and r.delay_errors, (case, v, ds, r.detail)
            assert {k for _, k, _, _ in r.delay_errors} <= set(ds), r.delay_errors


def test_slow_run_with_the_typ_delays_fails():
    """The slow run is timed by the slow corner's own delays: against the model's own (typ) delays, or the model
    retimed by the typ Liberty, it fails on delays alone; retimed by the slow Liberty it passes."""
    x = E.simulate("c2", SLOW)
    model = VERILOG.read_text()
    good = E.compare(x, E.timed_model("c2", SLOW))
    assert good.ok, good.detail
    for wrong in (model, E.retime(model, "c2", E.liberty_file(E.MODEL_CORNER).read_text())):
        r = E.compare(x, wrong)
        assert not r.ok and not r.mismatches and len(r.delay_errors) == len(r.delays), r.detail


def test_wrong_function_fails_equiv_at_the_slow_corner():
    """Retiming keeps the model's function: a copy whose c2 is an AND gate fails at slow on the sequence."""
    model = VERILOG.read_text()
    bad = "// deliberate test bug: c2 modelled as an AND gate\n" + model.replace("c2_udp u0 (Z, A, B);",
                                                                             "assign Z = A & B;")
    assert bad.count("assign Z = A & B;") == 1
    r = E.equiv("c2", bad, corner_key=SLOW)
    assert not r.ok and r.mismatches
