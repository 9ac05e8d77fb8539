"""Footer slices (ftr_*): kit DRC and LVS (their abutment with every kit cell: tests/test_3_cells.py), the device band from the rules, and the
substrate experiment: kit cells on VSSV short it to VSS unless their p-region is isolated (nBuLay + ring)."""
import pytest

from adept_slice.layout import cells
from adept_slice.layout.build import build
from adept_slice.layout.cells.footer import footer_band
from adept_slice.layout.draw import bands
from adept_slice.layout.rules import frame, rules
from adept_slice.verify import checks


@pytest.mark.parametrize("name", ["ftr_lv_x1", "ftr_lv_x4", "ftr_hv_x1", "ftr_hv_x2"])
def test_footer_drc_lvs(name):
    """(Their abutment with every kit cell, both sides, both mirrors, normal and flipped rows:
    tests/test_3_cells.py, as for every cell.)"""
    assert checks.drc(name).ok
    l = checks.lvs(name)
    assert l.ok and "match" in l.detail and "VDD in context" in l.detail, l.detail


def test_footer_band_from_rules():
    r, fr = rules(), frame()
    for hv in (False, True):
        y0, y1 = footer_band(hv)
        assert y0 >= bands().n_y0                        # pSD_j from the kit rail taps' pSD
        assert y1 == fr.nwell_y0 - (r["NW_d1"] if hv else r["NW_d"])
    for n in ("ftr_lv_x1", "ftr_hv_x4"):
        d = build(n)[0]
        assert d.width % fr.site == 0 and d.height == fr.row_height
        assert {"SLEEP_B", "VDD", "VSS", "VSSV"} <= set(d.pins)
        assert [m for m, _ in d.pins["VSS"]] == ["Metal3"]          # true VSS never on a Metal1 rail


def test_footer_l_is_a_parameter():
    d1 = cells.get("ftr_lv_x1").build(l=130)
    d2 = cells.get("ftr_lv_x1").build(l=500)
    assert d2.width > d1.width


def test_kit_cells_on_vssv_need_isolation():
    from adept_slice.sim.footer_iso import experiment
    res = experiment(progress=lambda s: None)
    plain, iso = res["plain"], res["iso"]
    # unmodified kit cells: the kit LVS joins VSS and VSSV through the substrate, Magic merges them too
    assert plain["drc"].ok
    assert not plain["lvs"][False].ok and "VSS|VSSV" in plain["lvs_vss_nets"]
    assert "VSSV" not in plain["ports"]
    # the footer off changes nothing: the leakage goes through the substrate
    for cn in ("tt", "tt125"):
        on, off = plain["sim"][cn]["on"]["itot"], plain["sim"][cn]["off"]["itot"]
        assert abs(off - on) <= 0.01 * on
        m = res["rsub"]["sim"][cn]["1"]
        assert m["isub"] > 100 * abs(m["ifoot"])
    # isolated: DRC clean, VSSV its own net in LVS and extraction, and the footer gates
    assert iso["drc"].ok, iso["drc"].counts
    assert iso["lvs"][False].ok and not iso["lvs"][True].ok
    assert "VSSV" in iso["ports"]
    t = iso["sim"]["tt"]
    assert t["off"]["vssv"] > 0.1 and t["off"]["itot"] < 0.5 * t["on"]["itot"]
