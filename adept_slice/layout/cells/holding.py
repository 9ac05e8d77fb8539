"""Output-holding cell `ohc` (the output-holding circuit of section 3, Power Gating Specific Cells, of "Physical
Design Methodology of Power Gating Circuits for Standard-Cell-Based Design"), always-on, placed inside a switch block.

    M1  sg13_lv_nmos  A -> H, gate SLEEP_B        pass device while awake
    M2  sg13_lv_pmos  A -> H, gate Z              with M1 a transmission gate for a rising A while Z is low
    M3  sg13_lv_pmos  VDD -> H, gate HB           keeper: long L, minimum (contacted) W
    I1  H -> HB inverter (drives M3), I2  HB -> Z output inverter; all on true VDD / VSS

H is the holding node. It is not the output: the pass devices stall about a threshold below VDD and the
keeper finishes the swing, so a bare H drives a load with a slow tail, and the receivers' input capacitance
near their threshold makes its delay depart from the NLDM table (the report measures both). I2 gives Z a
full-swing slope; Z also closes the M2 loop. In sleep (SLEEP_B = 0) a high H is held by M3; a low H follows
A through M2, and A has collapsed to 0 with VDDV. Next state: Z+ = A + NOT(SLEEP_B)·Z (an A that rises while
asleep sets Z through M2).

Placement: the PMOS bodies are on true VDD, so the cell sits in a switch block between the isolators and
shares the slices' lone-row VDD well (0.39-1.59 µm: the PMOS band is at the bottom of the row, the NMOS band
above it). Carrying its own isolation would add two 5-site isolators to the cell.

    P band (VDD well):   [A] M2 [H] M3 [VDDK] [VDD] I1 [HB]  |VSS|  [VDD] I2 [Z]     N+ well tap and VDD via stack left
    N band:              [A] M1 [H]           [VSS] I1 [HB]  |VSS|  [VSS] I2 [Z]
Gate contacts: M2 and M3 in the lower gap row, I1 and I2 in the upper one, M1 (SLEEP_B) above the N band.
The keeper's VDD node has its one contact (a diffusion break from I1). VDD reaches the P VDD nodes on a Metal2 bar from the strap; VSS comes down a Metal1 column between the strips;
Z returns to the M2 gate on a Metal2 bar (the Z pin), HB reaches I2 on Metal2.
"""
from __future__ import annotations

from adept_slice.layout.draw import (Box, Canvas, Drawing, bands, ceil_grid, cont_column, m2_pin_box, min_area_side, poly_contact, rails,
                    strip, substrate_tap, tap_height, via, via_stack)
from adept_slice.layout.rules import FrameError, frame, rules
from adept_slice.layout.cells.timing import holding
from adept_slice.layout.cells import SWITCH_BLOCK_CLASS, CellSpec, Pin, register
from adept_slice.layout.cells.header import strap, switch_frame


def _m1_span(w: int) -> tuple[int, int]:
    """y extent of the Metal1 over a contact column on diffusion 0..w."""
    m = cont_column(Canvas("probe", check_grid=False), 0, 0, w)
    return m.y0, m.y1


def _up(v: int) -> int:
    return v + (-v) % frame().grid


def draw_ohc(name: str, wn: int = 420, wp: int = 300, l: int = 130, lk: int = 1000,
             wno: int = 420, wpo: int = 580, own_strap: bool = True) -> Drawing:
    """wp: P strip width (M2, M3 at minimum contacted W, I1); wn: M1 and I1 N; wpo/wno: output inverter.
    own_strap=False: the holding stage of a larger cell, which brings VDD on Metal2 to the via at the stage's
    strap position (and sits between that cell's isolations, never beside a slice)."""
    r, fr, b, sf = rules(), frame(), bands(), switch_frame()
    t = tap_height()
    a = r["Cnt_a"]
    pad = a + 2 * r["M1_c1"]                            # Metal1 width of a contact landing
    pad_len = min_area_side("M1_d", pad)
    hb = (r["V1_a"] + 2 * r["V1_c1"]) // 2             # half Via1 landing
    bar = r["Mn_a"]                                     # Metal2 bars: minimum width, vias without landings
    clear = pad // 2 + r["M1_b"] + pad // 2             # gate-pad centre to strap centre
    end, mid = r["Cnt_c"] + a + r["Cnt_f"], 2 * r["Cnt_f"] + a
    end_c = r["Cnt_c"] + a // 2                          # end node: contact centre from the strip end
    if lk < l:
        raise FrameError(f"{name}: the keeper must not be shorter than the logic devices")

    # x plan: N+ well tap | via stack to the strap | P strip | VSS column | P output strip. ohc sits right
    # after the slices of its block: the tap keeps TGO_b from an hv slice's ThickGateOx at the left side
    tap_x0 = max(b.edge_activ, r["NW_e"] - sf.well_side, sf.after_slice if own_strap else 0)
    blob_x1 = fr.strap_x + hb
    ax0 = _up(blob_x1 + r["M1_b"] + pad // 2 - end_c)    # the A strap clears the tap blob
    if ax0 - (tap_x0 + t) < max(r["Act_b"], r["pSD_c"] + r["pSD_d1"]):
        raise FrameError(f"{name}: P strip too close to the well tap")
    ex_a = ceil_grid(max(0, clear - (end - end_c) - l // 2))          # M2 pad clear of the A strap
    ex_h = ceil_grid(max(0, 2 * (clear - l // 2) - mid))             # M2 (and M3) pads clear of the H strap
    ex_hb = ex_a                                                      # I1 pad clear of the HB strap
    ay0 = sf.well_y0 + r["NW_c"]
    if ay0 + max(wp, wpo) > sf.well_y1_lone - r["NW_c"]:
        raise FrameError(f"{name}: wp={wp}/wpo={wpo} nm do not fit the lone-row VDD well")

    # the gap rows: M2/M3 pads (row 1); I1/I2 pads (row 2), Metal2 bars on both; M1's pad above the N band
    row1 = _up(ay0 + max(_m1_span(wp)[1], _m1_span(wpo)[1]) + r["M1_b"] + pad_len // 2)
    row2 = _up(row1 + max(pad_len // 2 + r["M1_a"] // 2 + r["M1_b"], pad_len + r["M1_b"], bar + r["Mn_b"]))
    ny0 = _up(max(row2 + pad_len // 2 + r["M1_b"] - min(_m1_span(wn)[0], _m1_span(wno)[0]),
                  sf.well_y1_lone + r["NW_d"]))
    row3 = _up(ny0 + max(_m1_span(wn)[1], _m1_span(wno)[1]) + r["M1_b"] + pad_len // 2)
    if row3 + pad_len // 2 > fr.row_height - fr.rail_width // 2 - r["M1_e"]:
        raise FrameError(f"{name}: no room for the SLEEP_B contact under the VDDV rail (wn={wn}, wno={wno})")

    len_p1 = 2 * end + mid + ex_a + ex_h + l + lk                     # [A] M2 [H] M3 [VDDK]
    length_p = len_p1 + r["Act_b"] + 2 * end + l + ex_hb              # | [VDD] I1 [HB]
    vss_x0 = ax0 + length_p - end_c + pad // 2 + r["M1_b"]         # VSS column, clear of the HB strap
    vss_x1 = vss_x0 + pad
    p3x0 = _up(vss_x1 + r["M1_b"] + pad // 2 - end_c)                # output strip, VDD contact clear of it
    ex_z = ex_a                                                       # I2 pad clear of the Z strap
    right = p3x0 + 2 * end + l + ex_z
    sites = -(-(right + max(b.edge_activ, r["NW_c"] - sf.well_side)) // fr.site)
    d = Drawing(name, sites)
    rails(d, "VDDV", "VSS")
    substrate_tap(d)
    d.boundary()

    # the keeper's VDD node is its own (a diffusion break before I1), so that its one contact is the keeper's
    ps = strip(d, "sg13_lv_pmos", ax0, ay0, wp, [l, lk], [ex_a, ex_h, 0])
    pi = strip(d, "sg13_lv_pmos", ax0 + len_p1 + r["Act_b"], ay0, wp, [l], [0, ex_hb])
    a_p, h_p, _ = ps.node_m1
    vdd_p, hb_p = pi.node_m1
    g_m2, g_m3 = ps.gates
    g_i1 = pi.gates[0]
    p3 = strip(d, "sg13_lv_pmos", p3x0, ay0, wpo, [l], [0, ex_z])
    vdd3_p, z_p = p3.node_m1
    # N band: [A] M1 [H] under the P A/H contacts; [VSS] I1 [HB] under the P inverter; [VSS] I2 [Z] under P3
    h_cx = ps.nodes[1]
    ex_n1 = h_cx - (ax0 + end + ex_a + l + end - end_c)
    if ex_n1 < 0:
        raise FrameError(f"{name}: the N pass device does not line up under the P pass device")
    n1 = strip(d, "sg13_lv_nmos", ax0, ny0, wn, [l], [ex_a, ex_n1])
    n2x0 = g_i1.x0 - end
    if n2x0 - n1.activ.x1 < r["Act_b"]:
        raise FrameError(f"{name}: the two N strips are too close (lk={lk} nm too short)")
    n2 = strip(d, "sg13_lv_nmos", n2x0, ny0, wn, [l], [0, ex_hb])
    n3 = strip(d, "sg13_lv_nmos", p3x0, ny0, wno, [l], [0, ex_z])
    assert n1.nodes[1] == h_cx and n2.nodes[1] == pi.nodes[1] and n3.nodes[1] == p3.nodes[1]
    a_n, h_n = n1.node_m1
    vss_n, hb_n = n2.node_m1
    vss3_n, z_n = n3.node_m1

    # well, implant, well tap, VDD strap
    d.rect("NWell", -sf.well_side, sf.well_y0, d.width + sf.well_side, sf.well_y1_lone)
    top = max(ps.activ.y1, pi.activ.y1, p3.activ.y1) + max(r["pSD_c"], r["pSD_i"])
    d.rect("pSD", ps.activ.x0 - r["pSD_c"], -t // 2 - r["pSD_c1"], p3.activ.x1 + r["pSD_c"], top)
    th = max(wp, ceil_grid(r.area_nm2("Act_d") / t))
    ty0 = ps.activ.cy - th // 2
    ty0 -= ty0 % fr.grid
    if ty0 < sf.well_y0 + r["NW_e"]:
        raise FrameError(f"{name}: the well tap does not fit the VDD well")
    tap = d.rect("Activ", tap_x0, ty0, tap_x0 + t, ty0 + th)
    tm = cont_column(d, tap.cx, tap.y0, tap.y1)
    blob = d.rect("Metal1", tm.x0, tm.y0, blob_x1, tm.y1)
    vdd_y = blob.cy - blob.cy % fr.grid
    via_stack(d, fr.strap_x, vdd_y, top="Metal3" if own_strap else "Metal2")
    if own_strap:
        strap(d)
    # VDD: a Metal2 bar from the strap's via stack over the three P VDD nodes
    x_vdd = [ps.nodes[2], pi.nodes[0], p3.nodes[0]]
    for x in x_vdd:
        via(d, "Via1", x, vdd_y, bottom=False, top=False)
    d.rect("Metal2", fr.strap_x - hb, vdd_y - hb, x_vdd[-1] + hb, vdd_y + hb)
    d.rect("Metal1", vdd3_p.x0, min(vdd3_p.y0, vdd_y - hb), vdd3_p.x1, vdd3_p.y1)   # down to the bar's via
    # VSS: a Metal1 column between the strips from the rail to the N band; I2's VSS joins it in Metal1,
    # I1's on a Metal2 bar over the HB node
    ytop = max(vss_n.y1, vss3_n.y1)
    d.rect("Metal1", vss_x0, 0, vss_x1, ytop)
    d.rect("Metal1", vss_x0, vss3_n.y0, vss3_n.x1, vss3_n.y1)
    yv = vss_n.cy - vss_n.cy % fr.grid
    for x in (vss_n.cx, (vss_x0 + vss_x1) // 2):
        via(d, "Via1", x, yv, bottom=False, top=False)
    d.rect("Metal2", vss_n.cx - hb, yv - bar // 2, (vss_x0 + vss_x1) // 2 + hb, yv + bar - bar // 2)

    # gate columns: I1 and I2 through both bands, M2 and M3 up to row 1, M1 up to row 3
    for gp, gn in ((g_i1, n2.gates[0]), (p3.gates[0], n3.gates[0])):
        d.rect("GatPoly", gp.x0, gp.y1, gp.x1, gn.y0)
    for g in (g_m2, g_m3):
        d.rect("GatPoly", g.x0, g.y1 - 5, g.x1, row1)
    g_s = n1.gates[0]
    d.rect("GatPoly", g_s.x0, g_s.y1 - 5, g_s.x1, row3)
    gx = lambda g: g.cx - g.cx % fr.grid
    p_m2 = poly_contact(d, gx(g_m2), row1)
    p_m3 = poly_contact(d, gx(g_m3), row1)
    p_i1 = poly_contact(d, gx(g_i1), row2)
    p_i2 = poly_contact(d, gx(p3.gates[0]), row2)
    p_s = poly_contact(d, gx(g_s), row3)
    # straps across the gap: A, H, HB, Z
    for lo, hi in ((a_p, a_n), (h_p, h_n), (hb_p, hb_n), (z_p, z_n)):
        d.rect("Metal1", lo.x0, lo.y0, hi.x1, hi.y1)
    link = r["M1_a"]
    d.rect("Metal1", h_p.x0, row2 - link // 2, p_i1.x1, row2 + link - link // 2)      # H to I1
    d.rect("Metal1", p_m3.x0, row1 - link // 2, hb_p.x1, row1 + link - link // 2)     # HB to M3
    # HB to I2 on Metal2 (row 2, over the VSS column)
    x_hb = pi.nodes[1]
    for x in (x_hb, p_i2.cx):
        via(d, "Via1", x, row2, bottom=False, top=False)
    d.rect("Metal2", x_hb - hb, row2 - bar // 2, p_i2.cx + hb, row2 + bar - bar // 2)
    # Z: Metal2 bar on row 1 from the M2 gate to the Z strap: the output pin
    x_z = p3.nodes[1]
    for x in (p_m2.cx, x_z):
        via(d, "Via1", x, row1, bottom=False, top=False)
    zbar = d.pin("Metal2", "Z", Box(p_m2.cx - hb, row1 - bar // 2, x_z + hb, row1 + bar - bar // 2))
    if zbar.x1 > d.width - b.edge_m2:
        raise FrameError(f"{name}: the Z bar runs past the cell")
    # A on its N-band node; SLEEP_B on its pad
    ya = a_n.cy - a_n.cy % fr.grid
    a_x = ps.nodes[0]
    via(d, "Via1", a_x, ya, bottom=False, top=False)
    d.pin("Metal2", "A", m2_pin_box(d, max(a_x, b.edge_m2 + (fr.m2_pitch + r["Mn_a"]) // 2), ya, h=2 * hb))
    via(d, "Via1", p_s.cx, row3, bottom=False, top=False)
    d.pin("Metal2", "SLEEP_B", m2_pin_box(d, p_s.cx, row3, h=2 * hb))
    d.anchors = {"vdd_y": vdd_y, "a_x": a_x, "a_y": (row1 + row2) // 2 - ((row1 + row2) // 2) % fr.grid,
                 "row1": row1, "h_x": h_cx, "h_row": row2}
    return d


register(CellSpec("ohc", draw_ohc,
                  (Pin("A", "INPUT"), Pin("SLEEP_B", "INPUT"), Pin("Z", "OUTPUT", held=True), Pin("VDD", "INOUT", "POWER"),
                   Pin("VDDV", "INOUT", "POWER"), Pin("VSS", "INOUT", "GROUND")),
                  function="output-holding cell (always-on): Z+ = A + SLEEP_B'·Z", logic=holding("A", "SLEEP_B"),
                  isolated=True, klass=SWITCH_BLOCK_CLASS, well="VDD"))
