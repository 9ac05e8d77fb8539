"""Layer 6: the state in which each input's capacitance is measured (tests/fixtures/cases/c-mutex2-inputs-alike).

Check 1: for every cell and input, raising the input in the chosen state moves no output of the cell (the main
output and every aux output, from the cell's next-state and output functions, worked out here), or the cell
names the input in `cap_switching` and no state exists that would do.
Check 2: mutex2 is drawn symmetric (F1, NAND1 | NAND2, F2 mirror images, same devices): its R1 and R2
`capacitance` agree within 5 % in each of the six committed Liberty files."""
import itertools
from pathlib import Path

import pytest

from adept_slice.layout import cells
from adept_slice.layout.cells.timing import Logic
from adept_slice.sim.spice import KIT_CORNERS
from adept_slice.views.committed import parse_liberty
from adept_slice.views.liberty import lib_path

CASE = Path(__file__).resolve().parent / "fixtures" / "cases" / "c-mutex2-inputs-alike"
LOGIC = {n: cells.get(n).logic for n in cells.all_cells() if cells.get(n).logic is not None}
PINS = [(n, p) for n, lg in LOGIC.items() for p in lg.inputs]
SYMMETRIC = 0.05                # the case's limit for mirror-image inputs


def outputs_after(lg: Logic, v: dict, z: int) -> dict:
    """Every output's value in (v, z): the main output is the state, each aux its own function."""
    return {lg.output: z, **{a.name: a.fn(v, z) for a in lg.aux}}


def moves(lg: Logic, pin: str, v: dict, z: int) -> list[str]:
    assert lg.nxt(v, z) == z, f"({v}, {z}) is not a stable state"
    after = dict(v, **{pin: 1})
    before, then = outputs_after(lg, v, z), outputs_after(lg, after, lg.nxt(after, z))
    return [o for o in before if before[o] != then[o]]


def some_state_holds(lg: Logic, pin: str) -> bool:
    for bits in itertools.product((0, 1), repeat=len(lg.inputs)):
        v = dict(zip(lg.inputs, bits))
        for z in (0, 1):
            if v[pin] == 0 and lg.nxt(v, z) == z and not moves(lg, pin, v, z):
                return True
    return False


def state_findings(lg: Logic, name: str) -> list[str]:
    bad = []
    for pin in lg.inputs:
        v, z, said = lg.cap_state(pin)
        moved = moves(lg, pin, v, z)
        if v[pin] != 0:
            bad.append(f"{name} {pin}: measured from a state where it is already high")
        elif moved and pin not in lg.cap_switching:
            bad.append(f"{name} {pin}: raising it in {v}, state {z}, moves {moved}")
        elif moved and some_state_holds(lg, pin):
            bad.append(f"{name} {pin}: named as measured while switching, yet a state holds every output")
        elif list(said) != moved:
            bad.append(f"{name} {pin}: cap_state says {said} move, {moved} do")
    return bad


@pytest.mark.parametrize("name", sorted(LOGIC))
def test_capacitance_state_moves_no_output(name):
    assert not state_findings(LOGIC[name], name)


def test_mutex2_r2_no_longer_measured_while_g2_rises():
    v, z, moved = LOGIC["mutex2"].cap_state("R2")
    assert (v, z, moved) == ({"R1": 1, "R2": 0}, 1, ())


def test_check_sees_a_state_that_moves_an_aux_output():
    """The state the characterisation used before (R1 = R2 = 0 for R2, where G2 rises) is a finding."""
    lg = LOGIC["mutex2"]

    class OldChoice(Logic):
        def cap_state(self, pin):
            return ({"R1": 0, "R2": 0}, 0, ()) if pin == "R2" else Logic.cap_state(self, pin)
    old = OldChoice(**{f: getattr(lg, f) for f in lg.__dataclass_fields__})
    assert any("R2" in b and "G2" in b for b in state_findings(old, "mutex2"))


def test_an_unnamed_switching_input_is_refused():
    lg = LOGIC["dly_1"]
    bare = Logic(**dict({f: getattr(lg, f) for f in lg.__dataclass_fields__}, cap_switching=()))
    with pytest.raises(ValueError, match="cap_switching"):
        bare.cap_state("A")


def liberty_capacitance(text: str, cell: str, pin: str) -> float:
    lib = parse_liberty(text)
    c = [g for g in lib.sub("cell") if g.args == [cell]]
    assert len(c) == 1, f"{len(c)} cell groups named {cell}"
    p = [g for g in c[0].sub("pin") if g.args == [pin]]
    assert len(p) == 1 and "capacitance" in p[0].attrs, f"no capacitance on {cell} {pin}"
    return float(p[0].attrs["capacitance"])


@pytest.mark.parametrize("corner", list(KIT_CORNERS))
def test_mutex2_inputs_alike(corner):
    text = lib_path(corner).read_text()
    r1, r2 = (liberty_capacitance(text, "mutex2", p) for p in ("R1", "R2"))
    assert abs(r1 - r2) <= SYMMETRIC * min(r1, r2), f"{corner}: R1 {r1} pF, R2 {r2} pF"


def test_case_is_the_one_given():
    assert "within 5 %" in (CASE / "README.md").read_text()
