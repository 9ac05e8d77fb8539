"""tap: a well-tie slice. Besides the rail taps every slice has, a P+ column ties the substrate
to VSS up to the NMOS band and an N+ column ties the logic NWell to VDDV down to its edge."""
from adept_slice.layout.cells import SUPPLY_PINS, CellSpec, register
from adept_slice.layout.draw import Box, Drawing, bands, cont_column, logic_frame, tap_height
from adept_slice.layout.rules import rules


def draw(name: str, sites: int = 2) -> Drawing:
    r = rules()
    b = bands()
    d = Drawing(name, sites)
    logic_frame(d, pmos_band=False)
    xc = d.width // 2
    half = tap_height() // 2
    t = half
    # P+ column from the substrate tap up to the top of the NMOS band
    p = d.rect("Activ", xc - half, 0, xc + half, b.n_y1)
    d.box("pSD", Box(p.x0, -t, p.x1, p.y1).grow(r["pSD_c1"]))
    m = cont_column(d, xc, t + r["Cnt_b"] - r["Cnt_c"], p.y1)
    d.rect("Metal1", m.x0, 0, m.x1, m.y1)
    # N+ column from the NWell tap down to where the NWell still encloses it
    n = d.rect("Activ", xc - half, b.p_y0 - r["NW_c"] + r["NW_e"], xc + half, d.height)
    m = cont_column(d, xc, n.y0, d.height - t - r["Cnt_b"] + r["Cnt_c"])
    d.rect("Metal1", m.x0, m.y0, m.x1, d.height)
    return d


register(CellSpec("tap", draw, SUPPLY_PINS, klass="CORE WELLTAP", kit_equivalent=None,
                  function="substrate and NWell tie", params={"sites": 2}))
