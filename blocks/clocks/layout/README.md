# Clock cell layout (chop_clk)

Generated into build/clocks/ (never committed): `make clocks-layout`, `make clocks-signoff`.

| piece | script | how |
|---|---|---|
| level shifter `ls_1v8_3v3` | `blocks/clocks/layout.py` | 16 devices from Magic's generators (each with its own tap ring), one row, klayout.db wiring (met2 columns to met1 tracks), AVSS p-tap guard ring, met1 pin shapes |
| hd divider `chop_div` | `blocks/clocks/pnr.py`, `flow/openroad/pnr_hd.tcl`, `flow/magic/def2gds.tcl` | OpenROAD: floorplan, tap cells every 14 um and as row ends, met1 rails + met4 straps, placement, fill, TritonRoute; Magic streams the DEF with the cells from the kit's GDS |
| clock cell `chop_clk` | `blocks/clocks/clockcell.py` | divider in a deep n-well with an n-well/n-tap ring (its p-well = DVSS), the two shifters 10 um to its right, met3 phase wires, met4 supply wires with via stacks, outer AVSS p-tap guard ring, pins |

LVS of the divider and the clock cell keeps the hierarchy (`flow/magic/extract_hier.tcl`): netgen
compares each hd cell with the kit's SPICE of it and the top with the cells as matched subcircuits;
the kit's netgen setup ignores tap and fill cells.
