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

from ..draw import Box, Drawing, bands, ceil_grid, logic_frame, min_area_side, poly_contact, strip, via
from ..rules import FrameError, frame, rules
from ..timing import asymmetric_c, c_element, c_element_reset
from . import SUPPLY_PINS, CellSpec, Pin, register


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


def draw_c(name: str, inputs: tuple[str, ...] = ("A", "B"), wn: int = 420, wp: int = 600, l: int = 130) -> Drawing:
    r = rules()
    b = bands()
    fr = frame()
    gates, pnet, jumper, nnode, row_of = TOPOLOGY[len(inputs)]
    nnet = [{"VDD": "VSS", "Y": "W"}.get(x, x.replace("X", "U")) for x in pnet]
    ncol = len(gates)
    pad_len = min_area_side("M1_d", r["Cnt_a"] + 2 * r["M1_c1"])
    half_pad = (r["Cnt_a"] + 2 * r["M1_c1"]) // 2
    # a strap beside a gate contact: centre distance pad half + space + strap half from the gate centre
    clear = half_pad + r["M1_b"] + half_pad - l // 2
    end, mid = r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"], 2 * r["Cnt_f"] + r["Cnt_a"]
    extra = [0] * (ncol + 1)
    extra[nnode] = max(0, 2 * clear - mid)                              # N strap between two gate contacts
    extra[ncol] = max(0, clear + r["Cnt_a"] // 2 + r["Cnt_c"] - end)   # Z strap beside the NI contact
    extra = [ceil_grid(e) for e in extra]
    contacted = [not n.startswith("X") for n in pnet]
    length = 2 * end + (ncol - 1) * mid + sum(extra) + ncol * l
    sites = -(-(length + 2 * b.edge_activ) // fr.site)
    d = Drawing(name, sites)
    logic_frame(d)
    x0 = (d.width - length) // 2
    x0 -= x0 % fr.grid
    ns = strip(d, "sg13_lv_nmos", x0, b.n_y0, wn, [l] * ncol, extra, contacted)
    ps = strip(d, "sg13_lv_pmos", x0, b.p_y1 - wp, wp, [l] * ncol, extra, contacted)
    for gn, gp in zip(ns.gates, ps.gates):                 # gate columns through the gap
        d.rect("GatPoly", gn.x0, gn.y1, gn.x1, gp.y0)
    for i, net in enumerate(pnet):                         # supplies to the rails
        if net == "VDD":
            m = ps.node_m1[i]
            d.rect("Metal1", m.x0, m.y0, m.x1, d.height)
        if nnet[i] == "VSS":
            m = ns.node_m1[i]
            d.rect("Metal1", m.x0, 0, m.x1, m.y1)
    hb = (r["V1_a"] + 2 * r["Vn_c1"]) // 2
    for st in (ps, ns):                                    # Y and W jumpers on Metal2 inside their bands
        yc = st.activ.cy - st.activ.cy % 5
        for i in jumper:
            via(d, "Via1", st.nodes[i], yc, bottom=False)
        d.rect("Metal2", st.nodes[jumper[0]] - hb, yc - hb, st.nodes[jumper[1]] + hb, yc + hb)
    for i in (nnode, ncol):                                # N and Z straps across the gap
        d.rect("Metal1", ns.node_m1[i].x0, ns.node_m1[i].y0, ps.node_m1[i].x1, ps.node_m1[i].y1)
    # rows of gate contacts in the gap, evenly spread
    nrows = max(row_of.values()) + 1
    lo = max(m.y1 for m in ns.node_m1 if m) + r["M1_b"] + pad_len // 2
    hi = min(m.y0 for m in ps.node_m1 if m) - r["M1_b"] - pad_len // 2
    rows = [lo + (hi - lo) * k // (nrows - 1) for k in range(nrows)]
    rows = [y - y % 5 for y in rows]
    pitch = rows[1] - rows[0]
    link = r["M1_a"]
    strip_h = r["Mn_a"]
    if pitch < strip_h + r["Mn_b"] or pitch < pad_len // 2 + link // 2 + r["M1_b"]:
        raise FrameError(f"{name}: the gap between the bands is too small for {nrows} contact rows "
                         f"(pitch {pitch} nm); narrow the devices")
    pads = []
    for gi, g in enumerate(gates):
        col = ns.gates[gi]
        pads.append(poly_contact(d, col.cx - col.cx % 5, rows[row_of[g]]))
    # NI gate from the N strap, on Metal1 along its row
    nstrap = ns.node_m1[nnode]
    y = rows[row_of["NI"]]
    d.rect("Metal1", nstrap.x0, y - link // 2, pads[-1].x1, y + link - link // 2)

    def m2_join(pin, xs, y):
        for x in xs:
            via(d, "Via1", x, y, bottom=False, top=False)
        d.pin("Metal2", pin, Box(min(xs) - hb, y - strip_h // 2, max(xs) + hb, y + strip_h - strip_h // 2))
    for pin in inputs:
        m2_join(pin, [pads[i].cx for i, g in enumerate(gates) if g == pin], rows[row_of[pin]])
    m2_join("Z", [pads[gates.index("Z")].cx, ns.nodes[ncol]], rows[row_of["Z"]])
    return d


def _pins(inputs):
    return tuple(Pin(i, "INPUT") for i in inputs) + (Pin("Z", "OUTPUT"),) + SUPPLY_PINS


register(CellSpec("c2", draw_c, _pins(("A", "B")), function="C-element: Z+ = A·B + Z·(A + B)",
                  logic=c_element(("A", "B")), params={"inputs": ("A", "B")}))
register(CellSpec("c3", draw_c, _pins(("A", "B", "C")), function="C-element: Z+ = A·B·C + Z·(A + B + C)",
                  logic=c_element(("A", "B", "C")), params={"inputs": ("A", "B", "C"), "wn": 400, "wp": 500}))


def draw_c2r(name: str, wn: int = 420, wp: int = 600, l: int = 130) -> Drawing:
    """c2 with an active-low reset: RESET_B = 0 pulls N up (P device parallel to the pull-up network) and
    cuts the pull-down network from VSS (N device at its foot), so Z = 0 whatever A and B do.

        P:  [Y] A [VDD] B [Y] Z [N] B [X] A [VDD] R [N] | [VDD] NI [Z]      (break before the inverter)
        N:  [W] A [S] B [W] Z [N] B [U] A [S] R [VSS] NI [Z]
    S appears twice and is joined in Metal1 under the N band (the band sits higher to leave room); the
    second N (P side) comes down into the gap to the N-to-inverter link."""
    r = rules()
    b = bands()
    fr = frame()
    pad_len = min_area_side("M1_d", r["Cnt_a"] + 2 * r["M1_c1"])
    half_pad = (r["Cnt_a"] + 2 * r["M1_c1"]) // 2
    clear = half_pad + r["M1_b"] + half_pad - l // 2
    end, mid = r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"], 2 * r["Cnt_f"] + r["Cnt_a"]
    gates = ["A", "B", "Z", "B", "A", "R", "NI"]
    nnet = ["W", "S", "W", "N", "U", "S", "VSS", "Z"]
    pnet = ["Y", "VDD", "Y", "N", "X", "VDD", "N"]
    brk = 2 * end + r["Act_b"]                               # P strip end + break + P inverter strip end
    extra = [0] * 8
    extra[3] = ceil_grid(max(0, 2 * clear - mid))
    extra[6] = brk - mid
    extra[7] = ceil_grid(max(0, clear + r["Cnt_a"] // 2 + r["Cnt_c"] - end))
    length = 2 * end + 6 * mid + sum(extra) + 7 * l
    sites = -(-(length + 2 * b.edge_activ) // fr.site)
    d = Drawing(name, sites)
    logic_frame(d)
    x0 = (d.width - length) // 2
    x0 -= x0 % fr.grid
    # the N band sits high enough for the S bar (wide-rail spacing below, M1 space above)
    bar_y0 = fr.rail_width // 2 + r["M1_e"]
    bar_y1 = bar_y0 + r["M1_a"]
    ny0 = max(b.n_y0, bar_y1 + r["M1_b"] + r["M1_c1"] - r["Cnt_c"])
    ns = strip(d, "sg13_lv_nmos", x0, ny0, wn, [l] * 7, extra, [n != "U" for n in nnet])
    p1 = strip(d, "sg13_lv_pmos", x0, b.p_y1 - wp, wp, [l] * 6, extra[:6] + [0], [n != "X" for n in pnet])
    p2x = ns.gates[6].x0 - end
    p2 = strip(d, "sg13_lv_pmos", p2x, b.p_y1 - wp, wp, [l], [0, extra[7]])
    pg = p1.gates + p2.gates
    for gn, gp in zip(ns.gates, pg):
        d.rect("GatPoly", gn.x0, gn.y1, gn.x1, gp.y0)
    # supplies
    for i in (1, 5):
        m = p1.node_m1[i]
        d.rect("Metal1", m.x0, m.y0, m.x1, d.height)
    m = p2.node_m1[0]
    d.rect("Metal1", m.x0, m.y0, m.x1, d.height)
    m = ns.node_m1[6]
    d.rect("Metal1", m.x0, 0, m.x1, m.y1)
    # Y and W jumpers on Metal2 in their bands; S joined under the N band in Metal1
    hb = (r["V1_a"] + 2 * r["Vn_c1"]) // 2
    for st, idx in ((p1, (0, 2)), (ns, (0, 2))):
        yc = st.activ.cy - st.activ.cy % 5
        for i in idx:
            via(d, "Via1", st.nodes[i], yc, bottom=False)
        d.rect("Metal2", st.nodes[idx[0]] - hb, yc - hb, st.nodes[idx[1]] + hb, yc + hb)
    s1, s5 = ns.node_m1[1], ns.node_m1[5]
    d.rect("Metal1", s1.x0, bar_y0, s5.x1, bar_y1)
    for m in (s1, s5):
        d.rect("Metal1", m.x0, bar_y0, m.x1, m.y1)
    # N and Z straps across the gap
    d.rect("Metal1", ns.node_m1[3].x0, ns.node_m1[3].y0, p1.node_m1[3].x1, p1.node_m1[3].y1)
    d.rect("Metal1", ns.node_m1[7].x0, ns.node_m1[7].y0, p2.node_m1[1].x1, p2.node_m1[1].y1)
    # contact rows: A and R / B / Z with the N link (the second N comes down to it)
    lo = max(m.y1 for m in ns.node_m1 if m) + r["M1_b"] + pad_len // 2
    hi = min(m.y0 for m in p1.node_m1 + p2.node_m1 if m) - r["M1_b"] - pad_len // 2
    rows = [lo, (lo + hi) // 2, hi]
    rows = [y - y % 5 for y in rows]
    link = r["M1_a"]
    if rows[1] - rows[0] < max(r["Mn_a"] + r["Mn_b"], pad_len // 2 + link // 2 + r["M1_b"]):
        raise FrameError(f"{name}: the gap between the bands is too small for three contact rows")
    row_of = {"A": 0, "R": 0, "B": 1, "Z": 2, "NI": 2}
    pads = [poly_contact(d, g.cx - g.cx % 5, rows[row_of[n]]) for g, n in zip(ns.gates, gates)]
    n6 = p1.node_m1[6]
    d.rect("Metal1", n6.x0, rows[2] - link // 2, n6.x1, n6.y1)
    d.rect("Metal1", ns.node_m1[3].x0, rows[2] - link // 2, pads[6].x1, rows[2] + link - link // 2)
    sh = r["Mn_a"]

    def m2_pin(pin, xs, y, x_end=None):
        for x in xs:
            via(d, "Via1", x, y, bottom=False, top=False)
        x1 = max(xs) + hb if x_end is None else x_end
        d.pin("Metal2", pin, Box(min(xs) - hb, y - sh // 2, x1, y + sh - sh // 2))
    m2_pin("A", [pads[0].cx, pads[4].cx], rows[0])
    m2_pin("B", [pads[1].cx, pads[3].cx], rows[1])
    w_pin = max(fr.m2_pitch + r["Mn_a"], ceil_grid(r.area_nm2("Mn_d") / sh))
    m2_pin("RESET_B", [pads[5].cx], rows[0], x_end=pads[5].cx - hb + w_pin)
    if pads[5].cx - hb - (pads[4].cx + hb) < r["Mn_b"]:
        raise FrameError(f"{name}: RESET_B and A pins too close on their row")
    if pads[5].cx - hb + w_pin > d.width - b.edge_m2:
        raise FrameError(f"{name}: RESET_B pin runs past the cell")
    m2_pin("Z", [pads[2].cx, ns.nodes[7]], rows[2])
    return d


register(CellSpec("c2r", draw_c2r, _pins(("A", "B", "RESET_B")),
                  function="C-element with active-low reset: Z+ = RESET_B·(A·B + Z·(A + B))",
                  logic=c_element_reset(("A", "B"), "RESET_B")))


def draw_acel(name: str, wn: int = 420, wp: int = 600, l: int = 130, swap_inputs: bool = False) -> Drawing:
    """Asymmetric C-element: n = NOT(P + M·Z), Z = NOT n; P alone sets, clearing needs P = M = 0.

        P:  [Z] NI [VDD] P [X] M [N] Z [X]          (pull-up: P series (M || Z); X joined on Metal2)
        N:  [Z] NI [VSS] P [N] M [Y] Z [VSS]        (pull-down: P || (M series Z))
    N is contacted at a different node in each band; both straps reach the link row, which carries N to
    the inverter gate. swap_inputs exchanges the two input pins (a fault for the tests)."""
    r = rules()
    b = bands()
    fr = frame()
    pad_len = min_area_side("M1_d", r["Cnt_a"] + 2 * r["M1_c1"])
    half_pad = (r["Cnt_a"] + 2 * r["M1_c1"]) // 2
    clear = half_pad + r["M1_b"] + half_pad - l // 2
    end, mid = r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"], 2 * r["Cnt_f"] + r["Cnt_a"]
    gates = ["NI", "P", "M", "Z"]
    pnet = ["Z", "VDD", "X", "N", "X"]
    nnet = ["Z", "VSS", "N", "Y", "VSS"]
    extra = [ceil_grid(max(0, clear + r["Cnt_a"] // 2 + r["Cnt_c"] - end)), 0,
             ceil_grid(max(0, 2 * clear - mid)), ceil_grid(max(0, 2 * clear - mid)), 0]
    length = 2 * end + 3 * mid + sum(extra) + 4 * l
    sites = -(-(length + 2 * b.edge_activ) // fr.site)
    d = Drawing(name, sites)
    logic_frame(d)
    x0 = (d.width - length) // 2
    x0 -= x0 % fr.grid
    ns = strip(d, "sg13_lv_nmos", x0, b.n_y0, wn, [l] * 4, extra, [n != "Y" for n in nnet])
    ps = strip(d, "sg13_lv_pmos", x0, b.p_y1 - wp, wp, [l] * 4, extra)
    for gn, gp in zip(ns.gates, ps.gates):
        d.rect("GatPoly", gn.x0, gn.y1, gn.x1, gp.y0)
    m = ps.node_m1[1]
    d.rect("Metal1", m.x0, m.y0, m.x1, d.height)
    for i in (1, 4):
        m = ns.node_m1[i]
        d.rect("Metal1", m.x0, 0, m.x1, m.y1)
    hb = (r["V1_a"] + 2 * r["Vn_c1"]) // 2
    yc = ps.activ.cy - ps.activ.cy % 5                      # X jumper on Metal2 in the P band
    for i in (2, 4):
        via(d, "Via1", ps.nodes[i], yc, bottom=False)
    d.rect("Metal2", ps.nodes[2] - hb, yc - hb, ps.nodes[4] + hb, yc + hb)
    d.rect("Metal1", ns.node_m1[0].x0, ns.node_m1[0].y0, ps.node_m1[0].x1, ps.node_m1[0].y1)   # Z strap
    lo = max(m.y1 for m in ns.node_m1 if m) + r["M1_b"] + pad_len // 2
    hi = min(m.y0 for m in ps.node_m1 if m) - r["M1_b"] - pad_len // 2
    rows = [lo, (lo + hi) // 2, hi]
    rows = [y - y % 5 for y in rows]
    link = r["M1_a"]
    if rows[1] - rows[0] < max(r["Mn_a"] + r["Mn_b"], pad_len // 2 + link // 2 + r["M1_b"]):
        raise FrameError(f"{name}: the gap between the bands is too small for three contact rows")
    row_of = {"P": 0, "M": 1, "Z": 2, "NI": 2}
    pads = [poly_contact(d, g.cx - g.cx % 5, rows[row_of[n]]) for g, n in zip(ns.gates, gates)]
    y = rows[2]
    nn, pn = ns.node_m1[2], ps.node_m1[3]
    d.rect("Metal1", nn.x0, nn.y0, nn.x1, y + link - link // 2)          # N (N band) up to the link row
    d.rect("Metal1", pn.x0, y - link // 2, pn.x1, pn.y1)                 # N (P band) down to it
    d.rect("Metal1", pads[0].x0, y - link // 2, pn.x1, y + link - link // 2)
    sh = r["Mn_a"]
    w_pin = max(fr.m2_pitch + r["Mn_a"], ceil_grid(r.area_nm2("Mn_d") / sh))
    plus, minus = ("M", "P") if swap_inputs else ("P", "M")
    for pin, gi in ((plus, 1), (minus, 2)):
        x = pads[gi].cx
        via(d, "Via1", x, rows[row_of[gates[gi]]], bottom=False, top=False)
        xa = min(max(x - w_pin // 2, b.edge_m2), d.width - b.edge_m2 - w_pin)
        yy = rows[row_of[gates[gi]]]
        d.pin("Metal2", pin, Box(xa, yy - sh // 2, xa + w_pin, yy + sh - sh // 2))
    zx = [pads[3].cx, ns.nodes[0]]
    for x in zx:
        via(d, "Via1", x, y, bottom=False, top=False)
    d.pin("Metal2", "Z", Box(min(zx) - hb, y - sh // 2, max(zx) + hb, y + sh - sh // 2))
    return d


register(CellSpec("acel", draw_acel, (Pin("P", "INPUT"), Pin("M", "INPUT"), Pin("Z", "OUTPUT")) + SUPPLY_PINS,
                  function="asymmetric C-element: Z+ = P + M·Z", logic=asymmetric_c("P", "M")))
