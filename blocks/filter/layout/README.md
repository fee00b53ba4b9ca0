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

## MIM top-plate straps (issue 13; kit-notes style, measured 2026-12-16, Magic 8.3, sky130A)
`blocks/filter/mim_coupling.py` (`python -m blocks.filter.mim_coupling`; `tests/test_filter_mim_coupling.py`):
cap_mim_m3_1 28.72 x 28.72 um from the kit generator, extracted C-only by the project's flow
(`cpelab.signoff.pex.run_pex`), top plates net A, bottom plates net B:

| structure | met4 of A over capm (um^2) | met4 of A over B's met3 outside capm (um^2) | Magic A-B besides the MIM (fF) |
|---|---|---|---|
| 1 unit, generator's full met4 plate | 802.6 | 0 | 72.5 |
| 1 unit, 2 um strap | 56.7 | 0 | 8.7 |
| 1 unit, 1.2 um strap | 34.0 | 0 | 6.7 |
| 2 x 2, full plates run across the gaps | 3243.5 | 34.0 | 302.2 |
| 2 x 2, 2 um straps | 229.0 | 2.4 | 36.9 |
| 2 x 2, 1.2 um straps | 137.4 | 1.4 | 28.9 |

The MIM devices are extracted alike in every structure (one cap_mim_m3_1 w = l = 28.72 per unit).
- Magic adds ~0.09 fF/um^2 met4-to-met3 over the capm area that met4 covers (72.5 fF / 802.6 um^2),
  plus a fringe (~5-6 fF per strap); the tech file's area term is `defaultoverlap allm4 metal4 allm3
  metal3 84.03` (aF/um^2, style ngspice).  For scale: one unit's MIM value is ~1.66 pF (2 fF/um^2 on
  (28.72 + 0.15)^2 um^2, blocks.filter.design), so a full plate adds 4.4 %.  Cause: the tech file puts `mimcap` on its own plane (cap1,
  planeorder 12, "purposely put out of order"), so capm does not shield met4 from met3 in extraction.
  In silicon capm lies between met3 and met4 and is on met4's net (via3): over capm the met4-met3
  coupling does not exist (the MIM model's value is the capm-met3 capacitance).  So this part is an
  extraction artefact, proportional to met4 area over capm.  The real met4-over-met3 overlap outside
  capm is small: 34 um^2 for the 2 x 2 full plates (~3 fF at 0.09 fF/um^2), 2.4 um^2 with straps.
- Design consequence: reach MIM top plates with narrow met4 straps, not full plates.  The filter's
  C1 (302 units) uses 2 um straps (`placement.C1_STRAP_W`; two via3 columns): met4 covers 7.0 % of
  capm (check `mim_coupling.met4_cover`, limit 10 %, in tests/test_filter_layout.py) and Magic's A-OUT capacitance fell from 22.98 pF
  to 2.72 pF (C-only, the full layout; C1 = 502.6 pF).  Post-layout flt_cutoff at hh -40 C: R+C 1.628
  -> 1.850 kHz, C-only 1.840 -> 1.866 kHz (limit 1.8).  A 1.2 um strap would save another ~22 %, not worth fewer vias.
- Not fixed in the extraction: the ~2.7 pF left (0.54 % of C1) is still mostly the artefact; removing
  it needs a tech-file change (capm shielding) or a post-processing step in `cpelab.signoff.pex`, not
  done (the amplifier's MIM caps would change, not checked).
