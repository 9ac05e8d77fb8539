"""Extracted simulation against the Verilog model: the same stimulus into ngspice (extracted netlist, kit
inverters as load) and into iverilog (our model with its specify delays); output sequences must agree and
the measured delays must agree with the specify delays."""
from __future__ import annotations

import subprocess
import tempfile
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from adept_slice import spec
from adept_slice.layout import cells
from adept_slice.layout.build import cell_dir
from adept_slice.layout.cells.timing import Logic
from adept_slice.layout.rules import STDCELL, kit_path
from adept_slice.sim.char import cell_pex
from adept_slice.sim.pex import instance
from adept_slice.sim.spice import FANOUT, LIB_CORNERS, bench_nets, header, out_net, run

PERIOD = 3.0         # ns per input change
SLEW = 0.0966        # ns, 20-80 %
DELAY_TOL = spec.value("tolerance.equivalence_delay")     # measured vs specify


def stimulus(logic: Logic) -> list[dict]:
    """Input vectors, one input change at a time, that take every reachable (stable state, input change).
    Starts from the vector that forces the output low (the state is set, not guessed)."""
    start = (logic.preset(0), 0)
    key = lambda s: (tuple(s[0][i] for i in logic.inputs), s[1])

    def step(s, pin):
        v = dict(s[0], **{pin: 1 - s[0][pin]})
        return v, logic.nxt(v, s[1])
    todo = set()
    seen, q = {key(start)}, deque([start])
    while q:
        s = q.popleft()
        for p in logic.inputs:
            todo.add((key(s), p))
            t = step(s, p)
            if key(t) not in seen:
                seen.add(key(t))
                q.append(t)
    seq, cur = [start[0]], start
    while todo:
        # shortest path (BFS over single changes) to any state with an untaken change
        prev = {key(cur): None}
        q = deque([cur])
        target = None
        while q:
            s = q.popleft()
            pend = [p for p in logic.inputs if (key(s), p) in todo]
            if pend:
                target = (s, pend[0])
                break
            for p in logic.inputs:
                t = step(s, p)
                if key(t) not in prev:
                    prev[key(t)] = (s, p)
                    q.append(t)
        s, p = target
        path = []
        k = key(s)
        while prev[k] is not None:
            ps, pp = prev[k]
            path.append(pp)
            k = key(ps)
        for pp in reversed(path):
            cur = step(cur, pp)
            seq.append(cur[0])
        todo.discard((key(cur), p))
        cur = step(cur, p)
        seq.append(cur[0])
    return seq


@dataclass
class EquivResult:
    ok: bool
    steps: int
    mismatches: list = field(default_factory=list)
    delay_errors: list = field(default_factory=list)
    detail: str = ""


def _spice(name: str, logic: Logic, seq: list[dict], corner, pex: Path | None = None, out: str | None = None
           ) -> tuple[list[int], list[tuple[int, float]]]:
    """Samples and delays of output `out` (default: the main one); every output carries the kit load."""
    pex = pex or cell_pex(name)
    v = corner.vdd
    ramp = SLEW / 0.6
    srcs = []
    for i in logic.inputs:
        pts = [f"0 {v * seq[0][i]}"]
        for k in range(1, len(seq)):
            if seq[k][i] != seq[k - 1][i]:
                t = k * PERIOD
                pts.append(f"{t:.4f}n {v * seq[k - 1][i]} {t + ramp:.4f}n {v * seq[k][i]}")
        srcs.append(f"V{i} {i.lower()} 0 pwl({' '.join(pts)})")
    nets = bench_nets(logic)
    o = out_net(logic, out or logic.output)
    loads = "\n".join(f"XL{k}{n} y{k}{n} {n} vddv 0 sg13g2_inv_1"
                       for n in [out_net(logic, q) for q in logic.outputs] for k in range(FANOUT))
    tend = len(seq) * PERIOD
    samples = "\n".join(f"meas tran s{k} find v({o}) at={(k + 1) * PERIOD - 0.2:.4f}n\necho \"RESULT s{k} $&s{k}\""
                        for k in range(len(seq)))
    delays = []
    for k in range(1, len(seq)):
        pin = next(i for i in logic.inputs if seq[k][i] != seq[k - 1][i])
        e = "rise" if seq[k][pin] else "fall"
        t0 = k * PERIOD - 0.05
        delays.append(f"meas tran dz{k} when v({o})={v / 2} td={t0:.4f}n cross=1\n"
                      f"meas tran di{k} when v({pin.lower()})={v / 2} td={t0:.4f}n {e}=1\n"
                      f"let dd{k} = dz{k} - di{k}\necho \"RESULT d{k} $&dd{k}\"")
    deck = f"""* equiv {name}
{header(corner)}
.include {kit_path(*STDCELL, 'spice', 'sg13g2_stdcell.spice')}
{pex.read_text()}
VVDD vddv 0 {v}
{chr(10).join(srcs)}
{instance(pex, name, 'DUT', nets)}
{loads}
.control
tran 5p {tend}n 0 20p
{samples}
set errorcheck=0
{chr(10).join(delays)}
.endc
.end
"""
    res = _run_tolerant(deck)
    z = [1 if res[f"s{k}"] > v / 2 else 0 for k in range(len(seq))]
    meas = []
    for k in range(1, len(seq)):
        d = res.get(f"d{k}")
        if d is not None and z[k] != z[k - 1] and 0 < d < PERIOD * 1e-9:
            meas.append((k, d * 1e9))
    return z, meas


def _run_tolerant(deck: str) -> dict:
    """ngspice where a failed 'when' (no output crossing in a step) is expected: keep what measured."""
    out = run(deck, timeout=900, strict=False)
    if not any(k.startswith("s") for k in out):
        raise RuntimeError("equiv simulation produced no samples")
    return out


def _verilog(name: str, logic: Logic, seq: list[dict], model: str, out: str | None = None
             ) -> tuple[list[int], list[tuple[int, float]]]:
    ins = logic.inputs
    o = out or logic.output
    lines = ["`timescale 1ns/1ps", "module tb;"]
    lines += [f"  reg {i};" for i in ins] + [f"  wire {q};" for q in logic.outputs] + ["  real tchg;",
              f"  {name} dut (" + ", ".join(f".{p}({p})" for p in list(ins) + list(logic.outputs)) + ");",
              f"  always @({o}) $display(\"E %0d %b\", $realtime * 1000, {o});", "  initial begin"]
    ramp_mid = SLEW / 0.6 / 2
    for k, vec in enumerate(seq):
        t = k * PERIOD + (ramp_mid if k else 0)
        lines.append(f"    #({t:.4f} - $realtime);" if k else "")
        lines.append("    " + " ".join(f"{i} = 1'b{vec[i]};" for i in ins))
        lines.append(f"    #({(k + 1) * PERIOD - 0.2 - t:.4f}); $display(\"S {k} %b\", {o});")
    lines += ["    $finish;", "  end", "endmodule"]
    with tempfile.TemporaryDirectory() as tmp:
        tb = Path(tmp) / "tb.v"
        tb.write_text("\n".join(l for l in lines if l))
        mv = Path(tmp) / "model.v"
        mv.write_text(model)
        c = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", f"{tmp}/sim", str(mv), str(tb)],
                           capture_output=True, text=True)
        if c.returncode:
            raise RuntimeError(f"iverilog: {c.stderr}")
        r = subprocess.run(["vvp", "-n", f"{tmp}/sim"], capture_output=True, text=True, timeout=300)
    z, events = [], []
    for line in r.stdout.splitlines():
        tok = line.split()
        if tok[:1] == ["S"]:
            z.append(1 if tok[2] == "1" else 0 if tok[2] == "0" else -1)
        elif tok[:1] == ["E"]:
            events.append((float(tok[1]) / 1000.0, tok[2]))
    delays = []
    for t, val in events:
        k = int(t // PERIOD)
        if k >= 1 and val in "01":
            delays.append((k, t - (k * PERIOD + ramp_mid)))
    return z, delays


def equiv(name: str, model_text: str | None = None, corner_key: str = "typ", pex: Path | None = None,
          report: bool = True) -> EquivResult:
    """pex: an extracted netlist of a variant of the cell (fault tests); by default the cell's own."""
    from adept_slice.paths import VERILOG
    spec = cells.get(name)
    logic = spec.logic
    if logic is None:
        raise ValueError(f"{name} has no logic to compare")
    seq = stimulus(logic)
    model = model_text if model_text is not None else VERILOG.read_text()
    mism, derr, zv, ntrans = [], [], [], 0
    for out in logic.outputs:
        zs, ds = _spice(name, logic, seq, LIB_CORNERS[corner_key], pex, out)
        zv, dv = _verilog(name, logic, seq, model, out)
        ntrans += len(ds)
        mism += [(out, k, seq[k], zs[k], zv[k] if k < len(zv) else None) for k in range(len(seq))
                 if k >= len(zv) or zs[k] != zv[k]]
        dvm = dict(dv)
        for k, d in ds:
            if k in dvm:
                if abs(dvm[k] - d) > DELAY_TOL * d:
                    derr.append((out, k, round(d, 4), round(dvm[k], 4)))
            else:
                derr.append((out, k, round(d, 4), None))
    ok = not mism and not derr and len(zv) == len(seq)
    detail = (f"{len(seq)} steps, {ntrans} output transitions; "
              + ("sequences agree" if not mism else f"{len(mism)} mismatching steps")
              + ("" if not derr else f"; {len(derr)} delays off by > {DELAY_TOL:.0%} from specify"))
    if report and pex is None and model_text is None:
        out = cell_dir(name) / "equiv.txt"
        out.write_text(detail + "\n" + "\n".join(map(str, mism + derr)) + "\n")
    return EquivResult(ok, len(seq), mism, derr, detail)
