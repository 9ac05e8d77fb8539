"""Sleep-sequencer stage `seq` (REQ -> SLEEP, ACK), always-on, placed inside a switch block with its group.

    I1  SLEEP = NOT REQ            MP1 / MN1: drives the group's header gates (header SLEEP: high = off)
    G1  SB = NAND(REQ, VDDV)       MP2, MP3 parallel on VDD; MN3 (REQ) at VSS in series with MN2 (VDDV, long L)
    I2  ACK = NOT SB               MP4 / MN4
All on true VDD (PMOS bodies in the switch's VDD well) and VSS. VDDV is the cell's own top rail: the group's
virtual supply, which the cell senses where it sits. ACK = REQ AND (VDDV above G1's switching point).

Why sensing VDDV and not a matched delay: the time VDDV takes to come up is set by the group's switch
resistance and the capacitance and current of whatever logic hangs on the rail, which the cell cannot know
(a slice count, a block, a load that changes with the design); a delay long enough for the worst load wastes
the wake-up of every other one, a shorter one acknowledges a rail that is not up. The sensing stage
acknowledges when this rail is up, whatever the load (reports/sequencer.md measures the rail at the
acknowledge over loads and slice counts, and a stage with its sense removed acknowledging early).
The REQ input in G1's stack keeps the sense stage off while asleep: VDDV then hangs at a mid level for
microseconds (reports/block_fifo4.md: 0.83 V after 60 µs) and an inverter on it would conduct all that time;
with REQ = 0 MN3 is off and SB sits at VDD through MP2. MN2's long channel moves the switching point up
and slows the acknowledge a little (a margin after the crossing).

Sleep: ACK falls with REQ (an AND, not a C-element), so a chain turns all its groups off within a few gate
delays. Turning a switch off draws no current from VDD into the rail, so there is no inrush to spread; what
does flow is the gate charge of every header, and the report measures VDD's peak current and the droop on
an always-on neighbour for it against the wake-up. A C-element that waited for VDDV to fall would wait for
the rail's leakage decay (tens of µs) before the next group could go off, for nothing.

Layout (lone switch row, as ohc: VDD well 0.39-1.59 µm with the PMOS band, NMOS band above it):
    P band:  [SLEEP] REQ [VDD ......] REQ [SB] VDDV [VDD .......] SB [ACK]            one strip, W = wp
    N band:  [SLEEP] REQ [VSS] | [VSS] REQ [X] VDDV(long) [SB] | [VSS] SB [ACK]      three strips
The long VDD nodes span the diffusion breaks below them. Gate contacts: REQ (both columns) and VDDV above the
N band (VDDV's on a Metal1 stub up to the rail, REQ joined on Metal2: the pin); SB in the gap, on the Metal1
line that joins the P and N SB nodes. VDD: N+ well tap and via stack to the strap at the left, a Metal1 bar
under the P strip to the P VDD nodes. VSS: the N VSS nodes on Metal1/Metal2 to a Metal2 drop onto the rail.
SLEEP is a Metal2 pin at the headers' SLEEP height at the cell's left, so that a switch block's SLEEP bar
(verify/switchblock.py) reaches it when the cell sits after the slices; ACK is a Metal2 pin at the right.
"""
from __future__ import annotations

from adept_slice.layout.cells import SWITCH_BLOCK_CLASS, CellSpec, Pin, register
from adept_slice.layout.cells.header import strap, switch_frame
from adept_slice.layout.cells.timing import Aux, Logic
from adept_slice.layout.draw import (Box, Drawing, bands, ceil_grid, cont_column, m2_pin_box, min_area_side,
                                     poly_contact, rails, strip, substrate_tap, tap_height, via, via_stack)
from adept_slice.layout.rules import FrameError, frame, rules

SEQ_PINS = (Pin("REQ", "INPUT"), Pin("SLEEP", "OUTPUT", held=True), Pin("ACK", "OUTPUT", held=True), Pin("VDD", "INOUT", "POWER"),
            Pin("VDDV", "INOUT", "POWER"), Pin("VSS", "INOUT", "GROUND"))
SLEEP_PIN_Y = (1510, 1930)      # the header slices' SLEEP pin band (hdr_lv_*), checked in the tests


def sequencer_logic() -> Logic:
    """With its rail up (the benches tie VDDV to VDD): ACK = REQ, SLEEP = !REQ; no state."""
    return Logic(("REQ",), "ACK", lambda v, z: v["REQ"], "H : - : H, L : - : L", ["1 : ? : 1;", "0 : ? : 0;"],
                 aux=(Aux("SLEEP", lambda v, z: 1 - v["REQ"], "!REQ", "~REQ"),), cap_switching=("REQ",))


def _up(v: int) -> int:
    return v + (-v) % frame().grid


def draw_seq(name: str, wp: int = 580, wn1: int = 960, wn: int = 420, l: int = 130, l_sense: int = 1130) -> Drawing:
    """wp: the P strip; wn1: the SLEEP driver's NMOS; wn: the NAND and ACK NMOS; l_sense: MN2's length."""
    r, fr, b, sf = rules(), frame(), bands(), switch_frame()
    t = tap_height()
    a = r["Cnt_a"]
    pad = a + 2 * r["M1_c1"]
    pad_len = min_area_side("M1_d", pad)
    hb = (r["V1_a"] + 2 * r["V1_c1"]) // 2
    bar = r["Mn_a"]
    end, mid = r["Cnt_c"] + a + r["Cnt_f"], 2 * r["Cnt_f"] + a
    end_c = r["Cnt_c"] + a // 2
    if (l_sense - l) % (2 * fr.grid):
        raise FrameError(f"{name}: l_sense - l must be a multiple of {2 * fr.grid} nm (centred columns)")
    dl = (l_sense - l) // 2
    clear = pad // 2 + r["M1_b"] + pad // 2 - l // 2                   # strap centre to a gap pad's gate centre
    ex_ack = ceil_grid(max(0, clear + a // 2 + r["Cnt_c"] - end))      # ACK strap clear of the SB pad
    brk = 2 * end + r["Act_b"] - mid                                    # a node spanning a diffusion break
    e_sb = 0                                                            # NB's SB end node
    ex = [0, brk, dl, brk + e_sb + 2 * dl, ex_ack]                      # P node extras

    # y plan
    ay0 = sf.well_y0 + r["NW_c"]
    if ay0 + wp > sf.well_y1_lone - r["NW_c"]:
        raise FrameError(f"{name}: wp={wp} nm does not fit the lone-row VDD well")
    ny0 = _up(sf.well_y1_lone + r["NW_d"])
    row_top = fr.row_height - fr.rail_width // 2 - r["M1_e"] - pad_len + pad_len // 2
    row_top -= row_top % fr.grid
    if ny0 + max(wn1, wn) + r["Cnt_e"] > row_top - a // 2:
        raise FrameError(f"{name}: wn1={wn1} nm leaves no room for the gate contacts above the N band")

    # x plan: N+ well tap | via stack to the strap | P strip (and the N strips under it). seq sits right after
    # the slices of its row: the tap keeps TGO_b from an hv slice's ThickGateOx at the left side
    tap_x0 = max(b.edge_activ, r["NW_e"] - sf.well_side, sf.after_slice)
    blob_x1 = fr.strap_x + hb
    ax0 = _up(blob_x1 + r["M1_b"] + pad // 2 - end_c)
    if ax0 - (tap_x0 + t) < max(r["Act_b"], r["pSD_c"] + r["pSD_d1"]):
        raise FrameError(f"{name}: P strip too close to the well tap")
    length_p = 2 * end + 3 * mid + sum(ex) + 4 * l
    right = ax0 + length_p
    sites = -(-(right + max(b.edge_activ, r["NW_c"] - sf.well_side)) // fr.site)
    d = Drawing(name, sites)
    rails(d, "VDDV", "VSS")
    substrate_tap(d)
    d.boundary()

    ps = strip(d, "sg13_lv_pmos", ax0, ay0, wp, [l] * 4, ex)
    c1, c2, c3, c4 = ps.gates
    sleep_p, vdd1_p, sb_p, vdd3_p, ack_p = ps.node_m1
    na = strip(d, "sg13_lv_nmos", ax0, ny0, wn1, [l], [0, 0])
    nb_x = c2.x0 - end
    nb = strip(d, "sg13_lv_nmos", nb_x, ny0, wn, [l, l_sense], [0, ex[2] - dl, e_sb], [True, False, True])
    nc_x = c4.x0 - end
    nc = strip(d, "sg13_lv_nmos", nc_x, ny0, wn, [l], [0, ex_ack])
    assert na.gates[0].x0 == c1.x0 and nb.gates[0].x0 == c2.x0 and nc.gates[0].x0 == c4.x0
    assert nb.gates[1].cx == c3.cx, (nb.gates[1], c3)
    for lo, hi in ((na.activ, nb.activ), (nb.activ, nc.activ)):
        if hi.x0 - lo.x1 < r["Act_b"]:
            raise FrameError(f"{name}: N strips {hi.x0 - lo.x1} nm apart")
    sleep_n, vss_a = na.node_m1
    vss_b, _, sb_n = nb.node_m1
    vss_c, ack_n = nc.node_m1

    # VDD well, implant, N+ well tap, via stack, VDD bar under the P strip
    d.rect("NWell", -sf.well_side, sf.well_y0, d.width + sf.well_side, sf.well_y1_lone)
    psd_top = ps.activ.y1 + max(r["pSD_c"], r["pSD_i"])
    d.rect("pSD", ps.activ.x0 - r["pSD_c"], -t // 2 - r["pSD_c1"], ps.activ.x1 + r["pSD_c"], psd_top)
    if ny0 - psd_top < max(r["pSD_d"], r["pSD_j"]):
        raise FrameError(f"{name}: the N band is too close to the P implant")
    th = max(wp, ceil_grid(r.area_nm2("Act_d") / t))
    ty0 = ps.activ.cy - th // 2
    ty0 -= ty0 % fr.grid
    if ty0 < sf.well_y0 + r["NW_e"]:
        raise FrameError(f"{name}: the well tap does not fit the VDD well")
    tap = d.rect("Activ", tap_x0, ty0, tap_x0 + t, ty0 + th)
    tm = cont_column(d, tap.cx, tap.y0, tap.y1)
    blob = d.rect("Metal1", tm.x0, tm.y0, blob_x1, tm.y1)
    vdd_y = blob.cy - blob.cy % fr.grid
    via_stack(d, fr.strap_x, vdd_y, top="Metal3")
    strap(d)
    bar_y0 = fr.rail_width // 2 + r["M1_e"]
    bar_y1 = bar_y0 + r["M1_a"]
    if min(m.y0 for m in ps.node_m1) - bar_y1 < r["M1_b"]:
        raise FrameError(f"{name}: no room for the VDD bar under the P strip")
    d.rect("Metal1", tm.x0, bar_y0, vdd3_p.x1, bar_y1)
    d.rect("Metal1", tm.x0, bar_y0, tm.x1, tm.y1)
    for m in (vdd1_p, vdd3_p):
        d.rect("Metal1", m.x0, bar_y0, m.x1, m.y1)

    # gap row: the SB pad (c4) on the line joining the P and N SB nodes
    p_top = max(m.y1 for m in ps.node_m1)
    n_bot = min(m.y0 for m in (sleep_n, vss_a, vss_b, sb_n, vss_c, ack_n))
    y_sb = _up(p_top + r["M1_b"] + pad_len // 2)
    if y_sb + pad_len - pad_len // 2 + r["M1_b"] > n_bot:
        raise FrameError(f"{name}: the gap between the bands is too small for the SB contact row")
    gx = lambda g: g.cx - g.cx % fr.grid
    d.rect("GatPoly", c4.x0, c4.y1 - 5, c4.x1, nc.gates[0].y0 + 5)
    p_sb = poly_contact(d, gx(c4), y_sb)
    link = r["M1_a"]
    ly0, ly1 = y_sb - link // 2, y_sb + link - link // 2
    d.rect("Metal1", sb_p.x0, sb_p.y0, sb_p.x1, ly1)                  # P SB node up to the line
    d.rect("Metal1", sb_n.x0, ly0, sb_n.x1, sb_n.y1)                  # N SB node down to it
    d.rect("Metal1", sb_p.x0, ly0, p_sb.x1, ly1)                      # the line, to the SB pad
    # SLEEP and ACK straps across the gap
    d.rect("Metal1", sleep_p.x0, sleep_p.y0, sleep_n.x1, sleep_n.y1)
    d.rect("Metal1", ack_p.x0, ack_p.y0, ack_n.x1, ack_n.y1)

    # gate columns: REQ (c1, c2) and VDDV (c3) from the P band through the N band to pads above it
    for cp, cn in ((c1, na.gates[0]), (c2, nb.gates[0]), (c3, nb.gates[1])):
        d.rect("GatPoly", cp.x0, cp.y1 - 5, cp.x1, cn.y0 + 5)
    for g in (na.gates[0], nb.gates[0], nb.gates[1]):
        x0 = g.cx - l // 2
        d.rect("GatPoly", x0, g.y1 - 5, x0 + l, row_top)
    p_r1 = poly_contact(d, gx(c1), row_top)
    p_r2 = poly_contact(d, gx(c2), row_top)
    # the VDDV gate: pad and a Metal1 stub up to the rail
    p_v = poly_contact(d, gx(c3), row_top)
    d.rect("Metal1", p_v.x0, p_v.y0, p_v.x1, d.height)
    # REQ: the two pads joined on Metal2, the pin
    for p in (p_r1, p_r2):
        via(d, "Via1", p.cx, row_top, bottom=False, top=False)
    d.pin("Metal2", "REQ", Box(p_r1.cx - hb, row_top - bar // 2, p_r2.cx + hb, row_top + bar - bar // 2))

    # VSS: NA's and NB's VSS nodes bridged in Metal1 over the break, NC's joined on Metal2, a Metal2 drop to
    # the rail from the bridge
    if vss_a.y0 > vss_b.y1 - r["M1_a"]:
        raise FrameError(f"{name}: the VSS nodes of the N strips do not overlap")
    brdg = d.rect("Metal1", vss_a.x0, vss_b.y0, vss_b.x1, vss_b.y1)
    yv = (max(brdg.y0, vss_c.y0) + min(brdg.y1, vss_c.y1)) // 2
    yv -= yv % fr.grid
    if min(brdg.y1, vss_c.y1) - max(brdg.y0, vss_c.y0) < r["V1_a"] + 2 * r["V1_c1"]:
        raise FrameError(f"{name}: the VSS vias do not land on the N VSS nodes")
    xd = (vss_a.x1 + vss_b.x0) // 2
    xd -= xd % fr.grid
    for x in (xd, vss_c.cx):
        via(d, "Via1", x, yv, bottom=False, top=False)
    d.rect("Metal2", xd - bar // 2, yv - hb, vss_c.cx + hb, yv + hb)
    via(d, "Via1", xd, 0, bottom=False)
    d.rect("Metal2", xd - bar // 2, -hb, xd + bar - bar // 2, yv + hb)

    # SLEEP: a Metal2 pin at the headers' SLEEP height, from over the strap to the SLEEP strap
    ys = (SLEEP_PIN_Y[0] + SLEEP_PIN_Y[1]) // 2
    if not (sleep_p.y0 <= ys - hb and ys + hb <= sleep_n.y1):
        raise FrameError(f"{name}: the SLEEP via misses the SLEEP strap")
    via(d, "Via1", sleep_p.cx, ys, bottom=False, top=False)
    d.pin("Metal2", "SLEEP", Box(455, SLEEP_PIN_Y[0], max(1075, sleep_p.cx + hb), SLEEP_PIN_Y[1]))
    # ACK: on its strap in the gap, at the cell's right
    ya = y_sb
    via(d, "Via1", ack_p.cx, ya, bottom=False, top=False)
    w_pin = fr.m2_pitch + r["Mn_a"]
    x1 = min(d.width - b.edge_m2, ack_p.cx + hb)
    ack = d.pin("Metal2", "ACK", Box(x1 - w_pin, ya - bar, x1, ya + bar))
    if ack.x0 - (xd + bar) < r["Mn_b"] or ack.x1 < ack_p.cx + hb - 5:
        raise FrameError(f"{name}: the ACK pin does not fit")
    d.anchors = {"y_sb": y_sb, "row_top": row_top, "vss_y": yv}
    return d


register(CellSpec("seq", draw_seq, SEQ_PINS, klass=SWITCH_BLOCK_CLASS,
                  function="sleep-sequencer stage (always-on, senses its own VDDV rail): SLEEP = !REQ, "
                           "ACK = REQ & (VDDV up)",
                  logic=sequencer_logic(), isolated=True, well="VDD"))
