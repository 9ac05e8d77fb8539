"""tiehi / tielo: two-transistor tie cells.

tiehi:  MN  n1 n1 VSS VSS  (diode, holds n1 at VSS)      MP  HI n1 VDDV VDDV  (output device)
tielo:  MP  n1 n1 VDDV VDDV (diode, holds n1 at VDDV)    MN  LO n1 VSS VSS   (output device)

Both are one shared gate column crossing the NMOS and PMOS bands, sources on the left to the
rails, drains on the right: the diode's drain meets the gate contact, the output drain goes up
to the Metal2 pin. The output never connects to a gate, as a tie cell must.
"""
from adept_slice.layout.draw import (Drawing, bands, logic_frame, m2_pin_box, mos, mos_length, poly_contact,
                    via)
from adept_slice.layout.rules import rules
from adept_slice.layout.cells import SUPPLY_PINS, CellSpec, Pin, register


def draw(name: str, out: str, sites: int = 3, w_diode: int = 300, w_out: int = 1000, l: int = 130) -> Drawing:
    r = rules()
    b = bands()
    d = Drawing(name, sites)
    logic_frame(d)
    x = (d.width - mos_length(l)) // 2
    x -= x % 5
    high = out == "HI"
    wn, wp = (w_diode, w_out) if high else (w_out, w_diode)
    for w, lo, hi in ((wn, b.n_y0, b.n_y1), (wp, b.p_y0, b.p_y1)):
        if w > hi - lo:
            raise ValueError(f"{name}: W={w} nm does not fit the {hi - lo} nm device band")
    mn = mos(d, "sg13_lv_nmos", x, b.n_y0, wn, l, implants=False)
    mp = mos(d, "sg13_lv_pmos", x, b.p_y0, wp, l, implants=False)
    g = mn.gates[0]
    d.rect("GatPoly", g.x0, g.y1, g.x1, mp.gates[0].y0)     # one gate column
    # sources to the rails
    d.rect("Metal1", mn.sd_m1[0].x0, 0, mn.sd_m1[0].x1, mn.sd_m1[0].y1)
    d.rect("Metal1", mp.sd_m1[0].x0, mp.sd_m1[0].y0, mp.sd_m1[0].x1, d.height)
    # gate contact centred in the Metal1-free window between the two bands
    diode, outdev = (mn, mp) if high else (mp, mn)
    lo = max(m.y1 for m in mn.sd_m1)
    hi = min(m.y0 for m in mp.sd_m1)
    ycont = (lo + hi) // 2
    ycont -= ycont % 5
    pad = poly_contact(d, g.cx - g.cx % 5, ycont)
    if pad.y0 - lo < r["M1_b"] or hi - pad.y1 < r["M1_b"]:
        raise ValueError(f"{name}: no room for the gate contact between the device bands")
    # diode drain joins the gate contact
    dm = diode.sd_m1[1]
    d.rect("Metal1", dm.x0, min(dm.y0, pad.y0), dm.x1, max(dm.y1, pad.y1))
    d.rect("Metal1", pad.x0, pad.y0, dm.x1, pad.y1)
    # output drain up to Metal2
    om = outdev.sd_m1[1]
    v = via(d, "Via1", om.cx, outdev.activ.cy - outdev.activ.cy % 5)
    d.pin("Metal2", out, m2_pin_box(d, om.cx, v.cy, h=420))
    return d


register(CellSpec("tiehi", draw, (Pin("HI", "OUTPUT"),) + SUPPLY_PINS, kit_equivalent="sg13g2_tiehi",
                  function="HI = 1", params={"out": "HI"}))
register(CellSpec("tielo", draw, (Pin("LO", "OUTPUT"),) + SUPPLY_PINS, kit_equivalent="sg13g2_tielo",
                  function="LO = 0", params={"out": "LO", "w_diode": 300, "w_out": 740}))
