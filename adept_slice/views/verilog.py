"""Verilog models: one module per cell, functional model (UDP for state-holding cells) plus a specify block
whose path delays come from the typ Liberty (our characterisation) at a reference slew and load."""
from __future__ import annotations

from pathlib import Path

from adept_slice.layout import cells
from adept_slice.paths import VERILOG
from adept_slice.sim.char import LOADS, SLEWS, characterise
from adept_slice.views.liberty import arc_groups
REF_SLEW = 0.0966     # ns


def ref_load() -> float:
    from adept_slice.sim.spice import load_pf
    return load_pf()


def interp(table, slew: float, load: float) -> float:
    """Bilinear interpolation in a 7x7 table on (SLEWS, LOADS)."""
    def bracket(axis, v):
        for i in range(len(axis) - 1):
            if v <= axis[i + 1]:
                return i
        return len(axis) - 2
    i, j = bracket(SLEWS, slew), bracket(LOADS, load)
    ts = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    tl = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    a, b = table[i][j], table[i][j + 1]
    c, d = table[i + 1][j], table[i + 1][j + 1]
    return (1 - ts) * ((1 - tl) * a + tl * b) + ts * ((1 - tl) * c + tl * d)


def module(name: str, jobs: int = 4) -> str:
    spec = cells.get(name)
    sig = [p for p in spec.pins if p.use == "SIGNAL"]
    ports = ", ".join(p.name for p in sig)
    L = [f"// {name}: {spec.function}"]
    logic = spec.logic
    if logic is not None:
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
        L.append("  specify")
        for out, p in ((o, p) for o in logic.outputs for p in logic.inputs):
            mine = [a for a in r.arcs if a.get("out", logic.output) == out]
            for cond, group in arc_groups(mine, p, and_op=" && "):
                arcs = {a["out_edge"]: a for a in group}
                # an input that can move the output one way only (acel's M) gets that delay for both edges
                d = {e: interp(a["delay"], REF_SLEW, ref_load()) for e, a in arcs.items()}
                rise, fall = d.get("rise", d.get("fall")), d.get("fall", d.get("rise"))
                pol = "+" if group[0]["sense"] == "positive_unate" else "-"
                guard = f"if ({cond}) " if cond else ""
                L.append(f"    {guard}({p} {pol}=> {out}) = ({rise:.4f}, {fall:.4f});")
        L += ["  endspecify", "endmodule", ""]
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


def write(jobs: int = 4) -> Path:
    text = ["// adept-slice Verilog models, written by `adept-slice views` (delays: typ Liberty at "
            f"{REF_SLEW} ns input slew, {ref_load():.4f} pF load = 4 kit inverters)", "`timescale 1ns/1ps", ""]
    for n in cells.all_cells():
        text.append(module(n, jobs))
    VERILOG.parent.mkdir(exist_ok=True)
    VERILOG.write_text("\n".join(text))
    return VERILOG
