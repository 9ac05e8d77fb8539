# adept-slice

Sizes and lays out power-gated asynchronous control slices for IHP SG13G2 (1.2 V): pitch-matched cells that
abut the kit's `sg13g2_stdcell` rows, drawn with gdstk from a table of the kit's own rule values, checked with
the kit's DRC and LVS.

## Set-up and use (a fresh chip machine)

```
make          # creates .venv, installs our Python packages, signs off every cell, the reports, the FIFO block,
              # and ends with the sizing loop's winners (reports/loop_fifo4_p10.md, _p05.md)
make test     # the test suite (pytest, parallel)
```

`make` leaves `reports/*.md`, `lef/adept_slice.lef`, `lib/*.lib`, `verilog/adept_slice.v` and `docs/cells/*.md`; built GDS and tool runs
go to `build/` (not tracked; a rerun only redoes what changed). The kit is expected at `$PDK_ROOT/ihp-sg13g2`
(default `/opt/pdk`) and ORFS at `$FLOW_HOME` (default `/opt/orfs/flow`); the kit's DRC/LVS scripts run with
`/opt/eda/bin/python` (override with `ADEPT_KIT_PYTHON`).

## Command line

```
adept-slice list                       # cells and their widths (µm and sites)
adept-slice build CELL…|all            # GDS into build/CELL/
adept-slice drc CELL…|all              # kit run_drc.py: every table but density, extra rules on
adept-slice lvs CELL…|all              # port order of cdl/CELL.cdl against the cell's pins, then kit run_lvs.py (match message + no port mismatch)
adept-slice abut CELL…|all             # DRC of the cell (a block cell: its switch block) beside every kit CORE cell
adept-slice rule-edges                 # reports/rule_edges.md
adept-slice pex CELL…|all [--mode rc|cc]   # Magic extraction into build/CELL/pex/
adept-slice char CELL…|all [--corner KEY]   # extracted-netlist characterisation at the kit's six corners → lib/*.lib, reports/char_time.md
adept-slice views CELL…|all            # LEF, verilog/adept_slice.v (+ adept_slice_blackbox.v for Yosys), docs/cells/CELL.md
adept-slice equiv CELL…|all [--corner KEY]   # extracted ngspice run against the Verilog model at typ and slow, each timed by its corner's own delays
adept-slice switch-report              # header slices: Ron, Ioff, Cg at 4 corners and the 1.5 V corners, lv L sweep → reports/switch.md
adept-slice topology                   # C-element topology by measurement → reports/c_topology.md
adept-slice kit-compare                # our cells against kit-cell equivalents → reports/kit_compare.md
adept-slice pg-report                  # ohc, c2ret, c2rret: hold through a collapsed VDDV, faults, wake-up → reports/pg_cells.md
adept-slice arbitration-report         # mutex2 races, lctl chain, matched delays against FO4 → reports/arbitration.md
adept-slice signoff CELL…|all          # all checks + LEF + Liberty + equiv → the cells' rows of reports/signoff.md; exits 1 on a failure
adept-slice block fifo4 [--flavour lv|hv|both] [--slices N]   # P&R → GDS → DRC → LVS → extraction → STA (SDC, every corner) → ngspice → reports/block_fifo4.md
adept-slice loop fifo4 [--penalty P] [--flavour lv|hv|both]    # switch sizing from post-layout numbers, at each penalty of the spec → reports/loop_fifo4_pNN.md
adept-slice rerun fifo4 [--penalty P] [--flavour lv]           # the winner's decks in a fresh ngspice, within the spec's tolerance of the loop
adept-slice liberty-check              # the committed Liberty against its benches and neighbours → reports/liberty_check.md
adept-slice unmet                      # targets not met and items not built, from spec/targets.toml and reports/*.json → reports/unmet.md
adept-slice release                    # tarball of the views + fresh GDS; refused while reports/unmet.md has a row
```
Signing off or characterising named cells re-characterises those cells; in the six Liberty files every other
cell keeps the group the file holds (an earlier run's) unless build/ has a run of it as it is now.
`make release` runs the last one. Verbs that take cells need them named (`all` for the library); `VERB --help`
says what a verb does. A missing kit or ORFS (PDK_ROOT, FLOW_HOME), or a tool the verb needs (openroad, sta,
iverilog, vvp, klayout, magic, ngspice, the kit's Python: `cli.NEEDS` lists them per verb), is one line on stderr
and exit 2, checked before the verb starts, so nothing is written. A block run in which a step crashed (as
against a check that ran and failed) writes its report to `build/block/CASE/block_CASE.failed.md` and exits 1;
`reports/block_CASE.md` and its figures stay those of the last run that completed.

## The specification

`spec/targets.toml` is the one place for the project's corners, constraints, limits and targets; code, reports
and tests read it (`adept_slice/spec.py`), and a value in it is written nowhere else:
- corners: the kit's six Liberty corners (name, process, supply, temperature, kit Liberty file, the MOS model
  section every ngspice run at the corner uses) and the device-only corners of the switch and cell studies;
- RC: the OpenRCX rules each corner's STA reads. The platform has one pattern set, `IHP_rcx_patterns.rules`
  (one model; `rcx_patterns.rules`, the name ORFS's config.mk gives, is a link to it), so every corner pairs
  with it and the SDC's early and late derates stand for wire variation; the STA log says which file and model
  it read, and a test compares them with the specification for every run;
- the reference load (four kit `sg13g2_inv_1` inputs) of every cell and block bench;
- the block's timing constraints, from which the block flow writes an SDC per block and corner
  (`block/sdc.py`): input transition, output load, early/late derates, loop-breaking arcs, the latency budget
  Rin → Rout, and each stage's bundling constraint as `set_max_delay` from its data inputs to its latches at the
  stage's request delay timed early (OpenSTA reports `set_max_delay` on a block without clocks; it finds no path
  for `set_data_check` there);
- the Liberty grid and limits: the kit's slew and load indices (an `_xN` cell's loads N times the `_1` ones, so
  that its tables end at the kit's `max_capacitance` of an `_N` output, 0.3 pF times N), `max_transition`
  2.5074 ns (the library default and every input pin), the kit's values. `max_capacitance` on every timed output
  is not the kit's number but the load its cell drives within `max_transition` at every corner: the least load at
  which any of the output's rise or fall transition rows (every arc, every input slew up to `max_transition`, all
  six corners) reaches `max_transition` less the Liberty re-simulation tolerance, rounded down to four digits, at
  most the kit's 0.3 pF times the drive; one value per output in all six files. Every output of the library is
  limited by a rise at the slow corner (1.08 V, 125 °C), from 0.033 pF (`dly_4`) to 0.30 pF (`acel_x2`), about
  0.2 pF for the x1 C-elements. `verify/conform.py` derives the limits again from the six files, and
  `sim/maxcap.py` simulates every output of the extracted cell at its limit (within `max_transition`) and 4–5 %
  past it (beyond), at the corner, arc and input slew that set it. The limit holds with the cell's other outputs
  at the reference load, as characterised: `lctl` with all three outputs loaded at their limits at once rises
  past `max_transition` (Ain 2.62 ns, LE 2.60 ns; `lctl_x2` Ain 2.53, LE 2.51 ns; `sim/maxcap.deck` with the other outputs' loads set to their limits, 2026-12-18), which a Liberty limit per pin cannot say;
- tolerances (Liberty re-simulation, equivalence delay, rerun agreement), the loop's penalties and counts, the
  CI budget;
- targets (figures of the reports, each with its bounds, how it reads and why it is not met yet) and the items
  the specification names (cells, block cases, Liberty entries, figures) that must exist.

Each generated report keeps its figures beside it (`reports/<name>.json`, written by the same run);
`adept-slice unmet` reads them against the targets and the items against what is built, and writes
`reports/unmet.md`.

## What the views tell a flow

- Cells that need a switch block (`CellSpec.isolated`: header slices, `ohc`, `seq`) are LEF `CLASS CORE` with
  `PROPERTY adeptSlicePlacement "switch_block_only"`, and `dont_use` in the Liberty. As `CLASS ENDCAP PRE`
  OpenROAD's placers would leave them alone, but its global router then drops their pins (DRT-0215/0218 on the
  FIFO's SLEEP; tested), so a flow places them itself (FIXED/FIRM) between `iso_l` and `iso_r`, as the block
  flow's switch column does. `ohc_iso`, `c2ret`, `c2rret` and `rlat` carry their own isolation and are placeable
  anywhere.
- Abutment (`adept-slice abut`, the signoff's abut column): every cell is kit-DRC clean beside every kit CORE
  cell of the kit LEF, on both sides, both in both mirrors, in normal and flipped rows, with kit rows above and
  below (`verify/checks.abut_layout`, one layout per cell; a switch-block cell inside its block `iso_l … iso_r`,
  placed as the flow places it). DRC gives a layout and its mirror image the same verdict, so of the eight
  abutments of a cell with a kit cell four are distinct; each row holds those four, and its flipped row the
  other four as drawn. Each cell's abutment layout, unchanged, is one region of a composed layout: the regions
  stacked by translation 100 µm apart (five times the longest rule reach over our layers, latch-up LU_b), and
  the kit's full `run_drc.py` checks the library in 6 runs, one per group of cells of about equal area (every
  table but density, extra rules on, deep mode; each composed layout below the area at which the deck would run
  tables tiled). A cell's verdict is the markers inside its own region; a marker outside every region, a missing
  region or an inconsistent result fails every cell. Runs are kept under `build/abut/`; parallel test workers
  share them. The 41 test cases went from 4560 s to 2404 s summed (2 threads a run, beside a characterisation);
  a planted pSD.b fault in ftr_lv_x1 (`tests/fixtures/faults/abut_ftr_tap_psd_up5.patch`) fails that cell's
  region alone, at the places its layout alone gives. The regions share the deck's derived PWell across the gaps:
  that the net-dependent rules (NW.b, NW.b1, NBL) give each region the verdict it has alone is argued in
  `verify/checks.py`, not shown by a planted fault.
- Datasheets (`docs/cells/CELL.md`) mark each output `held` (driven from true VDD and VSS alone, kept through a
  sleep: holding stages, always-on logic) or `lost` (undefined while its virtual rail is down and until the
  cell has recomputed it): only held outputs may feed state that must survive a sleep.
- Liberty: stateless cells (`dly_*`) have a `function`; state cells keep their `statetable` (outputs with
  `state_function` and `internal_node`) and carry a `test_cell` with the same state as a `latch` (enabled where
  the inputs force the state, data the forced value) — OpenSTA propagates switching activity only through
  ff/latch groups, and a latch group on the cell itself would turn its arcs into latch arcs. `report_power`
  with input activity gives every cell internal and switching power (tested).
- `verilog/adept_slice_blackbox.v`: ports only, `(* blackbox *)`, for Yosys (`read_verilog` +
  `hierarchy -check`); `adept_slice.v` keeps the UDP simulation models.
- LEF signal pins carry `ANTENNAMODEL OXIDE1`, `ANTENNAGATEAREA` (GatPoly over Activ on the pin's net, = W·L of
  the CDL devices it gates; thick-oxide header gates under OXIDE1 too, the only model the kit tech LEF has) and
  `ANTENNADIFFAREA` (source/drain area on the net, = Magic's ad/as), computed from the drawn GDS.
- Datasheets link a small layout picture committed beside them (`docs/cells/img/`); waveforms stay in build/.
- The committed views are checked as they stand (`views/committed.py`, `tests/test_6_committed_views.py`,
  `tests/test_6_liberty_entries.py`): every PIN rectangle of every MACRO of `lef/adept_slice.lef` lies on drawn
  metal of its layer carrying the pin's label in the freshly drawn cell, and the file is line for line what the
  LEF writer writes now. In each of the six Liberty files every arc of the cells' logic has its group and tables
  on the specification's grid, never falling as the load grows. Every delay, transition and internal-power table
  of every arc is re-simulated at three anchor points (middle slew and heaviest load; greatest slew and least
  load; least slew and least load) on an ngspice bench of its own (`sim/arcbench.py`: its own stimulus, the
  file's own thresholds, each arc from the operating point of the vector that forces its state, internal energy
  by the characterisation's definition, tight truncation-error control at light loads) within
  `tolerance.liberty_resim`; every input pin's capacitance against a charge bench of its own (`sim/capbench.py`,
  within `tolerance.liberty_capacitance`, measured 1.05 % at worst) and every `leakage_power` and
  `cell_leakage_power` against a DC bench of its own that checks the state it lands in (`sim/leakbench.py`,
  `tolerance.liberty_leakage`, measured 0.05 %). Every entry of every table is held to its neighbours: what its
  row (in load) and its column (in slew) predict from their two nearest values, in each direction that predicts
  the entries beside it well, and each row and column by its median (limits in the specification's
  `[liberty_check]`, chosen above the worst residual of the committed tables, 0.220, and below what a factor of
  two gives). The tests show that any held value of any table at any corner doubled or halved (about 265,000
  damages), any row or column scaled, a wrong pin capacitance or leakage state, a table halved, its rise and
  fall exchanged, or a table of another corner of its family put in its place is named with cell, related pin →
  pin, table, point and corner (the cases `c-lib-one-delay-halved`, `c-lib-pincap-doubled`,
  `c-lib-delay-halved`). Not seen: a few dozen values a corner near a zero crossing, which the shape check
  leaves out. **What the check finds in the library as it stands** (`adept-slice liberty-check`,
  `reports/liberty_check.md`, target `liberty.entries` in `reports/unmet.md`): 3 findings, all ohc_f's rising-
  output internal energy at the least slew and load (A→Z at fast and typ_1p50V, SLEEP→Z at fast), 2.3–3.2 % below
  the bench: the characterisation's first pass integrates the cell's 100 ns keeper-driven tail at its 20 ps step
  bound and gets the tail's charge wrong, 0.08 fC against −0.007 fC at a 1 ps step (ohc_f A→Z at fast), which at
  0.004 pJ is 3 %; mending it needs the library characterised again (63 min on 8 cores); the tests ask for exactly
  these findings, so any other damage fails. On the library characterised before the energy pass was mended it
  found 46: internal energies at the light-load anchors up to
  17 % off and c2rret's asleep RESET_B→ZC rise transition 2.1–2.4 % off (see Proof, delay, transition and
  internal energy); the shape check then also had to leave out 842 heavy-load rising-output energies that the
  window's cut had made meaningless, and now holds them too.
  CI does not characterise the library again (63 min on 8 cores): the committed files are held to benches, not
  to a regenerated library (`reports/unmet.md`, check `liberty.regenerated`). Cost: about 21 core-minutes more
  than the one-point check, from an empty build/.

## The block: a power-gated four-stage Muller FIFO

The case is written by `adept_slice/block/fifo.py`: bundled data, four-phase, 8 bits; stage 1 adds one,
stage 2 mixes bits (kit logic), matched delays `dly_4`, `dly_2`, `dly_1`, `dly_1` (bundling margins at every
corner in the report, from STA). Three variants, all written by `fifo.netlist`:
- gated: every cell on VDDV; controllers `c2rret` (reset in the core, `B` = !Aout from a kit inverter; the
  stages send their requests on from the fast core output `ZC`, into the next stage's matched delay, and take
  their acknowledges and latch enables from the held `Z`: `ZC` is lost in a sleep, and acknowledges from it lose
  tokens on wake-up, see the `asleep` column and the Use section of `docs/cells/c2rret.md`), data latches `rlat`;
  the primary outputs (`Ain`, `Rout` from `c2rret`'s held `Z`, `Q` from `rlat`) come from VDD holding stages,
  so they are held through a sleep without an `ohc`. A column of `iso_l | hdr_* | iso_r` blocks at the core's left edge, fixed before placement; true VDD
  on Metal3 straps over the column and on a Metal5 strap per row down to the retention cells' VDD pins; VSS and
  VDDV on the Metal1 followpins to a ring in the margin (no grid via inside the core); VDD never touches a rail.
- ungated: `lctl` and `sg13g2_dlhq_1`, all on VDD; kit-only: controllers from kit gates, kit delay cells.

`adept-slice block fifo4` runs, per variant, each step cached under `build/block/fifo4/<variant>/`: Verilog
testbench (Icarus, our and the kit's models; the gated FIFO sleeps with tokens inside: outputs of VDDV-only
cells forced low, VDDV-only state taken to X, then woken and drained), OpenROAD P&R (`block/pnr.tcl`), stream-out
with the kit GDS and ours, kit DRC (all tables but density), our NW.b1 well check, kit LVS (deep; VDD, VDDV, VSS
separate ports), Magic extraction, STA at every corner of the specification (OpenROAD RC extraction with the
corner's rules, read by the timer through SPEF, every driver with a load annotated or the step fails; the
block's SDC written from the specification: see above; handshake arcs cut on purpose,
acknowledge arcs timed one by one with `report_dcalc` because OpenSTA breaks loops before constraints; the
SDC of each run stays beside it under `build/block/fifo4/<variant>/sta/`), and ngspice benches on
the extracted block with an XSPICE producer/consumer/LFSR environment (`block/measure.py`), beside which the
routed block is filled with the kit's own fill (`filler.py` for Activ/GatPoly, the kit's KLayout metal fillers)
and run through the kit's density deck (`block/density.py`; the filled block stays DRC clean, the global
density minima are missed by a block this small: `reports/unmet.md`).

The environment's own delay is stated and measured: `measure.Environment` states the reaction of the XSPICE
producer and consumer (input bridge at mid-swing, gate, half the output bridge's ramp), every active run
measures the four reactions and is void if one strays more than the bench's step from its statement (the
block report prints both), and a stand-in bench checks the environment alone (`measure.env_reactions`; with
the `adc_bridge` delay left at its 1 ns default it reacts in about 1.2 ns and fails). The data change after the producer
withdraws its request. Every output drives four kit `sg13g2_inv_1` (the kit's schematic devices, on a supply of
their own), not a capacitor, so the held outputs carry the gate leakage of real loads asleep. Each gated block
is measured a second time with VDDV tied to VDD (its cells with no switch): the report separates gating's own
cost (gated against tied) from the cells' own effect (tied against the ungated and kit-only FIFOs).
The benches use Gear integration and the KLU solver (the trapezoidal rule rang in the long quiet stretches,
±81 µA from step to step, and once read as a negative idle leakage). The active run stops itself at the tenth
acknowledge (an XSPICE counter and ngspice `stop when`). A sleep left alone would take far longer than any
bench for VDDV to fall (0.83 V after 60 µs), so the sleep bench stands in for a long sleep with a 100 Ω bleed
of the bench's own that pulls VDDV to ground for 200 ns after the switch opens; the block wakes from 0 V and
must return every token pushed in before the sleep, and the standby power is read over two quarters of the
sleep (they must agree).

Sleep sequencer: `adept-slice block fifo4` also routes each gated block (lv and hv slices) with its slices in
K = 1, 2, 4 groups of rows (hv: of row pairs), a `seq` stage after the first row's slices of each group
(`Variant.groups`, `pnr.sequence_column`); the
block's ports are then `WAKE` (high = awake, the first stage's REQ) and `READY` (the last ACK) instead of
`SLEEP`, and the environment sends no request before `READY`. Sequence: `SLEEP_B` low, `WAKE` low; to wake,
`WAKE` high, wait for `READY`, then `SLEEP_B` high. The wake-up figures (inrush, WAKE → READY, the droop on an
always-on inverter neighbour behind a 1 Ω supply path) are a table of `reports/block_fifo4.md`; the stage's own
study (separate and shared rails, matched delay against sensing, faults) is `reports/sequencer.md`.

## The sizing loop

`adept-slice loop fifo4 [--penalty P]` (`adept_slice/block/loop.py`) sizes the header column of the gated FIFO
for the lowest energy per handshake within a delay penalty P (default: each of the specification's, 10 % then
5 %). The first size follows the method of Mutoh et al., "Design method of MTCMOS power switch for low-voltage high-speed LSIs", as "Physical Design Methodology of Power Gating Circuits for Standard-Cell-Based Design" (DAC 2006) applies it in section 4.1, Design Flow, from the
extracted ungated block's own measurements: its peak VDD current, and its delay sensitivity to the supply
(cycle time at 1.20 V and 1.15 V); the slice's Ron from its extracted bench. Every count the search tries is
placed and routed, signed off (DRC, NW.b1, LVS), extracted and simulated twice side by side: as it is, and with
VDDV tied to VDD (the same layout with a switch of no resistance). The switch's penalty is the worse of cycle
time and first-token latency between the two; the penalty against the ungated FIFO (retention cells and
switch together) is reported beside it. A round measures three counts side by side (the first size, its half
and quarter; then the bracket between the largest count that misses and the smallest that meets, split in
four); counts measured by an earlier run are taken first (the 5 % loop starts from what the 10 % one measured).
It stops when the bracket closes, when a smaller count that meets costs more energy, or after four rounds;
the winner then gets the sleep bench (standby, wake-up, inrush, transition energy), and the winner with half
its slices is measured and must miss. Device widths are not varied yet (`reports/unmet.md`).

`adept-slice rerun fifo4` (the smallest penalty by default) copies the loop winner's extracted netlist and bench
decks into `build/rerun/…`, runs them in a fresh `ngspice -b` with the kit's own `.spiceinit`, and writes
`reports/rerun_fifo4_p05_lv.md` (each figure against the loop's, within the specification's rerun tolerance,
10 %); `make` runs it after the loops.

## Package layout

Stages, lowest first; a stage imports only the ones before it, and nothing imports the CLI
(`tests/test_0_package.py` checks both and that the graph has no circle):

| stage | what lives there |
|---|---|
| `adept_slice/layout/` | rules table (`rules.py`), drawing kernel (`draw.py`), composition, build cache, well check; `layout/cells/` one module per cell family, `timing.py` the cells' logic |
| `adept_slice/verify/` | kit DRC/LVS runners (`kit.py`), per-cell checks, switch blocks among kit rows, faults, rule edges, CDL, LEF read by OpenROAD, XOR against the kit cells |
| `adept_slice/sim/` | ngspice runner, Magic extraction (each capacitance once), characterisation, equivalence, the switch bench; the checking benches of their own (arc, pin capacitance, leakage, max capacitance, switch figures, report figures) |
| `adept_slice/views/` | LEF, Liberty, Verilog, datasheets, pictures, release |
| `adept_slice/reports/` | the report commands (switch, topology, kit compare, pg cells, arbitration, signoff, the Liberty check) and the unmet list; `figcheck.py` holds the reports' figures to their benches |
| `adept_slice/block/` | block flow and sizing loop; `blockcheck.py` holds the block's figures to a bench of its own |
| `adept_slice/cli.py` | the command line (top) |

`paths.py` (where files live), `jobs.py` (progress, parallel map), `spec.py` (the specification) and `figures.py`
(the reports' machine-readable figures) are shared by all stages.

## Figures not met

`reports/unmet.md` is the one list of targets not met yet and items not built yet, generated by
`adept-slice unmet` (`make` ends with it) from the specification and the figures the reports keep beside them;
a test fails when the committed list is not the generated one. `.ci/run` prints it after the tests; nothing
else is skipped (no skip/xfail/deselect: a test greps for them).
`-j N` sets how many cells or simulations run in parallel (default: all cores; it also caps the ngspice
processes one command runs at once). Measured on 8 cores (2026-12-17, each beside other runs of ours):
`adept-slice signoff all` (41 cells, six corners, characterisation from scratch) 125 min beside a block run and
three reports, of which the checks 25 min (the exhaustive abutment is about 2.5 core-minutes a cell) and the
characterisation 99 min (13.2 core-hours of ngspice, inflated by the load; `reports/char_time.md`); signing off one new cell
(`c2rret`, 37 arcs) 20 min (2026-12-16); re-characterising the four `_x2` cells at six corners (their load
index now to 0.6 pF) 20 min with -j 4 beside a block run; `make block` (twelve measured blocks: both gated flavours,
again with VDDV tied to VDD, both baselines, the sequencer blocks K = 1, 2, 4 of both flavours) from cached cells
19 min (1131 s) beside that characterisation and three reports, 35 min (2112 s) beside the start of a loop
(2026-12-17); STA at the six corners takes seconds a block; `make loop`: the 10 % loop 77 min (both flavours, two
rounds each, beside the end of a block run and a test run), the 5 % loop 26 min (it starts from the 10 % loop's
counts), on eight cores; the rerun 5 min (the figures in `reports/loop_*.json` and `reports/unmet.md`).
Every ngspice run is one thread (`set num_threads=1` in the `.spiceinit` beside its deck); parallelism is
across runs, at most `-j` at once (`spice.Slots`). One gated block, P&R to both benches, took 187 s that way
(2026-12-16). `CI=true bash .ci/run` in a fresh clone with ../shared beside it and an empty HOME (2026-12-18,
1084 tests): 29 min on 8 cores, 94 min on 2 (`taskset -c 0,1`, beside a run on the other six cores for its
first 40 min), its longest chain the sizing loop's tests (the ungated block and its droop, one round, the
halved winner: about 19 min on one worker); the exhaustive abutment checks are about 100 core-minutes (about
2.5 a cell; `--durations` prints the slowest). `.ci/run` records its own time in `reports/ci_time.md` against
the specification's budget (target ci.wall).

## Cells

| cell | what |
|---|---|
| `c2`, `c3` | Muller C-elements, conventional static complex gate (chosen in `reports/c_topology.md`) |
| `c2r` | `c2` with active-low `RESET_B` (Z = 0 while low) |
| `acel` | asymmetric C-element: `P` alone sets, clearing needs `P = M = 0` |
| `hdr_lv_x1/x2/x4` | header slices, `sg13_lv_pmos` L = 0.2 µm (from the sweep in `reports/switch.md`); lone row |
| `hdr_hv_x1/x2/x4` | header slices, `sg13_hv_pmos`; placed as a row pair (with the mirrored slice in the flipped row above) |
| `iso_l`, `iso_r` | isolators that close a switch block; their width is the NWell budget NW_b1 + both well overhangs |
| `ftr_lv_x1/x2/x4`, `ftr_hv_x1/x2/x4` | footer slices, `sg13_lv_nmos` L = 0.13 µm / `sg13_hv_nmos` L = 0.45 µm: VSSV (bottom rail) to true VSS (Metal3 strap), gate `SLEEP_B` (low = off), top rail VDD; abut every kit CORE cell directly (their well is the row's VDD well; they carry the kit cells' rail-tap implant band under VSSV, and their body tap's pSD keeps pSD.b below the lowest pSD a kit cell draws near its sides). **They gate only cells that carry no substrate tap on VSSV: no kit cell, and none of ours yet** (below) |
| `ohc` | output-holding cell, always-on (PMOS bodies on true VDD): Z follows A while `SLEEP_B` = 1, kept while 0; placed inside a switch block, after the slices (lv, or hv in either row of a pair: its well tap keeps TGO.b from the hv slice's ThickGateOx, which reaches the slice's side) |
| `ohc_iso` | `ohc`'s holding stage (same devices and pins) between two isolations: freely placeable (LEF `CLASS CORE`, no `dont_use`), any kit CORE cell may abut it on either side, in either mirror and flipped row (tested against all of them in one layout); carries the logic-well band across its top edge and stops its VDD strap half a Metal3 space short of the edges so that anything may sit above and below |
| `c2ret` | retention C-element: `c2` core on VDDV fed back from the retained Z, `ohc` stage on VDD; carries its own isolation, abuts kit cells |
| `c2rret` | retention C-element with reset in the core (`c2r`'s) and the core output as a second pin `ZC` (on VDDV: valid awake, the fast path); the core's state comes from the stage's input node H (on VDD, kept asleep), which follows the core output through the pass devices at once, so the core holds its state as a plain C-element does while the held `Z` is still on its way; H runs on Metal3 from the stage into the middle isolation |
| `rlat` | retention data latch (`sg13g2_dlhq_1`'s function): clocked-inverter core on VDDV fed back from the retained Q, `ohc` holding stage on VDD, its own isolation; placeable anywhere like `c2ret` |
| `seq` | sleep-sequencer stage, always-on: `SLEEP` = !`REQ` for its switch group, `ACK` = `REQ` and its own VDDV sensed up (a NAND with a long-channel VDDV device); chained `REQ` ← previous `ACK` (`reports/sequencer.md`); after the slices of its group's first row, with lv or hv slices (as `ohc`) |
| `ohc_f` | output-holding cell for footer rows (the footnote to section 3, Power Gating Specific Cells, of "Physical Design Methodology of Power Gating Circuits for Standard-Cell-Based Design": pull-down keeper, pass devices exchanged), VDD top rail, VSSV passing on the bottom rail, true VSS on a Metal3 strap; holding 1 it leaks more than `ohc` (`reports/unmet.md`) |
| `c2_x2`, `c2r_x2`, `acel_x2`, `lctl_x2` | named drives (wider devices, same frame), compared with the kit composites in `reports/kit_compare.md`. **None drives twice its x1's load in the same transition** (typ Liberty, slowest transition at 0.6 pF against the x1's at 0.3 pF): `c2_x2` 1.40× rise / 1.37× fall, `acel_x2` 1.40× / 1.36×, `c2r_x2` 1.92× / 1.37×, `lctl_x2` 1.91–1.93× / 1.36–1.37× (`c2r_x2` and `lctl_x2` rise as slowly as their x1: their P devices are 620 nm against 600); `reports/unmet.md`, drive.x2 |
| `mutex2` | mutual exclusion: cross-coupled NAND2 latch with a metastability filter per grant (R1, R2 → G1, G2); exclusivity, balance point and τ in `reports/arbitration.md` |
| `lctl` | four-phase latch controller (simple protocol): Rout = Ain = C(Rin, !Aout) with `RESET_B`, `LE` = !Rout for `sg13g2_dlhq_1`; chain test in `reports/arbitration.md` |
| `dly_1` … `dly_4` | matched delays for bundled data: 2 inverting stages, the rising edge through stacks of 1/2/4/6 logic devices, the fall through single devices (about 150 ps to 1 ns rising at typ, under 0.2 ns falling; tracking in `reports/arbitration.md`) |
| `tiehi`, `tielo`, `tap`, `fill1/2/4` | ties, well tie, fillers |

Sleep sequence for `ohc`, `c2ret` and `c2rret`: `SLEEP_B` low before the switch opens, high again after VDDV is back
(`reports/pg_cells.md` measures the wake-up time). State-dependent arcs (`ohc`, `c2ret`, `c2rret` asleep) are Liberty
timing groups with `when`/`sdf_cond` and `if (…)` paths in the Verilog specify blocks. A cell may have
further outputs that are functions of its inputs and state (`mutex2`: G2 = R2 & !G1); the Liberty gives them a
`state_function`, the Verilog an `assign`, and char/equiv time and compare every output.

## Proof, and what it rests on

- DRC is the kit's deck, unmodified (density left to the block). Every run of the kit's `run_drc.py` and
  `run_lvs.py` is bounded (`[kit_drc]` of the specification): each KLayout it starts may use 900 s of processor
  time (a group of abutment layouts uses about 250–600 s), and the run is ended, its whole process group
  with it, after 1800 s of wall time. A run past a bound, like a run whose KLayout crashed, gives no verdict: it
  is made again, three runs at most, and then the check fails naming the bound. The kit deck treats FET diffusion as a
  conductor when it builds nets, so across a header it sees true VDD and VDDV as one net and never asks the
  different-net spacing NW_b1 between the switch well and the logic wells. `adept_slice/wellcheck.py` asks it
  (same rule value, nets traced through taps and metal only) on every switch block and abutment layout.
- LVS is the kit's `run_lvs.py`; a pass needs its match message and no port mismatch. The kit matches a cell's
  pins by name, so a `.SUBCKT` line with two ports exchanged still matches; the LVS check therefore also holds the
  `.SUBCKT` line and the `*.PININFO` line (order and directions) to the cell's pin order (`CellSpec.pins`, the
  order of the LEF PINs and the Verilog ports; tested: every pair of ports of every cell exchanged). The kit
  compares MOS W and L exactly: one manufacturing-grid step of a device's W or L, either way, fails a cell
  (tested on `acel`). A layout without devices
  (fill, tap, isolators) gives no circuit to compare, and a rail pin no device touches (ohc's VDDV, the header
  slices' VSS, the footer slices' VDD, ohc_f's VSSV) is never compared alone, so such rails are compared with
  the cell as the only link between two device cells of its kind of row (`tielo|CELL|tielo` for VDDV/VSS rows,
  isolators included for cells that need a switch block; `ohc_f` or a footer slice for VDD/VSSV rows, which
  carry no substrate tap on VSSV). A short in any rail of any cell fails the cell's LVS (tested: the two rails
  shorted, and each rail to the cell's Metal3 strap). An open does not always: the kit LVS joins P+ taps
  through the substrate (a header's cut VSS matches) and N+ taps through their well (a footer's VDD rail cut
  with its tap matches, the row's well joining the halves), so the LVS check also asks that every Metal1 rail
  of the cell run unbroken across it (tested: a cut in each rail of every cell).
- Equivalence (`sim/equiv.py`) runs every cell with logic at the typical and the slow corner of the specification
  (the typical and slow corners of the design supply's family). The model's specify delays are the typ Liberty's
  (at the second slew of the grid into the reference load); at slow each path gets the slow Liberty's delay at
  the same point, the functions and paths staying the model's. Sequences must agree and every delay be within
  `tolerance.equivalence_delay` of the extracted one.
- No cell is a kit cell: a KLayout XOR (`verify/xor.py`) of Activ, GatPoly and Metal1 of every cell against every
  kit cell, as drawn and mirrored, aligned at their boundaries, finds no equal pair (closest: `tiehi` against
  `sg13g2_inv_1`, a quarter of the union).
- Planted faults live with the tests, never in the product: `tests/fixtures/faults/` holds deliberate test bugs
  (unified diffs of the package's sources, and two edits of a routed block's copy, each beginning "Deliberate test
  bug") that `verify/faults.run_patched` applies to a copy of the package, running the drawing or bench from that
  copy in a process of its own; no generator or bench has a fault parameter. The fault sections of
  `reports/pg_cells.md` and `reports/sequencer.md` apply the same files.
- The reports' figures are held to benches of their own (decks and measurements of their own; they share with
  the reports only the extracted netlists, the kit's netlists and models, and the ngspice runner), both as
  committed and as the reports' code computes them now; a deliberate test bug in each report's bench, applied to
  a copy of the package, must be found naming exactly the figures it damages.
  - Switch slices (`sim/switchcheck.py`, `tests/test_5_switch_figures.py`): every `hdr_`/`ftr_` slice at the
    four device corners and the three 1.5 V corners; Ron and off current from one operating point with a 0 V
    meter on each pin, SLEEP capacitance by constant-current charge of the gate; on the rc extraction (agreement
    with `sim/switch.py`: Ron and Ioff to four digits, Cg within 0.4 %; `tolerance.switch_resim`) and on the
    hand-written CDL (hdr_lv_x1 2503 Ω, hdr_hv_x1 3041 Ω at tt), the extraction at or above the schematic by at
    most `tolerance.switch_wiring` (wiring only adds). The case `c-switch-ron-doubled` and five bugs of our own
    (Ioff doubled, Cg halved, footer Ron doubled, footer gate edge swapped, VDDV not collapsed) are each found.
  - The gated lv block, the one the tests route (`block/blockcheck.py`, `tests/test_9e_block_figures.py`): a
    sleep run and an active run of its own (own environment, data source, bleed, windows, a meter in the
    block's VDD pin): energy per handshake, cycle, latency, peak current, idle, standby, wake-up, inrush,
    transition energy, break-even (recomputed from its own figures) and core area (DEF rows), within
    `tolerance.block_resim` (measured within 1.4 %).
  - `reports/pg_cells`, `sequencer`, `kit_compare`, `arbitration` (`sim/figbench.py`, `reports/figcheck.py`,
    `tests/test_7_pg_figures.py`, `test_8_arbitration_figures.py`, `test_10_sequencer_figures.py`,
    `test_9f_kit_compare_figures.py`): sleep and awake leakage, delays and energies (every arc of a cell in one
    transient, the kit composites written from their functions), drive ratios, the sequencer chain's inrush and
    times, the sense stage, mutex2's balance point and time constant at typ, within `tolerance.figure_bench`
    (measured within 2.6 %); `arbitration.md`, which keeps no JSON, is read from its text.
  Not held yet, each a row of `reports/unmet.md` (kind check): the figures of the hv, VDDV-tied, ungated,
  kit-only and sequenced blocks; the switch report's off current at the switched rail's own supply, its
  channel-length sweeps and footer-isolation experiment; the Markdown-only tables of `pg_cells.md` and
  `sequencer.md` and the FIFO's VDDV load; mutex2 at slow and fast, the four-phase delays and the lctl chain;
  the signoff table's typ delay, energy and leakage columns.
- Characterisation, `equiv` and the reports simulate Magic RC-extracted netlists with the kit's PSP models,
  each capacitance once. Magic's `extresist` adds every coupling capacitance of a net a second time, from the
  net's resistor nodes to the substrate, and `ext2spice` keeps the coupling too where a resistor node keeps the
  net's name (public report against Magic: "extresist converts coupling capacitance to substrate capacitance
  and can double-count preserved coupling caps"); on our cells that put 17–33 % on every Liberty pin
  capacitance. So `sim/pex.py` extracts each cell twice, with resistance and with capacitance and coupling
  only, and writes the resistance extraction with, for every pair of nets, the capacitance extraction's total
  between them (`pex.reconcile`: the pair's capacitors scaled to it, kept where extresist spread them over the
  resistor nodes; a coupling extresist lost is put back between the two nets; a netlist it cannot read is an
  error). `tests/test_3_pex_once.py` holds every port net of every cell to the capacitance extraction within
  5 % (and shows Magic's own netlist failing that).
- Input capacitance is the charge of a rising input from a state where no output of the cell moves, its aux
  outputs included (`Logic.cap_state`), as the kit's Liberty gives it; the inputs of the `dly_*` buffers and
  `seq`'s REQ have no such state and are measured with the outputs switching, which the cell states
  (`cap_switching`) and its datasheet says. `mutex2`'s R1 and R2, mirror images, agree within 5 % at every
  corner (tested).
- Delay, transition and internal energy (`sim/char.py`): each table point runs twice, a pass at a 20 ps step
  bound over the cell's window that finds the output edge, then a pass with time points forced along the input
  ramp and across that edge, which stops just after it. Delay and transition come from the second pass, the
  supply's energy from the second up to its end and from the first after it: the first pass alone put
  light-load internal energies up to 17 % off (ohc_f A→Z rise at fast_1p65V, least slew and load: 0.00729
  against 0.00623 pJ at a 0.25 ps step; `tests/test_6_views.py` holds six points to a 1 ps run). Where the
  output rises, the load's charge the supply gave in the window, C·V times the output's swing over it, is not
  internal energy; taking off all of C·V² where a heavy load's edge outlasts the window (x2 cells at 0.36 and
  0.6 pF at slow) made 154 values negative. The inputs reach an arc's vector one at a time, in the first order of
  the cell's inputs that keeps the state, the sleep control last as the sleep protocol sets it: asleep, a node
  no device drives keeps what the order left (c2rret's asleep RESET_B→ZC rise at the greatest slew: 0.1307 ns
  with SLEEP_B first, 0.1338 ns with it last). Every figure one pass hands the next is that point's own, so a
  failed measurement gives no result, never the point before's.
- Leakage per state is a DC operating point reached from the vector that forces the state (a transient leaves
  stack and holding nodes far from their equilibrium for microseconds).

## Footers and the substrate

Kit cells tie the substrate to their VSS pin with a P+ tap under the rail. Put on a footer's VSSV, that tap
joins VSSV to the common p-substrate that true VSS taps everywhere else: measured (`reports/switch.md`,
"Footer isolation"; `adept_slice/sim/footer_iso.py`), the kit LVS extracts one net `VSS|VSSV` with the footer
shorted, Magic merges VSSV into VSS, and with the footer off the gated kit cells leak through the substrate
exactly what they leak ungated. **A footer cannot gate unmodified kit cells in SG13G2.** The kit's way out is
an isolated p-well: nBuLay closed by an NWell ring (nmosi.b/c/d, NBL.*); around kit cells on VSSV it is kit-DRC
clean, the kit LVS extracts VSSV as its own net and matches, and the footer then gates (cost: about 5 sites
at each end of an isolated run, gated rows in pairs sharing the VSSV rail, and the nBuLay–substrate junction
leakage, all in the report). No cell or flow step draws that ring yet (`reports/unmet.md`). The footer
slices themselves are signed off and serve cells without a substrate tap on VSSV; our logic cells all carry
one today, so such variants are still to be drawn.

## Frame

Row 3.78 µm, site 0.48 µm, Metal1 rails 0.44 µm centred on the cell edges (VSS at the bottom, VDDV at the top),
P+ substrate tap under VSS and N+ NWell tap under VDDV in every slice, logic NWell drawn as the kit cells'
(y 1.75 µm to 0.39 µm above the top edge, 0.24 µm past the sides) so that wells merge across abutment. Isolator
widths follow from the kit wells as drawn, read from the kit GDS over every CORE cell (some overhang their side
by 0.30 µm, not 0.24 µm). Signal pins
are Metal2 rectangles one router track pitch plus a wire wide (pitch from ORFS `make_tracks.tcl`), so a vertical
Metal2 track crosses them wherever the cell is placed.
