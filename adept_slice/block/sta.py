"""Static timing of a routed FIFO block: OpenROAD RC extraction with each corner's RC rules, read by the timer
through SPEF (every driver with a load must be annotated: extract_parasitics alone leaves the nets bare), OpenSTA
with the kit's and our Liberty at the corner, constrained by the block's SDC (block/sdc.py, from the
specification).

Left alone, OpenSTA cuts the handshake loops wherever it meets them first (often on the forward request arc)
and finds no path. The SDC writes the cuts itself (the specification's loop-breaking arcs): for the forward path
the acknowledge arcs of every controller (and the kit controller's own state feedback) are disabled.
Two passes per corner: the first times the forward path (Rin rising -> Rout rising, the first token through the
empty block) under the latency budget; the second adds each stage's bundling constraint, a set_max_delay from the
stage's data inputs to its latches at the stage's request delay timed early (the first pass's late delay times
derate_early / derate_late: the same arcs) less the specification's margin, and reports every figure.
Figures: forward delay of each stage (request in -> request out), latency Rin -> Rout and its slack against the
budget, acknowledge delay of each stage (next stage's acknowledge -> this stage's, the arcs of its acknowledge
chain, from report_dcalc, late-derated here: report_dcalc gives an arc's delay before derating), a cycle estimate
2·(forward + acknowledge) of the slowest neighbouring pair (one four-phase handshake: both edges go forward and
back), and the bundling margin of each stage with logic: the slack of its data constraint plus the margin (its
request delay early less its latest data in -> latch D, late).
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from adept_slice import spec
from adept_slice.block import sdc
from adept_slice.block.fifo import STAGES, WIDTH
from adept_slice.layout.rules import STDCELL, kit_path
from adept_slice.paths import LIB_DIR
from adept_slice.sim.spice import KIT_CORNERS


def rc_rules(corner: str) -> Path:
    """The RC rules file the specification pairs with a corner, under $FLOW_HOME."""
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    return flow / spec.value("rc.dir") / KIT_CORNERS[corner].rc


# the acknowledge chain of stage k, from the next stage's acknowledge to its own, as arcs (instance, from, to);
# alternatives in one step are (from, from2): the worse one counts. OpenSTA breaks the handshake loops when it
# builds the timing graph, before any constraint is read, and it picks the acknowledge arcs (measured: the loop
# edges are marked whatever set_disable_timing said), so a path search cannot time them; report_dcalc times
# each arc with the routed parasitics.
ACK_CHAIN = {
    "gated": [("s{k}_inv_aout", ("A",), "Y"), ("s{k}_ctl", ("B",), "Z")],
    "ungated": [("s{k}_ctl", ("Aout",), "Ain")],
    "kitonly": [("s{k}_ctl_inv_aout", ("A",), "Y"), ("s{k}_ctl_nand", ("B",), "Y"), ("s{k}_ctl_o21ai", ("A2",), "Y"),
                ("s{k}_ctl_a21oi", ("A1", "A2"), "Y"), ("s{k}_ctl_buf_rout", ("A",), "X")],
}


def script(odb: Path, variant: str, corner: str, sdc_file: Path, final: bool) -> str:
    """Paths run port to port (and from or to the latch pins the SDC's constraints name); the figures are the
    arrival times at pins on the way. The first pass times the forward path only."""
    c = KIT_CORNERS[corner]
    spef = Path(sdc_file).with_suffix(".spef")
    kit = kit_path(*STDCELL, "lib", f"sg13g2_stdcell_{c.name}.lib")
    ours = LIB_DIR / f"adept_slice_{c.name}.lib"
    L = [f"read_db {odb}", f"read_liberty {kit}", f"read_liberty {ours}", f"read_sdc {sdc_file}",
         f"define_process_corner -ext_model_index {spec.value('rc.model')} {corner}",
         f"extract_parasitics -ext_model_file {rc_rules(corner)}",
         # the extraction reaches the timer through SPEF (extract_parasitics alone leaves every net unannotated)
         f"write_spef {spef}", f"read_spef {spef}",
         "puts \"ANNOT\"; report_parasitic_annotation -report_unannotated; puts \"ENDANNOT\"",
         "proc q {tag args} { puts \"BEGIN $tag\"; report_checks -path_delay max -digits 4 -fields {input_pins}"
         " {*}$args; puts \"END $tag\" }",
         "q forward -from [get_ports Rin] -rise_to [get_ports Rout]"]
    if not final:
        return "\n".join(L) + "\nexit\n"
    for k in sdc.STAGES_WITH_LOGIC:
        for i in range(WIDTH):
            L.append(f"q data{k}_{i} -from {sdc.data_from(k)} -to [get_pins s{k}_lat{i}/D]")
    for k in range(1, STAGES + 1):
        for j, (inst, froms, to) in enumerate(ACK_CHAIN[variant]):
            for f in froms:
                i = inst.format(k=k)
                L.append(f"puts \"DCALC ack{k}_{j}\"; report_dcalc -from [get_pins {i}/{f}] -to [get_pins {i}/{to}]"
                         f" -digits 4; puts \"ENDD ack{k}_{j}\"")
    return "\n".join(L) + "\nexit\n"


@dataclass
class Sta:
    corner: str
    forward: list[float]            # ns per stage
    latency: float
    acknowledge: list[float]        # ns, stage k <- stage k+1
    margin: dict[int, float]        # ns, bundling margin of the stages with logic
    cycle: float                    # ns estimate
    latency_slack: float = 0.0      # ns, against the SDC's latency budget
    sdc: str = ""                   # the SDC file the figures came from
    rc: str = ""                    # the RC rules file the extraction read
    rc_model: int = -1              # its model index
    raw: dict = field(default_factory=dict)


ROW = re.compile(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+[\^v]\s+(\S+)", re.M)


def parse(text: str) -> dict[str, dict[str, float]]:
    """Per report tag: the arrival time at each pin (and port) of its path, and its slack under the key
    'slack' (absent for a path no constraint covers)."""
    out = {}
    for tag, body in re.findall(r"^BEGIN (\S+)\n(.*?)^END \1", text, re.S | re.M):
        out[tag] = {pin: float(t) for _, t, pin in ROW.findall(body)}
        m = SLACK.search(body)
        if m:
            out[tag]["slack"] = float(m.group(1))
    return out


SLACK = re.compile(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", re.M)
RC_READ = re.compile(r"RCX-0435\] Reading extraction model file (\S+)")
RC_MODEL = re.compile(r"RCX-0431\] Defined process_corner \S+ with ext_model_index (\d+)")


def unannotated(text: str) -> set[str]:
    """The driver pins an STA log's report_parasitic_annotation lists without parasitics."""
    m = re.search(r"^ANNOT\n(.*?)^ENDANNOT", text, re.S | re.M)
    if not m:
        raise RuntimeError("the STA log has no parasitic annotation report")
    got = re.search(r"Found (\d+) unannotated drivers\.\n((?:[ \t]+\S+\n)*)", m.group(1))
    if not got:
        raise RuntimeError("the STA log's annotation report is not in the form expected")
    pins = set(got.group(2).split())
    if len(pins) != int(got.group(1)):
        raise RuntimeError(f"the annotation report counts {got.group(1)} unannotated drivers but lists {len(pins)}")
    return pins


def dangling(verilog: str) -> set[str]:
    """Instance output pins (inst/pin) of a structural netlist whose net reaches nothing else (no load, no port):
    they need no parasitics."""
    ports = set()
    for decl in re.findall(r"^\s*(?:input|output|inout)\s+(?:\[[^]]+\]\s*)?([^;]+);", verilog, re.M):
        ports |= {p.strip() for p in decl.split(",")}
    uses: dict[str, list[str]] = {}
    for inst, body in re.findall(r"^\s*\w+\s+(\S+)\s*\((.*?)\);", verilog, re.M | re.S):
        for pin, net in re.findall(r"\.(\w+)\(\s*([^()\s]*)\s*\)", body):
            if net:
                uses.setdefault(re.sub(r"\[\d+\]$", "", net), []).append(f"{inst}/{pin}")
    return {u[0] for n, u in uses.items() if len(u) == 1 and n not in ports}


def rc_of_log(text: str) -> tuple[str, int]:
    """(the RC rules file, model index) an STA log says its extraction read ('' and -1 where it says none)."""
    f, m = RC_READ.search(text), RC_MODEL.search(text)
    return (f.group(1) if f else ""), (int(m.group(1)) if m else -1)


def parse_dcalc(text: str) -> dict[str, float]:
    """Per arc tag: the worst delay over its edges and conditions (alternative inputs of one step merged)."""
    out = {}
    for tag, body in re.findall(r"^DCALC (\S+)\n(.*?)^ENDD \1", text, re.S | re.M):
        d = [float(x) for x in re.findall(r"^Delay = (-?[\d.]+)", body, re.M)]
        if d:
            out[tag] = max(out.get(tag, 0.0), max(d))
    return out


# the output pin that drives stage k's request on the forward path, per variant (fifo.netlist's instance names);
# the gated stages pass requests on from c2rret's core output ZC, the last one drives Rout from its held Z
DRIVERS = {"gated": "s{k}_ctl/ZC", "ungated": "s{k}_ctl/Rout", "kitonly": "s{k}_ctl_buf_rout/X"}
LAST_DRIVER = {"gated": "s{k}_ctl/Z"}


def _at(path: dict[str, float], pin: str) -> float:
    if pin not in path:
        raise RuntimeError(f"{pin} is not on the timed path (pins: {', '.join(list(path)[:12])} ...)")
    return path[pin]


def _data_delay(path: dict[str, float], k: int, i: int) -> float:
    """Stage input (a D port, or the previous stage's latch output) to this latch's D, on one timed path."""
    start = [t for p, t in path.items() if (re.fullmatch(r"D\[\d+\]", p) if k == 1 else
                                           re.fullmatch(rf"s{k - 1}_lat\d+/Q", p))]
    if not start:
        raise RuntimeError(f"no stage-{k} input on the path to s{k}_lat{i}/D")
    return _at(path, f"s{k}_lat{i}/D") - start[0]


def _openroad(odb: Path, variant: str, corner: str, work: Path, sdc_file: Path, final: bool) -> str:
    tag = "" if final else "_pass1"
    tcl = work / f"sta_{corner}{tag}.tcl"
    tcl.write_text(script(Path(odb).resolve(), variant, corner, sdc_file, final))
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       timeout=600, cwd=work)
    log = work / f"sta_{corner}{tag}.log"
    log.write_text(p.stdout + p.stderr)
    if p.returncode:
        raise RuntimeError(f"STA of {odb.name} at {corner}: openroad exit {p.returncode}; see {log}")
    return p.stdout + p.stderr


def run(odb: Path, variant: str, corner: str, work: Path) -> Sta:
    """STA of a routed block at one corner of the specification, in two passes (the module's docstring)."""
    work.mkdir(parents=True, exist_ok=True)
    top = Path(odb).stem
    pin = lambda k: (LAST_DRIVER.get(variant, DRIVERS[variant]) if k == STAGES else DRIVERS[variant]).format(k=k)

    def forward(path: dict) -> list[float]:
        t_rq = [_at(path, "Rin")] + [_at(path, pin(k)) for k in range(1, STAGES + 1)]
        return [t_rq[k] - t_rq[k - 1] for k in range(1, STAGES + 1)]
    # first pass: the forward path, for the stages' request delays
    first = parse(_openroad(odb, variant, corner, work, sdc.write(work / f"{top}_{corner}_pass1.sdc", top, variant,
                                                                   corner), final=False))
    if not first.get("forward"):
        raise RuntimeError(f"STA of {odb.name} at {corner}: no forward path Rin -> Rout; see {work}")
    v = sdc.values()
    early = v["derate_early"] / v["derate_late"]
    fwd1 = forward(first["forward"])
    budgets = {k: fwd1[k - 1] * early for k in sdc.STAGES_WITH_LOGIC}
    sdc_file = sdc.write(work / f"{top}_{corner}.sdc", top, variant, corner, budgets)
    text = _openroad(odb, variant, corner, work, sdc_file, final=True)
    bare = unannotated(text) - dangling(Path(odb).with_suffix(".v").read_text())
    if bare:
        raise RuntimeError(f"STA of {odb.name} at {corner}: no parasitics on the driver(s) {', '.join(sorted(bare))}; "
                           f"see {work}")
    r = parse(text)
    empty = [k for k, x in r.items() if not x]
    want = [f"data{k}_{i}" for k in sdc.STAGES_WITH_LOGIC for i in range(WIDTH)] + ["forward"]
    empty += [w for w in want if w not in r or "slack" not in r[w]]
    arcs = parse_dcalc(text)
    empty += [f"ack{k}_{j}" for k in range(1, STAGES + 1) for j in range(len(ACK_CHAIN[variant]))
              if f"ack{k}_{j}" not in arcs]
    if empty:
        raise RuntimeError(f"STA of {odb.name} at {corner}: no constrained path or arc for "
                           f"{', '.join(sorted(set(empty)))}; see {work}")
    fwd = forward(r["forward"])
    # stage k's acknowledge after stage k+1's (stage STAGES after Aout): the sum of its chain's arcs, late-derated
    ack = [v["derate_late"] * sum(arcs[f"ack{k}_{j}"] for j in range(len(ACK_CHAIN[variant])))
           for k in range(1, STAGES + 1)]
    cycle = max(2 * (fwd[k] + ack[k - 1]) for k in range(1, STAGES))
    # bundling: the worst bit's slack against the stage's budget, plus the margin the budget keeps
    margin = {k: min(r[f"data{k}_{i}"]["slack"] for i in range(WIDTH)) + v["bundling_margin"]
              for k in sdc.STAGES_WITH_LOGIC}
    rc, model = rc_of_log(text)
    latency = _at(r["forward"], "Rout") - _at(r["forward"], "Rin")
    return Sta(corner, fwd, latency, ack, margin, cycle, r["forward"]["slack"], str(sdc_file), rc, model, r)
