"""Layer 3: the extraction that characterisation, the arc bench, equiv and the reports simulate (Magic, mode `rc`)
holds each capacitance once. Resistance extraction splits a net into resistor nodes; it adds no capacitance. So
for every cell of the library and every port net, the capacitors on the net (its resistor nodes `NET.tK`,
`NET.nK` counted as the net, capacitors between two nodes of one net left out) must add up, within 5 %, to
what Magic's capacitance-and-coupling extraction (mode `cc`) of the same GDS gives (tests/fixtures/cases/
c-coupling-once). The totals are added up here, from the netlist text, not by the code under test.

Magic's own resistance extraction fails that check (its `extresist` adds each coupling a second time to the
substrate): the tests hold the raw netlist to it as well, so the check is seen to catch the fault it is for."""
import re
from pathlib import Path

import pytest

from adept_slice.layout import cells
from adept_slice.layout.build import build
from adept_slice.sim import pex

CASE = Path(__file__).resolve().parent / "fixtures" / "cases" / "c-coupling-once"
LIMIT = 0.05                      # the case's limit: the two totals within 5 %
NAMES = cells.all_cells()
UNIT = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3}


def femtofarads(value: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([afp]?)", value)
    assert m, f"capacitor value {value!r} not understood"
    return float(m.group(1)) * UNIT[m.group(2)]


def port_totals(text: str) -> dict[str, float]:
    """fF on each port net of the netlist's one subckt (the case's way of adding up)."""
    m = re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M | re.I)
    assert m, "no .subckt line"
    ports = m.group(1).split()
    tot = dict.fromkeys(ports, 0.0)
    seen = 0
    for line in text.splitlines():
        if line[:1] not in ("c", "C"):
            continue
        t = line.split()
        assert len(t) == 4, f"capacitor line not understood: {line!r}"
        a, b = (re.sub(r"\.[tn]\d+$", "", n) for n in t[1:3])
        seen += 1
        if a == b:
            continue
        for n in {a, b}:
            if n in tot:
                tot[n] += femtofarads(t[3])
    assert seen, "a netlist without capacitors"
    return tot


def over_limit(rc: dict[str, float], cc: dict[str, float]) -> list[str]:
    assert rc.keys() == cc.keys(), (rc.keys(), cc.keys())
    return [f"{n}: {rc[n]:.3f} fF against {cc[n]:.3f} fF" for n in cc
            if abs(rc[n] - cc[n]) > LIMIT * max(cc[n], 1e-6)]


def extractions(name: str) -> tuple[Path, Path]:
    gds = build(name)[1]
    out = gds.parent / "pex"
    return pex.extract(gds, name, out, mode="rc"), pex.extract(gds, name, out, mode="cc")


def test_case_is_the_one_given():
    text = (CASE / "README.md").read_text()
    assert "adept-slice pex c2 --mode cc" in text and "5 %" in text


@pytest.mark.parametrize("name", NAMES)
def test_each_capacitance_once(name):
    rc, cc = extractions(name)
    bad = over_limit(port_totals(rc.read_text()), port_totals(cc.read_text()))
    assert not bad, f"{name}: rc extraction's port nets differ from the capacitance extraction: {bad}"


def test_magic_resistance_extraction_fails_the_check():
    """The raw netlist of Magic's resistance extraction of c2 (what the project simulated before) counts A, B
    and Z's couplings twice: the check must see it."""
    rc, cc = extractions("c2")
    raw = rc.parent / "magic_rc" / rc.name
    bad = over_limit(port_totals(raw.read_text()), port_totals(cc.read_text()))
    assert {b.split(":")[0] for b in bad} >= {"A", "B", "Z"}, bad


# the reconciliation on small netlists of its own: every branch, and every input it must refuse

CC = """* cc
.subckt t A B VSS
X0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 A B 1f
C1 A VSS 2f
C2 B VSS 3f
.ends
"""
RC = """* rc
.subckt t A B VSS
X0 A.t0 B VSS VSS sg13_lv_nmos w=1u l=0.13u
R0 A A.t0 10
C0 A B 1f
C1 A VSS 2f
C2 A.t0 VSS 2f
C3 B VSS 3f
C4 A.t0 A 0.5f
.ends
"""


def pairs(text: str) -> dict:
    return {k: round(v * 1e15, 9) for k, v in
            pex.capacitance_pairs(text, "t", lambda n: re.sub(r"\.[tn]\d+$", "", n)).items()}


def test_reconcile_scales_each_pair_to_the_capacitance_extraction():
    out = pex.reconcile(RC, CC, "t")
    assert pairs(out) == {("A", "B"): 1.0, ("A", "VSS"): 2.0, ("B", "VSS"): 3.0}
    # A's 4 fF to VSS (2 at A, 2 at A.t0) scaled to 2, spread as it was; the same-net capacitor dropped
    assert "C1 A VSS 1f" in out and "C2 A.t0 VSS 1f" in out and "A.t0 A " not in out
    assert "R0 A A.t0 10" in out and "X0 A.t0 B VSS VSS" in out


def test_reconcile_adds_a_coupling_the_resistance_extraction_lost():
    """Where extresist removed a net's coupling (kept only as substrate capacitance), it comes back between
    the nets' nodes, and the substrate share goes back to the capacitance extraction's."""
    rc = RC.replace("C0 A B 1f\n", "")
    out = pex.reconcile(rc, CC, "t")
    assert pairs(out) == {("A", "B"): 1.0, ("A", "VSS"): 2.0, ("B", "VSS"): 3.0}


def test_reconcile_drops_a_pair_the_capacitance_extraction_has_not():
    out = pex.reconcile(RC.replace("C3 B VSS 3f", "C3 B VSS 3f\nC5 A.t0 B 7f"), CC.replace("C0 A B 1f\n", ""), "t")
    assert ("A", "B") not in pairs(out)


@pytest.mark.parametrize("damage, says", [
    (lambda rc, cc: (rc.replace("R0 A A.t0 10", "R0 A B 10"), cc), "joins nets"),
    (lambda rc, cc: (rc.replace("C2 A.t0 VSS", "C2 Q.t0 VSS"), cc), "belongs to no net"),
    (lambda rc, cc: (rc.replace("C1 A VSS 2f", "C1 A VSS two"), cc), "not understood"),
    (lambda rc, cc: (rc.replace(".subckt t A B VSS", ".subckt t B A VSS"), cc), "other ports"),
    (lambda rc, cc: (rc, cc.replace(".ends", "")), "no .ends"),
    (lambda rc, cc: (rc.replace(".subckt t", ".subckt u"), cc), "subckt(s) named t"),
    (lambda rc, cc: (rc, cc + cc), "subckt(s) named t"),
])
def test_reconcile_refuses_what_it_cannot_read(damage, says):
    rc, cc = damage(RC, CC)
    with pytest.raises(ValueError, match=re.escape(says)):
        pex.reconcile(rc, cc, "t")
