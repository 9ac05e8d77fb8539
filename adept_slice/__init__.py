"""adept-slice: power-gated asynchronous control slices for IHP SG13G2.

Stages, lowest first (a stage imports only the ones before it; nothing imports the CLI):
layout (rules, drawing, cells) → verify (kit DRC/LVS, abutment, faults) → sim (ngspice, extraction,
characterisation, equivalence) → views (LEF, Liberty, Verilog, datasheets) → reports → block (P&R, loop) → cli.
`paths` and `jobs` are shared by all."""
