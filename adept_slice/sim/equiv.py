"""Extracted simulation against the Verilog model: the same stimulus into ngspice (extracted netlist, kit
inverters as load) and into iverilog (our model with its specify delays); output sequences must agree and
the measured delays must agree with the model's delays.

The model's specify blocks carry the delays of one corner (MODEL_CORNER: views/verilog.py writes them from
that corner's characterisation, at the bench's input slew into the reference load). At that corner the model
runs as it is; at any other corner its specify delays are replaced by that corner's own, read from the corner's
Liberty at the same slew and load (`retime`), as a back-annotation would time it: the functions (UDPs, assigns)
and the paths with their conditions stay the model's."""
from __future__ import annotations

import re
import subprocess
import tempfile
from collections import deque
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from adept_slice import spec
from adept_slice.layout import cells
from adept_slice.layout.build import cell_dir
from adept_slice.layout.cells.timing import Logic
from adept_slice.layout.rules import STDCELL, kit_path
from adept_slice.paths import LIB_DIR
from adept_slice.sim.char import cell_pex
from adept_slice.sim.pex import instance
from adept_slice.sim.spice import FANOUT, KIT_CORNERS, bench_nets, header, load_pf, out_net, run

PERIOD = 3.0         # ns per input change
SLEW = 0.0966        # ns, 20-80 %
DELAY_TOL = spec.value("tolerance.equivalence_delay")     # measured vs the model's delay
MODEL_CORNER = "typ"  # the corner whose delays views/verilog.py writes into the specify blocks


class EquivError(RuntimeError):
    """The comparison cannot run (an unparsed model or Liberty, a path with no delay): never a pass."""


def equiv_corners(data: dict | None = None) -> tuple[str, ...]:
    """The corners the equivalence runs at: the typical and the slow corner of the design supply's family (the
    specification's corners whose process is typical, resp. slow, and whose family is kit.vdd)."""
    d = data if data is not None else spec.load()
    vdd = float(d["kit"]["vdd"])
    out = []
    for process in ("typical", "slow"):
        keys = [k for k, c in d["corners"].items() if c["process"] == process and float(c["family"]) == vdd]
        if len(keys) != 1:
            raise spec.SpecError(f"the specification has {len(keys)} {process} corners of the {vdd:g} V family, "
                                 "not one")
        out.append(keys[0])
    return tuple(out)


def liberty_file(corner_key: str) -> Path:
    """Our Liberty of a kit corner (the views' file: lib/adept_slice_<corner name>.lib)."""
    return LIB_DIR / f"adept_slice_{KIT_CORNERS[corner_key].name}.lib"


# -- the judgement -----------------------------------------------------------------------------------------------
def delay_error(model_ns: float, measured_ns: float) -> float:
    """The model's delay off the extracted run's (the reference), as a fraction of the reference."""
    if not measured_ns > 0:
        raise EquivError(f"a measured delay of {measured_ns} ns is no reference")
    return abs(model_ns - measured_ns) / measured_ns


def delay_agrees(model_ns: float, measured_ns: float, tol: float = DELAY_TOL) -> bool:
    """The model's delay is within `tol` (the specification's tolerance.equivalence_delay) of the extracted
    run's, on either side: (1 - tol) * measured <= model <= (1 + tol) * measured."""
    return abs(model_ns - measured_ns) <= tol * measured_ns


def worst_delay(pairs: list[tuple]) -> tuple | None:
    """The pair (..., measured, model) whose model delay is furthest off the measured one (None for none)."""
    return max(pairs, key=lambda p: delay_error(p[-1], p[-2]), default=None)


# -- stimulus ----------------------------------------------------------------------------------------------------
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


# -- the corner's own delays: Liberty reader and retiming ----------------------------------------------------------
_TOKEN = re.compile(r'(\s+|/\*.*?\*/|\\\r?\n)|("(?:[^"\\]|\\.)*"|[(){}:;,])|([^\s(){}:;,"\\]+)|(.)', re.S)


def _tokens(text: str, pos: int = 0):
    for m in _TOKEN.finditer(text, pos):
        if m.group(1):
            continue
        if m.group(4):
            raise EquivError(f"Liberty: unparsed character {m.group(4)!r} at offset {m.start()}")
        yield m.group(2) or m.group(3)


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)          # simple (key: value) and complex (key (args);) attributes
    groups: list = field(default_factory=list)


def _unquote(s: str) -> str:
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


def _args(toks, what: str) -> list:
    """The arguments of `what (`, up to its closing parenthesis."""
    out = []
    for t in toks:
        if t == ")":
            return out
        if t != ",":
            out.append(_unquote(t))
    raise EquivError(f"Liberty: {what}: no closing parenthesis")


def _body(toks, g: Group) -> Group:
    """The statements of group g, whose '{' was read, up to its closing brace."""
    where = f"{g.kind} ({', '.join(g.args)})"
    while True:
        name = next(toks, None)
        if name is None:
            raise EquivError(f"Liberty: {where} is not closed")
        if name == "}":
            return g
        sep = next(toks, None)
        if sep == ":":                                  # simple attribute: name : value ;
            val = []
            for t in toks:
                if t == ";":
                    break
                val.append(t)
            else:
                raise EquivError(f"Liberty: {where}: {name} has no ';'")
            g.attrs[name] = _unquote(" ".join(val))
        elif sep == "(":                                # complex attribute name (args); or a group name (args) {
            a = _args(toks, name)
            t = next(toks, None)
            if t == ";":
                g.attrs[name] = a
            elif t == "{":
                g.groups.append(_body(toks, Group(name, a)))
            else:
                raise EquivError(f"Liberty: {where}: {name} ({', '.join(a)}) followed by {t!r}")
        else:
            raise EquivError(f"Liberty: {where}: unparsed statement {name!r} {sep!r}")


@lru_cache(maxsize=64)
def liberty_cell(text: str, name: str) -> Group:
    """The `cell (name)` group of a Liberty text, parsed (every statement of it, or an EquivError)."""
    m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text, re.M)
    if not m:
        raise EquivError(f"the Liberty has no cell {name}")
    toks = _tokens(text, m.start())
    if [next(toks, None), next(toks, None)] != ["cell", "("]:
        raise EquivError(f"Liberty: cell {name} not read")
    a = _args(toks, "cell")
    if next(toks, None) != "{":
        raise EquivError(f"Liberty: cell {name} has no body")
    return _body(toks, Group("cell", a))


def _floats(s: str) -> list[float]:
    try:
        return [float(x) for x in s.split(",")]
    except ValueError:
        raise EquivError(f"Liberty: not a list of numbers: {s!r}") from None


def table_value(table: Group, slew: float, load: float) -> float:
    """Bilinear interpolation (linear extrapolation past the ends) of a Liberty delay table on its own
    index_1 (input slew) and index_2 (output load)."""
    try:
        i1, i2 = _floats(table.attrs["index_1"][0]), _floats(table.attrs["index_2"][0])
        rows = [_floats(r) for r in table.attrs["values"]]
    except KeyError as e:
        raise EquivError(f"Liberty: {table.kind} has no {e}") from None
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise EquivError(f"Liberty: {table.kind}: {len(rows)} rows for {len(i1)} x {len(i2)} indices")

    def bracket(axis, v):
        for i in range(len(axis) - 1):
            if v <= axis[i + 1]:
                return i
        return len(axis) - 2
    i, j = bracket(i1, slew), bracket(i2, load)
    ts = (slew - i1[i]) / (i1[i + 1] - i1[i])
    tl = (load - i2[j]) / (i2[j + 1] - i2[j])
    a, b, c, d = rows[i][j], rows[i][j + 1], rows[i + 1][j], rows[i + 1][j + 1]
    return (1 - ts) * ((1 - tl) * a + tl * b) + ts * ((1 - tl) * c + tl * d)


def _literals(cond: str, op: str) -> frozenset:
    """A conjunction of (possibly negated) pin names as a set of literals; '' is the empty set."""
    parts = [p.strip() for p in cond.split(op)] if cond.strip() else []
    if any(not re.fullmatch(r"!?\s*\w+", p) for p in parts):
        raise EquivError(f"not a conjunction of pins: {cond!r}")
    return frozenset(p.replace(" ", "") for p in parts)


def liberty_delays(text: str, name: str, slew: float, load: float) -> dict:
    """(output, related pin, condition literals) -> (rise, fall) delay in ns of cell `name`'s timing groups at
    the input slew and output load; an arc that moves its output one way only gives that delay for both edges
    (as the specify blocks do)."""
    out = {}
    cell = liberty_cell(text, name)
    for pin in (g for g in cell.groups if g.kind == "pin"):
        for t in (g for g in pin.groups if g.kind == "timing"):
            if "related_pin" not in t.attrs:
                raise EquivError(f"Liberty: {name}/{pin.args[0]}: a timing group without related_pin")
            d = {e: table_value(g, slew, load) for g in t.groups for e in ("rise", "fall")
                 if g.kind == f"cell_{e}"}
            if not d:
                raise EquivError(f"Liberty: {name}/{pin.args[0]} from {t.attrs['related_pin']}: no delay table")
            key = (pin.args[0], t.attrs["related_pin"], _literals(t.attrs.get("when", ""), "&"))
            if key in out:
                raise EquivError(f"Liberty: {name}: two timing groups for {key}")
            out[key] = (d.get("rise", d.get("fall")), d.get("fall", d.get("rise")))
    return out


_PATH = re.compile(r"^(?P<lead>\s*(?:if \((?P<cond>[^)]*)\) )?\((?P<pin>\w+) [+-]?=> (?P<out>\w+)\) = \()"
                   r"(?P<rise>[-\d.]+), (?P<fall>[-\d.]+)(?P<tail>\);\s*)$")


def _module_span(model: str, name: str) -> tuple[int, int]:
    m = re.search(rf"^module {re.escape(name)} \(", model, re.M)
    if not m:
        raise EquivError(f"the Verilog model has no module {name}")
    e = model.find("\nendmodule", m.end())
    if e < 0:
        raise EquivError(f"module {name} has no endmodule")
    return m.start(), e


def specify_paths(model: str, name: str) -> list[tuple]:
    """(output, input, condition literals, rise, fall) of every path of module `name`'s specify block."""
    a, e = _module_span(model, name)
    body = model[a:e]
    s0, s1 = body.find("\n  specify\n"), body.find("\n  endspecify")
    if s0 < 0 or s1 < 0:
        raise EquivError(f"module {name} has no specify block")
    out = []
    for line in body[s0 + len("\n  specify\n"):s1].splitlines():
        m = _PATH.match(line)
        if not m:
            raise EquivError(f"module {name}: unparsed specify line {line!r}")
        out.append((m["out"], m["pin"], _literals(m["cond"] or "", "&&"), float(m["rise"]), float(m["fall"])))
    if not out:
        raise EquivError(f"module {name}: empty specify block")
    return out


def retime(model: str, name: str, liberty_text: str, slew: float = SLEW, load: float | None = None) -> str:
    """The model text with module `name`'s specify delays replaced by the Liberty's, interpolated at the
    bench's input slew and the reference load; every path must find its timing group (output, input,
    condition), or an EquivError."""
    lib = liberty_delays(liberty_text, name, slew, load_pf() if load is None else load)
    a, e = _module_span(model, name)
    specify_paths(model, name)                      # every line of the block is a path, or an error
    lines = model[a:e].split("\n")
    for n, line in enumerate(lines):
        m = _PATH.match(line)
        if not m:
            continue
        key = (m["out"], m["pin"], _literals(m["cond"] or "", "&&"))
        if key not in lib:
            raise EquivError(f"{name}: the Liberty has no timing group for the path {line.strip()!r}")
        r, f = lib[key]
        lines[n] = f"{m['lead']}{r:.4f}, {f:.4f}{m['tail']}"
    return model[:a] + "\n".join(lines) + model[e:]


def timed_model(name: str, corner_key: str, model_text: str | None = None, liberty_text: str | None = None) -> str:
    """The model as the comparison at the corner runs it: as it is at MODEL_CORNER, else (or whenever a Liberty
    text is given) timed by the corner's own Liberty."""
    from adept_slice.paths import VERILOG
    model = model_text if model_text is not None else VERILOG.read_text()
    if liberty_text is None and corner_key == MODEL_CORNER:
        return model
    if liberty_text is None:
        liberty_text = liberty_file(corner_key).read_text()
    return retime(model, name, liberty_text)


# -- the two simulations -----------------------------------------------------------------------------------------
@dataclass
class EquivResult:
    ok: bool
    steps: int
    mismatches: list = field(default_factory=list)
    delay_errors: list = field(default_factory=list)
    detail: str = ""
    corner: str = MODEL_CORNER
    delays: list = field(default_factory=list)      # (output, step, measured ns, model ns) of every transition
    worst: tuple | None = None                      # the entry of `delays` furthest off


@dataclass
class Extracted:
    """The extracted netlist's run of a cell's stimulus at a corner: per output, the sampled values and the
    (step, delay ns) of its transitions."""
    name: str
    corner: str
    seq: list
    outputs: dict


def _spice(name: str, logic: Logic, seq: list[dict], corner, pex: Path | None = None) -> dict:
    """Samples and delays of every output (one run; every output carries the kit load)."""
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
    loads = "\n".join(f"XL{k}{n} y{k}{n} {n} vddv 0 sg13g2_inv_1"
                      for n in [out_net(logic, q) for q in logic.outputs] for k in range(FANOUT))
    tend = len(seq) * PERIOD
    samples, delays = [], []
    for j, q in enumerate(logic.outputs):
        o = out_net(logic, q)
        samples += [f"meas tran s{j}_{k} find v({o}) at={(k + 1) * PERIOD - 0.2:.4f}n\n"
                    f"echo \"RESULT s{j}_{k} $&s{j}_{k}\"" for k in range(len(seq))]
    for k in range(1, len(seq)):
        pin = next(i for i in logic.inputs if seq[k][i] != seq[k - 1][i])
        e = "rise" if seq[k][pin] else "fall"
        t0 = k * PERIOD - 0.05
        delays.append(f"meas tran di{k} when v({pin.lower()})={v / 2} td={t0:.4f}n {e}=1")
        for j, q in enumerate(logic.outputs):
            delays.append(f"meas tran dz{j}_{k} when v({out_net(logic, q)})={v / 2} td={t0:.4f}n cross=1\n"
                          f"let dd{j}_{k} = dz{j}_{k} - di{k}\necho \"RESULT d{j}_{k} $&dd{j}_{k}\"")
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
{chr(10).join(samples)}
set errorcheck=0
{chr(10).join(delays)}
.endc
.end
"""
    res = _run_tolerant(deck)
    out = {}
    for j, q in enumerate(logic.outputs):
        miss = [k for k in range(len(seq)) if f"s{j}_{k}" not in res]
        if miss:
            raise EquivError(f"equiv {name}: output {q} not sampled at steps {miss[:5]}")
        z = [1 if res[f"s{j}_{k}"] > v / 2 else 0 for k in range(len(seq))]
        meas = []
        for k in range(1, len(seq)):
            d = res.get(f"d{j}_{k}")
            if d is not None and z[k] != z[k - 1] and 0 < d < PERIOD * 1e-9:
                meas.append((k, d * 1e9))
        out[q] = (z, meas)
    return out


def _run_tolerant(deck: str) -> dict:
    """ngspice where a failed 'when' (no output crossing in a step) is expected: keep what measured."""
    out = run(deck, timeout=900, strict=False)
    if not any(k.startswith("s") for k in out):
        raise RuntimeError("equiv simulation produced no samples")
    return out


def _verilog(name: str, logic: Logic, seq: list[dict], model: str) -> dict:
    """Per output: the sampled values and the (step, delay ns) of its events, from one iverilog run."""
    ins = logic.inputs
    lines = ["`timescale 1ns/1ps", "module tb;"]
    lines += [f"  reg {i};" for i in ins] + [f"  wire {q};" for q in logic.outputs]
    lines += [f"  {name} dut (" + ", ".join(f".{p}({p})" for p in list(ins) + list(logic.outputs)) + ");"]
    lines += [f"  always @({q}) $display(\"E {j} %0d %b\", $realtime * 1000, {q});"
              for j, q in enumerate(logic.outputs)]
    lines += ["  initial begin"]
    ramp_mid = SLEW / 0.6 / 2
    for k, vec in enumerate(seq):
        t = k * PERIOD + (ramp_mid if k else 0)
        lines.append(f"    #({t:.4f} - $realtime);" if k else "")
        lines.append("    " + " ".join(f"{i} = 1'b{vec[i]};" for i in ins))
        lines.append(f"    #({(k + 1) * PERIOD - 0.2 - t:.4f});"
                     + "".join(f" $display(\"S {j} {k} %b\", {q});" for j, q in enumerate(logic.outputs)))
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
    out = {q: ([], []) for q in logic.outputs}
    for line in r.stdout.splitlines():
        tok = line.split()
        if tok[:1] == ["S"]:
            out[logic.outputs[int(tok[1])]][0].append(1 if tok[3] == "1" else 0 if tok[3] == "0" else -1)
        elif tok[:1] == ["E"]:
            t, val = float(tok[2]) / 1000.0, tok[3]
            k = int(t // PERIOD)
            if k >= 1 and val in "01":
                out[logic.outputs[int(tok[1])]][1].append((k, t - (k * PERIOD + ramp_mid)))
    return out


def simulate(name: str, corner_key: str = MODEL_CORNER, pex: Path | None = None) -> Extracted:
    """The extracted run of the cell's stimulus at the corner (pex: a variant's netlist; default the cell's)."""
    logic = cells.get(name).logic
    if logic is None:
        raise ValueError(f"{name} has no logic to compare")
    seq = stimulus(logic)
    return Extracted(name, corner_key, seq, _spice(name, logic, seq, KIT_CORNERS[corner_key], pex))


def compare(x: Extracted, model: str) -> EquivResult:
    """The extracted run against the model (as it is: see timed_model): every sampled value equal, every output
    transition of the extracted run made by the model too, its delay within the tolerance (delay_agrees)."""
    logic = cells.get(x.name).logic
    seq = x.seq
    ver = _verilog(x.name, logic, seq, model)
    mism, derr, pairs, ntrans, complete = [], [], [], 0, True
    for out in logic.outputs:
        zs, ds = x.outputs[out]
        zv, dv = ver[out]
        complete &= len(zv) == len(seq)
        ntrans += len(ds)
        mism += [(out, k, seq[k], zs[k], zv[k] if k < len(zv) else None) for k in range(len(seq))
                 if k >= len(zv) or zs[k] != zv[k]]
        dvm = dict(dv)
        for k, d in ds:
            if k in dvm:
                pairs.append((out, k, round(d, 4), round(dvm[k], 4)))
                if not delay_agrees(dvm[k], d):
                    derr.append((out, k, round(d, 4), round(dvm[k], 4)))
            else:
                derr.append((out, k, round(d, 4), None))
    worst = worst_delay(pairs)
    ok = not mism and not derr and complete
    detail = (f"{x.corner}: {len(seq)} steps, {ntrans} output transitions; "
              + ("sequences agree" if not mism else f"{len(mism)} mismatching steps")
              + ("" if worst is None else f"; worst delay {delay_error(worst[3], worst[2]):.1%} off")
              + ("" if not derr else f"; {len(derr)} delays off by > {DELAY_TOL:.0%} from the model"))
    return EquivResult(ok, len(seq), mism, derr, detail, x.corner, pairs, worst)


def equiv(name: str, model_text: str | None = None, corner_key: str = MODEL_CORNER, pex: Path | None = None,
          report: bool = True, liberty_text: str | None = None) -> EquivResult:
    """The extracted run at the corner against the model timed for it (timed_model). pex: an extracted netlist
    of a variant of the cell (fault tests); by default the cell's own. model_text / liberty_text: a model or a
    Liberty other than the committed ones (tests)."""
    if cells.get(name).logic is None:
        raise ValueError(f"{name} has no logic to compare")
    model = timed_model(name, corner_key, model_text, liberty_text)
    r = compare(simulate(name, corner_key, pex), model)
    if report and pex is None and model_text is None and liberty_text is None:
        out = cell_dir(name) / ("equiv.txt" if corner_key == MODEL_CORNER else f"equiv_{corner_key}.txt")
        out.write_text(r.detail + "\n" + "\n".join(map(str, r.mismatches + r.delay_errors)) + "\n")
    return r
