"""LEF writer: reads the drawn GDS of a cell (pins from the pin-purpose shapes and LVS text, obstructions
from the remaining metal) and the pin list of its CellSpec."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from adept_slice.layout import cells
from adept_slice.layout.rules import frame, layer

METALS = ("Metal1", "Metal2", "Metal3")


def _um(v: int) -> str:
    return f"{v / 1000:.3f}".rstrip("0").rstrip(".") if v % 1000 else f"{v // 1000}"


def _rects(region: db.Region) -> list[db.Box]:
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids():
            out.append(t.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left))


CONDUCTORS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")


def antenna_areas(ly: db.Layout, c: db.Cell, pin_shapes: dict[str, dict[str, db.Region]]) -> dict[str, tuple[float, float]]:
    """Per pin, the gate area (GatPoly over Activ, µm²) and the source/drain diffusion area (Activ outside the
    gates, µm²) that the drawn layout connects to the pin (GatPoly, Cont, Metal1-3 and vias; ThickGateOx gates
    included)."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, c, []))
    def reg(name):
        li = ly.find_layer(*layer(name))
        return l2n.make_layer(li, name) if li is not None else l2n.make_layer(name)
    activ, poly = reg("Activ"), reg("GatPoly")
    cond = {n: reg(n) for n in CONDUCTORS if n != "GatPoly"}
    cond["GatPoly"] = poly
    sd = activ - poly
    l2n.register(sd, "sd")
    for n in CONDUCTORS + ("sd",):
        l2n.connect(cond.get(n, sd))
    chain = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
    for a, b in zip(chain, chain[1:]):
        l2n.connect(cond[a], cond[b])
    l2n.connect(sd, cond["Cont"])
    l2n.extract_netlist()
    act = db.Region(c.begin_shapes_rec(ly.find_layer(*layer("Activ"))))
    out = {}
    for pin, by_metal in pin_shapes.items():
        m, shapes = next(iter(by_metal.items()))
        box = next(shapes.each()).bbox()
        net = l2n.probe_net(cond[m], db.Point(box.center().x, box.center().y))
        if net is None:
            raise ValueError(f"pin {pin}: no net under its {m} shape")
        gpoly = l2n.shapes_of_net(net, poly, True)
        gate = (gpoly & act).merged().area() / 1e6
        diff = l2n.shapes_of_net(net, sd, True).merged().area() / 1e6
        out[pin] = (gate, diff)
    return out


def macro(name: str, gds: Path) -> str:
    spec = cells.get(name)
    fr = frame()
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(name)
    if c is None:
        raise KeyError(f"{gds} has no cell {name}")
    bnd = c.bbox(ly.find_layer(*layer("prBoundary.boundary")))
    pins: dict[str, dict[str, db.Region]] = {}
    pin_all = {m: db.Region() for m in METALS}
    for m in METALS:
        li_pin = ly.find_layer(*layer(f"{m}.pin"))
        li_txt = ly.find_layer(*layer(f"{m}.text"))
        if li_pin is None:
            continue
        shapes = db.Region(c.begin_shapes_rec(li_pin)).merged()
        texts = []
        if li_txt is not None:
            for it in c.begin_shapes_rec(li_txt):
                if it.shape().is_text():
                    t = it.shape().text.transformed(it.trans())
                    texts.append((t.string, db.Point(t.x, t.y)))
        for poly in shapes.each():
            names = {s for s, p in texts if poly.inside(p) or poly.bbox().contains(p)}
            if len(names) != 1:
                raise ValueError(f"{name}: a {m} pin shape carries labels {sorted(names) or 'none'}")
            pins.setdefault(names.pop(), {}).setdefault(m, db.Region()).insert(poly)
        pin_all[m] = shapes
    declared = {p.name for p in spec.pins}
    if set(pins) != declared:
        raise ValueError(f"{name}: drawn pins {sorted(pins)} differ from declared pins {sorted(declared)}")
    signal = {p.name: pins[p.name] for p in spec.pins if p.use == "SIGNAL"}
    ant = antenna_areas(ly, c, signal) if signal else {}
    L = [f"MACRO {name}",
         f"  CLASS {spec.klass} ;"]
    L += ["  ORIGIN 0 0 ;",
         f"  FOREIGN {name} 0 0 ;",
         f"  SIZE {_um(bnd.width())} BY {_um(bnd.height())} ;",
         "  SYMMETRY X Y ;",
         "  SITE CoreSite ;"]
    for p in spec.pins:
        L += [f"  PIN {p.name}", f"    DIRECTION {p.direction} ;", f"    USE {p.use} ;"]
        if p.name in ant:
            gate, diff = ant[p.name]
            lay = sorted(pins[p.name])[0]
            if gate > 0:
                L += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate:.4f} LAYER {lay} ;"]
            if diff > 0:
                L.append(f"    ANTENNADIFFAREA {diff:.4f} LAYER {lay} ;")
        if p.use in ("POWER", "GROUND") and "Metal1" in pins[p.name]:
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        for m, reg in pins[p.name].items():
            L.append(f"      LAYER {m} ;")
            for b in _rects(reg):
                L.append(f"        RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;")
        L += ["    END", f"  END {p.name}"]
    obs = []
    for m in METALS:
        li = ly.find_layer(*layer(m))
        if li is None:
            continue
        rest = db.Region(c.begin_shapes_rec(li)) - pin_all[m]
        rects = _rects(rest)
        if rects:
            obs.append(f"    LAYER {m} ;")
            obs += [f"      RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in rects]
    if obs:
        L += ["  OBS"] + obs + ["  END"]
    if spec.in_block:
        L.append(f'  PROPERTY {PLACEMENT_PROPERTY} "{SWITCH_BLOCK}" ;')
    L.append(f"END {name}")
    assert bnd.height() == fr.row_height
    return "\n".join(L) + "\n"


# Cells that need a switch block or close one (CellSpec.in_block) carry this property (and dont_use in the
# Liberty). No LEF
# class does the job in OpenROAD: ENDCAP keeps the placers off the cell but also drops its pins from global
# routing (layout/cells/__init__.py), so the flow places such cells itself; ohc_iso is the placeable holder.
PLACEMENT_PROPERTY = "adeptSlicePlacement"
SWITCH_BLOCK = "switch_block_only"
HEADER = ("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
          f"PROPERTYDEFINITIONS\n  MACRO {PLACEMENT_PROPERTY} STRING ;\nEND PROPERTYDEFINITIONS\n\n")


def write_lef(names: list[str], gds_of: dict[str, Path], path: Path) -> Path:
    body = "\n".join(macro(n, gds_of[n]) for n in names)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + body + "\nEND LIBRARY\n")
    return path
