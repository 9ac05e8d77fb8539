"""fill1/fill2/fill4: rails, substrate tap, logic NWell with its VDDV tap. No devices."""
from adept_slice.layout.cells import SUPPLY_PINS, CellSpec, register
from adept_slice.layout.draw import Drawing, logic_frame


def draw(name: str, sites: int) -> Drawing:
    d = Drawing(name, sites)
    logic_frame(d)
    return d


for n, kit in ((1, "sg13g2_fill_1"), (2, "sg13g2_fill_2"), (4, "sg13g2_fill_4")):
    register(CellSpec(f"fill{n}", draw, SUPPLY_PINS, klass="CORE SPACER", kit_equivalent=kit,
                      function="filler", params={"sites": n}))
