"""NW.b1 across a header switch, with nets traced through taps and metal only.

The kit deck builds its connectivity with FET diffusion as a conductor (pact_fet = pSD Activ in NWell), so a
header PMOS joins its source (true VDD) and drain (VDDV) into one net for the deck, and the different-net
NWell spacing NW_b1 is never asked between the switch well and the logic wells. This check asks it: NWell
nets are traced NWell - N+ tap - Cont - Metal1 - Via1 - Metal2 - Via2 - Metal3 (no diffusion; in a routed
block on through Via3 - Metal4 ... TopMetal2, where true VDD joins the retention cells), the switch
wells are those whose net carries the VDD label of the Metal3 strap, and every other NWell must keep NW_b1 from them (Euclidean).
Same rule value as the kit's, read from the rules table; it adds a check and waives none.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from adept_slice.layout.rules import layer, rules



@dataclass
class WellCheck:
    ok: bool
    violations: int
    min_space_um: float | None
    switch_wells: int
    other_wells: int


def check(gds: Path, top: str | None = None, supply: str = "VDD") -> WellCheck:
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()

    def reg(name):
        return db.Region(cell.begin_shapes_rec(ly.layer(*layer(name)))).merged()

    nwell, activ, psd = reg("NWell"), reg("Activ"), reg("pSD")
    # top of the stack first; a cell has nothing above Metal3, a routed block joins true VDD up there
    stack = [reg(n) for n in ("TopMetal2", "TopVia2", "TopMetal1", "TopVia1", "Metal5", "Via4", "Metal4", "Via3",
                              "Metal3", "Via2", "Metal2", "Via1", "Metal1", "Cont")]
    seed = 8                                              # Metal3
    ntap = (activ - psd) & nwell
    # seed: metal carrying the supply label; then flood down and up the stack until nothing changes
    net = [db.Region() for _ in stack]
    # (true VDD is the Metal3 strap; kit cells name their VDDV rail "VDD" on Metal1, so only Metal3 seeds)
    texts = db.Texts(cell.begin_shapes_rec(ly.layer(*layer("Metal3.text")))).with_text(supply, False)
    net[seed] = stack[seed].interacting(texts)
    taps = db.Region()
    while True:
        before = sum(r.count() for r in net) + taps.count()
        for i in range(len(stack)):
            for j in (i - 1, i + 1):
                if 0 <= j < len(stack) and not net[j].is_empty():
                    net[i] = net[i] + stack[i].interacting(net[j])
            net[i] = net[i].merged()
        taps = ntap.interacting(net[-1])
        net[-1] = net[-1] + stack[-1].interacting(taps)
        if sum(r.count() for r in net) + taps.count() == before:
            break
    switch = nwell.interacting(taps)
    other = nwell - switch
    d = int(round(rules()["NW_b1"] * 0.001 / ly.dbu))        # rules are in nm
    viol = switch.separation_check(other, d, False, db.Metrics.Euclidian)
    n = viol.count()
    space = None
    if switch.count() and other.count():
        close = switch.separation_check(other, 10 * d, False, db.Metrics.Euclidian)
        dist = [ep.distance() for ep in close.each()]
        space = min(dist) * ly.dbu if dist else None
    return WellCheck(n == 0, n, space, switch.count(), other.count())
