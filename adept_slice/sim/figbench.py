"""Benches of their own for the measured figures of reports/pg_cells, reports/sequencer, reports/arbitration and
reports/kit_compare (reports/figcheck.py holds the reports' figures to them).

They share with the reports' benches only the extracted netlists, the kit's models and schematic netlists and
the ngspice runner. Every deck is written here, with its own stimulus, time step and sequence (several arcs or
edges in one transient, a state reached through a DC sweep of its own), and every figure is measured here, in
Python, from the waveforms ngspice writes (wrdata): a crossing, a peak, a mean or an integral over a window, not
by ngspice's .meas. The circuit a figure is defined on (four kit inverters as the load, the sleep bench's
collapsed VDDV and its 10 µs, the sequencer's slices and the FIFO's load on VDDV, the kit inverter that shapes the
matched delays' input) is built here from that definition as the report states it; the input slew is the
Liberty slew index's second point, the load's capacitance the kit Liberty's, both read from the specification
and the kit, never from the reports' modules."""
from __future__ import annotations

import hashlib
import itertools
import math
import os
import re
import tempfile
import threading
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import Sequence

import numpy as np

from adept_slice import spec
from adept_slice.layout import cells
from adept_slice.layout.rules import STDCELL, kit_path
from adept_slice.paths import BUILD
from adept_slice.sim.char import cell_pex
from adept_slice.sim.pex import instance, ports
from adept_slice.sim.spice import CORNERS, KIT_CORNERS, SpiceError, header, run

# the reports' input slew (20-80 %): the second point of the Liberty slew index; a linear ramp 0-100 % takes
# it over the 60 % between the thresholds
SLEW_NS = spec.value("liberty.slews_ns")[1]
FULL_RAMP_NS = SLEW_NS / 0.6
STEP_PS = 1.0            # global step bound of the delay benches (ps)
STEP_TRIES = (1.0, 0.8, 0.6)   # the step bound's factors tried in turn where ngspice stops with "Timestep too small"
                         # at a PWL corner (it did, at one bound and not at the next, on decks of the drive ratio)


class BenchError(RuntimeError):
    """A bench ran but gave no figure (no crossing, a state not reached, a file not written)."""


def corner(key: str) -> spec.Corner:
    """A corner by its key: the kit's Liberty corners, then the device-only corners of the specification."""
    if key in KIT_CORNERS:
        return KIT_CORNERS[key]
    if key in CORNERS:
        return CORNERS[key]
    raise KeyError(f"no corner {key!r} in the specification")


# -- waveforms and their measurement --------------------------------------------------------------------------

def waves(deck: str, vectors: Sequence[str], analysis: str, timeout: int = 1800) -> dict[str, np.ndarray]:
    """Run the circuit `deck` (no .control, no .end) with `analysis` (e.g. 'tran 1p 12n') and return the scale
    ('scale') and each of `vectors` ('v(z)', 'i(vvdd)', ...) as arrays, read from the file wrdata writes. The
    result is kept under build/figbench/ by a digest of the whole deck (netlists included), the analysis, the
    vectors and the ngspice version: the same deck is simulated once."""
    vecs = list(vectors)
    text = (deck.rstrip() + "\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"{analysis}\nwrdata waves.txt {' '.join(vecs)}\necho \"RESULT written 1\"\n.endc\n.end\n")
    key = hashlib.sha256((_ngspice_version() + "\0" + text).encode()).hexdigest()
    cache = BUILD / "figbench" / f"{key}.npz"
    if cache.is_file():
        with np.load(cache) as z:
            if list(z["names"]) == vecs:
                return {"scale": z["scale"], **{v: z[f"c{i}"] for i, v in enumerate(vecs)}}
    with tempfile.TemporaryDirectory(prefix="figbench_") as tmp:
        run(text, keep=Path(tmp), timeout=timeout)
        f = Path(tmp) / "waves.txt"
        if not f.is_file():
            raise BenchError(f"ngspice wrote no waveform file ({analysis})")
        lines = f.read_text().splitlines()
    out = parse_waves(lines, vecs)
    cache.parent.mkdir(parents=True, exist_ok=True)
    part = cache.with_name(f".{key}.{os.getpid()}.{threading.get_ident()}.npz")
    np.savez(part, names=np.array(vecs), scale=out["scale"], **{f"c{i}": out[v] for i, v in enumerate(vecs)})
    part.replace(cache)
    return out


@lru_cache(maxsize=None)
def _ngspice_version() -> str:
    import subprocess
    p = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    m = re.search(r"ngspice-\S+", p.stdout + p.stderr)
    if not m:
        raise BenchError("ngspice -v names no version")
    return m.group(0)


def parse_waves(lines: list[str], vectors: list[str]) -> dict[str, np.ndarray]:
    """The columns of a wrdata file (one scale, wr_singlescale, names in the first line) by name; a file whose
    names are not the vectors asked for, or with a row that is not all numbers, raises BenchError."""
    if not lines:
        raise BenchError("empty waveform file")
    names = lines[0].split()
    if [n.lower() for n in names[1:]] != [v.lower() for v in vectors]:
        raise BenchError(f"waveform columns {names} are not the vectors {vectors}")
    try:
        data = np.array([[float(x) for x in l.split()] for l in lines[1:] if l.strip()])
    except ValueError as e:
        raise BenchError(f"waveform file: {e}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise BenchError(f"waveform file: {data.shape} values for {len(names)} columns")
    out = {"scale": data[:, 0]}
    out.update({v: data[:, i + 1] for i, v in enumerate(vectors)})
    return out


def crossing(t: np.ndarray, y: np.ndarray, level: float, edge: str, after: float = -math.inf) -> float | None:
    """The first time at or after `after` where y crosses `level` going up (edge 'rise') or down ('fall'),
    linear between the points; None when it does not."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge {edge!r}")
    s = (y - level) if edge == "rise" else (level - y)
    for i in range(1, len(t)):
        if t[i] < after:
            continue
        if s[i - 1] < 0 <= s[i]:
            ti = t[i - 1] + (t[i] - t[i - 1]) * (-s[i - 1]) / (s[i] - s[i - 1])
            if ti >= after:
                return float(ti)
    return None


def _window(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    eps = 1e-6 * (t[-1] - t[0])
    if not t[0] - eps <= t0 < t1 <= t[-1] + eps:
        raise BenchError(f"window {t0:.4g}..{t1:.4g} s outside the run {t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return tw, yw


def integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """∫ y dt over [t0, t1] (trapezoids, the ends interpolated)."""
    tw, yw = _window(t, y, t0, t1)
    return float(np.sum((yw[1:] + yw[:-1]) * np.diff(tw)) / 2)


def mean(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    return integral(t, y, t0, t1) / (t1 - t0)


def greatest(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """The greatest value of y over [t0, t1]."""
    return float(np.max(_window(t, y, t0, t1)[1]))


def least(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """The least value of y over [t0, t1]."""
    return float(np.min(_window(t, y, t0, t1)[1]))


# -- what the benches share --------------------------------------------------------------------------------------

def kit_netlist() -> Path:
    return kit_path(*STDCELL, "spice", "sg13g2_stdcell.spice")


def kit_pin_cap_pf(cell: str, pin: str, corner_key: str) -> float:
    """An input pin's capacitance (pF) from the kit's Liberty of the corner."""
    lib = kit_path(*STDCELL, "lib", f"sg13g2_stdcell_{KIT_CORNERS[corner_key].name}.lib").read_text()
    at = lib.find(f"cell ({cell})")
    if at < 0:
        raise BenchError(f"no cell {cell} in the kit Liberty")
    m = re.search(rf"pin \({re.escape(pin)}\)\s*\{{[^}}]*?\bcapacitance : ([\d.eE+-]+);", lib[at:], re.S)
    if not m:
        raise BenchError(f"no capacitance of {cell}/{pin} in the kit Liberty")
    return float(m.group(1))


def reference_load_pf() -> float:
    """The reference load (the specification's count of kit cell inputs) as one capacitance, pF."""
    r = spec.value("reference_load")
    return r["count"] * kit_pin_cap_pf(r["cell"], r["pin"], r["corner"])


def kit_inverters(node: str, supply: str, tag: str = "L") -> str:
    """The reference load on `node` as cells: the specification's count of kit inverters on `supply`."""
    r = spec.value("reference_load")
    return "\n".join(f"X{tag}{k} {tag.lower()}y{k}_{node} {node} {supply} 0 {r['cell']}"
                     for k in range(r["count"]))


def pwl(v_start: float, steps: list[tuple], full_ns: float = FULL_RAMP_NS) -> str:
    """A PWL source value from v_start through steps (time ns, new value[, its ramp ns]), each a linear ramp
    (full_ns where the step gives none) starting at its time."""
    pts, v = [f"0 {v_start}"], v_start
    for st in steps:
        t, nv = st[0], st[1]
        r = st[2] if len(st) > 2 else full_ns
        pts.append(f"{t:.6f}n {v} {t + r:.6f}n {nv}")
        v = nv
    return "pwl(" + " ".join(pts) + ")"


# -- pg cells: leakage asleep (transient), leakage awake (DC), ohc's delays ----------------------------------------

SLEEP_NS = 10_000.0      # the sleep bench's sleep (reports/pg_cells.md: VDDV at 0 V for 10 µs)
COLLAPSE_NS = 100.0      # VDDV's ramp down
SETTLE_NS = 1000.0       # the average starts this long after VDDV reached 0 V (the sleep bench's window)


@dataclass
class Asleep:
    watts: float         # VDD power averaged over the collapsed sleep
    z_min: float
    z_max: float
    vdd: float

    def held(self, v: int) -> bool:
        return self.z_min > 0.9 * self.vdd if v else self.z_max < 0.1 * self.vdd


def asleep_deck(name: str, corner_key: str, v: int, pex: Path | None = None) -> tuple[str, float, float]:
    """The cell holding Z = v through a collapsed VDDV, as reports/pg_cells.md defines its sleep bench: data
    inputs from kit inverters on VDDV, the cell on the always-on VDD, Z driving the reference load on a supply
    of its own. Here: the inputs set Z = v (a retention C-element then goes to its hold state, B = not v), SLEEP_B
    falls, VDDV ramps to 0 and stays there. Returns the deck and the averaging window (s)."""
    c = corner(corner_key)
    V = c.vdd
    pex = pex or cell_pex(name)
    logic = cells.get(name).logic
    t_sb, t_down = 6.0, 12.0
    t_avg0 = t_down + COLLAPSE_NS + SETTLE_NS
    t_avg1 = t_down + COLLAPSE_NS + SLEEP_NS - 10.0
    src = []
    nets = {logic.output: "z", "VDD": "vdd", "VDDV": "vv", "VSS": "0", "SLEEP_B": "sb"}
    nets.update({a.name: f"o_{a.name.lower()}" for a in logic.aux})
    drive = {}                    # input -> PWL of the driver's input (the driver inverts)
    if name in ("ohc", "ohc_iso"):
        drive["A"] = f"{V * (1 - v)}"
    elif name in ("c2ret", "c2rret"):
        drive["A"] = f"{V * (1 - v)}"
        drive["B"] = pwl(V * (1 - v), [(2.0, V * v)])
        if name == "c2rret":
            drive["RESET_B"] = "0"
    else:
        raise ValueError(f"{name}: no sleep bench here")
    for pin, wave in drive.items():
        n = f"d_{pin.lower()}"
        nets[pin] = n
        src.append(f"V{n} {n}_in 0 {wave}\nX{n} {n} {n}_in vv 0 sg13g2_inv_1")
    deck = f"""* {name} asleep holding {v} at {c.name} (figure bench)
{header(c)}
.include {kit_netlist()}
{pex.read_text()}
VVDD vdd 0 {V}
VLOAD vload 0 {V}
VVV vv 0 pwl(0 {V} {t_down}n {V} {t_down + COLLAPSE_NS}n 0)
VSB sb 0 {pwl(V, [(t_sb, 0.0)])}
{chr(10).join(src)}
{instance(pex, name, 'DUT', nets)}
{kit_inverters('z', 'vload')}"""
    return deck, t_avg0 * 1e-9, t_avg1 * 1e-9


def asleep(name: str, corner_key: str, v: int, pex: Path | None = None) -> Asleep:
    deck, a0, a1 = asleep_deck(name, corner_key, v, pex)
    V = corner(corner_key).vdd
    w = waves(deck, ["v(z)", "i(vvdd)"], f"tran 0.2n {a1 * 1e9 + 10:.3f}n 0 2n")
    t = w["scale"]
    return Asleep(-mean(t, w["i(vvdd)"], a0, a1) * V, least(t, w["v(z)"], 1e-9, a1), greatest(t, w["v(z)"], 1e-9, a1), V)


def hold_order(logic, start: dict, end: dict, z: int) -> list[str]:
    """The inputs that differ between `start` and `end`, in an order that keeps the state z at every step (the
    first such order of their permutations, the longest input name first: a sleep control before data)."""
    moving = sorted((i for i in logic.inputs if start[i] != end[i]), key=lambda i: (-len(i), i))
    for perm in itertools.permutations(moving):
        cur, ok = dict(start), True
        for i in perm:
            cur[i] = end[i]
            ok = ok and logic.nxt(cur, z) == z
        if ok:
            return list(perm)
    raise BenchError(f"no order of {moving} keeps {logic.output} = {z}")


def awake_leak_deck(name: str, corner_key: str, vec: dict, z: int, steps: int, pex: Path | None = None) -> str:
    """DC sweep of a parameter s from 0 to 1: every input starts where it forces Z = z (all inputs at z for a
    C-element; the logic's own forcing vector) and moves, one input per equal part of s in an order that holds
    the state, to `vec`; both supplies on one source. `steps` points per part."""
    c = corner(corner_key)
    V = c.vdd
    pex = pex or cell_pex(name)
    logic = cells.get(name).logic
    force = logic.preset(z)
    order = hold_order(logic, force, vec, z)
    m = max(1, len(order))
    src = []
    for i in logic.inputs:
        if i in order:
            k = order.index(i)
            part = f"min(max(v(s)*{m}-{k}, 0), 1)"
            src.append(f"B{i} n_{i.lower()} 0 V={V * force[i]}+({V * (vec[i] - force[i])})*{part}")
        else:
            src.append(f"V{i} n_{i.lower()} 0 {V * vec[i]}")
    nets = {i: f"n_{i.lower()}" for i in logic.inputs}
    nets.update({logic.output: "z", "VDD": "vdd", "VDDV": "vdd", "VSS": "0", "VSSV": "0"})
    nets.update({a.name: f"o_{a.name.lower()}" for a in logic.aux})
    return f"""* {name} awake in {vec} Z={z} at {c.name} (figure bench)
{header(c)}
.option abstol=1e-16 reltol=1e-6
{pex.read_text()}
VS s 0 0
VVDD vdd 0 {V}
{chr(10).join(src)}
{instance(pex, name, 'DUT', nets)}"""


def awake_leak(name: str, corner_key: str, pex: Path | None = None) -> list[tuple[dict, int, float]]:
    """The cell's leakage power (W) in each of its stable states, awake, from the last point of the sweep;
    the point is taken only with every output at its value for the state (finer sweeps are tried before a
    BenchError)."""
    logic = cells.get(name).logic
    V = corner(corner_key).vdd
    out = []
    for vec, z in logic.stable_states():
        want = {"v(z)": z, **{f"v(o_{a.name.lower()})": a.fn(vec, z) for a in logic.aux}}
        for steps in (4, 40):
            m = max(1, len(hold_order(logic, logic.preset(z), vec, z)))
            w = waves(awake_leak_deck(name, corner_key, vec, z, steps, pex), [*want, "i(vvdd)"],
                      f"dc vs 0 1 {1 / (m * steps):.6f}")
            last = {k: w[k][-1] for k in want}
            if all((x > 0.9 * V) if want[k] else (x < 0.1 * V) for k, x in last.items()):
                out.append((vec, z, -float(w["i(vvdd)"][-1]) * V))
                break
        else:
            raise BenchError(f"{name}: the DC sweep does not end in {vec} Z={z} at {corner_key}: {last}")
    return out


def ohc_delays(corner_key: str = "typ", pex: Path | None = None) -> dict[str, float]:
    """ohc awake (VDDV and VDD one supply, SLEEP_B high), A rising and then falling at the reports' slew, Z
    driving the reference load of kit inverters: delay A→Z at the 50 % points, ps, per edge."""
    c = corner(corner_key)
    V = c.vdd
    pex = pex or cell_pex("ohc")
    t_r, t_f = 1.0, 5.0
    deck = f"""* ohc delays at {c.name} (figure bench)
{header(c)}
.include {kit_netlist()}
{pex.read_text()}
VVDD vdd 0 {V}
VLOAD vload 0 {V}
VA a 0 {pwl(0.0, [(t_r, V), (t_f, 0.0)])}
{instance(pex, 'ohc', 'DUT', {'A': 'a', 'SLEEP_B': 'vdd', 'Z': 'z', 'VDD': 'vdd', 'VDDV': 'vdd', 'VSS': '0'})}
{kit_inverters('z', 'vload')}"""
    w = waves(deck, ["v(a)", "v(z)"], f"tran {STEP_PS / 2:g}p 9n 0 {STEP_PS:g}p")
    return {e: _delay(w, "v(a)", "v(z)", e, e, t * 1e-9, V) * 1e12 for e, t in (("rise", t_r), ("fall", t_f))}


def _delay(w: dict, vin: str, vout: str, in_edge: str, out_edge: str, after: float, V: float) -> float:
    t = w["scale"]
    a = crossing(t, w[vin], V / 2, in_edge, after)
    if a is None:
        raise BenchError(f"{vin} does not {in_edge} after {after:.3g} s")
    b = crossing(t, w[vout], V / 2, out_edge, a)
    if b is None:
        raise BenchError(f"{vout} does not {out_edge} after {vin} {in_edge}s at {a:.4g} s")
    return b - a


# -- kit comparison: every arc of a cell, or of its kit composite, in one transient ------------------------------

# The kit composites of reports/kit_compare.md, written here from their functions, each instance's pins by the
# kit cell's own pin names: (kit cell, {kit pin: net}); nets A, B, C, P, M, RESET_B, Z are the cell's ports.
KIT_COMPOSITES = {
    # Z = nand(nand(A,B), o21ai(A,B,Z)): o21ai = not((A1 + A2) B1)
    "c2": [("sg13g2_o21ai_1", {"A1": "A", "A2": "B", "B1": "Z", "Y": "n1"}),
           ("sg13g2_nand2_1", {"A": "A", "B": "B", "Y": "n2"}),
           ("sg13g2_nand2_1", {"A": "n1", "B": "n2", "Y": "Z"})],
    # Z = nand(nand3(A,B,C), nand(or3(A,B,C), Z))
    "c3": [("sg13g2_or3_1", {"A": "A", "B": "B", "C": "C", "X": "o"}),
           ("sg13g2_nand3_1", {"A": "A", "B": "B", "C": "C", "Y": "n1"}),
           ("sg13g2_nand2_1", {"A": "o", "B": "Z", "Y": "n2"}),
           ("sg13g2_nand2_1", {"A": "n1", "B": "n2", "Y": "Z"})],
    # Z = P + M Z: a21o = A1 A2 + B1
    "acel": [("sg13g2_a21o_1", {"A1": "M", "A2": "Z", "B1": "P", "X": "Z"})],
    # Z = nor2b(and(nand(A,B), o21ai(A,B,Z)), RESET_B): nor2b = not(A + not B_N)
    "c2r": [("sg13g2_o21ai_1", {"A1": "A", "A2": "B", "B1": "Z", "Y": "n1"}),
            ("sg13g2_nand2_1", {"A": "A", "B": "B", "Y": "n2"}),
            ("sg13g2_and2_1", {"A": "n1", "B": "n2", "X": "m"}),
            ("sg13g2_nor2b_1", {"A": "m", "B_N": "RESET_B", "Y": "Z"})],
}


def kit_ports(cell: str) -> list[str]:
    """A kit cell's ports in its schematic netlist's order."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", kit_netlist().read_text(), re.M | re.I)
    if not m:
        raise BenchError(f"no {cell} in the kit's netlist")
    return m.group(1).split()


def composite_lines(family: str, nets: dict[str, str], supply: str) -> list[str]:
    """The kit composite of `family` as instances of kit cells, its ports on `nets` (port -> bench net), its
    inner nets prefixed, its cells on `supply` and ground."""
    out = []
    for k, (cell, pins) in enumerate(KIT_COMPOSITES[family]):
        bind = {p: nets.get(n, f"k_{n}") for p, n in pins.items()}
        bind.update({"VDD": supply, "VSS": "0"})
        order = kit_ports(cell)
        if set(order) != set(bind):
            raise BenchError(f"{family}: {cell}'s pins {order} against {sorted(bind)}")
        out.append(f"XK{k} {' '.join(bind[p] for p in order)} {cell}")
    return out


SLOT_NS = 7.0            # one arc's slot: its preset, its set-up moves, its timed edge, its settling
EDGE_AT_NS = 3.5         # the timed edge, from the slot's start
MOVE_AT_NS = 1.5         # the set-up moves (one input every MOVE_GAP_NS), from the slot's start
MOVE_GAP_NS = 0.4
MOVE_RAMP_NS = 0.05      # the set-up moves' ramp (they are not timed)


@dataclass
class ArcFigure:
    pin: str
    edge: str
    out_edge: str
    delay_ps: float
    energy_fj: float          # supply energy from the timed edge to the end of its slot (load included)
    transition_ps: float      # 20-80 % of the output's swing, over 0.6 (the Liberty's slew derate)


def arc_schedule(logic, slot_ns: float = SLOT_NS, move_at: float = MOVE_AT_NS, gap: float = MOVE_GAP_NS,
                 edge_at: float = EDGE_AT_NS, out: str | None = None) -> tuple[dict, dict[str, list], list[tuple]]:
    """The inputs' starting vector, each input's steps (time ns, value 0/1[, ramp ns]) and each timed arc (arc,
    its edge's time ns) of a transient that takes the arcs of output `out` (the main one when None) one per
    slot: the inputs go
    to the vector forcing the arc's starting state (at the slot's start), then one at a time, from `move_at` and
    `gap` apart, in an order that holds it, to the arc's vector, then the arc's input moves at `edge_at` (times
    from the slot's start)."""
    steps = {i: [] for i in logic.inputs}
    timed = []
    start = cur = None
    out = out or logic.output
    for k, arc in enumerate(a for a in logic.arcs() if a.out == out):
        t0 = k * slot_ns
        force = logic.preset(arc.z)
        if start is None:
            start = dict(force)
        for i in logic.inputs:
            if cur is not None and cur[i] != force[i]:
                steps[i].append((t0 + 0.1, force[i], MOVE_RAMP_NS))
        cur = dict(force)
        for j, i in enumerate(hold_order(logic, force, arc.before, arc.z)):
            if move_at + j * gap >= edge_at:
                raise BenchError(f"{arc.pin} {arc.edge}: set-up moves past the timed edge")
            steps[i].append((t0 + move_at + j * gap, arc.before[i], MOVE_RAMP_NS))
            cur[i] = arc.before[i]
        new = 1 - cur[arc.pin]
        if (new == 1) != (arc.edge == "rise"):
            raise BenchError(f"arc {arc.pin} {arc.edge} from {cur}")
        steps[arc.pin].append((t0 + edge_at, new))
        cur[arc.pin] = new
        timed.append((arc, t0 + edge_at))
    if start is None:
        raise BenchError("no arcs")
    return start, steps, timed


def arcs_bench(name: str, corner_key: str, kit: bool = False, load_pf: float | None = None,
               slew_ns: float = SLEW_NS, slot_ns: float = SLOT_NS, pex: Path | None = None,
               step_ps: float = STEP_PS, delays: bool = True, settle_ns: float | None = None,
               out: str | None = None) -> list[ArcFigure]:
    """Every arc of output `out` (the main one when None) of cell `name` (kit: of its kit composite, the kit's
    schematic netlists) at the corner, one transient, that output loaded by `load_pf` (the reference load's
    capacitance when None), the cell's other outputs by the reference load's capacitance. delays=False:
    transitions and energies only (at a slow input slew an output may cross its 50 % point before the input).
    settle_ns: the time each set-up step is given (a heavy load's state takes longer to set); the slot then
    grows by the set-up."""
    c = corner(corner_key)
    V = c.vdd
    logic = cells.get(name).logic
    out = out or logic.output
    if out not in logic.outputs or (kit and out != logic.output):
        raise ValueError(f"{name}: no output {out} to bench")
    node = lambda o: "z" if o == logic.output else f"o_{o.lower()}"
    ref = reference_load_pf()
    load = ref if load_pf is None else load_pf
    if settle_ns is None:
        move_at, gap, edge_at = MOVE_AT_NS, MOVE_GAP_NS, EDGE_AT_NS
    else:
        move_at, gap = settle_ns, settle_ns
        edge_at = settle_ns * (1 + max(len(hold_order(logic, logic.preset(a.z), a.before, a.z))
                                       for a in logic.arcs() if a.out == out))
        slot_ns += edge_at
    start, steps, timed = arc_schedule(logic, slot_ns, move_at, gap, edge_at, out)
    full = slew_ns / 0.6
    src = [f"V{i} n_{i.lower()} 0 {pwl(V * start[i], [(st[0], V * st[1], *st[2:]) for st in s], full)}"
           for i, s in steps.items()]
    nets = {i: f"n_{i.lower()}" for i in logic.inputs}
    nets.update({logic.output: "z"})
    if kit:
        family = name.split("_x")[0]
        dut = "\n".join([f".include {kit_netlist()}"] + composite_lines(family, nets, "vdd"))
        netlist = ""
    else:
        pex = pex or cell_pex(name)
        nets.update({"VDD": "vdd", "VDDV": "vdd", "VSS": "0"})
        nets.update({a.name: node(a.name) for a in logic.aux})
        dut = instance(pex, name, "DUT", nets)
        netlist = pex.read_text()
    caps = "\n".join(f"C_{o} {node(o)} 0 {load if o == out else ref}p" for o in logic.outputs if not kit or o == out)
    t_end = len(timed) * slot_ns + 0.5
    deck = f"""* {'kit composite of ' if kit else ''}{name}: every arc at {c.name} (figure bench)
{header(c)}
{netlist}
VVDD vdd 0 {V}
{chr(10).join(src)}
{dut}
{caps}"""
    vo = f"v({node(out)})"
    vecs = [vo, "i(vvdd)", *(f"v(n_{i.lower()})" for i in logic.inputs)]
    for k, f in enumerate(STEP_TRIES):
        try:
            w = waves(deck, vecs, f"tran {step_ps * f / 2:g}p {t_end}n 0 {step_ps * f:g}p")
            break
        except SpiceError as e:            # ngspice's step control, stuck at a PWL corner: another step bound
            if "Timestep too small" not in str(e) or k == len(STEP_TRIES) - 1:
                raise
    t = w["scale"]
    res = []
    for arc, te in timed:
        after = te * 1e-9
        d = _delay(w, f"v(n_{arc.pin.lower()})", vo, arc.edge, arc.out_edge, after, V) if delays else math.nan
        lo, hi = (0.2 * V, 0.8 * V) if arc.out_edge == "rise" else (0.8 * V, 0.2 * V)
        t1, t2 = crossing(t, w[vo], lo, arc.out_edge, after), crossing(t, w[vo], hi, arc.out_edge, after)
        if t1 is None or t2 is None:
            raise BenchError(f"{name}: {out} does not complete its {arc.out_edge} after {arc.pin} {arc.edge}")
        slot_end = (te - edge_at + slot_ns) * 1e-9
        e = -integral(t, w["i(vvdd)"], after, slot_end) * V
        res.append(ArcFigure(arc.pin, arc.edge, arc.out_edge, d * 1e12, e * 1e15, (t2 - t1) / 0.6 * 1e12))
    return res


def worst_delay(arcs: list[ArcFigure]) -> float:
    """The greatest delay of the arcs (ps)."""
    if not arcs:
        raise BenchError("no arcs")
    return max(a.delay_ps for a in arcs)


def mean_energy(arcs: list[ArcFigure]) -> float:
    if not arcs:
        raise BenchError("no arcs")
    return sum(a.energy_fj for a in arcs) / len(arcs)


# -- the sleep sequencer: a chain of K seq stages waking N header slices -----------------------------------------

T_REQ_NS = 3.0           # the wake request's edge starts here
REQ_RAMP_NS = 0.05       # the request's ramp (an edge from a logic gate)
CLOCK_NS = 1.0           # the always-on neighbour toggles at 1 GHz
WAKE_WINDOW_NS = 14.0    # the wake-up is measured this long after the request


@dataclass
class Wake:
    k: int
    inrush_a: float          # peak VDD source current above its mean over the clock period before the request
    ack_ns: list             # each stage's ACK at V/2, after the request's V/2
    rail95_ns: list          # each group's VDDV at 95 % of V, after the request's V/2
    vddv_at_ack: list        # each group's VDDV when its ACK crosses V/2

    @property
    def last_ack_ns(self) -> float:
        return latest(self.ack_ns)

    @property
    def wake95_ns(self) -> float:
        return latest(self.rail95_ns)


def latest(times: list) -> float:
    """The latest of the times; a missing one (None) raises: the wake-up has not ended."""
    if not times or any(x is None for x in times):
        raise BenchError(f"not every group woke: {times}")
    return max(times)


def split(n: int, k: int) -> list[int]:
    """n slices into k groups, the first groups one larger where k does not divide n."""
    return [n // k + (1 if g < n % k else 0) for g in range(k)]


def chain_deck(k: int, n: int, c_pf: float, r_ohm: float, ideal: bool = False, link_ohm: float | None = None,
               slice_cell: str = "hdr_lv_x2", supply_ohm: float = 1.0, corner_key: str = "tt",
               seq: Path | None = None, slices: tuple[Path, str] | None = None) -> str:
    """reports/sequencer.md's wake-up as it defines it: n extracted slices in k groups, each group on a VDDV of
    its own carrying C/k and R·k, each group's SLEEP from an extracted seq stage whose REQ is the previous stage's
    ACK (the first the wake request), every VDDV at 0 V when the request comes (the DC operating point with the
    rails held there, released at the start). ideal: no seq, every slice's SLEEP falls with the request from an
    ideal source. link_ohm: the groups' rails are one VDDV, each tied to a common node through link_ohm·k. True VDD through supply_ohm from an ideal source; a chain of four kit inverters on it toggling
    at 1 GHz."""
    from adept_slice.sim.switch import slice_pex
    c = corner(corner_key)
    V = c.vdd
    sp = seq or cell_pex("seq")
    hp, htop = slices or slice_pex(slice_cell)[:2]
    t_end = T_REQ_NS + WAKE_WINDOW_NS
    lines = [f"* sequencer wake-up K={k} N={n} C={c_pf}p at {c.name} (figure bench)", header(c),
             f".include {kit_netlist()}", hp.read_text(), "" if ideal else sp.read_text(),
             f"VSRC src 0 {V}", f"RSRC src vdd {supply_ohm}",
             f"VREQ q0 0 {pwl(0.0, [(T_REQ_NS, V)], REQ_RAMP_NS)}",
             f"VCK nb0 0 pulse(0 {V} {CLOCK_NS / 4}n 40p 40p {CLOCK_NS / 2 - 0.04}n {CLOCK_NS}n)"]
    lines += [f"XNB{i} nb{i + 1} nb{i} vdd 0 sg13g2_inv_1" for i in range(4)]
    ic = []
    for g, m in enumerate(split(n, k)):
        sl, vv = f"sl{g}", f"vv{g}"
        if ideal:
            lines.append(f"VSL{g} {sl} 0 {pwl(V, [(T_REQ_NS, 0.0)], REQ_RAMP_NS)}")
        else:
            lines.append(instance(sp, "seq", f"S{g}", {"REQ": f"q{g}", "ACK": f"q{g + 1}", "SLEEP": sl, "VDD": "vdd",
                                                      "VDDV": vv, "VSS": "0"}))
        lines += [instance(hp, htop, f"H{g}x{j}", {"SLEEP": sl, "VDD": "vdd", "VDDV": vv, "VSS": "0"})
                  for j in range(m)]
        lines += [f"CV{g} {vv} 0 {c_pf / k}p", f"RV{g} {vv} 0 {r_ohm * k}"]
        if link_ohm is not None:
            lines.append(f"RL{g} {vv} vvc {link_ohm * k}")
        ic.append(f"v({vv})=0")
    if link_ohm is not None:
        ic.append("v(vvc)=0")
    lines.append(".ic " + " ".join(ic))
    return "\n".join(lines)


def wake(k: int, n: int, c_pf: float, r_ohm: float, ideal: bool = False, **kw) -> Wake:
    V = corner(kw.get("corner_key", "tt")).vdd
    vecs = ["v(q0)", "i(vsrc)"] + [f"v(vv{g})" for g in range(k)] + ([] if ideal else [f"v(q{g + 1})" for g in range(k)])
    w = waves(chain_deck(k, n, c_pf, r_ohm, ideal, **kw), vecs, f"tran 1p {T_REQ_NS + WAKE_WINDOW_NS}n 0 4p")
    t = w["scale"]
    t_req = crossing(t, w["v(q0)"], V / 2, "rise")
    if t_req is None:
        raise BenchError("the request does not rise")
    i_src = -w["i(vsrc)"]                     # current out of the source into the circuit
    base = mean(t, i_src, t_req - CLOCK_NS * 1e-9 - REQ_RAMP_NS * 0.5e-9, t_req - REQ_RAMP_NS * 0.5e-9)
    peak = greatest(t, i_src, t_req, t[-1]) - base
    r95 = [crossing(t, w[f"v(vv{g})"], 0.95 * V, "rise", t_req) for g in range(k)]
    ns = lambda x: None if x is None else (x - t_req) * 1e9
    if ideal:
        return Wake(k, peak, [], [ns(x) for x in r95], [])
    acks = [crossing(t, w[f"v(q{g + 1})"], V / 2, "rise", t_req) for g in range(k)]
    at = [None if a is None else float(np.interp(a, t, w[f"v(vv{g})"])) for g, a in enumerate(acks)]
    return Wake(k, peak, [ns(a) for a in acks], [ns(x) for x in r95], at)


def sense_sweep(corner_key: str = "tt", seq: Path | None = None) -> dict[str, float]:
    """seq's DC figures (reports/sequencer.md): VDDV swept 0 → V with REQ high, where ACK crosses V/2 (V) and the
    greatest VDD current (A); and with REQ low, the greatest VDD current (A). One deck, two sweeps."""
    c = corner(corner_key)
    V = c.vdd
    sp = seq or cell_pex("seq")
    out = {}
    for req in (1, 0):
        deck = f"""* seq sense sweep REQ={req} at {c.name} (figure bench)
{header(c)}
{sp.read_text()}
VVDD vdd 0 {V}
VREQ rq 0 {V * req}
VVV vv 0 0
{instance(sp, 'seq', 'S', {'REQ': 'rq', 'ACK': 'ack', 'SLEEP': 'sl', 'VDD': 'vdd', 'VDDV': 'vv', 'VSS': '0'})}"""
        w = waves(deck, ["v(ack)", "i(vvdd)"], f"dc vvv 0 {V} {V / 1200:.6f}")
        x, i = w["scale"], -w["i(vvdd)"]
        if req:
            vth = crossing(x, w["v(ack)"], V / 2, "rise")
            if vth is None:
                raise BenchError("ACK does not rise over the VDDV sweep")
            out["vth_v"], out["iawake_a"] = vth, greatest(x, i, x[0], x[-1])
        else:
            out["isleep_a"] = greatest(x, i, x[0], x[-1])
    return out


def footer_asleep(corner_key: str, v: int, pex: Path | None = None) -> Asleep:
    """ohc_f holding Z = v through a floating VSSV, as reports/sequencer.md defines it: a low A is VSSV itself, a
    high A a kit inverter on VDD and VSSV; SLEEP rises, VSSV ramps up to VDD and stays there 10 µs; Z drives the
    reference load on a supply of its own. The VDD power averaged over the floating sleep (from 1 µs after VSSV
    is up)."""
    c = corner(corner_key)
    V = c.vdd
    pex = pex or cell_pex("ohc_f")
    t_sl, t_up = 6.0, 12.0
    a0, a1 = t_up + COLLAPSE_NS + SETTLE_NS, t_up + COLLAPSE_NS + SLEEP_NS - 10.0
    drv = "XDRV a 0 vdrv vssv sg13g2_inv_1" if v else "RA a vssv 1"
    deck = f"""* ohc_f asleep holding {v} at {c.name} (figure bench)
{header(c)}
.include {kit_netlist()}
{pex.read_text()}
VVDD vdd 0 {V}
VLOAD vload 0 {V}
VDRV vdrv 0 {V}
VVSSV vssv 0 pwl(0 0 {t_up}n 0 {t_up + COLLAPSE_NS}n {V})
VSL sl 0 {pwl(0.0, [(t_sl, V)])}
{drv}
{instance(pex, 'ohc_f', 'DUT', {'A': 'a', 'SLEEP': 'sl', 'Z': 'z', 'VDD': 'vdd', 'VSS': '0', 'VSSV': 'vssv'})}
{kit_inverters('z', 'vload')}"""
    w = waves(deck, ["v(z)", "i(vvdd)"], f"tran 0.2n {a1 + 10:.3f}n 0 2n")
    t = w["scale"]
    return Asleep(-mean(t, w["i(vvdd)"], a0 * 1e-9, a1 * 1e-9) * V, least(t, w["v(z)"], 1e-9, a1 * 1e-9),
                  greatest(t, w["v(z)"], 1e-9, a1 * 1e-9), V)


# -- matched delays: a kit inverter shapes the input, the cell drives four kit inverters ----------------------------

SHAPED_EDGES_NS = (1.0, 7.0)     # the input's rising and falling edges (before the shaping inverter)


@dataclass
class Shaped:
    rise_ps: float               # cell input (the shaper's output) rising → output rising, 50 % points
    fall_ps: float
    energy_fj: float             # the bench's supply energy per transition, the mean of the two edges' windows


def shaped(cell: str, corner_key: str, netlist: Path | None = None, inverting: bool = False) -> Shaped:
    """reports/arbitration.md's bench: a kit inv_1 (with three more kit inverters on its output: fanout four)
    shapes the reports' input ramp into the cell's input; the cell drives the reference load of kit inverters; all
    on one supply. Both edges in one transient. `cell` is ours (extracted) or a kit cell (its schematic);
    inverting: the cell inverts (the kit FO4 inverter), its output edges are the opposite ones."""
    c = corner(corner_key)
    V = c.vdd
    if cell.startswith("sg13g2_"):
        order = kit_ports(cell)
        nets = {"A": "a", "Y": "z", "X": "z", "VDD": "vdd", "VSS": "0"}
        dut, text = f"XDUT {' '.join(nets[p] for p in order)} {cell}", ""
    else:
        pex = netlist or cell_pex(cell)
        nets = {"A": "a", "Z": "z", "VDDV": "vdd", "VDD": "vdd", "VSS": "0"}
        dut, text = instance(pex, cell, "DUT", {p: nets[p] for p in ports(pex, cell)}), pex.read_text()
    r, f = SHAPED_EDGES_NS
    side = "\n".join(f"XS{k} s{k} a vdd 0 sg13g2_inv_1" for k in range(3))
    deck = f"""* {cell} in the shaped bench at {c.name} (figure bench)
{header(c)}
.include {kit_netlist()}
{text}
VVDD vdd 0 {V}
VIN in 0 {pwl(V, [(r, 0.0), (f, V)])}
XSH a in vdd 0 sg13g2_inv_1
{side}
{dut}
{kit_inverters('z', 'vdd')}"""
    w = waves(deck, ["v(a)", "v(z)", "i(vvdd)"], f"tran {STEP_PS / 2:g}p {f + 6}n 0 {STEP_PS:g}p")
    t = w["scale"]
    out_r, out_f = ("fall", "rise") if inverting else ("rise", "fall")
    d_r = _delay(w, "v(a)", "v(z)", "rise", out_r, r * 1e-9, V)
    d_f = _delay(w, "v(a)", "v(z)", "fall", out_f, f * 1e-9, V)
    e = [-integral(t, w["i(vvdd)"], (x - 0.1) * 1e-9, (x + 5.9) * 1e-9) * V for x in (r, f)]
    return Shaped(d_r * 1e12, d_f * 1e12, sum(e) / 2 * 1e15)


def fo4_ps(corner_key: str) -> float:
    """The kit FO4 inverter in the shaped bench: the mean of its two delays (ps)."""
    s = shaped("sg13g2_inv_1", corner_key, inverting=True)
    return (s.rise_ps + s.fall_ps) / 2


def drive_ratio(cell: str, corner_key: str = "typ") -> dict[str, float]:
    """reports/kit_compare.json's drive_load: the named drive `cell` (<base>_xN) against its x1: the slowest
    transition of each output over its arcs at the largest input slew of the Liberty index within
    max_transition, at N times the kit's max_capacitance of an x1 output (the other outputs at the reference
    load), over the x1's slowest at that capacitance; per output and edge ('<cell>.<pin>.rise' / '.fall')."""
    n = spec.drive(cell)
    base = cell.rpartition("_x")[0]
    if n == 1 or not base:
        raise ValueError(f"{cell} is no named drive")
    mt = spec.value("liberty.max_transition_ns")
    slew = max(s for s in spec.value("liberty.slews_ns") if s <= mt)
    cap = spec.value("liberty.max_capacitance_x1_pf")
    # after each set-up step two max_transitions to settle; after the timed edge its ramp and three
    kw = dict(slew_ns=slew, slot_ns=slew / 0.6 + 3 * mt, step_ps=2 * STEP_PS, delays=False, settle_ns=2 * mt)
    pins = cells.get(cell).logic.outputs
    runs = [(c, pin, load) for pin in pins for c, load in ((cell, n * cap), (base, cap))]
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as ex:                # two ngspice runs at a time
        got = dict(zip(runs, ex.map(lambda r: arcs_bench(r[0], corner_key, load_pf=r[2], out=r[1], **kw), runs)))
    out = {}
    for pin in pins:
        for edge in ("rise", "fall"):
            a = slowest([x.transition_ps for x in got[(cell, pin, n * cap)] if x.out_edge == edge])
            b = slowest([x.transition_ps for x in got[(base, pin, cap)] if x.out_edge == edge])
            out[f"{cell}.{pin}.{edge}"] = a / b
    return out


def slowest(transitions: list[float]) -> float:
    """The greatest of the transitions."""
    if not transitions:
        raise BenchError("no transition of that edge")
    return max(transitions)


# -- mutex2: the race of two requests, the balance point, the time constant of the metastable resolution ---------

MUTEX_T1_NS = 1.5            # R1's ramp starts here; R2's `sep` seconds later
MUTEX_RUN_NS = 6.0           # simulated after R1's ramp starts


@dataclass
class Race:
    sep: float                   # s, R2's ramp start after R1's
    winner: int                  # the grant that is high at the end (1 or 2)
    t_res: float                 # s, the winner's request at V/2 to its grant at V/2
    overlap: float               # V, the greatest value both grants have at once


def race(corner_key: str, sep: float, pex: Path | None = None) -> Race:
    """mutex2 with R1 rising at a fixed time and R2 `sep` later (negative: earlier), both at the reports' slew,
    each grant loaded by the reference load of kit inverters; reltol 1e-6, as a race to a fraction of a
    femtosecond needs."""
    c = corner(corner_key)
    V = c.vdd
    pex = pex or cell_pex("mutex2")
    t1 = MUTEX_T1_NS * 1e-9
    t2 = t1 + sep
    r = FULL_RAMP_NS * 1e-9
    deck = f"""* mutex2 race, R2 {sep:.4e} s after R1, at {c.name} (figure bench)
{header(c)}
.include {kit_netlist()}
.option reltol=1e-6
{pex.read_text()}
VVDD vdd 0 {V}
VR1 r1 0 pwl(0 0 {t1:.18e} 0 {t1 + r:.18e} {V})
VR2 r2 0 pwl(0 0 {t2:.18e} 0 {t2 + r:.18e} {V})
{instance(pex, 'mutex2', 'DUT', {'R1': 'r1', 'R2': 'r2', 'G1': 'g1', 'G2': 'g2', 'VDDV': 'vdd', 'VSS': '0'})}
{kit_inverters('g1', 'vdd', 'LA')}
{kit_inverters('g2', 'vdd', 'LB')}"""
    w = waves(deck, ["v(r1)", "v(r2)", "v(g1)", "v(g2)"], f"tran 0.5p {MUTEX_T1_NS + MUTEX_RUN_NS}n 0 1p")
    t = w["scale"]
    end = {g: w[f"v(g{g})"][-1] for g in (1, 2)}
    won = [g for g in (1, 2) if end[g] > 0.9 * V and end[3 - g] < 0.1 * V]
    if len(won) != 1:
        raise BenchError(f"mutex2 {sep:.3e} s apart: no single grant at the end ({end})")
    g = won[0]
    tr = crossing(t, w[f"v(r{g})"], V / 2, "rise")
    tg = crossing(t, w[f"v(g{g})"], V / 2, "rise")
    if tr is None or tg is None:
        raise BenchError(f"mutex2 {sep:.3e} s apart: no request or grant crossing")
    return Race(sep, g, tg - tr, float(np.max(np.minimum(w["v(g1)"], w["v(g2)"]))))


def balance(corner_key: str, resolution: float = 1e-17, bracket: float = 2e-12,
            pex: Path | None = None) -> tuple[float, int]:
    """The separation at which the winner changes (s), bisected from ±bracket to `resolution`; and the runs."""
    lo, hi = -bracket, bracket
    if race(corner_key, lo, pex).winner != 2 or race(corner_key, hi, pex).winner != 1:
        raise BenchError(f"mutex2: the earlier request does not win {bracket:.0e} s apart")
    n = 2
    while hi - lo > resolution:
        mid = (lo + hi) / 2
        if race(corner_key, mid, pex).winner == 1:
            hi = mid
        else:
            lo = mid
        n += 1
    return (lo + hi) / 2, n


def tau(corner_key: str, near: float = 1e-15, far: float = 1e-13, pex: Path | None = None) -> dict:
    """The metastable resolution's time constant (s): the resolution time grows by τ ln(far/near) from `far` to
    `near` off the balance point, on either side; the mean of the two sides. Also the balance point (s)."""
    center, runs = balance(corner_key, pex=pex)
    side = {}
    for s in (1, -1):
        rn, rf = race(corner_key, center + s * near, pex), race(corner_key, center + s * far, pex)
        if not rn.winner == rf.winner == (1 if s > 0 else 2):
            raise BenchError(f"mutex2: the earlier request does not win {near:.0e} s off the balance point")
        side[s] = (rn.t_res - rf.t_res) / math.log(far / near)
    return {"tau_s": (side[1] + side[-1]) / 2, "balance_s": center, "runs": runs + 4}
