"""The committed views held to the cells (views/committed.py): lef/adept_slice.lef against the drawn cells and
the LEF writer; the six Liberty files against the cells' logic and the specification's grid, and every delay,
transition and power table of every arc at every corner against an arc bench of its own (sim/arcbench.py) at the
anchor points, within the specification's tolerance.liberty_resim (a rising output's energy: or its energy
floor). The tolerance gates on both sides, the shared cases (a LEF pin moved off its shape, a Liberty delay
table halved) and further damaged copies: every damage is applied to a copy in tmp_path, never to the committed
files. Every other entry (shape, pin capacitance, leakage): tests/test_6_liberty_entries.py."""
import functools
import math
import shutil
from pathlib import Path

import pytest

from adept_slice.paths import LEF, LIB_DIR
from adept_slice.sim import arcbench
from adept_slice.sim.spice import KIT_CORNERS
from adept_slice.reports import libcheck
from adept_slice.views import committed as cv
from adept_slice.views.liberty import lib_path
from adept_slice.verify.faults import apply_patch

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "cases"
LEF_CASE = FIXTURES / "c-lef-pin-moved"
LIB_CASE = FIXTURES / "c-lib-delay-halved"
TOL = cv.TOL
PARTNER = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
           "rise_transition": "fall_transition", "fall_transition": "rise_transition"}


def copy_views(tmp_path: Path) -> Path:
    """lef/ and lib/ copied to tmp_path/copy/, where a patch written against the project applies."""
    root = tmp_path / "copy"
    shutil.copytree(LEF.parent, root / "lef")
    shutil.copytree(LIB_DIR, root / "lib")
    return root


def lib_copy(root: Path, corner: str) -> Path:
    return root / "lib" / lib_path(corner).name


# ------------------------------------------------------------------------------------------------ LEF

def test_committed_lef_pins_lie_on_their_labelled_metal():
    """Every PIN rectangle of every MACRO (all 41 cells) lies on drawn metal of its layer carrying the pin's
    label, in the GDS drawn now."""
    text = LEF.read_text()
    macros = cv.parse_lef(text)
    assert set(macros) == set(cv.cells.all_cells())
    assert sum(len(r) for m in macros.values() for r in m.values()) >= len(macros) * 2
    found = cv.lef_pin_findings(text)
    assert found == [], "\n".join(found)


def test_committed_lef_is_what_the_writer_writes():
    found = cv.lef_writer_findings()
    assert found == [], "\n".join(found)


def test_lef_reader_reads_every_line():
    """A statement the reader does not know inside a port fails the check; it is never skipped."""
    text = LEF.read_text().replace("      LAYER Metal2 ;\n        RECT 1.795 2.325 2.415 2.615 ;",
                                   "      LAYER Metal2 ;\n        POLYGON 1.795 2.325 2.415 2.325 2.415 2.615 ;", 1)
    assert text != LEF.read_text()
    with pytest.raises(ValueError, match="POLYGON"):
        cv.parse_lef(text)


def test_lef_pin_moved_case_is_kept_as_given():
    readme, patch = (LEF_CASE / "README.md").read_text(), (LEF_CASE / "lef.patch").read_text()
    assert "`.ci/run` must run this case" in readme and "`mutex2` and `R1`" in readme
    assert patch.startswith("Deliberate test damage")
    assert "-        RECT 1.795 2.325 2.415 2.615 ;" in patch and "+        RECT 1.795 0.825 2.415 1.115 ;" in patch


def test_lef_pin_moved_case_fails_both_lef_checks(tmp_path):
    """The shared case on a copy: both checks pass on the copy as it is, and fail once the patch is applied,
    naming mutex2, R1 and the moved rectangle."""
    root = copy_views(tmp_path)
    lef = root / "lef" / LEF.name
    assert cv.lef_pin_findings(lef.read_text()) == [] and cv.lef_writer_findings(lef) == []
    apply_patch(LEF_CASE / "lef.patch", root)
    pins = cv.lef_pin_findings(lef.read_text())
    assert pins == ["mutex2 R1: RECT 1.795 0.825 2.415 1.115 on Metal2 covers no drawn Metal2 of the cell"], pins
    writer = cv.lef_writer_findings(lef)
    assert len(writer) == 1 and writer[0].startswith("mutex2 R1:") and "RECT 1.795 0.825 2.415 1.115" in writer[0], writer
    assert LEF.read_text() != lef.read_text()                       # the committed file is untouched


def _pin_rect_line(lines: list[str], macro: str, pin: str) -> int:
    """The index of the first RECT line of `pin` of `macro`."""
    i = lines.index(f"MACRO {macro}")
    i = lines.index(f"  PIN {pin}", i)
    return next(k for k in range(i, len(lines)) if lines[k].strip().startswith("RECT"))


def _exchange_pins(lines, macro, a, b):
    """Deliberate test damage: the rectangles of two pins exchanged (each lies on the other's shape)."""
    i, j = _pin_rect_line(lines, macro, a), _pin_rect_line(lines, macro, b)
    lines[i], lines[j] = lines[j], lines[i]


def _grow_rail(lines, macro, pin):
    """Deliberate test damage: a rail rectangle 0.08 µm deeper than its metal."""
    i = _pin_rect_line(lines, macro, pin)
    w = lines[i].split()
    w[2] = f"{float(w[2]) - 0.08:g}"
    lines[i] = "        " + " ".join(w)


def _other_layer(lines, macro, pin):
    """Deliberate test damage: a pin's port on Metal3 instead of its Metal2."""
    i = _pin_rect_line(lines, macro, pin)
    assert lines[i - 1].strip() == "LAYER Metal2 ;"
    lines[i - 1] = lines[i - 1].replace("Metal2", "Metal3")


def _shift(lines, macro, pin):
    """Deliberate test damage: a pin rectangle shifted 0.48 µm (one site) to the right."""
    i = _pin_rect_line(lines, macro, pin)
    w = lines[i].split()
    w[1], w[3] = f"{float(w[1]) + 0.48:g}", f"{float(w[3]) + 0.48:g}"
    lines[i] = "        " + " ".join(w)


LEF_DAMAGE = {
    "pins exchanged": (lambda l: _exchange_pins(l, "c2", "A", "B"), "c2", ["A", "B"], "carries no"),
    "rail past its metal": (lambda l: _grow_rail(l, "c3", "VSS"), "c3", ["VSS"], "partly off the drawn Metal1"),
    "another layer": (lambda l: _other_layer(l, "lctl", "Rin"), "lctl", ["Rin"], "Metal3"),
    "shifted a site": (lambda l: _shift(l, "seq", "REQ"), "seq", ["REQ"], "Metal2"),
}


@pytest.mark.parametrize("kind", list(LEF_DAMAGE))
def test_lef_damage_is_caught(tmp_path, kind):
    """Further damage of the kind on copies: each fails both checks, naming the cell and each damaged pin."""
    edit, cell, pins, why = LEF_DAMAGE[kind]
    lines = LEF.read_text().splitlines()
    edit(lines)
    lef = tmp_path / "adept_slice.lef"
    lef.write_text("\n".join(lines) + "\n")
    assert lef.read_text() != LEF.read_text()
    found = cv.lef_pin_findings(lef.read_text())
    assert sorted(f.split(":")[0] for f in found) == sorted(f"{cell} {p}" for p in pins), found
    assert all(why in f for f in found), found
    writer = cv.lef_writer_findings(lef)
    assert writer and {f.split(":")[0] for f in writer} <= {f"{cell} {p}" for p in pins}, writer


# ------------------------------------------------------------------------------------------------ Liberty

EPS = 1e-6


@pytest.mark.parametrize("sim", [1.0, 2.5, 0.0186, -0.3])
def test_resim_gate_on_both_sides(sim):
    """tolerance.liberty_resim: a table value just inside the tolerance of its re-simulation passes on either
    side, just past it fails on either side (the tolerance is a fraction of the simulated value's magnitude)."""
    m = abs(sim)
    assert cv.within(sim + (TOL - EPS) * m, sim) and cv.within(sim - (TOL - EPS) * m, sim)
    assert not cv.within(sim + (TOL + EPS) * m, sim) and not cv.within(sim - (TOL + EPS) * m, sim)
    assert cv.within(sim, sim)
    assert not cv.within(sim * 0.5, sim) and not cv.within(sim * 2, sim)


def test_resim_gate_judges_against_the_simulated_value():
    """The base of the tolerance is the simulation, not the table: 1 + tol + ε against 1 fails, while 1
    against 1 + tol + ε (within tol of the larger value) passes; anything not a finite number fails."""
    assert not cv.within(1 + TOL + EPS, 1.0)
    assert cv.within(1.0, 1 + TOL + EPS)
    for bad in (math.nan, math.inf, -math.inf):
        assert not cv.within(bad, 1.0) and not cv.within(1.0, bad)
    assert not cv.within(0.0, 0.0)


@pytest.mark.parametrize("corner", list(KIT_CORNERS))
def test_committed_liberty_tables_are_whole(corner):
    """Every arc's group and tables are there on the specification's grid and grow with the load; a table with
    its least and greatest values exchanged fails, for every table of the corner's file."""
    text = lib_path(corner).read_text()
    found = cv.liberty_structure_findings(text, corner)
    assert found == [], "\n".join(found)
    groups = cv.timing_groups(cv.parse_liberty(text))
    n = 0
    for k, g in groups.items():
        for kind, t in g.tables.items():
            vals = [list(r) for r in t.values]
            flat = [v for r in vals for v in r]
            lo, hi = flat.index(min(flat)), flat.index(max(flat))
            assert lo != hi, (k, kind)
            vals[lo // 7][lo % 7], vals[hi // 7][hi % 7] = vals[hi // 7][hi % 7], vals[lo // 7][lo % 7]
            swapped = cv.Table(t.slews, t.loads, tuple(tuple(r) for r in vals), t.line)
            assert cv.table_faults(swapped, k.cell), (k.text(), kind, corner)
            n += 1
    assert n == sum(2 * len(cv.expected_arcs(c)) for c in cv.LOGIC)


@functools.lru_cache(maxsize=None)
def _committed_groups():
    return {c: cv.timing_groups(cv.parse_liberty(lib_path(c).read_text())) for c in KIT_CORNERS}


@functools.lru_cache(maxsize=None)
def _committed_power():
    return {c: cv.power_groups(cv.parse_liberty(lib_path(c).read_text())) for c in KIT_CORNERS}


@pytest.mark.parametrize("corner", list(KIT_CORNERS))
@pytest.mark.parametrize("name", cv.LOGIC)
def test_committed_liberty_agrees_with_the_arc_bench(corner, name):
    """Every delay, transition and power table of every arc of the cell at the corner, at each anchor point,
    within the tolerance of the arc bench (a rising output's internal energy: or within the energy floor of the
    load's C·V²); and the check sees any of these damages of each delay and transition table there: halved,
    doubled, its rise and fall tables exchanged, the same table of another corner of its supply family put in its
    place; and every power value halved or doubled at each anchor where it is more than the floor."""
    all_groups, power = _committed_groups(), _committed_power()[corner]
    groups = all_groups[corner]
    th = cv.thresholds(cv.parse_liberty(lib_path(corner).read_text()))
    vdd = KIT_CORNERS[corner].vdd
    family = [c for c in KIT_CORNERS if c != corner and KIT_CORNERS[c].family == KIT_CORNERS[corner].family]
    listed = libcheck.for_cell(libcheck.listed(), name, corner)     # the misses reports/unmet.md lists
    found_all = []
    for pt in cv.ANCHORS:
        sim = cv.bench(name, corner, th, pt)
        assert len(sim) == 3 * len(cv.expected_arcs(name))
        found = cv.compare(groups, sim, corner, pt, power=power)
        found_all += found
        i, j = pt
        for (k, kind), s in sim.items():
            if kind in cv.POWER_TABLES:
                v = power[k][kind].values[i][j]
                cv2 = power[k][kind].loads[j] * vdd ** 2
                if kind == "rise_power" and abs(v) <= 2 * cv.FLOOR * cv2:
                    continue                    # below what a rising output's energy is known to at this load
                assert not cv.within(v / 2, s) and not cv.within(v * 2, s), (k.text(), kind, pt)
                continue
            v = groups[k].tables[kind].values[i][j]
            assert not cv.within(v / 2, s) and not cv.within(v * 2, s), (k.text(), kind, pt)
            if pt != cv.POINT:
                continue
            partner = groups[k].tables.get(PARTNER[kind])
            if partner is not None:
                assert not cv.within(partner.values[i][j], s), (k.text(), kind, "rise and fall exchanged")
            for c in family:
                assert not cv.within(all_groups[c][k].tables[kind].values[i][j], s), (k.text(), kind, c)
    # exactly the listed findings (reports/liberty_check.md, target liberty.entries): any other is a failure, and
    # a listed one that went away means the report must be made again
    # (compared by what each names, cell to point, not by the bench's last digit, which differs between runs)
    what = lambda lines: [f.split(": Liberty ")[0] for f in lines]
    assert what(found_all) == what(listed), "\n".join(["found:"] + found_all + ["listed:"] + listed)


@pytest.mark.parametrize("sim,cv2", [(0.02, 0.35), (-0.01, 0.7), (0.5, 0.001)])
def test_energy_gate_on_both_sides(sim, cv2):
    """A rising output's internal energy agrees with the bench within tolerance.liberty_resim of the bench's
    value or the energy floor of the load's C·V², whichever is larger: just inside passes, just past fails, on
    either side; anything not finite fails."""
    lim = max(TOL * abs(sim), cv.FLOOR * cv2)
    assert cv.within_energy(sim + lim - EPS, sim, cv2) and cv.within_energy(sim - lim + EPS, sim, cv2)
    assert not cv.within_energy(sim + lim + EPS, sim, cv2) and not cv.within_energy(sim - lim - EPS, sim, cv2)
    for bad in (math.nan, math.inf):
        assert not cv.within_energy(bad, sim, cv2) and not cv.within_energy(sim, bad, cv2)
    assert not cv.within_energy(sim, sim, math.nan)


def test_energy_gate_takes_the_larger_of_its_two_limits_in_either_order():
    """max(tolerance of the value, floor of C·V²): with the floor the larger, and with the tolerance the larger."""
    assert cv.FLOOR * 1.0 > TOL * 0.01                               # floor decides
    assert cv.within_energy(0.01 + cv.FLOOR * 1.0 - EPS, 0.01, 1.0)
    assert TOL * 10.0 > cv.FLOOR * 0.001                             # tolerance decides
    assert cv.within_energy(10.0 * (1 + TOL) - EPS, 10.0, 0.001)
    assert not cv.within_energy(10.0 * (1 + TOL) + EPS, 10.0, 0.001)


def test_arc_bench_step_agrees_with_a_fine_step_run():
    """The bench's global step bound against a 1 ps one, on the fastest corner (seq: the fastest output edge
    at the check point), every arc: within a tenth of the tolerance."""
    name, corner = "seq", "fast_1p65V"
    th = cv.thresholds(cv.parse_liberty(lib_path(corner).read_text()))
    s, c = cv.SLEWS[cv.POINT[0]], cv.loads(name)[cv.POINT[1]]
    logic = cv.cells.get(name).logic
    for o in logic.outputs:
        arcs = [x[3] for x in cv.expected_arcs(name) if x[0].out == o]
        prod = arcbench.measure(name, corner, o, arcs, s, c, th)
        fine = arcbench.measure(name, corner, o, arcs, s, c, th, step=1e-12)
        for a, p, f in zip(arcs, prod, fine):
            assert abs(p.delay - f.delay) <= TOL / 10 * abs(f.delay), (a, p, f)
            assert abs(p.transition - f.transition) <= TOL / 10 * abs(f.transition), (a, p, f)


def test_arc_bench_setup_has_settled():
    """The bench's setup time against twice as long, on the arc whose value moves most with it (mutex2's R2 →
    G2 fall at slow, 27 % between 8 and 20 ns): every arc of mutex2 within a tenth of the tolerance."""
    name, corner = "mutex2", "slow"
    th = cv.thresholds(cv.parse_liberty(lib_path(corner).read_text()))
    s, c = cv.SLEWS[cv.POINT[0]], cv.loads(name)[cv.POINT[1]]
    for o in cv.cells.get(name).logic.outputs:
        arcs = [x[3] for x in cv.expected_arcs(name) if x[0].out == o]
        base = arcbench.measure(name, corner, o, arcs, s, c, th)
        old = arcbench.SETUP
        try:
            arcbench.SETUP = 2 * old
            longer = arcbench.measure(name, corner, o, arcs, s, c, th)
        finally:
            arcbench.SETUP = old
        for a, p, q in zip(arcs, base, longer):
            assert abs(p.delay - q.delay) <= TOL / 10 * abs(q.delay), (a, p, q)
            assert abs(p.transition - q.transition) <= TOL / 10 * abs(q.transition), (a, p, q)


def test_delay_halved_case_is_kept_as_given():
    readme, patch = (LIB_CASE / "README.md").read_text(), (LIB_CASE / "lib.patch").read_text()
    assert "`.ci/run` must run this case" in readme and "`c3`, pin `Z`, related pin `A`, `cell_rise`" in readme
    assert patch.startswith("Deliberate test damage")
    assert "+++ b/lib/adept_slice_slow_1p08V_125C.lib" in patch


def test_delay_halved_case_fails_the_liberty_check(tmp_path):
    """The shared case on a copy of lib/: the whole check of the slow file (structure, every entry's shape and
    every cell's benches) finds what it did not on the copy as it was: c3, A → Z, cell_rise, slow, at each anchor
    point (a whole table halved keeps its shape), the first at the check point with the case's value."""
    root = copy_views(tmp_path)
    lib = lib_copy(root, "slow")
    before = cv.liberty_findings(lib, "slow")
    # the damage the case states (every value of c3 A -> Z cell_rise halved), made from what the file holds: its
    # lib.patch carries the values of the library before it was characterised again and no longer applies
    key = cv.ArcKey("c3", "Z", "A", "")
    t = _table_of(lib, key, "cell_rise")
    _rewrite_table(lib, key, "cell_rise", [[x / 2 for x in r] for r in t.values])
    assert lib.read_text() != lib_path("slow").read_text()
    after = cv.liberty_findings(lib, "slow")
    new = [f for f in after if f not in before]
    assert len(new) == len(cv.ANCHORS) and len(after) == len(before) + len(cv.ANCHORS), (before, after)
    assert all(f.startswith("c3 A→Z cell_rise at slow (slow_1p08V_125C) point ") for f in new), new
    half = _table_of(lib, key, "cell_rise").values[3][6]          # as the copy holds it (five digits)
    assert abs(half - t.values[3][6] / 2) <= 1e-4 * t.values[3][6]
    assert new[0].startswith("c3 A→Z cell_rise at slow (slow_1p08V_125C) point (3, 6) (slew 0.3294 ns, load "
                             f"0.3 pF): Liberty {half:g} ns"), new


def _rewrite_table(path: Path, key: cv.ArcKey, kind: str, values) -> None:
    """Replace the values of one table of a Liberty copy (rows of numbers, written as the writer writes)."""
    text = path.read_text()
    t = cv.timing_groups(cv.parse_liberty(text))[key].tables[kind]
    lines = text.splitlines()
    v0 = next(n for n in range(t.line - 1, len(lines)) if lines[n].strip().startswith("values ("))
    indent = lines[v0 + 1][:len(lines[v0 + 1]) - len(lines[v0 + 1].lstrip())]
    rows = [indent + '"' + ", ".join(f"{x:.5g}" for x in r) + '"' for r in values]
    lines[v0 + 1:v0 + 1 + len(values)] = [r + (", \\" if n < len(rows) - 1 else " );") for n, r in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")


def _table_of(path: Path, key: cv.ArcKey, kind: str) -> cv.Table:
    return cv.timing_groups(cv.parse_liberty(path.read_text()))[key].tables[kind]


def _scaled(root, corner, key, kind, f):
    """Deliberate test damage: every value of one table times f."""
    p = lib_copy(root, corner)
    _rewrite_table(p, key, kind, [[x * f for x in r] for r in _table_of(p, key, kind).values])
    return {corner}


def _rise_fall(root, corner, key, kind):
    """Deliberate test damage: an arc's rise and fall tables exchanged."""
    p = lib_copy(root, corner)
    a, b = _table_of(p, key, kind).values, _table_of(p, key, PARTNER[kind]).values
    _rewrite_table(p, key, kind, b)
    _rewrite_table(p, key, PARTNER[kind], a)
    return {corner}


def _corners(root, c1, c2, key, kind):
    """Deliberate test damage: one table exchanged between the slow and the fast file of a family."""
    p1, p2 = lib_copy(root, c1), lib_copy(root, c2)
    a, b = _table_of(p1, key, kind).values, _table_of(p2, key, kind).values
    _rewrite_table(p1, key, kind, b)
    _rewrite_table(p2, key, kind, a)
    return {c1, c2}


def _min_max(root, corner, key, kind):
    """Deliberate test damage: a table's least and greatest values exchanged."""
    p = lib_copy(root, corner)
    vals = [list(r) for r in _table_of(p, key, kind).values]
    vals[0][0], vals[6][6] = vals[6][6], vals[0][0]
    _rewrite_table(p, key, kind, vals)
    return {corner}


K = cv.ArcKey
LIB_DAMAGE = {
    # kind of damage: (edit, the (arc, tables) the findings must name, corners)
    "transition doubled": (lambda r: _scaled(r, "fast_1p65V", K("lctl_x2", "Ain", "Rin", "!Aout&RESET_B"),
                                             "rise_transition", 2.0),
                           [("lctl_x2 Rin→Ain when !Aout&RESET_B", "rise_transition", "fast_1p65V")]),
    "delay halved, conditional arc": (lambda r: _scaled(r, "typ_1p50V", K("c2rret", "ZC", "B", "!A&RESET_B&!SLEEP_B&Z"),
                                                       "cell_rise", 0.5),
                                      [("c2rret B→ZC when !A&RESET_B&!SLEEP_B&Z", "cell_rise", "typ_1p50V")]),
    "rise and fall exchanged": (lambda r: _rise_fall(r, "slow", K("lctl", "LE", "RESET_B", "Rin&!Aout"), "cell_rise"),
                                [("lctl RESET_B→LE when Rin&!Aout", "cell_rise", "slow"),
                                 ("lctl RESET_B→LE when Rin&!Aout", "cell_fall", "slow")]),
    "slow and fast exchanged": (lambda r: _corners(r, "slow_1p35V", "fast_1p65V", K("dly_4", "Z", "A", ""), "cell_rise"),
                                [("dly_4 A→Z", "cell_rise", "slow_1p35V"), ("dly_4 A→Z", "cell_rise", "fast_1p65V")]),
    "least and greatest exchanged": (lambda r: _min_max(r, "slow_1p35V", K("ohc", "Z", "A", "SLEEP_B"), "fall_transition"),
                                     [("ohc A→Z when SLEEP_B", "fall_transition", "slow_1p35V")]),
}


@pytest.mark.parametrize("kind", list(LIB_DAMAGE))
def test_liberty_damage_is_caught(tmp_path, kind):
    """Further damage of the kind on copies of lib/ (another arc, table and corner each): the check of the
    damaged cell at each damaged corner finds what it did not find on the copy as it was, and each new finding
    names the cell, related pin → pin, table and corner of a damaged table, every damaged table named."""
    edit, want = LIB_DAMAGE[kind]
    root = copy_views(tmp_path)
    cell = want[0][0].split()[0]
    corners = sorted({c for _, _, c in want})
    before = {c: cv.liberty_findings(lib_copy(root, c), c, [cell]) for c in corners}
    assert edit(root) == set(corners)
    for c in corners:
        assert lib_copy(root, c).read_text() != lib_path(c).read_text()
        new = [f for f in cv.liberty_findings(lib_copy(root, c), c, [cell]) if f not in before[c]]
        mine = [(a, t) for a, t, cc in want if cc == c]
        assert new and all(any(f.startswith(f"{a} {t} at {c} ") for a, t in mine) for f in new), (c, new)
        assert all(any(f.startswith(f"{a} {t} at {c} ") for f in new) for a, t in mine), (c, new)
