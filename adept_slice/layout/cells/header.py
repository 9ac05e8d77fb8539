"""Header switch slices and their isolators.

A header slice is a PMOS current switch: source and body on true VDD, drain on VDDV, gate on SLEEP
(high = off). True VDD is a Metal3 strap over the full cell height at the frame's strap position, reached
through a Via1/Via2 stack; it never touches a Metal1 rail. The switch NWell is tied to VDD by an N+ tap.

Two placements (the NWell budget decides which slice may go where):
- lone row ("lv" slices): the VDD well must keep NW_b1 from the VDDV wells of the flipped kit rows above
  and below, so it lives between y = tap + NW_f and y = H - kit overhang - NW_b1. An lv PMOS (NWell
  enclosure NW_c) fits there; an hv PMOS (enclosure NW_c1 inside ThickGateOx) does not.
- row pair ("hv" slices): a slice in a row and its mirror in the flipped row above share the VDDV rail edge;
  their VDD wells run up to that edge and merge, so the well is tall enough for the hv enclosure. The pair is
  the unit of placement: kit rows may sit above and below the pair, not directly above one hv slice.
Isolators close a block at each end: no well, rails and substrate tap only, wide enough that the VDD well
(which overhangs the slice sides by NW_e to enclose its tap) keeps NW_b1 from the kit well next door
(whose overhang past its cell edge is read from the kit GDS: rules.kit_wells()).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from adept_slice.layout.draw import (Box, Drawing, bands, ceil_grid, cont_column, m2_pin_box, min_area_side, mos, mos_length, poly_contact,
                    rails, substrate_tap, tap_height, via, via_stack)
from adept_slice.layout.rules import FrameError, frame, kit_wells, rules
from adept_slice.layout.cells import SWITCH_BLOCK_CLASS, CellSpec, Pin, register

SWITCH_PINS = (Pin("SLEEP", "INPUT"), Pin("VDD", "INOUT", "POWER"), Pin("VDDV", "INOUT", "POWER"),
               Pin("VSS", "INOUT", "GROUND"))
ISO_PINS = (Pin("VDDV", "INOUT", "POWER"), Pin("VSS", "INOUT", "GROUND"))


@dataclass(frozen=True)
class SwitchFrame:
    well_y0: int          # VDD well bottom: NW_f above the substrate tap
    well_y1_lone: int     # VDD well top in a lone row: NW_b1 below the flipped kit row's VDDV well
    well_side: int        # VDD well overhang past the slice sides (encloses the N+ tap at the edge margin)
    iso_need_pair: int    # isolator width the NWell budget needs next to a row-pair (full-height) well
    iso_need_lone: int    # ... next to a lone-row well, which ends below the kit well (Euclidean spacing)
    iso_sites: int
    kit_side: int         # neighbour well overhang past its cell side (worst of the kit and our frame)
    pair_by: tuple        # (kit cell, mirrored) that sets iso_need_pair
    lone_by: tuple        # (kit cell or "frame", mirrored) that sets iso_need_lone
    after_slice: int      # least Activ distance from the left side of an always-on cell placed right after the
                          # slices in a block (ohc, seq): an hv slice's ThickGateOx reaches its side (TGO_b)


def switch_frame() -> SwitchFrame:
    r = rules()
    fr = frame()
    t = tap_height() // 2
    y0 = t + r["NW_f"]
    kw = kit_wells()                        # the kit's wells as drawn, every CORE cell
    y1 = fr.row_height - fr.nwell_overhang - r["NW_b1"]
    side = r["NW_e"]                        # encloses the N+ tap even where it sits at the Activ edge margin
    kit_side = max(fr.nwell_side, kw.side)
    need_pair = r["NW_b1"] + kit_side + side  # row pair: the switch well spans the full height
    # lone row: the switch well spans y0..y1; each facing kit well edge needs a horizontal clearance that
    # depends on how far it lies above (or below) that span (Euclidean NW_b1), worst edge over the kit
    own = ("frame", False, fr.nwell_side, fr.nwell_y0, fr.row_height + fr.nwell_overhang)
    need_lone, lone_by = 0, None
    for e in (own,) + kw.edges:
        dy = max(0, e[3] - y1, y0 - e[4])
        if dy >= r["NW_b1"]:
            continue
        need = ceil_grid(math.sqrt(r["NW_b1"] ** 2 - dy ** 2)) + e[2] + side
        if need > need_lone:
            need_lone, lone_by = need, e
    return SwitchFrame(y0, y1, side, need_pair, need_lone, -(-max(need_pair, need_lone) // fr.site),
                       kit_side, (kw.side_cell, kw.side_mirrored), (lone_by[0], lone_by[1]), r["TGO_b"])


def strap(d: Drawing, inset: int = 0) -> Box:
    """The true-VDD Metal3 strap over the full cell height, as the VDD pin. inset: the strap stops that far
    short of the top and bottom edges (a freely placeable cell: its strap never meets another cell's strap
    in the row above or below at an offset closer than the Metal3 space)."""
    fr = frame()
    w = fr.strap_width
    return d.pin("Metal3", "VDD", Box(fr.strap_x - w // 2, inset, fr.strap_x + w - w // 2, d.height - inset))


def draw_header(name: str, flavour: str, fingers: int, l: int, w: int | None = None) -> Drawing:
    """Header slice. flavour 'lv' (lone row, sg13_lv_pmos) or 'hv' (row pair, sg13_hv_pmos)."""
    r = rules()
    fr = frame()
    sf = switch_frame()
    b = bands()
    hv = flavour == "hv"
    kind = "sg13_hv_pmos" if hv else "sg13_lv_pmos"
    enc = r["NW_c1"] if hv else r["NW_c"]
    t = tap_height()
    # device band. lv: inside the lone-row well. hv: up to where the source columns' Metal1 still keeps the
    # wide-rail spacing from VDDV; the well goes on past the top edge and merges with the mirrored partner's.
    ay0 = sf.well_y0 + enc
    if hv:
        ay1 = fr.row_height - fr.rail_width // 2 - r["M1_e"] - r["M1_c1"] + r["Cnt_c"]
    else:
        ay1 = sf.well_y1_lone - enc
    wmax = ay1 - ay0
    w = wmax if w is None else w
    if w > wmax or w <= 0:
        raise FrameError(f"{name}: W={w} nm does not fit the {flavour} device band ({wmax} nm)")
    ay0 = ay1 - w if hv else ay0
    # x plan: N+ tap column | (hv: ThickGateOx gap) | PMOS fingers | right margin keeping the well enclosure
    # hv: ThickGateOx covers the whole slice (abutted slices and the mirrored partner merge their oxide), so
    # the N+ tap sits inside it and needs the thick-oxide well enclosure NW_e1 within the well's side overhang
    tap_x0 = max(b.edge_activ, (r["NW_e1"] if hv else r["NW_e"]) - sf.well_side)
    ax0 = tap_x0 + t + max(r["Act_b"], r["pSD_c"] + r["pSD_d1"])
    right = max(b.edge_activ, enc - sf.well_side)
    sites = -(-(ax0 + mos_length(l, fingers) + right) // fr.site)
    d = Drawing(name, sites)
    rails(d, "VDDV", "VSS")
    substrate_tap(d)
    d.boundary()
    m = mos(d, kind, ax0, ay0, w, l, fingers, implants=False)
    a = m.activ
    well_top = a.y1 + enc if hv else sf.well_y1_lone
    d.rect("NWell", -sf.well_side, sf.well_y0, d.width + sf.well_side, well_top)
    psd_enc = max(r["pSD_c"], r["pSD_i1"] if hv else r["pSD_i"])
    # pSD reaches down to merge with the substrate tap's pSD (a gap would be below pSD.b); hv: up to the top
    # edge, where it merges with the partner's
    # right: a slice may abut its own mirror image (LEF SYMMETRY X Y), where two implants ending short of the
    # side by less than half pSD_b would face each other closer than pSD_b: such an implant reaches the side
    # (and merges with the mirror's; the N+ tap of a slice abutted unmirrored keeps pSD_d1 from it)
    px1 = a.x1 + r["pSD_c"]
    if 0 < d.width - px1 < ceil_grid(r["pSD_b"] / 2):
        px1 = d.width
    d.rect("pSD", a.x0 - r["pSD_c"], -t // 2 - r["pSD_c1"], px1, d.height if hv else a.y1 + psd_enc)
    if hv:
        # bottom: TGO_b from the substrate tap, and half the oxide spacing from the VSS edge, across which the
        # next pair's oxide sits in a switch column
        tgo = d.rect("ThickGateOx", 0, max(t // 2 + r["TGO_b"], ceil_grid(r["TGO_e"] / 2)), d.width, d.height)
        assert tgo.y0 <= a.y0 - max(r["TGO_a"], r["TGO_c"])
    # N+ tap for the VDD well, beside the device
    tap = d.rect("Activ", tap_x0, a.y0, tap_x0 + t, a.y1 if hv else a.y0 + max(t, min(w, 600)))
    tm = cont_column(d, tap.cx, tap.y0, tap.y1)
    # drains (odd columns) up to the VDDV rail
    for i, col in enumerate(m.sd_m1):
        if i % 2:
            d.rect("Metal1", col.x0, col.y0, col.x1, d.height)
    src = m.sd_m1[0::2]
    pad_poly = r["Cnt_a"] + 2 * r["Cnt_d"]
    pad_len = min_area_side("M1_d", r["Cnt_a"] + 2 * r["M1_c1"])
    if hv:
        # sources and tap to a Metal2 bar across the device, Via2 up to the strap
        yb = a.cy - a.cy % 5
        for c in src:
            via(d, "Via1", c.cx, yb)
        via(d, "Via1", tm.cx, yb)
        hb = (r["V1_a"] + 2 * r["Vn_c1"]) // 2
        d.rect("Metal2", min(tm.cx, fr.strap_x) - hb, yb - hb, src[-1].cx + hb, yb + hb)
        via(d, "Via2", fr.strap_x, yb)
        # gate: GatPoly bar below the device, contact Metal1 clear of the columns above and the rail below
        col_bottom = min(c.y0 for c in m.sd_m1)
        yc = col_bottom - r["M1_b"] - pad_len // 2
        yc -= yc % 5
        if yc - pad_len // 2 < fr.rail_width // 2 + r["M1_b"]:
            raise FrameError(f"{name}: no room for the gate contact below the device")
        bar = d.rect("GatPoly", src[0].cx - pad_poly // 2, yc - pad_poly // 2, m.gates[-1].x1,
                     yc + pad_poly - pad_poly // 2)
        for g in m.gates:
            d.rect("GatPoly", g.x0, bar.y0, g.x1, g.y0 + 5)
    else:
        # first source joins the tap: one Metal1 blob carries the via stack to the strap
        blob = d.rect("Metal1", tm.x0, tm.y0, src[0].x1, tm.y1)
        via_stack(d, fr.strap_x, blob.cy - blob.cy % 5, top="Metal3")
        if len(src) > 1:
            # the other sources: a Metal1 bar below the device (wide-rail spacing from VSS), clear of the drains
            bar_y0 = fr.rail_width // 2 + r["M1_e"]
            drain_bottom = min(c.y0 for c in m.sd_m1[1::2])
            bar_y1 = min(bar_y0 + r["M1_a"] + 40, drain_bottom - r["M1_b"])
            if bar_y1 - bar_y0 < r["M1_a"]:
                raise FrameError(f"{name}: no room for the source bar below the device")
            d.rect("Metal1", src[0].x0, bar_y0, src[-1].x1, bar_y1)
            for c in src:
                d.rect("Metal1", c.x0, bar_y0, c.x1, c.y1)
        # gate: fingers up to a GatPoly bar above the device (the lone-row slice is empty up there)
        top_m1 = max(c.y1 for c in m.sd_m1)
        yc = top_m1 + r["M1_b"] + pad_len // 2 + 200
        yc -= yc % 5
        bar = d.rect("GatPoly", src[0].cx - pad_poly // 2, yc - pad_poly // 2, m.gates[-1].x1,
                     yc + pad_poly - pad_poly // 2)
        for g in m.gates:
            d.rect("GatPoly", g.x0, g.y1 - 5, g.x1, bar.y1)
    strap(d)
    poly_contact(d, src[0].cx, yc)
    via(d, "Via1", src[0].cx, yc)
    d.pin("Metal2", "SLEEP", m2_pin_box(d, max(src[0].cx, b.edge_m2 + (fr.m2_pitch + r["Mn_a"]) // 2), yc, h=420))
    return d


def draw_iso(name: str, side: str) -> Drawing:
    """Isolator: rails and substrate tap, no well; as wide as the NWell budget needs."""
    sf = switch_frame()
    d = Drawing(name, sf.iso_sites)
    rails(d, "VDDV", "VSS")
    substrate_tap(d)
    d.boundary()
    return d


UNIT_FINGERS = 2
for flavour, l in (("lv", 200), ("hv", 400)):
    for x in (1, 2, 4):
        register(CellSpec(f"hdr_{flavour}_x{x}", draw_header, SWITCH_PINS, klass=SWITCH_BLOCK_CLASS,
                          function=f"header switch ({'row pair' if flavour == 'hv' else 'lone row'}): VDDV = SLEEP ? Z : VDD",
                          params={"flavour": flavour, "fingers": UNIT_FINGERS * x, "l": l},
                          placement="pair" if flavour == "hv" else "row", isolated=True, well="VDD"))
register(CellSpec("iso_l", draw_iso, ISO_PINS, klass="CORE SPACER", function="switch-block isolator (left end)",
                  params={"side": "l"}, well="none", isolator=True))
register(CellSpec("iso_r", draw_iso, ISO_PINS, klass="CORE SPACER", function="switch-block isolator (right end)",
                  params={"side": "r"}, well="none", isolator=True))
