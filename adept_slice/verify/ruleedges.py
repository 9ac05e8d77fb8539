"""Rule-edge test: for each rule the generator draws with, a structure exactly at the rule value (DRC must
report nothing there) and the same structure one grid step inside the rule (DRC must report that rule there).

All structures of one polarity go into one GDS, so the whole test is two DRC runs.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import gdstk

from adept_slice.layout.build import BUILD, write_gds
from adept_slice.layout.draw import Box, Canvas, ceil_grid, tgo_box
from adept_slice.layout.rules import frame, rules
from adept_slice.verify.kit import run_drc

SPACING = 12000     # nm between structures
OFFGRID = 1         # nm: the off-grid structure is displaced by one database unit


@dataclass(frozen=True)
class Edge:
    key: str                    # rule ID in the kit JSON
    categories: tuple[str, ...]  # DRC categories that must all be reported one step inside the rule
    draw: Callable[[Canvas, int], None]
    area: bool = False          # area rules: the step shortens one side by one grid step

    def value(self) -> str:
        r = rules()
        if self.key == "grid":
            return f"{r['grid']} nm"
        return f"{r.um(self.key):g} µm²" if self.area else f"{r.um(self.key):g} µm"


# -- helpers: ties, so that latch-up and well rules see a well-formed neighbourhood -------------------
def _contacted(c: Canvas, act: Box) -> None:
    r = rules()
    a = r["Cnt_a"]
    x, y = act.cx - a // 2, act.cy - a // 2
    x -= x % 5
    y -= y % 5
    c.rect("Cont", x, y, x + a, y + a)
    e = r["M1_c1"]
    h = ceil_grid(r.area_nm2("M1_d") / (a + 2 * e))
    c.rect("Metal1", x - e, y + a // 2 - h // 2, x + a + e, y + a // 2 - h // 2 + h)


def ptie(c: Canvas, x: int, y: int) -> None:
    act = c.rect("Activ", x, y, x + 400, y + 800)
    c.box("pSD", act.grow(rules()["pSD_c1"] + 20))
    _contacted(c, act)


def nwell_with_tie(c: Canvas, box: Box) -> None:
    """NWell covering `box`, extended to the right to hold an N+ tie."""
    r = rules()
    x = box.x1 + r["Act_b"] + 400
    act = c.rect("Activ", x, box.y0 + r["NW_e1"], x + 400, box.y0 + r["NW_e1"] + 800)
    _contacted(c, act)
    c.rect("NWell", box.x0, box.y0, act.x1 + r["NW_e1"], max(box.y1, act.y1 + r["NW_e1"]))


def fet(c: Canvas, x: int, y: int, l: int, w: int = 600, ext: int = 340, endcap: int | None = None) -> tuple[Box, Box]:
    """An uncontacted FET: Activ with one gate; returns (Activ, gate)."""
    r = rules()
    e = r["Gat_c"] if endcap is None else endcap
    act = c.rect("Activ", x, y, x + 2 * ext + l, y + w)
    g = c.rect("GatPoly", x + ext, y - e, x + ext + l, y + w + e)
    return act, g


# -- the structures ----------------------------------------------------------------------------
def s_act_b(c, v):
    c.rect("Activ", 0, 0, 1000, 1000)
    c.rect("Activ", 1000 + v, 0, 2000 + v, 1000)
    ptie(c, 0, -2000)


def s_act_d(c, v):
    side = 300
    c.rect("Activ", 0, 0, side, ceil_grid(v / side))
    ptie(c, 0, -2000)


def s_act_c(c, v):
    fet(c, 0, 0, 130, ext=v)
    ptie(c, 0, -2000)


def s_cnt_a(c, v):
    r = rules()
    c.rect("Activ", 0, 0, v + 2 * r["Cnt_c"], 800)
    c.rect("Cont", r["Cnt_c"], 200, r["Cnt_c"] + v, 200 + v)
    c.rect("Metal1", r["Cnt_c"] - 50, 150, r["Cnt_c"] + v + 50, 550)
    ptie(c, 0, -2000)


def s_cnt_b(c, v):
    r = rules()
    a, e = r["Cnt_a"], r["Cnt_c"]
    c.rect("Activ", 0, 0, 2 * a + v + 2 * e, 600)
    c.rect("Cont", e, 200, e + a, 200 + a)
    c.rect("Cont", e + a + v, 200, e + 2 * a + v, 200 + a)
    c.rect("Metal1", e - 50, 150, e + 2 * a + v + 50, 200 + a + 50)
    ptie(c, 0, -2000)


def s_cnt_c(c, v):
    r = rules()
    a = r["Cnt_a"]
    c.rect("Activ", 0, 0, v + a + 200, 800)
    c.rect("Cont", v, 300, v + a, 300 + a)
    c.rect("Metal1", v - 50, 150, v + a + 50, 600)
    ptie(c, 0, -2000)


def s_cnt_d(c, v):
    r = rules()
    a = r["Cnt_a"]
    c.rect("GatPoly", 0, 0, a + 2 * v, a + 2 * v)
    c.rect("Cont", v, v, v + a, v + a)
    c.rect("Metal1", v - 50, v - 100, v + a + 50, v + a + 250)


def s_cnt_e(c, v):
    r = rules()
    a, d = r["Cnt_a"], r["Cnt_d"]
    act, g = fet(c, 0, 0, 130)
    y = act.y1 + v                       # contact bottom, v above Activ
    gx = g.cx - a // 2
    gx -= gx % 5
    c.rect("GatPoly", gx - d, y - d, gx + a + d, y + a + d)
    c.rect("GatPoly", g.x0, g.y0, g.x1, y)
    c.rect("Cont", gx, y, gx + a, y + a)
    c.rect("Metal1", gx - 50, y - 50, gx + a + 50, y + 300)
    ptie(c, 0, -2000)


def s_cnt_f(c, v):
    r = rules()
    a, e = r["Cnt_a"], r["Cnt_c"]
    gx = e + a + v
    c.rect("Activ", 0, 0, gx + 130 + 340, 600)
    c.rect("GatPoly", gx, -180, gx + 130, 780)
    c.rect("Cont", e, 220, e + a, 220 + a)
    c.rect("Metal1", e - 50, 50, e + a + 50, 550)
    ptie(c, 0, -2000)


def s_gat_a(c, v):
    c.rect("GatPoly", 0, 0, v, 2000)


def s_gat_a1(c, v):
    fet(c, 0, 0, v)
    ptie(c, 0, -2000)


def s_gat_a2(c, v):
    r = rules()
    act, _ = fet(c, 0, 0, v)
    c.box("pSD", act.grow(r["pSD_i"]))
    nwell_with_tie(c, act.grow(r["NW_c"] + 100))
    ptie(c, 0, -3000)


def _hv_n(c, v):
    act, _ = fet(c, 0, 0, v)
    c.box("ThickGateOx", tgo_box(act))
    return act


def s_gat_a3(c, v):
    _hv_n(c, v)
    ptie(c, 0, -3000)


def s_gat_a4(c, v):
    r = rules()
    act = _hv_n(c, v)
    c.box("pSD", act.grow(r["pSD_i1"]))
    nwell_with_tie(c, act.grow(r["NW_c1"]))
    ptie(c, 0, -3000)


def s_gat_b(c, v):
    c.rect("GatPoly", 0, 0, 130, 2000)
    c.rect("GatPoly", 130 + v, 0, 260 + v, 2000)


def s_gat_c(c, v):
    fet(c, 0, 0, 130, endcap=v)
    ptie(c, 0, -2000)


def s_m1_b(c, v):
    c.rect("Metal1", 0, 0, 260, 1000)
    c.rect("Metal1", 260 + v, 0, 520 + v, 1000)


def s_m1_c1(c, v):
    r = rules()
    a, s = r["Cnt_a"], r["Cnt_b"]
    c.rect("Activ", -200, -200, a + 200, 2 * a + s + 200)
    c.rect("Cont", 0, 0, a, a)
    c.rect("Cont", 0, a + s, a, 2 * a + s)
    c.rect("Metal1", -v, -v, a + v, 2 * a + s + v)
    ptie(c, 0, -2000)


def s_m1_d(c, v):
    side = 300
    c.rect("Metal1", 0, 0, side, ceil_grid(v / side))


def s_mn_a(c, v):
    c.rect("Metal2", 0, 0, v, 2000)


def s_mn_b(c, v):
    c.rect("Metal2", 0, 0, 200, 1000)
    c.rect("Metal2", 200 + v, 0, 400 + v, 1000)


def s_mn_d(c, v):
    side = 400
    c.rect("Metal2", 0, 0, side, ceil_grid(v / side))


def _via_pads(c, name, x, y, a, lower, upper, lo_pad, up_pad):
    c.rect(name, x, y, x + a, y + a)
    c.rect(lower, x - lo_pad[0], y - lo_pad[1], x + a + lo_pad[0], y + a + lo_pad[1])
    c.rect(upper, x - up_pad[0], y - up_pad[1], x + a + up_pad[0], y + a + up_pad[1])


def s_v1_a(c, v):
    _via_pads(c, "Via1", 0, 0, v, "Metal1", "Metal2", (50, 150), (50, 200))


def s_v1_c1(c, v):
    r = rules()
    a, s = r["V1_a"], r["V1_b"]
    c.rect("Via1", 0, 0, a, a)
    c.rect("Via1", 0, a + s, a, 2 * a + s)
    c.rect("Metal1", -v, -v, a + v, 2 * a + s + v)
    c.rect("Metal2", -50, -200, a + 50, 2 * a + s + 200)


def s_vn_a(c, v):
    _via_pads(c, "Via2", 0, 0, v, "Metal2", "Metal3", (50, 200), (50, 200))


def s_vn_c1(c, v):
    """Metal2 around Via1, Metal2 and Metal3 around Via2, all enclosures at v."""
    r = rules()
    a, s = r["V1_a"], r["V1_b"]
    h = 2 * a + s
    c.rect("Via1", 0, 0, a, a)
    c.rect("Via1", 0, a + s, a, h)
    c.rect("Metal1", -50, -200, a + 50, h + 200)
    c.rect("Metal2", -v, -v, a + v, h + v)
    x = 2000
    c.rect("Via2", x, 0, x + a, a)
    c.rect("Via2", x, a + s, x + a, h)
    c.rect("Metal2", x - v, -v, x + a + v, h + v)
    c.rect("Metal3", x - v, -v, x + a + v, h + v)


def s_nw_c(c, v):
    r = rules()
    act = c.rect("Activ", 0, 0, 600, 600)
    c.box("pSD", act.grow(r["pSD_c"]))
    nwell_with_tie(c, act.grow(v))
    ptie(c, 0, -3000)


def s_nw_c1(c, v):
    r = rules()
    act = c.rect("Activ", 0, 0, 600, 600)
    c.box("pSD", act.grow(r["pSD_c"]))
    c.box("ThickGateOx", tgo_box(act))
    nwell_with_tie(c, act.grow(v))
    ptie(c, 0, -3000)


def s_nw_d(c, v):
    nwell_with_tie(c, Box(0, 0, 1000, 1000))
    c.rect("Activ", -v - 600, 0, -v, 600)
    ptie(c, -2000, -3000)


def s_nw_d1(c, v):
    """N+ Activ inside ThickGateOx (an hv NMOS diffusion) at v from an NWell."""
    nwell_with_tie(c, Box(0, 0, 1000, 1000))
    act = c.rect("Activ", -v - 600, 0, -v, 600)
    c.box("ThickGateOx", tgo_box(act))
    ptie(c, -2600, -3000)


def s_nw_e(c, v):
    r = rules()
    act = c.rect("Activ", 0, 0, 400, 800)
    _contacted(c, act)
    c.box("NWell", act.grow(v, max(v, r["NW_a"])))
    ptie(c, 0, -3000)


def s_pSD_b(c, v):
    """Two pSD bands (the rail-tap implant bands of two cells) v apart."""
    c.rect("pSD", 0, 0, 600, 1200)
    c.rect("pSD", 600 + v, 0, 1200 + v, 1200)


def s_pSD_c(c, v):
    r = rules()
    act = c.rect("Activ", 0, 0, 600, 600)
    c.box("pSD", act.grow(v))
    nwell_with_tie(c, act.grow(r["NW_c"] + 100))
    ptie(c, 0, -3000)


def s_pSD_c1(c, v):
    act = c.rect("Activ", 0, 0, 500, 1000)
    c.box("pSD", act.grow(v))
    _contacted(c, act)


def s_pSD_d(c, v):
    c.rect("pSD", 0, 0, 600, 600)
    c.rect("Activ", 600 + v, 0, 1100 + v, 600)
    ptie(c, 0, -2000)


def s_pSD_d1(c, v):
    nwell_with_tie(c, Box(-600, -600, 1600, 1200))
    c.rect("Activ", 0, 0, 500, 600)            # N+ in the NWell
    c.rect("pSD", 500 + v, 0, 1100 + v, 600)
    ptie(c, 0, -3000)


def s_pSD_i(c, v):
    r = rules()
    act, _ = fet(c, 0, 0, 130)
    c.box("pSD", act.grow(r["pSD_c"], v))
    nwell_with_tie(c, act.grow(r["NW_c"] + 200))
    ptie(c, 0, -3000)


def s_pSD_i1(c, v):
    """The thick-oxide rule applies to pSD lying inside ThickGateOx."""
    r = rules()
    act, _ = fet(c, 0, 0, r["Gat_a4"])
    psd = c.box("pSD", act.grow(r["pSD_c"], v))
    c.box("ThickGateOx", psd.grow(100))
    nwell_with_tie(c, psd.grow(100).grow(r["NW_c1"]))
    ptie(c, 0, -3000)


def s_pSD_j(c, v):
    act, g = fet(c, 0, 0, 130)
    c.rect("pSD", 0, act.y1 + v, act.x1, act.y1 + v + 600)
    ptie(c, 0, -2000)


def s_pSD_k(c, v):
    side = 500
    c.rect("pSD", 0, 0, side, ceil_grid(v / side))


def s_tgo_a(c, v):
    r = rules()
    act, _ = fet(c, 0, 0, r["Gat_a3"])
    b = act.grow(v, r["TGO_c"])
    c.box("ThickGateOx", b)
    ptie(c, 0, -3000)


def s_tgo_b(c, v):
    r = rules()
    act = _hv_n(c, r["Gat_a3"])
    tgo = tgo_box(act)
    c.rect("Activ", tgo.x1 + v, act.y0, tgo.x1 + v + 600, act.y1)
    ptie(c, 0, -3000)


def s_tgo_c(c, v):
    """The deck measures TGO.c where the marker overlaps Activ: along the channel, with the TGO edge
    crossing the drain/source at v from the gate."""
    r = rules()
    act, g = fet(c, 0, 0, r["Gat_a3"], ext=1500)
    c.rect("ThickGateOx", act.x0 - r["TGO_a"], act.y0 - r["TGO_c"], g.x1 + v, act.y1 + r["TGO_c"])
    ptie(c, 0, -3000)


def s_tgo_e(c, v):
    c.rect("ThickGateOx", 0, 0, 1000, 3000)
    c.rect("ThickGateOx", 1000 + v, 0, 2000 + v, 3000)


def s_tgo_f(c, v):
    c.rect("ThickGateOx", 0, 0, v, 3000)


def s_grid(c, v):
    c.rect("Metal1", v, v, v + 500, v + 500)


def s_m1_a(c, v):
    c.rect("Metal1", 0, 0, v, 2000)


def s_m1_e(c, v):
    """A wide (rail-width) Metal1 line and a thin one running parallel for 2 µm."""
    c.rect("Metal1", 0, 0, frame().rail_width, 2000)
    c.rect("Metal1", frame().rail_width + v, 0, frame().rail_width + v + rules()["M1_a"], 2000)


def s_nw_b1(c, v):
    """Two wells on different nets (each with its own tie, not connected)."""
    nwell_with_tie(c, Box(0, 0, 1000, 1200))
    x = 1000 + rules()["Act_b"] + 400 + 400 + rules()["NW_e1"] + v
    nwell_with_tie(c, Box(x, 0, x + 1000, 1200))


def s_nw_e1(c, v):
    act = c.rect("Activ", 0, 0, 400, 800)
    _contacted(c, act)
    c.box("ThickGateOx", act.grow(300))
    c.box("NWell", act.grow(v))
    ptie(c, 0, -3000)


def s_nw_f(c, v):
    nwell_with_tie(c, Box(0, 0, 1000, 1200))
    ptie(c, -v - 400, 0)


EDGES = [
    Edge("Act_b", ("Act.b",), s_act_b), Edge("Act_d", ("Act.d",), s_act_d, area=True), Edge("Act_c", ("Act.c",), s_act_c),
    Edge("Cnt_a", ("Cnt.a",), s_cnt_a), Edge("Cnt_b", ("Cnt.b",), s_cnt_b), Edge("Cnt_c", ("Cnt.c",), s_cnt_c),
    Edge("Cnt_d", ("Cnt.d",), s_cnt_d), Edge("Cnt_e", ("Cnt.e",), s_cnt_e), Edge("Cnt_f", ("Cnt.f",), s_cnt_f),
    Edge("Gat_a", ("Gat.a",), s_gat_a), Edge("Gat_a1", ("Gat.a1",), s_gat_a1), Edge("Gat_a2", ("Gat.a2",), s_gat_a2),
    Edge("Gat_a3", ("Gat.a3",), s_gat_a3), Edge("Gat_a4", ("Gat.a4",), s_gat_a4),
    Edge("Gat_b", ("Gat.b",), s_gat_b), Edge("Gat_c", ("Gat.c",), s_gat_c),
    Edge("M1_a", ("M1.a",), s_m1_a), Edge("M1_b", ("M1.b",), s_m1_b), Edge("M1_e", ("M1.e",), s_m1_e), Edge("M1_c1", ("M1.c1",), s_m1_c1), Edge("M1_d", ("M1.d",), s_m1_d, area=True),
    Edge("Mn_a", ("M2.a",), s_mn_a), Edge("Mn_b", ("M2.b",), s_mn_b), Edge("Mn_d", ("M2.d",), s_mn_d, area=True),
    Edge("V1_a", ("V1.a",), s_v1_a), Edge("V1_c1", ("V1.c1",), s_v1_c1),
    Edge("Vn_a", ("V2.a",), s_vn_a), Edge("Vn_c1", ("M2.c1", "V2.c1", "M3.c1"), s_vn_c1),
    Edge("NW_c", ("NW.c",), s_nw_c), Edge("NW_c1", ("NW.c1",), s_nw_c1), Edge("NW_d", ("NW.d",), s_nw_d),
    Edge("NW_d1", ("NW.d1",), s_nw_d1),
    Edge("NW_e", ("NW.e",), s_nw_e), Edge("NW_e1", ("NW.e1",), s_nw_e1), Edge("NW_f", ("NW.f",), s_nw_f),
    Edge("NW_b1", ("NW.b1",), s_nw_b1),
    Edge("pSD_b", ("pSD.b",), s_pSD_b), Edge("pSD_c", ("pSD.c",), s_pSD_c), Edge("pSD_c1", ("pSD.c1",), s_pSD_c1), Edge("pSD_d", ("pSD.d",), s_pSD_d),
    Edge("pSD_d1", ("pSD.d1",), s_pSD_d1), Edge("pSD_i", ("pSD.i",), s_pSD_i), Edge("pSD_i1", ("pSD.i1",), s_pSD_i1),
    Edge("pSD_j", ("pSD.j",), s_pSD_j), Edge("pSD_k", ("pSD.k",), s_pSD_k, area=True),
    Edge("TGO_a", ("TGO.a",), s_tgo_a), Edge("TGO_b", ("TGO.b",), s_tgo_b), Edge("TGO_c", ("TGO.c",), s_tgo_c),
    Edge("TGO_e", ("TGO.e",), s_tgo_e), Edge("TGO_f", ("TGO.f",), s_tgo_f),
    Edge("grid", ("*_Offgrid",), s_grid),
]


def edge_value(e: Edge, inside: bool) -> int:
    """The drawn value: the rule value, or one grid step inside it (off the grid by one unit for `grid`)."""
    r = rules()
    if e.key == "grid":
        return OFFGRID if inside else 0
    if e.area:
        return r.area_nm2(e.key) - (frame().grid * (300 if e.key in ("M1_d", "Act_d") else 400 if e.key == "Mn_d" else 500)
                                    if inside else 0)
    return r[e.key] - (frame().grid if inside else 0)


def layout(inside: bool, edges=EDGES) -> tuple[gdstk.Cell, dict[str, str]]:
    """All structures of one polarity, each in its own cell at its own place; returns the top cell and the
    structure cell of each rule (DRC reports markers in the cell where they occur)."""
    top = gdstk.Cell("edges_fail" if inside else "edges_pass")
    regions = {}
    cols = 8
    for i, e in enumerate(edges):
        c = Canvas(f"{e.key}_{'fail' if inside else 'pass'}", check_grid=e.key != "grid")
        e.draw(c, edge_value(e, inside))
        x, y = (i % cols) * SPACING, (i // cols) * SPACING
        top.add(gdstk.Reference(c.cell, (x / 1000, y / 1000)))
        regions[e.key] = c.name
    return top, regions


def _matches(cat: str, want: str) -> bool:
    return cat.endswith(want[1:]) if want.startswith("*") else cat == want


def run(edges=EDGES, out_dir: Path = BUILD / "rule_edges", progress=print) -> list[dict]:
    rows = []
    res = {}
    for inside in (False, True):
        top, regions = layout(inside, edges)
        gds = write_gds(out_dir / f"{top.name}.gds", top)
        progress(f"rule-edges: DRC of {len(edges)} structures {'one grid step inside' if inside else 'at the rule'}")
        res[inside] = (run_drc(gds, top.name, out_dir / top.name), regions)
    (pres, preg), (fres, freg) = res[False], res[True]
    for e in edges:
        at_min = [i.rule for i in pres.items if i.cell == preg[e.key]]
        below = {i.rule for i in fres.items if i.cell == freg[e.key]}
        caught = all(any(_matches(c, w) for c in below) for w in e.categories)
        rows.append({"key": e.key, "value": e.value(), "categories": e.categories,
                     "clean": not at_min, "at_min": sorted(set(at_min)),
                     "caught": caught, "below": sorted(below)})
    return rows


def generator_rules() -> set[str]:
    """The rule IDs the generator draws with: every cell and every primitive, drawn afresh."""
    from adept_slice.layout.cells import all_cells, get
    from adept_slice.verify.gallery import CASES, draw_device
    r = rules()
    before = set(r.used)
    r.used.clear()
    try:
        for n in all_cells():
            get(n).build()
        for case in CASES:
            draw_device(case)
        return set(r.used)
    finally:
        r.used |= before


def run_rule_edges(report: Path, progress=print) -> bool:
    used = generator_rules()
    covered = {e.key for e in EDGES}
    missing = sorted(used - covered)
    rows = run(progress=progress)
    ok = not missing and all(r["clean"] and r["caught"] for r in rows)
    lines = ["# Rule edges", "", "Generated by `adept-slice rule-edges`. Each structure is drawn at the rule value "
             "(kit DRC must report nothing there) and one 5 nm grid step inside it (the rule must be reported there); "
             "area rules shorten one side by one grid step; the grid rule is tested one database unit (1 nm) off grid.",
             "", "| rule ID | value | used by generator | DRC category | clean at min | caught at min−grid |",
             "|---|---|---|---|---|---|"]
    for r in rows:
        clean = "yes" if r["clean"] else f"**NO** ({', '.join(r['at_min'])})"
        caught = "yes" if r["caught"] else f"**NO** (saw {', '.join(r['below']) or 'nothing'})"
        lines.append(f"| {r['key']} | {r['value']} | {'yes' if r['key'] in used else 'no'} | "
                     f"{', '.join(r['categories'])} | {clean} | {caught} |")
    if missing:
        lines += ["", f"**Rules used without an edge structure:** {', '.join(missing)}"]
    lines += ["", f"Result: {'PASS' if ok else 'FAIL'}"]
    report.parent.mkdir(exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    progress(f"wrote {report}")
    return ok
