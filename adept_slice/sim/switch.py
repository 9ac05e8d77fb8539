"""Extracted header slice on the bench: on-resistance, off leakage and SLEEP gate charge at one corner."""
from __future__ import annotations

from pathlib import Path

from adept_slice.layout.build import build, cell_dir
from adept_slice.sim.pex import extract, instance
from adept_slice.sim.spice import CORNERS, header, run

DROP = 0.05   # V across the switch for Ron


def _deck_dc(pex: Path, top: str, corner, body_on_vddv: bool) -> str:
    net = pex.read_text()
    if body_on_vddv:
        # the first header type of section 2.2.2 of "Physical Design Methodology of Power Gating Circuits for
        # Standard-Cell-Based Design": the switch NWell on VDDV (bulk terminal of every device rewired)
        lines = []
        for line in net.splitlines():
            tok = line.split()
            if tok and tok[0].upper().startswith("X") and len(tok) > 5 and tok[5].endswith("pmos"):
                tok[4] = "VDDV"
                line = " ".join(tok)
            lines.append(line)
        net = "\n".join(lines)
    x = instance(pex, top, "SW", {"VDD": "vdd", "VDDV": "vddv", "SLEEP": "sleep", "VSS": "0"})
    v = corner.vdd
    return f"""* switch DC: Ron and leakage
{header(corner)}
{net}
VVDD vdd 0 {v}
VSL sleep 0 0
VVV vddv 0 {v - DROP}
{x}
.control
op
let ron = {DROP}/i(vvv)
echo "RESULT ron $&ron"
alter vsl dc = {v}
alter vvv dc = 0
op
let ioff0 = -i(vvdd)
echo "RESULT ioff_vddv0 $&ioff0"
alter vvv dc = {v}
op
let ioff1 = -i(vvdd)
echo "RESULT ioff_vddv1 $&ioff1"
.endc
.end
"""


def _deck_cap(pex: Path, top: str, corner) -> str:
    x = instance(pex, top, "SW", {"VDD": "vdd", "VDDV": "vddv", "SLEEP": "sleep", "VSS": "0"})
    v = corner.vdd
    return f"""* switch: SLEEP charge for a 0 -> VDD step (VDDV held at VDD)
{header(corner)}
{pex.read_text()}
VVDD vdd 0 {v}
VVV vddv 0 {v}
VSL sleep 0 pulse(0 {v} 1n 100p 100p 10n 40n)
{x}
.control
tran 5p 8n
meas tran q integ i(vsl) from=0.5n to=7n
let cg = -q/{v}
echo "RESULT cg $&cg"
.endc
.end
"""


def measure(pex: Path, top: str, corner: str, body_on_vddv: bool = False, cap: bool = True) -> dict:
    return measure_corner(pex, top, CORNERS[corner], body_on_vddv, cap)


def measure_corner(pex: Path, top: str, c, body_on_vddv: bool = False, cap: bool = True) -> dict:
    res = run(_deck_dc(pex, top, c, body_on_vddv))
    if cap:
        res.update(run(_deck_cap(pex, top, c)))
    res["vdd"] = c.vdd
    return res


def slice_pex(name: str, **overrides) -> tuple[Path, str, float]:
    d, gds = build(name, **overrides)
    out = cell_dir(name) / ("pex" if not overrides else f"pex_{gds.stem}")
    return extract(gds, d.name, out, mode="rc"), d.name, d.width * d.height / 1e6


# -- footer slices: the same bench on the ground side ------------------------------------------------------
FOOTER_NETS = {"VDD": "vdd", "VSSV": "vssv", "SLEEP_B": "slb", "VSS": "vss"}


def _footer_deck_dc(pex: Path, top: str, corner) -> str:
    x = instance(pex, top, "SW", FOOTER_NETS)
    v = corner.vdd
    return f"""* footer DC: Ron and leakage
{header(corner)}
{pex.read_text()}
VVDD vdd 0 {v}
VVSS vss 0 0
VSL slb 0 {v}
VVV vssv 0 {DROP}
{x}
.control
op
let ron = {DROP}/(-i(vvv))
echo "RESULT ron $&ron"
alter vsl dc = 0
alter vvv dc = {v}
op
let ioff1 = -i(vvv)
echo "RESULT ioff_vssv1 $&ioff1"
alter vvv dc = 0
op
let ioff0 = i(vvss)
echo "RESULT ioff_vssv0 $&ioff0"
.endc
.end
"""


def _footer_deck_cap(pex: Path, top: str, corner) -> str:
    x = instance(pex, top, "SW", FOOTER_NETS)
    v = corner.vdd
    return f"""* footer: SLEEP_B charge for a 0 -> VDD step (VSSV held at 0)
{header(corner)}
{pex.read_text()}
VVDD vdd 0 {v}
VVSS vss 0 0
VVV vssv 0 0
VSL slb 0 pulse(0 {v} 1n 100p 100p 10n 40n)
{x}
.control
tran 5p 8n
meas tran q integ i(vsl) from=0.5n to=7n
let cg = -q/{v}
echo "RESULT cg $&cg"
.endc
.end
"""


def measure_footer(pex: Path, top: str, corner: str, cap: bool = True) -> dict:
    """Footer slice at a corner: ron (VSSV→VSS at a 50 mV drop, SLEEP_B high), ioff_vssv1 (current into VSSV
    with SLEEP_B low and VSSV at VDD: the gated logic collapsed), ioff_vssv0 (VSSV at 0), cg (SLEEP_B)."""
    return measure_footer_corner(pex, top, CORNERS[corner], cap)


def measure_footer_corner(pex: Path, top: str, c, cap: bool = True) -> dict:
    res = run(_footer_deck_dc(pex, top, c))
    if cap:
        res.update(run(_footer_deck_cap(pex, top, c)))
    res["vdd"] = c.vdd
    return res
