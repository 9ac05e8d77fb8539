"""Each device drawn alone with its own well and tie, labelled D/G/S/B: the primitive-level DRC/LVS test."""
from __future__ import annotations

from dataclasses import dataclass

from adept_slice.layout.draw import (DEVICES, Box, Canvas, ceil_grid, cont_column, min_area_side, mos, mos_length, poly_contact,
                   tap_height, tgo_box)
from adept_slice.layout.rules import rules


@dataclass(frozen=True)
class DeviceCase:
    kind: str
    w: int
    l: int
    nf: int = 1

    @property
    def name(self) -> str:
        return f"{self.kind.replace('sg13_', '')}_w{self.w}_l{self.l}_nf{self.nf}"

    def cdl(self) -> str:
        return (f".SUBCKT {self.name} D G S B\n"
                f"M1 D G S B {self.kind} w={self.w * self.nf / 1000:g}u l={self.l / 1000:g}u\n.ENDS\n")


CASES = [DeviceCase("sg13_lv_nmos", 740, 130), DeviceCase("sg13_lv_pmos", 1120, 130),
         DeviceCase("sg13_lv_pmos", 1000, 300, 2), DeviceCase("sg13_hv_nmos", 600, 450),
         DeviceCase("sg13_hv_pmos", 1000, 400, 2)]


def draw_device(case: DeviceCase, gate_contact: bool = True) -> Canvas:
    r = rules()
    pol, thick, _ = DEVICES[case.kind]
    c = Canvas(case.name)
    m = mos(c, case.kind, 0, 0, case.w, case.l, case.nf)
    a = m.activ
    # gate: the fingers run up to a GatPoly bar with one contact, whose Metal1 clears the columns'
    m1_len = min_area_side("M1_d", r["Cnt_a"] + 2 * r["M1_c1"])
    yc = max(a.y1 + r["Cnt_e"] + r["Cnt_a"] // 2, max(x.y1 for x in m.sd_m1) + r["M1_b"] + m1_len // 2)
    yc += (-yc) % 5
    bar = c.rect("GatPoly", m.gates[0].x0, yc - r["Gat_a"] // 2, m.gates[-1].x1, yc + r["Gat_a"] - r["Gat_a"] // 2)
    for g in m.gates:
        c.rect("GatPoly", g.x0, g.y1 - 5, g.x1, bar.y1)
    g = m.gates[0]
    if gate_contact:
        pad = poly_contact(c, g.cx - g.cx % 5, yc)
        c.label("Metal1.text", "G", pad.cx - pad.cx % 5, pad.cy - pad.cy % 5)
    # drains on odd columns, sources on even columns, strapped in Metal1 below the device
    for i, sd in enumerate(m.sd_m1):
        c.label("Metal1.text", "S" if i % 2 == 0 else "D", sd.cx - sd.cx % 5, sd.cy - sd.cy % 5)
    if case.nf > 2:
        raise ValueError("the gallery straps at most two fingers")
    if case.nf == 2:
        src = m.sd_m1[0::2]
        ytop = min(x.y0 for x in m.sd_m1) - r["M1_b"]
        bar_m1 = c.rect("Metal1", src[0].x0, ytop - src[0].w, src[-1].x1, ytop)
        for sm in src:
            c.rect("Metal1", sm.x0, bar_m1.y0, sm.x1, sm.y1)
    # tie: P+ in the substrate for n devices, N+ in the NWell for p devices
    if thick:
        gap = max(r["TGO_a"], r["TGO_c"]) + r["TGO_b"]
    elif pol == "p":
        gap = max(r["pSD_c"], r["pSD_i"]) + r["pSD_d1"]
    else:
        gap = r["pSD_d"] + r["pSD_c1"]
    gap = max(gap, r["Act_b"])
    t = tap_height()
    tie_len = max(a.h, 2 * t, ceil_grid(r.area_nm2("pSD_k") / (t + 2 * r["pSD_c1"])))
    tie = c.rect("Activ", a.x1 + gap, a.y0, a.x1 + gap + t, a.y0 + tie_len)
    tm = cont_column(c, tie.cx - tie.cx % 5, tie.y0, tie.y1)
    c.label("Metal1.text", "B", tm.cx - tm.cx % 5, tm.cy - tm.cy % 5)
    if pol == "n":
        c.box("pSD", tie.grow(r["pSD_c1"]))
    else:
        if thick:
            tgo = tgo_box(a)
            well = Box(tgo.x0, tgo.y0, tie.x1, tgo.y1).grow(r["NW_c1"] - max(r["TGO_a"], r["TGO_c"]))
        else:
            well = Box(a.x0, a.y0, tie.x1, max(a.y1, tie.y1)).grow(r["NW_c"])
        well = Box(min(well.x0, a.x0 - r["NW_c1" if thick else "NW_c"]), min(well.y0, tie.y0 - r["NW_e"]),
                   max(well.x1, tie.x1 + r["NW_e"]), max(well.y1, bar.y1 + r["NW_e"]))
        c.box("NWell", well)
    return c


def device_length(case: DeviceCase) -> int:
    return mos_length(case.l, case.nf)
