"""The four-stage Muller FIFO case: structural Verilog of its three variants.

Bundled data, four-phase handshake, 8 bits. Per stage k: a latch controller Rout = Ain = C(Rin_k, !Aout)
with reset, LE = !Rout (the data latches are transparent while the stage is empty and close when it takes a
token), 8 data latches, and kit combinational logic in front of the latches of stages 1 and 2 (an 8-bit
increment, an XOR mix) whose delay the request's matched delay dly_k covers.

Variants
- gated: every cell on the virtual rail VDDV. The control state and the data are retained on the always-on
  supply: the C-element is `c2rret` (reset in its core, B = !Aout from a kit inverter), the latches are
  `rlat`. Requests go forward from c2rret's fast core output ZC (into the next stage's matched delay); the
  acknowledges, the latch enables and the primary outputs Ain and Rout come from its held output Z (the
  holding stage on true VDD), and the last stage's rlat drives Q, so the primary outputs are held through a
  sleep without a further ohc. Why not ZC everywhere: on wake-up, with SLEEP_B still low, a retention cell
  lets a rising core output through to its held state; an acknowledge or a latch enable computed from a
  neighbour's core output (on VDDV, recomputing) can be wrong for a moment and let a stage take a token over
  a full neighbour or a latch open on its held datum (the Verilog testbench loses two tokens that way). From
  the held Z they are right from the first moment VDDV is back. The switch column is added by the flow
  (block/pnr.py).
- ungated: the same FIFO from `lctl`, `sg13g2_dlhq_1` and the same logic, all on VDD, no switch.
- kitonly: ungated, the controller from kit gates (nand2 / o21ai / a21oi majority with reset, buffers) and kit
  delay cells for the matched delays.
"""
from __future__ import annotations

from pathlib import Path

WIDTH = 8
STAGES = 4
# matched delay per stage: covers the stage's logic at the slow corner (margin in the block report)
DLY = {1: "dly_4", 2: "dly_2", 3: "dly_1", 4: "dly_1"}
KIT_DLY = {1: ("sg13g2_dlygate4sd3_1",) * 2, 2: ("sg13g2_dlygate4sd3_1",), 3: ("sg13g2_dlygate4sd3_1",),
           4: ("sg13g2_dlygate4sd3_1",)}
VARIANTS = ("gated", "ungated", "kitonly")


def function(word: int) -> int:
    """What the FIFO does to a datum: stage 1 adds one, stage 2 mixes x[i] ^ x[i+3]."""
    x = (word + 1) & 0xFF
    return sum((((x >> i) & 1) ^ ((x >> ((i + 3) % 8)) & 1)) << i for i in range(WIDTH))


class _Netlist:
    def __init__(self):
        self.wires: list[str] = []
        self.insts: list[str] = []

    def wire(self, name: str) -> str:
        self.wires.append(f"  wire {name};")
        return name

    def inst(self, cell: str, name: str, **pins: str) -> None:
        self.insts.append(f"  {cell} {name} ({', '.join(f'.{p}({n})' for p, n in pins.items())});")


def _logic(v: _Netlist, stage: int, x: list[str]) -> list[str]:
    """Kit logic in front of the stage's latches; returns the latch inputs."""
    if stage == 1:                                       # increment
        y = [v.wire(f"s1_d{i}") for i in range(WIDTH)]
        v.inst("sg13g2_inv_1", "s1_inc_inv0", A=x[0], Y=y[0])
        c = x[0]
        for i in range(1, WIDTH):
            v.inst("sg13g2_xor2_1", f"s1_inc_x{i}", A=x[i], B=c, X=y[i])
            if i < WIDTH - 1:
                cn = v.wire(f"s1_c{i + 1}")
                v.inst("sg13g2_and2_1", f"s1_inc_a{i}", A=x[i], B=c, X=cn)
                c = cn
        return y
    if stage == 2:                                       # XOR mix
        y = [v.wire(f"s2_d{i}") for i in range(WIDTH)]
        for i in range(WIDTH):
            v.inst("sg13g2_xor2_1", f"s2_mix_x{i}", A=x[i], B=x[(i + 3) % WIDTH], X=y[i])
        return y
    return x


def _kit_controller(v: _Netlist, s: int, rin: str, aout: str, rst: str, z: str, ain: str, le: str) -> None:
    """Rout = C(Rin, !Aout) with reset from kit gates: z = !(nand(Rin, !Aout)·o21ai(Rin, !Aout, z) + rst)."""
    p = f"s{s}_ctl"
    aob, n, t, zi = (v.wire(f"{p}_{w}") for w in ("aoutb", "n", "t", "z"))
    v.inst("sg13g2_inv_1", f"{p}_inv_aout", A=aout, Y=aob)
    v.inst("sg13g2_nand2_1", f"{p}_nand", A=rin, B=aob, Y=n)
    v.inst("sg13g2_o21ai_1", f"{p}_o21ai", A1=rin, A2=aob, B1=zi, Y=t)
    v.inst("sg13g2_a21oi_1", f"{p}_a21oi", A1=n, A2=t, B1=rst, Y=zi)
    v.inst("sg13g2_buf_1", f"{p}_buf_rout", A=zi, X=z)
    if ain != z:
        v.inst("sg13g2_buf_1", f"{p}_buf_ain", A=zi, X=ain)
    v.inst("sg13g2_inv_1", f"{p}_inv_le", A=zi, Y=le)


def netlist(variant: str) -> tuple[str, str]:
    """(top module name, Verilog text) of one variant, without the switch column."""
    if variant not in VARIANTS:
        raise ValueError(f"unknown FIFO variant {variant!r} (one of {', '.join(VARIANTS)})")
    gated, kit = variant == "gated", variant == "kitonly"
    v = _Netlist()
    top = f"fifo4_{variant}"
    ports = ["Rin", "Ain", "Rout", "Aout", "D", "Q", "RESET_B"] + (["SLEEP", "SLEEP_B"] if gated else [])
    decl = ["  input Rin, Aout, RESET_B;", "  output Ain, Rout;", f"  input [{WIDTH - 1}:0] D;",
            f"  output [{WIDTH - 1}:0] Q;"] + (["  input SLEEP, SLEEP_B;"] if gated else [])
    rst = None
    if kit:
        rst = v.wire("rst")
        v.inst("sg13g2_inv_1", "rst_inv", A="RESET_B", Y=rst)
    # rq[k]: stage k's request out (stage k+1's Rin); ak[k]: stage k's acknowledge out (stage k-1's Aout).
    # One net where the controller has one output (kit gates): stage 1's is the port Ain, stage 4's Rout.
    # c2rret: requests from the fast core output ZC; acknowledges, latch enables and the ports from the held Z
    if gated:
        rq = {k: f"r{k}" for k in range(1, STAGES + 1)}
        ak = {k: {1: "Ain", STAGES: "Rout"}.get(k, f"z{k}") for k in range(1, STAGES + 1)}
    else:
        rq = {k: "Rout" if k == STAGES else ("Ain" if k == 1 and kit else f"r{k}") for k in range(1, STAGES + 1)}
        ak = {k: "Ain" if k == 1 else (rq[k] if kit else f"a{k}") for k in range(1, STAGES + 1)}
    for n in sorted(set(rq.values()) | set(ak.values())):
        if n not in ("Ain", "Rout"):
            v.wire(n)
    x = [f"D[{i}]" for i in range(WIDTH)]
    rin = "Rin"
    for s in range(1, STAGES + 1):
        y = _logic(v, s, x)
        rd = v.wire(f"s{s}_rd")
        if kit:
            a = rin
            for k, c in enumerate(KIT_DLY[s]):
                o = rd if k == len(KIT_DLY[s]) - 1 else v.wire(f"s{s}_dl{k}")
                v.inst(c, f"s{s}_dly{k}", A=a, X=o)
                a = o
        else:
            v.inst(DLY[s], f"s{s}_dly", A=rin, Z=rd)
        le = v.wire(f"s{s}_le")
        aout = "Aout" if s == STAGES else ak[s + 1]
        if kit:
            _kit_controller(v, s, rd, aout, rst, rq[s], ak[s], le)
        elif gated:
            cb = v.wire(f"s{s}_cb")
            v.inst("sg13g2_inv_1", f"s{s}_inv_aout", A=aout, Y=cb)
            v.inst("c2rret", f"s{s}_ctl", A=rd, B=cb, RESET_B="RESET_B", SLEEP_B="SLEEP_B", Z=ak[s], ZC=rq[s])
            v.inst("sg13g2_inv_1", f"s{s}_inv_le", A=ak[s], Y=le)
        else:
            v.inst("lctl", f"s{s}_ctl", Rin=rd, Aout=aout, RESET_B="RESET_B", Rout=rq[s], Ain=ak[s], LE=le)
        q = [f"Q[{i}]" if s == STAGES else v.wire(f"s{s}_q{i}") for i in range(WIDTH)]
        for i in range(WIDTH):
            if gated:
                v.inst("rlat", f"s{s}_lat{i}", D=y[i], GATE=le, SLEEP_B="SLEEP_B", Q=q[i])
            else:
                v.inst("sg13g2_dlhq_1", f"s{s}_lat{i}", D=y[i], GATE=le, Q=q[i])
        x, rin = q, rq[s]
    body = [f"// {top}: written by adept_slice.block.fifo", f"module {top} ({', '.join(ports)});"] + decl
    body += v.wires + v.insts + ["endmodule", ""]
    return top, "\n".join(body)


def write_case(out: Path) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for var in VARIANTS:
        top, text = netlist(var)
        p = out / f"{top}.v"
        p.write_text(text)
        paths.append(p)
    return paths


if __name__ == "__main__":
    import sys
    for p in write_case(Path(sys.argv[1] if len(sys.argv) > 1 else "tests/cases/fifo4")):
        print(p)
