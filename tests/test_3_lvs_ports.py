"""Layer 3: the LVS check's schematic side. The kit LVS matches a top circuit's pins by name, so the check
compares the .SUBCKT and *.PININFO order with the cell's pin order itself (checks.port_order); and it compares
MOS W and L exactly, so one manufacturing-grid step of either, on either side, fails a real cell. Every
damaged schematic is a patch (tests/fixtures) applied to a copy of the cell's CDL, checked from that copy."""
import itertools
import re
import shutil
from pathlib import Path

import pytest

from adept_slice.layout import cells
from adept_slice.layout.rules import rules
from adept_slice.paths import LEF, ROOT, VERILOG
from adept_slice.verify import checks
from adept_slice.verify.cdl import PININFO
from adept_slice.verify.faults import apply_patch

FIXTURES = Path(__file__).resolve().parent / "fixtures"
PORT_SWAP = FIXTURES / "cases" / "c-subckt-port-swap"
FAULTS = FIXTURES / "faults"
# one patch for each side (wider/narrower, longer/shorter) of each dimension the kit LVS compares
GRID_STEP_PATCHES = ("lvs_acel_w_wider", "lvs_acel_w_narrower", "lvs_acel_l_longer", "lvs_acel_l_shorter")
NAMES = cells.all_cells()


def copy_cdl(tmp_path: Path, name: str) -> Path:
    """cdl/NAME.cdl copied to tmp_path/cdl/NAME.cdl, where a patch written against the project applies."""
    dst = tmp_path / "cdl" / f"{name}.cdl"
    dst.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(cells.get(name).cdl, dst)
    return dst


def subckt_line(text: str, name: str) -> list[str]:
    lines = [l.split() for l in text.splitlines() if l.split()[:2] == [".SUBCKT", name]]
    assert len(lines) == 1, lines
    return lines[0][2:]


# -- the shared case: two ports exchanged in the .SUBCKT line -------------------------------------------------
def test_port_swap_case_is_kept_as_given():
    readme = (PORT_SWAP / "README.md").read_text()
    patch = (PORT_SWAP / "cdl.patch").read_text()
    assert "`.ci/run` must run this case" in readme
    assert patch.startswith("Deliberate test damage")
    assert "-.SUBCKT acel P M Z VDDV VSS" in patch and "+.SUBCKT acel M P Z VDDV VSS" in patch


def test_port_swap_fails_the_port_order_check_alone(tmp_path):
    cdl = copy_cdl(tmp_path, "acel")
    apply_patch(PORT_SWAP / "cdl.patch", tmp_path)
    assert subckt_line(cdl.read_text(), "acel") == ["M", "P", "Z", "VDDV", "VSS"]
    r = checks.port_order("acel", cdl)
    assert not r.ok
    assert ".SUBCKT acel port order M P Z VDDV VSS is not acel's pin order P M Z VDDV VSS" in r.detail, r.detail
    assert checks.port_order("acel").ok            # the committed schematic, unchanged


def test_port_swap_fails_lvs(tmp_path):
    """The LVS check (what `adept-slice lvs` runs) on the patched copy fails, with a line naming the cell and
    both orders; it ran the kit LVS on the copy, not on cdl/acel.cdl."""
    cdl = copy_cdl(tmp_path, "acel")
    apply_patch(PORT_SWAP / "cdl.patch", tmp_path)
    r = checks.lvs("acel", cdl=cdl)
    assert not r.ok
    assert ".SUBCKT acel port order M P Z VDDV VSS is not acel's pin order P M Z VDDV VSS" in r.detail, r.detail
    assert Path(r.run_dir).is_relative_to(tmp_path), r.run_dir


# -- device W and L one grid step past the drawing, on each side ------------------------------------------
def test_unchanged_copy_passes_lvs(tmp_path):
    """The case just inside: the schematic as committed, checked from a copy, passes."""
    cdl = copy_cdl(tmp_path, "acel")
    r = checks.lvs("acel", cdl=cdl)
    assert r.ok, r.detail
    assert Path(r.run_dir).is_relative_to(tmp_path), r.run_dir


def _changed(before: str, after: str) -> tuple[str, str, float, float]:
    """(device, parameter, old µm, new µm) of the one parameter of the one device line the patch changed."""
    diff = [(a, b) for a, b in zip(before.splitlines(), after.splitlines()) if a != b]
    assert len(before.splitlines()) == len(after.splitlines()) and len(diff) == 1, diff
    a, b = (l.split() for l in diff[0])
    assert a[0] == b[0] and a[0].upper().startswith("M") and len(a) == len(b)
    params = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(params) == 1, params
    (ka, va), (kb, vb) = (p.split("=") for p in params[0])
    assert ka == kb and ka.lower() in ("w", "l")
    um = lambda v: float(re.fullmatch(r"([\d.]+)u", v).group(1))
    return a[0], ka.lower(), um(va), um(vb)


def test_grid_step_patches_cover_both_sides_of_w_and_l():
    """Each patch changes one device's W or L by exactly one manufacturing-grid step (the kit's grid), and the
    four cover W and L each one step up and one step down."""
    assert sorted(p.stem for p in FAULTS.glob("lvs_acel_*.patch")) == sorted(GRID_STEP_PATCHES)
    grid_nm = rules()["grid"]
    before = cells.get("acel").cdl.read_text()
    sides = set()
    for tag in GRID_STEP_PATCHES:
        patch = (FAULTS / f"{tag}.patch").read_text()
        assert patch.startswith("Deliberate test bug"), tag
        after = before
        for old, new in zip(re.findall(r"^-(M.*)$", patch, re.M), re.findall(r"^\+(M.*)$", patch, re.M)):
            after = after.replace(old + "\n", new + "\n")
        dev, what, old, new = _changed(before, after)
        assert round(abs(new - old) * 1000, 6) == grid_nm, (tag, old, new)
        sides.add((what, new > old))
    assert sides == {("w", True), ("w", False), ("l", True), ("l", False)}


@pytest.mark.parametrize("tag", GRID_STEP_PATCHES)
def test_device_one_grid_step_off_fails_lvs(tmp_path, tag):
    cdl = copy_cdl(tmp_path, "acel")
    before = cdl.read_text()
    apply_patch(FAULTS / f"{tag}.patch", tmp_path)
    dev, what, old, new = _changed(before, cdl.read_text())
    assert round(abs(new - old) * 1000, 6) == rules()["grid"]
    assert checks.port_order("acel", cdl).ok           # the ports as committed: the device is what differs
    r = checks.lvs("acel", cdl=cdl)
    assert not r.ok, (tag, r.detail)
    assert "Netlists don't match" in r.detail and "port order" not in r.detail, r.detail
    assert Path(r.run_dir).is_relative_to(tmp_path), r.run_dir
    # the kit read the copy: its schematic device carries the patched value
    lvsdb = "".join(f.read_text() for f in Path(r.run_dir).glob("*.lvsdb"))
    assert f"E({what.upper()} {new:g})" in lvsdb, (dev, what, new)


# -- the port-order check on every cell, every exchange -----------------------------------------------------
def test_port_order_passes_every_committed_schematic():
    bad = {n: r.detail for n in NAMES if not (r := checks.port_order(n)).ok}
    assert not bad, bad


def _with_ports(text: str, name: str, subckt: list[str] | None = None, pininfo: list[str] | None = None) -> str:
    """The schematic text with its .SUBCKT ports and/or *.PININFO entries replaced (in the given order)."""
    out = []
    for line in text.splitlines():
        tok = line.split()
        if subckt is not None and tok[:2] == [".SUBCKT", name]:
            line = " ".join(tok[:2] + subckt)
        elif pininfo is not None and tok[:1] == [PININFO]:
            line = " ".join([PININFO] + pininfo)
        out.append(line)
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("name", NAMES)
def test_any_two_ports_exchanged_fail_the_port_order_check(tmp_path, name):
    """Every pair of the cell's ports exchanged, in the .SUBCKT line alone, in the *.PININFO line alone, and in
    both (the two lines then agree with each other but not with the cell): each fails, naming the cell and
    both orders. The unchanged copy passes."""
    cdl = copy_cdl(tmp_path, name)
    text = cdl.read_text()
    want = checks.pin_order(name)
    entries = dict(e.split(":") for e in next(l for l in text.splitlines() if l.startswith(PININFO)).split()[1:])
    assert list(entries) == want
    assert checks.port_order(name, cdl).ok
    pairs = list(itertools.combinations(range(len(want)), 2))
    assert pairs or len(want) < 2
    for i, j in pairs:
        order = list(want)
        order[i], order[j] = order[j], order[i]
        info = [f"{p}:{entries[p]}" for p in order]
        for where, kw in (("subckt", {"subckt": order}), ("pininfo", {"pininfo": info}),
                          ("both", {"subckt": order, "pininfo": info})):
            cdl.write_text(_with_ports(text, name, **kw))
            r = checks.port_order(name, cdl)
            assert not r.ok, (name, where, order)
            assert name in r.detail and " ".join(order) in r.detail and " ".join(want) in r.detail, r.detail
            if where != "pininfo":
                assert f".SUBCKT {name} port order {' '.join(order)}" in r.detail, r.detail


@pytest.mark.parametrize("what,edit,says", [
    ("a pin left out", lambda t: t.replace(".SUBCKT acel P M Z VDDV VSS", ".SUBCKT acel P M Z VSS"),
     ".SUBCKT acel port order P M Z VSS"),
    ("a port added", lambda t: t.replace(".SUBCKT acel P M Z VDDV VSS", ".SUBCKT acel P M Z VDDV VSS X"),
     ".SUBCKT acel port order P M Z VDDV VSS X"),
    ("no *.PININFO", lambda t: t.replace("*.PININFO P:I M:I Z:O VDDV:B VSS:B\n", ""), "no *.PININFO line"),
    ("an input marked output", lambda t: t.replace("P:I M:I", "P:O M:I"), "directions P:O (pin INPUT)"),
    ("an output marked input", lambda t: t.replace("Z:O", "Z:I"), "directions Z:I (pin OUTPUT)"),
    ("an unreadable *.PININFO entry", lambda t: t.replace("P:I M:I", "P M:I"), "unparsed *.PININFO entry 'P'"),
    ("no .SUBCKT of the cell", lambda t: t.replace(".SUBCKT acel ", ".SUBCKT acel2 "), "no .SUBCKT acel"),
    ("the cell defined twice", lambda t: t + t.split("\n", 1)[1], "defined twice"),
])
def test_malformed_port_lines_fail(tmp_path, what, edit, says):
    cdl = copy_cdl(tmp_path, "acel")
    cdl.write_text(edit(cdl.read_text()))
    r = checks.port_order("acel", cdl)
    assert not r.ok and says in r.detail, (what, r.detail)


def test_missing_schematic_fails(tmp_path):
    r = checks.port_order("acel", tmp_path / "acel.cdl")
    assert not r.ok and "not checked" in r.detail
    r = checks.lvs("acel", cdl=tmp_path / "acel.cdl")
    assert not r.ok and "no hand-written CDL" in r.detail


# -- the order compared with is the one the views write ------------------------------------------------------
def test_views_list_pins_in_the_cells_order():
    """The committed LEF lists each macro's PINs, and the Verilog models (simulation and blackbox) their ports
    (signal pins), in the cell's pin order: the order port_order holds the schematics to."""
    lef = LEF.read_text()
    models = {f: f.read_text() for f in (VERILOG, ROOT / "verilog" / "adept_slice_blackbox.v")}
    for n in NAMES:
        want = checks.pin_order(n)
        sig = [p.name for p in cells.get(n).pins if p.use == "SIGNAL"]
        m = re.search(rf"^MACRO {n}\n(.*?)^END {n}\n", lef, re.S | re.M)
        assert m, n
        assert re.findall(r"^  PIN (\S+)", m.group(1), re.M) == want, n
        for f, text in models.items():
            v = re.search(rf"^module {n} \((.*?)\);", text, re.M)
            assert v, (n, f.name)
            assert [p.strip() for p in v.group(1).split(",") if p.strip()] == sig, (n, f.name)
