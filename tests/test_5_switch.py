"""Switch blocks: iso_l + N slices + iso_r among kit rows (DRC, switch-well isolation, LVS), switch
columns, and the narrowed-isolator fault."""
import pytest

from adept_slice.layout.build import build
from adept_slice.layout.cells.header import switch_frame
from adept_slice.layout.rules import frame, kit_wells, rules
from adept_slice.verify import faults, switchblock


@pytest.mark.parametrize("slice_cell", ["hdr_lv_x1", "hdr_lv_x4", "hdr_hv_x1", "hdr_hv_x2"])
@pytest.mark.parametrize("n", [1, 3])
def test_block_between_kit_rows(slice_cell, n):
    d, w, l = switchblock.check(slice_cell, n, f"{slice_cell}_n{n}")
    assert d.ok, d.counts
    assert w.ok and w.switch_wells >= 1 and w.other_wells >= 2, w
    assert l.ok, l.detail


@pytest.mark.parametrize("slice_cell", ["hdr_lv_x2", "hdr_hv_x1"])
def test_switch_column_of_four_rows(slice_cell):
    d, w, _ = switchblock.check(slice_cell, 1, f"{slice_cell}_col4", lvs=False, column_rows=4)
    assert d.ok, d.counts
    assert w.ok, w


def test_isolator_width_is_the_well_budget():
    sf = switch_frame()
    r, fr = rules(), frame()
    kw = kit_wells()
    assert sf.kit_side == max(kw.side, fr.nwell_side) and sf.lone_by[0] != "frame"
    assert sf.iso_need_pair == r["NW_b1"] + sf.kit_side + sf.well_side
    assert sf.iso_need_lone <= sf.iso_need_pair
    assert (sf.iso_sites - 1) * fr.site < max(sf.iso_need_pair, sf.iso_need_lone) <= sf.iso_sites * fr.site
    assert build("iso_l")[0].sites == build("iso_r")[0].sites == sf.iso_sites


@pytest.mark.parametrize("slice_cell,need", [("hdr_hv_x1", "iso_need_pair"), ("hdr_lv_x1", "iso_need_lone")])
def test_narrowed_isolator_is_caught(slice_cell, need):
    """The isolator cut to exactly what the rule needs passes; one grid step narrower fails NW_b1. The
    neighbour is the kit cell whose well sets the need (read from the kit GDS), turned to face the isolator."""
    sf = switch_frame()
    width = getattr(sf, need)
    by = sf.pair_by if need == "iso_need_pair" else sf.lone_by
    results = {}
    for w in (width, width - frame().grid):
        iso = faults.clip_x(build("iso_r")[0], w, f"iso_r_w{w}")
        d, wc, _ = switchblock.check(slice_cell, 1, f"{slice_cell}_iso{w}", lvs=False, iso_drawings={"iso_r": iso},
                                     kit_rows=False, kit_right=(by,))
        results[w] = (d, wc)
    d, wc = results[width]
    assert d.ok and wc.ok, (d.counts, wc)
    d, wc = results[width - frame().grid]
    assert not wc.ok and wc.violations >= 1
    assert wc.min_space_um < rules().um("NW_b1")


def test_lone_row_well_one_step_too_tall_is_caught():
    """The lv slice's VDD well raised by one grid step comes within NW_b1 of the flipped kit row above."""
    from adept_slice.layout import cells
    sf = switch_frame()
    results = {}
    for dy, tag in ((0, "ok"), (frame().grid, "tall")):
        d = cells.get("hdr_lv_x1").build()
        n = faults.trim(d, "NWell", lambda p: faults.bbox_nm(p)[3] == sf.well_y1_lone, dy1=-dy)
        assert n == 1
        results[tag] = switchblock.check("hdr_lv_x1", 1, f"lv_well_{tag}", lvs=False, slice_drawing=d)
    assert results["ok"][0].ok and results["ok"][1].ok
    assert not results["tall"][1].ok


def test_kit_wells_are_read_from_the_kit_gds():
    """Some kit cells' wells pass their side edge by more than the 0.24 µm of most (and of our frame): the
    isolator budget takes the worst one measured, not an assumed value."""
    import gdstk
    from adept_slice.layout.rules import STDCELL, kit_path, layer
    kw = kit_wells()
    assert kw.side > frame().nwell_side
    lib = {c.name: c for c in gdstk.read_gds(str(kit_path(*STDCELL, "gds", "sg13g2_stdcell.gds"))).cells}
    nw = layer("NWell")
    xs = [x for p in lib[kw.side_cell].get_polygons(layer=nw[0], datatype=nw[1]) for x, _ in p.points]
    from adept_slice.verify.kit import kit_sizes
    w = round(kit_sizes()[kw.side_cell][0] * 1000)
    assert (round(max(xs) * 1000) - w if kw.side_mirrored else round(-min(xs) * 1000)) == kw.side
