"""Muller C-elements, conventional static (complex-gate) topology, chosen by measurement (see
reports/c_topology.md): no ratioed keeper, so no contention current on a transition.

c2:  n = NOT( A·B + Z·(A + B) ),  Z = NOT n   (Z rises when A = B = 1, falls when A = B = 0, holds otherwise)

One diffusion strip per band, gates in the order of an Euler path shared by both networks:
    P:  [Y] A [VDD] B [Y] Z [N] B [X] A [VDD] NI [Z]
    N:  [W] A [VSS] B [W] Z [N] B [U] A [VSS] NI [Z]
Y (and W) appear twice and are joined by a Metal2 jumper inside the band. N and Z cross the gap between
the bands in Metal1; their nodes are drawn long enough that the straps clear the gate contacts beside them.
Gate contacts sit in three rows in the gap: A, B, and Z with the N-to-inverter link; the inputs and the
Z feedback are joined on Metal2, which are also the pins.
"""
from __future__ import annotations

from ..draw import Box, Drawing, bands, ceil_grid, logic_frame, min_area_side, poly_contact, strip, via
from ..rules import FrameError, frame, rules
from ..timing import c_element
from . import SUPPLY_PINS, CellSpec, Pin, register


def draw_c2(name: str, wn: int = 420, wp: int = 600, l: int = 130) -> Drawing:
    r = rules()
    b = bands()
    fr = frame()
    gates = ["A", "B", "Z", "B", "A", "NI"]
    pnet = ["Y", "VDD", "Y", "N", "X", "VDD", "Z"]
    nnet = ["W", "VSS", "W", "N", "U", "VSS", "Z"]
    pad_len = min_area_side("M1_d", r["Cnt_a"] + 2 * r["M1_c1"])
    half_pad = (r["Cnt_a"] + 2 * r["M1_c1"]) // 2
    # a strap beside a gate contact: centre distance pad half + space + strap half from the gate centre
    clear = half_pad + r["M1_b"] + half_pad - l // 2
    end, mid = r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"], 2 * r["Cnt_f"] + r["Cnt_a"]
    extra = [0] * 7
    extra[3] = max(0, 2 * clear - mid)                           # N strap between the Z and B contacts
    extra[6] = max(0, clear + r["Cnt_a"] // 2 + r["Cnt_c"] - end)  # Z strap beside the NI contact
    extra = [ceil_grid(e) for e in extra]
    contacted = [n not in ("X", "U") for n in pnet]
    length = 2 * end + 5 * mid + sum(extra) + 6 * l
    sites = -(-(length + 2 * b.edge_activ) // fr.site)
    d = Drawing(name, sites)
    logic_frame(d)
    x0 = (d.width - length) // 2
    x0 -= x0 % fr.grid
    ns = strip(d, "sg13_lv_nmos", x0, b.n_y0, wn, [l] * 6, extra, contacted)
    ps = strip(d, "sg13_lv_pmos", x0, b.p_y1 - wp, wp, [l] * 6, extra, contacted)
    # gate columns through the gap
    for gn, gp in zip(ns.gates, ps.gates):
        d.rect("GatPoly", gn.x0, gn.y1, gn.x1, gp.y0)
    # supplies to the rails
    for i, net in enumerate(pnet):
        if net == "VDD":
            m = ps.node_m1[i]
            d.rect("Metal1", m.x0, m.y0, m.x1, d.height)
        if nnet[i] == "VSS":
            m = ns.node_m1[i]
            d.rect("Metal1", m.x0, 0, m.x1, m.y1)
    # Y and W jumpers on Metal2 inside their bands
    for s, idx in ((ps, (0, 2)), (ns, (0, 2))):
        yc = s.activ.cy - s.activ.cy % 5
        hb = (r["V1_a"] + 2 * r["Vn_c1"]) // 2
        for i in idx:
            via(d, "Via1", s.nodes[i], yc, bottom=False)
        d.rect("Metal2", s.nodes[idx[0]] - hb, yc - hb, s.nodes[idx[1]] + hb, yc + hb)
    # N and Z straps across the gap
    for i in (3, 6):
        d.rect("Metal1", ns.node_m1[i].x0, ns.node_m1[i].y0, ps.node_m1[i].x1, ps.node_m1[i].y1)
    # three rows of gate contacts in the gap
    lo = max(m.y1 for m in ns.node_m1 if m) + r["M1_b"] + pad_len // 2
    hi = min(m.y0 for m in ps.node_m1 if m) - r["M1_b"] - pad_len // 2
    rows = [lo, (lo + hi) // 2, hi]
    rows = [y - y % 5 for y in rows]
    if rows[1] - rows[0] < pad_len + r["M1_b"] or rows[1] - rows[0] < r["V1_a"] + 2 * r["Vn_c1"] + r["Mn_b"]:
        raise FrameError(f"{name}: the gap between the bands is too small for three contact rows")
    row_of = {"A": 0, "B": 1, "Z": 2, "NI": 2}
    pads = []
    for gi, g in enumerate(gates):
        col = ns.gates[gi]
        pads.append(poly_contact(d, col.cx - col.cx % 5, rows[row_of[g]]))
    # NI gate from the N strap, on Metal1 along the top row
    nstrap = ns.node_m1[3]
    d.rect("Metal1", nstrap.x0, rows[2] - r["M1_a"] // 2 - 40, pads[5].x1, rows[2] + r["M1_a"] // 2 + 40)
    # inputs and the Z feedback on Metal2 (the pins)
    hb = (r["V1_a"] + 2 * r["Vn_c1"]) // 2

    def m2_join(pin, xs, y):
        for x in xs:
            via(d, "Via1", x, y, bottom=False)
        d.pin("Metal2", pin, Box(min(xs) - hb, y - hb, max(xs) + hb, y + hb))
    m2_join("A", [pads[0].cx, pads[4].cx], rows[0])
    m2_join("B", [pads[1].cx, pads[3].cx], rows[1])
    m2_join("Z", [pads[2].cx, ns.nodes[6]], rows[2])
    return d


register(CellSpec("c2", draw_c2, (Pin("A", "INPUT"), Pin("B", "INPUT"), Pin("Z", "OUTPUT")) + SUPPLY_PINS,
                  function="C-element: Z+ = A·B + Z·(A + B)", logic=c_element(("A", "B"))))
