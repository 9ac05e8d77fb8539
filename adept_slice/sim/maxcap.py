"""A bench of its own for each timed output's max_capacitance: the extracted cell driven through the arc, at the
corner and input slew where the Liberty tables set the limit (verify/conform.output_limits), with the written
max_capacitance on the output, and (for a limit the transition sets) with a load just past it. The deck is
written here, not by the characterisation: its own input sequence into the arc's state, its own ramps and time
step, its own 20-80 % measurement of the output.

At the limit the output's transition must be within max_transition; just past a limit the transition sets, it
must be beyond it. "Just past" is the load at which the binding row of the tables reaches max_transition divided
by (1 - the re-simulation tolerance), scaled to the written limit: the limit sits where the tables give
max_transition times (1 - that tolerance), so both verdicts hold for any simulation within the tolerance of the
tables; the past load lies a few percent above the limit (`MaxCapBench.row` prints how far)."""
from __future__ import annotations

import itertools
from collections import deque
from dataclasses import dataclass

from adept_slice import spec
from adept_slice.layout import cells
from adept_slice.layout.build import build, cell_dir
from adept_slice.sim.pex import extract, instance
from adept_slice.sim.spice import KIT_CORNERS, header, load_pf, run
from adept_slice.verify import conform

MAX_TRANSITION = spec.value("liberty.max_transition_ns")
SETTLE = 10.0       # ns between the input steps that bring the cell into the arc's state, and before the edge
STEP = 0.05         # ns: the ramp of those steps
TMAX = 5e-12        # s: the time-step bound of the whole run, 500 points across a 2.5 ns edge (runs at 1 ps and
                    # at 20 ps gave the same transitions within 0.01 % on c2rret/ZC, lctl/Ain, seq/SLEEP)


@dataclass
class MaxCapBench:
    cell: str
    pin: str
    corner: str
    arc: str            # "A rise -> Z rise when ..." as simulated
    slew: float         # ns, 20-80 % of the input ramp
    limit: float        # pF: the written max_capacitance
    by_transition: bool  # the limit lies below the kit's cap (a transition reaches max_transition there)
    loads: list         # pF: the limit, then (by_transition) the load just past it
    transitions: list   # ns, 20-80 % of the output edge at each load

    @property
    def ok(self) -> bool:
        within = self.transitions[0] <= MAX_TRANSITION
        return within and (not self.by_transition or self.transitions[1] > MAX_TRANSITION)

    def row(self) -> str:
        past = (f"{self.loads[1]:.5g} pF (x {self.loads[1] / self.loads[0]:.3f}) -> {self.transitions[1]:.4g} ns"
                if self.by_transition else "the kit's cap, not a transition, sets the limit")
        return (f"{self.cell}/{self.pin} at {self.corner}, {self.arc}, slew {self.slew:g} ns: max_capacitance "
                f"{self.limit:g} pF -> {self.transitions[0]:.4g} ns; {past} (max_transition {MAX_TRANSITION:g} ns)")


def _literals(cond: str) -> frozenset:
    return frozenset(x for x in cond.split("&") if x)


def _arc(logic, pin: str, related: str, when: str, edge: str):
    """The cell description's arc the Liberty timing group names: output, related pin, output edge, condition."""
    found = [a for a in logic.arcs() if a.out == pin and a.pin == related and a.out_edge == edge
             and _literals("&".join(n if v else f"!{n}" for n, v in (a.when or {}).items())) == _literals(when)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} arcs of the cell for {related} -> {pin} {edge} when '{when}'")
    return found[0]


def _forcing(logic, z: int) -> dict:
    """An input vector that sets the state to z whatever it was."""
    for bits in itertools.product((0, 1), repeat=len(logic.inputs)):
        v = dict(zip(logic.inputs, bits))
        if logic.nxt(v, 0) == z and logic.nxt(v, 1) == z:
            return v
    raise ValueError(f"no input vector forces the state {z}")


def _walk(logic, start: dict, end: dict, z: int) -> list[tuple[str, int]]:
    """Single-input steps from `start` to `end` (shortest first) through vectors that all keep the state z."""
    key = lambda v: tuple(v[i] for i in logic.inputs)
    seen, todo = {key(start)}, deque([(start, [])])
    while todo:
        v, steps = todo.popleft()
        if v == end:
            return steps
        for i in logic.inputs:
            w = dict(v, **{i: 1 - v[i]})
            if key(w) not in seen and logic.nxt(w, z) == z:
                seen.add(key(w))
                todo.append((w, steps + [(i, w[i])]))
    raise ValueError(f"no way from {start} to {end} that keeps the state {z}")


def deck(cell: str, pin: str, corner_key: str, related: str, when: str, edge: str, slew: float,
         loads: list[float]) -> tuple[str, str]:
    """(deck, arc text): the extracted cell at a corner, the arc's input ramping at `slew` (20-80 %) after its
    state is set, `pin` loaded by each of `loads` in turn, every other output by the reference load."""
    logic = cells.get(cell).logic
    arc = _arc(logic, pin, related, when, edge)
    c = KIT_CORNERS[corner_key]
    v = c.vdd
    _, gds = build(cell)
    pex = extract(gds, cell, cell_dir(cell) / "pex", mode="rc")
    net = {i: f"in_{i.lower()}" for i in logic.inputs}
    net.update({o: f"out_{o.lower()}" for o in logic.outputs})
    net.update({"VDD": "vdd", "VDDV": "vdd", "VSS": "0", "VSSV": "0"})
    start = _forcing(logic, arc.z)
    steps = _walk(logic, start, arc.before, arc.z)
    t_edge = SETTLE * (len(steps) + 1)
    src = []
    for i in logic.inputs:
        pts, level = [(0.0, start[i])], start[i]
        for k, (j, val) in enumerate(steps):
            if j == i:
                t = SETTLE * (k + 1)
                pts += [(t, level), (t + STEP, val)]
                level = val
        if i == arc.pin:
            ramp = slew / 0.6                       # the full ramp whose 20-80 % part is the slew
            pts += [(t_edge, level), (t_edge + ramp, 1 - level)]
        src.append(f"V{i} {net[i]} 0 pwl(" + " ".join(f"{t:g}n {x * v:g}" for t, x in pts) + ")")
    stop = t_edge + slew / 0.6 + logic.window
    o = net[pin]
    lo, hi = (0.2 * v, 0.8 * v) if edge == "rise" else (0.8 * v, 0.2 * v)
    others = "".join(f"Cref_{q.lower()} {net[q]} 0 {load_pf():.6g}p\n" for q in logic.outputs if q != pin)
    runs = []
    for n, cl in enumerate(loads):
        runs.append(f"""alterparam cl={cl:.9g}
reset
tran 1p {stop:g}n 0 {TMAX:g}
meas tran a20_{n} when v({o})={lo:g} td={t_edge:g}n {edge}=1
meas tran a80_{n} when v({o})={hi:g} td={t_edge:g}n {edge}=1
meas tran v0_{n} find v({o}) at={t_edge:g}n
meas tran v1_{n} find v({o}) at={stop - 0.1:g}n
let tr_{n} = a80_{n} - a20_{n}
echo "RESULT tr_{n} $&tr_{n}"
echo "RESULT v0_{n} $&v0_{n}"
echo "RESULT v1_{n} $&v1_{n}\"""")
    text = f"""* max_capacitance bench: {cell}/{pin} {related} {arc.edge} -> {edge} {when} at {c.name}
{header(c)}.param cl=0.1
{pex.read_text()}
VSUP vdd 0 {v}
{chr(10).join(src)}
{instance(pex, cell, "DUT", net)}
CLOAD {o} 0 'cl*1e-12'
{others}.control
{chr(10).join(runs)}
.endc
.end
"""
    what = f"{related} {arc.edge} -> {pin} {edge}" + (f" when {when}" if when else "")
    return text, what


def bench(cell: str, pin: str, texts: dict[str, str] | None = None) -> MaxCapBench:
    """The output's written max_capacitance (from the Liberty texts, corner -> text; by default the committed
    files) simulated where the tables set it: at the limit, and just past a limit the transition sets."""
    texts = texts if texts is not None else conform.committed_liberty()
    lim = conform.output_limits(texts)[(cell, pin)]
    corner, related, when, edge, slew = lim.binding
    written = conform.written_max_capacitance(texts[corner], cell, pin)
    by_t = written < lim.cap * (1 - 1e-9)
    loads = [written]
    if by_t:
        if lim.past is None or lim.exact is None:
            raise ValueError(f"{cell}/{pin}: the tables give no load past the limit on the binding row")
        loads.append(written * lim.past / lim.exact)
    text, what = deck(cell, pin, corner, related, when, edge, slew, loads)
    res = run(text)
    v = KIT_CORNERS[corner].vdd
    for n in range(len(loads)):
        before, after = res[f"v0_{n}"], res[f"v1_{n}"]
        if (edge == "rise" and not (before < 0.1 * v and after > 0.9 * v)) or \
                (edge == "fall" and not (before > 0.9 * v and after < 0.1 * v)):
            raise RuntimeError(f"{cell}/{pin} {what} at {corner}: the output went {before:.3g} -> {after:.3g} V, "
                               f"not a full {edge}")
    return MaxCapBench(cell, pin, corner, what, slew, written, by_t, loads,
                       [res[f"tr_{n}"] * 1e9 for n in range(len(loads))])
