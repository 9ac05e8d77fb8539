"""Layer 3: cells. DRC, LVS and abutment for every cell; LEF read by OpenROAD; broken layouts fail."""
from pathlib import Path

import pytest

from adept_slice.layout import cells
from adept_slice.layout.build import build
from adept_slice.layout.rules import frame, layer, rules
from adept_slice.verify import checks, faults
from adept_slice.verify.openroad import read_lef
from adept_slice.views.lef import write_lef

NAMES = cells.all_cells()


@pytest.mark.parametrize("name", NAMES)
def test_drc(name):
    r = checks.drc(name)
    assert r.ok, r.detail


@pytest.mark.parametrize("name", NAMES)
def test_lvs(name):
    r = checks.lvs(name)
    assert r.ok, r.detail


@pytest.mark.parametrize("name", NAMES)
def test_abut_with_kit_cells(name):
    """Kit DRC of the cell beside every kit CORE cell of the kit LEF (checks.abut): the markers in the cell's
    region of its group's composed layout (one kit DRC run per group of cells, shared by the test workers). The
    layout holds, for every kit cell K, the four abutments that differ under mirroring (O|K, O|Km, Om|K, Om|Km),
    each row of them between flipped rows of kit cells; a switch-block cell sits in its block, which meets K and
    Km on both sides. Cells with a true-VDD well: every instance's switch well found, NW_b1 from every other
    well."""
    from adept_slice.layout import wellcheck
    from adept_slice.verify.kit import kit_core_cells
    r = checks.abut(name)
    assert r.ok, r.detail
    gds, top, comp = checks.abut_layout(name)
    kit = kit_core_cells()
    assert len(kit) > 80 and {"sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_dfrbpq_1"} <= set(kit)
    spec = cells.get(name)
    if spec.in_block:
        found = {(b, mb, "right") for a, _, b, mb, _ in checks.abutments(comp, "iso_r") if a == "iso_r"}
        found |= {(a, ma, "left") for a, ma, b, _, _ in checks.abutments(comp, "iso_l") if b == "iso_l"}
        want = {(k, m, side) for k in kit for m in (False, True) for side in ("left", "right")}
    else:
        found = set()
        for a, ma, b, mb, _ in checks.abutments(comp, name):
            if a == name and b != name:
                found.add((b, ma, mb))
            elif b == name and a != name:
                found.add((a, not mb, not ma))          # its mirror image: the cell on the left
        want = {(k, mo, mk) for k in kit for mo in (False, True) for mk in (False, True)}
    assert want <= found, sorted(want - found)[:6]
    if checks.SLICE.fullmatch(name):                 # beside itself, as a block abuts its slices
        own = {(ma, mb) for a, ma, b, mb, _ in checks.abutments(comp, name) if a == b == name}
        assert {(False, False), (False, True), (True, False)} <= own, own
    rows = {}
    for c, row, _ in comp.placed:
        rows.setdefault(row, set()).add(c)
    edge = "iso_l" if spec.in_block else name
    units = sorted(r for r, cs in rows.items()                                   # the rows of chains (N)
                   if edge in cs and r % 2 == 0 and (set(kit) - set(checks.KIT_ROW)) & cs)
    assert units
    for row in units:
        above = row + (2 if spec.placement == "pair" else 1)                    # above the pair, or the row
        assert rows[row - 1] & set(kit) and rows[above] & set(kit), row       # kit rows below and above
        assert (row - 1) % 2 == 1 and (spec.placement == "pair" or above % 2 == 1)  # flipped (a pair ends flipped)
    if spec.well in ("VDD", "both"):
        w = wellcheck.check(gds, top)
        count = sum(1 for c, _, _ in comp.placed if c == name)
        assert w.ok and (w.switch_wells == count if not spec.in_block else w.switch_wells >= 1), (w, count)


FAULTS = Path(__file__).parent / "fixtures" / "faults"


def test_abut_groups_cut_the_library_once_in_order():
    """Every cell in exactly one group, in the library's order, at most ABUT_GROUPS groups, and the drives of one
    cell (c2, c2_x2) and the two isolators never apart."""
    import re
    groups = checks.abut_groups(NAMES)
    assert [n for g in groups for n in g] == NAMES and 1 < len(groups) <= checks.ABUT_GROUPS
    where = {n: i for i, g in enumerate(groups) for n in g}
    family = lambda n: re.sub(r"_[lr]$", "", re.sub(r"_x\d+$", "", n))
    for a in NAMES:
        for b in NAMES:
            if family(a) == family(b):
                assert where[a] == where[b], (a, b)
    assert where["c2"] == where["c2_x2"] and where["iso_l"] == where["iso_r"]


def _composed(gap_nm: int = None):
    """Two regions a (0..100 x 0..40 µm) and b above it, the gap apart, both holding the kit's sg13g2_inv_1."""
    gap = checks.region_gap() if gap_nm is None else gap_nm
    g = gap / 1000
    regions = {"a": checks.Region("a", "kitall_a", (0.0, 0.0, 100.0, 40.0), "d", ["a", "kitall_a", "sg13g2_inv_1"]),
               "b": checks.Region("b", "kitall_b", (0.0, 40 + g, 100.0, 80 + g), "d",
                                  ["b", "kitall_b", "sg13g2_inv_1"])}
    return checks.Composed(Path("lib.gds"), "abut_lib", regions, gap)


def _result(*items):
    from collections import Counter
    from adept_slice.verify.kit import DrcItem, DrcResult
    its = [DrcItem(*i) for i in items]
    return DrcResult(not its, dict(Counter(i.rule for i in its)), its)


def test_region_verdicts_give_each_marker_to_its_own_region():
    """A marker in the top cell fails the region whose box (grown by half the gap) holds it, on either side of
    the line halfway between two regions; one in a region's own cell fails that region; one in a cell of both
    regions fails both; the others stay clean."""
    lib = _composed()
    half = lib.gap / 2000
    ok = lambda v: {n: c.ok for n, c in v.items()}
    v = checks.region_verdicts(_result(), lib, ["a", "b"])
    assert ok(v) == {"a": True, "b": True} and v["a"].detail == "clean"
    assert ok(checks.region_verdicts(_result(("M1.b", 50.0, 20.0, "abut_lib")), lib, ["a", "b"])) == \
        {"a": False, "b": True}
    for y, bad in ((40 + half - 0.001, "a"), (40 + half + 0.001, "b")):          # just each side of halfway
        v = checks.region_verdicts(_result(("M1.b", 50.0, y, "abut_lib")), lib, ["a", "b"])
        assert ok(v) == {"a": bad != "a", "b": bad != "b"}, (y, v)
    v = checks.region_verdicts(_result(("pSD.b", 1.0, 1.0, "kitall_b")), lib, ["a", "b"])
    assert ok(v) == {"a": True, "b": False} and v["b"].detail == "pSD.b×1"
    v = checks.region_verdicts(_result(("Cnt.b", 1.0, 1.0, "sg13g2_inv_1:m0")), lib, ["a", "b"])
    assert ok(v) == {"a": False, "b": False}


def test_a_marker_of_no_region_a_missing_region_or_a_garbled_result_fails_every_cell():
    """A marker beyond every region's grown box (just past it sideways, below the first region, or without a
    position), one in a cell no region holds, a region missing from the composed layout, a failing result
    without markers, or markers and counts that disagree: every cell fails, the reason named."""
    import math
    from adept_slice.verify.kit import DrcItem, DrcResult
    lib = _composed()
    half = lib.gap / 2000
    inside = checks.region_verdicts(_result(("M1.b", 100 + half - 0.001, 20.0, "abut_lib")), lib, ["a", "b"])
    assert not inside["a"].ok and inside["b"].ok
    for item in (("M1.b", 100 + half + 0.001, 20.0, "abut_lib"), ("M1.b", 50.0, -half - 0.001, "abut_lib"),
                 ("M1.b", math.nan, math.nan, "abut_lib"), ("M1.b", 1.0, 1.0, "c9")):
        v = checks.region_verdicts(_result(item), lib, ["a", "b"])
        assert not v["a"].ok and not v["b"].ok and "in no region" in v["a"].detail, (item, v)
    v = checks.region_verdicts(_result(), lib, ["a", "b", "c"])
    assert not any(c.ok for c in v.values()) and "no region of c" in v["a"].detail
    for res in (DrcResult(False, {}, []), DrcResult(False, {"M1.b": 2}, [DrcItem("M1.b", 1.0, 1.0, "kitall_a")]),
                DrcResult(True, {}, [DrcItem("M1.b", 1.0, 1.0, "kitall_a")])):
        v = checks.region_verdicts(res, lib, ["a", "b"])
        assert not v["a"].ok and not v["b"].ok and "inconsistent" in v["b"].detail, (res, v)


def test_a_garbled_group_manifest_or_drc_result_is_refused(tmp_path):
    """The group's manifest (the composed regions) and a cached DRC result, garbled: the check raises, never
    reads a verdict from them."""
    from adept_slice.verify.kit import parse_lyrdb, run_drc
    gdir = tmp_path / "g"
    gdir.mkdir()
    (gdir / "manifest.json").write_text('{"gds": "x.gds", "top": "abut_lib", "regi')
    with pytest.raises(RuntimeError, match="cannot be read"):
        checks._group_run(["tiehi"], gdir, {"tiehi": "0"})
    import gdstk
    from adept_slice.layout.build import write_gds
    c = gdstk.Cell("t")
    c.add(gdstk.rectangle((0, 0), (1, 1), layer=layer("Metal1")[0], datatype=layer("Metal1")[1]))
    gds = write_gds(tmp_path / "t.gds", c)
    (tmp_path / "drc").mkdir()
    (tmp_path / "drc" / "result.json").write_text('{"key": "')
    with pytest.raises(ValueError):
        run_drc(gds, "t", tmp_path / "drc")
    (tmp_path / "x.lyrdb").write_text("<?xml version='1.0'?><report-database><items><item><category>'M1.a'")
    import xml.etree.ElementTree as ET
    with pytest.raises(ET.ParseError):
        parse_lyrdb(tmp_path / "x.lyrdb")


def test_a_group_claim_taken_by_another_process_is_not_taken_again(tmp_path):
    """Parallel workers share a group: while one process holds its claim, another may not take it without
    waiting (it makes another group meanwhile); once released, it may."""
    import subprocess
    import sys
    gdir = tmp_path / "g"
    claim = checks._Claim(gdir)
    holder = subprocess.Popen([sys.executable, "-c", "import fcntl, sys, time; f = open(sys.argv[1], 'w'); "
                               "fcntl.flock(f, fcntl.LOCK_EX); print('held', flush=True); time.sleep(60)",
                               str(claim.path)], stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        assert not claim.take(wait=False)
    finally:
        holder.kill()
        holder.wait()
    assert claim.take(wait=False)
    claim.release()


def test_planted_abutment_fault_fails_its_own_region_only(tmp_path):
    """ftr_lv_x1 drawn from a copy of the package with tests/fixtures/faults/abut_ftr_tap_psd_up5.patch (its
    body-tap pSD 5 nm past the kit deck's pSD_b from the kit cell that sets the limit), between two other cells'
    regions in one composed layout (every region among that kit cell and sg13g2_inv_1): its region fails pSD.b
    and nothing else, the regions below and above stay clean, no marker is outside a region; its region alone,
    as one layout in one run (as the check ran before), fails the same rule at the same places (the deep mode may
    report one place twice, at the cell and at its parent, so places are compared, not counts)."""
    import gdstk
    from types import SimpleNamespace
    from adept_slice.layout.rules import kit_psd_limit
    from adept_slice.verify.kit import run_drc
    d0 = cells.get("ftr_lv_x1").build()
    tap_psd = [faults.bbox_nm(p) for p in d0.cell.polygons if (p.layer, p.datatype) == layer("pSD")
               and faults.bbox_nm(p)[1] >= 0]
    (box,) = tap_psd
    limit, kit, _ = kit_psd_limit(box[0], box[2])
    gds = faults.draw_patched(FAULTS / "abut_ftr_tap_psd_up5.patch", "ftr_lv_x1", tmp_path / "ftr_lv_x1.gds",
                              work=tmp_path / "work")
    cell = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == "ftr_lv_x1")
    assert max(faults.bbox_nm(p)[3] for p in cell.polygons if (p.layer, p.datatype) == layer("pSD")) == limit + 5
    names = ["ftr_lv_x2", "ftr_lv_x1", "ohc_f"]
    out = faults.fault_dir("abut_ftr_lv_x1_tap_up5")
    lib = checks.abut_library(names, out, drawings={"ftr_lv_x1": SimpleNamespace(cell=cell)},
                              kit=(kit, "sg13g2_inv_1"))
    res = run_drc(lib.gds, lib.top, out / "drc")
    v = checks.region_verdicts(res, lib, names)
    assert {n: c.ok for n, c in v.items()} == {"ftr_lv_x2": True, "ftr_lv_x1": False, "ohc_f": True}, v
    per, stray = checks.region_markers(res, lib)
    assert not stray and set(per["ftr_lv_x1"]) == {"pSD.b"} and not per["ftr_lv_x2"] and not per["ohc_f"]
    region = out / "regions" / "ftr_lv_x1" / "kitall_ftr_lv_x1.gds"
    alone = run_drc(region, "kitall_ftr_lv_x1", out / "alone")
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(lib.gds))
    (placed,) = [i.dcplx_trans for i in ly.cell(lib.top).each_inst() if i.cell.name == "kitall_ftr_lv_x1"]
    here = _places(res, lib.gds, lib.top)
    there = {(r, *_round(placed * db.DPoint(x, y))) for r, x, y in _places(alone, region, "kitall_ftr_lv_x1")}
    assert here and here == there and {r for r, _, _ in here} == {"pSD.b"}, (here, there)


def _round(p):
    return round(p.x, 3), round(p.y, 3)


def _places(res, gds, top):
    """{(rule, x, y)} of a DRC result in the coordinates of cell `top` of `gds`: a marker of a cell below at each
    instance of that cell whose orientation is the marker's variant (the deep mode reports a marker once for every
    instance of a cell variant), one of `top` where it is."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    out = set()
    for it in res.items:
        name, _, var = it.cell.partition(":")
        if name == top:
            out.add((it.rule, *_round(db.DPoint(it.x, it.y))))
            continue
        walk = t.begin_instances_rec()
        walk.targets = [ly.cell(name).cell_index()]
        while not walk.at_end():
            tr = walk.dtrans() * walk.inst_dtrans()
            if var in ("", "org") or str(tr).split()[0] == var:
                out.add((it.rule, *_round(tr * db.DPoint(it.x, it.y))))
            walk.next()
    return out


def test_a_composed_layout_stays_below_the_decks_tiling_area(tmp_path):
    """The kit deck runs its filler tables tiled past an area it names (read from the deck); a composed layout
    must stay below it, so that every table runs as on one region alone. Two regions 1000 µm wide, 1 µm tall,
    spaced so that the whole is 5 nm short of that area's height composes; 5 nm more is refused."""
    import gdstk
    from adept_slice.layout.build import write_gds
    m1 = layer("Metal1")
    parts = []
    for n in ("a", "b"):
        c = gdstk.Cell(f"bar_{n}")
        c.add(gdstk.rectangle((0, 0), (1000, 1), layer=m1[0], datatype=m1[1]))
        parts.append((n, write_gds(tmp_path / f"bar_{n}.gds", c), f"bar_{n}"))
    height_nm = round(checks.kit_tiling_area_um2() / 1000 * 1000)          # whole height at 1000 µm wide
    at = height_nm - 2000                                                  # the gap that reaches the area
    checks.compose_regions(parts, tmp_path / "in.gds", "t", gap=at - 5)
    with pytest.raises(ValueError, match="tiled"):
        checks.compose_regions(parts, tmp_path / "out.gds", "t", gap=at + 5)


def test_the_gap_keeps_one_regions_tie_from_hiding_anothers_latchup_fault(tmp_path):
    """The longest reach among the deck's rules over our layers is latch-up (LU_b: an N+ active area in PWell
    within that distance of a P+ tie passes). An N+ area alone in one region and a tie alone in the next: with
    the regions 0.5 µm nearer than LU_b the tie hides the fault (LU.b not reported), 0.5 µm farther and at the
    composed layouts' own gap (region_gap) the N+ region fails LU.b."""
    import gdstk
    from adept_slice.layout.build import write_gds
    from adept_slice.verify.kit import run_drc
    act, psd = layer("Activ"), layer("pSD")
    n = gdstk.Cell("nact")
    n.add(gdstk.rectangle((0, 0), (1, 1), layer=act[0], datatype=act[1]))
    t = gdstk.Cell("ptie")
    t.add(gdstk.rectangle((0, 0), (1, 1), layer=act[0], datatype=act[1]),
          gdstk.rectangle((0, 0), (1, 1), layer=psd[0], datatype=psd[1]))
    parts = [("nact", write_gds(tmp_path / "nact.gds", n), "nact"), ("ptie", write_gds(tmp_path / "ptie.gds", t), "ptie")]
    reach = rules()["LU_b"]
    assert checks.region_gap() > reach
    for gap, hidden in ((reach - 500, True), (reach + 500, False), (checks.region_gap(), False)):
        lib = checks.compose_regions(parts, tmp_path / f"lu_{gap}.gds", "lu", gap=gap)
        res = run_drc(lib.gds, lib.top, tmp_path / f"drc_{gap}")
        per, stray = checks.region_markers(res, lib)
        assert not stray and ("LU.b" in per["nact"]) != hidden, (gap, dict(per["nact"]))


def test_footer_tap_implant_at_its_limit_beside_the_kit_cell_that_sets_it():
    """The footer's body-tap pSD ends where the kit deck's Euclidean pSD_b from the nearest kit pSD allows
    (rules.kit_psd_limit). Drawn 5 nm higher, it fails kit DRC (pSD.b) beside the kit cell that sets the limit
    alone (both sides, both mirrors, normal and flipped rows); as drawn it is clean there. Its bottom, pSD_b
    above the rail implant band in the hv footer, drawn 5 nm lower fails the cell's own DRC."""
    from adept_slice.layout.rules import kit_psd_limit
    from adept_slice.verify.kit import run_drc
    rail_band = lambda p: faults.bbox_nm(p)[1] < 0
    tap_psd = lambda p: (p.layer, p.datatype) == layer("pSD") and not rail_band(p)
    for tag in ("as_drawn", "up5"):
        d = cells.get("ftr_lv_x1").build()
        (box,) = [faults.bbox_nm(p) for p in d.cell.polygons if tap_psd(p)]
        limit, kit, _ = kit_psd_limit(box[0], box[2])
        assert box[3] == limit                                       # at the limit
        if tag == "up5":
            assert faults.trim(d, "pSD", lambda p: not rail_band(p), dy1=-5) == 1
        out = faults.fault_dir(f"ftr_lv_x1_tap_{tag}")
        gds, top, _ = checks.abut_layout("ftr_lv_x1", drawing=d, kit=(kit,), out=out)
        r = run_drc(gds, top, out / "drc")
        assert r.ok == (tag == "as_drawn"), (tag, kit, r.counts)
        assert tag == "as_drawn" or set(r.counts) == {"pSD.b"}, r.counts
    d = cells.get("ftr_hv_x1").build()
    (bottom,) = [faults.bbox_nm(p)[1] for p in d.cell.polygons if tap_psd(p)]
    band_top = max(faults.bbox_nm(p)[3] for p in d.cell.polygons if (p.layer, p.datatype) == layer("pSD") and rail_band(p))
    assert bottom - band_top == rules()["pSD_b"]                     # at the limit
    assert faults.trim(d, "pSD", lambda p: not rail_band(p), dy0=-5) == 1
    r = faults.drc_of(d, "ftr_hv_x1_tap_down5")
    assert not r.ok and set(r.counts) == {"pSD.b"}, r.counts


@pytest.mark.parametrize("name", NAMES)
def test_pitch_and_pins(name):
    d, _ = build(name)
    fr = frame()
    assert d.width % fr.site == 0 and d.height == fr.row_height
    spec = cells.get(name)
    for p in spec.pins:
        metals = {m for m, _ in d.pins[p.name]}
        # true VDD is a Metal3 strap and VDDV/VSS the Metal1 rails; a footer turns it round: VSSV and VDD are
        # its rails, true VSS its Metal3 strap
        # (the footer row's cells, ftr_* and ohc_f, are the ones with a VSSV pin)
        footer_row = any(q.name == "VSSV" for q in spec.pins)
        rails = ({"VDD": {"Metal1"}, "VSSV": {"Metal1"}, "VSS": {"Metal3"}} if footer_row else
                 {"VDD": {"Metal3"}, "VDDV": {"Metal1"}, "VSS": {"Metal1"}})
        want = rails.get(p.name, {"Metal2"})
        assert metals == want, (p.name, metals)


def test_lef_is_read_by_openroad(tmp_path):
    gds = {n: build(n)[1] for n in NAMES}
    lef = write_lef(NAMES, gds, tmp_path / "lib.lef")
    ok, log = read_lef(lef)
    assert ok, log
    for n in NAMES:
        assert f"MASTER {n} " in log


def test_lef_refuses_undeclared_pins(tmp_path):
    d = cells.get("tiehi").build()
    faults.relabel(d, "HI", "H1")
    from adept_slice.layout.build import write_gds
    from adept_slice.views.lef import macro
    gds = write_gds(tmp_path / "tiehi.gds", d.cell)
    with pytest.raises(ValueError, match="differ from declared"):
        macro("tiehi", gds)


# -- broken layouts must fail -------------------------------------------------------------------------
def test_mislabeled_pin_fails_lvs():
    d = cells.get("tiehi").build()
    assert faults.relabel(d, "HI", "LO") == 1
    r = faults.lvs_of(d, cells.get("tiehi").cdl, "tiehi_mislabel")
    assert not r.ok


def test_missing_substrate_tap_fails_lvs():
    d = cells.get("tiehi").build()
    # the P+ tap under VSS: the Activ strip centred on y = 0
    n = faults.remove(d, "Activ", lambda p: sum(faults.bbox_nm(p)[1::2]) == 0)
    assert n == 1
    r = faults.lvs_of(d, cells.get("tiehi").cdl, "tiehi_notap")
    assert not r.ok


def test_rail_short_in_a_device_free_cell_fails_lvs():
    d = cells.get("fill2").build()
    d.rect("Metal1", 400, 0, 560, d.height)        # VSS rail to VDDV rail
    gds, cdl, top = checks.lvs_context("fill2", d, out=faults.fault_dir("fill2_short"))
    from adept_slice.verify.kit import run_lvs
    r = run_lvs(gds, cdl, top, faults.fault_dir("fill2_short") / "lvs")
    assert not r.ok


def test_broken_rail_in_a_device_free_cell_fails_lvs():
    d = cells.get("fill2").build()
    faults.trim(d, "Metal1", lambda p: faults.bbox_nm(p)[1] < 0 < faults.bbox_nm(p)[3], dy0=0)
    n = faults.remove(d, "Metal1", lambda p: faults.bbox_nm(p)[1] < 0 < faults.bbox_nm(p)[3])
    assert n >= 1
    gds, cdl, top = checks.lvs_context("fill2", d, out=faults.fault_dir("fill2_open"))
    from adept_slice.verify.kit import run_lvs
    r = run_lvs(gds, cdl, top, faults.fault_dir("fill2_open") / "lvs")
    assert not r.ok


SUPPLIES = {"VDD", "VDDV", "VSS", "VSSV"}


def _under_rail(d, y: int) -> bool:
    """Diffusion (a tap) under the rail centred on y."""
    act = layer("Activ")
    return any(faults.bbox_nm(p)[1] <= y <= faults.bbox_nm(p)[3] for p in d.cell.polygons
               if (p.layer, p.datatype) == act)


@pytest.mark.parametrize("name,rail", [("ohc", "VDDV"), ("hdr_lv_x1", "VSS"), ("hdr_hv_x1", "VSS"),
                                       ("ftr_lv_x1", "VDD"), ("ftr_hv_x1", "VDD"), ("ohc_f", "VSSV")])
def test_cut_rail_that_no_device_touches_fails_lvs(name, rail):
    """A rail pin with no device on it inside the cell is compared in context: cut it (Metal1 and the tap
    diffusion under it, across the cell's middle) and the cell's LVS check fails, while DRC stays clean. The
    context LVS sees the open only where no tap joins the halves through the substrate (P+ taps, the headers'
    VSS) or a well (N+ taps in the row's well, the footers' VDD); the rail check sees every open."""
    assert checks.unlinked_rails(name) == [rail]
    d = cells.get(name).build()
    y = checks.rail_nets(d)[rail]
    faults.cut_rail(d, y)
    tag = f"{name}_cut_{rail}"
    assert faults.drc_of(d, tag).ok
    gds, cdl, top = checks.lvs_context(name, d, out=faults.fault_dir(tag))
    from adept_slice.verify.kit import run_lvs
    lvs_caught = not run_lvs(gds, cdl, top, faults.fault_dir(tag) / "lvs").ok
    assert lvs_caught == (not _under_rail(cells.get(name).build(), y))
    assert checks.rail_open(d, rail) and not checks.rail_open(cells.get(name).build(), rail)
    bad = checks.lvs(name, d, out=faults.fault_dir(tag) / "check")
    assert not bad.ok and f"rail {rail} open" in bad.detail, bad.detail
    good = checks.lvs(name)
    assert good.ok and "in context" in good.detail


@pytest.mark.parametrize("name", NAMES)
def test_every_rail_cut_is_caught(name):
    """Every Metal1 rail of every cell (VDD, VDDV, VSS or VSSV), cut across the middle with its tap: the rail
    check (part of the cell's LVS check) names that rail and no other; uncut, it names none."""
    d0 = cells.get(name).build()
    rails = checks.rail_nets(d0)
    assert len(rails) == 2 and set(rails) <= SUPPLIES and sorted(rails.values()) == [0, d0.height], rails
    assert not any(checks.rail_open(d0, n) for n in rails)
    for net, y in rails.items():
        d = cells.get(name).build()
        faults.cut_rail(d, y)
        assert [n for n in rails if checks.rail_open(d, n)] == [net]


@pytest.mark.parametrize("name", NAMES)
def test_every_rail_short_fails_lvs(name):
    """Every rail of every cell shorted: the two rails to each other (a Metal1 bar at the side), and each rail to
    the cell's Metal3 strap where it has one (true VDD of a header-row cell, true VSS of a footer-row one). The
    cell's LVS check fails for each (rails no device touches are compared in context)."""
    rails = checks.rail_nets(cells.get(name).build())
    planted = []
    d = cells.get(name).build()
    faults.short_rails(d)
    planted.append(("rails", d))
    for net, y in rails.items():
        d = cells.get(name).build()
        strap = faults.short_rail_to_strap(d, y)
        if strap:
            planted.append((f"{net}_{strap}", d))
    for tag, d in planted:
        r = checks.lvs(name, d, out=faults.fault_dir(f"{name}_short_{tag}"))
        assert not r.ok, (tag, r.detail)
    assert checks.lvs(name).ok


def test_unknown_cell_is_a_clear_error():
    with pytest.raises(KeyError, match="unknown cell"):
        cells.get("nand9")


def test_named_drives_keep_the_function_and_pins():
    """A named drive (CELL_xN) is its base cell with wider devices: same pins, same logic, same CDL devices
    and nets (only the widths differ), and kit-compare lists it beside its base."""
    import re
    from adept_slice.reports.kitcompare import EQUIV, drives
    found = [n for n in NAMES if re.fullmatch(r".+_x\d+", n) and n.rsplit("_x", 1)[0] in NAMES]
    assert {"c2_x2", "c2r_x2", "acel_x2", "lctl_x2"} <= set(found)
    strip_w = lambda text: sorted(re.sub(r"w=\S+", "", l).split(None, 1)[1] for l in text.splitlines()
                                  if l[:1] in "MX")
    for n in found:
        base = cells.get(n.rsplit("_x", 1)[0])
        spec = cells.get(n)
        assert spec.pins == base.pins
        assert spec.logic.inputs == base.logic.inputs and spec.logic.outputs == base.logic.outputs
        assert list(spec.logic.stable_states()) == list(base.logic.stable_states())
        assert list(spec.logic.arcs()) == list(base.logic.arcs())
        assert strip_w(spec.cdl.read_text()) == strip_w(base.cdl.read_text())
        assert spec.cdl.read_text() != base.cdl.read_text()
        if base.name in EQUIV:
            assert n in drives(base.name)
    assert drives("c2") == ["c2", "c2_x2"]


def test_c2rret_logic_and_its_core_output_arcs():
    """c2rret: awake a C-element with reset; asleep (VDDV up) only a rising core output reaches Z and a reset
    core does not clear it; the core output ZC follows A, B and RESET_B awake and asleep, never SLEEP_B."""
    lg = cells.get("c2rret").logic
    st = lambda a, b, r, s: {"A": a, "B": b, "RESET_B": r, "SLEEP_B": s}
    assert lg.nxt(st(1, 1, 1, 1), 0) == 1 and lg.nxt(st(0, 0, 1, 1), 1) == 0 and lg.nxt(st(1, 0, 1, 1), 1) == 1
    assert lg.nxt(st(1, 1, 0, 1), 1) == 0                      # reset awake
    assert lg.nxt(st(0, 0, 1, 0), 1) == 1 and lg.nxt(st(1, 1, 1, 0), 0) == 1 and lg.nxt(st(1, 1, 0, 0), 1) == 1
    assert lg.value("ZC", st(0, 0, 1, 0), 1) == 0 and lg.value("ZC", st(1, 0, 1, 0), 1) == 1
    zc = [a for a in lg.arcs() if a.out == "ZC"]
    assert {a.pin for a in zc} == {"A", "B", "RESET_B"} and {a.before["SLEEP_B"] for a in zc} == {0, 1}
    assert {(a.pin, a.out_edge) for a in zc} >= {("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")}
    assert any(a.out == "Z" and a.pin == "SLEEP_B" for a in lg.arcs())
