"""Retention C-element `c2ret` (A, B, SLEEP_B -> Z).

    core   c2 complex gate and inverter on VDDV (logic NWell on VDDV, as c2): M = C(A, B, Z)
    stage  the output-holding stage of `ohc` on true VDD (VDD well): Z follows M while SLEEP_B = 1 and is kept
           while SLEEP_B = 0, whatever VDDV does
The core's state input is the retained Z, not its own output, so on wake-up the core recomputes M from A, B
and the kept Z and agrees with it before SLEEP_B reconnects: no glitch. Control pin: SLEEP_B (low = retain);
it must go low before the switch opens and go high after VDDV is back (the datasheet states the sequence).
Asleep with VDDV up, Z+ = A·B + Z (the stage's PMOS pass device still lets a rising M through).

Layout: | isolation | holding stage (VDD well) | isolation | c2 core (VDDV well) |, each isolation as wide as
the NWell budget asks between a true-VDD well and a VDDV well (the isolators' width). The core abuts kit cells
on the right; the left isolation lets any kit cell sit on the left. The frame's VDD strap crosses the left
isolation; VDD reaches the stage on Metal2.
Routing between the parts: M goes up the core's right end, along the top of the cell on Metal2 and down the
left of the stage onto its A strap; Z goes from the stage's Z bar through the middle isolation to the core's
state pin (ZF), which reaches left along its contact row. `compose` draws this frame and wiring around any
core with those anchors; the retention latch `rlat` (rlatch.py) shares it.
`ohc_iso` is the same frame without a core, | isolation | holding stage | isolation |: ohc's function,
placeable anywhere (CLASS CORE). All three carry the logic-well band across the top edge of the isolations and
the stage (the core has its own) and a VDD strap short of the top and bottom edges, so that kit cells and
the cells themselves sit beside, over and under them in either orientation.
"""
from __future__ import annotations

from adept_slice.layout.cells import CellSpec, Pin, register
from adept_slice.layout.cells.celement import draw_c, draw_c2r
from adept_slice.layout.cells.header import strap, switch_frame
from adept_slice.layout.cells.holding import draw_ohc
from adept_slice.layout.cells.timing import holding, retention_c, retention_c_reset
from adept_slice.layout.draw import (Box, Drawing, ceil_grid, min_area_side, nwell_tap, place_flat, rails,
                                     substrate_tap, via, via_stack)
from adept_slice.layout.rules import FrameError, frame, rules

def draw_ohc_iso(name: str, wn: int = 420, wp: int = 300, lk: int = 1000, wno: int = 420, wpo: int = 580) -> Drawing:
    """The ohc stage (holding.draw_ohc, the same devices as ohc) between two isolations: freely placeable."""
    stage = draw_ohc(f"{name}_stage", wn=wn, wp=wp, lk=lk, wno=wno, wpo=wpo, own_strap=False)
    return compose(name, stage, None, ("A",), "Z")


def draw_c2ret(name: str, wn: int = 420, wp: int = 600, l: int = 130, wnh: int = 420, wph: int = 300,
               lk: int = 1000) -> Drawing:
    """wn/wp/l: the core's devices; wnh/wph/lk: the stage's pass/inverter widths and the keeper length."""
    core = draw_c(f"{name}_core", ("A", "B"), wn=wn, wp=wp, l=l, feedback="ZF")
    stage = draw_ohc(f"{name}_stage", wn=wnh, wp=wph, lk=lk, own_strap=False)
    return compose(name, stage, core, ("A", "B"), "Z")


def top_well(d: Drawing, x1: int | None = None) -> None:
    """The band of logic NWell (VDDV) that every kit cell and logic slice has across its top edge (the part
    inside the flipped row above), tied by the N+ tap under the VDDV rail, over the part of the cell that has
    no logic well of its own: x from 0 to x1 (default the whole cell: ohc_iso; c2ret and rlat: up to their
    core, whose logic well the band meets). Without it, a kit cell in the flipped row over the cell would
    end its well where the cell's kit neighbours' wells go on, at whatever offset the placement gives (kit
    NW.b across the shared rail). The switch well stays NW_b1 below it: its lone-row top is NW_b1 below
    exactly this band."""
    fr, r, sf = frame(), rules(), switch_frame()
    x1 = d.width if x1 is None else x1
    band = d.rect("NWell", -fr.nwell_side, d.height - fr.nwell_overhang, x1 + fr.nwell_side,
                  d.height + fr.nwell_overhang)
    if band.y0 - sf.well_y1_lone < r["NW_b1"]:
        raise FrameError(f"{d.name}: the top well band comes closer than NW_b1 to the switch well")
    nwell_tap(d, 0, x1)


def compose(name: str, stage: Drawing, core: Drawing | None, inputs: tuple[str, ...], out: str,
            state: str = "Z", core_out: str | None = None) -> Drawing:
    """| isolation | holding stage | isolation | core |, wired: VDD from the strap to the stage, the core's
    output (anchors z_x, z_row: a Via1 on its output strap) over the top onto the stage's A, the stage's Z
    bar (the cell's output pin `out`) through the middle isolation to the core's state row (anchor fb_row,
    default z_row), which reaches the core's left edge on Metal2. `inputs`: the core's Metal2 pins, then
    the stage's SLEEP_B.
    core=None: | isolation | holding stage | isolation |, the stage alone with its own isolation on both sides
    (ohc_iso); `inputs` are then the stage's own input pins (its A), and nothing crosses the right isolation.
    All three cells (c2ret, rlat, ohc_iso) are placed anywhere, under and over anything, so each carries the
    logic-well band across the top edge of its isolations and stage (top_well; the core has its own logic
    well) and its strap stops half a Metal3 space short of the top and bottom edges.
    state="H" (c2rret): the core's state row takes the stage's input node H (anchors h_x, h_row) instead of
    the Z bar: a Via1/Via2 stack on H's Metal1 link, Metal3 along that row into the middle isolation, down to
    Metal2 there. The Z bar then stays inside the stage. core_out: a pin of that name on the core's own
    output (its Z pin): the core output M on VDDV, faster than the held Z."""
    r, fr, sf = rules(), frame(), switch_frame()
    hb = (r["V1_a"] + 2 * r["V1_c1"]) // 2
    bar = r["Mn_a"]
    iso = sf.iso_sites * fr.site
    xs = iso
    xc = xs + stage.width + iso
    d = Drawing(name, (xc + (core.width if core is not None else 0)) // fr.site)
    place_flat(d, stage, xs)
    if core is not None:
        place_flat(d, core, xc)
    rails(d, "VDDV", "VSS")
    substrate_tap(d)
    top_well(d, xc if core is not None else None)
    d.boundary()
    # VDD: the strap in the left isolation, Metal2 over to the stage's via
    vdd_y = stage.anchors["vdd_y"]
    strap(d, ceil_grid(r["Mn_b"] / 2))
    via_stack(d, fr.strap_x, vdd_y, top="Metal3")
    ml = min_area_side("M1_d", 2 * hb)                   # the stack's Metal1 landing meets the area rule
    y0 = vdd_y - ml // 2
    y0 -= y0 % fr.grid
    d.rect("Metal1", fr.strap_x - hb, y0, fr.strap_x + hb, y0 + ml)
    d.rect("Metal2", fr.strap_x - hb, vdd_y - hb, xs + fr.strap_x + hb, vdd_y + hb)
    if core is None:
        for pin in tuple(inputs) + ("SLEEP_B", out):
            b = stage.pins[pin][0][1]
            d.pin("Metal2", pin, Box(b.x0 + xs, b.y0, b.x1 + xs, b.y1))
        return d
    # M: core output up its right end, along the top, down the stage's left onto the A strap
    zx = xc + core.anchors["z_x"]
    zrow = core.anchors["z_row"]
    fb = core.anchors.get("fb_row", zrow)
    y_top = fr.row_height - r["Mn_b"] // 2 - bar // 2       # over the VDDV rail, half a space from the edge
    a_box = stage.pins["A"][0][1]
    ay = a_box.cy
    x_down = xs + a_box.x0 + bar // 2                        # down the left part of the stage's A pin
    h = bar // 2
    d.rect("Metal2", zx - h, zrow, zx + h, y_top + h)                  # up the core's right end
    d.rect("Metal2", x_down - h, y_top - h, zx + h, y_top + h)         # along the top
    d.rect("Metal2", x_down - h, ay, x_down + h, y_top + h)            # down onto the stage's A pin
    # the state: the stage's Z bar (or its H node) through the middle isolation to the core's state row
    zb = stage.pins["Z"][0][1]
    xm = xs + stage.width + iso // 2
    xm -= xm % fr.grid
    if state == "Z":
        y1 = zb.cy
        z_pin = d.rect("Metal2", xs + zb.x0, zb.y0, xm + h, zb.y1)
    else:
        y1 = stage.anchors["h_row"]
        hx = xs + stage.anchors["h_x"]
        v2 = (r["Vn_a"] + 2 * r["Vn_c1"]) // 2          # half Metal2/Metal3 landing of a Via2
        m2_len = min_area_side("Mn_d", bar)             # the Metal2 landing on H, along its row
        via(d, "Via1", hx, y1, top=False)
        d.rect("Metal2", hx - hb, y1 - h, hx - hb + m2_len, y1 + h)
        via(d, "Via2", hx, y1, bottom=False, top=False)
        via(d, "Via2", xm, y1, bottom=False, top=False)
        d.rect("Metal3", hx - v2, y1 - v2, xm + v2, y1 + v2)
        d.rect("Metal2", xm - h, y1 - v2, xm + h, y1 + h)     # the Via2's endcap below the run up to the core
        z_pin = Box(xs + zb.x0, zb.y0, xs + zb.x1, zb.y1)
    lo, hi = sorted((y1, fb))
    d.rect("Metal2", xm - h, lo - h, xm + h, hi + h)
    core_left = xc + (fr.m2_pitch + r["Mn_a"]) // 2
    d.rect("Metal2", xm - h, fb - h, core_left, fb + h)
    # pins: the inputs from the core, SLEEP_B from the stage, the output = the stage's Z bar
    for pin, part, x0 in [(p, core, xc) for p in inputs] + [("SLEEP_B", stage, xs)]:
        b = part.pins[pin][0][1]
        d.pin("Metal2", pin, Box(b.x0 + x0, b.y0, b.x1 + x0, b.y1))
    d.pin("Metal2", out, z_pin)
    if core_out is not None:
        b = core.pins["Z"][0][1]
        d.pin("Metal2", core_out, Box(b.x0 + xc, b.y0, b.x1 + xc, b.y1))
    return d


register(CellSpec("c2ret", draw_c2ret,
                  (Pin("A", "INPUT"), Pin("B", "INPUT"), Pin("SLEEP_B", "INPUT"), Pin("Z", "OUTPUT", held=True),
                   Pin("VDD", "INOUT", "POWER"), Pin("VDDV", "INOUT", "POWER"), Pin("VSS", "INOUT", "GROUND")),
                  function="retention C-element: Z+ = SLEEP_B·C(A, B, Z) + SLEEP_B'·(A·B + Z)",
                  logic=retention_c(("A", "B"), "SLEEP_B"), well="both"))


def draw_c2rret(name: str, wn: int = 420, wp: int = 600, l: int = 130, wnh: int = 420, wph: int = 300,
                lk: int = 1000) -> Drawing:
    """c2ret with the reset in its core (c2r's) and the core output as a second pin ZC; the core's state
    comes from the stage's H, which follows the core output through the pass devices at once, so the core
    holds its own state as a plain C-element does while Z is still on its way."""
    core = draw_c2r(f"{name}_core", wn=wn, wp=wp, l=l, feedback="ZF")
    stage = draw_ohc(f"{name}_stage", wn=wnh, wp=wph, lk=lk, own_strap=False)
    return compose(name, stage, core, ("A", "B", "RESET_B"), "Z", state="H", core_out="ZC")


register(CellSpec("c2rret", draw_c2rret,
                  (Pin("A", "INPUT"), Pin("B", "INPUT"), Pin("RESET_B", "INPUT"), Pin("SLEEP_B", "INPUT"),
                   Pin("Z", "OUTPUT", held=True), Pin("ZC", "OUTPUT"), Pin("VDD", "INOUT", "POWER"),
                   Pin("VDDV", "INOUT", "POWER"), Pin("VSS", "INOUT", "GROUND")),
                  function="retention C-element with active-low reset and core output: "
                           "Z+ = SLEEP_B·RESET_B·C(A, B, Z) + SLEEP_B'·(A·B·RESET_B + Z); ZC = RESET_B·C(A, B, Z) (the core, on VDDV)",
                  logic=retention_c_reset(("A", "B"), "RESET_B", "SLEEP_B", core_out="ZC"), well="both",
                  notes="Z is held through a sleep; ZC is not: it is the core output, on VDDV, undefined while "
                        "VDDV is down and until the core has recomputed it after wake-up, while SLEEP_B is still "
                        "low and a rising core output still sets the held Z. Feed state that must survive a "
                        "sleep only from Z: in a FIFO stage the acknowledge to the previous stage (its B, through "
                        "the inverter of !Aout) and the latch enable of the stage's data latches. The gated FIFO "
                        "(tests/cases/fifo4) sends only its requests on from ZC, into the next stage's matched "
                        "delay, the fast path; its sleep benches (the Verilog testbench, and the extracted block "
                        "woken from 0 V) show that wiring keeps every token. With acknowledges taken from ZC the "
                        "testbench loses tokens on wake-up: a stage takes a token over its full neighbour."))


register(CellSpec("ohc_iso", draw_ohc_iso,
                  (Pin("A", "INPUT"), Pin("SLEEP_B", "INPUT"), Pin("Z", "OUTPUT", held=True), Pin("VDD", "INOUT", "POWER"),
                   Pin("VDDV", "INOUT", "POWER"), Pin("VSS", "INOUT", "GROUND")),
                  function="output-holding cell (always-on) with its own isolation: Z+ = A + SLEEP_B'·Z",
                  logic=holding("A", "SLEEP_B"), well="both"))
