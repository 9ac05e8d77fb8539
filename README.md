# adept-slice

Sizes and lays out power-gated asynchronous control slices for IHP SG13G2 (1.2 V): pitch-matched cells that
abut the kit's `sg13g2_stdcell` rows, drawn with gdstk from a table of the kit's own rule values, checked with
the kit's DRC and LVS.

## Set-up and use (a fresh chip machine)

```
make          # creates .venv, installs our Python packages, signs off every cell, runs the rule-edge test
make test     # the test suite (pytest, parallel)
```

`make` leaves `reports/signoff.md`, `reports/rule_edges.md` and `lef/adept_slice.lef`; built GDS and tool runs
go to `build/` (not tracked; a rerun only redoes what changed). The kit is expected at `$PDK_ROOT/ihp-sg13g2`
(default `/opt/pdk`) and ORFS at `$FLOW_HOME` (default `/opt/orfs/flow`); the kit's DRC/LVS scripts run with
`/opt/eda/bin/python` (override with `ADEPT_KIT_PYTHON`).

## Command line

```
adept-slice list                       # cells and their widths
adept-slice build CELL…|all            # GDS into build/CELL/
adept-slice drc CELL…|all              # kit run_drc.py: every table but density, extra rules on
adept-slice lvs CELL…|all              # kit run_lvs.py against cdl/CELL.cdl (match message + no port mismatch)
adept-slice abut CELL…|all             # DRC of the cell among kit cells, itself and mirrored, flipped rows above/below
adept-slice rule-edges                 # reports/rule_edges.md
adept-slice signoff [CELL…|all]        # all checks + LEF + reports/signoff.md; exits 1 if a cell fails
```
`-j N` sets how many cells run in parallel (default: all cores).

## Layout of the project

| path | what |
|---|---|
| `adept_slice/rules.py` | the one rules table: kit rule values by rule ID, frame values, kit layer names |
| `adept_slice/draw.py` | drawing primitives: MOS (lv/hv, n/p, fingers), contacts, vias, rails, taps, wells, pins |
| `adept_slice/cells/` | one module per cell family (`tie.py`, `tap.py`, `fill.py`) |
| `cdl/` | hand-written CDL, one file per cell |
| `adept_slice/kit.py` | the kit DRC/LVS runners and result parsing, cached under `build/` |
| `adept_slice/checks.py`, `compose.py` | per-cell DRC, LVS, abutment with kit cells |
| `adept_slice/lef.py` | LEF from the drawn pin shapes and labels |
| `adept_slice/ruleedges.py` | rule-edge structures |
| `tests/` | layered: rules → primitives → cells → rule edges |

## Frame

Row 3.78 µm, site 0.48 µm, Metal1 rails 0.44 µm centred on the cell edges (VSS at the bottom, VDDV at the top),
P+ substrate tap under VSS and N+ NWell tap under VDDV in every slice, logic NWell drawn as the kit cells'
(y 1.75 µm to 0.39 µm above the top edge, 0.24 µm past the sides) so that wells merge across abutment. Signal pins
are Metal2 rectangles one router track pitch plus a wire wide (pitch from ORFS `make_tracks.tcl`), so a vertical
Metal2 track crosses them wherever the cell is placed.
