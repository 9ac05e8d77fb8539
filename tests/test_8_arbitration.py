"""Matched delays: a family spanning about 100 ps to 1 ns at typ, slow on the rising edge and fast on the
return to zero, tracking the kit's FO4 inverter across the three corners."""
from adept_slice import spec
from adept_slice.layout.cells.delay import FAMILY
from adept_slice.reports.arbitration import _delays, delay_tracking
from adept_slice.sim.char import cell_pex
from adept_slice.sim.pex import ports


def test_family_spans_the_range_and_returns_fast():
    rises, falls = [], []
    for n in FAMILY:
        p = cell_pex(n)
        d = _delays(n, p, "typ", ports(p, n))
        rises.append(d["rise"])
        falls.append(d["fall"])
    assert rises == sorted(rises), rises
    assert rises[0] < 0.2 and rises[-1] > 0.9, rises
    for r, f in zip(rises[1:], falls[1:]):           # every stacked member: rise slow, fall fast
        assert f < 0.5 * r and f < 0.25, (r, f)


def test_delays_track_the_fo4_inverter_within_the_specifications_spread():
    _, data = delay_tracking(jobs=2)
    assert all(s <= spec.value("tolerance.matched_delay_tracking") for s in data["spread"].values()), data


def test_mutex_grants_are_exclusive_down_to_sub_femtosecond_separations():
    from adept_slice.reports.arbitration import sweep
    r = sweep("typ")
    assert r["peak"] < 0.1 * r["vdd"], r["peak"]
    offs = sorted({round(abs(x.sep - r["center"]), 20) for x in r["races"]})
    assert offs[0] <= 1e-15 and offs[-1] >= 1e-9, offs
    # the earlier request wins, and the resolution time grows as the requests come closer (metastability)
    near = sorted(r["races"], key=lambda x: abs(x.sep - r["center"]))
    assert all(x.winner == (1 if x.sep > r["center"] else 2) for x in r["races"])
    assert near[0].t_res > near[-1].t_res and 10e-12 < r["tau"] < 500e-12, r["tau"]


def test_cut_inner_node_fails_lvs_and_equiv(tmp_path):
    """mutex2 drawn from a copy of the package with tests/fixtures/faults/mutex2_inner_node_cut.patch applied
    (its inner node n1 cut): LVS and equiv fail on it; the real cell passes both."""
    from pathlib import Path
    from adept_slice.layout import cells
    from adept_slice.verify import faults
    from adept_slice.layout.build import build, cell_dir
    from adept_slice.sim.equiv import equiv
    from adept_slice.sim.pex import extract
    from adept_slice.verify.kit import run_lvs
    patch = Path(__file__).parent / "fixtures" / "faults" / "mutex2_inner_node_cut.patch"
    gds = faults.draw_patched(patch, "mutex2", faults.fault_dir("mutex2_cut") / "mutex2.gds", work=tmp_path)
    _, real = build("mutex2")
    assert gds.read_bytes() != real.read_bytes()
    cdl = cells.get("mutex2").cdl
    assert not faults.lvs_gds(gds, cdl, "mutex2", "mutex2_cut").ok
    assert run_lvs(real, cdl, "mutex2", cell_dir("mutex2") / "lvs").ok
    r = equiv("mutex2", pex=extract(gds, "mutex2", faults.fault_dir("mutex2_cut") / "pex", mode="rc"))
    assert not r.ok and r.mismatches
    assert equiv("mutex2").ok


def test_controller_chain_moves_data_in_verilog_and_extracted_spice():
    from adept_slice.reports.arbitration import chain_spice, chain_verilog
    v = chain_verilog()
    assert v.ok, v
    s = chain_spice("typ")
    assert s.ok, s
