"""Cell registry: one module per cell family, each registering its cells with a CellSpec."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from adept_slice.layout.draw import Drawing
from adept_slice.paths import CDL_DIR


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str          # INPUT, OUTPUT, INOUT
    use: str = "SIGNAL"     # SIGNAL, POWER, GROUND
    held: bool = False      # an output kept through a sleep: driven from true VDD and VSS alone (a holding stage,
                            # always-on logic); every other output is lost while its virtual rail is down


# LEF class of the cells placed only inside a switch block (isolated). Not ENDCAP, although OpenROAD's placers
# leave ENDCAP masters alone: its global router then leaves their pins out too (measured on the FIFO block:
# DRT-0215 "Pin sw_r0_s0/SLEEP not covered by guide", DRT-0218), so a header could not be driven. They stay
# CORE, marked by a LEF property and Liberty dont_use; the flow places them itself, between iso_l and iso_r.
SWITCH_BLOCK_CLASS = "CORE"


@dataclass(frozen=True)
class CellSpec:
    name: str
    draw: Callable[..., Drawing]
    pins: tuple[Pin, ...]
    klass: str = "CORE"             # LEF CLASS
    kit_equivalent: str | None = None
    function: str = ""
    params: dict = field(default_factory=dict)
    placement: str = "row"          # "row": anywhere in a row; "pair": with its mirror in the flipped row above
    isolated: bool = False          # placed only inside a switch block (iso_l ... iso_r)
    isolator: bool = False          # closes a switch block (iso_l, iso_r): no well, meaningful only at a block's end
    logic: object = None            # timing.Logic for cells that are characterised
    well: str = "VDDV"              # the NWell it draws: "VDDV" logic well, "VDD" switch well, "both", "none"
    notes: str = ""                 # how to use the cell (its datasheet's "Use" section)

    @property
    def in_block(self) -> bool:
        """Placed only as part of a switch block (by the flow, never by a placer): the block's cells and its
        isolators."""
        return self.isolated or self.isolator

    @property
    def cdl(self) -> Path:
        return CDL_DIR / f"{self.name}.cdl"

    def build(self, **overrides) -> Drawing:
        kw = dict(self.params)
        kw.update(overrides)
        return self.draw(self.name, **kw)


REGISTRY: dict[str, CellSpec] = {}


def register(spec: CellSpec) -> CellSpec:
    if spec.name in REGISTRY:
        raise ValueError(f"cell {spec.name} registered twice")
    REGISTRY[spec.name] = spec
    return spec


def get(name: str) -> CellSpec:
    _load()
    try:
        return REGISTRY[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}; known cells: {', '.join(sorted(REGISTRY))}") from None


def all_cells() -> list[str]:
    _load()
    return list(REGISTRY)


def resolve(names: list[str]) -> list[str]:
    """Expand 'all' and check every name."""
    _load()
    if not names or names == ["all"]:
        return all_cells()
    return [get(n).name for n in names]


def _load():
    from adept_slice.layout.cells import arbiter, celement, delay, fill, footer, footer_holding, header, holding, latchctl, retention, rlatch, sequencer, tap, tie  # noqa: F401  (registration side effect)


SUPPLY_PINS = (Pin("VDDV", "INOUT", "POWER"), Pin("VSS", "INOUT", "GROUND"))
