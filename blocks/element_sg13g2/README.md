# cpe_element_sg13g2: the tunable constant-phase element on IHP SG13G2 (issue 14, phase A)

Same element as `reference/element/` (SKY130): Z = 1/(s^0.5 Ca), Ca = 10 nF/s^0.5 over 1-100 kHz,
four RC sections, tuned by a DC series bias on IN (0-0.7 V) and by the bulk (p-well) voltage on VB
(0-0.9 V through 10 kOhm).  Pins `IN RET VB ISO` (ISO takes the place of SKY130's DNW: the
isolation here is nBuLay with an NWell ring).  Measured figures: `datasheet.md` (generated).

## Files
| path | what |
|---|---|
| `kit.py` | the kit as the benches use it: corner sections (`cornerMOShv/RES/DIO.lib`), `.spiceinit` (OSDI) copied into each run folder under `build/`, `PDK=ihp-sg13g2`, one `run()` on `cpelab.spice.run` |
| `tb/cgg.spice`, `tb/rsheet.spice`, `tb/bulk_bias.spice` | characterisation: Cgg(V) of sg13_hv_nmos, R(L) of rhigh and rppd, bulk bias through 10 kOhm |
| `devices.py` -> `device_data.json` | runs them (FET corners x -40/27/85 C, resistor corners x temperatures); every entry carries bench, corner, temperature |
| `sizing.py` -> `sizing.json` | thin SG13G2 sizing: `cpelab.ladder.synthesize` fed with the device data (no copy of the synthesis) |
| `schematic.py` -> `cpe_element_sg13g2.sch/.sym` | generated xschem schematic with the kit symbols (`sg13g2_pr/sg13_hv_nmos.sym`, `rppd.sym`, `isolbox.sym`); netlisted headless with the kit's xschemrc |
| `tb/ztune.spice`, `tb/zac.spice`, `bench.py` | impedance and both tunings per corner/temperature; bench (1) current drive 100 Hz-10 MHz; Monte Carlo |
| `layout/build_layout.py` | layout in KLayout with the kit's PCells (`SG13_dev`: nmosHV, rppd) and klayout.db; `layout/layout_info.json` its committed size record |
| `signoff.py` | build, the kit's KLayout DRC and LVS, result parsing |
| `pex.py` | post-extraction: Magic (kit set-up) devices + parasitic C from the GDS, benches on that netlist |
| `datasheet.py` -> `datasheet.md`, `plots/` | the datasheet, with the section "SKY130 vs SG13G2" |

Make: `make element-sg13g2` (long datasheet with sign-off), `element-sg13g2-short`, `-devices`,
`-sizing`, `-signoff` (`mk/element_sg13g2.mk`).  Tests: `tests/test_sg13g2_*.py`.

## 1. Device choice

**Gate capacitor: sg13_hv_nmos (thick gate oxide, ThickGateOx 44/0) in an isolated p-well.**
SG13G2 has no deep n-well layer; it isolates a p-well with **nBuLay (32/0)** under the region and an
**NWell (31/0) ring** around it, tied by an N+ tap ring (Activ without pSD, contacts, Metal1: pin
ISO).  The kit's LVS deck derives exactly this: `iso_pwell = nBuLay AND holes(NWell)`, and takes the
ordinary substrate as `pwell_sub = ... NOT nBuLay interacting NWell holes`, so the p-well inside the
ring is a net of its own.  That frees the bulk: inside the ring P+ tap strips (Activ + pSD) between
every device row carry VB, the gate capacitors' source/drain go to RET, their gates to the ladder
nodes (the SKY130 topology, README of `reference/element/`).  The kit's `isolbox` recognition
(marker 99/31 touching the ring and the text "isolbox") makes the deck extract the isolation as a
device (S = isolated p-well, I = nBuLay, Bn = substrate), and the schematic carries the kit's
`isolbox` symbol with the layout's box size, so the isolation junctions are simulated too.
Why the thick-oxide device: it is the device rated for the 0.9 V bulk forward bias plus signal
without gate-oxide stress margins of the 1.2 V core device, and it is the analogue of SKY130's
g5v0d10v5 choice.

Measured (tb/cgg.spice, one 20 x 20 um finger, gate against tied S/D/B, 10 kHz):

| | Cgg(0 V) | Cgg(0.7 V) | k = ratio | minimum |
|---|---|---|---|---|
| tt 27 C | 1.351 fF/um^2 | 3.636 | 2.692 | 1.209 at 0.3 V |
| corners x -40/27/85 C | 1.304 .. 1.397 | 3.184 .. 3.917 | 2.441 (ss -40) .. 2.974 (ff -40) | |

The curve's minimum sits at +0.3 V, not at 0 V as on SKY130: the lower threshold of this device
puts 0.7 V past inversion onset, hence the larger tuning ratio (and a steeper, more
corner-dependent Cgg around 0.5-0.7 V).

**Resistor: rppd (not rhigh).**  Both measured with tb/rsheet.spice at W = 0.5 um (the minimum of both):

| | R per um, tt 27 C | corners (res_bcs / res_wcs) | R(85 C)/R(27 C) | R(-40 C)/R(27 C) |
|---|---|---|---|---|
| rhigh | 3238 ohm/um | 0.75 / 1.25 | 0.874 | 1.163 |
| rppd | 508 ohm/um | 0.90 / 1.10 | 1.011 | 0.990 |

Ca scales as R^(a-1) = R^-0.5 and every time constant with R.  rhigh would move Ca by -17 .. +24 %
over corners and temperatures (outside the +-15 % the SKY130 analysis allowed) and the response by
up to 1.53x in frequency (the phase row needs the band margin to cover it: more sections or more
gate area).  rppd moves Ca by -5 .. +6 % and time constants by at most 1.11x, at the price of 6.3x
more resistor length (8.2 mm of 0.5 um poly, about 0.008 mm^2 in straight segments at 1 um pitch);
the element still fits 0.1 mm^2, so rppd wins.

**Bulk bias** (tb/bulk_bias.spice, the element's gate as one 180-finger device through 10 kOhm):
the p-well clamps at 0.66 V (27 C), 0.72 V (-40 C), 0.55 V (85 C) with 24 / 17 / 35 uA; Cgg rises
1.72x / 1.76x / 1.56x.

## 2. Hand analysis: which rows SG13G2 meets (spec/spec.yaml, column `limit_sg13g2`)

Every element row carries an SG13G2 limit with its reason; the SKY130 fields are unchanged
(`tests/test_spec_table.py`, `spec.check_frozen`).  `cpelab.spec.Row.for_kit("sg13g2")` gives the
row as judged on SG13G2; a row without the column keeps its SKY130 limit.

| row | SKY130 | SG13G2 | why |
|---|---|---|---|
| elem_phase | -49 .. -41 | same | rppd and Cgg(0) spread move time constants by <= 1.16x, inside the 1.22 band margin |
| elem_ca_nominal | 8.5 .. 11.8 (revised for res_xhigh_po tempco) | **8.5 .. 11.5** (Release-1 figure) | rppd +-10 %, +170 ppm/K: the SKY130 temperature revision does not apply |
| elem_tune_series | >= 1.35 (brief 1.5 not reachable) | **>= 1.5** (the brief's figure) | k = 2.44 .. 2.97 over corners/temperatures: k^0.5 >= 1.56 |
| elem_tune_bulk | >= 1.10 | same | Cgg x1.56 .. 1.76 at the clamp: >= 1.25 |
| elem_bulk_current | <= 100 uA | same | 10 kOhm bounds it at 90 uA; 35 uA at 85 C |
| elem_area | <= 0.1 mm^2 | same | gate 0.072 mm^2 + rows/taps/ring + resistor strip: 0.097 measured |

## 3. Sizing (sizing.py) and what must become inputs of one kit-parametric sizing

`element_sizing()` takes `KitInputs` (from `device_data.json`): Cgg(0) and k at tt 27 C, rppd R_end
and R per um, and a band margin computed from the measured resistor and Cgg(0) spread over all
corners and temperatures (x1.05): 1.22.  It calls `cpelab.ladder.synthesize(0.5, 10 nF, (1 kHz/m,
100 kHz k m), 4, ripple_budget=2.5)` exactly as `cpelab/sizing.py` does, re-levels Ca on 1-100 kHz,
then maps C onto 36 um x 20 um gate fingers (devices of <= 17 fingers: one layout row) and R onto
straight rppd segments (<= 24 um, even count so both chain ends sit at the strip's bottom).

Constants in `cpelab/sizing.py` that are SKY130-specific and would have to become inputs for the
later merge into one kit-parametric sizing:
- `L_GATE = 20.0` (the combined model's L limit ~20.19 um) -> `l_gate`.
- `W_FINGER_MAX = 20.0` (tiling in the SKY130 p-well) -> `w_finger_max` (36 here: set by the kit's
  latch-up rule LU.b, N+ within 20 um of a p-tap, with taps between rows) and `fingers_max`.
- `RES_W = 0.35` (res_xhigh_po_0p35 fixed width) -> `res_w` (0.5, rppd minimum).
- `RES_SEG_MAX = 60.0` -> `res_leg_max` (24 here, to make the resistor strip as wide as the gate array).
- `BAND_MARGIN = 1.2` (hand figure from SKY130 hh/ll +-15 %) -> `band_margin`, better computed
  from the device data's corner/temperature spread as here.
- `RIPPLE_BUDGET = 2.5`, `V_SERIES_MAX = 0.7`, `A, CA, BAND, N`: element figures, shared, but
  belong with the spec rather than the kit.
- `GRID = 0.01` -> `grid` (SG13G2 0.005 um).
- The device curves: `cgg_at()` and `rxhigh_fit()` read `reference/element/tb/cgg.spice` and
  `rxhigh.spice` (SKY130 benches, combined library, `$MODELS` only) -> the kit's device-data file.
- Device names in `Sizing.table()` and in `size_cap`/`size_res` (`nfet_g5v0d10v5`,
  `res_xhigh_po_0p35`; `m`/`mult` multiplicity) -> `gate_device`, `res_device`, and the kit's way of
  expressing multiplicity (SG13G2: total `w` with `ng` fingers; SKY130: one finger with `m = mult = nf`).
- `size_res`'s segment model R = nseg (R_end + r_um L): same form here for straight segments; bent
  resistors would need the kit's bend term (`res_kappa`, `res_ps`, `res_dw` here).

Result (sizing.json): C1 69.0 pF = 71 fingers, C2 19.9 pF = 21, C3 5.8 pF = 6, C4 1.7 pF = 2,
Cp 0.68 pF = 1 (36 x 20 um class fingers); R1 1096 kOhm = 90 x 23.7 um, R2 317 kOhm = 26 x 23.7,
R3 91 kOhm = 8 x 22.2, R4 26 kOhm = 4 x 12.7, Rp 2698 kOhm = 222 x 23.7 um of rppd; 0.0719 mm^2 of gate.

## 4. Benches

Conditions as SKY130: RET 0 V, VB through 10 kOhm with 1 uF to RET, ISO 1.2 V, voltage drive
(DC series bias + 1 V AC), Ca = geometric mean over 1-100 kHz, worst phase over the untuned state
and both tuning ends.  Corners: the kit's FET sections `mos_tt/ss/ff/sf/fs` (resistors typical) and
resistor sections `res_bcs` (rlo) / `res_wcs` (rhi) with typical FETs; diodes `dio_tt/ss/ff`
follow the FET corner.  Temperatures -40/27/85 C.  21 conditions, all rows pass (datasheet).

**Monte Carlo.**  The kit models mismatch per instance: the `*_mismatch` sections evaluate
`agauss()` inside each `sg13_hv_nmos` subcircuit (delvto, factuo scaled by 1/sqrt(W L m), W, L) and
`gauss()` in each rppd (sheet, W, L).  30 runs, run k with `.option seed = 20240611 + k`, one element
copy each (30 copies in one matrix ran ~20x slower because of the 350 r3_cmc resistor instances
per copy).  Same seeds reproduce every figure; other seeds change them (tested).  Mismatch moves
Ca by well under 0.1 %: the devices are large.

**Kit model issue found: the isolbox has a spurious DC solution.**  With the p-well fed through a
resistor, ngspice's default operating-point search puts the p-well at about -8.6 V (with 0..0.9 V
applied; a standalone isolbox through 10 kOhm reproduces it).  A `.nodeset v(vb)=0` (an initial
guess, not a circuit element) gives the physical solution (p-well = applied voltage minus the
junction current drop); `bench.py` rejects any operating point with the p-well outside 0..VBB,
and a test shows the guard trips without the nodeset.

## 5. Layout, DRC, LVS

`layout/build_layout.py` (KLayout, the kit's PCells through `SG13_dev`, placed and routed with
klayout.db): 6 rows of nmosHV devices (<= 17 fingers each, 36 x 20 um), a P+ tap strip (VB) under
every row and over the last (LU.b), a Metal1 S/D bus per row to a Metal2 RET track, a poly gate bus
with contacts per device and one Metal2 track per device up to Metal3 lanes (IN, g1..g4, RET) over
the top row; NWell ring with N+ tap ring over nBuLay; above the ring on substrate one strip of 350
straight rppd segments (1.0 um pitch) chained by Metal1 jumpers, chain ends to the lanes through
Metal4; a substrate tap strip above tied to RET; pSD/EXTBlock/SalBlock filled across the strip.
356.3 x 271.3 um = **0.0967 mm^2**.

- **DRC**: the kit's `run_drc.py` (KLayout deck `libs.tech/klayout/tech/drc`), deep mode, every
  table plus the extra ("maximal") rule set, density off (a full-chip rule): **0 violations**.
  One KLayout process (`--mp=1`) ran in 85 s under `taskset -c 0,1`; `--mp=2/3` (one process
  per table) took 177-228 s there.
- **LVS**: the kit's KLayout deck (`run_lvs.py`), not Magic/netgen: the KLayout deck is the kit's
  maintained LVS and it understands nBuLay isolation and isolbox; the Magic set-up was not
  evaluated in this phase.  The schematic netlist is xschem's simulation netlist with the kit
  reader's device prefixes (M/R/D for X; values untouched).  Result: every device and net match.
  **Limitation of the kit deck**: its connectivity never joins nBuLay (the isolbox's I terminal) to
  NWell/ntap, so the ISO net of the layout (ring, ntap, Metal1, label) holds no device and the
  isolbox's I terminal is an unnamed net; the kit script therefore reports FAIL for the missing ISO
  port.  `signoff.lvs()` counts LVS clean when the cross-reference (read from the kit's .lvsdb)
  matches everything, IN/RET/VB are the named layout nets, and a geometric check shows the
  ISO-labelled Metal1 contacts N+ tap inside the NWell that overlaps the nBuLay.  This is a
  reasoned substitute for the one port the deck cannot see, not a waiver of a rule.
- **Why straight rppd segments**: a bent rppd (b > 0) never matches: the kit's extractor reports a
  bent rppd's `l` as leg length plus width and `ps` = 0.18 um, while the PCell, the model and the
  xschem symbol take `l` per leg with no `ps` (a one-device check in `/tmp` confirmed: the same
  layout matches only when the schematic states the extractor's numbers).

## 6. Post-extraction
The kit has no KLayout parasitic extraction; its Magic set-up (`libs.tech/magic/ihp-sg13g2.magicrc`)
reads the GDS and extracts the devices (101 gate fingers, 350 rppd segments) and 3207 parasitic
capacitors (`ext2spice cthresh 0`, C only, no wire resistance).  `pex.py` gives the netlist the
element's ports (Magic writes the top cell without them), refuses it if a device count or a pin
net is missing (planted: the IN label left out), and runs the ztune bench at tt 27 C, rhi -40 C,
rlo 85 C, ss -40 C, ff 85 C.  Figures: datasheet.md, "Post-extraction".  The parasitic capacitance
raises Ca by about 4 % and lowers the series tuning ratio (ss -40 C: 1.525 against 1.563 before
extraction, limit 1.5): the thinnest margin of the design.  Each post-extraction AC bench takes
about 45 s (the netlist has ~3600 elements), so CI only checks the extraction itself.

## Open points (phase A)
- Post-extraction with wire resistance (Magic `extresist`) not run; R+C would add the Metal1/poly
  jumper resistance (small against 26 kOhm..2.7 MOhm) and distribute the parasitic C.
- The LVS netlist conversion is ours (prefixes only); the Magic + netgen route (`libs.tech/netgen/
  ihp-sg13g2_setup.tcl`) was not tried as a second LVS.
- ISO-port LVS relies on the geometric tie check above.
- The datasheet's SKY130 column is read from `reference/element/datasheet.md` (or
  `blocks/element/datasheet.md` after the restructuring); it is not re-measured here.
- THD and noise benches were not ported (not asked in issue 14's list for this phase).
