"""reports/arbitration.md: the matched delays' tracking of logic delay across corners, against the kit's delay
gates. `adept-slice arbitration-report`.

Benches: a kit inv_1 (fanout 4) shapes a 0.0966 ns ramp into the cell's input, the cell drives four
sg13g2_inv_1, at the kit's three Liberty corners. Ours
are Magic RC-extracted; the kit's cells are their schematic netlists. The logic reference is the kit's FO4
inverter in the same bench: sg13g2_inv_1 driving four sg13g2_inv_1, mean of its rise and fall delays.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells
from .build import build
from .cells.delay import FAMILY
from .char import cell_pex
from .pex import ports
from .rules import STDCELL, kit_path
from .signoff import kit_sizes
from .spice import LIB_CORNERS, header, run

SLEW = 0.0966
KIT_DELAYS = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")


def _shaped_deck(c, dut: str, netlist: str, in_edge: str, out_edge: str) -> str:
    """A kit inv_1 shapes the ramp into the DUT's input (it also drives three more inv_1: fanout 4), so the
    DUT sees the slope a logic gate gives at that corner; the DUT drives four inv_1. `dut` is the instance
    line with nodes a (input), z (output), vdd, 0."""
    V = c.vdd
    s0, s1 = (V, 0) if in_edge == "rise" else (0, V)          # the shaper inverts
    loads = "\n".join(f"XL{k} y{k} z vdd 0 sg13g2_inv_1" for k in range(4))
    side = "\n".join(f"XS{k} w{k} a vdd 0 sg13g2_inv_1" for k in range(3))
    return f"""* shaped bench at {c.name}
{header(c)}
.include {kit_path(*STDCELL, 'spice', 'sg13g2_stdcell.spice')}
{netlist}
VVDD vdd 0 {V}
VIN in 0 pwl(0 {s0} 1n {s0} {1 + SLEW / 0.6:.4f}n {s1})
XSH a in vdd 0 sg13g2_inv_1
{side}
{dut}
{loads}
.control
tran 1p 12n 0 5p
meas tran d trig v(a) val={V / 2} td=0.9n {in_edge}=1 targ v(z) val={V / 2} td=0.9n {out_edge}=1
meas tran q integ i(vvdd) from=0.9n to=12n
let e = -q*{V}
echo "RESULT d $&d"
echo "RESULT e $&e"
.endc
.end
"""


def fo4(corner_key: str) -> float:
    """The kit FO4 inverter delay (ns), mean of rise and fall, with a gate-shaped input."""
    c = LIB_CORNERS[corner_key]
    out = [run(_shaped_deck(c, "XI z a vdd 0 sg13g2_inv_1", "", ei, eo))["d"] * 1e9
           for ei, eo in (("rise", "fall"), ("fall", "rise"))]
    return sum(out) / 2


def _delays(name: str, netlist: Path, corner_key: str, ports: list[str]) -> dict:
    """Rise and fall delay (ns) and supply energy per transition (fJ; shaper and loads included, the same for
    every cell) of a non-inverting cell, with a gate-shaped input."""
    c = LIB_CORNERS[corner_key]
    nets = {"A": "a", "Z": "z", "VDDV": "vdd", "VDD": "vdd", "VSS": "0", "X": "z"}
    dut = f"XDUT {' '.join(nets[p] for p in ports)} {name}"
    res = {e: run(_shaped_deck(c, dut, f".include {netlist}", e, e)) for e in ("rise", "fall")}
    return {"rise": res["rise"]["d"] * 1e9, "fall": res["fall"]["d"] * 1e9,
            "energy": (res["rise"]["e"] + res["fall"]["e"]) / 2 * 1e15}


def delay_tracking(jobs: int = 4) -> tuple[list[str], dict]:
    corners = list(LIB_CORNERS)
    names = list(FAMILY)
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        f4 = dict(zip(corners, ex.map(fo4, corners)))
        jobs_ = [(n, c) for n in names for c in corners]
        ours = dict(zip(jobs_, ex.map(lambda nc: _delays(nc[0], cell_pex(nc[0]), nc[1],
                                                         ports(cell_pex(nc[0]), nc[0])), jobs_)))
        stdcells = kit_path(*STDCELL, "spice", "sg13g2_stdcell.spice")
        kit = dict(zip(KIT_DELAYS, ex.map(lambda k: _delays(k, stdcells, "typ", ["X", "A", "VDD", "VSS"]),
                                          KIT_DELAYS)))
    sizes = kit_sizes()
    L = ["## Matched delays: tracking of logic delay", "",
         "Bench: a kit inv_1 (fanout 4) shapes the input ramp; the cell drives four kit inverters. "
         f"Kit FO4 inverter delay: " + ", ".join(f"{c} {f4[c] * 1e3:.1f} ps" for c in corners) + ". "
         "Ratio = our rising-edge delay / FO4 at that corner; spread = (max − min) / mean of the three ratios "
         "(goal ≤ 10 %).", "",
         "| cell | stages × stack | rise typ / slow / fast ps | fall typ ps | ratio typ / slow / fast | spread |",
         "|---|---|---|---|---|---|"]
    spreads = {}
    for n in names:
        s, k = FAMILY[n]
        rises = [ours[(n, c)]["rise"] for c in corners]
        ratios = [r / f4[c] for r, c in zip(rises, corners)]
        spread = (max(ratios) - min(ratios)) / (sum(ratios) / len(ratios))
        spreads[n] = spread
        L.append(f"| {n} | {s} × {k} | " + " / ".join(f"{r * 1e3:.0f}" for r in rises)
                 + f" | {ours[(n, 'typ')]['fall'] * 1e3:.0f} | " + " / ".join(f"{q:.2f}" for q in ratios)
                 + f" | {spread:.1%} |")
    L += ["", "Against the kit's delay gates (typ, same bench):", "",
          "| cell | area µm² | rise / fall delay ps | bench energy per transition fJ |", "|---|---|---|---|"]
    for n in names:
        d, _ = build(n)
        o = ours[(n, "typ")]
        L.append(f"| {n} | {d.width * d.height / 1e6:.2f} | {o['rise'] * 1e3:.0f} / {o['fall'] * 1e3:.0f} | "
                 f"{o['energy']:.2f} |")
    for k in KIT_DELAYS:
        w, h = sizes[k]
        o = kit[k]
        L.append(f"| {k} (kit) | {w * h:.2f} | {o['rise'] * 1e3:.0f} / {o['fall'] * 1e3:.0f} | {o['energy']:.2f} |")
    return L, {"fo4": f4, "spread": spreads}


def report(out: Path, progress=print, jobs: int = 4) -> Path:
    progress("arbitration-report: matched delays against FO4 at three corners, kit delay gates")
    L = ["# Arbitration and sequencing cells", "",
         "Generated by `adept-slice arbitration-report`. Magic RC-extracted cells in ngspice with the kit's PSP "
         "models; the kit's cells from their schematic netlists (no wiring parasitics, which favours them).", ""]
    body, _ = delay_tracking(jobs)
    L += body
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    progress(f"wrote {out}")
    return out
