"""The block's timing constraints as an SDC file, written from the specification ([block.sdc] and the reference
load): one file per block and corner, which the STA reads (block/sta.py).

- set_input_transition on every input: the 20-80 % part of the bench bridges' 0-100 % ramp (0.6 of it);
- set_load on every output: the reference load (kit cells' input capacitance from the kit Liberty);
- set_timing_derate -early / -late;
- set_disable_timing: the loop-breaking arcs of the variant;
- set_max_delay on the forward path Rin -> Rout: the latency budget;
- bundling, per stage with logic: set_max_delay from the stage's data inputs to its latches' D at the stage's
  request delay (timed early in a first pass at the same corner) minus the specification's margin. OpenSTA
  reports set_max_delay on a block without clocks; set_data_check needs a clocked related pin.
"""
from __future__ import annotations

from pathlib import Path

from adept_slice import spec

STAGES_WITH_LOGIC = (1, 2)     # the FIFO's increment and XOR mix (block/fifo.py)


def values(data: dict | None = None) -> dict:
    """The SDC's values: the specification's, and the numbers derived from it."""
    from adept_slice.sim.spice import load_pf
    s = spec.value("block.sdc", data)
    return {"input_transition": round(0.6 * s["input_ramp_ns"], 6), "load": round(load_pf(), 6),
            "derate_early": s["derate_early"], "derate_late": s["derate_late"],
            "latency_max": s["latency_max_ns"], "disable": {k: [tuple(a) for a in v] for k, v in s["disable"].items()},
            "bundling_margin": s["bundling_margin_ns"], "bundling": s["bundling"]}


def data_from(k: int) -> str:
    """Where stage k's data starts: the block's D ports for the first stage, the previous stage's latch outputs."""
    return "[get_ports D*]" if k == 1 else f"[get_pins s{k - 1}_lat*/Q]"


def data_to(k: int) -> str:
    return f"[get_pins s{k}_lat*/D]"


def text(top: str, variant: str, corner: str, bundling: dict[int, float] | None = None,
         data: dict | None = None) -> str:
    """The SDC of one block at one corner; `bundling`: stage -> the stage's request delay timed early (ns),
    from which its data budget follows (None: the first pass, without the bundling constraints)."""
    v = values(data)
    if variant not in v["disable"]:
        raise ValueError(f"the specification has no loop-breaking arcs for variant {variant!r}")
    L = [f"# {top} at {corner}: written by adept_slice.block.sdc from spec/targets.toml [block.sdc]",
         f"set_input_transition {v['input_transition']:g} [all_inputs]",
         f"set_load {v['load']:g} [all_outputs]",
         f"set_timing_derate -early {v['derate_early']:g}",
         f"set_timing_derate -late {v['derate_late']:g}"]
    for pat, f, t in v["disable"][variant]:
        L.append(f"set_disable_timing -from {f} -to {t} [get_cells {{{pat}}}]")
    L.append(f"set_max_delay {v['latency_max']:g} -from [get_ports Rin] -to [get_ports Rout]")
    if bundling is not None:
        L.append(f"# bundling: data within the stage's early request delay less {v['bundling_margin']:g} ns "
                 f"({v['bundling']})")
        for k in sorted(bundling):
            budget = bundling[k] - v["bundling_margin"]
            L.append(f"set_max_delay {budget:.4f} -from {data_from(k)} -to {data_to(k)}")
    return "\n".join(L) + "\n"


def write(path: Path, top: str, variant: str, corner: str, bundling: dict[int, float] | None = None) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(top, variant, corner, bundling))
    return path

