"""Sign-off of a routed block: kit DRC (all tables but density), the device-aware switch-well check (NW.b1
across the headers, layout/wellcheck.py), kit LVS in deep mode (VDD, VDDV and VSS must come out as three
ports); Magic extraction. (The faults that show the LVS sees what the power network must not be are planted in
copies of a routed block by the tests: tests/fixtures/faults/block_*.py.)"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from adept_slice.block.pnr import Routed
from adept_slice.layout import wellcheck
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
