"""Footer switch slices: the mirror of the headers, on the ground side.

A footer slice is an NMOS current switch: source and body on true VSS, drain on VSSV (the virtual ground
of the gated logic), gate on SLEEP_B (low = off, asleep; the polarity of ohc's SLEEP_B). Rails: VSSV at the
bottom (the gated cells' VSS pin), true VDD at the top (the gated cells' VDD pin). True VSS is a Metal3 strap
over the full cell height at the frame's strap position (as the headers' true VDD), reached through a
Via1/Via2 stack; it never touches a Metal1 rail.

Why a strap and not the bottom rail: the bottom Metal1 rail is the row's shared followpin, and in a gated
row it carries VSSV; true VSS must reach the switch from the power grid above without touching it, which is
what the headers' strap does for VDD (same position, same width: a grid drawn for one serves the other).

Wells: the slice carries the frame's logic NWell on VDD (with its N+ tap under the VDD rail), the net of
every kit cell's well in a footer-gated row, so the slice abuts kit cells directly: there is no different-net
well spacing and no isolator. What a footer cannot get rid of is the substrate: its NMOS body is the common
p-substrate, tied here to true VSS by a P+ tap beside the device (no P+ tap under the VSSV rail). Every kit
cell ties the substrate to its VSS pin with a P+ tap under the rail, so a kit cell on VSSV shorts VSSV to VSS
through the substrate (measured: reports/switch.md, "Footer isolation"); the footer gates only cells that
carry no substrate tap on VSSV.

Device band: N+ Activ from the VSSV rail's wide-metal spacing up to NW_d (NW_d1 for hv) below the logic well.
Drains run down to the VSSV rail; sources are joined by a Metal1 bar above the device (over the well, which
holds no device here) and reach the strap through the tap blob on the left; the gate fingers run up through
the well area to a GatPoly bar with the SLEEP_B contact.
"""
from __future__ import annotations

from adept_slice.layout.draw import (Box, Drawing, bands, ceil_grid, cont_column, logic_well, m2_pin_box, min_area_side, mos,
                                     mos_length, nwell_tap, poly_contact, rails, tap_height, tgo_box, via, via_stack)
from adept_slice.layout.rules import FrameError, frame, kit_psd_limit, rules
from adept_slice.layout.cells import CellSpec, Pin, register

FOOTER_PINS = (Pin("SLEEP_B", "INPUT"), Pin("VDD", "INOUT", "POWER"), Pin("VSS", "INOUT", "GROUND"),
               Pin("VSSV", "INOUT", "GROUND"))


def vss_strap(d: Drawing) -> Box:
    """The true-VSS Metal3 strap, as the VSS pin (the headers' strap position). It stops half the Metal3
    spacing short of the top and bottom edges: footers sit anywhere in their rows, so the straps of footers in
    neighbouring rows may be offset, and ending at the edge they would meet corner to corner (M3.b)."""
    fr = frame()
    w = fr.strap_width
    e = -(-rules()["Mn_b"] // 2)
    e += (-e) % fr.grid
    return d.pin("Metal3", "VSS", Box(fr.strap_x - w // 2, e, fr.strap_x + w - w // 2, d.height - e))


def footer_band(hv: bool) -> tuple[int, int]:
    """(y0, y1) of the footer device's Activ: above the VSSV rail (a source column's Metal1 keeps the wide-rail
    spacing M1_e; contacts sit Cnt_c inside Activ, their Metal1 M1_c1 around them), below the logic well by
    NW_d (lv) or NW_d1 (N+ Activ inside ThickGateOx)."""
    r, fr = rules(), frame()
    y0 = max(fr.rail_width // 2 + r["M1_e"] + r["M1_c1"] - r["Cnt_c"],
             bands().n_y0)   # pSD_j from the rail taps' pSD of the kit cells beside and below (shared rail)
    if hv:
        # ThickGateOx reaches TGO_c below Activ; keep it off the rail row's Activ of any neighbour (none under
        # our rail, but the flipped row below shares it): half the oxide spacing above the edge
        y0 = max(y0, r["TGO_e"] // 2 + max(r["TGO_a"], r["TGO_c"]))
    y1 = fr.nwell_y0 - (r["NW_d1"] if hv else r["NW_d"])
    return y0 - y0 % fr.grid, y1


def draw_footer(name: str, flavour: str, fingers: int, l: int, w: int | None = None) -> Drawing:
    """Footer slice. flavour 'lv' (sg13_lv_nmos) or 'hv' (sg13_hv_nmos); w per finger (default: the band)."""
    r, fr, b = rules(), frame(), bands()
    hv = flavour == "hv"
    kind = "sg13_hv_nmos" if hv else "sg13_lv_nmos"
    t = tap_height()
    ay0, ay1 = footer_band(hv)
    wmax = ay1 - ay0
    w = wmax if w is None else w
    if w > wmax or w <= 0:
        raise FrameError(f"{name}: W={w} nm does not fit the {flavour} footer band ({wmax} nm)")
    # x plan: P+ body tap column | N+ device | margin. hv: ThickGateOx around tap and device, kept half the
    # oxide spacing inside the slice sides (abutted hv slices' oxide then keeps TGO_e, kit Activ TGO_b)
    tgo_m = max(r["TGO_a"], r["TGO_c"])
    side = (r["TGO_e"] + 1) // 2 + tgo_m if hv else b.edge_activ
    side += (-side) % fr.grid
    # the tap's pSD (pSD_c1 around it) keeps pSD_d from the N+ device, Act_b in Activ
    psd_x0 = r["pSD_c"]
    tap_x0 = max(side, psd_x0 + b.edge_activ)
    ax0 = tap_x0 + t + max(r["Act_b"], r["pSD_c1"] + r["pSD_d"])
    sites = -(-(ax0 + mos_length(l, fingers) + side) // fr.site)
    d = Drawing(name, sites)
    rails(d, "VDD", "VSSV")
    # the kit cells' rail-tap implant band under VSSV, without the tap (pSD only, no tie to VSSV), as ohc_f:
    # without it a kit cell between two footers keeps a rail-tap pSD piece of its own width, and offset rows
    # leave notches in the band (pSD.b)
    hp = t // 2 + r["pSD_c1"]
    d.rect("pSD", 0, -hp, d.width, hp)
    nwell_tap(d)
    logic_well(d)
    d.boundary()
    m = mos(d, kind, ax0, ay0, w, l, fingers, implants=False)
    a = m.activ
    # the body tap beside the device: its pSD keeps pSD_b from the rail band, and from the pSD of any kit cell
    # beside it (rules.kit_psd_limit: the PMOS implant of a neighbour, Euclidean, as the kit deck measures)
    th = max(min_area_side("Act_d", t), min(w, 600))
    px0, px1 = tap_x0 - r["pSD_c1"], tap_x0 + t + r["pSD_c1"]
    limit = kit_psd_limit(px0, px1)
    ty1 = a.y1 if limit is None else min(a.y1, limit[0] - r["pSD_c1"])
    ty1 -= ty1 % fr.grid
    ty0 = max(ty1 - th, hp + r["pSD_b"] + r["pSD_c1"])
    if ty1 - ty0 < min_area_side("Act_d", t):
        raise FrameError(f"{name}: no room for the body tap between the rail implant and the kit cells' pSD")
    tap = d.rect("Activ", tap_x0, ty0, tap_x0 + t, ty1)
    psd = tap.grow(r["pSD_c1"])
    need = r.area_nm2("pSD_k")
    if psd.w * psd.h < need:
        # the area rule: grow downwards to the rail band's spacing, then to the left as far as pSD_c from the
        # side (clear of a neighbour's N+ diffusion), keeping clear of the kit cells' pSD
        y0 = max(hp + r["pSD_b"], psd.y1 - ceil_grid(need / psd.w))
        x0 = max(psd_x0, psd.x1 - ceil_grid(need / (psd.y1 - y0)))
        psd = Box(x0, y0, psd.x1, psd.y1)
        if psd.w * psd.h < need:
            raise FrameError(f"{name}: the body tap's pSD is below the minimum area")
        grown = kit_psd_limit(psd.x0, psd.x1)
        if grown is not None and psd.y1 > grown[0]:
            raise FrameError(f"{name}: the body tap's pSD, grown for its area, comes within pSD_b of {grown[1]}")
    d.box("pSD", psd)
    if hv:
        g = tgo_box(a)
        d.rect("ThickGateOx", tap.x0 - tgo_m, g.y0, g.x1, g.y1)
    tm = cont_column(d, tap.cx, tap.y0, tap.y1)
    src, drn = m.sd_m1[0::2], m.sd_m1[1::2]
    # drains down to the VSSV rail
    for c in drn:
        d.rect("Metal1", c.x0, 0, c.x1, c.y1)
    # tap and first source: one Metal1 blob carrying the via stack to the VSS strap
    hb = (r["V1_a"] + 2 * r["V1_c1"]) // 2
    blob = d.rect("Metal1", min(tm.x0, fr.strap_x - hb), min(tm.y0, src[0].y0), src[0].x1, max(tm.y1, src[0].y1))
    yv = tm.cy - tm.cy % fr.grid
    if not (blob.y0 + hb <= yv <= blob.y1 - hb and blob.x1 - hb >= fr.strap_x):
        raise FrameError(f"{name}: the VSS via stack does not land on the tap blob")
    via_stack(d, fr.strap_x, yv, top="Metal3")
    top_m1 = max(c.y1 for c in m.sd_m1)
    bar_y1 = top_m1
    if len(src) > 1:
        # the other sources: a Metal1 bar above the device, the drains stopping M1_b below it
        bar_y0 = top_m1 + r["M1_b"]
        bar_y1 = bar_y0 + r["M1_a"] + 40
        d.rect("Metal1", src[0].x0, bar_y0, src[-1].x1, bar_y1)
        for c in src:
            d.rect("Metal1", c.x0, c.y0, c.x1, bar_y0)
    # gate: fingers up to a GatPoly bar above the source bar, contact and SLEEP_B pin there
    pad_poly = r["Cnt_a"] + 2 * r["Cnt_d"]
    pad_len = min_area_side("M1_d", r["Cnt_a"] + 2 * r["M1_c1"])
    yc = bar_y1 + r["M1_b"] + pad_len // 2 + 200
    yc -= yc % fr.grid
    if yc + pad_len // 2 > fr.row_height - fr.rail_width // 2 - r["M1_e"]:
        raise FrameError(f"{name}: no room for the gate contact under the VDD rail")
    xg = m.gates[0].cx - m.gates[0].cx % fr.grid
    bar = d.rect("GatPoly", xg - pad_poly // 2, yc - pad_poly // 2, max(m.gates[-1].x1, xg + pad_poly - pad_poly // 2),
                 yc + pad_poly - pad_poly // 2)
    for g in m.gates:
        d.rect("GatPoly", g.x0, g.y1 - 5, g.x1, bar.y1)
    vss_strap(d)
    poly_contact(d, xg, yc)
    via(d, "Via1", xg, yc)
    d.pin("Metal2", "SLEEP_B", m2_pin_box(d, max(xg, b.edge_m2 + (fr.m2_pitch + r["Mn_a"]) // 2), yc, h=420))
    return d


UNIT_FINGERS = 2
for flavour, l in (("lv", 130), ("hv", 450)):   # lv L from the sweep in reports/switch.md
    for x in (1, 2, 4):
        register(CellSpec(f"ftr_{flavour}_x{x}", draw_footer, FOOTER_PINS, 
                          function="footer switch: VSSV = SLEEP_B ? VSS : Z",
                          params={"flavour": flavour, "fingers": UNIT_FINGERS * x, "l": l}, well="VDDV"))
