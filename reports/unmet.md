# Figures not met

The project's one list of targets it does not meet yet (hand-written; each figure quoted from the report that
measures it). `.ci/run` prints it after the tests; `make release` refuses while it holds a row.

| figure | target | measured now | where measured | issue / reason |
|---|---|---|---|---|
| ohc with its keeper contact removed loses Z | lost within 10 µs at tt 125 °C | Z still held at 10 µs (sleep leakage 450× up); lost within 100 µs | reports/pg_cells.md (faults), tests/test_7_pgcells.py | #5: junction leakage of the floating keeper diffusion holds H near 0.66 V; the physics does not give 10 µs |
| ohc area against the kit's holding cell | ≤ sg13g2_sighold (9.07 µm²) | 25.40 µm² (2.8×) | reports/pg_cells.md | #5: ohc has an A→Z path and a buffered output; sighold is a bus keeper |
| c2ret asleep leakage against a c2 left on VDD | ≤ 1.0× | 1.34× on 3.7× the area | reports/pg_cells.md | #5: the retention stage leaks on VDD; the saving is the rest of the block |
| acel delay against the kit composite (sg13g2_a21o) | ≤ 1.0× at ≤ its area | 235 vs 157 ps (1.50×), 14.52 vs 12.70 µm² (1.14×) | reports/kit_compare.md | #11: needs a drive or a redesign |
| c2 delay against the kit composite | ≤ 1.0× | 247 vs 230 ps (1.07×) | reports/kit_compare.md | #11: drives not drawn yet |
| c3 delay against the kit composite | ≤ 1.0× | 354 vs 299 ps (1.18×) | reports/kit_compare.md | #11: drives not drawn yet |
| c2r delay against the kit composite | ≤ 1.0× | 302 vs 261 ps (1.16×) | reports/kit_compare.md | #11: drives not drawn yet |
| power-gated FIFO block: DRC/LVS clean, extracted figures | measured, lv and hv, with both baselines | not built yet | — | #10 |
| sizing loop winner (lowest energy per handshake at 5 % / 10 % penalty) | `make` ends with it | not built yet | — | #11 |
| sleep sequencer and footer slices | inrush at K = 4 ≤ ⅓ of K = 1; footer rows in switch.md | not built yet | — | #13 |
| views a flow can trust (ohc dont_use, activity through state cells, Yosys models, antenna data, six corners) | as issue #12 lists | not done | — | #12 |
