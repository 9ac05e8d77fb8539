"""ohc_f in sleep: the footer-gated driver's virtual ground floats up, the output must hold.

The data input A is the output of the footer-gated logic at its worst: a low A is VSSV itself (it rises all
the way with the rail; a kit inverter's output would float once its NMOS is off and the keeper alone would hold
it), a high A comes from a kit inverter on VDD and VSSV (its pull-up is not gated). ohc_f sits on VDD and true VSS; its output drives four kit inverters on a separate always-on source.
Sequence: awake with Z = v; SLEEP rises; VSSV is pulled from 0 V up to VDD (a ramp: the worst case, the gated
block's low outputs go all the way up); 10 µs asleep; VSSV comes back to 0 V; SLEEP falls. Z must stay at v
all along (no excursion past 10 % / 90 % of VDD) and still be v at the end.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from adept_slice.layout.rules import STDCELL, kit_path
from adept_slice.sim.char import cell_pex
from adept_slice.sim.pex import instance
from adept_slice.sim.spice import CORNERS, LIB_CORNERS, header, run

SLEEP_US = 10.0
T_SLEEP = 10.0        # ns: SLEEP rises
T_FLOAT = 20.0        # ns: VSSV starts to rise
RAMP = 100.0          # ns: VSSV ramp up and down
HOLD_CORNERS = {"typ": LIB_CORNERS["typ"], "slow": LIB_CORNERS["slow"], "fast": LIB_CORNERS["fast"],
                "tt125": CORNERS["tt125"]}


@dataclass
class FooterHold:
    corner: str
    value: int
    z_min: float
    z_max: float
    z_end: float
    a_max: float          # V: how far the gated driver's output rose while asleep
    leak_w: float         # VDD power of ohc_f while asleep with VSSV up
    vdd: float

    @property
    def held(self) -> bool:
        return self.z_min > 0.9 * self.vdd if self.value else self.z_max < 0.1 * self.vdd


def hold_deck(pex: Path, corner, v: int, sleep_us: float = SLEEP_US, name: str = "ohc_f", sleep: bool = True) -> str:
    """sleep=False keeps SLEEP low all along (the cell never holds: the bench's own control)."""
    V = corner.vdd
    t_dn = T_FLOAT + RAMP + sleep_us * 1000.0
    t_wake = t_dn + RAMP + 50.0
    t_end = t_wake + 50.0
    x = instance(pex, name, "DUT", {"A": "a", "SLEEP": "sl", "Z": "z", "VDD": "vdd", "VSS": "0", "VSSV": "vssv"})
    loads = "\n".join(f"XL{k} y{k} z vload 0 sg13g2_inv_1" for k in range(4))
    l0, l1 = T_FLOAT + RAMP + 1000.0, t_dn - 10.0
    drv = "XD a 0 vdrv vssv sg13g2_inv_1" if v else "VA a vssv 0"
    ctl = (f"pwl(0 0 {T_SLEEP}n 0 {T_SLEEP + 0.1}n {V} {t_wake - 0.05:.4f}n {V} {t_wake + 0.05:.4f}n 0)"
           if sleep else "0")
    return f"""* {name} holds {v} through {sleep_us} us of a floating VSSV at {corner.name}
{header(corner)}
.include {kit_path(*STDCELL, 'spice', 'sg13g2_stdcell.spice')}
{pex.read_text()}
VVDD vdd 0 {V}
VLOAD vload 0 {V}
VDRV vdrv 0 {V}
VVSSV vssv 0 pwl(0 0 {T_FLOAT}n 0 {T_FLOAT + RAMP}n {V} {t_dn}n {V} {t_dn + RAMP}n 0)
{drv}
VSL sl 0 {ctl}
{x}
{loads}
.control
tran 0.1n {t_end:.4f}n 0 5n
meas tran zmin min v(z) from=2n to={t_end}n
meas tran zmax max v(z) from=2n to={t_end}n
meas tran zend find v(z) at={t_end - 1:.4f}n
meas tran amax max v(a) from=2n to={t_end}n
meas tran il avg i(vvdd) from={l0}n to={l1}n
let p = -il*{V}
echo "RESULT zmin $&zmin"
echo "RESULT zmax $&zmax"
echo "RESULT zend $&zend"
echo "RESULT amax $&amax"
echo "RESULT leak $&p"
.endc
.end
"""


def hold(corner_key: str, v: int, pex: Path | None = None, sleep_us: float = SLEEP_US,
         sleep: bool = True) -> FooterHold:
    c = HOLD_CORNERS[corner_key]
    r = run(hold_deck(pex or cell_pex("ohc_f"), c, v, sleep_us, sleep=sleep), timeout=1200)
    return FooterHold(corner_key, v, r["zmin"], r["zmax"], r["zend"], r["amax"], r["leak"], c.vdd)
