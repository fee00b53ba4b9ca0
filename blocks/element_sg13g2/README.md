# cpe_element_sg13g2: the tunable constant-phase element on IHP SG13G2 (issue 14)

Same element as `blocks/element/` (SKY130): Z = 1/(s^0.5 Ca), Ca = 10 nF/s^0.5 over 1-100 kHz,
four RC sections, tuned by a DC series bias on IN (0-0.7 V) and by the bulk (p-well) voltage on VB
(0-0.9 V through 10 kOhm).  Pins `IN RET VB ISO` (ISO takes the place of SKY130's DNW: the
isolation here is nBuLay with an NWell ring).  Measured figures: `datasheet.md` (generated).

## Files
| path | what |
|---|---|
| `block.py` | the declaration for the registry (`cpelab.blocks.get("element_sg13g2")`): netlists, benches, `CELL`/`FLOW` of the shared sign-off flow with kit `ihp-sg13g2`, planted faults, entry points |
| `kit.py` | the kit as the benches use it: corner sections (`cornerMOShv/RES/DIO.lib`), the kit's `.spiceinit` (OSDI) with `$PDK_ROOT/$PDK` written out into each run folder; `SG13G2` is the runner's kit hook (`cpelab.bench.Bench(kit=...)`); `run()` for the characterisation decks |
| `tb/cgg.spice`, `tb/rsheet.spice`, `tb/bulk_bias.spice` | characterisation: Cgg(V) of sg13_hv_nmos, R(L) of rhigh and rppd, bulk bias through 10 kOhm |
| `devices.py` -> `device_data.json` | runs them (FET corners x -40/27/85 C, resistor corners x temperatures); every entry carries bench, corner, temperature |
| `sizing.py` -> `sizing.json` | SG13G2 device data and drawing rules into the shared, kit-parametric `cpelab.kitsizing.size_element` (the same call as SKY130's `blocks/element/sizing.py`) |
| `schematic.py` -> `cpe_element_sg13g2.sch/.sym` | generated xschem schematic with the kit symbols (`sg13g2_pr/sg13_hv_nmos.sym`, `rppd.sym`, `isolbox.sym`); netlisted headless with the kit's xschemrc |
| `tb/ztune.spice`, `tb/zac.spice`, `tb/zmc.spice`, `benches.py` | `cpelab.bench.Bench` declarations `impedance` (current drive 100 Hz-10 MHz), `tune` (both tunings per corner/temperature), `mc` (30 seeds), and their measures |
| `layout/build_layout.py` | layout in KLayout with the kit's PCells (`SG13_dev`: nmosHV, rppd) and klayout.db; `layout/layout_info.json` its committed size record |
| `signoff.py` | build (KLayout), the kit's KLayout DRC and LVS (second opinion) with result parsing, the Magic LVS reference (`magic_lvs_netlist`), the geometric ISO tie check |
| `pex.py` | post-extraction: Magic (kit set-up) devices + parasitic C from the GDS, benches on that netlist |
| `datasheet.py` -> `datasheet.md`, `plots/` | the datasheet, with the section "SKY130 vs SG13G2" |

Make (the Makefile's patterns): `make element_sg13g2` (long datasheet with sign-off and
post-extraction), `element_sg13g2-short` (CI form into `build/element_sg13g2/datasheet/`),
`element_sg13g2-signoff`, `-layout`, `-drc`, `-lvs`, `-pex`; extras in `mk/element_sg13g2.mk`:
`element_sg13g2-devices`, `element_sg13g2-netlist`.  One bench by hand: `python -m cpelab.bench
element_sg13g2 tune --corner ss --temp -40`.  Tests: `tests/test_sg13g2_*.py`, `tests/test_kitsizing.py`.
CI (short forms, ~4.6 min under `taskset -c 0,1` on a loaded machine): 6 conditions (tt 27, ss -40,
ss 85, rhi -40, rhi 85, rlo 85 C: tt and where each row's worst value sat in the long form) and 10 MC runs; `CPELAB_LONG=1` runs
all 21 conditions, all 30 MC runs and the KLayout LVS second opinion (clean and open net).

## 1. Device choice

**Gate capacitor: sg13_hv_nmos (thick gate oxide, ThickGateOx 44/0) in an isolated p-well.**
SG13G2 has no deep n-well layer; it isolates a p-well with **nBuLay (32/0)** under the region and an
**NWell (31/0) ring** around it, tied by an N+ tap ring (Activ without pSD, contacts, Metal1: pin
ISO).  The kit's LVS deck derives exactly this: `iso_pwell = nBuLay AND holes(NWell)`, and takes the
ordinary substrate as `pwell_sub = ... NOT nBuLay interacting NWell holes`, so the p-well inside the
ring is a net of its own.  That frees the bulk: inside the ring P+ tap strips (Activ + pSD) between
every device row carry VB, the gate capacitors' source/drain go to RET, their gates to the ladder
nodes (the SKY130 topology, README of `blocks/element/`).  The kit's `isolbox` recognition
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

## 3. Sizing: one kit-parametric function (cpelab/kitsizing.py)

Both elements call `cpelab.kitsizing.size_element(a, Ca, band, N, KitDevices)`: device data in, sizes
out.  `design_ladder` synthesises (`cpelab.ladder.synthesize`) over the band widened by the tuning
ratio k and the band margin, and re-levels Ca on 1-100 kHz; `map_devices` maps C onto nf gate fingers
of W x L (`gate_fingers`) and R onto nseg equal straight resistor segments, each with its own end
resistance (`res_segments`).  `KitDevices` carries what differs between the kits:

| field | SKY130 (`blocks/element/sizing.py`) | SG13G2 (`sizing.py`) |
|---|---|---|
| cgg0, k_tune | cgg.spice, 1.289 fF/um^2, 2.05 | device_data.json, 1.351, 2.69 |
| r_end, r_um | rxhigh.spice (res_xhigh_po_0p35) | device_data.json (rppd, W 0.5) |
| band_margin | 1.2 (hand figure, hh/ll +-15 %) | 1.22, from the measured R and Cgg(0) spread over all corners and temperatures (x1.05) |
| l_gate, w_finger_max | 20, 20 um | 20, 36 um (latch-up rule LU.b with taps between rows) |
| res_w, res_seg_max | 0.35, 60 um | 0.5, 24 um (strip as wide as the gate array) |
| grid, rounding | 0.01 um | 0.005 um, 3 decimals |
| seg_basis, even_segments | "total" (count from R/r_um), no | "body" (from (R - R_end)/r_um), yes (both chain ends at the strip's bottom) |

The two `seg_basis` rules and the rounding are the kits' Release-1/phase-A conventions kept so that
neither kit's sizes moved: both sizings are byte-identical to before the merge
(`tests/test_kitsizing.py` checks the SG13G2 record and that both go through the one function).
Kit-side only: SG13G2 splits each capacitor's fingers into device instances of <= 17 fingers (one
layout row).  Bent rppd (legs > 1) is no longer a sizing option: it was never drawn (see section 5).
SKY130's elem11 redesign (robust ladder, limiter) replaces `design_ladder` only; its device mapping
can call `map_devices` with the SKY130 `KitDevices` unchanged.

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
junction current drop); `benches.py` rejects any operating point with the p-well outside 0..VBB,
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
- **Magic DRC**: the kit's Magic set-up (`libs.tech/magic/ihp-sg13g2.magicrc`, Magic 8.3.629),
  style `drc(full)`, through the shared `flow/magic/drc.tcl`: **0 errors** (the spacing cut: > 0).
- **LVS of record: Magic + netgen** with the kit's `libs.tech/magic` and `libs.tech/netgen/
  ihp-sg13g2_setup.tcl`, through the shared flow (`cpelab.signoff`, `Cell.kit = "ihp-sg13g2"`):
  `flow/magic/extract.tcl` (flattened, `ext2spice lvs`) and `flow/netgen/lvs.tcl`, plus the flow's own
  device comparison with exact counts per (model, W per finger, L) (`ng` read as the finger count):
  101 sg13_hv_nmos fingers and 350 rppd segments on both sides, "Circuits match uniquely".  The
  reference is xschem's netlist without its isolbox instance (`signoff.magic_lvs_netlist`): Magic's
  SG13G2 extraction has no isolbox device.  What it does see is the isolation itself: its substrate
  rule excludes `dnwell` (= nBuLay 32/0 on GDS input), so the p-well under nBuLay is its own net (VB,
  the FET bulks) apart from the substrate (RET, the rppd bodies).  Planted: with the nBuLay left
  out (`fault=nobulay`) VB and RET merge and LVS fails pin matching; an open chain jumper fails; one
  gate finger fewer in the reference fails the device comparison.
- **ISO is not verified by either LVS, and is a documented geometric check.**  Why, for each tool:
  Magic's tech connects NWell to dnwell, so the ISO label's net does contain the ring and the nBuLay,
  but no extracted device has a terminal on that net (no isolbox device, no resist class for
  nwell/dnwell: "TBD" in the extract tech), so the ISO pin is a net without devices on both sides
  (netgen: "1 disconnected pin" in each circuit) and an ISO label on a floating metal would match
  just the same.  The kit's KLayout deck has the isolbox device but its connectivity never joins
  nBuLay (the isolbox's I terminal) to NWell/ntap, so the layout's ISO net again holds no device.
  `signoff.iso_tie()` therefore checks the drawing: the ISO-labelled Metal1 contacts N+ tap (Activ
  without pSD) inside the NWell that overlaps the nBuLay; it runs in the sign-off
  (`Cell.extra_checks`) and a test plants the NWell ring's removal to show it fails.  The datasheet
  states it as a geometric check, not as LVS.
- **KLayout LVS, second opinion**: the kit's `run_lvs.py` against the schematic with the kit reader's
  device prefixes (M/R/D): every device and net matches, IN/RET/VB are the named layout nets; the
  kit script's own verdict is FAIL for the ISO port only (reason above).  Also run in the sign-off.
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

## Open points
- Post-extraction with wire resistance (Magic `extresist`) not run; R+C would add the Metal1/poly
  jumper resistance (small against 26 kOhm..2.7 MOhm) and distribute the parasitic C.  `pex.py`
  still runs its own Magic C-only extraction (kit set-up); the shared `Flow.run_pex` now takes the
  kit too but was not switched to for this block.
- ISO-port connectivity relies on the geometric tie check above (neither LVS can see it).
- The datasheet's SKY130 row figures are read from the committed `blocks/element/datasheet.md`, not
  re-measured in the same run; the SKY130 device figures (Cgg, k, gate area, resistor length) are
  computed in the run by the SKY130 sizing.
- THD and noise benches were not ported.
