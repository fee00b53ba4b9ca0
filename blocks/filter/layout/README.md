# frac_lpf layout

Generated, never drawn by hand: `python -m cpelab.signoff filter build` (or `make filter-layout`) runs
`blocks/filter/placement.py`, which builds the element's layout with the element block's own builder
(`cpelab.blocks.get("element").flow`), generates the filter's devices with the kit's Magic generators
and places and wires them with klayout.db into `build/filter/layout/frac_lpf.gds`.

Sign-off: `make filter-signoff` (Magic drc(full) + KLayout kit deck, LVS against the flat reference
`blocks.filter.netlist.lvs_netlist` with exact device counts, C-only PEX);
post-layout rows: `make filter-pex`.  Floor plan and the reasons for the track order:
`blocks/filter/placement.py` and `blocks/filter/README.md` ("Layout").
