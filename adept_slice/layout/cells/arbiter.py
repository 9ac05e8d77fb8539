"""Mutual-exclusion element `mutex2` (R1, R2 -> G1, G2): a cross-coupled NAND2 latch and a metastability
filter, on VDDV.

    n1 = NAND(R1, n2)        n2 = NAND(R2, n1)
    G1: sg13_lv_pmos n2 -> G1, gate n1;  sg13_lv_nmos G1 -> VSS, gate n1
    G2: sg13_lv_pmos n1 -> G2, gate n2;  sg13_lv_nmos G2 -> VSS, gate n2
A grant rises only when its latch node is a threshold below the other one, so while the latch hangs
between the two (n1 ~ n2) both grants stay low: no partial pulse reaches the outputs.

Layout, left to right (P band over N band, columns shared):
    F1:     P [G1] n1 [n2]         N [G1] n1 [VSS]
    NAND1:  P [VDD] R1 [n1] n2 [VDD]     N [n1] R1 [x] n2 [VSS]
    NAND2:  P [VDD] n1 [n2] R2 [VDD]     N [VSS] n1 [y] R2 [n2]
    F2:     P [n1] n2 [G2]         N [VSS] n2 [G2]
Gap rows: the cross-coupling gate contacts (row 0), the NANDs' output links (row 1), R1 and R2 (row 2).
n1 runs on Metal2 at the N band's height, n2 at the P band's; short Metal2 stubs reach the gates and the
filters' PMOS.

Verilog/Liberty model: the state is G1; G2 = R2 & !G1. First come, first served; on an exact tie (both
requests in the same instant) the model grants R2 (the circuit picks one after a metastable wait).
"""
from __future__ import annotations

from adept_slice.layout.cells import SUPPLY_PINS, CellSpec, Pin, register
from adept_slice.layout.cells.timing import mutex
from adept_slice.layout.draw import Box, Drawing, bands, ceil_grid, logic_frame, m2_pin_box, min_area_side, poly_contact, strip, via
from adept_slice.layout.rules import FrameError, frame, rules


def draw_mutex(name: str, wn: int = 420, wp: int = 600, wfn: int = 420, wfp: int = 600, l: int = 130) -> Drawing:
    """wn/wp: the NANDs' N and P widths; wfn/wfp: the filters'; l: every device's length."""
    r, fr, b = rules(), frame(), bands()
    a = r["Cnt_a"]
    pad = a + 2 * r["M1_c1"]
    pad_len = min_area_side("M1_d", pad)
    hb = (r["V1_a"] + 2 * r["V1_c1"]) // 2
    bar = r["Mn_a"]
    end, mid = r["Cnt_c"] + a + r["Cnt_f"], 2 * r["Cnt_f"] + a
    end_c = r["Cnt_c"] + a // 2
    clear = pad // 2 + r["M1_b"] + pad // 2
    ex_end = ceil_grid(max(0, clear - (end - end_c) - l // 2))           # end strap clear of the gate pad
    ex_mid = ceil_grid(max(0, 2 * (clear - l // 2) - mid))               # middle strap clear of the pads
    link = r["M1_a"]

    # x plan
    f_len = 2 * end + l + ex_end
    n_len = 2 * end + mid + 2 * l + ex_mid
    gap = r["Act_b"] + 2 * b.edge_activ
    length = 2 * f_len + 2 * n_len + 3 * gap
    sites = -(-(length + 2 * b.edge_activ) // fr.site)
    d = Drawing(name, sites)
    logic_frame(d)
    x = (d.width - length) // 2
    x -= x % fr.grid
    ny, py = b.n_y0, b.p_y1
    N = lambda x0, w, gates, extra, cont=None: strip(d, "sg13_lv_nmos", x0, ny, w, gates, extra, cont)
    P = lambda x0, w, gates, extra, cont=None: strip(d, "sg13_lv_pmos", x0, py - w, w, gates, extra, cont)
    # F1: [G1] n1 [VSS / n2]
    f1n, f1p = N(x, wfn, [l], [ex_end, 0]), P(x, wfp, [l], [ex_end, 0])
    x += f_len + gap
    # NAND1: N [n1] R1 [x] n2 [VSS], P [VDD] R1 [n1] n2 [VDD]
    a1n = N(x, wn, [l, l], [0, ex_mid, 0], [True, False, True])
    a1p = P(x, wp, [l, l], [0, ex_mid, 0])
    x += n_len + gap
    # NAND2: N [VSS] n1 [y] R2 [n2], P [VDD] n1 [n2] R2 [VDD]
    a2n = N(x, wn, [l, l], [0, ex_mid, 0], [True, False, True])
    a2p = P(x, wp, [l, l], [0, ex_mid, 0])
    x += n_len + gap
    # F2: [VSS / n1] n2 [G2]
    f2n, f2p = N(x, wfn, [l], [0, ex_end]), P(x, wfp, [l], [0, ex_end])

    # supplies
    up = lambda m: d.rect("Metal1", m.x0, m.y0, m.x1, d.height)
    down = lambda m: d.rect("Metal1", m.x0, 0, m.x1, m.y1)
    for m in (a1p.node_m1[0], a1p.node_m1[2], a2p.node_m1[0], a2p.node_m1[2]):
        up(m)
    for m in (f1n.node_m1[1], a1n.node_m1[2], a2n.node_m1[0], f2n.node_m1[0]):
        down(m)
    # rows in the gap
    lo = max(m.y1 for s in (f1n, a1n, a2n, f2n) for m in s.node_m1 if m) + r["M1_b"] + pad_len // 2
    hi = min(m.y0 for s in (f1p, a1p, a2p, f2p) for m in s.node_m1 if m) - r["M1_b"] - pad_len // 2
    rows = [lo, (lo + hi) // 2, hi]
    rows = [y - y % fr.grid for y in rows]
    if rows[1] - rows[0] < pad_len // 2 + link // 2 + r["M1_b"] or rows[2] - rows[1] < pad_len // 2 + link // 2 + r["M1_b"]:
        raise FrameError(f"{name}: the gap is too small for three contact rows")
    # gate columns through the gap, one contact each
    def column(gn, gp, row):
        d.rect("GatPoly", gn.x0, gn.y1 - 5, gn.x1, gp.y0 + 5)
        return poly_contact(d, gn.cx - gn.cx % fr.grid, row)
    g_f1 = column(f1n.gates[0], f1p.gates[0], rows[0])          # n1
    g_r1 = column(a1n.gates[0], a1p.gates[0], rows[2])          # R1
    g_12 = column(a1n.gates[1], a1p.gates[1], rows[0])          # n2
    g_21 = column(a2n.gates[0], a2p.gates[0], rows[0])          # n1
    g_r2 = column(a2n.gates[1], a2p.gates[1], rows[2])          # R2
    g_f2 = column(f2n.gates[0], f2p.gates[0], rows[0])          # n2
    hl = lambda x0, x1, y: d.rect("Metal1", x0, y - link // 2, x1, y + link - link // 2)
    # G1, G2 straps
    for mn, mp in ((f1n.node_m1[0], f1p.node_m1[0]), (f2n.node_m1[1], f2p.node_m1[1])):
        d.rect("Metal1", mn.x0, mn.y0, mp.x1, mp.y1)
    # NAND outputs: the N-band end node up to row 1, across to the P-band middle node, and up
    n1n, n1p = a1n.node_m1[0], a1p.node_m1[1]
    n2n, n2p = a2n.node_m1[2], a2p.node_m1[1]
    for mn, mp in ((n1n, n1p), (n2n, n2p)):
        d.rect("Metal1", mp.x0, rows[1] - link // 2, mp.x1, mp.y1)
        d.rect("Metal1", mn.x0, mn.y0, mn.x1, rows[1] + link - link // 2)
        hl(min(mn.x0, mp.x0), max(mn.x1, mp.x1), rows[1])
    # the filters' gates on row 0 from the N-band columns
    hl(g_f1.x0, n1n.x1, rows[0])                                 # n1 -> F1's gate
    hl(n2n.x0, g_f2.x1, rows[0])                                 # n2 -> F2's gate
    # n1 on Metal2 at the N band's height: NAND1's N node -> NAND2's n1 gate (stub up to row 0) -> F2's PMOS
    y_n1 = n1n.cy - n1n.cy % fr.grid
    y_n2 = n2p.cy - n2p.cy % fr.grid
    h = bar // 2
    f2p_n1 = f2p.node_m1[0]
    via(d, "Via1", n1n.cx, y_n1, bottom=False, top=False)
    d.rect("Metal2", n1n.cx - hb, y_n1 - h, f2p_n1.cx + h, y_n1 + h)
    via(d, "Via1", g_21.cx, rows[0], bottom=False, top=False)
    d.rect("Metal2", g_21.cx - h, y_n1, g_21.cx + h, rows[0] + hb)
    via(d, "Via1", f2p_n1.cx, y_n2, bottom=False, top=False)
    d.rect("Metal2", f2p_n1.cx - h, y_n1 - h, f2p_n1.cx + h, y_n2 + hb)
    # n2 on Metal2 at the P band's height: F1's PMOS -> NAND1's n2 gate (stub down to row 0) -> NAND2's P node
    f1p_n2 = f1p.node_m1[1]
    via(d, "Via1", f1p_n2.cx, y_n2, bottom=False, top=False)
    via(d, "Via1", n2p.cx, y_n2, bottom=False, top=False)
    d.rect("Metal2", f1p_n2.cx - hb, y_n2 - h, n2p.cx + hb, y_n2 + h)
    via(d, "Via1", g_12.cx, rows[0], bottom=False, top=False)
    d.rect("Metal2", g_12.cx - h, rows[0] - hb, g_12.cx + h, y_n2)
    # pins: R1, R2 on row 2; G1, G2 on their straps at row 2
    w = fr.m2_pitch + r["Mn_a"]
    for pin, p in (("R1", g_r1), ("R2", g_r2)):
        via(d, "Via1", p.cx, rows[2], bottom=False, top=False)
        d.pin("Metal2", pin, m2_pin_box(d, p.cx, rows[2], h=2 * hb))
    g1x, g2x = f1p.nodes[0], f2p.nodes[1]
    via(d, "Via1", g1x, rows[2], bottom=False, top=False)
    d.pin("Metal2", "G1", m2_pin_box(d, max(g1x, b.edge_m2 + w // 2), rows[2], h=2 * hb))
    via(d, "Via1", g2x, rows[2], bottom=False, top=False)
    x0 = max(g2x - w // 2, f2p_n1.cx + h + r["Mn_b"])
    if x0 + w > d.width - b.edge_m2 or x0 > g2x - hb:
        raise FrameError(f"{name}: no room for the G2 pin beside the n1 stub")
    d.pin("Metal2", "G2", Box(x0, rows[2] - hb, x0 + w, rows[2] + hb))
    return d


register(CellSpec("mutex2", draw_mutex, (Pin("R1", "INPUT"), Pin("R2", "INPUT"), Pin("G1", "OUTPUT"),
                                          Pin("G2", "OUTPUT")) + SUPPLY_PINS,
                  function="mutex: G1 = R1 & !G2, G2 = R2 & !G1, first come first served",
                  logic=mutex("R1", "R2")))
