"""Verilog testbench of a FIFO variant (Icarus, our models and the kit's).

The producer pushes words until the FIFO stops acknowledging (full, the consumer stalled); a gated FIFO then
goes to sleep with those tokens inside: SLEEP_B low, SLEEP high, and the virtual rail collapses, modelled by
forcing the output of every cell that runs on VDDV alone to 0 (a collapsed rail discharges them; the
retention cells' outputs come from their VDD stages and are left alone) and by taking the state of every
state-holding cell on VDDV alone to X. After the wake-up (SLEEP low, the
forces released, SLEEP_B high) the consumer drains the FIFO, and then producer and consumer stream further
words. Every word read must be function(word pushed), in order, none lost or doubled."""
from __future__ import annotations

import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from adept_slice.block.fifo import WIDTH, function
from adept_slice.layout.rules import STDCELL, kit_path
from adept_slice.paths import VERILOG

RETAINED = {"c2ret": "Z", "c2rret": "Z", "rlat": "Q", "ohc": "Z"}   # outputs from a stage on true VDD
STREAM = 24


@dataclass
class TbResult:
    ok: bool
    pushed_before_sleep: int
    read: list[int]
    expected: list[int]
    log: str


KIT_STATE = re.compile(r"^sg13g2_(dl|df|sdf|slgcp|sighold)")     # kit cells that hold state
KIT_LATCH = re.compile(r"^sg13g2_dlhq_")                         # ... of which we model the collapse
OUR_STATE = ("c2", "c3", "c2r", "acel", "lctl", "mutex2")      # ours that hold state on VDDV alone


def _state_cells(netlist: str) -> list[str]:
    """Instances that hold state on VDDV alone: a collapse loses it. The kit latch's state is taken to X by
    opening it on an X datum (its internal delayed_GATE / delayed_D nets, forced and released); a netlist
    with other state cells on VDDV is refused (no collapse model)."""
    cells = re.findall(r"^\s*(\w+)\s+(\w+)\s*\(", netlist, re.M)
    other = [i for c, i in cells if c in OUR_STATE or (KIT_STATE.match(c) and not KIT_LATCH.match(c))]
    if other:
        raise ValueError(f"state on VDDV in cells without a collapse model: {', '.join(other[:5])}")
    return [i for c, i in cells if KIT_LATCH.match(c)]


def _outputs(netlist: str) -> list[tuple[str, str]]:
    """(instance, output pin) of every cell output on VDDV only (a retention cell's core output too)."""
    out = []
    for cell, inst, pins in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$", netlist, re.M):
        if cell in ("module", "input", "output", "wire"):
            continue
        for pin in re.findall(r"\.(\w+)\(", pins):
            if pin in ("X", "Y", "Z", "ZC", "Q", "LE", "Rout", "Ain", "G1", "G2") and RETAINED.get(cell) != pin:
                out.append((inst, pin))
    return out


def testbench(top: str, netlist: str, words: list[int], sleep: bool) -> str:
    forces = _outputs(netlist) if sleep else []
    lost = _state_cells(netlist) if sleep else []
    L = ["`timescale 1ns/1ps", "module tb;", "  reg Rin = 0, Aout = 0, RESET_B = 0;", f"  reg [{WIDTH - 1}:0] D = 0;",
         "  wire Ain, Rout;", f"  wire [{WIDTH - 1}:0] Q;"]
    if sleep:
        L += ["  reg SLEEP = 0, SLEEP_B = 1;",
              f"  {top} dut (.Rin(Rin), .Ain(Ain), .Rout(Rout), .Aout(Aout), .D(D), .Q(Q), .RESET_B(RESET_B), "
              ".SLEEP(SLEEP), .SLEEP_B(SLEEP_B));"]
    else:
        L.append(f"  {top} dut (.Rin(Rin), .Ain(Ain), .Rout(Rout), .Aout(Aout), .D(D), .Q(Q), .RESET_B(RESET_B));")
    L += [f"  reg [{WIDTH - 1}:0] w [0:{len(words) - 1}];", "  integer k, n_in, got;", "  reg acked, drain = 0;",
          "  initial begin"]
    L += [f"    w[{i}] = {WIDTH}'h{x:02x};" for i, x in enumerate(words)]
    L += ["    n_in = 0;", "    #5 RESET_B = 1; #5;",
          # push until the FIFO is full: a request that is not acknowledged within 50 ns stays pending
          "    acked = 1;",
          "    while (acked && n_in < 8) begin",
          "      D = w[n_in]; #1 Rin = 1;",
          "      fork begin wait (Ain); acked = 1; end begin #50; acked = 0; end join_any disable fork;",
          "      if (acked) begin #1 Rin = 0; wait (!Ain); #1 n_in = n_in + 1; end",
          "    end",
          "    $display(\"FULL %0d\", n_in);"]
    if sleep:
        L += ["    SLEEP_B = 0; #5 SLEEP = 1; #1;"]
        L += [f"    force dut.{i}.{p} = 1'b0;" for i, p in forces]
        # state held on VDDV alone is lost: the latch opened on an X datum
        L += [f"    force dut.{i}.delayed_GATE = 1'b1; force dut.{i}.delayed_D = 1'bx;" for i in lost]
        L += ["    #1;"] + [f"    release dut.{i}.delayed_GATE; release dut.{i}.delayed_D;" for i in lost]
        L += ["    #1000;", "    SLEEP = 0; #1;"]
        L += [f"    release dut.{i}.{p};" for i, p in forces]
        L += ["    #20 SLEEP_B = 1; #5;", "    $display(\"AWAKE\");"]
    L += ["    drain = 1;"]
    L += [  # the pending request (if any) and the rest of the words, while the consumer drains
          "    if (!acked) begin wait (Ain); #1 Rin = 0; wait (!Ain); #1 n_in = n_in + 1; end",
          f"    for (k = n_in; k < {len(words)}; k = k + 1) begin",
          "      D = w[k]; #1 Rin = 1; wait (Ain); #1 Rin = 0; wait (!Ain); #1;",
          "    end",
          "  end",
          "  initial begin got = 0; wait (drain);",
          f"    while (got < {len(words)}) begin",
          "      wait (Rout); #0.5 $display(\"READ %0d %02h\", got, Q); got = got + 1;",
          "      Aout = 1; wait (!Rout); #0.5 Aout = 0;",
          "    end",
          "    $display(\"DONE\"); $finish;",
          "  end",
          "  initial begin #20000 $display(\"TIMEOUT\"); $finish; end",
          "endmodule", ""]
    return "\n".join(L)


def run(top: str, netlist_path: Path, sleep: bool, words: list[int] | None = None, work: Path | None = None
        ) -> TbResult:
    from adept_slice.block.measure import lfsr
    words = words or lfsr(STREAM, seed=0x5A)
    netlist = netlist_path.read_text()
    tb = testbench(top, netlist, words, sleep)
    std = kit_path(*STDCELL, "verilog")
    with tempfile.TemporaryDirectory() as tmp:
        w = Path(work or tmp)
        w.mkdir(parents=True, exist_ok=True)
        (w / "tb.v").write_text(tb)
        c = subprocess.run(["iverilog", "-g2012", "-o", str(w / "sim"), str(VERILOG), str(std / "sg13g2_stdcell.v"),
                            str(std / "sg13g2_udp.v"), str(netlist_path), str(w / "tb.v")],
                           capture_output=True, text=True)
        if c.returncode:
            raise RuntimeError(f"iverilog: {c.stderr[-2000:]}")
        r = subprocess.run(["vvp", "-n", str(w / "sim")], capture_output=True, text=True, timeout=300)
    log = r.stdout + r.stderr
    read = [int(m, 16) if "x" not in m.lower() else -1 for m in re.findall(r"^READ \d+ (\S+)", log, re.M)]
    full = re.search(r"^FULL (\d+)", log, re.M)
    expected = [function(x) for x in words]
    ok = read == expected and "DONE" in log and (not sleep or "AWAKE" in log)
    return TbResult(ok, int(full.group(1)) if full else -1, read, expected, log)
