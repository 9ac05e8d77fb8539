"""A charge bench of its own for checking a Liberty's input pin capacitances: every input of a logic cell at one
corner in one ngspice run on the cell's extracted netlist.

The quantity is the Liberty's: the charge a rising input draws from its driver, over the supply, from the state
`Logic.cap_state` gives (a stable state where the pin rises and no output of the cell moves; for an input the
cell names in `cap_switching`, a buffer's, the state forcing the output low, its outputs switching). The stimulus
is this bench's own: each pin a transient of its own from the operating point at the vector that forces the
state, the other inputs moved one at a time (in an order that keeps it) to the state's vector, `SETUP` ns of
settling, then the pin rises linearly from 0 to the supply in `RAMP` ns; the charge is the driver's current
integrated from the start of the ramp over `RAMP` + `WINDOW` ns. Every output carries the reference load.
It shares the extracted netlist, the kit's models and the ngspice runner with the characterisation
(sim/char.py `_cap_deck`), nothing else."""
from __future__ import annotations

from pathlib import Path

from adept_slice.layout import cells
from adept_slice.layout.cells.timing import Logic
from adept_slice.sim.arcbench import MOVE, SPACING, T0, _cell, _net, _order, cell_netlist
from adept_slice.sim.spice import KIT_CORNERS, header, run

SETUP = 5.0          # ns from the last move to the pin's edge
RAMP = 0.2           # ns: the pin's edge, 0 to 100 % of the supply
WINDOW = 2.0         # ns after the ramp over which the charge is integrated (against 4 ns: within a tenth of
                     # the tolerance on every input at slow; tests/test_6_liberty_entries.py)
STEP = 5e-12         # s: global step bound


def deck(name: str, pex: Path, logic: Logic, corner_key: str, window: float = WINDOW) -> tuple[str, list[str]]:
    """The deck of every input's charge at the corner; returns it and the pins in the order of their results."""
    c = KIT_CORNERS[corner_key]
    v = c.vdd
    par = {i: i.lower() for i in logic.inputs}
    runs, pins = [], []
    for k, pin in enumerate(logic.inputs):
        before, z, _moved = logic.cap_state(pin)
        if before[pin] != 0:
            raise ValueError(f"{name} {pin}: its capacitance state has the pin high")
        force = logic.preset(z)
        order = _order(logic, force, before, z)
        at = {i: T0 + (order.index(i) if i in order else 0) * SPACING for i in logic.inputs}
        te = T0 + max(0, len(order) - 1) * SPACING + MOVE + SETUP
        stop = te + RAMP + window
        alter = []
        for i in logic.inputs:
            end = 1 if i == pin else before[i]
            alter += [f"alterparam f_{par[i]}={force[i] * v:g}", f"alterparam b_{par[i]}={before[i] * v:g}",
                      f"alterparam e_{par[i]}={end * v:g}", f"alterparam m_{par[i]}={at[i]:g}"]
        alter += [f"alterparam te={te:.6g}"]
        runs.append("\n".join(alter + [
            "reset",
            f"tran {STEP:g} {stop:.6g}n 0 {STEP:g}",
            f"meas tran q{k} integ i(V{pin}) from={te:.6g}n to={stop:.6g}n",
            f"let c{k} = -q{k}/{v:g}*1e12",
            f'echo "RESULT c{k} $&c{k}"']))
        pins.append(pin)
    params = " ".join(f"f_{p}=0 b_{p}=0 e_{p}=0 m_{p}={T0:g}" for p in par.values())
    src = [f"V{i} {_net(i)} 0 pwl(0 'f_{p}' 'm_{p}*1e-9' 'f_{p}' 'm_{p}*1e-9+{MOVE:g}e-9' 'b_{p}' "
           f"'te*1e-9' 'b_{p}' 'te*1e-9+{RAMP:g}e-9' 'e_{p}')" for i, p in par.items()]
    from adept_slice.sim.spice import load_pf
    text = f"""* {name}: input capacitance of {', '.join(logic.inputs)}, {c.name} (charge bench)
{header(c)}.param {params} te=10
{pex.read_text()}
Vsupply n_supply 0 {v}
{chr(10).join(src)}
{_cell(name, pex, logic, logic.output, load_pf())}.control
{chr(10).join(runs)}
.endc
.end
"""
    return text, pins


def measure(name: str, corner_key: str, window: float = WINDOW, seconds: list | None = None) -> dict[str, float]:
    """Input pin -> capacitance (pF) at the corner. A charge that is not positive is an error, never a number."""
    logic = cells.get(name).logic
    text, pins = deck(name, cell_netlist(name), logic, corner_key, window)
    r = run(text, timeout=1800, seconds=seconds)
    out = {}
    for k, pin in enumerate(pins):
        c = r[f"c{k}"]
        if not c > 0:
            raise RuntimeError(f"{name} {pin} at {corner_key}: the rising input drew a charge of {c:g} pF x V")
        out[pin] = c
    return out
