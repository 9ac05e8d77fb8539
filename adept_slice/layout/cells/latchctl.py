"""Four-phase bundled-data latch controller `lctl` (Rin, Aout, RESET_B -> Rout, Ain, LE), on VDDV.

Protocol: the simple (un-decoupled) four-phase controller, Rout = Ain = C(Rin, NOT Aout), reset low. It has
the fewest transitions per handshake (the project's target is energy per handshake); its cost is
throughput: a stage takes its next token only after the next stage has returned to zero. Signal
transition graph (one stage; Aout is the next stage's Ain):

    Rin+ -> Rout+ -> Aout+ -> Rin- -> Rout- -> Aout- -> Rin+        (Ain = Rout; Ain+ lets the sender drop Rin)
    Rout+ -> LE-   (latch closes on the data)      Rout- -> LE+   (latch open again)

LE drives sg13g2_dlhq_1 GATE (transparent while high): the latches are open while the stage is empty and
close when it takes a token, so data passes a chain of empty stages as fast as the latches let it.

Layout, abutted parts (each a whole slice of the frame), Metal2 between them:
    | inverter Aout -> AB | c2r (A = Rin, B = AB, RESET_B) -> Rout | inverter Rout -> LE | inverter LE -> Ain |
"""
from __future__ import annotations

from adept_slice.layout.cells import SUPPLY_PINS, CellSpec, Pin, register
from adept_slice.layout.cells.celement import draw_c2r
from adept_slice.layout.cells.delay import draw_dly
from adept_slice.layout.cells.timing import latch_controller
from adept_slice.layout.draw import Box, Drawing, m2_pin_box, place_flat, via
from adept_slice.layout.rules import FrameError, frame, rules

def draw_lctl(name: str, wn: int = 420, wp: int = 600, l: int = 130) -> Drawing:
    r, fr = rules(), frame()
    hb = (r["V1_a"] + 2 * r["V1_c1"]) // 2
    bar = r["Mn_a"]
    h = bar // 2
    inv = lambda tag: draw_dly(f"{name}_{tag}", stages=1, k=1, wn=wn, wp=wp, l=l, inverting=True, pins=False)
    ia, core, il, ii = inv("ia"), draw_c2r(f"{name}_core", wn=wn, wp=wp, l=l), inv("il"), inv("ii")
    xs = [0]
    for p in (ia, core, il):
        xs.append(xs[-1] + p.width)
    width = xs[-1] + ii.width
    d = Drawing(name, width // fr.site)
    for p, x in zip((ia, core, il, ii), xs):
        place_flat(d, p, x)
    d.boundary()
    box = lambda part, pin, x: Box(*(v + (x if k % 2 == 0 else 0) for k, v in
                                     enumerate((part.pins[pin][0][1].x0, part.pins[pin][0][1].y0,
                                                part.pins[pin][0][1].x1, part.pins[pin][0][1].y1))))
    # Aout: the first inverter's input
    a_in = ia.anchors["in"]
    via(d, "Via1", a_in.cx, ia.anchors["row"], bottom=False, top=False)
    w = fr.m2_pitch + r["Mn_a"]
    d.pin("Metal2", "Aout", m2_pin_box(d, max(a_in.cx, w // 2 + 105), ia.anchors["row"], h=2 * hb))
    # AB: the first inverter's output strap to the core's B row
    bb = box(core, "B", xs[1])
    out_a = ia.anchors["out"]
    # above the B row and below the Rout row, then down onto the B row's left end
    zy0 = core.pins["Z"][0][1].y0
    y_ab = (bb.y1 + zy0) // 2
    y_ab -= y_ab % fr.grid
    if zy0 - (y_ab + h) < r["Mn_b"] and bb.x0 + bar > box(core, "Z", xs[1]).x0 - r["Mn_b"]:
        raise FrameError(f"{name}: no room for AB between the B and Rout rows")
    xb = bb.x0 + bar
    via(d, "Via1", out_a.cx, y_ab, bottom=False, top=False)
    d.rect("Metal2", out_a.cx - hb, y_ab - h, xb + h, y_ab + h)
    d.rect("Metal2", bb.x0, bb.y0, xb + h, y_ab + h)        # solid down onto the row: no notch over it
    # Rin, RESET_B: the core's pins; Rout: the core's Z row, carried on to the LE inverter's input
    d.pin("Metal2", "Rin", box(core, "A", xs[1]))
    d.pin("Metal2", "RESET_B", box(core, "RESET_B", xs[1]))
    zb = box(core, "Z", xs[1])
    l_in = il.anchors["in"]
    lx = xs[2] + l_in.cx
    row = il.anchors["row"]
    d.pin("Metal2", "Rout", Box(zb.x0, zb.y0, lx + h, zb.y1))
    d.rect("Metal2", lx - h, min(row, zb.y0) - hb, lx + h, zb.y1)
    via(d, "Via1", lx, row, bottom=False, top=False)
    # LE: the second inverter's output, also into the third inverter's input (Metal1 on the contact row)
    le = il.anchors["out"]
    lex = xs[2] + le.cx
    i_in = ii.anchors["in"]
    d.rect("Metal1", xs[2] + le.x0, row - r["M1_a"] // 2, xs[3] + i_in.x1, row + r["M1_a"] - r["M1_a"] // 2)
    y_pin = le.y0 + (le.y1 - le.y0) // 4
    y_pin -= y_pin % fr.grid
    via(d, "Via1", lex, y_pin, bottom=False, top=False)
    clamp = lambda x: min(max(x, w // 2 + 105), d.width - 105 - (w - w // 2))
    d.pin("Metal2", "LE", m2_pin_box(d, clamp(lex), y_pin, h=2 * hb))
    # Ain: the third inverter's output
    ai = ii.anchors["out"]
    aix = xs[3] + ai.cx
    via(d, "Via1", aix, y_pin, bottom=False, top=False)
    d.pin("Metal2", "Ain", m2_pin_box(d, clamp(aix), y_pin, h=2 * hb))
    # rails and taps are the parts' own (abutted slices); the cell's supply pins over them
    d.pin("Metal1", "VSS", Box(0, -fr.rail_width // 2, d.width, fr.rail_width // 2))
    d.pin("Metal1", "VDDV", Box(0, d.height - fr.rail_width // 2, d.width, d.height + fr.rail_width // 2))
    return d


register(CellSpec("lctl", draw_lctl,
                  (Pin("Rin", "INPUT"), Pin("Aout", "INPUT"), Pin("RESET_B", "INPUT"), Pin("Rout", "OUTPUT"),
                   Pin("Ain", "OUTPUT"), Pin("LE", "OUTPUT")) + SUPPLY_PINS,
                  function="four-phase latch controller (simple): Rout = Ain = RESET_B·C(Rin, !Aout), LE = !Rout",
                  logic=latch_controller()))
# named drive: every part at c2r_x2's widths (the widest its core has room for)
register(CellSpec("lctl_x2", draw_lctl,
                  (Pin("Rin", "INPUT"), Pin("Aout", "INPUT"), Pin("RESET_B", "INPUT"), Pin("Rout", "OUTPUT"),
                   Pin("Ain", "OUTPUT"), Pin("LE", "OUTPUT")) + SUPPLY_PINS,
                  function="four-phase latch controller (simple): Rout = Ain = RESET_B·C(Rin, !Aout), LE = !Rout",
                  logic=latch_controller(), params={"wn": 600, "wp": 620}))
