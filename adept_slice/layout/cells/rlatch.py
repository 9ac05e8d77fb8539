"""Retention data latch `rlat` (D, GATE, SLEEP_B -> Q): the function of the kit's sg13g2_dlhq_1 (transparent
while GATE = 1, holds while GATE = 0) with its state kept through a collapsed VDDV.

    core   latch core on VDDV (logic NWell on VDDV): M = GATE ? D : QF, QF = the retained Q
           TD  clocked inverter D -> N, enabled while GATE = 1:   P  VDD -GB- X1 -D- N      N  VSS -G- Y1 -D- N
           TQ  clocked inverter QF -> N, enabled while GATE = 0:  P  VDD -G- X2 -QF- N     N  VSS -GB- Y2 -QF- N
           IG  GATE -> GB inverter,  IN  N -> M output inverter
    stage  the output-holding stage of `ohc` on true VDD (VDD well): Q follows M while SLEEP_B = 1 and is kept
           while SLEEP_B = 0, whatever VDDV does
The core's state input is the retained Q, not a loop of its own, so on wake-up the core recomputes M from D,
GATE and the kept Q and agrees with it before SLEEP_B reconnects: no glitch. Control pin: SLEEP_B (low =
retain); it goes low before the switch opens and high after VDDV is back. Asleep with VDDV up,
Q+ = GATE·D + Q (the stage's PMOS pass device still lets a rising M through).

Why clocked inverters and not a static mux (AOI22 of GATE·D + GB·QF): when GATE falls with D = Q, GATE is
low before GB rises, and in that overlap the static gate's pull-up conducts with both its pull-down branches
off, so N pulses and M dips: a glitch that the stage would pass to Q and back into the core. In the
clocked-inverter core the overlap turns both clocked inverters' N sides off and leaves their P sides on only
where the data (D = QF) already drives N to its value: N keeps its level, no glitch. A hazard-free static
latch needs the consensus term (D·QF) too: two more devices and the same crossing of GATE and GB.

Layout (one logic slice, P band over N band, columns shared), two strips with a diffusion break:
    P:  [N] D [X1] GB [VDD] G  [X2] QF [N]   |   [GB] G [VDD] NI [M]
    N:  [N] D [Y1] G  [VSS] GB [Y2] QF [N]   |   [GB] G [VSS] NI [M]
The two clock columns carry G in one band and GB in the other (in any column order the clocked inverters'
P and N devices take opposite clocks): G crosses between them in GatPoly (the left column's N gate steps
over to the right column's P gate at mid-gap), GB in Metal1 (down the left column from its P-gate contact,
then along the lowest contact row over the right column's N-gate contact to the GB strap). Between the
clock columns the node is a supply, not a strap, so the gap there is free for the crossing.
N appears at both ends of the first strip: Metal2 jumpers in both bands join the ends, a Metal1 strap joins
the bands at the left end, and the N-band jumper runs on to the NI contact. Contact rows in the gap:
    top     D, GB (left clock column), G (right clock column), G (IG): the D and GATE pins; M's via
    middle  QF: the state row, reaching the core's left edge on Metal2
    bottom  GB (right clock column) with the GB link, NI
"""
from __future__ import annotations

from adept_slice.layout.cells import CellSpec, Pin, register
from adept_slice.layout.cells.celement import _Plan
from adept_slice.layout.cells.holding import draw_ohc
from adept_slice.layout.cells.retention import compose
from adept_slice.layout.cells.timing import retention_latch
from adept_slice.layout.draw import Box, Drawing, poly_contact, strip, via
from adept_slice.layout.rules import FrameError


def draw_core(name: str, wn: int = 420, wp: int = 600, l: int = 130) -> Drawing:
    """The latch core, a logic slice on VDDV. wn/wp: N and P widths of every device (the clocked inverters'
    stacks and both inverters); l: their length."""
    pl = _Plan(l)
    r, b = pl.r, pl.b
    ea, es = pl.end_strap(), pl.end_strap()
    # strip A: [N] D [X] clk [S] clk [X] QF [N]; strip B: [GB] IG [S] NI [M]
    extra_a = [ea, 0, 0, 0, 0]
    extra_b = [es, 0, es]
    contacted_a = [True, False, True, False, True]
    len_a = 2 * pl.end + 3 * pl.mid + sum(extra_a) + 4 * l
    len_b = 2 * pl.end + pl.mid + sum(extra_b) + 2 * l
    d, x0 = pl.cell(name, len_a + r["Act_b"] + len_b)
    xb = x0 + len_a + r["Act_b"]
    na = strip(d, "sg13_lv_nmos", x0, b.n_y0, wn, [l] * 4, extra_a, contacted_a)
    pa = strip(d, "sg13_lv_pmos", x0, b.p_y1 - wp, wp, [l] * 4, extra_a, contacted_a)
    nb = strip(d, "sg13_lv_nmos", xb, b.n_y0, wn, [l] * 2, extra_b)
    pb = strip(d, "sg13_lv_pmos", xb, b.p_y1 - wp, wp, [l] * 2, extra_b)
    # supplies: the node between the clock columns, and the inverters' middle node
    for m in (pa.node_m1[2], pb.node_m1[1]):
        pl.to_rail(d, m, up=True)
    for m in (na.node_m1[2], nb.node_m1[1]):
        pl.to_rail(d, m, up=False)
    # straight gate columns: D, QF, IG, NI
    pl.columns(d, [na.gates[0], na.gates[3]] + nb.gates, [pa.gates[0], pa.gates[3]] + pb.gates)
    # straps across the gap: N (left end of strip A), GB and M (ends of strip B)
    pl.strap(d, na.node_m1[0], pa.node_m1[0])
    pl.strap(d, nb.node_m1[0], pb.node_m1[0])
    pl.strap(d, nb.node_m1[2], pb.node_m1[2])
    y_lo, y_mid, y_hi = pl.rows(name, na.node_m1 + nb.node_m1, pa.node_m1 + pb.node_m1, 3)
    gx = lambda g: g.cx - g.cx % 5
    # clock columns: G in GatPoly from the left column's N gate over to the right column's P gate at mid-gap
    gl_n, gl_p = na.gates[1], pa.gates[1]            # left clock column: G (N band), GB (P band)
    gr_n, gr_p = na.gates[2], pa.gates[2]            # right clock column: GB (N band), G (P band)
    h = l // 2
    d.rect("GatPoly", gl_n.x0, gl_n.y1, gl_n.x1, y_mid + h)
    d.rect("GatPoly", gl_n.x0, y_mid - h, gr_p.x1, y_mid + l - h)
    d.rect("GatPoly", gr_p.x0, y_mid - h, gr_p.x1, gr_p.y0)
    d.rect("GatPoly", gl_p.x0, y_hi, gl_p.x1, gl_p.y0)  # GB (P band) down to its contact
    d.rect("GatPoly", gr_n.x0, gr_n.y1, gr_n.x1, y_lo)  # GB (N band) up to its contact
    pad_d = poly_contact(d, gx(na.gates[0]), y_hi)
    pad_gbp = poly_contact(d, gx(gl_p), y_hi)
    pad_g = poly_contact(d, gx(gr_p), y_hi)
    pad_gbn = poly_contact(d, gx(gr_n), y_lo)
    pad_qf = poly_contact(d, gx(na.gates[3]), y_mid)
    pad_ig = poly_contact(d, gx(nb.gates[0]), y_hi)
    pad_ni = poly_contact(d, gx(nb.gates[1]), y_lo)
    clear = pl.pad_len // 2 + pl.link // 2 + r["M1_b"]
    pp = r["Cnt_a"] // 2 + r["Cnt_d"]                  # half a gate contact's GatPoly pad
    if y_mid - y_lo < clear or (y_mid - h) - (y_lo + pp) < r["Gat_b"] or (y_hi - pp) - (y_mid + l - h) < r["Gat_b"]:
        raise FrameError(f"{name}: the gap is too small for the clock crossing")
    # GB: down the left clock column, along the bottom row over the right column's N contact to the GB strap
    k = pl.link // 2
    d.rect("Metal1", pad_gbp.cx - k, y_lo - k, pad_gbp.cx + pl.link - k, y_hi)
    pl.link_row(d, pad_gbp.cx - k, nb.node_m1[0].x1, y_lo)
    # N: Metal2 jumpers joining the strip's ends in both bands; the N-band one runs on to the NI contact
    pl.jumper(d, pa, 0, 4)
    yn = na.activ.cy - na.activ.cy % 5
    for x in (na.nodes[0], na.nodes[4]):
        via(d, "Via1", x, yn, bottom=False)
    xn = pad_ni.cx
    d.rect("Metal2", na.nodes[0] - pl.hb, yn - pl.hb, xn + pl.hb, yn + pl.hb)
    via(d, "Via1", xn, y_lo, bottom=False, top=False)
    d.rect("Metal2", xn - pl.hb, yn, xn + pl.hb, y_lo + pl.hb)
    # pins: D, GATE on the top row; the state row QF from the core's left edge to the TQ contact
    w_pin = pl.min_pin_width()
    pl.m2_pin(d, "D", [pad_d.cx], y_hi, x_end=pad_d.cx - pl.hb + w_pin)
    if pad_d.cx - pl.hb + w_pin + r["Mn_b"] > pad_g.cx - pl.hb:
        raise FrameError(f"{name}: D and GATE pins too close on their row")
    pl.m2_pin(d, "GATE", [pad_g.cx, pad_ig.cx], y_hi)
    via(d, "Via1", pad_qf.cx, y_mid, bottom=False, top=False)          # the retained Q to the TQ gate
    d.pin("Metal2", "QF", Box(b.edge_m2, y_mid - pl.sh // 2, pad_qf.cx + pl.hb, y_mid + pl.sh - pl.sh // 2))
    # M: a Via1 on its strap, on the top row (the cell wires it up and over to the stage)
    xm = nb.nodes[2]
    pl.m2_pin(d, "M", [xm], y_hi)
    d.anchors = {"z_x": xm, "z_row": y_hi, "fb_row": y_mid}
    return d


def draw_rlat(name: str, wn: int = 420, wp: int = 600, l: int = 130, wnh: int = 420, wph: int = 300,
              lk: int = 1000) -> Drawing:
    """wn/wp/l: the core's devices; wnh/wph/lk: the stage's pass/inverter widths and the keeper length."""
    core = draw_core(f"{name}_core", wn=wn, wp=wp, l=l)
    stage = draw_ohc(f"{name}_stage", wn=wnh, wp=wph, lk=lk, own_strap=False)
    return compose(name, stage, core, ("D", "GATE"), "Q")


register(CellSpec("rlat", draw_rlat,
                  (Pin("D", "INPUT"), Pin("GATE", "INPUT"), Pin("SLEEP_B", "INPUT"), Pin("Q", "OUTPUT", held=True),
                   Pin("VDD", "INOUT", "POWER"), Pin("VDDV", "INOUT", "POWER"), Pin("VSS", "INOUT", "GROUND")),
                  kit_equivalent="sg13g2_dlhq_1",
                  function="retention latch: Q+ = SLEEP_B·(GATE·D + GATE'·Q) + SLEEP_B'·(GATE·D + Q)",
                  logic=retention_latch("D", "GATE", "SLEEP_B", "Q"), well="both"))
