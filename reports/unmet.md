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
| gated FIFO forward latency against the ungated one | small penalty (the loop targets 5 / 10 %) | +23.2 % (lv, 20 slices; +22.3 % hv), of which the switch +0.7 / +0.8 % (against the same layout with VDDV tied to VDD) and the cells +22.3 / +21.3 % (that tied block against the ungated one); cycle time +1.1 / +2.3 % (environment measured: producer 186–195 ps, consumer 236–245 ps) | reports/block_fifo4.md | c2rret's core output carries the requests (STA typ stages 1–3 within 0.07 ns of lctl's), but the held outputs are slower: the last stage's Rout comes through the holding stage (STA typ stage 4 0.80 ns against 0.34 ns), and the acknowledges and latch enables stay on the held Z (from the core outputs the testbench loses tokens on wake-up, tests/test_9_block.py); no slice count removes it (the loop sizes the switch against the same layout with VDDV tied to VDD) |
| block density after the kit fill | every density rule of the kit deck on the filled block | AFil.g 26.7–33.3 % (≥ 35 %), M1.j 30.1–32.6 %, M2.j 15.5–19.7 %, M3.j 15.1–17.0 % (≥ 35 %) on all four FIFO blocks; M4.j / M5.j 22.3–24.4 % on the gated ones (the ungated 39–43 % pass); the 800 µm window rules cannot be evaluated on a 65–90 µm block; the filled blocks stay DRC clean | reports/block_fifo4.md (Density after fill), tests/test_9b_density.py | the kit's fill (filler.py, its KLayout metal fillers) keeps its distances from the cells' Activ, GatPoly and wiring and finds too little room in a block this small; global minima are die-level rules the chip meets with what surrounds the block |
| one `adept-slice block fifo4` run | under 5 minutes on 8 cores from cached cells | 861 s with -j 8 for the benches of all twelve measured blocks (the two gated blocks, each again with VDDV tied to VDD, both baselines, the K = 1, 2, 4 sequencer blocks of both flavours), their layouts, signoff and extraction cached; per gated block, when made: P&R 53–65 s, extraction 93 s, DRC/LVS 172–174 s beside them; the active bench 268–646 s and the sleep bench 321–1011 s (each a step's wall time, the wait for a free core included) (reports/block_fifo4.md, wall time per step) | reports/block_fifo4.md | the extracted transients of the ~2000-device PSP netlist dominate (one ngspice process per bench); the active bench's step is bounded at 10 ps so that the environment's bridges see each edge within a step (bounded at 20 ps an active bench of the gated block took 229 s against 358 s, and its reactions came up to 19.5 ps late against a 20 ps tolerance) |
| sizing loop: C-element and keeper widths | widths from the loads, named drives in the loop | slice count only; the controller was redesigned by hand from the block's STA instead (c2rret: requests from the core output, reset in the core; latency penalty +59.9 → +23.7 %), no c2rret drive exists for the loop to choose | reports/loop_fifo4_p10.md, reports/block_fifo4.md | the loop varies the slice count only |
| sizing loop wall time | ≤ 3 min per iteration, ≤ 15 min per penalty on 8 cores | 10 % in 2228 s (both flavours, from the block's N = 20 and two earlier counts, two rounds each), 5 % in 1236 s (from the 10 % counts: lv two rounds, hv one), -j 8 on a quiet machine; per count 298–555 s (the flavours side by side, a round's counts side by side, one ngspice thread each) | reports/loop_fifo4_p10.md, _p05.md (wall time per step) | the active bench of the extracted block (10 handshakes) and its VDDV-tied reference are most of a round (234–505 s each here; the step bounded at 10 ps so that the environment's bridges see each edge within a step); P&R with another thread count routes differently (lv N = 2: switch penalty 7.27 / 7.28 / 7.48 % in three routes with the earlier bench) |
| sleep sequencer: peak inrush and wake-up against waking all slices at once (chain bench: extracted `seq` stages and 20 `hdr_lv_x2`, the FIFO's measured VDDV load 5.42 pF) | inrush at K = 4 ≤ ⅓, wake-up within 2× | inrush 0.30× with a VDDV per group (0.35× on one shared VDDV; 0.42× / 0.48× against one `seq` driving all slices); wake-up to VDDV 95 % 3.1× (2.6× shared), request → last ACK 3.4× against K = 1 | reports/sequencer.md, tests/test_10_sequencer.py | at a third of the peak the rail's charge alone takes ≥ 1.6× the all-at-once time with a flat current, and a group switching into its capacitance draws its peak first; the two targets conflict for this load |
| sleep sequencer in the FIFO block: K = 1, 2, 4 on the extracted blocks, lv and hv slices | inrush at K = 4 ≤ ⅓ of K = 1, wake-up within 2× | lv: inrush 5.15 / 3.77 / 2.91 mA (K = 4: 0.57× of K = 1), WAKE → READY 1.35 / 2.12 / 3.78 ns (2.8×); hv (groups of row pairs): inrush 2.67 / 2.33 / 2.35 mA (0.88×), WAKE → READY 2.48 / 3.52 / 5.39 ns (2.2×); all routed, DRC clean, LVS match, tokens kept | reports/block_fifo4.md ("Sleep sequencer in the block") | one shared VDDV: the first group charges the whole rail alone and the later ones find it already up (the hv slices' thick-oxide gates slow every group's edge, so even K = 1 draws a low peak); the chain bench (reports/sequencer.md) shows the two targets conflict for this load (a third of the peak needs ≥ 1.6× the time even at a flat current) |
| ohc_f asleep leakage holding 1 | ≤ ohc's (3.1 nW at tt125, reports/pg_cells.md) | 309 nW at tt125, 48 nW at slow (holding 0: 3.1 nW / 0.42 nW) | reports/sequencer.md | the NMOS pass device leaves the holding node a threshold below VDD; a PMOS keeper on H would fix it (not the seed's circuit, not drawn) |
| footer gating unmodified kit cells | footer off cuts the gated kit cells' leakage | not at all: kit LVS joins `VSS\|VSSV`, extraction merges them; off-state current = ungated current, all through the substrate (numbers in the report) | reports/switch.md (Footer isolation), tests/test_5_footer.py | kit cells' P+ rail taps on VSSV; an nBuLay + NWell ring isolates them (kit DRC clean, LVS match, measured) but no cell or flow step draws it |
| cells of ours without a substrate tap on VSSV (what the footers can gate) | footer-gated variants of our logic cells | none drawn (every cell carries the rail tap) | — | not drawn yet |
