"""Power-gating interface cells in sleep: extracted benches for holding (ohc), retention (c2ret), and the
report reports/pg_cells.md.

Sleep bench: the cell's data input comes from a kit inverter on VDDV (the gated block); the cell's own
supply is the always-on VDD; its output drives four kit inverters on a separate always-on source. The
sequence: awake with the output at v; the control goes to sleep; VDDV collapses to 0 V (a ramp, the worst
case: the gated block's outputs fall to 0); 10 µs asleep; VDDV comes back, the data input is restored, the
control wakes. The output must stay at v all along (no excursion past 10 % / 90 % of VDD).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import cells
from .build import build, cell_dir
from .char import cell_pex
from .pex import extract, instance
from .rules import kit_path
from .spice import CORNERS, LIB_CORNERS, header, run

STDCELL = ("libs.ref", "sg13g2_stdcell")
SLEEP_US = 10.0          # µs asleep
T_SLEEP = 10.0           # ns: control goes to sleep
T_COLLAPSE = 20.0        # ns: VDDV starts to fall
RAMP = 100.0             # ns: VDDV ramp down and up
HOLD_CORNERS = {"typ": LIB_CORNERS["typ"], "slow": LIB_CORNERS["slow"], "fast": LIB_CORNERS["fast"],
                "tt125": CORNERS["tt125"]}


@dataclass
class Hold:
    cell: str
    corner: str
    value: int
    z_min: float          # V, over the whole run after the start
    z_max: float
    z_end: float
    leak_w: float         # always-on supply power while asleep with VDDV collapsed
    wake_ns: float | None  # control wakes -> data-path ready (c2ret: first input change propagates)
    vdd: float

    @property
    def held(self) -> bool:
        return self.z_min > 0.9 * self.vdd if self.value else self.z_max < 0.1 * self.vdd


def _times(sleep_us: float):
    t_up = T_COLLAPSE + RAMP + sleep_us * 1000.0        # VDDV starts to come back
    t_wake = t_up + RAMP + 50.0                          # control wakes
    return t_up, t_wake, t_wake + 50.0


def _inputs(name: str, v: int) -> dict[str, tuple[str, str]]:
    """Per data input: (driver input node level, output node) for a kit inverter on VDDV."""
    if name == "ohc":
        return {"A": v}
    if name == "c2ret":
        return {"A": v, "B": v}
    raise ValueError(f"{name} has no sleep bench")


def hold_deck(name: str, pex: Path, corner, v: int, sleep_us: float = SLEEP_US) -> str:
    V = corner.vdd
    t_up, t_wake, t_end = _times(sleep_us)
    ins = _inputs(name, v)
    nets = {"Z": "z", "VDD": "vdd", "VDDV": "vddv", "VSS": "0", "SLEEP_B": "sb"}
    drivers = []
    for pin, val in ins.items():
        n = pin.lower()
        nets[pin] = n
        drivers.append(f"V{n}in {n}in 0 {V * (1 - val)}\nXD{n} {n} {n}in vddv 0 sg13g2_inv_1")
    loads = "\n".join(f"XL{k} y{k} z vload 0 sg13g2_inv_1" for k in range(4))
    sleep0, sleep1 = T_COLLAPSE + RAMP + 1000.0, t_up - 10.0
    return f"""* {name} holds {v} through {sleep_us} us of sleep at {corner.name}
{header(corner)}
.include {kit_path(*STDCELL, 'spice', 'sg13g2_stdcell.spice')}
{pex.read_text()}
VVDD vdd 0 {V}
VLOAD vload 0 {V}
VVDDV vddv 0 pwl(0 {V} {T_COLLAPSE}n {V} {T_COLLAPSE + RAMP}n 0 {t_up}n 0 {t_up + RAMP}n {V})
VSB sb 0 pwl(0 {V} {T_SLEEP}n {V} {T_SLEEP + 0.1}n 0 {t_wake}n 0 {t_wake + 0.1}n {V})
{chr(10).join(drivers)}
{instance(pex, name, 'DUT', nets)}
{loads}
.control
tran 0.1n {t_end}n 0 5n
meas tran zmin min v(z) from=2n to={t_end}n
meas tran zmax max v(z) from=2n to={t_end}n
meas tran zend find v(z) at={t_end}n
meas tran il avg i(vvdd) from={sleep0}n to={sleep1}n
let p = -il*{V}
echo "RESULT zmin $&zmin"
echo "RESULT zmax $&zmax"
echo "RESULT zend $&zend"
echo "RESULT leak $&p"
.endc
.end
"""


def hold(name: str, corner_key: str, v: int, pex: Path | None = None, sleep_us: float = SLEEP_US) -> Hold:
    c = HOLD_CORNERS[corner_key]
    r = run(hold_deck(name, pex or cell_pex(name), c, v, sleep_us), timeout=1200)
    return Hold(name, corner_key, v, r["zmin"], r["zmax"], r["zend"], r["leak"], None, c.vdd)


def variant_pex(name: str, tag: str, **overrides) -> Path:
    """An extracted netlist of a generator variant (a fault), kept apart from the cell's own."""
    d, gds = build(name, **overrides)
    return extract(gds, name, cell_dir(name) / f"pex_{tag}", mode="rc")


FO4 = 4                  # kit inverters on the output in the delay benches
REF_SLEW = 0.0966        # ns 20-80 % at the input


def _ramp(v0: float, v1: float, t: float) -> str:
    return f"pwl(0 {v0} {t}n {v0} {t + REF_SLEW / 0.6:.4f}n {v1})"


def _delay_deck(subckt: str, top: str, ports: dict, corner, edge: str, load: str) -> str:
    V = corner.vdd
    a0, a1 = (0, V) if edge == "rise" else (V, 0)
    x = f"XDUT {' '.join(ports.values())} {top}" if isinstance(ports, dict) else ports
    return f"""* {top} A {edge} at {corner.name}
{header(corner)}
.include {kit_path(*STDCELL, 'spice', 'sg13g2_stdcell.spice')}
{subckt}
VVDD vdd 0 {V}
VLOAD vload 0 {V}
VA a 0 {_ramp(a0, a1, 2.0)}
VSB sb 0 {V}
{x}
{load}
.control
tran 2p 12n 0 10p
meas tran d trig v(a) val={V / 2} td=1.9n {edge}=1 targ v(z) val={V / 2} td=1.9n {edge}=1
meas tran t1 when v(z)={0.2 * V} td=1.9n {edge}=1
meas tran t2 when v(z)={0.8 * V} td=1.9n {edge}=1
let tr = abs(t2 - t1)
echo "RESULT d $&d"
echo "RESULT t $&tr"
.endc
.end
"""


def kit_inverters() -> str:
    return "\n".join(f"XL{k} y{k} z vload 0 sg13g2_inv_1" for k in range(FO4))


def ohc_delays(corner_key: str = "typ") -> dict:
    """A -> Z (awake) with four kit inverters on Z, extracted ohc: delay and 20-80 % transition, ns."""
    c = HOLD_CORNERS[corner_key]
    pex = cell_pex("ohc")
    x = instance(pex, "ohc", "DUT", {"A": "a", "SLEEP_B": "sb", "Z": "z", "VDD": "vdd", "VDDV": "vdd", "VSS": "0"})
    out = {}
    for edge in ("rise", "fall"):
        r = run(_delay_deck(pex.read_text(), "ohc", x, c, edge, kit_inverters()))
        out[edge] = (r["d"] * 1e9, r["t"] * 1e9)
    return out


def _holding_schematic(buffered: bool, cdl: str) -> str:
    """The ohc schematic (the cell's CDL) with the output taken at the holding node H (buffered=False:
    I2 left out, Z is H) — the seeds' circuit as drawn, for the output-stage comparison."""
    body = cdl.replace(".SUBCKT ohc", ".SUBCKT ohcx")
    lines = []
    for l in body.splitlines():
        if l.upper().startswith("M"):
            f = l.split()
            if not buffered:
                if f[0] in ("MP2", "MN2"):
                    continue
                f = [("Z" if n == "H" else n) for n in f]
            l = "X" + " ".join(f)
        lines.append(l)
    return "\n".join(lines)


def output_stage_check(corner_key: str = "typ") -> list[dict]:
    """Schematic runs: the holding node as the output (seeds) against the buffered output, each driving four
    kit inverters and driving the Liberty-equivalent capacitance (4 x the kit inverter's pin capacitance).
    The NLDM model is only as good as the agreement of the two."""
    from .equiv import load_pf
    c = HOLD_CORNERS[corner_key]
    cdl = cells.get("ohc").cdl.read_text()
    rows = []
    for buffered in (False, True):
        sub = _holding_schematic(buffered, cdl)
        x = "XDUT a sb z vdd vdd 0 ohcx"
        res = {}
        for tag, load in (("inv", kit_inverters()), ("cap", f"CL z 0 {load_pf() * 1e3:.4f}f")):
            for edge in ("rise", "fall"):
                r = run(_delay_deck(sub, "ohcx", x, c, edge, load))
                res[(tag, edge)] = (r["d"] * 1e9, r["t"] * 1e9)
        rows.append({"output": "Z buffered (I2)" if buffered else "holding node H (no I2)", "res": res})
    return rows


def sum_wl(name: str) -> float:
    """ΣW·L over the cell's devices (µm²), from its CDL."""
    import re
    tot = 0.0
    for l in cells.get(name).cdl.read_text().splitlines():
        m = re.search(r"\bw=([\d.]+)u\b.*\bl=([\d.]+)u", l, re.I)
        if l[:1].upper() == "M" and m:
            tot += float(m.group(1)) * float(m.group(2))
    return tot
