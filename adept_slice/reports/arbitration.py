"""reports/arbitration.md: the matched delays' tracking of logic delay across corners, against the kit's delay
gates. `adept-slice arbitration-report`.

Benches: a kit inv_1 (fanout 4) shapes a 0.0966 ns ramp into the cell's input, the cell drives four
sg13g2_inv_1, at the kit's three Liberty corners. Ours
are Magic RC-extracted; the kit's cells are their schematic netlists. The logic reference is the kit's FO4
inverter in the same bench: sg13g2_inv_1 driving four sg13g2_inv_1, mean of its rise and fall delays.
"""
from __future__ import annotations

import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from adept_slice import spec
from adept_slice.layout import cells
from adept_slice.layout.build import build
from adept_slice.layout.cells.delay import FAMILY
from adept_slice.layout.rules import STDCELL, kit_path
from adept_slice.sim.char import cell_pex
from adept_slice.sim.pex import instance, ports
from adept_slice.sim.spice import LIB_CORNERS, header, run
from adept_slice.verify.kit import kit_sizes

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


def tracking_spread(ratios: list[float]) -> float:
    """A matched delay's spread over the corners: (greatest - least) / mean of its ratios to the FO4 inverter."""
    return (max(ratios) - min(ratios)) / (sum(ratios) / len(ratios))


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
         f"(the specification's tolerance: ≤ {spec.value('tolerance.matched_delay_tracking'):.0%}).", "",
         "| cell | stages × stack | rise typ / slow / fast ps | fall typ ps | ratio typ / slow / fast | spread |",
         "|---|---|---|---|---|---|"]
    spreads = {}
    for n in names:
        s, k = FAMILY[n]
        rises = [ours[(n, c)]["rise"] for c in corners]
        ratios = [r / f4[c] for r, c in zip(rises, corners)]
        spread = tracking_spread(ratios)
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
    progress("arbitration-report: mutex2 races at three corners (bisection to the balance point, sweep)")
    L += mutex_section(jobs)
    progress("arbitration-report: lctl chain in Verilog and extracted ngspice")
    L += [""] + chain_section()
    body, _ = delay_tracking(jobs)
    L += [""] + body
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    progress(f"wrote {out}")
    return out


# -- mutex ------------------------------------------------------------------------------------------
MX_T0 = 2.0          # ns: R1 edge
MX_END = 12.0        # ns simulated


def _mutex_deck(c, pex: Path, sep: float, load: bool = True) -> str:
    """R1 rises at MX_T0, R2 sep seconds later (negative: earlier); both 0.0966 ns ramps. Prints the winner's
    final values, the later request's 50 % time, each grant's 50 % crossing, and the largest value both grants
    reach together."""
    V = c.vdd
    rt = SLEW / 0.6 * 1e-9
    t1, t2 = MX_T0 * 1e-9, MX_T0 * 1e-9 + sep
    loads = "\n".join(f"XL{k}{g} y{k}{g} {g} vddv 0 sg13g2_inv_1" for g in ("g1", "g2") for k in range(4)) if load else ""
    return f"""* mutex2 requests {sep:.3e} s apart at {c.name}
{header(c)}
.include {kit_path(*STDCELL, 'spice', 'sg13g2_stdcell.spice')}
.option reltol=1e-6
{pex.read_text()}
VVDD vddv 0 {V}
VR1 r1 0 pwl(0 0 {t1:.18e} 0 {t1 + rt:.18e} {V})
VR2 r2 0 pwl(0 0 {t2:.18e} 0 {t2 + rt:.18e} {V})
{instance(pex, 'mutex2', 'DUT', {'R1': 'r1', 'R2': 'r2', 'G1': 'g1', 'G2': 'g2', 'VDDV': 'vddv', 'VSS': '0'})}
{loads}
.control
tran 1p {MX_END}n 0 2p
let both = (v(g1) + v(g2) - abs(v(g1) - v(g2))) / 2
let peak = vecmax(both)
meas tran g1e find v(g1) at={MX_END - 0.1}n
meas tran g2e find v(g2) at={MX_END - 0.1}n
meas tran tg1 when v(g1)={V / 2} rise=1
meas tran tg2 when v(g2)={V / 2} rise=1
echo "RESULT peak $&peak"
echo "RESULT g1 $&g1e"
echo "RESULT g2 $&g2e"
echo "RESULT tg1 $&tg1"
echo "RESULT tg2 $&tg2"
.endc
.end
"""


@dataclass
class Race:
    sep: float            # s, R2 after R1
    winner: int           # 1 or 2
    t_res: float          # s, from the winner's request (50 %) to its grant (50 %)
    peak: float           # V, the largest value both grants had together


def race(corner_key: str, sep: float, pex: Path | None = None) -> Race:
    c = LIB_CORNERS[corner_key]
    r = run(_mutex_deck(c, pex or cell_pex("mutex2"), sep), strict=False)
    V = c.vdd
    w = 1 if r.get("g1", 0) > V / 2 else 2 if r.get("g2", 0) > V / 2 else 0
    if w == 0:
        raise RuntimeError(f"mutex2: no grant {sep:.3e} s apart at {corner_key}: {r}")
    t_req = MX_T0 * 1e-9 + (0.0 if w == 1 else sep) + SLEW / 0.6 * 1e-9 / 2
    t_grant = r["tg1"] if w == 1 else r["tg2"]
    return Race(sep, w, t_grant - t_req, r["peak"])


def balance(corner_key: str, pex: Path | None = None, resolution: float = 1e-16) -> tuple[float, int]:
    """The separation at which the winner changes, bisected to `resolution` (s). Returns it and the runs."""
    lo, hi = -1e-9, 1e-9
    if race(corner_key, lo, pex).winner != 2 or race(corner_key, hi, pex).winner != 1:
        raise RuntimeError("mutex2: the earlier request does not win at 1 ns separation")
    n = 2
    while hi - lo > resolution:
        mid = (lo + hi) / 2
        if race(corner_key, mid, pex).winner == 1:
            hi = mid
        else:
            lo = mid
        n += 1
    return (lo + hi) / 2, n


def sweep(corner_key: str, pex: Path | None = None) -> dict:
    """Exclusivity and resolution time over separations 1 ns ... 0.1 fs either side of the balance point, and
    the time constant from the metastable region (separations up to 1 ps): t_res = a - tau ln|sep - sep*|."""
    import math
    center, nruns = balance(corner_key, pex)
    offs = [10.0 ** -k for k in range(9, 17)]
    races = [race(corner_key, center + s * d, pex) for d in offs for s in (1, -1)]
    deep = [(math.log(abs(r.sep - center)), r.t_res) for r in races if abs(r.sep - center) <= 1e-12]
    n = len(deep)
    mx, my = sum(x for x, _ in deep) / n, sum(y for _, y in deep) / n
    slope = sum((x - mx) * (y - my) for x, y in deep) / sum((x - mx) ** 2 for x, _ in deep)
    return {"center": center, "bisection_runs": nruns, "races": races, "tau": -slope,
            "longest": max(r.t_res for r in races), "peak": max(r.peak for r in races),
            "vdd": LIB_CORNERS[corner_key].vdd}


def mutex_section(jobs: int = 4) -> list[str]:
    from adept_slice.sim.char import characterise
    from adept_slice.views.verilog import REF_SLEW, interp, ref_load
    corners = list(LIB_CORNERS)
    with ThreadPoolExecutor(max(1, min(jobs, len(corners)))) as ex:
        sw = dict(zip(corners, ex.map(sweep, corners)))
    L = ["## mutex2: exclusivity and metastability", "",
         "Bench: R1 rises at a fixed time, R2 a separation later (negative: earlier), 0.0966 ns ramps, each grant "
         "loaded by four kit inverters. The balance point (the separation at which the winner changes) is found "
         "by bisection from ±1 ns down to an interval under 0.1 fs; then separations of 1 ns … 0.1 fs either "
         "side of it. Exclusivity: the largest value G1 and G2 reach at the same instant over every run, against "
         "10 % of VDD. Resolution time: from the winner's request to its grant (50 % points); τ from a fit of "
         "resolution time against ln|separation − balance| for offsets up to 1 ps.", "",
         "| corner | balance point fs | bisection runs | both grants together, max mV (limit) | τ ps | longest resolution ps |",
         "|---|---|---|---|---|---|"]
    for c in corners:
        r = sw[c]
        ok = r["peak"] < 0.1 * r["vdd"]
        L.append(f"| {c} | {r['center'] * 1e15:.3f} | {r['bisection_runs']} | {r['peak'] * 1e3:.1f} "
                 f"({0.1 * r['vdd'] * 1e3:.0f}){'' if ok else ' **exceeded**'} | {r['tau'] * 1e12:.1f} | "
                 f"{r['longest'] * 1e12:.0f} |")
    L += ["", "Resolution time against the offset from the balance point (typ):", "",
          "| offset from balance s | R1 first: winner, resolution ps | R2 first: winner, resolution ps |", "|---|---|---|"]
    races = sw["typ"]["races"]
    for i in range(0, len(races), 2):
        a, b = races[i], races[i + 1]
        L.append(f"| {abs(a.sep - sw['typ']['center']):.0e} | G{a.winner}, {a.t_res * 1e12:.0f} | "
                 f"G{b.winner}, {b.t_res * 1e12:.0f} |")
    ch = characterise("mutex2", "typ", jobs=jobs)
    pick = lambda out, pin, e: next(interp(a["delay"], REF_SLEW, ref_load()) for a in ch.arcs
                                    if a.get("out") == out and a["pin"] == pin and a["edge"] == e)
    L += ["", f"Four-phase use (typ, from the characterised tables at {REF_SLEW} ns, four kit inverters): lone "
          f"request R1↑→G1↑ {pick('G1', 'R1', 'rise') * 1e3:.0f} ps; release R1↓→G1↓ "
          f"{pick('G1', 'R1', 'fall') * 1e3:.0f} ps; hand-over to a waiting R2, R1↓→G2↑ "
          f"{pick('G2', 'R1', 'fall') * 1e3:.0f} ps."]
    return L


# -- latch-controller chain -------------------------------------------------------------------------
CHAIN = 4            # controllers
TOKENS = 6           # tokens the consumer must see
STDV = ("libs.ref", "sg13g2_stdcell", "verilog")


@dataclass
class ChainRun:
    tokens: list          # data bit seen by the consumer at each request
    ok: bool              # every token arrived, in order (the producer alternates 0, 1, 0, ...)
    cycle_ns: float | None = None   # mean time between tokens at the consumer


def _check(tokens: list) -> bool:
    return len(tokens) >= TOKENS and all(t == k % 2 for k, t in enumerate(tokens[:TOKENS]))


def chain_verilog() -> ChainRun:
    """The chain in Verilog: our lctl models, the kit's sg13g2_dlhq_1 models, a behavioural producer (data
    alternates 0, 1, ...; request after the data) and consumer (acknowledge after the request)."""
    import subprocess
    from adept_slice.paths import VERILOG
    lines = ["`timescale 1ns/1ps", "module tb;", "  reg rst_b, r0, a4;", "  reg d0;",
             f"  wire [0:{CHAIN}] r, a, d;", f"  wire [0:{CHAIN - 1}] le;",
             "  assign r[0] = r0; assign a[" + str(CHAIN) + "] = a4; assign d[0] = d0;"]
    for i in range(CHAIN):
        lines.append(f"  lctl u{i} (.Rin(r[{i}]), .Aout(a[{i + 1}]), .RESET_B(rst_b), .Rout(r[{i + 1}]), "
                     f".Ain(a[{i}]), .LE(le[{i}]));")
        lines.append(f"  sg13g2_dlhq_1 l{i} (.Q(d[{i + 1}]), .D(d[{i}]), .GATE(le[{i}]));")
    lines += ["  integer k;",
              "  initial begin rst_b = 0; r0 = 0; a4 = 0; d0 = 0; #5 rst_b = 1;",
              f"    for (k = 0; k < {TOKENS + 2}; k = k + 1) begin",
              "      d0 = k % 2; #0.5 r0 = 1; wait (a[0]); #0.5 r0 = 0; wait (!a[0]); #0.2;", "    end", "  end",
              f"  always @(posedge r[{CHAIN}]) begin $display(\"T %0t %b\", $realtime, d[{CHAIN}]);"
              " #0.5 a4 = 1; end",
              f"  always @(negedge r[{CHAIN}]) begin #0.5 a4 = 0; end",
              "  initial begin #400 $finish; end", "endmodule"]
    with tempfile.TemporaryDirectory() as tmp:
        tb = Path(tmp) / "tb.v"
        tb.write_text("\n".join(lines))
        std = kit_path(*STDV)
        c = subprocess.run(["iverilog", "-g2012", "-o", f"{tmp}/sim", str(VERILOG), str(std / "sg13g2_stdcell.v"),
                            str(std / "sg13g2_udp.v"), str(tb)], capture_output=True, text=True)
        if c.returncode:
            raise RuntimeError(f"iverilog: {c.stderr}")
        r = subprocess.run(["vvp", "-n", f"{tmp}/sim"], capture_output=True, text=True, timeout=300)
    toks = [(float(l.split()[1]), int(l.split()[2])) for l in r.stdout.splitlines()
            if l.startswith("T ") and l.split()[2] in "01"]
    bits = [b for _, b in toks]
    cyc = (toks[-1][0] - toks[0][0]) / (len(toks) - 1) / 1000 if len(toks) > 1 else None
    return ChainRun(bits, _check(bits), cyc)


def chain_spice(corner_key: str = "typ", pex: Path | None = None) -> ChainRun:
    """The chain in ngspice: extracted lctl, the kit's dlhq_1 netlists; the environment from kit cells: the
    producer's request is its acknowledge inverted through five inverters, its data a toggle flip-flop
    (sg13g2_dfrbp_1) clocked by the acknowledge; the consumer acknowledges through four inverters."""
    c = LIB_CORNERS[corner_key]
    V = c.vdd
    pex = pex or cell_pex("lctl")
    inst = []
    for i in range(CHAIN):
        inst.append(instance(pex, "lctl", f"U{i}", {"Rin": f"r{i}", "Aout": f"a{i + 1}", "RESET_B": "rst_b",
                                                    "Rout": f"r{i + 1}", "Ain": f"a{i}", "LE": f"le{i}",
                                                    "VDDV": "vdd", "VSS": "0"}))
        inst.append(f"XL{i} d{i + 1} d{i} le{i} vdd 0 sg13g2_dlhq_1")
    # producer: r0 = NOT a0 through 5 inverters, gated by reset; data toggles on a0 rising
    env = [
        # inverter k: output first, then input (kit order Y A VDD VSS)
        *(f"XP{k} {'pq' + str(k + 1) if k < 4 else 'pn'} {'a0' if k == 0 else 'pq' + str(k)} vdd 0 sg13g2_inv_1"
          for k in range(5)),
        "XPG r0 pn rst_b vdd 0 sg13g2_and2_1",
        "XT d0 d0n a0 d0n rst_b vdd 0 sg13g2_dfrbp_1",
        *(f"XC{k} {'cq' + str(k + 1) if k < 3 else 'a' + str(CHAIN)} {'r' + str(CHAIN) if k == 0 else 'cq' + str(k)} "
          f"vdd 0 sg13g2_inv_1" for k in range(4)),
    ]
    t_end = 80.0
    meas = "\n".join(f"meas tran tk{k} when v(r{CHAIN})={V / 2} rise={k + 1}\n"
                     f"meas tran dk{k} find v(d{CHAIN}) when v(r{CHAIN})={V / 2} rise={k + 1}\n"
                     f"echo \"RESULT t{k} $&tk{k}\"\necho \"RESULT d{k} $&dk{k}\"" for k in range(TOKENS + 2))
    deck = f"""* lctl chain of {CHAIN} with kit latches at {c.name}
{header(c)}
.include {kit_path(*STDCELL, 'spice', 'sg13g2_stdcell.spice')}
{pex.read_text()}
VVDD vdd 0 {V}
VRST rst_b 0 pwl(0 0 3n 0 3.1n {V})
{chr(10).join(inst)}
{chr(10).join(env)}
.control
tran 5p {t_end}n 0 20p
set errorcheck=0
{meas}
.endc
.end
"""
    r = run(deck, timeout=1200, strict=False)
    toks = []
    for k in range(TOKENS + 2):
        if f"t{k}" in r and f"d{k}" in r:
            toks.append((r[f"t{k}"], 1 if r[f"d{k}"] > V / 2 else 0))
    bits = [b for _, b in toks]
    cyc = (toks[-1][0] - toks[0][0]) / (len(toks) - 1) * 1e9 if len(toks) > 1 else None
    return ChainRun(bits, _check(bits), cyc)


def chain_section() -> list[str]:
    v = chain_verilog()
    rows = [("Verilog (our models, kit dlhq_1 models, behavioural environment)", v)]
    rows += [(f"ngspice {c} (extracted lctl, kit dlhq_1 and environment cells)", chain_spice(c)) for c in LIB_CORNERS]
    L = ["## lctl: four-phase latch controllers in a chain", "",
         "Protocol: simple four-phase, Rout = Ain = C(Rin, NOT Aout) with reset; LE = NOT Rout drives "
         "sg13g2_dlhq_1 GATE (open while the stage is empty). Chosen for the fewest transitions per handshake "
         "(energy); its throughput is that of a non-decoupled pipeline. Signal transition graph:", "",
         "    Rin+ -> Rout+ -> Aout+ -> Rin- -> Rout- -> Aout- -> Rin+   (Ain = Rout; Rout+ -> LE-, Rout- -> LE+)", "",
         f"A chain of {CHAIN} controllers, each closing a kit latch on one data bit; the producer alternates the "
         f"bit 0, 1, 0, … per token, the consumer records the bit at each request. Pass = the first {TOKENS} "
         "tokens arrive, in order (no loss, no deadlock).", "",
         "| simulation | bits seen | pass | time per token ns |", "|---|---|---|---|"]
    for name, r in rows:
        L.append(f"| {name} | {''.join(map(str, r.tokens))} | {'yes' if r.ok else '**no**'} | "
                 f"{'' if r.cycle_ns is None else f'{r.cycle_ns:.2f}'} |")
    return L
