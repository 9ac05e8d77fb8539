"""Header switch report: extracted slices simulated with the kit's PSP models.

`adept-slice switch-report` → reports/switch.md: the lv channel-length sweep (the chosen L comes from it),
and for each flavour and drive at tt/ss/ff (1.2 V, 25 °C) and tt 125 °C: on-resistance, off leakage, SLEEP
gate capacitance, area, Ron·area, Ron·Ioff; also the leakage of the same slice with its NWell on VDDV."""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from adept_slice.layout import cells
from adept_slice.sim.spice import CORNERS
from adept_slice.sim.switch import measure, slice_pex


def _fmt(v, unit, scale=1.0, digits=3):
    return f"{v * scale:.{digits}g} {unit}"


def lv_length_sweep(lengths=(130, 200, 300, 400, 500), jobs: int = 4) -> tuple[list[dict], int]:
    """hdr_lv_x1 redrawn at each L, extracted and simulated at tt 25 °C and 125 °C."""
    def one(l):
        pex, top, area = slice_pex("hdr_lv_x1", l=l)
        tt = measure(pex, top, "tt", cap=False)
        hot = measure(pex, top, "tt125", cap=False)
        return {"l": l, "area": area, "ron": tt["ron"], "ioff": tt["ioff_vddv0"], "ioff125": hot["ioff_vddv0"]}
    with ThreadPoolExecutor(jobs) as ex:
        rows = list(ex.map(one, lengths))
    # at equal on-resistance a slice's leakage scales with Ron·Ioff and its area with Ron·area: choose the L
    # with the least product of the two (leakage × area at equal Ron), hot, where leakage matters
    choice = min(rows, key=lambda r: r["ron"] * r["ioff125"] * r["ron"] * r["area"])["l"]
    return rows, choice


def _isolation_section() -> list[str]:
    """The isolator width and the placement rule of each flavour, from the rules table."""
    from adept_slice.layout.cells.header import switch_frame
    from adept_slice.layout.rules import frame, kit_wells, rules
    r, fr, sf = rules(), frame(), switch_frame()
    um = lambda v: f"{v / 1000:g}"
    kw = kit_wells()
    side = lambda by: f"{by[0]}, {'right' if by[1] else 'left'} side"
    return ["", "## Isolators and placement", "",
            f"The switch well (true VDD) must keep NW_b1 = {um(r['NW_b1'])} µm from every VDDV well. The kit "
            f"wells are read from the kit GDS over all CORE cells (not assumed): they overhang their cell side by "
            f"up to {um(kw.side)} µm ({side((kw.side_cell, kw.side_mirrored))}), most by {um(fr.nwell_side)} µm, "
            f"and their outlines differ; the switch well overhangs the slice by NW_e = {um(sf.well_side)} µm so "
            "that it encloses the N+ tap at the slice edge.", "",
            f"- Row pair (hv slices; the well runs the full height): isolator ≥ NW_b1 + kit overhang + switch "
            f"overhang = {um(r['NW_b1'])} + {um(sf.kit_side)} + {um(sf.well_side)} = {um(sf.iso_need_pair)} µm "
            f"(set by {side(sf.pair_by)}).",
            f"- Lone row (lv slices): the well ends at y = {um(sf.well_y1_lone)} µm (= row height − kit top "
            f"overhang − NW_b1); each facing kit well edge needs √(NW_b1² − dy²) rounded up to the grid (dy: how "
            f"far the edge lies above the switch well) + its overhang + the switch overhang; the worst edge over "
            f"the kit needs {um(sf.iso_need_lone)} µm (set by {side(sf.lone_by)}).",
            f"- Both round up to {sf.iso_sites} sites = {um(sf.iso_sites * fr.site)} µm (iso_l, iso_r). One grid "
            "step less than either need is caught (tests/test_5_switch.py).", "",
            "Placement: lv slices go anywhere in a row between isolators, under and over kit logic (their well "
            f"lies between y = {um(sf.well_y0)} and {um(sf.well_y1_lone)} µm, which leaves an lv PMOS "
            f"{um(sf.well_y1_lone - sf.well_y0 - 2 * r['NW_c'])} µm of Activ and no room for an hv PMOS, whose "
            f"well enclosure inside ThickGateOx is NW_c1 = {um(r['NW_c1'])} µm). hv slices are placed as a row "
            "pair, the slice and its mirror in the flipped row above sharing the VDDV edge, where their wells "
            "and oxide merge; in a switch column the pairs stack, and kit rows may sit only above and below a "
            "pair.", "",
            "Blocks in neighbouring rows are aligned into columns: an isolator (no well) with kit cells beside it "
            "in one row and kit cells offset above or below leaves the two rows' VDDV wells 0.48 µm apart "
            "diagonally, a notch under NW_b (seen in the abutment test, which therefore stacks switch cells only "
            "as blocks)."]


def report(out: Path, progress=print, jobs: int = 4) -> Path:
    t0 = time.time()
    progress("switch-report: lv channel-length sweep")
    sweep, choice = lv_length_sweep(jobs=jobs)
    names = [n for n in cells.all_cells() if n.startswith("hdr_")]
    progress(f"switch-report: extracting and simulating {len(names)} slices at {len(CORNERS)} corners")

    def one(n):
        pex, top, area = slice_pex(n)
        rows = {c: measure(pex, top, c) for c in CORNERS}
        alt = {c: measure(pex, top, c, body_on_vddv=True, cap=False) for c in ("tt", "tt125")}
        return n, area, rows, alt
    with ThreadPoolExecutor(jobs) as ex:
        results = list(ex.map(one, names))
    L = ["# Header switch", "",
         "Generated by `adept-slice switch-report` from Magic RC-extracted slices simulated in ngspice with the "
         "kit's PSP models. Ron: VDD→VDDV at a 50 mV drop, SLEEP low. Ioff: current drawn from VDD with SLEEP "
         "high and VDDV held at 0 V (collapsed) or at VDD. Cg: SLEEP charge for a 0→VDD step ÷ VDD. "
         "Corners at 1.2 V: tt/ss/ff 25 °C and tt 125 °C.", "",
         "## lv channel length (hdr_lv_x1 redrawn at each L; tt)", "",
         "| L µm | area µm² | Ron Ω | Ioff 25 °C pA | Ioff 125 °C pA | Ron·area Ω·µm² | Ron·Ioff(125 °C) Ω·pA | "
         "product (×1e9) |", "|---|---|---|---|---|---|---|---|"]
    for r in sweep:
        L.append(f"| {r['l'] / 1000:g} | {r['area']:.2f} | {r['ron']:.0f} | {r['ioff'] * 1e12:.1f} | "
                 f"{r['ioff125'] * 1e12:.0f} | {r['ron'] * r['area']:.0f} | {r['ron'] * r['ioff125'] * 1e12:.3g} | "
                 f"{r['ron'] * r['ioff125'] * 1e12 * r['ron'] * r['area'] / 1e9:.1f} |")
    cur = cells.get("hdr_lv_x1").params["l"]
    L += ["", f"Chosen by the sweep: L = {choice / 1000:g} µm — at equal on-resistance a slice's leakage scales "
          "with Ron·Ioff and its area with Ron·area; the chosen L has the least product of the two (125 °C). "
          "Longer L keeps cutting leakage only slowly while area grows; the hv device leaks two to three orders "
          "less at 2–3× the Ron·area (below), which is the lv-vs-hv trade. "
          f"The lv slices are drawn with L = {cur / 1000:g} µm"
          + ("." if cur == choice else " (**differs from the sweep's choice**)."), "",
          "## Slices", "",
          "| cell | corner | Ron Ω | Ioff VDDV=0 pA | Ioff VDDV=VDD pA | Cg fF | area µm² | Ron·area Ω·µm² | "
          "Ron·Ioff Ω·pA |", "|---|---|---|---|---|---|---|---|---|"]
    for n, area, rows, alt in results:
        for c, m in rows.items():
            L.append(f"| {n} | {c} | {m['ron']:.0f} | {m['ioff_vddv0'] * 1e12:.3g} | {m['ioff_vddv1'] * 1e12:.3g} | "
                     f"{m['cg'] * 1e15:.2f} | {area:.2f} | {m['ron'] * area:.0f} | "
                     f"{m['ron'] * m['ioff_vddv0'] * 1e12:.3g} |")
    L += ["", "## Isolation cost: the same slices with their NWell on VDDV (the seeds' first header type)", "",
          "With the body on VDDV the source junction (P+ on VDD in an NWell at VDDV) is forward biased as soon "
          "as VDDV collapses, so the leakage at VDDV = 0 is a junction current, not subthreshold.", "",
          "| cell | corner | Ioff VDDV=0, NWell on VDD pA | Ioff VDDV=0, NWell on VDDV pA | Ioff VDDV=VDD, NWell on VDDV pA |",
          "|---|---|---|---|---|"]
    for n, area, rows, alt in results:
        for c, m in alt.items():
            L.append(f"| {n} | {c} | {rows[c]['ioff_vddv0'] * 1e12:.3g} | {m['ioff_vddv0'] * 1e12:.3g} | "
                     f"{m['ioff_vddv1'] * 1e12:.3g} |")
    L += _isolation_section()
    L += ["", f"Wall time {time.time() - t0:.0f} s."]
    out.parent.mkdir(exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    progress(f"wrote {out}")
    return out
