"""Static timing of a routed FIFO block: OpenROAD RC extraction (the platform's rcx rules), OpenSTA with the kit's
and our Liberty at one corner.

Left alone, OpenSTA cuts the handshake loops wherever it meets them first (often on the forward request arc)
and finds no path. The flow writes the cuts itself: for the forward path it disables the acknowledge arcs of
every controller (and the kit controller's own state feedback), for the acknowledge path the forward ones.
Figures: forward delay of each stage (request in -> request out), latency Rin -> Rout, acknowledge delay of each
stage (next stage's acknowledge -> this stage's, the arcs of its acknowledge chain), a cycle estimate 2·(forward +
acknowledge) of the slowest neighbouring pair (one four-phase handshake: both edges go forward and back), and
the bundling margin of each stage with logic: its forward delay (the latches close after it) minus the latest
data in -> latch D.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from adept_slice.block.fifo import STAGES, WIDTH
from adept_slice.layout.rules import STDCELL, kit_path
from adept_slice.paths import LIB_DIR
from adept_slice.sim.spice import LIB_CORNERS

RCX = ("platforms", "ihp-sg13g2", "IHP_rcx_patterns.rules")

# arcs to cut per controller kind: (cell pattern, from pin, to pin)
CUT_FORWARD = {
    "gated": [("s*_ctl", "B", "Z"), ("s*_ctl", "B", "ZC")],
    "ungated": [("s*_ctl", "Aout", "Rout"), ("s*_ctl", "Aout", "Ain"), ("s*_ctl", "Aout", "LE")],
    "kitonly": [("s*_ctl_inv_aout", "A", "Y"), ("s*_ctl_o21ai", "B1", "Y")],
}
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


PORTS = ("Rin", "Rout", "Ain", "Aout")


def _driver(net: str) -> str:
    """Tcl for the pin that drives a net (the port itself for the block's ports)."""
    if net in PORTS:
        return f"[get_ports {net}]"
    return f"[get_pins -of_objects [get_nets {net}] -filter \"direction == output\"]"


def script(odb: Path, variant: str, corner: str) -> str:
    """Paths run port to port; the figures are the arrival times at pins on the way (OpenSTA ends paths
    only at ports and timing checks)."""
    import os
    c = LIB_CORNERS[corner]
    kit = kit_path(*STDCELL, "lib", f"sg13g2_stdcell_{c.name}.lib")
    ours = LIB_DIR / f"adept_slice_{c.name}.lib"
    rcx = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")).joinpath(*RCX)
    arcs = lambda cuts: "{" + " ".join(f"{{{p} {f} {t}}}" for p, f, t in cuts) + "}"
    L = [f"read_db {odb}", f"read_liberty {kit}", f"read_liberty {ours}",
         f"extract_parasitics -ext_model_file {rcx}",
         "proc q {tag args} { puts \"BEGIN $tag\"; report_checks -unconstrained -digits 4 -fields {input_pins} {*}$args;"
         " puts \"END $tag\" }",
         "proc cut {arcs} { foreach a $arcs { lassign $a pat f t; foreach c [get_cells $pat] {"
         " set_disable_timing -from $f -to $t $c } } }",
         "proc uncut {arcs} { foreach a $arcs { lassign $a pat f t; foreach c [get_cells $pat] {"
         " unset_disable_timing -from $f -to $t $c } } }",
         f"cut {arcs(CUT_FORWARD[variant])}",
         "q forward -from [get_ports Rin] -to [get_ports Rout]"]
    for k in (1, 2):
        for i in range(WIDTH):
            # a kit latch's D ends a path (and its Q starts one); our retention latch passes D on to Q
            data_in = "[get_ports D*]" if k == 1 else f"[get_pins s{k - 1}_lat*/Q]"
            L.append(f"q data{k}_{i} -from {data_in} -to [get_pins s{k}_lat{i}/D]")
            L.append(f"q datb{k}_{i} -from [get_ports D*] -through [get_pins s{k}_lat{i}/D] -to [get_ports Q*]")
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
    raw: dict = field(default_factory=dict)


ROW = re.compile(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+[\^v]\s+(\S+)", re.M)


def parse(text: str) -> dict[str, dict[str, float]]:
    """Per report tag: the arrival time at each pin (and port) of its path."""
    out = {}
    for tag, body in re.findall(r"^BEGIN (\S+)\n(.*?)^END \1", text, re.S | re.M):
        out[tag] = {pin: float(t) for _, t, pin in ROW.findall(body)}
    return out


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


def run(odb: Path, variant: str, corner: str, work: Path) -> Sta:
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / f"sta_{corner}.tcl"
    tcl.write_text(script(Path(odb).resolve(), variant, corner))
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       timeout=600, cwd=work)
    (work / f"sta_{corner}.log").write_text(p.stdout + p.stderr)
    r = parse(p.stdout)
    for k in (1, 2):
        for i in range(WIDTH):
            r[f"data{k}_{i}"] = r.pop(f"data{k}_{i}") or r.pop(f"datb{k}_{i}")
            r.pop(f"datb{k}_{i}", None)
    empty = [k for k, v in r.items() if not v]
    arcs = parse_dcalc(p.stdout)
    want = [f"ack{k}_{j}" for k in range(1, STAGES + 1) for j in range(len(ACK_CHAIN[variant]))]
    empty += [w for w in want if w not in arcs]
    if p.returncode or empty or "forward" not in r:
        raise RuntimeError(f"STA of {odb.name} at {corner}: no path or arc for {empty or 'forward'}; see {work}")
    pin = lambda k: (LAST_DRIVER.get(variant, DRIVERS[variant]) if k == STAGES else DRIVERS[variant]).format(k=k)
    # arrival at each stage's request output pin on the forward path
    t_rq = [_at(r["forward"], "Rin")] + [_at(r["forward"], pin(k)) for k in range(1, STAGES + 1)]
    fwd = [t_rq[k] - t_rq[k - 1] for k in range(1, STAGES + 1)]
    # stage k's acknowledge after stage k+1's (stage STAGES after Aout): the sum of its chain's arcs
    ack = [sum(arcs[f"ack{k}_{j}"] for j in range(len(ACK_CHAIN[variant]))) for k in range(1, STAGES + 1)]
    cycle = max(2 * (fwd[k] + ack[k - 1]) for k in range(1, STAGES))
    # bundling: the latches close after the stage's request out rises (plus the LE inverter, left out: the
    # margin is a lower bound); the data must reach them before, from the same start
    margin = {k: fwd[k - 1] - max(_data_delay(r[f"data{k}_{i}"], k, i) for i in range(WIDTH)) for k in (1, 2)}
    return Sta(corner, fwd, t_rq[-1] - t_rq[0], ack, margin, cycle, r)
