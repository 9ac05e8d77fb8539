"""Can a footer gate unmodified kit cells? The substrate experiment.

Kit cells tie the substrate to their VSS pin with a P+ tap under the rail. On a footer's VSSV that tap puts
VSSV onto the common p-substrate, which true VSS taps everywhere else (the footer's own body tap among them).
The kit offers one way to isolate a p-region: nBuLay under it, closed by an NWell ring that overlaps the
nBuLay (NBL.*, nmosi.* rules; LVS: iso_pwell = nBuLay AND NWell holes, a net of its own).

Two layouts, both a footer slice with kit cells on its VSSV, `gap_sites` apart:
- "plain": the kit cells unmodified in the common substrate;
- "iso": the same cells inside an nBuLay with an NWell ring (on VDD, merged with the kit cells' own wells).
For each: kit DRC, kit LVS against two schematics (VSSV its own net; VSSV joined to VSS), Magic extraction,
and an ngspice operating point with the footer off (SLEEP_B = 0): the current from VDD, the current the footer
carries, the VSSV voltage. Magic extracts no well diodes, so the iso case adds the kit's `isolbox` model
(diodes.lib: iso-pwell/nBuLay and nBuLay/substrate junctions) with the drawn nBuLay size, and the plain
case is also simulated with VSSV and VSS kept apart by a substrate resistance (the extraction deck's pwell
sheet resistance times the squares between the taps) to show that no plausible value changes the result.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from adept_slice.layout.build import BUILD, build
from adept_slice.layout.compose import Composer
from adept_slice.layout.rules import frame, kit_path, layer, rules
from adept_slice.sim.pex import extract, ports
from adept_slice.sim.spice import CORNERS, header, run
from adept_slice.verify.cdl import flatten
from adept_slice.verify.kit import run_drc, run_lvs

KIT = ("sg13g2_tiehi", "sg13g2_tielo", "sg13g2_tiehi", "sg13g2_tielo")
NBULAY = (32, 0)
PWELL_SHEET = 3000.0     # Ω/sq: ihp-sg13g2-extract.tech "resist (pwell,digisub)/well 3000000" (mΩ/sq)


@dataclass
class IsoGeom:
    nbl: db.Box          # drawn nBuLay
    ring: list           # NWell ring boxes


def _ring(x0: int, x1: int) -> IsoGeom:
    """nBuLay + NWell ring around the kit cells' p-region from x0 to x1 (one row, N orientation), from the
    rules: ring NWell nmosi_c from every iso Activ and at least nmosi_d wide inside nBuLay; nBuLay encloses
    the iso Activ by nmosi_b. The kit Activ spans the cells' full width and reaches y = -tap/2 (rail tap)."""
    r = rules()
    t = 150                                   # kit rail tap half height (sg13g2 cells: Activ y -0.15..0.15)
    enc, sp, wd = r["nmosi_b"], r["nmosi_c"], r["nmosi_d"]
    wr = max(wd, enc - sp)                    # ring wide enough that nBuLay = ring outline encloses by nmosi_b
    fr = frame()
    top = fr.nwell_y0 + max(wd, enc)          # nBuLay up into the kit wells (ring top = kit wells)
    nbl = db.Box(x0 - sp - wr, -t - sp - wr, x1 + sp + wr, top)
    ring = [db.Box(nbl.left, nbl.bottom, x0 - sp, fr.row_height + fr.nwell_overhang),
            db.Box(x1 + sp, nbl.bottom, nbl.right, fr.row_height + fr.nwell_overhang),
            db.Box(nbl.left, nbl.bottom, nbl.right, -t - sp),
            db.Box(nbl.left, fr.nwell_y0, nbl.right, fr.row_height + fr.nwell_overhang)]
    return IsoGeom(nbl, ring)


def layout(variant: str, footer: str = "ftr_lv_x1", gap_sites: int = 6, out: Path | None = None):
    """Footer | gap | kit cells, one row, rails bridged over the gap. Returns (gds, top, geometry or None)."""
    fr = frame()
    out = out or BUILD / "footer_iso" / variant
    top = f"fiso_{variant}"
    comp = Composer(top)
    _, fgds = build(footer)
    comp.load(fgds, footer)
    fd = build(footer)[0]
    x = comp.row([footer], 0, 0)
    gap = gap_sites * fr.site
    x0 = x + gap
    x1 = comp.row(list(KIT), x0, 0)
    ly, c = comp.ly, comp.top
    m1 = ly.layer(*layer("Metal1"))
    h = fr.rail_width // 2
    c.shapes(m1).insert(db.Box(x, -h, x0, h))                      # VSSV rail over the gap
    c.shapes(m1).insert(db.Box(x, fr.row_height - h, x0, fr.row_height + h))   # VDD rail
    nw = ly.layer(*layer("NWell"))
    c.shapes(nw).insert(db.Box(x, fr.nwell_y0, x0, fr.row_height + fr.nwell_overhang))  # VDD wells merged
    geom = None
    if variant == "iso":
        geom = _ring(x0, x1)
        for b in geom.ring:
            c.shapes(nw).insert(b)
        c.shapes(ly.layer(*NBULAY)).insert(geom.nbl)
    # kit cells' own labels off (flattened names would collide); ours name the nets
    for name in set(KIT):
        kc = ly.cell(name)
        for li in ly.layer_indexes():
            for s in list(kc.shapes(li).each(db.Shapes.STexts)):
                kc.shapes(li).erase(s)
    # top-level pins (Magic exports a net as a port only from a pin shape with its label)
    pins = [("Metal1", "VSSV", db.Box(x, -h, x0, h)), ("Metal1", "VDD", db.Box(x, fr.row_height - h, x0, fr.row_height + h))]
    for pname in ("VSS", "SLEEP_B"):
        metal, b = fd.pins[pname][0]
        pins.append((metal, pname, db.Box(b.x0, b.y0, b.x1, b.y1)))
    for metal, pname, b in pins:
        c.shapes(ly.layer(*layer(f"{metal}.pin"))).insert(b)
        c.shapes(ly.layer(*layer(f"{metal}.text"))).insert(db.Text(pname, db.Trans(b.center().x, b.center().y)))
    gds = comp.write(out / f"{top}.gds")
    return gds, top, geom


def schematic(top: str, footer: str, out: Path, merged: bool) -> Path:
    vssv = "VSS" if merged else "VSSV"
    insts = [("f", footer, {"SLEEP_B": "SLEEP_B", "VDD": "VDD", "VSS": "VSS", "VSSV": vssv})]
    insts += [(f"k{i}", n, {"VDD": "VDD", "VSS": vssv}) for i, n in enumerate(KIT)]
    p = out / f"{top}{'_merged' if merged else ''}.cdl"
    p.write_text(flatten(top, ["SLEEP_B", "VDD", "VSS"] + ([] if merged else ["VSSV"]), insts))
    return p


def _op(pex: Path, top: str, corner, extra: str = "", rsub: float | None = None, on: bool = False) -> dict:
    """Operating point with the footer off (SLEEP_B = 0) or on. rsub: a resistor from VSSV to VSS standing for
    the substrate path (on a netlist where VSSV is a net of its own)."""
    pl = ports(pex, top)
    nets = {"SLEEP_B": "slb", "VDD": "vdd", "VSS": "vss_f", "VSSV": "vssv"}
    x = "XB " + " ".join(nets.get(p, f"n_{p}") for p in pl) + f" {top}"
    sub = f"RSUB vssv vss_k {rsub}\nVKS vss_k 0 0\n" if rsub else ""
    meas_sub = 'let isub = i(vks)\necho "RESULT isub $&isub"' if rsub else ""
    vssv = 'echo "RESULT vssv $&v(vssv)"' if "VSSV" in pl else ""
    return run(f"""* footer isolation: operating point
{header(corner)}
.lib cornerDIO.lib dio_tt
{pex.read_text()}
VVDD vdd 0 {corner.vdd}
VSL slb 0 {corner.vdd if on else 0}
VFS vss_f 0 0
{sub}{extra}
{x}
{'.nodeset v(vssv)=0.1' if 'VSSV' in pl else ''}
.control
op
let itot = -i(vvdd)
let ifoot = i(vfs)
echo "RESULT itot $&itot"
echo "RESULT ifoot $&ifoot"
{vssv}
{meas_sub}
.endc
.end
""")


def min_gap(footer: str) -> int:
    """Sites between a footer (or any cell with N+ Activ at its edge margin) and the isolated kit cells: the
    ring outside the kit Activ (nmosi_c + ring width) plus the nBuLay space to unrelated N+ Activ (NBL_e),
    less the neighbour's Activ edge margin."""
    from adept_slice.layout.draw import bands
    r = rules()
    g = _ring(0, 0)
    need = -g.nbl.left + max(r["NBL_e"], r["NBL_f"]) - bands().edge_activ
    return -(-need // frame().site)


def experiment(footer: str = "ftr_lv_x1", progress=print) -> dict:
    res = {}
    gap = min_gap(footer)
    for variant in ("plain", "iso"):
        out = BUILD / "footer_iso" / variant
        gds, top, geom = layout(variant, footer, gap_sites=gap, out=out)
        d = run_drc(gds, top, out / "drc")
        lv = {m: run_lvs(gds, schematic(top, footer, out, m), top, out / f"lvs_{'merged' if m else 'split'}")
              for m in (False, True)}
        joined = ""
        for f in (out / "lvs_split").glob("*_extracted.cir"):
            joined = " ".join(sorted({n for n in re.findall(r"\S*VSS\S*", f.read_text())}))
        pex = extract(gds, top, out / "pex", mode="cc")
        row = {"drc": d, "lvs": lv, "lvs_vss_nets": joined, "ports": ports(pex, top), "geom": geom, "sim": {},
               "gap_sites": gap}
        for cn in ("tt", "tt125"):
            c = CORNERS[cn]
            if variant == "iso":
                nb = geom.nbl
                iso = f"XISO vssv vdd vss_f isolbox l={nb.width() / 1000:g}u w={nb.height() / 1000:g}u\n"
                row["sim"][cn] = {"off": _op(pex, top, c, iso), "on": _op(pex, top, c, iso, on=True),
                                  "off_nodiode": _op(pex, top, c)}
            else:
                row["sim"][cn] = {"off": _op(pex, top, c), "on": _op(pex, top, c, on=True)}
        res[variant] = row
    # the plain layout's extraction joins VSSV to VSS (zero ohms); the same cells with VSSV kept apart by a
    # substrate resistance (the iso netlist, whose devices are the same), from the deck's sheet resistance
    # over the squares between the kit taps and the footer's body tap (gap over the p-region height) and
    # 1000x that, to show that the value does not matter
    pex = extract(BUILD / "footer_iso" / "iso" / "fiso_iso.gds", "fiso_iso", BUILD / "footer_iso" / "iso" / "pex", mode="cc")
    sq = (gap * frame().site) / frame().nwell_y0
    rs = PWELL_SHEET * sq
    res["rsub"] = {"r": rs, "squares": sq,
                   "sim": {cn: {f"{k:g}": _op(pex, "fiso_iso", CORNERS[cn], rsub=rs * k) for k in (1, 1000)}
                           for cn in ("tt", "tt125")}}
    progress(f"footer isolation: {res}")
    return res
