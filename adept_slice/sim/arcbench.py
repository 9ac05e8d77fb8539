"""A bench of its own for checking a Liberty's timing and internal-power tables: every timing arc of one output of a
cell, at one input slew and one load, in one ngspice run on the cell's extracted netlist.

It shares nothing with the characterisation deck (sim/char.py) but the extracted netlist, the kit's models and
the ngspice runner: its own stimulus (each arc a transient of its own from the operating point at a vector that
forces the arc's starting state; the inputs then move one at a time to the arc's vector, and the arc's input
ramps after a setup time), its own measurement (the thresholds are the ones the Liberty file states, passed in
by the caller), its own time step (one global bound, no forced time points). A cell's output costs one ngspice
run at a corner, its arcs one after another in it.

Each arc's internal energy is measured with the characterisation's definition (the supply's energy from the start
of the input edge over the cell's window, `Logic.window`, less, where the output rises, the load's charge the
supply gave in it: C·V times the output's swing over the window, C·V² where the output has settled by its end) and
this bench's own stimulus and integration.

The global step bound `STEP` (20 ps) is right for the heavy loads (`committed.POINT`), not for a light load's
output edge of a few tens of ps: with ngspice's default truncation-error control c2's transition at 1 fF came
out 22 % high at fast_1p65V, and a 5 ps bound still left lctl's Ain 3.5 % high there (a 1 ps bound costs ten
times the run). A light-load point runs with `FINE_OPTIONS` instead, the same bound and a tight truncation-error
control, which puts the time points on the fast edges only: lctl's Ain within 0.2 % of a 1 ps run at a tenth of
its cost, c2 and seq within 0.3 % of a 0.25 ps run at the least load, least and greatest slew, at fast_1p65V
(tests/test_6_liberty_entries.py)."""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

from adept_slice.layout import cells
from adept_slice.layout.build import build, cell_dir
from adept_slice.layout.cells.timing import Arc, Logic
from adept_slice.sim.pex import extract, ports
from adept_slice.sim.spice import KIT_CORNERS, header, load_pf, run

STEP = 20e-12        # s: global step bound of the transient (against a 1 ps bound: within 0.1 % at the
                     # fastest corner; tests/test_6_committed_views.py)
MOVE = 0.05          # ns: ramp of an input that moves to set up a state (not a timed edge)
SPACING = 1.0        # ns between the inputs' moves to an arc's vector when the order matters (a mutex)
SETUP = 20.0         # ns from the last move to the timed edge: the state has settled. mutex2's R2 -> G2 fall at
                     # slow (0.33 ns, 0.3 pF) takes 1.83 ns with its edge 7.2 ns after R1 arrives, 2.33 ns 19.2 ns
                     # and 39.2 ns after (the characterisation's deck with setups of 8, 20 and 40 ns; this bench
                     # gives 2.33 ns too)
T0 = 0.5             # ns: the inputs leave the forcing vector from here
FINE_OPTIONS = "reltol=1e-6 trtol=1"    # ngspice options of a light-load point (see the module's docstring)
SHORT_SETUP = 5.0    # ns of settling at the light-load points (the cell's own Logic.setup where it states more:
                     # mutex2's 20 ns, c2rret's 8): the characterisation settles 1.5 ns


@dataclass(frozen=True)
class Thresholds:
    """A Liberty's measurement thresholds (percent of the supply) and its slew derate."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float


@dataclass(frozen=True)
class Measured:
    delay: float         # ns, input threshold to output threshold
    transition: float    # ns, between the output's slew thresholds, over the slew derate
    energy: float        # pJ, internal energy: the supply's over the cell's window from the edge's start, less
                         # C·V times the output's swing over it where the output rises


def _order(logic: Logic, start: dict, end: dict, z: int) -> list[str]:
    """The inputs that move from `start` to `end`, in the first order (of the inputs' own order) that keeps the
    state z at every step."""
    moving = [i for i in logic.inputs if start[i] != end[i]]
    for perm in itertools.permutations(moving):
        cur = dict(start)
        ok = True
        for i in perm:
            cur[i] = end[i]
            ok = ok and logic.nxt(cur, z) == z
        if ok:
            return list(perm)
    raise ValueError(f"no order of the inputs {moving} keeps the state {z} on the way to {end}")


def _net(port: str) -> str:
    return f"n_{port.lower()}"


def deck(name: str, pex: Path, logic: Logic, out: str, arcs: list[Arc], corner_key: str, slew: float,
         load: float, th: Thresholds, step: float = STEP, options: str = "",
         setup: float = SETUP) -> tuple[str, list[tuple[float, float]]]:
    """The deck of every arc in `arcs` (all of output `out`) at input slew `slew` (ns, between the slew
    thresholds) and load `load` (pF on `out`; the cell's other outputs carry the reference load): one transient
    per arc in one ngspice run, each from the operating point at the vector that forces the arc's starting state.
    Returns the deck and each arc's (edge start, end of its transient) in ns."""
    c = KIT_CORNERS[corner_key]
    v = c.vdd
    setup = max(setup, logic.setup or 0.0)
    par = {i: f"{i.lower()}" for i in logic.inputs}
    o = _net(out)
    spans, runs = [], []
    for k, a in enumerate(arcs):
        if a.out != out:
            raise ValueError(f"{name}: arc {a} is not of output {out}")
        force = logic.preset(a.z)
        order = _order(logic, force, a.before, a.z)
        at = {i: T0 + (order.index(i) if i in order else 0) * SPACING for i in logic.inputs}
        te = T0 + max(0, len(order) - 1) * SPACING + MOVE + setup
        lo, hi = (th.slew_lower_rise, th.slew_upper_rise) if a.edge == "rise" else \
            (th.slew_lower_fall, th.slew_upper_fall)
        ramp = slew * th.slew_derate / ((hi - lo) / 100)   # the full 0-100 % ramp of a linear edge
        stop = te + ramp + logic.window
        spans.append((te, stop))
        fin = th.input_rise if a.edge == "rise" else th.input_fall
        fout = th.output_rise if a.out_edge == "rise" else th.output_fall
        olo, ohi = (th.slew_lower_rise, th.slew_upper_rise) if a.out_edge == "rise" else \
            (th.slew_upper_fall, th.slew_lower_fall)           # the order the output crosses them
        d_in, d_out = a.edge, a.out_edge
        alter = []
        for i in logic.inputs:
            end = (1 - a.before[i]) if i == a.pin else a.before[i]
            alter += [f"alterparam f_{par[i]}={force[i] * v:g}", f"alterparam b_{par[i]}={a.before[i] * v:g}",
                      f"alterparam e_{par[i]}={end * v:g}", f"alterparam m_{par[i]}={at[i]:g}"]
        alter += [f"alterparam te={te:.6g}", f"alterparam rmp={ramp:.6g}"]
        runs.append("\n".join(alter + [
            "reset",
            f"tran {step:g} {stop:.6g}n 0 {step:g}",
            f"meas tran ti{k} when v({_net(a.pin)})={v * fin / 100:.6g} td={te:.6g}n {d_in}=1",
            f"meas tran to{k} when v({o})={v * fout / 100:.6g} td={te:.6g}n {d_out}=1",
            f"meas tran ta{k} when v({o})={v * olo / 100:.6g} td={te:.6g}n {d_out}=1",
            f"meas tran tb{k} when v({o})={v * ohi / 100:.6g} td={te:.6g}n {d_out}=1",
            f"let d{k} = to{k} - ti{k}", f"let s{k} = tb{k} - ta{k}", f"let w{k} = tb{k} - {te:.6g}e-9",
            f"let u{k} = ti{k} - {te:.6g}e-9"] + _energy(k, te, logic.window, v, o)
            + [f'echo "RESULT {q}{k} $&{q}{k}"' for q in ("d", "s", "w", "u", "e", "g")]))
    params = " ".join(f"f_{p}=0 b_{p}=0 e_{p}=0 m_{p}={T0:g}" for p in par.values())
    src = [f"V{i} {_net(i)} 0 pwl(0 'f_{p}' 'm_{p}*1e-9' 'f_{p}' 'm_{p}*1e-9+{MOVE:g}e-9' 'b_{p}' "
           f"'te*1e-9' 'b_{p}' 'te*1e-9+rmp*1e-9' 'e_{p}')" for i, p in par.items()]
    text = f"""* {name}: the arcs of {out} at slew {slew:g} ns, load {load:g} pF, {c.name} (arc bench)
{header(c)}{f".option {options}" + chr(10) if options else ""}.param {params} te=10 rmp=0.1
{pex.read_text()}
Vsupply n_supply 0 {v}
{chr(10).join(src)}
{_cell(name, pex, logic, out, load)}.control
{chr(10).join(runs)}
.endc
.end
"""
    return text, spans


def _energy(k: int, te: float, window: float, v: float, o: str) -> list[str]:
    """ngspice lines of arc k's supply energy (J) from the edge's start te (ns) over `window` ns, and the swing
    of output net `o` over it (V)."""
    return [f"meas tran q{k} integ i(Vsupply) from={te:.6g}n to={te + window:.6g}n", f"let e{k} = -q{k}*{v:g}",
            f"meas tran ga{k} find v({o}) at={te:.6g}n", f"meas tran gb{k} find v({o}) at={te + window:.6g}n",
            f"let g{k} = gb{k} - ga{k}"]


def _cell(name: str, pex: Path, logic: Logic, out: str, load: float) -> str:
    """The cell's instance on the bench's nets, `load` pF on `out` and the reference load on its other outputs."""
    nets = {}
    for p in ports(pex, name):
        if p in logic.inputs or p in logic.outputs:
            nets[p] = _net(p)
        elif p in ("VDD", "VDDV"):
            nets[p] = "n_supply"
        elif p in ("VSS", "VSSV"):
            nets[p] = "0"
        else:
            raise ValueError(f"{name}: extracted port {p} is neither a pin of its logic nor a supply")
    missing = [p for p in logic.inputs + logic.outputs if p not in nets]
    if missing:
        raise ValueError(f"{name}: the extracted netlist has no port {missing}")
    loads = "".join(f"CL_{q} {_net(q)} 0 {load if q == out else load_pf():.6g}p\n" for q in logic.outputs)
    return f"X1 {' '.join(nets[p] for p in ports(pex, name))} {name}\n{loads}"


def cell_netlist(name: str) -> Path:
    """The cell's RC-extracted netlist (the project's Magic extraction of the drawn GDS, cached in build/)."""
    _, gds = build(name)
    return extract(gds, name, cell_dir(name) / "pex", mode="rc")


def measure(name: str, corner_key: str, out: str, arcs: list[Arc], slew: float, load: float, th: Thresholds,
            step: float | None = None, seconds: list | None = None, fine: bool = False) -> list[Measured]:
    """Delay, transition and internal energy of each arc (all of output `out`), in order; `fine`: with
    FINE_OPTIONS and SHORT_SETUP (a light load). An edge that does not happen within its window is an error, never
    a number."""
    logic = cells.get(name).logic
    text, spans = deck(name, cell_netlist(name), logic, out, arcs, corner_key, slew, load, th, step or STEP,
                       FINE_OPTIONS if fine else "", SHORT_SETUP if fine else SETUP)
    r = run(text, timeout=1800, seconds=seconds)
    v = KIT_CORNERS[corner_key].vdd
    got = []
    for k, (a, (te, end)) in enumerate(zip(arcs, spans)):
        d, s, w, u = (r[f"{q}{k}"] * 1e9 for q in ("d", "s", "w", "u"))
        if not (u >= 0 and te + w <= end and te + u + d <= end):
            raise RuntimeError(f"{name} {a.pin}->{out} {a.out_edge} at {corner_key}: the output edge is not "
                               f"within its window ({te:.3f}..{end:.3f} ns)")
        e = r[f"e{k}"] * 1e12 - (load * v * r[f"g{k}"] if a.out_edge == "rise" else 0.0)
        got.append(Measured(d, s / th.slew_derate, e))
    return got
