"""Layout pictures (PNG) rendered with KLayout's LayoutView, with the kit's layer properties."""
from __future__ import annotations

from pathlib import Path

from adept_slice.layout.rules import LAYER_PROPS, kit_path


def render(gds: Path, png: Path, top: str | None = None, width: int = 800, height: int = 1000) -> Path:
    import klayout.lay as lay
    v = lay.LayoutView()
    v.load_layout(str(gds), True)
    v.load_layer_props(str(kit_path(*LAYER_PROPS)))
    if top:
        cv = v.active_cellview()
        cv.cell_name = top
    v.max_hier()
    v.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    v.save_image(str(png), width, height)
    return png
