"""Characterisation on extracted netlists: delay/transition/internal-energy tables on the kit's 7x7 template,
input pin capacitance, leakage per state. Many points per ngspice process (alterparam + reset), arcs and
corners in parallel. Results cached in build/CELL/char/CORNER.json keyed by the extracted netlist."""
from __future__ import annotations

import hashlib
import itertools
import json
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from adept_slice import spec
from adept_slice.layout import cells
from adept_slice.layout.build import build, cell_dir
from adept_slice.layout.cells.timing import Arc, Logic
from adept_slice.sim.pex import extract, instance
from adept_slice.sim.spice import KIT_CORNERS, bench_nets, header, out_net, run

# the characterisation grid (the kit's 7x7 template): input slews (ns, 20-80 %) and the loads of a _1 drive (pF);
# an _xN cell's load index is N times that (its last point the cell's max_capacitance, as the kit's _N tables end)
SLEWS = tuple(spec.value("liberty.slews_ns"))
LOADS = tuple(spec.value("liberty.loads_x1_pf"))


def loads(name: str) -> tuple[float, ...]:
    """The load index of a cell's tables: LOADS times the drive its name states."""
    return tuple(round(c * spec.drive(name), 6) for c in LOADS)


T_SETUP = 3.0      # ns: the vector before the edge is reached from T_PRESET and settles by then (Logic.setup
                   # overrides it for a cell whose state is reached through a slow output transition)


def logic_of(name: str) -> Logic:
    spec = cells.get(name)
    if spec.logic is None:
        raise ValueError(f"{name} has no logic description to characterise")
    return spec.logic


def cell_pex(name: str) -> Path:
    d, gds = build(name)
    return extract(gds, name, cell_dir(name) / "pex", mode="rc")


T_PRESET = 0.5     # ns: inputs at a vector forcing the wanted output until then, so the state is set, not guessed


SPACING = 0.3      # ns between the inputs' moves from the forcing vector
SETTLE = 1.5       # ns at least from the last move to the edge


def _preset_times(logic: Logic, force: dict, before: dict, z: int) -> dict:
    """When each input leaves the forcing vector for its `before` value: one at a time, SPACING apart from
    T_PRESET, in the first order of the cell's inputs that keeps the state (_hold_order; every cell lists its
    sleep control last, so a state asleep is entered as the sleep protocol enters it: the data settle, then the
    cell sleeps). The logic allows any order where every order keeps the state; the circuit does not: asleep, a
    node no device drives keeps the charge the order left on it. c2rret's asleep RESET_B->ZC rise at the
    greatest slew and least load (typ): 0.1307 ns with SLEEP_B falling first, 0.1316 with it between A and B,
    0.1338 ns with it last; all inputs at once gave 0.1310."""
    moving = [i for i in logic.inputs if force[i] != before[i]]
    if not moving:
        return {}
    order = _hold_order(logic, force, before, z)
    at = {i: T_PRESET + SPACING * k for k, i in enumerate(order)}
    ts = logic.setup or T_SETUP
    if max(at.values()) + SETTLE > ts:
        raise ValueError(f"{len(order)} inputs moving one at a time leave less than {SETTLE} ns before the edge "
                         f"at {ts} ns")
    return at


def _sources(logic: Logic, vdd: float, z: int, before: dict, pin: str | None, ramp: float = 0.02) -> str:
    """Each input: at the vector forcing z (sets the state) until T_PRESET, then its `before` value; `pin` then
    ramps at T_SETUP with 20-80 % time = the `slew` parameter. `ramp` (ns): the step after the preset."""
    lines = []
    force = logic.preset(z)
    at = _preset_times(logic, force, before, z)
    for i in logic.inputs:
        v0 = vdd * before[i]
        t = at.get(i, T_PRESET)
        pts = f"0 {vdd * force[i]} {t:g}n {vdd * force[i]} {t + ramp:g}n {v0}"
        if i == pin:
            v1 = vdd - v0
            ts = logic.setup or T_SETUP
            pts += f" {ts}n {v0} '{ts}n+slew*1e-9/0.6' {v1}"
        lines.append(f"V{i} {i.lower()} 0 pwl({pts})")
    return "\n".join(lines)


# Time step. The benches' global step bound (COARSE) is right for the long settling windows but not for a light
# load's output edge: at 20 ps the 1 fF column's transitions came out up to 23 % slow against a 0.25 ps run
# A global bound tied to the fastest edge would pay that step over the whole window (12-100 ns), so
# each point runs twice: a coarse pass (where the output edge lies, and the window's tail), then a pass that stops
# just after the edge, with time points forced (breakpoints of two dummy PWL sources):
#   along the input ramp (0-100 %, slew/0.6): RAMP_PTS + 1 points, step slew/0.6/RAMP_PTS;
#   across the output edge found by the coarse pass (its 20-80 % time `edge`, from 2 coarse steps + edge/2
#   before its 20 % point to as far after its 80 % point): EDGE_PTS + 1 points, step (2 edge + 4 COARSE)/EDGE_PTS,
#   i.e. edge/50 + 0.8 ps.
# Delay and transition come from the second pass; energy from the second up to its end and from the first after
# it (the first alone put a light load's internal energy up to 17 % off: ohc_f A->Z rise at fast_1p65V, least slew
# and load, 0.00729 pJ against 0.00623 at a 0.25 ps step; split, within 0.6 % of a 1 ps run on the worst arcs of
# the 1 fF column at fast_1p65V). The step points chosen by measurement against a
# 0.25 ps run on the worst arcs of the 1 fF column (typ and fast_1p65V): without the ramp
# points up to 1.65 % off; EDGE_PTS 25/50/100/250 within 0.23/0.17/0.09/0.05 %, 100 kept (the deck time grows with
# the points). Checked by tests/test_6_views.py::test_production_step_agrees_with_a_fine_step_run.
COARSE = 20e-12          # s: global step bound of both passes
TAIL = 0.1               # ns each pass runs past the window's end (a value read at the end is then inside)
RAMP_PTS = 50
EDGE_PTS = 100


def _dummy_pwl(name: str, t0: str, h: str, n: int) -> str:
    """A source on its own net whose PWL corners at t0 + k*h (k < n) are breakpoints: ngspice lands a time
    point on each. Alternating values make every point a corner."""
    pts = " ".join(f"'{t0}+{k}*{h}' {1e-3 * (k % 2):g}" for k in range(n))
    return f"V{name} {name} 0 pwl(0 0 {pts})\nR{name} {name} 0 1e9\n"


def _arc_deck(name: str, pex: Path, logic: Logic, arc: Arc, corner, points=None, prelude: str = "",
              fine: float | None = None, window: float | None = None) -> str:
    """The bench of one arc over `points` (slew ns, load pF), by default the whole 7x7 table. `fine` (s): one
    pass at that global step bound instead of the production pair of passes (the reference of the test);
    `window` (ns): run that long after the edge instead of the cell's window (a reference run that only needs
    the edge; its energy then covers that window only)."""
    v = corner.vdd
    z0 = arc.z
    nets = bench_nets(logic)
    x = instance(pex, name, "DUT", nets)
    trig = "rise" if arc.edge == "rise" else "fall"
    targ = arc.out_edge
    o = out_net(logic, arc.out)
    ts = logic.setup or T_SETUP
    stop = ts + (window or logic.window)
    # the cell's other outputs carry the reference load (four kit inverters): an output derived from another
    # (lctl's Ain from LE) is slowed by what that one drives
    from adept_slice.sim.spice import load_pf
    siblings = "".join(f"C{q} {out_net(logic, q)} 0 {load_pf():.6f}p\n" for q in logic.outputs if q != arc.out)
    lo, hi = (0.2 * v, 0.8 * v) if targ == "rise" else (0.8 * v, 0.2 * v)
    meas = f"""meas tran d trig v({arc.pin.lower()}) val={v / 2} td={ts}n {trig}=1 targ v({o}) val={v / 2} td={ts}n {targ}=1
meas tran t1 when v({o})={lo} td={ts}n {targ}=1
meas tran t2 when v({o})={hi} td={ts}n {targ}=1
let tr = t2 - t1"""
    swing = f"""meas tran vo0 find v({o}) at={ts}n
meas tran vo1 find v({o}) at={stop}n
let sw = vo1 - vo0"""
    loops = []
    # each pass runs a little past the window's end, so that the output's value at the end is inside the run;
    # the shell variables that carry a figure from the first pass to the second are the point's own (a failed
    # measurement leaves its variable unset: no result, never the last point's)
    past = stop + TAIL
    for n, (s, c) in enumerate(points or [(s, c) for s in SLEWS for c in loads(name)]):
        key = f"{s}_{c}"
        if fine:
            loops.append(f"""alterparam slew={s}
alterparam cload={c}
reset
tran {fine:g} {past:g}n 0 {fine:g}
{meas}
meas tran q integ i(vvdd) from={ts}n to={stop}n
let e = -q*{v}
{swing}
echo "RESULT d_{key} $&d"
echo "RESULT t_{key} $&tr"
echo "RESULT e_{key} $&e"
echo "RESULT s_{key} $&sw\"""")
            continue
        loops.append(f"""alterparam slew={s}
alterparam cload={c}
alterparam ta0=1
alterparam tb0=1
reset
tran 5p {past:g}n 0 {COARSE:g}
{meas}
{swing}
set s_keep{n} = $&sw
let ew = tr
let tb0v = t1 - {2 * COARSE:g} - 0.5*ew
let tbhv = (2*ew + {4 * COARSE:g})/{EDGE_PTS}
let stop2 = tb0v + {EDGE_PTS + 1}*tbhv
let rampend = {ts}e-9 + {s}e-9/0.6 + {COARSE:g}
if stop2 < rampend
  let stop2 = rampend
end
let split = stop2
if split < {stop}e-9
  meas tran qt integ i(vvdd) from=$&split to={stop}n
else
  let split = {stop}e-9
  let qt = 0
end
set qt_keep{n} = $&qt
set split_keep{n} = $&split
let ta0v = {ts}e-9
let tahv = {s}e-9/0.6/{RAMP_PTS}
alterparam ta0=$&ta0v
alterparam tah=$&tahv
alterparam tb0=$&tb0v
alterparam tbh=$&tbhv
reset
tran 5p $&stop2 0 {COARSE:g}
{meas}
meas tran qf integ i(vvdd) from={ts}n to=$split_keep{n}
let e = -(qf + $qt_keep{n})*{v}
echo "RESULT d_{key} $&d"
echo "RESULT t_{key} $&tr"
echo "RESULT e_{key} $&e"
echo "RESULT s_{key} $s_keep{n}\"""")
    return f"""* {name} arc {arc.pin} {arc.edge} -> {arc.out} {arc.out_edge} at {corner.name}
{header(corner)}
.param slew=0.1 cload=0.01 ta0=1 tah=1p tb0=1 tbh=1p
{prelude}{pex.read_text()}
VVDD vddv 0 {v}
{_sources(logic, v, z0, arc.before, arc.pin)}
{x}
CL {o} 0 'cload*1e-12'
{siblings}{_dummy_pwl("bpa", "ta0", "tah", RAMP_PTS + 1)}{_dummy_pwl("bpb", "tb0", "tbh", EDGE_PTS + 1)}.control
{chr(10).join(loops)}
.endc
.end
"""


def _cap_deck(name: str, pex: Path, logic: Logic, pin: str, corner) -> str | None:
    # a state where the pin rises and no output of the cell moves; for an input with none (a buffer, which
    # the cell names), the rising input's charge with the outputs switching (gate and Miller charge together)
    before, z, _moved = logic.cap_state(pin)
    v = corner.vdd
    ts = logic.setup or T_SETUP
    nets = bench_nets(logic)
    x = instance(pex, name, "DUT", nets)
    return f"""* {name} input capacitance of {pin} at {corner.name}
{header(corner)}
.param slew=0.1
{pex.read_text()}
VVDD vddv 0 {v}
{_sources(logic, v, z, before, pin)}
{x}
CL z 0 1f
.control
tran 2p {ts + 2}n
meas tran q integ i(v{pin.lower()}) from={ts}n to={ts + 1.5}n
let c = -q/{v}*1e12
echo "RESULT cap $&c"
.endc
.end
"""


def _hold_order(logic: Logic, start: dict, end: dict, z: int) -> list[str]:
    """An order in which to move the inputs from `start` to `end`, one at a time, with Z = z holding at every
    intermediate vector (a sleep control goes before the data it then ignores)."""
    moving = [i for i in logic.inputs if start[i] != end[i]]
    for perm in itertools.permutations(moving):
        cur, ok = dict(start), True
        for i in perm:
            cur[i] = end[i]
            ok &= logic.nxt(cur, z) == z
        if ok:
            return list(perm)
    raise ValueError(f"no input order keeps {logic.output} = {z} on the way to {end}")


def _leak_deck(name: str, pex: Path, logic: Logic, corner, vec: dict, z: int, ordered: bool = False,
               steps: int = 1) -> str:
    """Leakage in one stable state, from DC operating points: the inputs start at the vector that forces Z = z
    (one solution) and move to `vec` in one DC step (Newton from that solution) or, `ordered`, one input per
    step in an order that keeps the state, or (`steps` > 1) through intermediate points. Any of them may land
    on the wrong solution (mid-swing points let the solver restart; a full step may converge onto the
    metastable point of a latch), so the caller tries them in turn and checks every output. A transient would leave the inner nodes of off stacks and floating holding nodes
    far from their leakage equilibrium (it takes microseconds). The caller checks Z came out as asked."""
    v = corner.vdd
    nets = bench_nets(logic)
    x = instance(pex, name, "DUT", nets)
    force = logic.preset(z)
    order = _hold_order(logic, force, vec, z) if ordered else []
    m = max(1, len(order))
    srcs = []
    for i in logic.inputs:
        if not ordered:
            srcs.append(f"B{i} {i.lower()} 0 V={v * force[i]} + {v * (vec[i] - force[i])} * v(s)")
        elif i in order:
            k = order.index(i)
            ramp = f"min(max((v(s) - {k / m:.6f}) * {m}, 0), 1)"
            srcs.append(f"B{i} {i.lower()} 0 V={v * force[i]} + {v * (vec[i] - force[i])} * {ramp}")
        else:
            srcs.append(f"V{i} {i.lower()} 0 {v * force[i]}")
    srcs = "\n".join(srcs)
    aux = "".join(f"\nlet a_{a.name.lower()} = v({out_net(logic, a.name)})[last]\n"
                  f"echo \"RESULT {a.name} $&a_{a.name.lower()}\"" for a in logic.aux)
    return f"""* {name} leakage in state {vec} Z={z} at {corner.name}
{header(corner)}
.option abstol=1e-16 reltol=1e-6
{pex.read_text()}
VVDD vddv 0 {v}
VS s 0 0
{srcs}
{x}
.control
dc vs 0 1 {1 / (m * steps):.6f}
let last = length(v(z)) - 1
let p = -i(vvdd)[last]*{v}
let zf = v(z)[last]
echo "RESULT leak $&p"
echo "RESULT zfinal $&zf"{aux}
.endc
.end
"""


def leakage(name: str, pex: Path, logic: Logic, corner, vec: dict, z: int, seconds: list | None = None) -> float:
    """Leakage power (W) in a stable state; the DC solution is taken only if Z is in that state."""
    v = corner.vdd
    for ordered, steps in ((False, 1), (True, 1), (True, 10)):
        r = run(_leak_deck(name, pex, logic, corner, vec, z, ordered, steps), seconds=seconds)
        want = {"zfinal": z, **{a.name: a.fn(vec, z) for a in logic.aux}}
        if all((r[k] < 0.1 * v) if w == 0 else (r[k] > 0.9 * v) for k, w in want.items()):
            return r["leak"]
    raise RuntimeError(f"{name}: no DC solution with {logic.output}={z} in state {vec} at {corner.name}")


@dataclass
class CharResult:
    name: str
    corner: str
    arcs: list[dict]          # {pin, edge, out_edge, sense, delay[7][7], trans[7][7], energy[7][7]}
    caps: dict                # pin -> pF
    leakage: list[dict]       # {state, z, watts}
    wall_s: float = 0.0       # wall time of the run that produced these numbers
    sim_s: float = 0.0        # the sum of its ngspice runs' durations (one core's work, whatever ran beside it)

    def to_json(self):
        return json.dumps(self.__dict__)


def _cache(name: str, corner_key: str) -> tuple[str, Path]:
    """(key, file) of a cell's characterisation at a corner: the key hashes every deck, netlist included."""
    corner = KIT_CORNERS[corner_key]
    logic = logic_of(name)
    pex = cell_pex(name)
    decks = [_arc_deck(name, pex, logic, a, corner) for a in logic.arcs()]
    decks += [_cap_deck(name, pex, logic, p, corner) or "" for p in logic.inputs]
    decks += [_leak_deck(name, pex, logic, corner, vec, z) for vec, z in logic.stable_states()]
    return hashlib.sha256(("v4" + "".join(decks)).encode()).hexdigest(), cell_dir(name) / "char" / f"{corner_key}.json"


def _load(key: str, cache: Path) -> CharResult | None:
    if cache.is_file():
        data = json.loads(cache.read_text())
        if data.get("key") == key:
            return CharResult(**data["result"])
    return None


def cached(name: str, corner_key: str) -> CharResult | None:
    """The characterisation of the cell as it is now, if a run left it in build/; None without running."""
    return _load(*_cache(name, corner_key))


def characterise(name: str, corner_key: str, jobs: int = 4, progress=lambda m: None) -> CharResult:
    key, cache = _cache(name, corner_key)
    hit = _load(key, cache)
    if hit is not None:
        return hit
    corner = KIT_CORNERS[corner_key]
    logic = logic_of(name)
    pex = cell_pex(name)
    arcs = logic.arcs()
    v = corner.vdd
    t0 = time.time()

    spent: list[float] = []

    def do_arc(arc):
        res = run(_arc_deck(name, pex, logic, arc, corner), seconds=spent)
        grid = lambda p: [[res[f"{p}_{s}_{c}"] * (1e9 if p in "dt" else 1e12) for c in loads(name)] for s in SLEWS]
        energy = grid("e")
        if arc.out_edge == "rise":      # the load's charge the supply gave over the window: C·V times the
            # output's swing in it (all of C·V² where the output has settled by the window's end)
            energy = [[e - c * v * res[f"s_{s}_{c}"] for e, c in zip(row, loads(name))]
                      for s, row in zip(SLEWS, energy)]
        progress(f"char {name} {corner_key}: {arc.pin} {arc.edge} -> {arc.out} {arc.out_edge} done")
        return {"pin": arc.pin, "edge": arc.edge, "out": arc.out, "out_edge": arc.out_edge, "sense": arc.sense,
                "when": arc.when,
                "delay": grid("d"), "trans": grid("t"), "energy": energy}

    def do_cap(pin):
        deck = _cap_deck(name, pex, logic, pin, corner)
        return pin, (run(deck, seconds=spent)["cap"] if deck else None)

    with ThreadPoolExecutor(max(1, jobs)) as ex:
        fa = [ex.submit(do_arc, a) for a in arcs]
        fc = [ex.submit(do_cap, p) for p in logic.inputs]
        states = logic.stable_states()
        fl = [ex.submit(leakage, name, pex, logic, corner, vec, z, spent) for vec, z in states]
        arc_res = [f.result() for f in fa]
        caps = dict(f.result() for f in fc)
        lk = [f.result() for f in fl]
    leak = [{"state": vec, "z": z, "watts": w} for (vec, z), w in zip(states, lk)]
    res = CharResult(name, corner_key, arc_res, caps, leak, round(time.time() - t0, 1), round(sum(spent), 1))
    cache.parent.mkdir(parents=True, exist_ok=True)
    tmp = cache.with_name(f".{cache.name}.{os.getpid()}")
    tmp.write_text(json.dumps({"key": key, "result": res.__dict__}))
    tmp.replace(cache)  # readers in parallel tests never see half a file
    return res


def characterise_many(names: list[str], corners: list[str], jobs: int = 4, progress=lambda m: None) -> dict:
    """Every (cell, corner) pair side by side, the cells with the most arcs first; the ngspice runs share the
    process's slots (spice.set_parallel), so a cell with two arcs no longer leaves the other cores idle.
    Returns {(cell, corner): CharResult}; progress names each pair as it ends."""
    pairs = sorted(((n, c) for n in names for c in corners), key=lambda p: -len(logic_of(p[0]).arcs()))
    t0, out = time.time(), {}
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        futs = {ex.submit(characterise, n, c, jobs, progress): (n, c) for n, c in pairs}
        from concurrent.futures import as_completed
        for i, f in enumerate(as_completed(futs), 1):
            out[futs[f]] = f.result()
            progress(f"char {futs[f][0]} {futs[f][1]} ({i}/{len(pairs)}, {time.time() - t0:.0f} s)")
    return out
