"""A bench of its own for checking a Liberty's leakage: the supply's power in every stable state of a logic cell
(`Logic.stable_states`, the states of the file's `leakage_power` groups) at one corner, in one ngspice run on the
cell's extracted netlist.

Leakage is a DC quantity: a transient would leave the inner nodes of off stacks and floating holding nodes far
from their leakage equilibrium (they take microseconds to get there), so each state is a DC solution. A state
that holds (a C-element's, a latch's) has another DC solution with the same inputs, and Newton may land on it or
on the metastable point between. This bench reaches each state its own way: the inputs stand at the state's
vector throughout, and every output (main and aux) is pulled towards its value in the state by a conductance
`HINT_G` that a DC sweep takes to nothing in `HINT_STEPS` steps, each solution the start of the next; the last
point, with no pull left, is the cell's own solution. The outputs it lands on are read and checked against the
state (within 10 % of the supply of their value): a state it does not land in is an error, never a number.
It shares the extracted netlist, the kit's models and the ngspice runner with the characterisation
(sim/char.py `leakage`), nothing else."""
from __future__ import annotations

from pathlib import Path

from adept_slice.layout import cells
from adept_slice.layout.cells.timing import Logic
from adept_slice.sim.arcbench import _cell, _net, _order, cell_netlist
from adept_slice.sim.spice import KIT_CORNERS, header, run

HINT_G = 1e-3        # S: the pull on each output at the start of the sweep
STEPS = 10           # sweep steps for each input's move (one at a time), and for the pull's fading
PATHS = ("at once", "one at a time")
OPTIONS = ".option abstol=1e-16 reltol=1e-6\n"   # currents of a few pA: the default abstol (1 pA) is too coarse


def when(logic: Logic, vec: dict, z: int) -> str:
    """The Liberty `when` of a state, as the library states it: every input, then the main output."""
    return "&".join([(i if vec[i] else f"!{i}") for i in logic.inputs] + [logic.output if z else f"!{logic.output}"])


def deck(name: str, pex: Path, logic: Logic, corner_key: str, path: str = PATHS[0],
         states: list | None = None) -> tuple[str, list[tuple[dict, int]]]:
    """The deck of the stable states (all by default) at the corner, the inputs going `path` (one of PATHS);
    returns it and the states in the order of their results."""
    if path not in PATHS:
        raise ValueError(f"no path {path!r}: one of {PATHS}")
    c = KIT_CORNERS[corner_key]
    v = c.vdd
    states = states if states is not None else logic.stable_states()
    o = _net(logic.output)
    runs = []
    for k, (vec, z) in enumerate(states):
        force = logic.preset(z)
        order = _order(logic, force, vec, z)
        if path == PATHS[0]:                  # every input within the first step: n = 0, over 1 / STEPS
            order, span = ([i for i in logic.inputs if force[i] != vec[i]], 1 / STEPS)
            at = {i: 0 for i in order}
            m = 1
        else:                                 # input order[n] over s in [n, n + 1]
            at, span, m = {i: n for n, i in enumerate(order)}, 1.0, len(order)
        # the pull is full until s = m, none from s = m + 1
        alter = [f"alterparam f_{i.lower()}={force[i] * v:g}" for i in logic.inputs]
        alter += [f"alterparam d_{i.lower()}={(vec[i] - force[i]) * v:g}" for i in logic.inputs]
        alter += [f"alterparam n_{i.lower()}={at.get(i, -1)}" for i in logic.inputs]
        alter += [f"alterparam zt={z * v:g}", f"alterparam ms={m}", f"alterparam sp={span:g}"]
        read = [f"let p{k} = -i(Vsupply)[length(i(Vsupply)) - 1]*{v:g}", f'echo "RESULT p{k} $&p{k}"']
        for q in logic.outputs:
            n = _net(q)
            read += [f"let o{k}_{q.lower()} = v({n})[length(v({n})) - 1]", f'echo "RESULT o{k}_{q.lower()} $&o{k}_{q.lower()}"']
        runs.append("\n".join(alter + ["reset", f"dc Vsweep 0 {m + 1} {1 / STEPS:g}"] + read))
    params = " ".join(f"f_{i.lower()}=0 d_{i.lower()}=0 n_{i.lower()}=-1" for i in logic.inputs) + " zt=0 ms=0 sp=1"
    # an input that does not move (n = -1) stands at its forcing value, which is then the state's
    src = [f"B{i} {_net(i)} 0 V={{f_{i.lower()}}}+{{d_{i.lower()}}}*min(max((v(n_sweep)-{{n_{i.lower()}}})/{{sp}},0),1)"
           for i in logic.inputs]
    src += ["Vsweep n_sweep 0 0",
            f"Bpull 0 {o} I={HINT_G:g}*min(max({{ms}}+1-v(n_sweep),0),1)*({{zt}}-v({o}))"]
    text = f"""* {name}: leakage in every stable state, {c.name} (leakage bench)
{header(c)}{OPTIONS}.param {params}
{pex.read_text()}
Vsupply n_supply 0 {v}
{chr(10).join(src)}
{_cell(name, pex, logic, logic.output, 0.0)}.control
{chr(10).join(runs)}
.endc
.end
"""
    return text, states


def measure(name: str, corner_key: str, seconds: list | None = None) -> list[tuple[dict, int, float]]:
    """(state vector, main output, leakage power in W) of every stable state, in Logic.stable_states' order: each
    from the first of PATHS whose solution has every output (main and aux) at the state's value. A state no path
    lands in is an error, never a number."""
    logic = cells.get(name).logic
    v = KIT_CORNERS[corner_key].vdd
    states = logic.stable_states()
    got, why = {}, {}
    for path in PATHS:
        todo = [s for k, s in enumerate(states) if k not in got]
        if not todo:
            break
        text, _ = deck(name, cell_netlist(name), logic, corner_key, path, todo)
        r = run(text, timeout=1800, seconds=seconds)
        for k, (vec, z) in enumerate(todo):
            off = [f"{q} at {r[f'o{k}_{q.lower()}']:.3g} V" for q in logic.outputs
                   if abs(r[f"o{k}_{q.lower()}"] - logic.value(q, vec, z) * v) > 0.1 * v]
            idx = states.index((vec, z))
            if off:
                why[idx] = f"{path}: {', '.join(off)}"
            else:
                got[idx] = r[f"p{k}"]
    missing = [k for k in range(len(states)) if k not in got]
    if missing:
        raise RuntimeError(f"{name} at {corner_key}: no DC solution in state(s) "
                           + "; ".join(f"{when(logic, *states[k])} ({why[k]})" for k in missing))
    return [(vec, z, got[k]) for k, (vec, z) in enumerate(states)]
