"""Layer 3: cells. DRC, LVS and abutment for every cell; LEF read by OpenROAD; broken layouts fail."""
import pytest

from adept_slice import cells, checks, faults
from adept_slice.build import build
from adept_slice.lef import write_lef
from adept_slice.openroad import read_lef
from adept_slice.rules import frame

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
    r = checks.abut(name)
    assert r.ok, r.detail


@pytest.mark.parametrize("name", NAMES)
def test_pitch_and_pins(name):
    d, _ = build(name)
    fr = frame()
    assert d.width % fr.site == 0 and d.height == fr.row_height
    spec = cells.get(name)
    for p in spec.pins:
        metals = {m for m, _ in d.pins[p.name]}
        want = {"VDD": {"Metal3"}, "VDDV": {"Metal1"}, "VSS": {"Metal1"}}.get(p.name, {"Metal2"})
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
    from adept_slice.build import write_gds
    from adept_slice.lef import macro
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
    from adept_slice.kit import run_lvs
    r = run_lvs(gds, cdl, top, faults.fault_dir("fill2_short") / "lvs")
    assert not r.ok


def test_broken_rail_in_a_device_free_cell_fails_lvs():
    d = cells.get("fill2").build()
    faults.trim(d, "Metal1", lambda p: faults.bbox_nm(p)[1] < 0 < faults.bbox_nm(p)[3], dy0=0)
    n = faults.remove(d, "Metal1", lambda p: faults.bbox_nm(p)[1] < 0 < faults.bbox_nm(p)[3])
    assert n >= 1
    gds, cdl, top = checks.lvs_context("fill2", d, out=faults.fault_dir("fill2_open"))
    from adept_slice.kit import run_lvs
    r = run_lvs(gds, cdl, top, faults.fault_dir("fill2_open") / "lvs")
    assert not r.ok


def test_unknown_cell_is_a_clear_error():
    with pytest.raises(KeyError, match="unknown cell"):
        cells.get("nand9")
