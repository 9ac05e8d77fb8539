"""Power-gating interface cells: ohc placed in a switch block, holding and retention through a collapsed
VDDV at every corner, the keeper-contact fault, c2ret and c2rret wake-up, the rlat retained-Q feedback fault."""
import pytest

from adept_slice.layout import cells
from adept_slice.layout.build import build
from adept_slice.reports.pgcells import HOLD_CORNERS, hold, variant_pex, wake_time
from adept_slice.verify import switchblock


@pytest.mark.parametrize("slice_cell,n", [("hdr_lv_x1", 1), ("hdr_lv_x2", 3), ("hdr_hv_x1", 1), ("hdr_hv_x2", 2)])
def test_ohc_in_a_switch_block_between_kit_rows(slice_cell, n):
    """ohc after lv slices, and after hv slices (in both rows of the pair): its well tap keeps TGO_b from the
    hv slice's ThickGateOx."""
    d, w, l = switchblock.check(slice_cell, n, f"ohc_{slice_cell}_n{n}", extra=("ohc",))
    assert d.ok, d.counts
    assert w.ok and w.switch_wells >= 1 and w.other_wells >= 2, w
    assert l.ok, l.detail


def test_ohc_in_a_switch_column():
    d, w, _ = switchblock.check("hdr_lv_x1", 1, "ohc_col4", lvs=False, extra=("ohc",), column_rows=4)
    assert d.ok, d.counts
    assert w.ok, w


@pytest.mark.parametrize("name", ["ohc", "ohc_iso", "c2ret", "c2rret", "rlat"])
@pytest.mark.parametrize("corner", list(HOLD_CORNERS))
@pytest.mark.parametrize("v", [0, 1])
def test_holds_through_ten_microseconds_of_collapsed_vddv(name, corner, v):
    h = hold(name, corner, v)
    assert h.held, h
    assert abs(h.z_end - v * h.vdd) < 0.05 * h.vdd, h          # and is still there after wake-up


def test_keeper_contact_removed_is_caught(tmp_path):
    """ohc drawn from a copy of the package with tests/fixtures/faults/ohc_keeper_source_cont_removed.patch applied (the
    keeper's VDD node without its contact): LVS fails on it and passes on the real cell; asleep at tt 125 °C its
    leakage rises over a hundredfold within 10 µs and Z is lost within 100 µs, where the real cell holds."""
    from pathlib import Path
    from adept_slice.layout.build import cell_dir
    from adept_slice.verify.faults import lvs_gds
    from adept_slice.verify.kit import run_lvs
    patch = Path(__file__).parent / "fixtures" / "faults" / "ohc_keeper_source_cont_removed.patch"
    gds, bad = variant_pex("ohc", "ohc_nokeeper", patch, tmp_path)
    _, real = build("ohc")
    assert gds.read_bytes() != real.read_bytes()
    cdl = cells.get("ohc").cdl
    assert not lvs_gds(gds, cdl, "ohc", "ohc_nokeeper").ok
    assert run_lvs(real, cdl, "ohc", cell_dir("ohc") / "lvs").ok
    good10, bad10 = hold("ohc", "tt125", 1, sleep_us=10), hold("ohc", "tt125", 1, pex=bad, sleep_us=10)
    assert good10.held
    assert bad10.leak_w > 100 * good10.leak_w, (good10, bad10)   # the drooping node turns the inverter on
    good, lost = hold("ohc", "tt125", 1, sleep_us=100), hold("ohc", "tt125", 1, pex=bad, sleep_us=100)
    assert good.held and not lost.held, (good, lost)


@pytest.mark.parametrize("name", ["c2ret", "c2rret"])
@pytest.mark.parametrize("v", [0, 1])
def test_retention_c_accepts_inputs_right_after_wake_up(name, v):
    w, ref = wake_time(name, "typ", v)
    assert 0 <= w < 1.0 and 0 < ref < 1.0, (w, ref)


def test_rlat_retained_q_feedback_cut_is_caught(tmp_path):
    """rlat drawn from a copy of the package with tests/fixtures/faults/rlat_feedback_cut.patch applied (no Via1
    from the retained Q to the core's TQ gate): LVS and equiv fail, and the cell no longer keeps its state
    through sleep; the real cell passes LVS and equiv."""
    from pathlib import Path
    from adept_slice.layout.build import cell_dir
    from adept_slice.sim.equiv import equiv
    from adept_slice.verify.faults import lvs_gds
    from adept_slice.verify.kit import run_lvs
    from adept_slice.views.verilog import module
    patch = Path(__file__).parent / "fixtures" / "faults" / "rlat_feedback_cut.patch"
    gds, bad = variant_pex("rlat", "rlat_nofb", patch, tmp_path)
    _, real = build("rlat")
    assert gds.read_bytes() != real.read_bytes()
    cdl = cells.get("rlat").cdl
    assert not lvs_gds(gds, cdl, "rlat", "rlat_nofb").ok
    assert run_lvs(real, cdl, "rlat", cell_dir("rlat") / "lvs").ok
    model = "`timescale 1ns/1ps\n" + module("rlat")      # the model the views write, without the library file
    r = equiv("rlat", model, pex=bad)
    assert not r.ok and r.mismatches, r.detail
    good = equiv("rlat", model)
    assert good.ok, good.detail
    lost = [hold("rlat", "typ", v, pex=bad) for v in (0, 1)]
    assert not all(h.held and abs(h.z_end - h.value * h.vdd) < 0.05 * h.vdd for h in lost), lost
