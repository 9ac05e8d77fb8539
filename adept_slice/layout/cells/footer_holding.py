"""Footer output-holding cell `ohc_f` (the footnote to section 3, Power Gating Specific Cells, of "Physical Design
Methodology of Power Gating Circuits for Standard-Cell-Based Design": "a pull-down NMOS instead of
M3, M1 and M2 exchanged"), always-on, for logic gated by footer slices (ftr_*) on a virtual ground VSSV.

    M1  sg13_lv_pmos  A -> H, gate SLEEP            pass device while awake (SLEEP = 0)
    M2  sg13_lv_nmos  A -> H, gate Z                with M1 a transmission gate for a falling A while Z is high
    M3  sg13_lv_nmos  H -> VSS, gate HB             keeper: long L, minimum (contacted) W
    I1  H -> HB inverter (drives M3), I2  HB -> Z output inverter; all on VDD / true VSS

The dual of ohc. Footer-gated logic loses its low outputs in sleep (VSSV floats up towards VDD) and keeps its
high ones (its pull-up networks still reach VDD). Asleep (SLEEP = 1) M1 is off: a low H is kept by M3 while A
drifts up; a high H follows A through M2 (gate Z = 1), and A, held by a pull-up, stays high. Next state:
Z+ = A · (NOT(SLEEP) + Z) (a falling A while asleep still clears Z through M2). Control: SLEEP, high = hold:
the complement of the footers' SLEEP_B, as ohc's SLEEP_B is the complement of the headers' SLEEP; it goes
high before the footers open (SLEEP_B low) and low after VSSV is back.

Placement: a footer-gated row (ftr_* slices): top rail true VDD, bottom rail VSSV (passes through; no device
touches it and no P+ tap sits under it, only the kit cells' rail-tap implant band, so that their pSD stays whole), true VSS on the footers' Metal3 strap (footer.vss_strap), which a
Via1/Via2 stack reaches together with the cell's own P+ substrate tap. The NWell is the row's logic well on VDD
(as the footers'), so the cell abuts kit cells directly: no isolation. As the footers, it serves rows whose
cells carry no substrate tap on VSSV (README, "Footers and the substrate").

    P band:  [A] SLEEP [H]                   [VDD] H [HB]       [VDD] HB [Z]        (M1 | I1 | I2)
    N band:  [A] Z [H] HB(long) [VSS]        [VSS] H [HB]       [VSS] HB [Z]        (M2 M3 | I1 | I2)
Gate contacts: M2 and M3 in the lower gap row (r1), I1 and I2 in the upper one (r2), M1 above the P band.
A, H, HB and Z cross the gap on Metal1 straps; H reaches I1 and HB reaches M3 and I2 on Metal1 in their rows;
Z returns to M2's gate on a Metal2 bar in r1 (the Z pin); true VSS runs on a Metal2 bar over the N band from the
strap's via stack to the three NMOS sources.
"""
from __future__ import annotations

from adept_slice.layout.cells import CellSpec, Pin, register
from adept_slice.layout.cells.footer import vss_strap
from adept_slice.layout.cells.timing import Logic
from adept_slice.layout.draw import (Box, Drawing, bands, ceil_grid, cont_column, logic_well, m2_pin_box,
                                     min_area_side, nwell_tap, pmos_implant_band, poly_contact, rails, strip,
                                     tap_height, via, via_stack)
from adept_slice.layout.rules import FrameError, frame, rules

OHC_F_PINS = (Pin("A", "INPUT"), Pin("SLEEP", "INPUT"), Pin("Z", "OUTPUT", held=True), Pin("VDD", "INOUT", "POWER"),
              Pin("VSS", "INOUT", "GROUND"), Pin("VSSV", "INOUT", "GROUND"))


def footer_holding(data: str = "A", sleep: str = "SLEEP") -> Logic:
    """Z follows `data` while `sleep` is 0; asleep, a low Z is kept and a falling `data` still clears Z
    (through the NMOS pass device): Z+ = data & (!sleep | Z)."""
    def nxt(v, z):
        return 0 if not v[data] else (1 if not v[sleep] else z)
    rows = ["0 ? : ? : 0;", "1 0 : ? : 1;", "1 1 : ? : -;"]
    lib = "L - : - : L, H L : - : H, H H : - : N"
    return Logic((data, sleep), "Z", nxt, lib, rows, prefer=((sleep, 0),), conditional=True, window=100.0)


def _up(v: int) -> int:
    return v + (-v) % frame().grid


def draw_ohc_f(name: str, wp1: int = 580, wk: int = 300, lk: int = 1000, wpi: int = 580, wni: int = 420,
               l: int = 130) -> Drawing:
    """wp1: M1 (P pass); wk: M2 and M3 (the N strip of the pass device and keeper); lk: M3's length;
    wpi/wni: both inverters."""
    r, fr, b = rules(), frame(), bands()
    t = tap_height()
    a = r["Cnt_a"]
    pad = a + 2 * r["M1_c1"]
    pad_len = min_area_side("M1_d", pad)
    hb = (r["V1_a"] + 2 * r["V1_c1"]) // 2
    bar = r["Mn_a"]
    end, mid = r["Cnt_c"] + a + r["Cnt_f"], 2 * r["Cnt_f"] + a
    end_c = r["Cnt_c"] + a // 2
    clear = pad // 2 + r["M1_b"] + pad // 2 - l // 2                   # strap centre to a pad's gate centre
    ex_end = ceil_grid(max(0, clear + a // 2 + r["Cnt_c"] - end))      # an end node's strap clear of the pad
    ex_in = ceil_grid(max(0, 2 * clear - mid))                         # an inner node's strap between two pads
    if lk < l:
        raise FrameError(f"{name}: the keeper must not be shorter than the logic devices")

    # x plan: P+ substrate tap (true VSS) under the strap | strip A (M1 / M2 M3) | strip B (I1) | strip C (I2)
    psd_x0 = r["pSD_c"]
    tap_x0 = max(b.edge_activ, psd_x0 + b.edge_activ)
    ax0 = tap_x0 + t + max(r["Act_b"], r["pSD_c1"] + r["pSD_d"])
    ny0 = b.n_y0
    py0 = b.p_y0
    # strip A, N: [A] Z [H] HB [VSS]; P: [A] SLEEP [H] with its H contact over the N one
    exa = [ex_end, ex_in, 0]
    len_na = 2 * end + mid + sum(exa) + l + lk
    bx0 = ax0 + len_na + r["Act_b"]
    len_b = 2 * end + l + ex_end                                       # [VSS/VDD] H [HB]
    cx0 = bx0 + len_b + r["Act_b"]
    len_c = 2 * end + l + ex_end                                       # [VSS/VDD] HB [Z]
    right = cx0 + len_c
    sites = -(-(right + b.edge_activ) // fr.site)
    d = Drawing(name, sites)
    rails(d, "VDD", "VSSV")
    # the kit cells' rail-tap implant band under VSSV, without the tap: pSD only, no Activ (no tie to VSSV).
    # Without it a kit cell between two of these keeps a rail-tap pSD piece of its own width (pSD.k) and
    # offset rows leave notches in the band (pSD.b)
    hp = t // 2 + r["pSD_c1"]
    d.rect("pSD", 0, -hp, d.width, hp)
    nwell_tap(d)
    logic_well(d)
    pmos_implant_band(d)
    d.boundary()

    na = strip(d, "sg13_lv_nmos", ax0, ny0, wk, [l, lk], exa)
    h_cx = na.nodes[1]
    ex_ph = h_cx - (ax0 + end + ex_end + l + end - end_c)
    if ex_ph < 0:
        raise FrameError(f"{name}: the P pass device does not line up over the N one")
    pa = strip(d, "sg13_lv_pmos", ax0, py0, wp1, [l], [ex_end, ex_ph])
    assert pa.nodes[1] == h_cx and pa.nodes[0] == na.nodes[0]
    nb = strip(d, "sg13_lv_nmos", bx0, ny0, wni, [l], [0, ex_end])
    pb = strip(d, "sg13_lv_pmos", bx0, py0, wpi, [l], [0, ex_end])
    nc = strip(d, "sg13_lv_nmos", cx0, ny0, wni, [l], [0, ex_end])
    pc = strip(d, "sg13_lv_pmos", cx0, py0, wpi, [l], [0, ex_end])
    a_n, h_n, vss_a = na.node_m1
    a_p, h_p = pa.node_m1
    vss_b, hb_n = nb.node_m1
    vdd_b, hb_p = pb.node_m1
    vss_c, z_n = nc.node_m1
    vdd_c, z_p = pc.node_m1
    g_m2, g_m3 = na.gates
    g_m1 = pa.gates[0]

    # true VSS: P+ tap beside strip A, a blob to the via stack under the strap, a Metal2 bar to the N sources
    th = max(wk, ceil_grid(r.area_nm2("Act_d") / t))
    # its pSD keeps pSD_b from the rail taps' pSD of the kit cells beside it and in the flipped row below
    ty0 = max(ny0, _up(t // 2 + r["pSD_c1"] + r["pSD_b"] + r["pSD_c1"]))
    tap = d.rect("Activ", tap_x0, ty0, tap_x0 + t, ty0 + th)
    psd = d.box("pSD", tap.grow(r["pSD_c1"]))
    short = min_area_side("pSD_k", psd.w) - psd.h
    if short > 0:
        d.rect("pSD", psd.x0, psd.y0, psd.x1, psd.y1 + short)
    tm = cont_column(d, tap.cx, tap.y0, tap.y1)
    yv = _up(max(m.y0 for m in (vss_a, vss_b, vss_c)) + hb)
    if yv + hb > min(m.y1 for m in (vss_a, vss_b, vss_c)):
        raise FrameError(f"{name}: the VSS vias do not land on the N sources")
    blob = d.rect("Metal1", min(tm.x0, fr.strap_x - hb), min(tm.y0, yv - hb), max(tm.x1, fr.strap_x + hb),
                  max(tm.y1, yv + hb))
    via_stack(d, fr.strap_x, yv, top="Metal3")
    vss_strap(d)
    for m in (vss_a, vss_b, vss_c):
        via(d, "Via1", m.cx, yv, bottom=False, top=False)
    d.rect("Metal2", fr.strap_x - hb, yv - hb, vss_c.cx + hb, yv + hb)
    # VDD: the P inverter sources up to the rail
    for m in (vdd_b, vdd_c):
        d.rect("Metal1", m.x0, m.y0, m.x1, d.height)

    # gap rows: r1 (M2, M3 pads) above the N band, r2 (I1, I2 pads) under the P band; M1's pad above the P band
    n_top = max(m.y1 for m in (na.node_m1 + nb.node_m1 + nc.node_m1))
    p_bot = min(m.y0 for m in (pa.node_m1 + pb.node_m1 + pc.node_m1))
    r1 = _up(n_top + r["M1_b"] + pad_len // 2)
    r2 = _up(r1 + max(pad_len + r["M1_b"], bar + r["Mn_b"]))
    if r2 + pad_len - pad_len // 2 + r["M1_b"] > p_bot:
        raise FrameError(f"{name}: the gap between the bands is too small for two contact rows")
    p_top = max(m.y1 for m in (pa.node_m1 + pb.node_m1 + pc.node_m1))
    r3 = _up(max(p_top + r["M1_b"] + pad_len // 2, pa.activ.y1 + r["Cnt_e"] + a // 2))
    if r3 + pad_len - pad_len // 2 > fr.row_height - fr.rail_width // 2 - r["M1_e"]:
        raise FrameError(f"{name}: no room for the SLEEP contact under the VDD rail")
    gx = lambda g: g.cx - g.cx % fr.grid
    # gate columns: I1 and I2 through both bands; M2 and M3 up to r1; M1 up to r3
    for gp, gn in ((pb.gates[0], nb.gates[0]), (pc.gates[0], nc.gates[0])):
        d.rect("GatPoly", gn.x0, gn.y1 - 5, gn.x1, gp.y0 + 5)
    for g in (g_m2, g_m3):
        d.rect("GatPoly", g.x0, g.y1 - 5, g.x1, r1)
    d.rect("GatPoly", g_m1.x0, g_m1.y1 - 5, g_m1.x1, r3)
    if g_m1.y0 - (r1 + a // 2 + r["Cnt_d"]) < r["Gat_b"]:
        raise FrameError(f"{name}: M2's gate pad comes too close to M1's gate")
    p_m2 = poly_contact(d, gx(g_m2), r1)
    p_m3 = poly_contact(d, gx(g_m3), r1)
    p_i1 = poly_contact(d, gx(nb.gates[0]), r2)
    p_i2 = poly_contact(d, gx(nc.gates[0]), r2)
    p_m1 = poly_contact(d, gx(g_m1), r3)
    # straps across the gap: A, H, HB, Z
    for lo, hi in ((a_n, a_p), (h_n, h_p), (hb_n, hb_p), (z_n, z_p)):
        d.rect("Metal1", lo.x0, lo.y0, hi.x1, hi.y1)
    link = r["M1_a"]
    row = lambda x0, x1, y: d.rect("Metal1", x0, y - link // 2, x1, y + link - link // 2)
    row(h_n.x0, p_i1.x1, r2)                  # H to I1
    row(p_m3.x0, hb_n.x1, r1)                 # HB to M3
    row(hb_n.x0, p_i2.x1, r2)                 # HB to I2
    # Z: Metal2 bar on r1 from M2's gate to the Z strap: the output pin
    for x in (p_m2.cx, z_n.cx):
        via(d, "Via1", x, r1, bottom=False, top=False)
    zbar = d.pin("Metal2", "Z", Box(p_m2.cx - hb, r1 - bar // 2, z_n.cx + hb, r1 + bar - bar // 2))
    if zbar.x1 > d.width - b.edge_m2:
        raise FrameError(f"{name}: the Z bar runs past the cell")
    # A on its P-band node, SLEEP on M1's pad
    ya = _up(a_p.cy)
    via(d, "Via1", a_p.cx, ya, bottom=False, top=False)
    w_pin = fr.m2_pitch + r["Mn_a"]
    apin = d.pin("Metal2", "A", m2_pin_box(d, max(a_p.cx, b.edge_m2 + w_pin // 2), ya, h=2 * hb))
    via(d, "Via1", p_m1.cx, r3, bottom=False, top=False)
    spin = d.pin("Metal2", "SLEEP", m2_pin_box(d, p_m1.cx, r3, h=2 * hb))
    if spin.y0 - apin.y1 < r["Mn_b"] and spin.x0 < apin.x1:
        raise FrameError(f"{name}: the A and SLEEP pins collide")
    d.anchors = {"r1": r1, "r2": r2, "r3": r3, "vss_y": yv}
    return d


register(CellSpec("ohc_f", draw_ohc_f, OHC_F_PINS,
                  function="footer output-holding cell (always-on, VDD / true VSS; VSSV passes): "
                           "Z+ = A·(SLEEP' + Z)",
                  logic=footer_holding("A", "SLEEP"), well="VDDV"))
