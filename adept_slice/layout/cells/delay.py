"""Matched delay elements `dly_*` for four-phase bundled data: slow on the request's rising edge, fast on the
return to zero.

A chain of an even number of inverting stages on VDDV. The rising input edge meets, in every stage, the
weak side: odd stages pull their output down through a series stack of k sg13_lv_nmos (and up through one
sg13_lv_pmos), even stages pull up through a stack of k sg13_lv_pmos (and down through one sg13_lv_nmos).
The falling edge goes through the single devices only. Stacks of minimum-length logic devices, not long
channels, so the delay follows the logic's own delay across corners.

One stage (odd; even is the mirror in band roles):
    N band:  [VSS] g_k ... g_2 g_1 [OUT]        stack, inner nodes uncontacted
    P band:               [VDD] g_1 [OUT]        the single device under g_1
The gates are joined by a GatPoly bar in the gap, contacted over g_k, where the previous stage's OUT arrives
on Metal1; OUT is a Metal1 strap at the stage's right end.
"""
from __future__ import annotations

from adept_slice.layout.cells import SUPPLY_PINS, CellSpec, Pin, register
from adept_slice.layout.cells.timing import buffer
from adept_slice.layout.draw import Box, Drawing, bands, ceil_grid, logic_frame, m2_pin_box, min_area_side, poly_contact, strip, via
from adept_slice.layout.rules import FrameError, frame, rules


def draw_dly(name: str, stages: int = 2, k: int = 2, wn: int = 420, wp: int = 600, l: int = 130,
             inverting: bool = False, pins: bool = True) -> Drawing:
    """inverting=True allows an odd number of stages; pins=False leaves out the Metal2 pins (a part of a larger
    cell, which wires to the input contact and output strap given in `anchors`)."""
    if stages < 1 or (stages % 2 and not inverting):
        raise FrameError(f"{name}: a non-inverting delay needs an even number of stages (got {stages})")
    if k < 1:
        raise FrameError(f"{name}: stack depth must be >= 1")
    r, fr, b = rules(), frame(), bands()
    a = r["Cnt_a"]
    pad = a + 2 * r["M1_c1"]
    pad_len = min_area_side("M1_d", pad)
    end, mid = r["Cnt_c"] + a + r["Cnt_f"], 2 * r["Cnt_f"] + a
    end_c = r["Cnt_c"] + a // 2
    clear = pad // 2 + r["M1_b"] + pad // 2
    ex_out = ceil_grid(max(0, clear - (end - end_c) - l // 2))          # OUT strap clear of the g_1 pad
    # x plan of one stage: supply end, k gates with uncontacted inner nodes, OUT end
    stack_len = 2 * end + k * l + (k - 1) * mid + ex_out
    single_len = 2 * end + l + ex_out
    gap = max(r["Act_b"], clear - end_c)                                 # pad of the next stage clear of OUT
    length = stages * stack_len + (stages - 1) * gap
    sites = -(-(length + 2 * b.edge_activ) // fr.site)
    d = Drawing(name, sites)
    logic_frame(d)
    x = (d.width - length) // 2
    x -= x % fr.grid
    row = (b.n_y1 + b.p_y0) // 2
    row -= row % fr.grid
    prev_out = None
    first_pad = last_out = None
    for s in range(stages):
        odd = s % 2 == 0                      # stage 1, 3, ...: the stack is on the N side
        kinds = ("sg13_lv_nmos", "sg13_lv_pmos") if odd else ("sg13_lv_pmos", "sg13_lv_nmos")
        ws = (wn, wp) if odd else (wp, wn)
        ys = [b.n_y0, b.p_y1 - ws[1]] if odd else [b.p_y1 - ws[0], b.n_y0]
        stack = strip(d, kinds[0], x, ys[0], ws[0], [l] * k, [0] * k + [ex_out],
                      [True] + [False] * (k - 1) + [True])
        sx = x + stack_len - single_len
        single = strip(d, kinds[1], sx, ys[1], ws[1], [l], [0, ex_out])
        # supplies: the stack's far end and the single device's far end to their rails
        up = not odd
        for m, to_top in ((stack.node_m1[0], up), (single.node_m1[0], not up)):
            d.rect("Metal1", m.x0, m.y0 if to_top else 0, m.x1, d.height if to_top else m.y1)
        # gates: extend into the gap and join them with a GatPoly bar on the contact row
        gates = stack.gates + single.gates
        for g in gates:
            if g.y1 < row:
                d.rect("GatPoly", g.x0, g.y1 - 5, g.x1, row)
            else:
                d.rect("GatPoly", g.x0, row, g.x1, g.y0 + 5)
        pp = r["Cnt_a"] + 2 * r["Cnt_d"]
        gk = stack.gates[0]
        d.rect("GatPoly", gk.cx - gk.cx % 5 - pp // 2, row - pp // 2, stack.gates[-1].x1, row + pp - pp // 2)
        p = poly_contact(d, gk.cx - gk.cx % 5, row)
        # OUT strap across the gap
        mo_n, mo_p = (stack.node_m1[-1], single.node_m1[-1]) if odd else (single.node_m1[-1], stack.node_m1[-1])
        d.rect("Metal1", mo_n.x0, mo_n.y0, mo_p.x1, mo_p.y1)
        if prev_out is not None:
            d.rect("Metal1", prev_out.x0, row - r["M1_a"] // 2, p.x1, row + r["M1_a"] - r["M1_a"] // 2)
        else:
            first_pad = p
        prev_out = mo_n
        last_out = Box(mo_n.x0, mo_n.y0, mo_n.x1, mo_p.y1)
        x += stack_len + gap
    hb = (r["V1_a"] + 2 * r["V1_c1"]) // 2
    d.anchors = {"in": first_pad, "out": last_out, "row": row}
    if not pins:
        return d
    via(d, "Via1", first_pad.cx, row, bottom=False, top=False)
    xa = max(first_pad.cx, b.edge_m2 + (fr.m2_pitch + r["Mn_a"]) // 2)
    d.pin("Metal2", "A", m2_pin_box(d, xa, row, h=2 * hb))
    zx = last_out.cx
    via(d, "Via1", zx, row, bottom=False, top=False)
    xz = min(zx, d.width - b.edge_m2 - (fr.m2_pitch + r["Mn_a"] + 1) // 2)
    d.pin("Metal2", "Z", m2_pin_box(d, xz, row, h=2 * hb))
    return d


# the family: (stages, stack depth)
FAMILY = {"dly_1": (2, 1), "dly_2": (2, 2), "dly_3": (2, 4), "dly_4": (2, 6)}
for _n, (_s, _k) in FAMILY.items():
    register(CellSpec(_n, draw_dly, (Pin("A", "INPUT"), Pin("Z", "OUTPUT")) + SUPPLY_PINS,
                      function=f"asymmetric delay, {_s} stages, stack of {_k}: Z = A (rise slow, fall fast)",
                      logic=buffer("A", window=80.0), params={"stages": _s, "k": _k}))
