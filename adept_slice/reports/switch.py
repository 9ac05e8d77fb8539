"""Header switch report: extracted slices simulated with the kit's PSP models.

`adept-slice switch-report` → reports/switch.md: the lv channel-length sweep (the chosen L comes from it),
and for each flavour and drive at tt/ss/ff (1.2 V, 25 °C) and tt 125 °C: on-resistance, off leakage, SLEEP
gate capacitance, area, Ron·area, Ron·Ioff; the same at the kit's 1.5 V Liberty corners (typ 1.50 V 25 °C,
slow 1.35 V 125 °C, fast 1.65 V −40 °C); also the leakage of the same slice with its NWell on VDDV."""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from adept_slice import figures
from adept_slice.layout import cells
from adept_slice.sim.spice import CORNERS, KIT_CORNERS
from adept_slice.sim.switch import measure, measure_corner, measure_footer, slice_pex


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


def ftr_length_sweep(lengths=(130, 200, 300, 400, 500), jobs: int = 4) -> tuple[list[dict], int]:
    """ftr_lv_x1 redrawn at each L, chosen by the headers' criterion (least Ron·Ioff(125 °C)·Ron·area)."""
    def one(l):
        pex, top, area = slice_pex("ftr_lv_x1", l=l)
        tt = measure_footer(pex, top, "tt", cap=False)
        hot = measure_footer(pex, top, "tt125", cap=False)
        return {"l": l, "area": area, "ron": tt["ron"], "ioff": tt["ioff_vssv1"], "ioff125": hot["ioff_vssv1"]}
    with ThreadPoolExecutor(jobs) as ex:
        rows = list(ex.map(one, lengths))
    choice = min(rows, key=lambda r: r["ron"] * r["ioff125"] * r["ron"] * r["area"])["l"]
    return rows, choice


def _footer_isolation_section(iso: dict) -> list[str]:
    """The substrate experiment (sim/footer_iso.py): can a footer gate unmodified kit cells?"""
    pa = lambda v: f"{v * 1e12:.3g}"
    pl, io, rs = iso["plain"], iso["iso"], iso["rsub"]
    nb = io["geom"].nbl
    lv = lambda row, m: "match" if row["lvs"][m].ok else "**no match**" + (
        f" ({row['lvs'][m].port_mismatch} port mismatch)" if row["lvs"][m].port_mismatch else "")
    L = ["", "## Footer isolation: kit cells on VSSV (measured first)", "",
         "Kit cells carry a P+ substrate tap under their VSS rail. On a footer's VSSV that tap joins VSSV to the "
         "common p-substrate, which true VSS taps everywhere else (the footer's own body tap among them). The kit "
         "isolates a p-region with nBuLay closed by an NWell ring that overlaps it (NBL.*, nmosi.* rules; the kit "
         "LVS derives iso_pwell = nBuLay AND NWell holes as a net of its own, Magic excludes nBuLay regions from "
         "the substrate). Experiment (`adept_slice/sim/footer_iso.py`, build/footer_iso/): `ftr_lv_x1`, a gap of "
         f"{pl['gap_sites']} sites (the ring plus NBL.e, from the rules), then sg13g2_tiehi, tielo, tiehi, tielo "
         "on its VSSV, one row; \"plain\": the kit cells as they are; \"iso\": the same cells inside an nBuLay "
         f"({nb.width() / 1000:g} × {nb.height() / 1000:g} µm) with an NWell ring on VDD (ring = nmosi.c "
         "spacing + width so that the nBuLay encloses the iso Activ by nmosi.b; the kit cells' wells close it at "
         "the top). Kit DRC (all tables but density, extra rules on), kit LVS against a schematic with VSSV "
         "its own net, Magic CC extraction, ngspice operating points (tt models).", "",
         "| | plain (kit cells unmodified) | iso (nBuLay + NWell ring) |", "|---|---|---|",
         f"| kit DRC | {'clean' if pl['drc'].ok else pl['drc'].counts} | {'clean' if io['drc'].ok else io['drc'].counts} |",
         f"| kit LVS, VSSV its own net | {lv(pl, False)} (extracted ground net: `{pl['lvs_vss_nets']}`) | "
         f"{lv(io, False)} (nets `{io['lvs_vss_nets']}`) |",
         f"| Magic extraction, top ports | {', '.join(pl['ports'])} (VSSV merged into VSS) | {', '.join(io['ports'])} |"]
    for cn in ("tt", "tt125"):
        a, b = pl["sim"][cn], io["sim"][cn]
        L.append(f"| {cn}: current from VDD, footer on / off pA | {pa(a['on']['itot'])} / {pa(a['off']['itot'])} | "
                 f"{pa(b['on']['itot'])} / {pa(b['off']['itot'])} (without the isolbox junctions "
                 f"{pa(b['off_nodiode']['itot'])}) |")
        L.append(f"| {cn}: VSSV with the footer off | 0 (it is VSS) | {b['off']['vssv'] * 1000:.3g} mV |")
    r1 = rs["sim"]
    L += ["", f"The plain layout's extraction joins VSSV to VSS with zero resistance. Kept apart by a substrate "
          f"resistance instead (same cells, VSSV a net of its own, a resistor VSSV–VSS of the extraction deck's "
          f"pwell sheet resistance {PWELL_SHEET:g} Ω/□ × {rs['squares']:.2f} □ = {rs['r']:.0f} Ω, and 1000× that), "
          "with the footer off:", "",
          "| corner | R substrate | through the substrate pA | through the footer pA | VSSV |", "|---|---|---|---|---|"]
    for cn in ("tt", "tt125"):
        for k, m in r1[cn].items():
            L.append(f"| {cn} | {rs['r'] * float(k):.3g} Ω | {pa(m['isub'])} | {pa(m['ifoot'])} | {m['vssv'] * 1e6:.3g} µV |")
    L += ["", "Result: **a footer cannot gate unmodified kit cells in SG13G2 without isolation.** Their rail taps "
          "short VSSV to VSS through the substrate (kit LVS: one net `VSS|VSSV`, the footer's source and drain "
          "shorted; extraction: VSSV is VSS); with the footer off all the leakage flows through the substrate "
          "and the gated cells leak exactly what they leak ungated. With nBuLay and an NWell ring the kit DRC "
          "is clean, the kit LVS extracts VSSV as its own net and matches, and the footer gates: the current "
          "then flows through the footer, plus the nBuLay junctions (kit `isolbox` model, not extracted by "
          "Magic, added with the drawn nBuLay size): the nBuLay–substrate diode from VDD to VSS is the "
          "leakage cost of isolation (the difference of the two iso columns, largest at 125 °C).", "",
          "Isolation cost in area: the ring and nBuLay need nmosi.c + ring (to nmosi.b) = "
          f"{-_ring_left() / 1000:g} µm outside the kit Activ on each side of an isolated run, plus NBL.e "
          "(1.0 µm) to unrelated N+ Activ or NBL.f (0.5 µm) to unrelated P+: "
          f"{pl['gap_sites']} sites at each end of the run. Vertically the ring is the kit cells' own wells "
          "if both rows sharing the VSSV rail are gated (a gated row pair); a lone gated row needs an NWell "
          "ring strip under its VSSV rail, which takes the flipped row below. The experiment's load is four "
          "tie cells: much less leakage than even an x1 footer, so the gated saving it shows is small (at 125 °C "
          "VSSV rises only a few mV); the isolation question does not depend on it."]
    return L


def _ring_left() -> int:
    from adept_slice.sim.footer_iso import _ring
    return _ring(0, 0).nbl.left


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
        hi = {c.name: measure_corner(pex, top, c) for c in KIT_CORNERS.values() if c.family == 1.5}
        return n, area, rows, alt, hi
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
    for n, area, rows, alt, hi in results:
        for c, m in rows.items():
            L.append(f"| {n} | {c} | {m['ron']:.0f} | {m['ioff_vddv0'] * 1e12:.3g} | {m['ioff_vddv1'] * 1e12:.3g} | "
                     f"{m['cg'] * 1e15:.2f} | {area:.2f} | {m['ron'] * area:.0f} | "
                     f"{m['ron'] * m['ioff_vddv0'] * 1e12:.3g} |")
    L += ["", "## Slices at the kit's 1.5 V corners", "",
          "The kit characterises its thin-oxide cells in a 1.5 V family as well (its Liberty files "
          "typ_1p50V_25C, slow_1p35V_125C, fast_1p65V_m40C); our Liberty has the same six corners. Same benches, "
          "VDD and SLEEP swing at the corner's voltage; Ron at a 50 mV drop, Ioff with VDDV at 0 V and at VDD.", "",
          "| cell | corner | VDD V | Ron Ω | Ioff VDDV=0 pA | Ioff VDDV=VDD pA | Cg fF | Ron·Ioff Ω·pA |",
          "|---|---|---|---|---|---|---|---|"]
    for n, area, rows, alt, hi in results:
        for c, m in hi.items():
            L.append(f"| {n} | {c} | {m['vdd']:.2f} | {m['ron']:.0f} | {m['ioff_vddv0'] * 1e12:.3g} | "
                     f"{m['ioff_vddv1'] * 1e12:.3g} | {m['cg'] * 1e15:.2f} | {m['ron'] * m['ioff_vddv0'] * 1e12:.3g} |")
    L += ["", "## Isolation cost: the same slices with their NWell on VDDV (the first header type of section 2.2.2, "
          "Substrate Biasing and Layout of Switch, of \"Physical Design Methodology of Power Gating Circuits for "
          "Standard-Cell-Based Design\")", "",
          "With the body on VDDV the source junction (P+ on VDD in an NWell at VDDV) is forward biased as soon "
          "as VDDV collapses, so the leakage at VDDV = 0 is a junction current, not subthreshold.", "",
          "| cell | corner | Ioff VDDV=0, NWell on VDD pA | Ioff VDDV=0, NWell on VDDV pA | Ioff VDDV=VDD, NWell on VDDV pA |",
          "|---|---|---|---|---|"]
    for n, area, rows, alt, hi in results:
        for c, m in alt.items():
            L.append(f"| {n} | {c} | {rows[c]['ioff_vddv0'] * 1e12:.3g} | {m['ioff_vddv0'] * 1e12:.3g} | "
                     f"{m['ioff_vddv1'] * 1e12:.3g} |")
    L += _isolation_section()
    figs = {"hdr_lv": {"l_choice_nm": choice, "l_drawn_nm": cur},
            "slices": {n: {c: {"ron_ohm": rows[c]["ron"], "ioff_vddv0_pA": rows[c]["ioff_vddv0"] * 1e12}
                           for c in ("tt", "tt125")} | {"area_um2": area}
                       for n, area, rows, alt, hi in results}}
    L += footer_sections(results, jobs, progress, figs)
    wall = time.time() - t0
    L += ["", f"Wall time {wall:.0f} s."]
    figs["wall_s"] = round(wall)
    out.parent.mkdir(exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    figures.save(out, figs, "adept-slice switch-report")
    progress(f"wrote {out}")
    return out


def footer_isolation_figures(iso: dict) -> dict:
    """The isolation experiment's currents from VDD with the footer off against on (on: the gated cells as if
    ungated), per corner; plain: the kit cells unmodified (their rail taps join VSSV to the substrate)."""
    out = {}
    for cn in ("tt", "tt125"):
        pl, io = iso["plain"]["sim"][cn], iso["iso"]["sim"][cn]
        suffix = "" if cn == "tt" else f"_{cn}"
        out[f"kit_cells_off_ratio{suffix}"] = pl["off"]["itot"] / pl["on"]["itot"]
        out[f"kit_cells_off_ratio{suffix}_text"] = (
            f"{cn}: current from VDD of the unmodified kit cells on VSSV, footer off {pl['off']['itot'] * 1e12:.3g} pA "
            f"against footer on (ungated) {pl['on']['itot'] * 1e12:.3g} pA")
        out[f"iso_cells_off_ratio{suffix}"] = io["off"]["itot"] / io["on"]["itot"]
        out[f"iso_cells_off_ratio{suffix}_text"] = (
            f"{cn}: the same cells in nBuLay + NWell ring, footer off {io['off']['itot'] * 1e12:.3g} pA (isolbox "
            f"junctions included) against footer on {io['on']['itot'] * 1e12:.3g} pA")
        out[f"kit_cells_on_pA_{cn}"] = pl["on"]["itot"] * 1e12
        out[f"kit_cells_off_pA_{cn}"] = pl["off"]["itot"] * 1e12
        out[f"iso_cells_off_pA_{cn}"] = io["off"]["itot"] * 1e12
    out["kit_cells_plain_drc_clean"] = bool(iso["plain"]["drc"].ok)
    out["iso_drc_clean"] = bool(iso["iso"]["drc"].ok)
    out["kit_cells_plain_lvs_match"] = bool(iso["plain"]["lvs"][False].ok)
    out["iso_lvs_match"] = bool(iso["iso"]["lvs"][False].ok)
    return out


def footer_sections(hdr_results: list, jobs: int = 4, progress=print, figs: dict | None = None) -> list[str]:
    """Footer slices: isolation experiment, lv L sweep, slices at 4 corners, footer against header. figs: the
    report's figures, which get the footer's ("footer", "ftr_lv", "slices")."""
    from adept_slice.sim.footer_iso import PWELL_SHEET, experiment  # noqa: F401
    globals()["PWELL_SHEET"] = PWELL_SHEET
    progress("switch-report: footer isolation experiment")
    iso = experiment(progress=progress)
    progress("switch-report: footer lv channel-length sweep")
    sweep, choice = ftr_length_sweep(jobs=jobs)
    names = [n for n in cells.all_cells() if n.startswith("ftr_")]
    progress(f"switch-report: extracting and simulating {len(names)} footer slices at {len(CORNERS)} corners")

    def one(n):
        pex, top, area = slice_pex(n)
        return n, area, {c: measure_footer(pex, top, c) for c in CORNERS}
    with ThreadPoolExecutor(jobs) as ex:
        results = list(ex.map(one, names))
    L = _footer_isolation_section(iso)
    L += ["", "## Footer lv channel length (ftr_lv_x1 redrawn at each L; tt)", "",
          "Ioff: current into VSSV with SLEEP_B low and VSSV at VDD (the gated logic's ground collapsed up to VDD).", "",
          "| L µm | area µm² | Ron Ω | Ioff 25 °C pA | Ioff 125 °C pA | Ron·area Ω·µm² | Ron·Ioff(125 °C) Ω·pA | "
          "product (×1e9) |", "|---|---|---|---|---|---|---|---|"]
    for r in sweep:
        L.append(f"| {r['l'] / 1000:g} | {r['area']:.2f} | {r['ron']:.0f} | {r['ioff'] * 1e12:.1f} | "
                 f"{r['ioff125'] * 1e12:.0f} | {r['ron'] * r['area']:.0f} | {r['ron'] * r['ioff125'] * 1e12:.3g} | "
                 f"{r['ron'] * r['ioff125'] * 1e12 * r['ron'] * r['area'] / 1e9:.1f} |")
    cur = cells.get("ftr_lv_x1").params["l"]
    if figs is not None:
        figs["footer"] = footer_isolation_figures(iso)
        figs["ftr_lv"] = {"l_choice_nm": choice, "l_drawn_nm": cur}
        figs.setdefault("slices", {}).update(
            {n: {c: {"ron_ohm": rows[c]["ron"], "ioff_vssv1_pA": rows[c]["ioff_vssv1"] * 1e12} for c in ("tt", "tt125")}
             | {"area_um2": area} for n, area, rows in results})
    L += ["", f"Chosen by the sweep (the headers' criterion): L = {choice / 1000:g} µm. The lv footers are drawn "
          f"with L = {cur / 1000:g} µm" + ("." if cur == choice else " (**differs from the sweep's choice**)."), "",
          "## Footer slices", "",
          "Ron: VSSV→VSS at a 50 mV drop, SLEEP_B high. Ioff VSSV=VDD: SLEEP_B low, VSSV held at VDD (collapsed); "
          "VSSV=0: no drop across the switch. Cg: SLEEP_B charge for a 0→VDD step ÷ VDD. hv footers: W per "
          "finger is what is left between the VSSV rail's oxide margin (ThickGateOx kept TGO_e/2 off the edge, "
          "TGO_c around Activ) and NW_d1 below the VDD well.", "",
          "| cell | corner | Ron Ω | Ioff VSSV=VDD pA | Ioff VSSV=0 pA | Cg fF | area µm² | Ron·area Ω·µm² | "
          "Ron·Ioff Ω·pA |", "|---|---|---|---|---|---|---|---|---|"]
    for n, area, rows in results:
        for c, m in rows.items():
            L.append(f"| {n} | {c} | {m['ron']:.0f} | {m['ioff_vssv1'] * 1e12:.3g} | {m['ioff_vssv0'] * 1e12:.3g} | "
                     f"{m['cg'] * 1e15:.2f} | {area:.2f} | {m['ron'] * area:.0f} | {m['ron'] * m['ioff_vssv1'] * 1e12:.3g} |")
    hdr = {n: (area, rows) for n, area, rows, *_ in hdr_results}
    from adept_slice.layout.cells.header import switch_frame
    from adept_slice.layout.rules import frame
    iso_w = 2 * switch_frame().iso_sites * frame().site / 1000
    ring_w = 2 * iso["plain"]["gap_sites"] * frame().site / 1000
    L += ["", "## Footer against header (tt; Ioff with the switched rail collapsed; 125 °C in brackets)", "",
          "| flavour, drive | header Ron Ω | footer Ron Ω | header Ioff pA | footer Ioff pA | header Ron·area Ω·µm² | "
          "footer Ron·area Ω·µm² | header Ron·Ioff Ω·pA | footer Ron·Ioff Ω·pA |", "|---|---|---|---|---|---|---|---|---|"]
    for fl in ("lv", "hv"):
        for x in (1, 2, 4):
            ha, hr = hdr[f"hdr_{fl}_x{x}"]
            fa, fr_ = next((a, r) for n, a, r in results if n == f"ftr_{fl}_x{x}")
            h, f, h1, f1 = hr["tt"], fr_["tt"], hr["tt125"], fr_["tt125"]
            L.append(f"| {fl} x{x} | {h['ron']:.0f} | {f['ron']:.0f} | {h['ioff_vddv0'] * 1e12:.3g} ({h1['ioff_vddv0'] * 1e12:.3g}) | "
                     f"{f['ioff_vssv1'] * 1e12:.3g} ({f1['ioff_vssv1'] * 1e12:.3g}) | {h['ron'] * ha:.0f} | {f['ron'] * fa:.0f} | "
                     f"{h['ron'] * h['ioff_vddv0'] * 1e12:.3g} | {f['ron'] * f['ioff_vssv1'] * 1e12:.3g} |")
    b = iso["iso"]["sim"]["tt125"]
    L += ["", "Isolation cost, per switch block (not per slice):", "",
          f"- header: two isolators, {iso_w:g} µm of row (NWell budget NW_b1); no leakage cost (the switch well "
          "is on true VDD, reports above).",
          "- footer gating our cells without a substrate tap on VSSV: none (the slice abuts kit cells; its well is "
          "the row's VDD well).",
          f"- footer gating kit cells: nBuLay + NWell ring, {ring_w:g} µm of row at the ends of each isolated run, "
          "gated rows in pairs sharing the VSSV rail (or a ring strip that takes the row below), and the "
          f"nBuLay–substrate junction leakage VDD→VSS: {(b['off']['itot'] - b['off_nodiode']['itot']) * 1e12:.3g} pA at "
          f"125 °C for the experiment's {iso['iso']['geom'].nbl.width() * iso['iso']['geom'].nbl.height() / 1e6:.1f} µm² "
          "nBuLay, which stays whether the block sleeps or not.", "",
          "Reading: per area the lv footer conducts several times better than the lv header (NMOS, and a device "
          "band not squeezed by a true-VDD well between VDDV wells), and leaks more per slice; Ron·Ioff, the "
          "figure that counts at equal Ron, is in the last two columns. The hv footer is cramped: ThickGateOx "
          "and NW_d1 leave 0.36 µm of Activ per finger in a lone row."]
    return L
