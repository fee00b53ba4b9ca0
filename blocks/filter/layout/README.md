# frac_lpf layout

Generated, never drawn by hand: `python -m cpelab.signoff filter build` (or `make filter-layout`) runs
`blocks/filter/placement.py`, which builds the element's layout with the element block's own builder
(`cpelab.blocks.get("element").flow`), generates the filter's devices (R1, R2, Rbias, M1-M3, the C1
unit) with the kit's Magic generators and places and wires them with klayout.db into
`build/filter/layout/frac_lpf.gds` (the Sallen-Key-type section of `blocks.filter.design.sk_design`).

Sign-off: `make filter-signoff` (Magic drc(full) + KLayout kit deck feol/beol/offgrid, LVS against the
flat reference `blocks.filter.netlist.lvs_netlist` with exact device counts, structure, connectivity,
pins at the edge, C-only PEX); post-layout rows: `make filter-pex` (C-only) and `make filter-pex-rc`
(R+C).  Floor plan and decisions: `blocks/filter/README.md` ("Phase C layout").
