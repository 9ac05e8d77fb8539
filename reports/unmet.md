# Figures not met

The project's one list of targets it does not meet yet (hand-written; each figure quoted from the report that
measures it). `.ci/run` prints it after the tests; `make release` refuses while it holds a row.

| figure | target | measured now | where measured | reason |
|---|---|---|---|---|
| ohc with its keeper contact removed loses Z | lost within 10 µs at tt 125 °C | Z still held at 10 µs (sleep leakage 450× up); lost within 100 µs | reports/pg_cells.md (faults), tests/test_7_pgcells.py | junction leakage of the floating keeper diffusion holds H near 0.66 V; the physics does not give 10 µs |
| ohc area against the kit's holding cell | ≤ sg13g2_sighold (9.07 µm²) | 25.40 µm² (2.8×) | reports/pg_cells.md | ohc has an A→Z path and a buffered output; sighold is a bus keeper |
| c2ret asleep leakage against a c2 left on VDD | ≤ 1.0× | 1.34× on 3.7× the area | reports/pg_cells.md | the retention stage leaks on VDD; the saving is the rest of the block |
| acel delay against the kit composite (sg13g2_a21o), best drive | ≤ 1.0× delay at ≤ its area and energy, 3 corners | acel_x2: 1.30 / 1.33 / 1.28× delay (typ/slow/fast), 1.14× area, 1.22× energy | reports/kit_compare.md | contact rows cap the widths at 600/860 nm; the kit a21o is wider and has no wiring parasitics; a redesign (P next to N) measured 1.2× in schematic |
| c2r delay against the kit composite, best drive | ≤ 1.0×, 3 corners | c2r_x2: 1.04 / 1.05 / 1.05× (only the RESET_B arc; A/B arcs 0.97–0.99×) | reports/kit_compare.md | reset device at the foot of the pull-down; moving it next to N is a redesign not drawn |
| c3 delay against the kit composite | ≤ 1.0×, 3 corners | 1.19 / 1.20 / 1.14× (no drive: four contact rows leave no width) | reports/kit_compare.md | needs another contact arrangement or topology |
| gated FIFO forward latency against the ungated one | small penalty (the loop targets 5 / 10 %) | +23.7 % (lv, 20 slices; +22.2 % hv), cycle time −1.2 % / −1.1 % (was +59.9 % with c2ret behind kit reset gates) | reports/block_fifo4.md | c2rret's core output carries the requests (STA typ stages 1–3 within 0.07 ns of lctl's), but the held outputs are slower: the last stage's Rout comes through the holding stage (STA typ stage 4 0.80 ns against 0.34 ns), and the acknowledges and latch enables stay on the held Z (from the core outputs the testbench loses tokens on wake-up, tests/test_9_block.py); no slice count removes it (the loop sizes the switch against the same layout with VDDV tied to VDD) |
| block density after the kit fill | every density rule of the kit deck on the filled block | AFil.g 26.7–33.3 % (≥ 35 %), M1.j 30.1–32.6 %, M2.j 15.5–19.7 %, M3.j 15.1–17.0 % (≥ 35 %) on all four FIFO blocks; M4.j / M5.j 22.3–24.4 % on the gated ones (the ungated 39–43 % pass); the 800 µm window rules cannot be evaluated on a 65–90 µm block; the filled blocks stay DRC clean | reports/block_fifo4.md (Density after fill), tests/test_9b_density.py | the kit's fill (filler.py, its KLayout metal fillers) keeps its distances from the cells' Activ, GatPoly and wiring and finds too little room in a block this small; global minima are die-level rules the chip meets with what surrounds the block |
| one `adept-slice block fifo4` run | under 5 minutes on 8 cores from cached cells | 1870 s for all ten variants from an empty build/ (the two gated blocks, both baselines, and the K = 1, 2, 4 sequencer blocks of both flavours) with -j 4 beside a full `signoff all` (a loaded machine; the run in the report); earlier, on a quiet 8-core machine: 611 s for the five gated variants then drawn, 452 s for the benches alone of all seven; per gated variant P&R 45–55 s, extraction 40–44 s, DRC/LVS 101–113 s beside them, active bench 240–249 s, sleep bench 354–364 s (the sequencer blocks' 498–511 s) (reports/block_fifo4.md, wall time per step) | reports/block_fifo4.md | the extracted transients of the ~2000-device PSP netlist dominate (one ngspice process per bench). The benches now take ngspice threads where the cores are free (the OSDI models evaluated in parallel, same figures): one gated lv block (N = 8, P&R to both benches) in 104 s with four threads per bench against 187 s (N = 11) with one; the full run starts ten benches on eight cores and keeps one thread each |
| sizing loop: C-element and keeper widths | widths from the loads, named drives in the loop | slice count only; the controller was redesigned by hand from the block's STA instead (c2rret: requests from the core output, reset in the core; latency penalty +59.9 → +23.7 %), no c2rret drive exists for the loop to choose | reports/loop_fifo4_p10.md, reports/block_fifo4.md | the loop varies the slice count only |
| sizing loop wall time | ≤ 3 min per iteration, ≤ 15 min per penalty on 8 cores | whole loops met: 10 % in 759 s (both flavours from the block's N = 20, two rounds each), 5 % in 321 s (from the 10 % counts, one round), on six cores beside a two-core CI run; per round not met: 167–313 s (lv), 261–331 s (hv), the flavours side by side, a round's counts side by side, one ngspice thread each (a round of one count alone on eight cores: 89 s) | reports/loop_fifo4_p10.md, _p05.md (wall time per step) | the active bench of the extracted block (10 handshakes) and its VDDV-tied reference are most of a round (94–242 s each here); P&R with another thread count routes differently (lv N = 2: switch penalty 7.27 / 7.28 / 7.48 % in three routes) |
| sleep sequencer: peak inrush and wake-up against waking all slices at once (chain bench: extracted `seq` stages and 20 `hdr_lv_x2`, the FIFO's measured VDDV load 5.42 pF) | inrush at K = 4 ≤ ⅓, wake-up within 2× | inrush 0.30× with a VDDV per group (0.35× on one shared VDDV; 0.42× / 0.48× against one `seq` driving all slices); wake-up to VDDV 95 % 3.1× (2.6× shared), request → last ACK 3.4× against K = 1 | reports/sequencer.md, tests/test_10_sequencer.py | at a third of the peak the rail's charge alone takes ≥ 1.6× the all-at-once time with a flat current, and a group switching into its capacitance draws its peak first; the two targets conflict for this load |
| sleep sequencer in the FIFO block: K = 1, 2, 4 on the extracted blocks, lv and hv slices | inrush at K = 4 ≤ ⅓ of K = 1, wake-up within 2× | lv: inrush 5.15 / 3.77 / 2.91 mA (K = 4: 0.57× of K = 1), WAKE → READY 1.35 / 2.12 / 3.78 ns (2.8×); hv (groups of row pairs): inrush 2.67 / 2.33 / 2.35 mA (0.88×), WAKE → READY 2.48 / 3.52 / 5.39 ns (2.2×); all routed, DRC clean, LVS match, tokens kept | reports/block_fifo4.md ("Sleep sequencer in the block") | one shared VDDV: the first group charges the whole rail alone and the later ones find it already up (the hv slices' thick-oxide gates slow every group's edge, so even K = 1 draws a low peak); the chain bench (reports/sequencer.md) shows the two targets conflict for this load (a third of the peak needs ≥ 1.6× the time even at a flat current) |
| ohc_f asleep leakage holding 1 | ≤ ohc's (3.1 nW at tt125, reports/pg_cells.md) | 309 nW at tt125, 48 nW at slow (holding 0: 3.1 nW / 0.42 nW) | reports/sequencer.md | the NMOS pass device leaves the holding node a threshold below VDD; a PMOS keeper on H would fix it (not the seed's circuit, not drawn) |
| footer gating unmodified kit cells | footer off cuts the gated kit cells' leakage | not at all: kit LVS joins `VSS\|VSSV`, extraction merges them; off-state current = ungated current, all through the substrate (numbers in the report) | reports/switch.md (Footer isolation), tests/test_5_footer.py | kit cells' P+ rail taps on VSSV; an nBuLay + NWell ring isolates them (kit DRC clean, LVS match, measured) but no cell or flow step draws it |
| cells of ours without a substrate tap on VSSV (what the footers can gate) | footer-gated variants of our logic cells | none drawn (every cell carries the rail tap) | — | not drawn yet |
