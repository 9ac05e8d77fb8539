"""Muller C-elements, conventional static (complex-gate) topology, chosen by measurement (see
reports/c_topology.md): no ratioed keeper, so no contention current on a transition.

c2:  n = NOT( A·B + Z·(A + B) ),  Z = NOT n   (Z rises when A = B = 1, falls when A = B = 0, holds otherwise)
c3:  n = NOT( A·B·C + Z·(A + B + C) ), Z = NOT n

One diffusion strip per band, gates in the order of an Euler path shared by both networks:
    c2 P:  [Y] A [VDD] B [Y] Z [N] B [X] A [VDD] NI [Z]      (N side: VSS for VDD, W for Y, U for X)
    c3 P:  [VDD] C [Y] A [VDD] B [Y] Z [N] C [X2] B [X1] A [VDD] NI [Z]
Y (and W) appear twice and are joined by a Metal2 jumper inside the band. N and Z cross the gap between
the bands in Metal1; their nodes are drawn long enough that the straps clear the gate contacts beside them.
Gate contacts sit in three rows in the gap: A, B, and Z with the N-to-inverter link; the inputs and the
Z feedback are joined on Metal2, which are also the pins.
"""
from __future__ import annotations

from adept_slice.layout.cells import SUPPLY_PINS, CellSpec, Pin, register
from adept_slice.layout.cells.timing import asymmetric_c, c_element, c_element_reset
from adept_slice.layout.draw import Box, Drawing, bands, ceil_grid, logic_frame, min_area_side, poly_contact, strip, via
from adept_slice.layout.rules import FrameError, frame, rules


class _Plan:
    """The geometry the C-element family shares: strap clearances, the cell around the strips, gate
    columns, supply straps, in-band Metal2 jumpers, contact rows in the gap and Metal2 pins."""

    def __init__(self, l: int):
        r = self.r = rules()
        self.b, self.fr, self.l = bands(), frame(), l
        self.pad_len = min_area_side("M1_d", r["Cnt_a"] + 2 * r["M1_c1"])
        half_pad = (r["Cnt_a"] + 2 * r["M1_c1"]) // 2
        # a strap beside a gate contact: centre distance pad half + space + strap half from the gate centre
        self.clear = half_pad + r["M1_b"] + half_pad - l // 2
        self.end, self.mid = r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"], 2 * r["Cnt_f"] + r["Cnt_a"]
        self.hb = (r["V1_a"] + 2 * r["Vn_c1"]) // 2
        self.link, self.sh = r["M1_a"], r["Mn_a"]

    def inner_strap(self) -> int:
        """Extra length of an inner node whose Metal1 strap crosses the gap between two gate contacts."""
        return ceil_grid(max(0, 2 * self.clear - self.mid))

    def end_strap(self) -> int:
        """Extra length of an end node whose strap crosses the gap beside one gate contact."""
        r = self.r
        return ceil_grid(max(0, self.clear + r["Cnt_a"] // 2 + r["Cnt_c"] - self.end))

    def cell(self, name: str, length: int) -> tuple[Drawing, int]:
        sites = -(-(length + 2 * self.b.edge_activ) // self.fr.site)
        d = Drawing(name, sites)
        logic_frame(d)
        x0 = (d.width - length) // 2
        return d, x0 - x0 % self.fr.grid

    @staticmethod
    def columns(d: Drawing, ngates, pgates) -> None:
        for gn, gp in zip(ngates, pgates):                  # gate columns through the gap
            d.rect("GatPoly", gn.x0, gn.y1, gn.x1, gp.y0)

    @staticmethod
    def to_rail(d: Drawing, m: Box, up: bool) -> None:
        d.rect("Metal1", m.x0, m.y0 if up else 0, m.x1, d.height if up else m.y1)

    def jumper(self, d: Drawing, st, i: int, j: int) -> None:
        """Two nodes of one band joined on Metal2 at the band's middle."""
        yc = st.activ.cy - st.activ.cy % 5
        for k in (i, j):
            via(d, "Via1", st.nodes[k], yc, bottom=False)
        d.rect("Metal2", st.nodes[i] - self.hb, yc - self.hb, st.nodes[j] + self.hb, yc + self.hb)

    @staticmethod
    def strap(d: Drawing, mn: Box, mp: Box) -> None:
        d.rect("Metal1", mn.x0, mn.y0, mp.x1, mp.y1)

    def rows(self, name: str, n_m1, p_m1, nrows: int) -> list[int]:
        """Contact rows spread evenly in the gap; the pitch must hold a Metal2 pin row and keep the
        N-to-inverter link clear of the contacts in the next row."""
        r = self.r
        lo = max(m.y1 for m in n_m1 if m) + r["M1_b"] + self.pad_len // 2
        hi = min(m.y0 for m in p_m1 if m) - r["M1_b"] - self.pad_len // 2
        rows = [lo + (hi - lo) * k // (nrows - 1) for k in range(nrows)]
        rows = [y - y % 5 for y in rows]
        pitch = rows[1] - rows[0]
        if pitch < self.sh + r["Mn_b"] or pitch < self.pad_len // 2 + self.link // 2 + r["M1_b"]:
            raise FrameError(f"{name}: the gap between the bands is too small for {nrows} contact rows "
                             f"(pitch {pitch} nm); narrow the devices")
        return rows

    @staticmethod
    def pads(d: Drawing, gate_boxes, gates, rows, row_of) -> list[Box]:
        return [poly_contact(d, g.cx - g.cx % 5, rows[row_of[n]]) for g, n in zip(gate_boxes, gates)]

    def link_row(self, d: Drawing, x0: int, x1: int, y: int) -> None:
        d.rect("Metal1", x0, y - self.link // 2, x1, y + self.link - self.link // 2)

    def m2_pin(self, d: Drawing, pin: str, xs, y: int, x_end: int | None = None) -> None:
        """Vias on gate contacts (or straps) joined by a Metal2 row: the pin."""
        for x in xs:
            via(d, "Via1", x, y, bottom=False, top=False)
        x1 = max(xs) + self.hb if x_end is None else x_end
        d.pin("Metal2", pin, Box(min(xs) - self.hb, y - self.sh // 2, x1, y + self.sh - self.sh // 2))

    def min_pin_width(self) -> int:
        return max(self.fr.m2_pitch + self.r["Mn_a"], ceil_grid(self.r.area_nm2("Mn_d") / self.sh))


# Euler sequences shared by both networks: gates, P-side node nets (N side: VDD->VSS, Y->W, X->U),
# the pair of Y/W nodes joined by a Metal2 jumper, the N node (strap across the gap), and the contact row of
# each gate signal (the last row also carries the N-to-inverter link)
TOPOLOGY = {
    2: (["A", "B", "Z", "B", "A", "NI"], ["Y", "VDD", "Y", "N", "X", "VDD", "Z"], (0, 2), 3,
        {"A": 0, "B": 1, "Z": 2, "NI": 2}),
    # Z left of N and NI to the right: the N-to-NI link crosses only second-instance contacts in other rows
    3: (["C", "A", "B", "Z", "C", "B", "A", "NI"], ["VDD", "Y", "VDD", "Y", "N", "X2", "X1", "VDD", "Z"], (1, 3), 4,
        {"A": 0, "B": 1, "C": 2, "Z": 3, "NI": 3}),
}


def draw_c(name: str, inputs: tuple[str, ...] = ("A", "B"), wn: int = 420, wp: int = 600, l: int = 130,
           feedback: str | None = None) -> Drawing:
    """feedback: the Z gate gets a pin of its own by this name (reaching left to the first column) instead of
    being joined to the output: a core whose state comes from elsewhere (c2ret)."""
    pl = _Plan(l)
    b = pl.b
    gates, pnet, jumper, nnode, row_of = TOPOLOGY[len(inputs)]
    nnet = [{"VDD": "VSS", "Y": "W"}.get(x, x.replace("X", "U")) for x in pnet]
    ncol = len(gates)
    extra = [0] * (ncol + 1)
    extra[nnode] = pl.inner_strap()                  # N strap between two gate contacts
    extra[ncol] = pl.end_strap()                     # Z strap beside the NI contact
    contacted = [not n.startswith("X") for n in pnet]
    d, x0 = pl.cell(name, 2 * pl.end + (ncol - 1) * pl.mid + sum(extra) + ncol * l)
    ns = strip(d, "sg13_lv_nmos", x0, b.n_y0, wn, [l] * ncol, extra, contacted)
    ps = strip(d, "sg13_lv_pmos", x0, b.p_y1 - wp, wp, [l] * ncol, extra, contacted)
    pl.columns(d, ns.gates, ps.gates)
    for i, net in enumerate(pnet):                   # supplies to the rails
        if net == "VDD":
            pl.to_rail(d, ps.node_m1[i], up=True)
        if nnet[i] == "VSS":
            pl.to_rail(d, ns.node_m1[i], up=False)
    for st in (ps, ns):                              # Y and W jumpers on Metal2 inside their bands
        pl.jumper(d, st, *jumper)
    for i in (nnode, ncol):                          # N and Z straps across the gap
        pl.strap(d, ns.node_m1[i], ps.node_m1[i])
    rows = pl.rows(name, ns.node_m1, ps.node_m1, max(row_of.values()) + 1)
    pads = pl.pads(d, ns.gates, gates, rows, row_of)
    pl.link_row(d, ns.node_m1[nnode].x0, pads[-1].x1, rows[row_of["NI"]])   # NI gate from the N strap
    for pin in inputs:
        pl.m2_pin(d, pin, [pads[i].cx for i, g in enumerate(gates) if g == pin], rows[row_of[pin]])
    _z_pins(pl, d, feedback, pads[gates.index("Z")].cx, ns.nodes[ncol], rows[row_of["Z"]])
    return d


def _z_pins(pl: _Plan, d: Drawing, feedback: str | None, zg: int, zx: int, y: int) -> None:
    """The Z row: one Metal2 pin over the Z gate contact (zg) and the output strap (zx); with `feedback`, the
    gate gets that pin, reaching the cell's left edge, and Z a short pin of its own on the strap."""
    if feedback is None:
        pl.m2_pin(d, "Z", [zg, zx], y)
    else:
        pl.m2_pin(d, feedback, [zg], y)
        d.rect("Metal2", pl.b.edge_m2, y - pl.sh // 2, zg, y + pl.sh - pl.sh // 2)
        w = pl.min_pin_width()
        pl.m2_pin(d, "Z", [zx], y, x_end=min(d.width - pl.b.edge_m2, zx - pl.hb + w))
    d.anchors = {"z_row": y, "z_x": zx}


def _pins(inputs):
    return tuple(Pin(i, "INPUT") for i in inputs) + (Pin("Z", "OUTPUT"),) + SUPPLY_PINS


register(CellSpec("c2", draw_c, _pins(("A", "B")), function="C-element: Z+ = A·B + Z·(A + B)",
                  logic=c_element(("A", "B")), params={"inputs": ("A", "B")}))
# named drives: the same drawing with the widest devices the gap between the bands leaves room for (three
# contact rows; wp 880 and up bring the top row's poly contact within Gat.d/Cnt.e of the P diffusion): same
# pins, function and site count as the base cell (reports/kit_compare.md). c3 has no drive: its four
# rows leave no room beyond 400/500 nm.
register(CellSpec("c2_x2", draw_c, _pins(("A", "B")), function="C-element: Z+ = A·B + Z·(A + B)",
                  logic=c_element(("A", "B")), params={"inputs": ("A", "B"), "wn": 600, "wp": 860}))
register(CellSpec("c3", draw_c, _pins(("A", "B", "C")), function="C-element: Z+ = A·B·C + Z·(A + B + C)",
                  logic=c_element(("A", "B", "C")), params={"inputs": ("A", "B", "C"), "wn": 400, "wp": 500}))


def draw_c2r(name: str, wn: int = 420, wp: int = 600, l: int = 130, feedback: str | None = None) -> Drawing:
    """c2 with an active-low reset: RESET_B = 0 pulls N up (P device parallel to the pull-up network) and
    cuts the pull-down network from VSS (N device at its foot), so Z = 0 whatever A and B do.
    feedback: as draw_c's, the Z gate gets a pin of its own (the core of c2rret).

        P:  [Y] A [VDD] B [Y] Z [N] B [X] A [VDD] R [N] | [VDD] NI [Z]      (break before the inverter)
        N:  [W] A [S] B [W] Z [N] B [U] A [S] R [VSS] NI [Z]
    S appears twice and is joined in Metal1 under the N band (the band sits higher to leave room); the
    second N (P side) comes down into the gap to the N-to-inverter link."""
    pl = _Plan(l)
    r, b, fr = pl.r, pl.b, pl.fr
    gates = ["A", "B", "Z", "B", "A", "R", "NI"]
    nnet = ["W", "S", "W", "N", "U", "S", "VSS", "Z"]
    pnet = ["Y", "VDD", "Y", "N", "X", "VDD", "N"]
    extra = [0] * 8
    extra[3] = pl.inner_strap()
    extra[6] = 2 * pl.end + r["Act_b"] - pl.mid       # P strip end + break + P inverter strip end
    extra[7] = pl.end_strap()
    d, x0 = pl.cell(name, 2 * pl.end + 6 * pl.mid + sum(extra) + 7 * l)
    # the N band sits high enough for the S bar (wide-rail spacing below, M1 space above)
    bar_y0 = fr.rail_width // 2 + r["M1_e"]
    bar_y1 = bar_y0 + r["M1_a"]
    ny0 = max(b.n_y0, bar_y1 + r["M1_b"] + r["M1_c1"] - r["Cnt_c"])
    ns = strip(d, "sg13_lv_nmos", x0, ny0, wn, [l] * 7, extra, [n != "U" for n in nnet])
    p1 = strip(d, "sg13_lv_pmos", x0, b.p_y1 - wp, wp, [l] * 6, extra[:6] + [0], [n != "X" for n in pnet])
    p2 = strip(d, "sg13_lv_pmos", ns.gates[6].x0 - pl.end, b.p_y1 - wp, wp, [l], [0, extra[7]])
    pl.columns(d, ns.gates, p1.gates + p2.gates)
    for m in (p1.node_m1[1], p1.node_m1[5], p2.node_m1[0]):
        pl.to_rail(d, m, up=True)
    pl.to_rail(d, ns.node_m1[6], up=False)
    for st in (p1, ns):                               # Y and W jumpers; S joined under the N band
        pl.jumper(d, st, 0, 2)
    s1, s5 = ns.node_m1[1], ns.node_m1[5]
    d.rect("Metal1", s1.x0, bar_y0, s5.x1, bar_y1)
    for m in (s1, s5):
        d.rect("Metal1", m.x0, bar_y0, m.x1, m.y1)
    pl.strap(d, ns.node_m1[3], p1.node_m1[3])         # N and Z straps across the gap
    pl.strap(d, ns.node_m1[7], p2.node_m1[1])
    # contact rows: A and R / B / Z with the N link (the second N comes down to it)
    rows = pl.rows(name, ns.node_m1, p1.node_m1 + p2.node_m1, 3)
    row_of = {"A": 0, "R": 0, "B": 1, "Z": 2, "NI": 2}
    pads = pl.pads(d, ns.gates, gates, rows, row_of)
    n6 = p1.node_m1[6]
    d.rect("Metal1", n6.x0, rows[2] - pl.link // 2, n6.x1, n6.y1)
    pl.link_row(d, ns.node_m1[3].x0, pads[6].x1, rows[2])
    pl.m2_pin(d, "A", [pads[0].cx, pads[4].cx], rows[0])
    pl.m2_pin(d, "B", [pads[1].cx, pads[3].cx], rows[1])
    w_pin = pl.min_pin_width()
    pl.m2_pin(d, "RESET_B", [pads[5].cx], rows[0], x_end=pads[5].cx - pl.hb + w_pin)
    if pads[5].cx - pl.hb - (pads[4].cx + pl.hb) < r["Mn_b"]:
        raise FrameError(f"{name}: RESET_B and A pins too close on their row")
    if pads[5].cx - pl.hb + w_pin > d.width - b.edge_m2:
        raise FrameError(f"{name}: RESET_B pin runs past the cell")
    _z_pins(pl, d, feedback, pads[2].cx, ns.nodes[7], rows[2])
    return d


register(CellSpec("c2r", draw_c2r, _pins(("A", "B", "RESET_B")),
                  function="C-element with active-low reset: Z+ = RESET_B·(A·B + Z·(A + B))",
                  logic=c_element_reset(("A", "B"), "RESET_B")))
# named drive: the N band has room up to 600 nm beside the S bar; the P band only to 620 nm (three rows)
register(CellSpec("c2r_x2", draw_c2r, _pins(("A", "B", "RESET_B")),
                  function="C-element with active-low reset: Z+ = RESET_B·(A·B + Z·(A + B))",
                  logic=c_element_reset(("A", "B"), "RESET_B"), params={"wn": 600, "wp": 620}))


def draw_acel(name: str, wn: int = 420, wp: int = 600, l: int = 130) -> Drawing:
    """Asymmetric C-element: n = NOT(P + M·Z), Z = NOT n; P alone sets, clearing needs P = M = 0.

        P:  [Z] NI [VDD] P [X] M [N] Z [X]          (pull-up: P series (M || Z); X joined on Metal2)
        N:  [Z] NI [VSS] P [N] M [Y] Z [VSS]        (pull-down: P || (M series Z))
    N is contacted at a different node in each band; both straps reach the link row, which carries N to
    the inverter gate."""
    pl = _Plan(l)
    b = pl.b
    gates = ["NI", "P", "M", "Z"]
    nnet = ["Z", "VSS", "N", "Y", "VSS"]
    extra = [pl.end_strap(), 0, pl.inner_strap(), pl.inner_strap(), 0]
    d, x0 = pl.cell(name, 2 * pl.end + 3 * pl.mid + sum(extra) + 4 * l)
    ns = strip(d, "sg13_lv_nmos", x0, b.n_y0, wn, [l] * 4, extra, [n != "Y" for n in nnet])
    ps = strip(d, "sg13_lv_pmos", x0, b.p_y1 - wp, wp, [l] * 4, extra)
    pl.columns(d, ns.gates, ps.gates)
    pl.to_rail(d, ps.node_m1[1], up=True)
    for i in (1, 4):
        pl.to_rail(d, ns.node_m1[i], up=False)
    pl.jumper(d, ps, 2, 4)                            # X on Metal2 in the P band
    pl.strap(d, ns.node_m1[0], ps.node_m1[0])         # Z strap
    rows = pl.rows(name, ns.node_m1, ps.node_m1, 3)
    row_of = {"P": 0, "M": 1, "Z": 2, "NI": 2}
    pads = pl.pads(d, ns.gates, gates, rows, row_of)
    y, link = rows[2], pl.link
    nn, pn = ns.node_m1[2], ps.node_m1[3]
    d.rect("Metal1", nn.x0, nn.y0, nn.x1, y + link - link // 2)          # N (N band) up to the link row
    d.rect("Metal1", pn.x0, y - link // 2, pn.x1, pn.y1)                 # N (P band) down to it
    pl.link_row(d, pads[0].x0, pn.x1, y)
    w_pin = pl.min_pin_width()
    for pin, gi in (("P", 1), ("M", 2)):
        x, yy = pads[gi].cx, rows[row_of[gates[gi]]]
        xa = min(max(x - w_pin // 2, b.edge_m2), d.width - b.edge_m2 - w_pin)
        via(d, "Via1", x, yy, bottom=False, top=False)
        d.pin("Metal2", pin, Box(xa, yy - pl.sh // 2, xa + w_pin, yy + pl.sh - pl.sh // 2))
    pl.m2_pin(d, "Z", [pads[3].cx, ns.nodes[0]], y)
    return d


register(CellSpec("acel", draw_acel, (Pin("P", "INPUT"), Pin("M", "INPUT"), Pin("Z", "OUTPUT")) + SUPPLY_PINS,
                  function="asymmetric C-element: Z+ = P + M·Z", logic=asymmetric_c("P", "M")))
register(CellSpec("acel_x2", draw_acel, (Pin("P", "INPUT"), Pin("M", "INPUT"), Pin("Z", "OUTPUT")) + SUPPLY_PINS,
                  function="asymmetric C-element: Z+ = P + M·Z", logic=asymmetric_c("P", "M"),
                  params={"wn": 600, "wp": 860}))
