"""What a logic cell does, for the benches, the Liberty and the Verilog: inputs, next-state function,
and the arcs to characterise (each with the input vector that makes the output switch)."""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from typing import Callable


@dataclass(frozen=True)
class Arc:
    pin: str            # switching input
    edge: str           # 'rise' | 'fall' of the input
    out_edge: str       # 'rise' | 'fall' of the output
    before: dict        # input vector before the edge (state established from it)
    sense: str          # Liberty timing_sense
    when: dict = None   # side-input condition of a state-dependent arc (Logic.conditional), else None
    out: str = "Z"      # the output that switches
    z: int | None = None  # the state (main output) before the edge


@dataclass(frozen=True)
class Aux:
    """A further output, a function of the inputs and the state (the main output)."""
    name: str
    fn: Callable[[dict, int], int]
    liberty: str        # Liberty state_function expression (IQ: the state)
    verilog: str        # Verilog expression, {q} standing for the state


@dataclass(frozen=True)
class Logic:
    inputs: tuple[str, ...]
    output: str
    nxt: Callable[[dict, int], int]          # next output value from inputs and present output
    liberty_states: str                      # statetable body (Liberty) for state-holding cells
    verilog_table: list[str]                 # UDP table rows
    active_low_reset: str | None = None
    prefer: tuple = ()                       # (pin, value) pairs an arc's other inputs take where they can
    conditional: bool = False                # one arc per side-input condition (the path depends on it)
    window: float = 12.0                     # ns the arc benches run after the edge (a keeper-driven tail is long)
    aux: tuple = ()                          # further outputs (Aux), functions of the inputs and the state
    setup: float | None = None               # ns before an arc's edge (default: the benches' own)
    aux_by_state: bool = False               # a conditional cell's aux arcs told apart by the state too (the
                                             # main output's value before the edge joins their condition)
    cap_switching: tuple = ()                # inputs with no state that holds every output: their capacitance
                                             # is measured while the outputs switch (cap_state)

    @property
    def outputs(self) -> tuple[str, ...]:
        return (self.output,) + tuple(a.name for a in self.aux)

    def value(self, out: str, v: dict, z: int) -> int:
        """The value of output `out` with inputs v and state z."""
        if out == self.output:
            return z
        return next(a for a in self.aux if a.name == out).fn(v, z)

    def stable_states(self):
        """Every (input vector, output) pair that holds (output is a fixed point)."""
        out = []
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            v = dict(zip(self.inputs, bits))
            for z in (0, 1):
                if self.nxt(v, z) == z:
                    out.append((v, z))
        return out

    def preset(self, z: int) -> dict:
        """An input vector that forces the output to z whatever it was (all inputs at z where that does)."""
        cands = [dict(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]
        cands.sort(key=lambda v: sum(v[i] != z for i in self.inputs))
        for v in cands:
            if self.nxt(v, 0) == z and self.nxt(v, 1) == z:
                return v
        raise ValueError(f"no input vector forces {self.output} = {z}")

    def arcs(self) -> list[Arc]:
        """For each output, input and output edge, one vector that makes that input alone switch the output
        (one per side-input condition for a conditional cell)."""
        arcs = []
        for out in self.outputs:
            for pin in self.inputs:
                for edge in ("rise", "fall"):
                    b0, b1 = (0, 1) if edge == "rise" else (1, 0)
                    states = sorted(self.stable_states(),
                                    key=lambda s: -sum(s[0].get(p) == val for p, val in self.prefer))
                    conds = set()
                    for v, z in states:
                        if v[pin] != b0:
                            continue
                        after = dict(v, **{pin: b1})
                        o0, o1 = self.value(out, v, z), self.value(out, after, self.nxt(after, z))
                        side = tuple((i, v[i]) for i in self.inputs if i != pin)
                        if self.aux_by_state and out != self.output:
                            side += ((self.output, z),)
                        if o1 != o0 and side not in conds:
                            conds.add(side)
                            out_edge = "rise" if o1 else "fall"
                            sense = "positive_unate" if out_edge == edge else "negative_unate"
                            arcs.append(Arc(pin, edge, out_edge, v, sense,
                                            dict(side) if self.conditional else None, out, z))
                            if not self.conditional:
                                break
        return arcs

    def moved_by(self, pin: str, v: dict, z: int) -> tuple[str, ...]:
        """The outputs (main and aux) that move when `pin` rises from the stable state (v, z)."""
        after = dict(v, **{pin: 1})
        z1 = self.nxt(after, z)
        return tuple(o for o in self.outputs if self.value(o, v, z) != self.value(o, after, z1))

    def hold_vector(self, pin: str) -> tuple[dict, int] | None:
        """A stable state with `pin` low where raising it moves no output of the cell, the main one or any aux
        (for the input-capacitance bench, as the kit's Liberty gives an input's capacitance); None if there is
        none."""
        for v, z in self.stable_states():
            if v[pin] == 0 and not self.moved_by(pin, v, z):
                return v, z
        return None

    def cap_state(self, pin: str) -> tuple[dict, int, tuple[str, ...]]:
        """The stable state (v, z) from which `pin` rises in the input-capacitance bench, and the outputs that
        move there: none (hold_vector), or, for an input the cell names in cap_switching, the state forcing the
        main output low with every output that then moves. Anything else is an error."""
        hv = self.hold_vector(pin)
        if hv is not None:
            return hv[0], hv[1], ()
        if pin not in self.cap_switching:
            raise ValueError(f"input {pin}: no stable state where it rises and no output moves, and the cell "
                             f"does not name it in cap_switching")
        before = self.preset(0)
        moved = self.moved_by(pin, before, 0) if before[pin] == 0 else ()
        if not moved:
            raise ValueError(f"input {pin} named in cap_switching, but it does not rise from the state forcing "
                             f"{self.output} = 0 or moves nothing there")
        return before, 0, moved


def c_element(inputs: tuple[str, ...]) -> Logic:
    def nxt(v, z):
        vals = [v[i] for i in inputs]
        if all(vals):
            return 1
        if not any(vals):
            return 0
        return z
    n = len(inputs)
    rows = [" ".join(["1"] * n) + " : ? : 1;", " ".join(["0"] * n) + " : ? : 0;"]
    for bits in itertools.product("01", repeat=n):
        if len(set(bits)) > 1:
            rows.append(" ".join(bits) + " : ? : -;")
    lib = ", ".join(
        [" ".join(["H"] * n) + " : - : H", " ".join(["L"] * n) + " : - : L"]
        + [" ".join("H" if b == "1" else "L" for b in bits) + " : - : N"
           for bits in itertools.product("01", repeat=n) if len(set(bits)) > 1])
    return Logic(inputs, "Z", nxt, lib, rows)


def c_element_reset(inputs: tuple[str, ...], reset: str) -> Logic:
    """A C-element whose output is forced to 0 while the active-low `reset` is 0."""
    base = c_element(inputs)
    allin = tuple(inputs) + (reset,)

    def nxt(v, z):
        return 0 if not v[reset] else base.nxt(v, z)
    n = len(inputs)
    rows = [" ".join(["?"] * n) + " 0 : ? : 0;"] + [r.replace(" :", " 1 :", 1) for r in base.verilog_table]
    lib = ", ".join([" ".join(["-"] * n) + " L : - : L"]
                    + [part.replace(" :", " H :", 1) for part in base.liberty_states.split(", ")])
    return Logic(allin, "Z", nxt, lib, rows, active_low_reset=reset)


def asymmetric_c(plus: str = "P", minus: str = "M") -> Logic:
    """Asymmetric C-element: the + input alone sets, clearing needs both low: Z+ = P | (M & Z)."""
    def nxt(v, z):
        return 1 if v[plus] else (z if v[minus] else 0)
    rows = ["1 ? : ? : 1;", "0 0 : ? : 0;", "0 1 : ? : -;"]
    lib = "H - : - : H, L L : - : L, L H : - : N"
    return Logic((plus, minus), "Z", nxt, lib, rows)


def holding(data: str = "A", awake: str = "SLEEP_B") -> Logic:
    """Output-holding cell: Z follows `data` while `awake` is 1; asleep, a high Z is kept and a rising
    `data` still sets Z (through the PMOS pass device): Z+ = data | (!awake & Z)."""
    def nxt(v, z):
        return 1 if v[data] else (0 if v[awake] else z)
    rows = ["1 ? : ? : 1;", "0 1 : ? : 0;", "0 0 : ? : -;"]
    lib = "H - : - : H, L H : - : L, L L : - : N"
    return Logic((data, awake), "Z", nxt, lib, rows, prefer=((awake, 1),), conditional=True, window=100.0)


def retention_c(inputs: tuple[str, ...], awake: str = "SLEEP_B") -> Logic:
    """A C-element behind an output-holding stage: awake, a C-element; asleep (VDDV still up), the stage's
    PMOS pass device lets a rising core output through: Z+ = awake ? C(inputs, Z) : (AND(inputs) | Z)."""
    base = c_element(inputs)
    allin = tuple(inputs) + (awake,)

    def nxt(v, z):
        if v[awake]:
            return base.nxt(v, z)
        return 1 if all(v[i] for i in inputs) else z
    n = len(inputs)
    rows = [r.replace(" :", " 1 :", 1) for r in base.verilog_table]
    rows += [" ".join(["1"] * n) + " 0 : ? : 1;"]
    rows += [" ".join(bits) + " 0 : ? : -;" for bits in itertools.product("01", repeat=n) if "0" in bits]
    lib = ", ".join([part.replace(" :", " H :", 1) for part in base.liberty_states.split(", ")]
                    + [" ".join(["H"] * n) + " L : - : H"]
                    + [" ".join("H" if b == "1" else "L" for b in bits) + " L : - : N"
                       for bits in itertools.product("01", repeat=n) if "0" in bits])
    return Logic(allin, "Z", nxt, lib, rows, prefer=((awake, 1),), conditional=True)


def retention_c_reset(inputs: tuple[str, ...], reset: str = "RESET_B", awake: str = "SLEEP_B",
                      core_out: str | None = None) -> Logic:
    """retention_c with an active-low reset in the core: awake, Z+ = reset ? C(inputs, Z) : 0; asleep (VDDV
    still up), a rising core output still passes and a reset core output (0) does not move the kept Z:
    Z+ = AND(inputs)·reset + Z. core_out: a further output that is the core's own (Z's value while awake)."""
    base = c_element(inputs)
    allin = tuple(inputs) + (reset, awake)
    n = len(inputs)
    if core_out and n != 2:
        raise ValueError("a core output is modelled for two-input retention C-elements only")

    def core(v, z):                      # the core's output: the C-element of the inputs and the kept state
        return base.nxt(v, z) if v[reset] else 0

    def nxt(v, z):
        if v[awake]:
            return core(v, z)
        return 1 if v[reset] and all(v[i] for i in inputs) else z
    # UDP rows: inputs reset awake : Z : Z+
    rows = [" ".join(["?"] * n) + " 0 1 : ? : 0;"] + [r.replace(" :", " 1 1 :", 1) for r in base.verilog_table]
    rows += [" ".join(["1"] * n) + " 1 0 : ? : 1;", " ".join(["?"] * n) + " 0 0 : ? : -;"]
    rows += [" ".join(bits) + " 1 0 : ? : -;" for bits in itertools.product("01", repeat=n) if "0" in bits]
    lib = ", ".join([" ".join(["-"] * n) + " L H : - : L"]
                    + [part.replace(" :", " H H :", 1) for part in base.liberty_states.split(", ")]
                    + [" ".join(["H"] * n) + " H L : - : H", " ".join(["-"] * n) + " L L : - : N"]
                    + [" ".join("H" if b == "1" else "L" for b in bits) + " H L : - : N"
                       for bits in itertools.product("01", repeat=n) if "0" in bits])
    # the core output, awake or asleep (asleep it no longer reaches Z, except rising: see nxt); its arcs are characterised in both (it is timed awake, and the
    # Verilog model's asleep paths need their delays too), told apart by the kept state Z as well: asleep with
    # A = B = 1, RESET_B rising sets ZC through one pull-down branch with Z = 0 and through two with Z = 1
    # (0.31 against 0.26 ns at typ)
    a, b = inputs[0], inputs[-1]
    aux = (Aux(core_out, core, f"{reset} & (({a} & {b}) | (IQ & ({a} | {b})))",
               f"{reset} & (({a} & {b}) | ({{q}} & ({a} | {b})))"),) if core_out else ()
    # setup 8 ns: some of the core output's asleep arcs start right after it has swung the largest load the
    # other way through the core's inverter (0.3 pF: about 3 ns to 20 % at slow)
    return Logic(allin, "Z", nxt, lib, rows, active_low_reset=reset, prefer=((awake, 1), (reset, 1)),
                 conditional=True, aux=aux, setup=8.0 if core_out else None, aux_by_state=bool(core_out))


def retention_latch(data: str = "D", gate: str = "GATE", awake: str = "SLEEP_B", out: str = "Q") -> Logic:
    """A data latch (transparent while `gate` = 1) behind an output-holding stage: awake, Q+ = gate ? data : Q;
    asleep (VDDV still up), the stage's PMOS pass device lets a rising core output through, and the core
    outputs gate·data + !gate·Q: Q+ = gate·data + Q."""
    def nxt(v, z):
        if v[awake]:
            return v[data] if v[gate] else z
        return 1 if v[gate] and v[data] else z
    # UDP rows: data gate awake : Q : Q+
    rows = ["1 1 1 : ? : 1;", "0 1 1 : ? : 0;", "? 0 1 : ? : -;",
            "1 1 0 : ? : 1;", "0 ? 0 : ? : -;", "1 0 0 : ? : -;"]
    lib = "H H H : - : H, L H H : - : L, - L H : - : N, H H L : - : H, L - L : - : N, H L L : - : N"
    return Logic((data, gate, awake), out, nxt, lib, rows, prefer=((awake, 1),), conditional=True)


def buffer(data: str = "A", window: float = 12.0) -> Logic:
    """A non-inverting, non-holding cell: Z = data. window: ns the arc benches wait (a stack into a large
    load is slow)."""
    return Logic((data,), "Z", lambda v, z: v[data], "H : - : H, L : - : L", ["1 : ? : 1;", "0 : ? : 0;"],
                 window=window, cap_switching=(data,))


def mutex(r1: str = "R1", r2: str = "R2") -> Logic:
    """Mutual exclusion with G1 as the state: G1+ = R1 & (G1 | !R2), G2 = R2 & !G1. A request waits while the
    other holds the grant; on an exact tie the model grants R2. Setup 20 ns: R2's release after R1 has waited
    (G2 falling) slows as the waiting request's internal nodes settle, for over 10 ns at slow (1.83 ns after
    7.2 ns of waiting, 2.33 ns after 20 ns and after 40 ns), and the table gives the settled delay."""
    def nxt(v, z):
        return 1 if v[r1] and (z or not v[r2]) else 0
    rows = ["0 ? : ? : 0;", "1 0 : ? : 1;", "1 1 : 1 : 1;", "1 1 : 0 : 0;"]
    lib = "L - : - : L, H L : - : H, H H : - : N"
    return Logic((r1, r2), "G1", nxt, lib, rows,
                 aux=(Aux("G2", lambda v, z: 1 if v[r2] and not z else 0, f"{r2} & !IQ", f"{r2} & ~{{q}}"),),
                 setup=20.0, window=20.0)


def latch_controller(rin: str = "Rin", aout: str = "Aout", reset: str = "RESET_B") -> Logic:
    """Simple four-phase latch controller: Rout = Ain = RESET_B & C(Rin, !Aout); LE = !Rout."""
    def nxt(v, z):
        if not v[reset]:
            return 0
        a, b = v[rin], 1 - v[aout]
        return 1 if a and b else 0 if not (a or b) else z
    # UDP rows: Rin Aout RESET_B : Rout : Rout+
    rows = ["? ? 0 : ? : 0;", "1 0 1 : ? : 1;", "0 1 1 : ? : 0;", "1 1 1 : ? : -;", "0 0 1 : ? : -;"]
    lib = "- - L : - : L, H L H : - : H, L H H : - : L, H H H : - : N, L L H : - : N"
    return Logic((rin, aout, reset), "Rout", nxt, lib, rows, active_low_reset=reset, conditional=True,
                 aux=(Aux("Ain", lambda v, z: z, "IQ", "{q}"), Aux("LE", lambda v, z: 1 - z, "!IQ", "~{q}")))
