"""Sign-off of a routed block: kit DRC (all tables but density), the device-aware switch-well check (NW.b1
across the headers, layout/wellcheck.py), kit LVS in deep mode (VDD, VDDV and VSS must come out as three
ports); Magic extraction; two fault demonstrations that the LVS sees what the power network must not be."""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from adept_slice.block.pnr import Routed, load
from adept_slice.layout import wellcheck
from adept_slice.layout.rules import layer
from adept_slice.layout.wellcheck import WellCheck
from adept_slice.sim import pex
from adept_slice.verify.kit import DrcResult, LvsResult, run_drc, run_lvs

LVS_ARGS = ("--run_mode=deep",)     # flat mode merges the subcells' pin labels into the top nets' names


@dataclass
class BlockSignoff:
    drc: DrcResult
    well: WellCheck | None          # gated blocks only
    lvs: LvsResult
    times: dict[str, float] = field(default_factory=dict)
    slices_in_netlist: int | None = None    # header slices in the LVS netlist (gated): LVS proves the layout
                                            # equals the netlist, this that the netlist still has its switch

    @property
    def ok(self) -> bool:
        return (self.drc.ok and (self.well is None or self.well.ok) and self.lvs.ok
                and (self.slices_in_netlist is None or self.slices_in_netlist >= 1))


def check(routed: Routed, out: Path, jobs: int = 8) -> BlockSignoff:
    out = Path(out)
    times = {}
    t0 = time.time()
    drc = run_drc(routed.gds, routed.top, out / "drc", args=(f"--mp={max(1, jobs)}",))
    times["drc"] = time.time() - t0
    well = None
    if routed.gated:
        t0 = time.time()
        well = wellcheck.check(routed.gds, routed.top)
        times["wellcheck"] = time.time() - t0
        if well.switch_wells == 0:     # the check would pass vacuously: the VDD seed was not found
            well.ok = False
    t0 = time.time()
    lvs = run_lvs(routed.gds, routed.cdl, routed.top, out / "lvs", args=LVS_ARGS)
    times["lvs"] = time.time() - t0
    if lvs.ok:
        lvs = _three_supplies(routed, lvs)
    n = None
    if routed.gated:
        n = len(re.findall(r"^Xsw_r\d+_s\d+\b.*?\bhdr_\w+\s*$", _joined(routed.cdl), re.M))
        if routed.slices and n != routed.slices:
            lvs = LvsResult(False, lvs.match, lvs.port_mismatch,
                            f"{n} header slices in the netlist, {routed.slices} asked", lvs.run_dir)
    return BlockSignoff(drc, well, lvs, times, n)


def _joined(cdl: Path) -> str:
    """CDL text with continuation lines joined."""
    return re.sub(r"\n\+", " ", Path(cdl).read_text())


def _three_supplies(routed: Routed, lvs: LvsResult) -> LvsResult:
    """A match must keep the supplies apart: VDD, VSS (and VDDV when gated) are distinct ports of the layout
    netlist the LVS extracted."""
    want = {"VDD", "VSS"} | ({"VDDV"} if routed.gated else set())
    found = set()
    for f in Path(lvs.run_dir).glob("*.cir"):
        # the port list runs on over "+" continuation lines
        m = re.search(rf"^\.SUBCKT\s+{re.escape(routed.top)}\s+(.*?)(?=^[^+\s])", f.read_text() + "\n*",
                      re.M | re.S | re.I)
        if m:
            found |= set(m.group(1).replace("+", " ").split())
    if not found:
        return lvs
    merged = [p for p in found if "|" in p and set(p.split("|")) & want]
    if not want <= found or merged:
        return LvsResult(False, lvs.match, lvs.port_mismatch,
                         f"supplies not separate in the extracted layout (ports {sorted(found & want)}, merged "
                         f"{merged})", lvs.run_dir)
    return lvs


def extract(routed: Routed, out: Path) -> Path:
    """Magic extraction (C with coupling) of the routed block into an ngspice netlist."""
    return pex.extract(routed.gds, routed.top, Path(out), mode="cc")


# ------------------------------------------------------------------------------------------------ faults

def _vdd_column_strap(def_file: Path) -> tuple[int, int, int]:
    """(x, y0, y1) in DEF units of the tallest true-VDD Metal3 strap (the first column strap)."""
    text = Path(def_file).read_text()
    sec = re.search(r"^SPECIALNETS.*?^\s+- VDD\b(.*?);\s*$", text, re.S | re.M)
    best = None
    for m in re.finditer(r"Metal3 (\d+) \+ SHAPE STRIPE \( (\d+) (\d+) \) \( (?:\*|\2) (\d+) \)", sec.group(1)):
        w, x, y0, y1 = map(int, m.groups())
        if w and (best is None or y1 - y0 > best[2] - best[1]):
            best = (x, y0, y1)
    if best is None:
        raise ValueError(f"no true-VDD Metal3 strap in {def_file}")
    return best


def fault_vdd_rail_short(routed: Routed | Path, out: Path) -> LvsResult:
    """The routed gated block with true VDD shorted to a followpin VDDV rail: a Via1 / Metal2 / Via2 stack
    from the VDD column strap down onto a VDDV rail (the lowest one where no other Metal2 is near, so that
    only VDD and VDDV join). LVS must fail. routed: the record or the directory it was routed into."""
    routed = routed if isinstance(routed, Routed) else load(routed)
    if not routed.gated:
        raise ValueError("the VDD-to-rail short needs a gated block")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    x, y0, y1 = _vdd_column_strap(routed.def_)
    ly = db.Layout()
    ly.read(str(routed.gds))
    top = ly.cell(routed.top)
    f = 1 / (1000 * ly.dbu)                       # DEF units (1000 per um) -> layout units
    from adept_slice.block.pnr import MARGIN_Y, ROW_H
    m2 = db.Region(top.begin_shapes_rec(ly.layer(*layer("Metal2"))))
    h = round(0.145 / ly.dbu)                     # Metal2 pad: Via 0.19 + 0.05 enclosure
    space = round(0.21 / ly.dbu)
    xc = round(x * f)
    # VDDV rails are the tops of the R0 rows (0, 2, 4, ...): the first under the strap with no Metal2 near
    for k in range(1, routed.rows + 1, 2):
        yc = round((MARGIN_Y + k * ROW_H) / ly.dbu)
        pad = db.Box(xc - h, yc - h, xc + h, yc + h)
        if yc < y0 * f or yc > y1 * f or not m2.interacting(db.Region(pad.enlarged(space, space))).is_empty():
            continue
        break
    else:
        raise ValueError(f"no free spot on the VDD strap over a VDDV rail in {routed.gds}")
    v = round(0.095 / ly.dbu)
    top.shapes(ly.layer(*layer("Metal2"))).insert(pad)
    for lname in ("Via1", "Via2"):
        top.shapes(ly.layer(*layer(lname))).insert(db.Box(xc - v, yc - v, xc + v, yc + v))
    gds = out / f"{routed.top}_vdd_rail_short.gds"
    ly.write(str(gds))
    return run_lvs(gds, routed.cdl, routed.top, out / "lvs", args=LVS_ARGS)


def fault_no_switch(routed: Routed | Path, out: Path, netlist_too: bool = False) -> LvsResult:
    """The routed gated block with its header slices left out of the layout (iso cells and the true-VDD
    wires stay). Against the block's CDL, LVS fails (the headers' devices are missing and VDD no longer
    reaches VDDV). netlist_too=True also removes them from the CDL: layout and netlist then agree and LVS
    can match; only the slice count of the netlist (check() counts them) or a simulation (VDDV is never
    powered: no handshake) shows it. routed: the record or the directory it was routed into."""
    routed = routed if isinstance(routed, Routed) else load(routed)
    if not routed.gated:
        raise ValueError("leaving out the switch column needs a gated block")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.read(str(routed.gds))
    top = ly.cell(routed.top)
    gone = 0
    for inst in list(top.each_inst()):
        if inst.cell.name.startswith("hdr_"):
            inst.delete()
            gone += 1
    if not gone:
        raise ValueError(f"{routed.gds} has no header slice")
    gds = out / f"{routed.top}_no_switch.gds"
    ly.write(str(gds))
    cdl = routed.cdl
    if netlist_too:
        cdl = out / f"{routed.top}_no_switch.cdl"
        lines, skip = [], False
        for l in routed.cdl.read_text().splitlines():
            if l.startswith("+") and skip:
                continue
            skip = bool(re.match(r"^Xsw_r\d+_s\d+\b", l))
            if not skip:
                lines.append(l)
        cdl.write_text("\n".join(lines) + "\n")
    return run_lvs(gds, cdl, routed.top, out / ("lvs_both" if netlist_too else "lvs"), args=LVS_ARGS)


fault_vdd_on_rail = fault_vdd_rail_short      # the name tests/test_9_block.py uses
