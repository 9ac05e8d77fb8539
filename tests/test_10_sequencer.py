"""Sleep sequencer (seq) and the footer holding cell (ohc_f): kit checks, placement, the extracted stage with its
header group, chains of K = 1, 2, 4 against waking all slices at once, the acknowledge faults, ohc_f holding
through a floating VSSV."""
from pathlib import Path

import pytest

from adept_slice.layout import cells
from adept_slice.layout.build import build
from adept_slice.sim.sequencer import Load, chain, chain_deck, chain_patched, threshold
from adept_slice.verify import checks, switchblock
from adept_slice.verify.faults import run_patched

FAULTS = Path(__file__).parent / "fixtures" / "faults"
N = 20                      # hdr_lv_x2 slices, the FIFO block's default
LOAD = Load(5.55, 1.03e7)   # the gated FIFO's VDDV as measured on its extracted netlist (reports/sequencer.md)


@pytest.mark.parametrize("name", ["seq", "ohc_f"])
def test_drc_lvs(name):
    """(Their abutment with every kit cell: tests/test_3_cells.py, as for every cell.)"""
    d = checks.drc(name)
    assert d.ok, d.detail
    l = checks.lvs(name)
    assert l.ok and "match" in l.detail, l.detail


@pytest.mark.parametrize("name", ["seq", "ohc_f"])
def test_equiv_against_the_verilog_model(name):
    from adept_slice.sim.equiv import equiv
    from adept_slice.views.verilog import module
    r = equiv(name, "`timescale 1ns/1ps\n" + module(name))
    assert r.ok, r.detail


def test_seq_is_a_switch_block_cell_with_the_headers_sleep_pin():
    spec = cells.get("seq")
    assert spec.isolated and spec.well == "VDD"
    d, h = build("seq")[0], build("hdr_lv_x2")[0]
    (_, s), = d.pins["SLEEP"]
    (_, hs), = h.pins["SLEEP"]
    assert (s.y0, s.y1) == (hs.y0, hs.y1)                 # the block's SLEEP bar reaches it
    assert [m for m, _ in d.pins["VDD"]] == ["Metal3"] and [m for m, _ in d.pins["VDDV"]] == ["Metal1"]


@pytest.mark.parametrize("slice_cell,n,rows", [("hdr_lv_x2", 3, None), ("hdr_lv_x1", 1, None),
                                              ("hdr_hv_x2", 2, (0,)), ("hdr_hv_x1", 1, (0,)), ("hdr_hv_x4", 1, None)])
def test_seq_after_its_slices_in_a_switch_block_between_kit_rows(slice_cell, n, rows):
    """iso_l | slices | seq | iso_r between kit cells, flipped kit rows above and below: kit DRC, the switch
    wells NW_b1 from every logic well, and LVS of the whole (seq's SLEEP on the slices' gates where its pin lines
    up with theirs, lv). hv slices go in row pairs: seq in the pair's lower row only, as the block flow puts it,
    or in both; the hv slice's ThickGateOx reaches its side, and seq's well tap keeps TGO_b from it (drawn
    0.105 µm from the side, it gave a TGO.b marker)."""
    d, w, l = switchblock.check(slice_cell, n, f"seq_{slice_cell}_n{n}" + ("_row" + "_".join(map(str, rows)) if rows else ""), extra=("seq",), extra_rows=rows)
    assert d.ok, d.counts
    assert w.ok and w.switch_wells >= 1 and w.other_wells >= 2, w
    assert l.ok, l.detail


def test_seq_tap_clears_an_hv_slice_s_thick_oxide():
    """The rule behind the hv placement above, from the drawings: seq's and ohc's leftmost diffusion keeps
    TGO_b from their left side, where an hv slice's ThickGateOx (which reaches its own side) abuts them."""
    from adept_slice.layout.rules import layer, rules
    from adept_slice.verify.faults import bbox_nm
    hv = build("hdr_hv_x2")[0]
    tgo = [bbox_nm(p) for p in hv.cell.polygons if (p.layer, p.datatype) == layer("ThickGateOx")]
    assert max(b[2] for b in tgo) == hv.width                         # the oxide reaches the slice's side
    for name in ("seq", "ohc"):
        d = build(name)[0]
        act = [bbox_nm(p) for p in d.cell.polygons if (p.layer, p.datatype) == layer("Activ")]
        inside = [b for b in act if b[3] > min(b[1] for b in tgo)]    # beside the oxide (not the rail tap)
        assert min(b[0] for b in inside) >= rules()["TGO_b"], (name, sorted(inside)[:2])


def test_sequence_column_groups_hv_row_pairs():
    """hv columns are split into groups of whole row pairs, the stage in each group's lower row; lv into rows."""
    from adept_slice.block.pnr import column_connections, plan_column, sequence_column
    for cell, rows, k in (("hdr_hv_x2", 8, 2), ("hdr_hv_x2", 8, 4), ("hdr_lv_x2", 4, 2)):
        col = sequence_column(plan_column(cell, 20, rows), k, cell)
        seq_rows = [r for r, parts in col.items() for _, c in parts if c == "seq"]
        assert len(seq_rows) == k
        if "_hv_" in cell:
            assert all(r % 2 == 0 for r in seq_rows)
            conns = column_connections(col)
            for r in range(0, rows, 2):               # both rows of a pair on one stage's SLEEP
                nets = {conns[i]["SLEEP"] for rr in (r, r + 1) for i, c in col.get(rr, []) if c.startswith("hdr_")}
                assert len(nets) == 1, (r, nets)
    with pytest.raises(ValueError, match="row pairs: 1 to 4"):
        sequence_column(plan_column("hdr_hv_x2", 20, 8), 5, "hdr_hv_x2")


def test_hv_block_with_sequencer_routes_and_signs_off():
    """The gated FIFO with hv slices in two switch groups behind two seq stages: placed, routed, kit DRC clean,
    the switch wells NW_b1 from the logic wells, kit LVS match, the Verilog testbench passes."""
    from adept_slice.block.run import DEFAULT_SLICES, Variant, run_variant
    r = run_variant(Variant("fifo4", "gated", "hv", DEFAULT_SLICES, 2), jobs=2, benches=())
    assert r.tb_ok and r.drvs == 0, r
    assert r.drc_ok, r.drc
    assert r.well.startswith("clean"), r.well
    assert r.lvs_ok, r.lvs


def test_seq_in_a_switch_column():
    d, w, _ = switchblock.check("hdr_lv_x2", 2, "seq_col4", lvs=False, extra=("seq",), column_rows=4)
    assert d.ok, d.counts
    assert w.ok and w.switch_wells >= 4, w


def test_seq_without_its_sense_contact_fails_lvs(tmp_path):
    """seq drawn from a copy of the package with tests/fixtures/faults/seq_sense_contact.patch applied (its VDDV
    gate contact without the Cont): LVS fails on it and passes on the real cell."""
    from pathlib import Path
    from adept_slice.layout.build import cell_dir
    from adept_slice.verify.faults import draw_patched, fault_dir, lvs_gds
    from adept_slice.verify.kit import run_lvs
    patch = Path(__file__).parent / "fixtures" / "faults" / "seq_sense_contact.patch"
    gds = draw_patched(patch, "seq", fault_dir("seq_nosense") / "seq.gds", work=tmp_path)
    _, real = build("seq")
    assert gds.read_bytes() != real.read_bytes()
    cdl = cells.get("seq").cdl
    assert not lvs_gds(gds, cdl, "seq", "seq_nosense").ok
    assert run_lvs(real, cdl, "seq", cell_dir("seq") / "lvs").ok


def test_sense_threshold_and_no_current_asleep():
    t = threshold()
    assert 0.35 * 1.2 < t["vth"] < 0.75 * 1.2, t
    assert t["isleep"] < 1e-9 < t["iawake"], t        # REQ = 0 keeps the sense stage off at any rail level


def test_bench_fault_files_change_only_their_stages(tmp_path):
    """The two bench fault files, each applied to a copy of the package, change the K = 4 chain's deck only where
    their headers say: seq_bench_vddv_pin_on_vdd.patch the first stage's VDDV pin to true VDD; seq_bench_acks_tied
    .patch every stage's ACK to a net of its own, and a 1 ohm from the stage's REQ to the next stage's. The
    product's bench has no fault: its own deck connects every stage's VDDV to its group's rail and its ACK to
    the next REQ."""
    from adept_slice.sim.sequencer import seq_pex
    from adept_slice.sim.switch import slice_pex
    kw = {"seq": seq_pex(), "slices": tuple(slice_pex("hdr_lv_x2")[:2])}
    real = chain_deck(4, N, LOAD, **kw).splitlines()
    seq_lines = [i for i, l in enumerate(real) if l.startswith("XSQ")]
    assert len(seq_lines) == 4 and not any(l.startswith("RAH") for l in real)
    for g, i in enumerate(seq_lines):
        assert {f"v{g}", f"r{g + 1}"} <= set(real[i].split()) and "vdd" in real[i].split(), real[i]

    def faulted(name):
        return run_patched(FAULTS / name, "adept_slice.sim.sequencer:chain_deck", (4, N, LOAD), kw,
                           work=tmp_path).splitlines()
    sense = faulted("seq_bench_vddv_pin_on_vdd.patch")
    assert len(sense) == len(real)
    assert [i for i, (a, b) in enumerate(zip(real, sense)) if a != b] == seq_lines[:1]
    assert " v0 " in f" {real[seq_lines[0]]} " and " v0 " not in f" {sense[seq_lines[0]]} "
    assert sense[seq_lines[0]].split().count("vdd") == real[seq_lines[0]].split().count("vdd") + 1
    tied = faulted("seq_bench_acks_tied.patch")
    rah = [l for l in tied if l.startswith("RAH")]
    assert rah == [f"RAH{g} r{g + 1} r{g} 1" for g in range(4)]
    rest = [l for l in tied if not l.startswith("RAH")]
    assert len(rest) == len(real)
    assert [i for i, (a, b) in enumerate(zip(real, rest)) if a != b] == seq_lines
    for g, i in enumerate(seq_lines):
        assert rest[i].split() == [f"ackx{g}" if w == f"r{g + 1}" else w for w in real[i].split()], rest[i]


def test_one_stage_acknowledges_only_after_its_rail_is_up(tmp_path):
    """Extracted seq driving 20 extracted hdr_lv_x2 with the FIFO's load on VDDV: ACK rises only once VDDV is
    above the stage's switching point; run from a copy of the package with
    tests/fixtures/faults/seq_bench_vddv_pin_on_vdd.patch applied (the stage's VDDV pin on true VDD: sense removed)
    it acknowledges while the rail is still low."""
    vth = threshold()["vth"]
    good = chain(1, N, LOAD)
    assert good.vddv_at_ack[0] >= vth, (good.vddv_at_ack, vth)
    assert 0 < good.t_ack < good.t_95
    bad = chain_patched(FAULTS / "seq_bench_vddv_pin_on_vdd.patch", 1, N, LOAD, work=tmp_path)
    assert bad.vddv_at_ack[0] < 0.5 * vth, bad.vddv_at_ack
    assert bad.t_ack < 0.5 * good.t_ack


def test_chain_spreads_the_inrush_and_the_tied_acknowledge_is_caught(tmp_path):
    """N slices in K groups, separate VDDV domains with C/K each: the peak falls with K, K = 4 stays under a third
    of waking every slice at once (ideal SLEEP edge), every ACK comes with its own rail up and in order; sleep
    turns everything off within 2 ns with a fraction of the wake-up peak. Run from a copy of the package with
    tests/fixtures/faults/seq_bench_acks_tied.patch applied (every ACK tied high from its request on) the groups
    wake together and the peak is over the third."""
    vth = threshold()["vth"]
    all_ = chain(1, N, LOAD, ideal_k1=True)
    r = {k: chain(k, N, LOAD) for k in (1, 2, 4)}
    assert r[1].ipk_wake > r[2].ipk_wake > r[4].ipk_wake
    assert r[4].ipk_wake <= all_.ipk_wake / 3, (r[4].ipk_wake, all_.ipk_wake)
    for k, c in r.items():
        assert all(v >= vth for v in c.vddv_at_ack), (k, c.vddv_at_ack)
        assert c.t_acks == sorted(c.t_acks)
        assert c.t_off is not None and c.t_off < 2.0
        assert c.ipk_sleep < 0.2 * c.ipk_wake
    tied = chain_patched(FAULTS / "seq_bench_acks_tied.patch", 4, N, LOAD, work=tmp_path)
    assert tied.ipk_wake > all_.ipk_wake / 3, (tied.ipk_wake, all_.ipk_wake)
    assert min(tied.vddv_at_ack) < 0.5 * vth


# -- ohc_f --------------------------------------------------------------------------------------------------------
def test_ohc_f_frame():
    spec = cells.get("ohc_f")
    assert not spec.isolated and spec.klass == "CORE"
    d = build("ohc_f")[0]
    assert [m for m, _ in d.pins["VSS"]] == ["Metal3"]                 # true VSS never on a rail
    assert [m for m, _ in d.pins["VSSV"]] == ["Metal1"] and d.pins["VSSV"][0][1].y0 < 0
    assert checks.rail_nets(d) == {"VSSV": 0, "VDD": d.height}
    assert not checks.rail_open(d, "VSSV") and not checks.rail_open(d, "VDD")      # both rails unbroken


def test_ohc_f_keeper_contact_removed_fails_lvs(tmp_path):
    """ohc_f drawn from a copy of the package with tests/fixtures/faults/ohc_f_keeper_gate_contact.patch applied
    (the keeper's gate contact without the Cont): LVS fails on it and passes on the real cell."""
    from pathlib import Path
    from adept_slice.layout.build import cell_dir
    from adept_slice.verify.faults import draw_patched, fault_dir, lvs_gds
    from adept_slice.verify.kit import run_lvs
    patch = Path(__file__).parent / "fixtures" / "faults" / "ohc_f_keeper_gate_contact.patch"
    gds = draw_patched(patch, "ohc_f", fault_dir("ohc_f_nokeeper") / "ohc_f.gds", work=tmp_path)
    _, real = build("ohc_f")
    assert gds.read_bytes() != real.read_bytes()
    cdl = cells.get("ohc_f").cdl
    assert not lvs_gds(gds, cdl, "ohc_f", "ohc_f_nokeeper").ok
    assert run_lvs(real, cdl, "ohc_f", cell_dir("ohc_f") / "lvs").ok


@pytest.mark.parametrize("corner", ["typ", "slow", "fast", "tt125"])
@pytest.mark.parametrize("v", [0, 1])
def test_ohc_f_holds_through_ten_microseconds_of_floating_vssv(corner, v):
    from adept_slice.sim.footer_hold import hold
    h = hold(corner, v)
    assert h.held, h
    assert abs(h.z_end - v * h.vdd) < 0.05 * h.vdd, h
    if v == 0:
        assert h.a_max > 0.9 * h.vdd                      # the input did go up with VSSV


def test_ohc_f_without_sleep_loses_a_low_output():
    from adept_slice.sim.footer_hold import hold
    h = hold("typ", 0, sleep=False)
    assert not h.held, h
