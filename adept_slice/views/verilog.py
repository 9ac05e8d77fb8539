"""Verilog models: one module per cell, functional model (UDP for state-holding cells, an assign for the others)
plus a specify block whose path delays come from the typ Liberty (our characterisation) at a reference slew and
load; and a blackbox file (ports only, no UDP, no specify) that synthesis and netlist tools such as Yosys read."""
from __future__ import annotations

from pathlib import Path

from adept_slice.layout import cells
from adept_slice.paths import VERILOG
from adept_slice.sim.char import LOADS, SLEWS, characterise, loads
from adept_slice.views.liberty import arc_groups, state_model
REF_SLEW = 0.0966     # ns
VERILOG_BLACKBOX = VERILOG.with_name("adept_slice_blackbox.v")    # for Yosys and other netlist readers


def ref_load() -> float:
    from adept_slice.sim.spice import load_pf
    return load_pf()


def interp(table, slew: float, load: float, load_index=LOADS) -> float:
    """Bilinear interpolation in a 7x7 table on (SLEWS, the table's load index)."""
    def bracket(axis, v):
        for i in range(len(axis) - 1):
            if v <= axis[i + 1]:
                return i
        return len(axis) - 2
    i, j = bracket(SLEWS, slew), bracket(load_index, load)
    ts = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    tl = (load - load_index[j]) / (load_index[j + 1] - load_index[j])
    a, b = table[i][j], table[i][j + 1]
    c, d = table[i + 1][j], table[i + 1][j + 1]
    return (1 - ts) * ((1 - tl) * a + tl * b) + ts * ((1 - tl) * c + tl * d)


def _specify(logic, r) -> list[str]:
    L = ["  specify"]
    for out, p in ((o, p) for o in logic.outputs for p in logic.inputs):
        mine = [a for a in r.arcs if a.get("out", logic.output) == out]
        for cond, group in arc_groups(mine, p, and_op=" && "):
            arcs = {a["out_edge"]: a for a in group}
            # an input that can move the output one way only (acel's M) gets that delay for both edges
            d = {e: interp(a["delay"], REF_SLEW, ref_load(), loads(r.name)) for e, a in arcs.items()}
            rise, fall = d.get("rise", d.get("fall")), d.get("fall", d.get("rise"))
            pol = "+" if group[0]["sense"] == "positive_unate" else "-"
            guard = f"if ({cond}) " if cond else ""
            L.append(f"    {guard}({p} {pol}=> {out}) = ({rise:.4f}, {fall:.4f});")
    return L + ["  endspecify"]


def _verilog_fn(logic) -> str:
    """The output of a stateless cell as a Verilog expression (sum of its minterms, or the input itself)."""
    import itertools
    ones = [bits for bits in itertools.product((0, 1), repeat=len(logic.inputs))
            if logic.nxt(dict(zip(logic.inputs, bits)), 0)]
    if len(logic.inputs) == 1 and ones == [(1,)]:
        return logic.inputs[0]
    if not ones:
        return "1'b0"
    return " | ".join("(" + " & ".join(i if b else f"~{i}" for i, b in zip(logic.inputs, bits)) + ")" for bits in ones)


def blackbox(name: str) -> str:
    """Ports only (signal pins, as in the simulation model), marked (* blackbox *) for synthesis tools."""
    spec = cells.get(name)
    sig = [p for p in spec.pins if p.use == "SIGNAL"]
    L = [f"// {name}: {spec.function}", "(* blackbox *)", f"module {name} ({', '.join(p.name for p in sig)});"]
    L += [f"  {'output' if p.direction == 'OUTPUT' else 'input'} {p.name};" for p in sig]
    return "\n".join(L + ["endmodule", ""])


def write_blackbox(path: Path = VERILOG_BLACKBOX) -> Path:
    text = ["// adept-slice blackbox models for synthesis and netlist tools (Yosys read_verilog, hierarchy -check),",
            "// written by `adept-slice views`; simulation models with functions and delays: adept_slice.v", ""]
    text += [blackbox(n) for n in cells.all_cells()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return path


def module(name: str, jobs: int = 4) -> str:
    spec = cells.get(name)
    sig = [p for p in spec.pins if p.use == "SIGNAL"]
    ports = ", ".join(p.name for p in sig)
    L = [f"// {name}: {spec.function}"]
    logic = spec.logic
    if logic is not None and state_model(logic) is None:
        # no state: the output is a function of the inputs (the matched delays)
        r = characterise(name, "typ", jobs=jobs)
        L.append(f"module {name} ({ports});")
        L += [f"  input {i};" for i in logic.inputs] + [f"  output {o};" for o in logic.outputs]
        L += [f"  assign {logic.output} = {_verilog_fn(logic)};"]
        # further outputs of a stateless cell (seq's SLEEP): functions of the inputs ({q}: the main output)
        L += [f"  assign {a.name} = {a.verilog.format(q=logic.output)};" for a in logic.aux]
        L += _specify(logic, r) + ["endmodule", ""]
    elif logic is not None:
        r = characterise(name, "typ", jobs=jobs)
        udp = f"{name}_udp"
        L += [f"primitive {udp} ({logic.output.lower()}, {', '.join(i.lower() for i in logic.inputs)});",
              f"  output {logic.output.lower()};", f"  reg {logic.output.lower()};",
              f"  input {', '.join(i.lower() for i in logic.inputs)};", "  table"]
        L += [f"    {row}" for row in logic.verilog_table]
        L += ["  endtable", "endprimitive", "",
              f"module {name} ({ports});"]
        L += [f"  input {i};" for i in logic.inputs] + [f"  output {o};" for o in logic.outputs]
        if logic.aux:
            # the state on a wire of its own, so that every output's path delay counts from the inputs
            L += ["  wire iq;", f"  {udp} u0 (iq, {', '.join(logic.inputs)});", f"  assign {logic.output} = iq;"]
            L += [f"  assign {a.name} = {a.verilog.format(q='iq')};" for a in logic.aux]
        else:
            L += [f"  {udp} u0 ({logic.output}, {', '.join(logic.inputs)});"]
        L += _specify(logic, r) + ["endmodule", ""]
    else:
        L.append(f"module {name} ({ports});")
        for p in sig:
            L.append(f"  output {p.name};" if p.direction == "OUTPUT" else f"  input {p.name};")
            if p.name == "HI":
                L.append("  assign HI = 1'b1;")
            if p.name == "LO":
                L.append("  assign LO = 1'b0;")
        if any(p.name == "VDD" for p in spec.pins):
            L.append("  // header switch: power-only behaviour (VDDV = SLEEP ? off : VDD); SLEEP has no logic output")
        L += ["endmodule", ""]
    return "\n".join(L)


def write(jobs: int = 4, path: Path = VERILOG) -> Path:
    """The simulation models (path) and, beside them, the blackbox file."""
    text = ["// adept-slice Verilog models, written by `adept-slice views` (delays: typ Liberty at "
            f"{REF_SLEW} ns input slew, {ref_load():.4f} pF load = 4 kit inverters)", "`timescale 1ns/1ps", ""]
    for n in cells.all_cells():
        text.append(module(n, jobs))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    write_blackbox(path.with_name(VERILOG_BLACKBOX.name))
    return path
