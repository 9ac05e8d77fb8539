"""Switch blocks: iso_l + N slices + iso_r among kit rows (DRC, switch-well isolation, LVS), switch
columns, and the narrowed-isolator fault."""
import pytest

from adept_slice import block, faults
from adept_slice.build import build
from adept_slice.cells.header import switch_frame
from adept_slice.rules import frame, rules


@pytest.mark.parametrize("slice_cell", ["hdr_lv_x1", "hdr_lv_x4", "hdr_hv_x1", "hdr_hv_x2"])
@pytest.mark.parametrize("n", [1, 3])
def test_block_between_kit_rows(slice_cell, n):
    d, w, l = block.check(slice_cell, n, f"{slice_cell}_n{n}")
    assert d.ok, d.counts
    assert w.ok and w.switch_wells >= 1 and w.other_wells >= 2, w
    assert l.ok, l.detail


@pytest.mark.parametrize("slice_cell", ["hdr_lv_x2", "hdr_hv_x1"])
def test_switch_column_of_four_rows(slice_cell):
    d, w, _ = block.check(slice_cell, 1, f"{slice_cell}_col4", lvs=False, column_rows=4)
    assert d.ok, d.counts
    assert w.ok, w


def test_isolator_width_is_the_well_budget():
    sf = switch_frame()
    r, fr = rules(), frame()
    assert sf.iso_need_pair == r["NW_b1"] + fr.nwell_side + sf.well_side
    assert sf.iso_need_lone <= sf.iso_need_pair
    assert (sf.iso_sites - 1) * fr.site < max(sf.iso_need_pair, sf.iso_need_lone) <= sf.iso_sites * fr.site
    assert build("iso_l")[0].sites == build("iso_r")[0].sites == sf.iso_sites


@pytest.mark.parametrize("slice_cell,need", [("hdr_hv_x1", "iso_need_pair"), ("hdr_lv_x1", "iso_need_lone")])
def test_narrowed_isolator_is_caught(slice_cell, need):
    """The isolator cut to exactly what the rule needs passes; one grid step narrower fails NW_b1."""
    width = getattr(switch_frame(), need)
    results = {}
    for w in (width, width - frame().grid):
        iso = faults.clip_x(build("iso_r")[0], w, f"iso_r_w{w}")
        d, wc, _ = block.check(slice_cell, 1, f"{slice_cell}_iso{w}", lvs=False, iso_drawings={"iso_r": iso},
                               kit_rows=False)
        results[w] = (d, wc)
    d, wc = results[width]
    assert d.ok and wc.ok, (d.counts, wc)
    d, wc = results[width - frame().grid]
    assert not wc.ok and wc.violations >= 1
    assert wc.min_space_um < rules().um("NW_b1")


def test_lone_row_well_one_step_too_tall_is_caught():
    """The lv slice's VDD well raised by one grid step comes within NW_b1 of the flipped kit row above."""
    from adept_slice import cells
    sf = switch_frame()
    results = {}
    for dy, tag in ((0, "ok"), (frame().grid, "tall")):
        d = cells.get("hdr_lv_x1").build()
        n = faults.trim(d, "NWell", lambda p: faults.bbox_nm(p)[3] == sf.well_y1_lone, dy1=-dy)
        assert n == 1
        results[tag] = block.check("hdr_lv_x1", 1, f"lv_well_{tag}", lvs=False, slice_drawing=d)
    assert results["ok"][0].ok and results["ok"][1].ok
    assert not results["tall"][1].ok
