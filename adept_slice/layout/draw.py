"""Drawing kernel on gdstk: devices, contacts, vias, rails, taps, wells, pins, boundary.

Every coordinate is an integer in nm, checked against the manufacturing grid; every spacing,
width and enclosure comes from the rules table (`rules()`) or the frame (`frame()`).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import gdstk

from adept_slice.layout.rules import FrameError, frame, layer, rules

NM = 1e-3  # gdstk works in µm


def ceil_grid(v: float) -> int:
    """The smallest grid multiple >= v (a fractional nm counts: an area rule / width is rarely whole)."""
    g = frame().grid
    n = math.ceil(v - 1e-9)
    return int(-(-n // g) * g)


@dataclass
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def grow(self, dx: int, dy: int | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)


class Canvas:
    """A gdstk cell drawn in nm on the manufacturing grid (check_grid=False only for off-grid tests)."""

    def __init__(self, name: str, check_grid: bool = True):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.pins: dict[str, list[tuple[str, Box]]] = {}
        self.on_grid = check_grid

    def rect(self, lname: str, x0: int, y0: int, x1: int, y1: int) -> Box:
        if self.on_grid:
            frame().check_grid(x0, y0, x1, y1)
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x0 == x1 or y0 == y1:
            raise FrameError(f"{self.name}: empty {lname} rectangle at ({x0},{y0})")
        lay, dt = layer(lname)
        self.cell.add(gdstk.rectangle((x0 * NM, y0 * NM), (x1 * NM, y1 * NM), layer=lay, datatype=dt))
        return Box(x0, y0, x1, y1)

    def box(self, lname: str, b: Box) -> Box:
        return self.rect(lname, b.x0, b.y0, b.x1, b.y1)

    def label(self, lname: str, text: str, x: int, y: int) -> None:
        frame().check_grid(x, y)
        lay, dt = layer(lname)
        self.cell.add(gdstk.Label(text, (x * NM, y * NM), layer=lay, texttype=dt))

    def pin(self, metal: str, name: str, b: Box) -> Box:
        """A pin: drawing shape, pin-purpose shape and the LVS text label at its centre."""
        self.box(metal, b)
        self.box(f"{metal}.pin", b)
        self.label(f"{metal}.text", name, b.cx - b.cx % frame().grid, b.cy - b.cy % frame().grid)
        self.pins.setdefault(name, []).append((metal, b))
        return b


class Drawing(Canvas):
    """One standard-cell slice being drawn: a whole number of sites, one row high."""

    def __init__(self, name: str, sites: int):
        super().__init__(name)
        fr = frame()
        self.sites = sites
        self.width = fr.check_width(sites * fr.site)
        self.height = fr.row_height

    def boundary(self) -> None:
        self.rect("prBoundary.boundary", 0, 0, self.width, self.height)


# -- contacts and vias --------------------------------------------------------------------------
def contact_count(span: int) -> int:
    """How many Cont fit in a span of diffusion (Activ enclosure on both ends)."""
    r = rules()
    return max(0, (span - 2 * r["Cnt_c"] + r["Cnt_b"]) // (r["Cnt_a"] + r["Cnt_b"]))


def cont_column(d: Canvas, xc: int, y0: int, y1: int, metal: bool = True) -> Box | None:
    """Cont centred at xc, spread over diffusion y0..y1, with their Metal1 cover. Returns the Metal1 box."""
    r = rules()
    a, s = r["Cnt_a"], r["Cnt_b"]
    n = contact_count(y1 - y0)
    if n < 1:
        raise FrameError(f"{d.name}: diffusion {y1 - y0} nm too short for a contact")
    total = n * a + (n - 1) * s
    yb = y0 + ((y1 - y0 - total) // 2) // frame().grid * frame().grid
    for i in range(n):
        yy = yb + i * (a + s)
        d.rect("Cont", xc - a // 2, yy, xc + a // 2, yy + a)
    if not metal:
        return None
    e = r["M1_c1"]
    w = a + 2 * e
    h = max(total + 2 * e, min_area_side("M1_d", w))
    y = yb + total // 2 - h // 2
    y -= y % frame().grid
    return d.rect("Metal1", xc - w // 2, y, xc + w // 2, y + h)


def cont_row(d: Canvas, yc: int, x0: int, x1: int, pitch: int | None = None) -> None:
    """A row of Cont centred at yc, one per `pitch` (default: one per site), inside x0..x1."""
    r = rules()
    a = r["Cnt_a"]
    p = pitch or frame().site
    x = x0 + p // 2
    while x + a // 2 <= x1 - r["Cnt_c"]:
        d.rect("Cont", x - a // 2, yc - a // 2, x + a // 2, yc + a // 2)
        x += p


def min_area_side(area_rule: str, width: int) -> int:
    r = rules()
    return max(width, ceil_grid(r.area_nm2(area_rule) / width))


def poly_contact(d: Canvas, xc: int, yc: int, m1_vertical: bool = True) -> Box:
    """GatPoly pad with one Cont and a Metal1 landing that meets the Metal1 area rule. Returns the Metal1 box."""
    r = rules()
    a = r["Cnt_a"]
    pad = a // 2 + r["Cnt_d"]
    d.rect("GatPoly", xc - pad, yc - pad, xc + pad, yc + pad)
    d.rect("Cont", xc - a // 2, yc - a // 2, xc + a // 2, yc + a // 2)
    w = a + 2 * r["M1_c1"]
    l = min_area_side("M1_d", w)
    if m1_vertical:
        return d.rect("Metal1", xc - w // 2, yc - l // 2, xc + w // 2, yc + l - l // 2)
    return d.rect("Metal1", xc - l // 2, yc - w // 2, xc + l - l // 2, yc + w // 2)


VIA_RULES = {  # via layer -> (size, bottom-metal endcap enclosure rule, top-metal endcap enclosure rule)
    "Via1": ("V1_a", "V1_c1", "Vn_c1"),
    "Via2": ("Vn_a", "Vn_c1", "Vn_c1"),
}
VIA_METALS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}


def via(d: Canvas, name: str, xc: int, yc: int, pads: bool = True, bottom: bool = True, top: bool = True) -> Box:
    """One via with endcap enclosure on all sides in both metals. Returns the via box.
    bottom/top=False leave out a landing (the via sits on or under a shape that already encloses it)."""
    r = rules()
    size, eb, et = VIA_RULES[name]
    a = r[size]
    lo = a // 2
    hi = a - lo
    b = d.rect(name, xc - lo, yc - lo, xc + hi, yc + hi)
    if pads:
        bot, upper = VIA_METALS[name]
        if bottom:
            d.box(bot, b.grow(r[eb]))
        if top:
            d.box(upper, b.grow(r[et]))
    return b


def via_stack(d: Canvas, xc: int, yc: int, top: str = "Metal3") -> None:
    """Metal1 up to `top` at one point; intermediate metals get a landing that meets their area rule."""
    r = rules()
    for v in ("Via1", "Via2"):
        b = via(d, v, xc, yc)
        upper = VIA_METALS[v][1]
        if upper == top:
            return
        w = b.w + 2 * r["Vn_c1"]
        h = min_area_side("Mn_d", w)
        d.rect(upper, xc - w // 2, yc - h // 2, xc + w - w // 2, yc + h - h // 2)


# -- devices ------------------------------------------------------------------------------------
DEVICES = {
    # kind: (polarity, thick oxide, min L rule)
    "sg13_lv_nmos": ("n", False, "Gat_a1"),
    "sg13_lv_pmos": ("p", False, "Gat_a2"),
    "sg13_hv_nmos": ("n", True, "Gat_a3"),
    "sg13_hv_pmos": ("p", True, "Gat_a4"),
}


@dataclass
class Mos:
    kind: str
    w: int
    l: int
    nf: int
    activ: Box
    sd: list[int] = field(default_factory=list)       # x centres of the source/drain contact columns
    gates: list[Box] = field(default_factory=list)    # GatPoly fingers
    sd_m1: list[Box] = field(default_factory=list)    # Metal1 over each column

    @property
    def polarity(self):
        return DEVICES[self.kind][0]


def mos_pitch(l: int) -> tuple[int, int]:
    """(end diffusion, inner diffusion) lengths for a contacted device."""
    r = rules()
    end = r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"]
    mid = 2 * r["Cnt_f"] + r["Cnt_a"]
    end = max(end, r["Act_c"])
    return end, mid


def mos_length(l: int, nf: int = 1) -> int:
    end, mid = mos_pitch(l)
    return 2 * end + nf * l + (nf - 1) * mid


def mos(d: Canvas, kind: str, x: int, y: int, w: int, l: int, nf: int = 1,
        gate_ext: tuple[int, int] = (0, 0), implants: bool = True) -> Mos:
    """A contacted MOS with vertical GatPoly fingers; (x, y) is the lower-left corner of Activ.

    gate_ext extends the fingers below/above the required endcap (to reach a gate contact).
    implants draws pSD (p devices) and ThickGateOx (hv devices) around this device alone.
    """
    if kind not in DEVICES:
        raise ValueError(f"unknown device {kind!r}; known: {', '.join(DEVICES)}")
    r = rules()
    pol, thick, lrule = DEVICES[kind]
    if l < r[lrule]:
        raise FrameError(f"{kind}: L={l} nm below the kit minimum {r[lrule]} nm ({lrule})")
    wmin = r["Cnt_a"] + 2 * r["Cnt_c"]
    if w < wmin:
        raise FrameError(f"{kind}: W={w} nm too narrow for a contacted device (min {wmin} nm)")
    if nf < 1:
        raise FrameError(f"{kind}: fingers must be >= 1")
    frame().check_grid(x, y, w, l)
    end, mid = mos_pitch(l)
    length = mos_length(l, nf)
    act = d.rect("Activ", x, y, x + length, y + w)
    m = Mos(kind, w, l, nf, act)
    a = r["Cnt_a"]
    xs = x + r["Cnt_c"] + a // 2
    gx = x + end
    for i in range(nf):
        m.sd.append(xs)
        m.gates.append(d.rect("GatPoly", gx, y - r["Gat_c"] - gate_ext[0], gx + l, y + w + r["Gat_c"] + gate_ext[1]))
        gx += l + mid
        xs = gx - r["Cnt_f"] - a + a // 2 if i < nf - 1 else x + length - r["Cnt_c"] - a + a // 2
    m.sd.append(xs)
    for xc in m.sd:
        m.sd_m1.append(cont_column(d, xc, y, y + w))
    if implants:
        if pol == "p":
            enc = r["pSD_i1"] if thick else r["pSD_i"]
            d.box("pSD", act.grow(max(r["pSD_c"], enc)))
        if thick:
            d.box("ThickGateOx", tgo_box(act))
    return m


@dataclass
class Strip:
    activ: Box
    nodes: list[int]                                  # x centre of each diffusion node (contact x if contacted)
    node_m1: list[Box | None]
    gates: list[Box]


def strip(d: Canvas, kind: str, x: int, y: int, w: int, gates: list[int], extra: list[int] | None = None,
          contacted: list[bool] | None = None) -> Strip:
    """A diffusion strip crossed by gates (lengths `gates`), len(gates)+1 nodes. A node may be made longer
    (`extra`, e.g. so a Metal1 strap through it clears the neighbouring gate contacts) or left uncontacted
    (a series node). End-node contacts sit at the outer edge, inner ones at the node centre."""
    r = rules()
    pol, thick, lrule = DEVICES[kind]
    n = len(gates) + 1
    extra = extra or [0] * n
    contacted = contacted or [True] * n
    for l in gates:
        if l < r[lrule]:
            raise FrameError(f"{kind}: L={l} nm below the kit minimum {r[lrule]} nm ({lrule})")
    if w < r["Cnt_a"] + 2 * r["Cnt_c"]:
        raise FrameError(f"{kind}: W={w} nm too narrow for a contacted strip")
    end, mid = mos_pitch(0)
    lens = [(end if i in (0, n - 1) else mid) + extra[i] for i in range(n)]
    length = sum(lens) + sum(gates)
    act = d.rect("Activ", x, y, x + length, y + w)
    a = r["Cnt_a"]
    xs, gb, nodes, m1 = x, [], [], []
    for i in range(n):
        x0, x1 = xs, xs + lens[i]
        if i == 0:
            xc = x0 + r["Cnt_c"] + a // 2
        elif i == n - 1:
            xc = x1 - r["Cnt_c"] - a + a // 2
        else:
            xc = (x0 + x1) // 2
            xc -= xc % frame().grid
        nodes.append(xc)
        m1.append(cont_column(d, xc, y, y + w) if contacted[i] else None)
        xs = x1
        if i < n - 1:
            gb.append(d.rect("GatPoly", xs, y - r["Gat_c"], xs + gates[i], y + w + r["Gat_c"]))
            xs += gates[i]
    return Strip(act, nodes, m1, gb)


def tgo_box(act: Box) -> Box:
    r = rules()
    b = act.grow(max(r["TGO_a"], r["TGO_c"]))
    # ThickGateOx minimum width
    if b.w < r["TGO_f"]:
        b = Box(b.cx - r["TGO_f"] // 2, b.y0, b.cx - r["TGO_f"] // 2 + r["TGO_f"], b.y1)
    if b.h < r["TGO_f"]:
        b = Box(b.x0, b.cy - r["TGO_f"] // 2, b.x1, b.cy - r["TGO_f"] // 2 + r["TGO_f"])
    return b


def nwell_around(d: Canvas, act: Box, thick: bool = False) -> Box:
    r = rules()
    return d.box("NWell", act.grow(r["NW_c1"] if thick else r["NW_c"]))


# -- frame: rails, taps, wells ------------------------------------------------------------------
def tap_height() -> int:
    r = rules()
    return r["Cnt_a"] + 2 * r["Cnt_c"]


def rails(d: Drawing, top: str = "VDDV", bottom: str = "VSS") -> None:
    """Metal1 rails centred on the bottom and top cell edges, as pins."""
    fr = frame()
    h = fr.rail_width // 2
    d.pin("Metal1", bottom, Box(0, -h, d.width, h))
    d.pin("Metal1", top, Box(0, d.height - h, d.width, d.height + h))


def substrate_tap(d: Drawing, x0: int = 0, x1: int | None = None) -> Box:
    """P+ tap under the VSS rail across x0..x1 (full cell width by default), one Cont per site."""
    r = rules()
    x1 = d.width if x1 is None else x1
    t = tap_height() // 2
    act = d.rect("Activ", x0, -t, x1, t)
    psd = act.grow(r["pSD_c1"])
    # a one-site slice alone must still meet the pSD area rule: widen past the sides (merges with neighbours)
    short = ceil_grid(r.area_nm2("pSD_k") / psd.h) - psd.w
    if short > 0:
        psd = psd.grow(ceil_grid(short / 2), 0)
    d.box("pSD", psd)
    cont_row(d, 0, x0, x1)
    return act


def nwell_tap(d: Drawing, x0: int = 0, x1: int | None = None) -> Box:
    """N+ tap under the top rail (ties the logic NWell to VDDV), one Cont per site."""
    x1 = d.width if x1 is None else x1
    t = tap_height() // 2
    act = d.rect("Activ", x0, d.height - t, x1, d.height + t)
    cont_row(d, d.height, x0, x1)
    return act


def logic_well(d: Drawing) -> Box:
    """The logic NWell (on VDDV), drawn like the kit cells' so that wells merge across abutment."""
    fr = frame()
    r = rules()
    b = d.rect("NWell", -fr.nwell_side, fr.nwell_y0, d.width + fr.nwell_side, d.height + fr.nwell_overhang)
    # the frame must enclose the N+ tap as the kit rule asks
    t = tap_height() // 2
    assert fr.nwell_overhang - t >= r["NW_e"] and fr.nwell_side >= r["NW_e"], "frame NWell too small"
    return b


@dataclass(frozen=True)
class Bands:
    """Where devices may sit in a logic slice (y ranges of Activ), derived from the rules."""
    n_y0: int
    n_y1: int
    p_y0: int
    p_y1: int
    psd_y0: int
    psd_y1: int
    edge_activ: int   # min Activ distance to a cell side
    edge_poly: int
    edge_m1: int
    edge_m2: int


def bands() -> Bands:
    r = rules()
    fr = frame()
    t = tap_height() // 2
    psd_y1 = fr.row_height - t - r["pSD_d1"]            # pSD band stops short of the N+ tap
    p_y1 = psd_y1 - r["pSD_i"]                          # pSD encloses the PFET gate
    p_y0 = fr.nwell_y0 + r["NW_c"]                      # NWell encloses P+ Activ
    psd_y0 = p_y0 - r["pSD_i"]
    n_y1 = min(fr.nwell_y0 - r["NW_d"], psd_y0 - r["pSD_j"])
    n_y0 = max(t + r["Act_b"], t + r["pSD_c1"] + r["pSD_j"])
    half = lambda k: ceil_grid(r[k] / 2)
    return Bands(n_y0, n_y1, p_y0, p_y1, psd_y0, psd_y1,
                 half("Act_b"), half("Gat_b"), half("M1_b"), half("Mn_b"))


def pmos_implant_band(d: Drawing) -> Box:
    """pSD over the PMOS band, wide enough to enclose P+ Activ placed at the edge margin."""
    r = rules()
    b = bands()
    ext = max(0, r["pSD_c"] - b.edge_activ)
    return d.rect("pSD", -ext, b.psd_y0, d.width + ext, b.psd_y1)


def logic_frame(d: Drawing, top: str = "VDDV", bottom: str = "VSS", pmos_band: bool = True) -> None:
    """Everything a logic slice on VDDV carries: rails, both taps, logic NWell, prBoundary."""
    rails(d, top, bottom)
    substrate_tap(d)
    nwell_tap(d)
    logic_well(d)
    if pmos_band:
        pmos_implant_band(d)
    d.boundary()


def m2_pin_box(d: Drawing, xc: int, yc: int, h: int | None = None) -> Box:
    """A Metal2 pin wide enough that a vertical router track (pitch from make_tracks) always lands on it."""
    r = rules()
    fr = frame()
    w = fr.m2_pitch + r["Mn_a"]
    h = h if h is not None else min_area_side("Mn_d", w)
    b = Box(xc - w // 2, yc - h // 2, xc + w - w // 2, yc + h - h // 2)
    e = bands().edge_m2
    if b.x0 < e or b.x1 > d.width - e:
        raise FrameError(f"{d.name}: Metal2 pin at x={xc} does not fit the cell with edge margin {e} nm")
    return b


def place_flat(top: Canvas, part: Canvas, x: int) -> None:
    """Copy a part's shapes into `top` at x (flat), without its labels, pin-purpose shapes or boundary: a
    larger cell made of whole drawn slices, which wires and labels its own pins."""
    skip = {layer("prBoundary.boundary")} | {layer(f"Metal{k}.pin") for k in (1, 2, 3)}
    for p in part.cell.polygons:
        if (p.layer, p.datatype) in skip:
            continue
        q = p.copy()
        q.translate(x * NM, 0)
        top.cell.add(q)
