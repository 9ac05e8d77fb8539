"""Sleep-sequencer benches on extracted netlists: one `seq` stage with its header group, and chains of K stages
that wake N header slices in K groups (reports/sequencer.md; the block flow can call `chain` with its own N,
K and load).

A group is one `seq` (Magic RC-extracted) driving the SLEEP of N/K extracted header slices (hdr_lv_x2 by
default), whose VDDV carries the group's share of the gated logic: C/K to ground with the logic's static
current as a resistor (R·K) beside it. Groups are either separate VDDV domains (`link_ohm=None`) or tie into
one VDDV through `link_ohm` each (the routed FIFO has one VDDV net: its rails all meet the ring). Stage k's
REQ is stage k-1's ACK; stage 1's REQ is the wake request. True VDD comes from an ideal source through
`supply_ohm` (grid and package), and a chain of kit inverters on that VDD, toggling, stands for an always-on
neighbour: its supply droop is what the neighbour sees.

The benches draw no fault: a faulty chain is `chain` run from a copy of the package with a fault file (a
deliberate test bug, tests/fixtures/faults/) applied to this module (`chain_patched`).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from adept_slice.layout.build import build, cell_dir
from adept_slice.layout.rules import STDCELL, kit_path
from adept_slice.sim.char import cell_pex
from adept_slice.sim.pex import extract, instance
from adept_slice.sim.spice import CORNERS, header, run
from adept_slice.sim.switch import slice_pex
from adept_slice.verify.faults import run_patched

T_REQ = 2.0           # ns: the wake request rises
T_EDGE = 0.05         # ns: its ramp


@dataclass(frozen=True)
class Load:
    """What the gated logic puts on VDDV, in total over all groups."""
    c_pf: float                      # capacitance (pF)
    r_ohm: float = 1e7               # static current of the awake logic as a resistor (V / I)
    link_ohm: float | None = None    # rail resistance from each group's VDDV to the shared VDDV; None: separate


@dataclass
class ChainResult:
    k: int
    n: int
    load: Load
    ipk_wake: float                  # A, peak current from the VDD source after the request (baseline removed)
    t_ack: float                     # ns, request -> last ACK at V/2
    t_95: float | None               # ns, request -> every group's VDDV at 95 %
    vddv_at_ack: list                # V, each group's VDDV when its ACK crosses V/2
    t_acks: list                     # ns after the request, each ACK at V/2
    droop_wake: float                # V, supply droop at the always-on neighbour during wake-up
    ipk_sleep: float | None = None   # A, peak VDD current after the sleep request (baseline removed)
    droop_sleep: float | None = None
    t_off: float | None = None       # ns, sleep request -> last group's SLEEP at V/2
    vdd: float = 1.2
    extra: dict = field(default_factory=dict)


def seq_pex(**overrides) -> Path:
    d, gds = build("seq", **overrides)
    if not overrides:
        return cell_pex("seq")
    return extract(gds, "seq", cell_dir("seq") / f"pex_{gds.stem}", mode="rc")


def _split(n: int, k: int) -> list[int]:
    base, rem = divmod(n, k)
    return [base + (1 if i < rem else 0) for i in range(k)]


def chain_deck(k: int, n: int, load: Load, corner_key: str = "tt", slice_cell: str = "hdr_lv_x2",
               supply_ohm: float = 1.0, t_wake: float = 40.0, t_sleep: float = 15.0, seq: Path | None = None,
               ideal_k1: bool = False, probe_ns: tuple = (), slices: tuple[Path, str] | None = None) -> str:
    """The deck: wake request at T_REQ, sleep request t_wake ns later, end t_sleep ns after that.
    ideal_k1: no sequencer, every slice's SLEEP falls from an ideal source with the request (the block bench's
    'all at once'). seq, slices: the extracted stage, and the slice's extracted netlist with its top cell
    (seq_pex() and slice_pex(slice_cell) when None)."""
    c = CORNERS[corner_key]
    V = c.vdd
    sp = seq or seq_pex()
    hp, htop = slices or slice_pex(slice_cell)[:2]
    t_s = T_REQ + t_wake
    t_end = t_s + t_sleep
    lines = [f"* sequencer chain K={k} N={n} C={load.c_pf}p link={load.link_ohm} at {c.name}", header(c),
             f".include {kit_path(*STDCELL, 'spice', 'sg13g2_stdcell.spice')}", sp.read_text(), hp.read_text(),
             f"VSUP vsup 0 {V}", f"RSUP vsup vdd {supply_ohm}",
             f"VREQ r0 0 pwl(0 0 {T_REQ}n 0 {T_REQ + T_EDGE}n {V} {t_s}n {V} {t_s + T_EDGE}n 0)",
             # the always-on neighbour: a ring-free chain of kit inverters toggled by a clock, on the same VDD
             f"VCLK ck 0 pulse(0 {V} 0.3n 50p 50p 0.45n 1n)"]
    nb = ["ck"] + [f"nb{i}" for i in range(1, 5)]
    lines += [f"XNB{i} {nb[i + 1]} {nb[i]} vdd 0 sg13g2_inv_1" for i in range(4)]
    ics = []
    sizes = _split(n, k)
    for g in range(k):
        req, ack, sl, vv = f"r{g}", f"r{g + 1}", f"s{g}", f"v{g}"
        if ideal_k1:
            lines.append(f"BS{g} {sl} 0 V={V}-v(r0)")
            lines.append(f"BA{g} {ack} 0 V=v(r0)")
        else:
            lines.append(instance(sp, "seq", f"SQ{g}", {"REQ": req, "SLEEP": sl, "ACK": ack, "VDD": "vdd",
                                                       "VDDV": vv, "VSS": "0"}))
        for j in range(sizes[g]):
            lines.append(instance(hp, htop, f"H{g}_{j}", {"SLEEP": sl, "VDD": "vdd", "VDDV": vv, "VSS": "0"}))
        lines.append(f"CL{g} {vv} 0 {load.c_pf / k}p")
        lines.append(f"RL{g} {vv} 0 {load.r_ohm * k}")
        if load.link_ohm is not None:
            lines.append(f"RK{g} {vv} vc {load.link_ohm * k}")
        ics.append(f"v({vv})=0")
    if load.link_ohm is not None:
        ics.append("v(vc)=0")
    meas = [f"meas tran ib avg i(vsup) from={T_REQ - 1.0}n to={T_REQ - 0.1}n",
            f"meas tran iw min i(vsup) from={T_REQ}n to={t_s}n",
            f"meas tran is min i(vsup) from={t_s}n to={t_end}n",
            f"meas tran vw min v(vdd) from={T_REQ}n to={t_s}n",
            f"meas tran vs min v(vdd) from={t_s}n to={t_end}n",
            f"meas tran vb min v(vdd) from={T_REQ - 1.0}n to={T_REQ - 0.1}n",
            "let ipw = ib - iw", "let ips = ib - is", "let dw = vb - vw", "let ds = vb - vs",
            'echo "RESULT ipw $&ipw"', 'echo "RESULT ips $&ips"', 'echo "RESULT dw $&dw"', 'echo "RESULT ds $&ds"']
    for g in range(k):
        meas += [f"meas tran ta{g} when v(r{g + 1})={V / 2} rise=1 td={T_REQ}n",
                 f"meas tran va{g} find v(v{g}) when v(r{g + 1})={V / 2} rise=1 td={T_REQ}n",
                 f"meas tran t9{g} when v(v{g})={0.95 * V} rise=1 td={T_REQ}n",
                 f"meas tran to{g} when v(s{g})={V / 2} rise=1 td={t_s}n",
                 f'echo "RESULT ta{g} $&ta{g}"', f'echo "RESULT va{g} $&va{g}"', f'echo "RESULT t9{g} $&t9{g}"',
                 f'echo "RESULT to{g} $&to{g}"']
    for i, tp in enumerate(probe_ns):
        meas += [f"meas tran pv{i} find v(v0) at={T_REQ + T_EDGE / 2 + tp:.4f}n", f'echo "RESULT pv{i} $&pv{i}"']
    lines += [".ic " + " ".join(ics), ".control", "set errorcheck=0",
              f"tran 2p {t_end}n uic", *meas, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain(k: int, n: int, load: Load, corner_key: str = "tt", keep: Path | None = None, **kw) -> ChainResult:
    """Run a chain and read its figures (times in ns after the request edge's middle)."""
    V = CORNERS[corner_key].vdd
    r = run(chain_deck(k, n, load, corner_key, **kw), keep=keep, timeout=3000, strict=False)
    t0 = T_REQ + T_EDGE / 2
    t_wake = kw.get("t_wake", 40.0)
    ta = [r.get(f"ta{g}") for g in range(k)]
    t9 = [r.get(f"t9{g}") for g in range(k)]
    to = [r.get(f"to{g}") for g in range(k)]
    ns = lambda t: None if t is None else t * 1e9 - t0
    return ChainResult(
        k, n, load, r["ipw"], ns(max(ta)) if None not in ta else float("inf"),
        ns(max(t9)) if None not in t9 else None, [r.get(f"va{g}") for g in range(k)], [ns(t) for t in ta],
        r["dw"], r.get("ips"), r.get("ds"),
        (max(to) * 1e9 - (t0 + t_wake)) if None not in to else None, V,
        {"v_at": {tp: r.get(f"pv{i}") for i, tp in enumerate(kw.get("probe_ns", ()))}})


def chain_patched(patch: Path, k: int, n: int, load: Load, corner_key: str = "tt", work: Path | None = None,
                  **kw) -> ChainResult:
    """`chain` run from a copy of the package with the fault file `patch` applied (verify.faults.run_patched),
    on this checkout's extracted stage and slice netlists (the copy has no build of its own). work: where the
    copy goes (a temporary folder when None)."""
    kw.setdefault("seq", seq_pex())
    kw.setdefault("slices", tuple(slice_pex(kw.get("slice_cell", "hdr_lv_x2"))[:2]))
    return run_patched(patch, "adept_slice.sim.sequencer:chain", (k, n, load, corner_key), kw, work=work,
                       timeout=3600)


def threshold_deck(corner_key: str = "tt", seq: Path | None = None) -> str:
    """DC: the extracted stage with REQ = 1, its VDDV swept: where ACK crosses V/2 (G1's switching point as the
    whole cell sees it); and REQ = 0 with VDDV swept: the stage's VDD current asleep over every rail level."""
    c = CORNERS[corner_key]
    V = c.vdd
    sp = seq or seq_pex()
    x = instance(sp, "seq", "SQ", {"REQ": "req", "SLEEP": "sl", "ACK": "ack", "VDD": "vdd", "VDDV": "vv",
                                     "VSS": "0"})
    return f"""* seq sense threshold at {c.name}
{header(c)}
{sp.read_text()}
VDD vdd 0 {V}
VREQ req 0 {V}
VVV vv 0 0
{x}
.control
dc vvv 0 {V} 0.002
meas dc vth when v(ack)={V / 2} rise=1
let ion = -i(vdd)
meas dc iawake max ion
echo "RESULT vth $&vth"
echo "RESULT iawake $&iawake"
alter vreq dc = 0
dc vvv 0 {V} 0.01
let ioff = -i(vdd)
meas dc isleep max ioff
echo "RESULT isleep $&isleep"
.endc
.end
"""


def threshold(corner_key: str = "tt", seq: Path | None = None) -> dict:
    """{'vth': V, 'iawake': A (max VDD current over the VDDV sweep, REQ = 1), 'isleep': A (REQ = 0)}."""
    return run(threshold_deck(corner_key, seq))


def fifo_vddv_load(spice: Path, top: str = "fifo4_gated", corner_key: str = "tt") -> Load:
    """Cached in build/seq/ by the netlist's digest (one run takes minutes)."""
    import json
    from adept_slice.layout.build import digest
    key = digest(Path(spice), extra=f"fifo_vddv_load|{top}|{corner_key}|3")
    cache = cell_dir("seq") / "fifo_vddv_load.json"
    if cache.is_file():
        data = json.loads(cache.read_text())
        if data.get("key") == key:
            return Load(data["c_pf"], data["r_ohm"])
    ld = _fifo_vddv_load(spice, top, corner_key)
    cache.write_text(json.dumps({"key": key, "c_pf": ld.c_pf, "r_ohm": ld.r_ohm, "spice": str(spice)}))
    return ld


def _fifo_vddv_load(spice: Path, top: str, corner_key: str) -> Load:
    """The capacitance and static current the routed, extracted FIFO puts on its VDDV: VDDV driven from a source
    stepped 0 -> V in 1 ns (as a fast wake-up does; the header slices off, every input low, the retention
    stages awake); C = the charge into VDDV over 30 ns / V, R = V / the current 30-40 ns after the step.
    1 TΩ from every node to ground (rshunt): fill cells' internal nodes float in some extractions."""
    c = CORNERS[corner_key]
    V = c.vdd
    ports = _subckt_ports(spice, top)
    fixed = {"SLEEP": "vdd", "SLEEP_B": "vdd", "VDD": "vdd", "VDDV": "vddv", "VSS": "0"}
    # inputs at 0 V, outputs on nets of their own: directions from the block's routed Verilog beside the netlist
    inputs = _verilog_inputs(Path(spice).resolve().parent.parent / "pnr" / f"{top}.v")
    nets = [fixed.get(p, "0" if p.split("[")[0] in inputs else f"o{i}") for i, p in enumerate(ports)]
    spice = Path(spice).resolve()
    deck = f"""* VDDV load of {top}
{header(c)}
.option rshunt=1e12
.include {spice}
VDD vdd 0 {V}
VV vddv 0 pwl(0 0 10n 0 11n {V})
X1 {' '.join(nets)} {top}
.control
tran 10p 50n
meas tran q integ i(vv) from=10n to=40n
meas tran is avg i(vv) from=40n to=50n
let c = -q/{V}
let r = -{V}/is
echo "RESULT c $&c"
echo "RESULT r $&r"
.endc
.end
"""
    res = run(deck, timeout=3000)
    return Load(res["c"] * 1e12, res["r"])


def _verilog_inputs(v: Path) -> set[str]:
    import re
    if not v.is_file():
        raise FileNotFoundError(f"{v}: the block's Verilog, for its port directions")
    return {m.group(2) for m in re.finditer(r"^\s*input\s+(\[[^]]*\]\s*)?(\w+)\s*;", v.read_text(), re.M)}


def _subckt_ports(spice: Path, top: str) -> list[str]:
    import re
    text = Path(spice).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+(.*?)\n(?!\+)", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{spice} has no subckt {top}")
    return m.group(1).replace("\n+", " ").split()
