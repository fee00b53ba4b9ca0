# frac_lpf: an order-1.5 low-pass filter with a -30 dB/dec slope (issue 13)

A transistor-level low-pass on SKY130 whose stop band falls at -30 dB/dec **inside the band where the
course's half-order element (`cpe_element`) is specified (1-100 kHz)**.  Phase C (this version) is a
Sallen-Key-type order-1.5 section, laid out and signed off ("Phase C layout"); phase B's cascade (below,
"Phase B") is kept in the code as the argued alternative.  Lab 07 (`labs/07/`) teaches the SK section.  Measured figures: `datasheet.md` (long form,
generated; plots in `plots/`).  Spec rows: `flt_*` in `spec/spec.yaml`.

## Phase C: the Sallen-Key-type section (the signed-off circuit)
```
 IN --R1--+--R2--+-- X --[M1 pfet follower, body = source]-- OUT --(1 pF load)
          |      |                                          |
          A    element (X to RET = GND; VB, DNW pins)       |
          |                                                 |
          +-----------------------C1 (MIM)------------------+
```
H(s) = 1/(R1 R2 C1 Ca s^1.5 + (R1+R2) Ca s^0.5 + 1) = a/(s^1.5 + b s^0.5 + a), a = 1/(R1 R2 C1 Ca),
b = (R1+R2)/(R1 R2 C1): the form of paper `004_d95ecc5d8233f266.txt` eq. 12 (a unity-gain Sallen-Key with
the grounded capacitor replaced by the element).  Why it and not the cascade: its error term against the
s^1.5 asymptote is b s^0.5/s^1.5, falling as 1/f; the cascade's falls as 1/sqrt(f), so the cascade needed
80-800 fc (400 kHz-4 MHz), above the element's band, where the redesigned element (elem11) is no longer
half-order (its phase leaves -49..-41 deg at ~376 kHz).  Here the closed form (element as Rp || CPE,
ideal buffer) fits -29.59 dB/dec over 10-100 kHz with the cut-off at 2.3 kHz.

Design (`design.sk_design`, run by `python -m cpelab.blocks filter design` / `datasheet.md`): the shape is
paper 004's a0, b0 at alpha = 1.5 (no peaking, frequency-scaled with b ~ w0, see "Paper 004's
equations" below), R2 = 0.4 R1, R1 + R2 = b/(a Ca), C1 = (R1 + R2)/(R1 R2 b); the scaling frequency is
solved so that the closed form **with the element's DC resistance Rp** has its -3 dB point, relative to
the 100 Hz gain, at fc = 2.3 kHz.  With Ca = 10.000 nF/s^0.5 (phase-B element): R1 = 511.9 kOhm (2 x
res_xhigh_po_0p35 L = 34.73 um), R2 = 204.8 kOhm (L = 27.79 um), C1 = 508.1 pF = 305 x cap_mim_m3_1
28.72 x 28.72 um (MF in the schematic); with elem11's Ca = 9.894: 517.3 / 206.9 kOhm, 502.6 pF (302 units).
Why R2/R1 = 0.4 and fc 2.3 kHz (measured on elem11 by a preview merge before it landed; the landed element gives the same figures): with R1 = R2
and 2.5 kHz the slope reached -32.23 dB/dec (ll 85 C, bulk 0.9 V) and the cut-off 4.16 kHz: elem11's
in-band phase is -47.7 deg (order ~0.53, -0.6 dB/dec on the s^1.5 term) and the buffer floor Rout/R1
steepens the fit further.  A larger R1 lowers that floor at the same a, b (the ideal response is unchanged);
the price is C1 (+27 %).  R2/R1 = 0.5 gave -31.86, 0.33 gave -31.47 dB/dec at the worst corner
(C1 467 / 557 pF); 0.4 (C1 ~ 505 pF) gives -31.64.  Doubling the follower current instead (200 uA)
moved the worst slope only to -31.95.  The cut-off design value 2.3 kHz centres the measured corner
spread (ratio 1.93) in the row.

Buffer: M1 pfet_g5v0d10v5 W/L = 80/0.5, gate on X, source = body = OUT (own n-well, gain 0.99), drain
GND; M2 (100/2) sources ~100 uA from VDD, a x10 mirror of M3 (10/2, diode) with Rbias = 210 kOhm
res_xhigh_po to GND (~10 uA).  Supply 110 uA (79-137 uA over corners and temperature) at 3.3 V.
Why a follower and why 100 uA: the element's node X sits at the series bias (0-0.56 V DC, V(X) in the
datasheet), at or near ground, and its RET is the substrate (no negative rail), so a 0/3.3 V OTA could
not follow it; the pfet follower shifts it up by Vsg ~ 1.1 V (OUT DC 0.9-1.8 V), and the shift does not
matter because C1 carries no DC.  The section closes its loop through C1 at OUT, so IN reaches OUT
through R1 and C1 into the buffer's output resistance: a stop-band floor of Rout/R1.  Measured |H|
at 0.3-3 MHz: -51.5 dB at tt 27 C, -53.4 at hh -40 C, -50.0 at ll 85 C, i.e. Rout ~ 0.7-1.1 kOhm
(estimate: |H| x nominal R1, measured with R1 = R2 = 342 kOhm).  With R1 = 517 kOhm (this design, elem11)
|H| at 1 MHz is -54.7 dB at tt 27 C, -56.7 at hh -40 C, -53.0 at ll 85 C (Rout ~ 0.76-1.16 kOhm by the
same estimate).  That floor is in antiphase with the falling response near 100 kHz and steepens the 10-100 kHz
fit (closed form -29.59 ideal, -30.46 with Rout 800 Ohm); measured -30.2..-31.1 dB/dec on the phase-B
element, -29.74..-31.64 on elem11 (landed; datasheet.md).  **Above ~200 kHz the filter does not fall
further: the stop band is specified as a slope over 10-100 kHz, and its depth is about -45..-54 dB at
100 kHz (column "gain at 100 kHz").**  An output stage with lower Rout (more current or a
flipped-voltage follower) would deepen it; not done.

Area: C1 is 302 MIM units of 28.87 um (plates 0.254 mm^2; 18 x 17 units at the generator's pitch
cover 0.29 mm^2 as drawn), about 3x the element (0.091 mm^2 on elem11); the drawn filter's bounding box
is 0.531 mm^2 ("Phase C layout").  MIM (2 fF/um^2) rather than
MOS: (1) both plates float at different DC levels (A at 0-0.56 V, OUT about 1.1 V higher), so a MOS
capacitor would sit at Vgs ~ 1.1 V, near threshold of the g5v0d10v5 devices, where its capacitance
moves with the signal and the series bias (kit-notes: nfet gate capacitance 1.29 to 2.64 fF/um^2 between
0 and 0.7 V) and C1 sets the cut-off; (2) the thick-oxide MOS capacitance at its best (2.7-2.9 fF/um^2)
is only ~1.4x denser than MIM and a well-based MOS capacitor adds its well-to-substrate junction to
node A, while MIM sits on met3/met4 above the devices (R1, R2, M1-M3 can lie under it); (3) stacking
cap_mim_m3_2 (met4/met5) over cap_mim_m3_1 would roughly halve the footprint (not done, not measured).
C1's c1 pin (MIM bottom plate, met3) is on OUT, the driven node (checked by LVS, "Phase C layout").

Rows (phase C, spec/spec.yaml, each reason written there): slope over 10-100 kHz -30 +- 2 dB/dec; relative
cut-off 1.8-3.9 kHz; series tuning ratio >= 1.3, bulk >= 1.10 (the section maps a Ca ratio k to an fc
ratio of about k; the cascade gave k^1.6); pass band at 100 Hz -2.7..-1.9 dB (Rp against R1+R2); supply
<= 160 uA; the element's phase over the fitted decade (now inside its own band) -49..-41 deg.
Planted faults: an integer-order MIM capacitor (|Z| equal to the element's at fc) in place of the
element gives -44.99 dB/dec and fails flt_slope; R1 and R2 each sized twice too large give a relative
cut-off of 1.324 kHz (and -3.8 dB pass band) and fail flt_cutoff (tt 27 C, elem11).  A 1.29x resistor error (phase B's fault) moves fc by 0.78,
inside the corner spread: the corner-wide cut-off row cannot catch it and does not claim to.

Lab 07 (`labs/07/handout.md`, grader `labs/07/test_grader.py`, reference `reference/lab07/`, proofs
`tests/test_lab07_proof.py`) teaches this SK section: the student derives its design equations and the
grader judges the student's design by the flt_* rows through this block's own bench and verdicts.  Layout ("Phase C layout"): signed off (DRC, LVS,
structure, connectivity, pins) and every row met after C-only and R+C extraction (cut-off margin at
hh -40 C: 3.7 % C-only, 2.8 % R+C; C1's top plates on narrow met4 straps, issue 13); the floor plan is
not compact (0.531 mm^2).

## Phase C layout (issue 13: the SK section drawn and signed off)
`placement.py` builds `frac_lpf` (`make filter-layout`; GDS in `build/filter/layout/`, never committed):
```
  devices:  R1 (2 seg.)  R2  M1  Rbias  M2  M3                +----------------------+
  tracks:   IN VBP OUT A GND VDD VB X   (met3, left edge = pins)  |  C1: 302 x cap_mim_m3_1 |
  +------------------------------------------+  A (met4) ----->|  18 columns x 17 rows  |
  | cpe_element (its own builder, a subcell)  |  OUT (met4) --->|  top plates A, bottom  |
  +------------------------------------------+                  |  plates OUT            |
```
- The element is instanced from the element block's own builder (`blocks.get("element").flow`, never a
  copied GDS); its labels are removed in the copy and its pins are reached where its builder puts them
  (read from its label positions: IN and VB met2 at its top edge, DNW met2 at its left edge, RET met1 at
  its bottom edge; a moved pin is a clear error naming it).  The filter's device cells are named
  `flt_*` and their generated subcells prefixed: the element's own cells are `dev_R1`, `dev_R2`, ...,
  and a clash merged two resistors' shapes in the first build (LVS counted 28 resistors for 23).
- Devices from the kit generators (`cpelab.signoff.gencell`), sizes from the schematic (R1 2 x L 35.1,
  R2 28.08, Rbias 28.5 um of res_xhigh_po_0p35; M1 80/0.5, M2 100/2, M3 10/2 pfet_g5v0d10v5, nf = 1 as
  the schematic, each in its own n-well: M1's on OUT, M2/M3's on VDD).  Every terminal goes to met2 and
  down to its net's met3 track; the source/drain strips jog out of the device first (with L = 0.5 the
  gate drop between them broke met1/met2 spacing), the gate pad is level with the top of its bar.
- C1: 302 units of 28.72 x 28.72 um (the generator stops at 30 um) at the generator's own array pitch
  (31.78 x 30.32 um); per column the top-plate met4 (a 2 um strap over each unit's capm, issue 13) runs up to a bar above the array (A), the
  bottom-plate met4 strip down to a bar below it (OUT); a met4 vertical from each bar reaches its track
  between the element and the array.  c0 (capm, top) is on A and c1 (met3, bottom) on OUT, the driven
  node, so the bottom plate's substrate capacitance loads the buffer, not node A.  The kit's netgen
  setup does not permute MIM pins, so LVS checks the orientation (`faults.c1_swapped_sch` fails it).
- Pins IN, OUT, VB, VDD, GND: met3 pin shapes (70/16) with labels at the cell's left edge, on their
  tracks (`block.pins_at_edge`, an extra check of the sign-off).
- Bounding box 1018.9 x 521.5 um = 0.531 mm^2 (C1 0.29 mm^2 of it, the element 0.09 mm^2).  Not compact:
  the band above the element right of the devices is empty; C1 over the devices (MIM on met3/met4 above
  them) or 13 columns over the element would bring it to ~0.4 mm^2 (not done).
- Coupling: unlike the cascade (-100 dB at 4 MHz), the SK section's fitted decade is at -15..-50 dB and
  X sees |Z| ~ 130 kOhm at 100 kHz: 1 fF from IN to X is ~ -82 dB.  The track order is for short wires;
  phase B's `faults.coupling` (IN along OUT) is dropped because it cannot fail this filter's rows.

Sign-off (`make filter-signoff`; measured on the reference, Magic 8.3, netgen 1.5, KLayout 0.30):
Magic drc(full) 0 errors; KLayout sky130A_mr.drc feol 0, beol 0, offgrid 0; LVS "Circuits match
uniquely", no property errors, device counts and sizes equal per model (the flat reference: xschem's
LVS netlist of the SK schematic with the element's flattened in, `netlist.lvs_netlist`); structure: the
element's n-well ring rule (isolated p-well) holds inside the filter; connectivity through conductors
only: every net in metal, VDD reaches the deep n-well's n-tap, GND the substrate p-tap; pins at the edge.
`cpelab/signoff/connect.py` learned one thing for this block: via3 on a MIM top plate (capm) joins capm
and met4, not the met3 bottom plate under it (before, every MIM's plates were one net to the check;
`tests/test_filter_layout.py::test_connectivity_keeps_mim_plates_apart`).

Post-layout (`make filter-pex` C-only, `make filter-pex-rc` R+C; the long datasheet "After extraction"
(`make filter-rc` adds R+C); tt 27 / hh -40 / ll 85 C, three bias points each, 2026-12-16, C1 with the
2 um met4 straps): every AC row met on both extractions.

| row (limit) | schematic | C-only PEX | R+C PEX | worst margin (R+C) |
|---|---|---|---|---|
| flt_slope (-32 .. -28 dB/dec) | -31.64 .. -29.74 | -31.68 .. -30.14 | -31.51 .. -29.78 | 0.49 dB/dec (ll 85 C, bulk 0.9 V) |
| flt_cutoff (1.8 .. 3.9 kHz) | 1.905 .. 3.667 | 1.866 .. 3.588 | 1.850 .. 3.548 | 2.8 % (hh -40 C) |
| flt_tune_series (>= 1.3) | >= 1.382 | >= 1.375 | >= 1.376 | 5.8 % |
| flt_tune_bulk (>= 1.1) | >= 1.305 | >= 1.181 | >= 1.182 | 7.5 % |
| flt_passband_gain (-2.7 .. -1.9 dB) | -2.254 .. -2.187 | -2.253 .. -2.187 | -2.255 .. -2.189 | 0.29 dB |
| flt_supply (<= 160 uA) | <= 143.9 | <= 143.9 | <= 143.9 | 10 % |
| flt_stopband_floor (information) | -55.6 .. -45.4 dB | -55.4 .. -45.7 | -55.0 .. -45.5 | |

tt 27 C, source 0 V: fc 2.705 (schematic), 2.649 (C-only), 2.622 kHz (R+C).  R+C run: about 6 min
for the extraction and 9 AC runs (35-170 s each with KLU, 3 at a time, machine loaded).

Issue 13 (fixed): with the generator's full met4 plates on C1, R+C failed flt_cutoff (1.628 kHz at
hh -40 C; C-only 1.840).  Magic extracted 22.98 pF A-to-OUT besides the 302 MIM devices (in R+C it
appeared from A to GND instead: the cut-off fell to 2.284 kHz at tt 27 C).  Test structures
(`mim_coupling.py`, layout/README.md "MIM top-plate straps") show Magic counts ~0.09 fF/um^2 of
met4-to-met3 over the capm area that met4 covers (capm is not on the metal stack's planes in the
tech file, so it does not shield); in silicon capm shields it (it is on met4's net), and the real
overlap outside capm is ~1 % of it.  The fix is in the design: each unit's top plate is reached by a
2 um met4 strap (two via3 columns) instead of a full plate, so met4 covers 7 % of capm
(`test_c1_top_plates_reached_by_straps`, limit 10 %) and the extracted A-OUT capacitance is 2.72 pF
(C-only).  The 2.7 pF left (0.54 % of C1) is still mostly the artefact; it is not removed from the
extraction (a tech-file or `cpelab.signoff.pex` change, not proven on the other blocks) and C1 is not
re-sized for it (it moves fc by ~0.5 %, inside the margin).  The element's p-well net
(cpe_element_0.PW) is not meshed in R+C, as in the element's own flow (97k resistors; an R+C AC run
took 6-10 min instead of 35-67 s; meshed, it gave the same cut-off before the fix).

Planted layout faults (`faults.py`, `tests/test_filter_layout.py`): GND's track 0.10 um from VDD's fails
Magic DRC (run on the track band clipped out, `faults.tracks`: the base is clean, the fault gives 2
errors, ~2 s instead of a full-layout run); R2 1.29x long (the ngspice library's sheet resistance) fails
LVS on the device sizes, in CI as the reference extraction against a reference netlist with R2 long
(`faults.r2_sch`), in the long form as a layout rebuilt with R2 drawn long (`faults.r2_long`); C1's
plates swapped fails LVS; the X track deleted fails LVS (long form).

---------------------------------------------------------------------------------------------------
# Phase B (the cascade: its design code and tables below; no longer the lab, not laid out)

## Files
| path | what |
|---|---|
| `block.py` | `BLOCK` for the registry (`cpelab.blocks.get("filter")`): netlist, benches, entry points `datasheet`, `design`, `schematic` |
| `design.py` | design equations: order 1.5, cut-off, the element's **measured** Ca (parsed from the element datasheet) -> Ra, Rb, Cb; closed-form H, |H|, phase, fitted slope, tuning prediction `fc_for(Ca)`; `decade_tradeoff` (where the fitted decade can go); fractional low-pass form of paper 004 (eqs. 12-14) for comparison |
| `schematic.py` -> `frac_lpf.sch`, `frac_lpf.sym`, `cpe_element_inst.sym` | xschem schematic and symbol, **generated** from the design (`python -m blocks.filter.schematic`; `tests/test_filter_design.py` fails when the committed views are stale) |
| `netlist.py` | xschem headless netlist of the schematic (`cpelab.netlist.netlist_schematic`), the element's subcircuit included from the element block's own netlist function (through the registry); rejects any non-kit (ideal) device in the block; planted-fault variants |
| `tb/ac.spice`, `tb/thd.spice`, `tb/noise.spice`, `tb/mc.spice` | benches (ngspice control blocks; `$MODELS`, `$DUT`, `$TEMP`, `$NAME` placeholders of `cpelab.bench`) |
| `benches.py` | `cpelab.bench.Bench` declarations (ac, tune, mc, thd, noise, elem_hf) and their measures; models from `cpelab.models` with `keep=` nfet and pfet g5v0d10v5 |
| `placement.py`, `layout/` | layout script of the SK section: `build(out_gds)` (element's layout via its own builder, devices via `cpelab.signoff.gencell`, C1 array, wiring with klayout.db) |
| `block.py` `CELL`, `FLOW` | the sign-off description (`cpelab.signoff.Cell`): pins, kit devices, flat LVS reference (`netlist.lvs_netlist`), exact device counts |
| `faults.py` | planted layout faults (met3 spacing on the track band, open X track, R2 drawn long or mis-sized in the reference, C1 plates swapped) |
| `postlayout.py` | build, LVS, C-only (or R+C) extraction and the AC bench on schematic and extraction (`make filter-pex`) |
| `verdicts.py` | the flt_* verdicts (datasheet and post-layout section) |
| `datasheet.py` | all benches in one batch, judges the flt_* rows with `cpelab.datasheet.verdict`, writes with `cpelab.datasheet.write`; `--long` writes `datasheet.md` and `plots/`; run times to `build/filter/runtime.log` |

Make: `make filter` (long datasheet), `make filter-short` (CI form, build/filter/datasheet/), `make filter-design`,
`make lab07`.  One bench: `python -m cpelab.bench filter ac --corner ss --temp -40`.
Tests: `tests/test_filter_design.py` (no simulator), `tests/test_filter_bench.py` (benches, planted faults),
`tests/test_filter_layout.py` (DRC/LVS/post-layout, planted layout faults; the KLayout deck on the
reference only with CPELAB_LONG=1), `tests/test_lab07_proof.py` (Lab 07 grader on reference, stub, faults), `tests/test_filter_mim_coupling.py` (MIM top-plate
test structures, issue 13).
Layout: `make filter-layout`, `make filter-signoff`, `make filter-pex`.
The filter does not use `cpelab.ladder` (the ladder is inside the element; the filter's equations are its own).

## Realisation and why
```
 IN --Ra--+--[M1: pfet follower]-- Y --Rb--+-- OUT
          |                                |
       element (X to RET = GND)           Cb (cap_mim_m3_1) + load
```
H(s) = 1/(1 + (s tau_a)^0.5) x 1/(1 + s tau_b),  tau_a^0.5 = Ra Ca,  tau_b = Rb (Cb + CL).
Far above both corners |H| ~ w^-1.5: -30 dB/dec and -135 deg.

Alternatives considered (hand analysis, numbers from `design.py` and the element's sizing):
- **RLC with the element as C** (paper `000_7cc5fc3cb2cd4aaf.txt`, section 5, its eq. 2): needs a
  0.5 H inductor; on chip only as a gyrator (two OTAs and a capacitor), more noise, power and area than
  the whole filter here.  Not chosen.
- **Sallen-Key (unity gain) with the element in place of the grounded capacitor**: gives exactly the
  form a/(s^1.5 + b s^0.5 + a) of paper `004_d95ecc5d8233f266.txt` (eq. 12) with
  a = 1/(R1 R2 C1 Ca), b = (R1 + R2)/(R1 R2 C1).  Two problems: (1) at 5 kHz, R1 + R2 ~ 0.9 |Z_element|
  ~ 350 kOhm and C1 ~ 200 pF (0.1 mm^2 of MIM, as large as the element); (2) in the stop band C1 shorts
  the middle node to the amplifier output, so the response floors at Rout/R1: for -80 dB at 4 MHz the
  buffer would need Rout < 20 Ohm (gm ~ 50 mS), impossible at microamps.  Not chosen.
- **Element in a feedback position** (integrator, KHN/Tow-Thomas loop): the element's RET terminal is the
  substrate tie and the resistor bodies (`blocks/element/README.md`), so the element is grounded only.
  Not possible without redesigning the element.
- **Cascade** (chosen): a half-order R-element section, a buffer, a first-order RC section.  Both
  sections are grounded; the buffer only has to isolate the element node (high impedance) from Rb.
  The price: the cascade approaches its -30 dB/dec asymptote slowly (the "1 +" of the half-order
  section is felt decades above its corner): closed form -28.6 dB/dec over [40 fc, 400 fc], -29.0 over
  [80 fc, 800 fc] (400 kHz-4 MHz, the fitted decade of the row), -29.4 over [200 fc, 2000 fc].

Corner placement: rho = f_b/f_a = 1 (both corners at the pole frequency f_p, where the -30 dB/dec
asymptote meets 0 dB).  The -3 dB cut-off then lies at fc = 0.2266 f_p (solve
|1 + (j x)^0.5|^2 |1 + j x|^2 = 2).  rho = 0.3 or 3 gave a slower approach to -30 dB/dec over the
first decades of the stop band (closed form, design.py).

Design (fc = 5 kHz, Ca = 10.000 nF/s^0.5 measured at tt 27 C): f_a = f_b = 21.99 kHz,
Ra = 1/(Ca (2 pi f_a)^0.5) = 269.0 kOhm (one res_xhigh_po_0p35 segment, L = 36.5 um),
Rb = 1/(2 pi f_b (Cb + CL)) = 657.9 kOhm (2 x 44.63 um), Cb = 10 pF (6 x cap_mim_m3_1 28.72 x 28.72 um),
CL = 1 pF assumed load.  Full table in `datasheet.md`.

### Paper 004's equations 12-14
`design.eq12_response` evaluates the fractional low-pass form with the coefficient polynomials of
eqs. 13-14.  Frequency-scaling s^alpha + b0 s^(alpha-1) + a0 by s -> s/w0 multiplies a0 by w0^alpha
and b0 by w0 (not w0^(alpha-1) as printed in eq. 14): with w0^(alpha-1) the shape of the response
changes with f0 (alpha = 1.5: 2.6 dB peaking at f0 = 100 Hz, 3.0 dB at 5 kHz), with w0 it does not
(no peaking, -3 dB at 0.615 f0 for alpha = 1.5, at any f0).  `tests/test_filter_design.py::test_eq12_frequency_scaling`
checks it.  The cascade realised here is not of that form (it has an extra s^1 term); the issue's
design requirement (order 1.5, -30 dB/dec, cut-off) is met by the cascade's own equations.

## Where the slope is fitted (design review, phase B)
The review asked whether the fitted stop-band decade should lie inside the band where the element is
specified (elem_phase: 1-100 kHz), e.g. by lowering the cut-off so that 10-100 kHz is stop band.
Decision: **no; the cut-off stays at 5 kHz and the slope row stays at 400 kHz-4 MHz**, and the
element's behaviour over that decade becomes a row of the filter (`flt_elem_phase_hf`).  The numbers:

1. The cascade approaches -30 dB/dec slowly.  Closed form (rho = 1), slope over [k f_a, 10 k f_a]:
   k = 1: -24.03, 3: -27.45, 10: -28.70, 30: -29.25, 100: -29.59 dB/dec (`python -m blocks.filter.design`).
   Within the -30 +- 2 row the fitted decade must start at least ~5-10 f_a above the half-order corner.
2. With the decade fixed at 10-100 kHz, that puts f_a at or below ~1-2 kHz and fc = 0.227 f_a at or below
   ~230-500 Hz, i.e. the cut-off leaves the element's specified band at the other end.  Closed form
   (`design.decade_tradeoff`, element as Rp || CPE with Rp = 2.68 MOhm):

   | fc | f_a | slope 10-100 kHz, ideal | with Rp | pass band Rp/(Rp+Ra) |
   |---|---|---|---|---|
   | 227 Hz | 1.0 kHz | -28.71 | -28.16 | -3.36 dB |
   | 500 Hz | 2.2 kHz | -28.02 | -27.52 | -2.40 dB |
   | 1 kHz | 4.4 kHz | -26.93 | -26.48 | -1.76 dB |
   | 2 kHz | 8.8 kHz | -24.66 | -24.29 | -1.28 dB |
   | 5 kHz (chosen) | 22 kHz | -18.35 | -18.08 | -0.83 dB |

   Measured at transistor level (tt 27 C, designs re-sized for fc = 0.5/1/2 kHz with the same code):
   slope over 10-100 kHz -27.82 / -26.76 / -24.54 dB/dec, pass band -2.49 / -1.84 / -1.35 dB, absolute
   -3 dB point 465 Hz / 1.02 kHz / 1.85 kHz.  None reaches -28; at 500 Hz the pass band has already lost
   2.5 dB to the element's DC resistance, and the cut-off, the pass band and the tuning rows would then
   rest on the element below 1 kHz, where its phase is not specified either (its measured band starts at
   750 Hz).  The element's two specified decades cannot hold both the cut-off of this cascade and a
   fitted stop-band decade: one of them has to sit outside.
3. Which one: the cut-off, the pass band and both tuning rows depend on Ca, which the element specifies;
   the slope depends only on the element staying half-order.  So the cut-off stays inside the band and
   the slope is fitted where the cascade has reached its order (80-800 fc).  The element's own rows do
   not cover that decade, so the filter measures it itself: `flt_elem_phase_hf` runs the element block's
   own corner bench (its deck and netlist, through the registry) at the filter's corners and
   temperatures and holds the phase over 400 kHz-4 MHz to the element's own limits (-45 +- 4 deg);
   measured -48.66 .. -42.93 deg in the short form (worst hh -40 C at series 0.7 V).  A capacitor in place
   of the element fails it (-90 deg, tests/test_filter_bench.py).  If a redesigned element (elem11)
   loses its phase above 100 kHz, the filter fails this row, not silently its slope.
4. What the user sees, stated in the datasheet (columns "slope 10-100 kHz", "slope 0.1-1 MHz"): the first
   decade above the cut-off falls at about -18 dB/dec, the second at about -28, the fitted decade at
   -29.3 .. -29.7 dB/dec.  This is the price of the cascade, not of the fit band.
5. The realisation that would reach -30 inside 10-100 kHz: the Sallen-Key form of paper
   `004_d95ecc5d8233f266.txt` (eq. 12, a/(s^1.5 + b s^0.5 + a)), whose error term falls as 1/f rather
   than 1/sqrt(f).  Closed form with the element's Ca (`design.eq12_coefficients`, R1 = R2): fc = 1 kHz:
   slope 10-100 kHz -30.22 dB/dec, R1 = R2 = 433 kOhm, C1 = 502 pF; fc = 3 kHz: -30.13 dB/dec, 250 kOhm,
   C1 = 290 pF (0.15 mm^2 of MIM, twice the element's gate area).  Its stop band floors at Rout/R1 through
   C1, so the buffer needs Rout below ~1 kOhm (hand estimate: gm ~ 1 mS, ~80 uA in the pfet follower) for -50 dB at
   100 kHz.  Not done (phase B); phase C chose the SK section instead.

## Follower and bias (VDD 3.3 V, about 18 uA at tt 27 C)
The series-bias tuning of the element arrives through the signal path (DC-coupled, as the paper's
filter): the element node X sits at 0-0.64 V DC and swings around it, at or below ground at 0 V bias.
A unity-gain OTA on a 0/3.3 V supply cannot drive an output at 0 V, and the element's RET (substrate)
rules out a negative rail.  A pfet source follower does: M1 pfet_g5v0d10v5 W = 40 L = 1, gate on X,
drain to GND, source = body = Y in its own n-well (no body effect: gain 0.99), Y = X + Vsg ~ X + 1.09 V.
The level shift does not matter: Rb/Cb pass it to OUT (OUT DC = X + Vsg, printed per condition).
M2 (W = 10 L = 4) sources the follower current from VDD, mirrored from the diode M3 with
Rbias = 210 kOhm (res_xhigh_po) to GND: I ~ (3.3 V - Vsg)/Rbias ~ 10 uA per branch.  Measured supply
current 13.7-22.4 uA over corners and temperature (flt_supply).  The element's deep n-well tie (DNW)
is on VDD.  M1's gate loads the element node with its gate-drain and gate-bulk capacitance (tens of fF, a hand
estimate from W x L, not measured separately): negligible against the
element's tens of pF.

## Pass band and cut-off
At low frequency the element is its DC resistance Rp (the ladder's termination, 2.68 MOhm), so the
pass band is Rp/(Rp + Ra) = -0.83 dB; measured -0.90 dB at 100 Hz (the follower adds -0.07 dB).  This also
divides the series bias: 0.7 V at the source puts 0.636 V on the element.
Cut-off (flt_cutoff) is defined as the absolute -3.01 dB point (the design's pass band is 0 dB): 4.77 kHz
at tt 27 C against 5.00 kHz designed (the Rp loss pulls it down by 5 %).  Relative to the 100 Hz gain
the -3 dB point is at 7.85 kHz (printed as "fc rel"): the response falls gently between 1 kHz and fc,
as a half-order section does.

## Load
OUT is the passive RC node (Rb = 658 kOhm at DC): the filter is specified into a high-impedance
input of at most ~1 pF (the bench's CL = 1 pF is part of the design's Cb + CL).  2 pF instead of 1 pF
lowers f_b by 9 %; a resistive load RL divides the pass band by RL/(RL + Rb) (RL >= 66 MOhm for
< 0.1 dB).  An output buffer is the next step if the filter must drive a real load (not done).

## Bench conditions (all benches)
Source 50 Ohm, 1 V AC on its DC level (the series bias, 0 or 0.7 V); VB through the 10 kOhm
current-limit resistor and AC-grounded by 1 uF (bench elements, off-chip in use, as for the element);
VDD 3.3 V; CL = 1 pF.  Slope: least-squares fit over 400 kHz-4 MHz (one decade, 40 points/dec); also
printed over 100 kHz-1 MHz and 10-100 kHz.  The fitted decade lies above the element's specified band;
the filter checks the element's phase there with the element's own bench (`flt_elem_phase_hf`, see
"Where the slope is fitted").  Corners: the library's sections
tt ss ff sf fs hh ll (trimmed files, res_xhigh_po temperature coefficient applied as for the element)
at -40/27/85 C; short form (CI): tt 27, hh -40, ll 85 C (the extreme cut-offs).  Mismatch: 30 copies
in one netlist, tt_mm, seed 20261216.  THD: 50 and 100 mV at 1 kHz, harmonics 2-7 of the last 4 of
8 periods.  Noise: `.noise` at OUT, res_xhigh_po body noise switched on (`noisy=1`; the kit model's
body resistor is noiseless in ngspice) and as in the kit.

## Layout (phase B, the cascade; replaced by "Phase C layout" above)
History: phase B's `placement.py` built `frac_lpf` (0.189 mm^2 bounding box, 720 x 262 um): the element's own layout
(built by the element block's builder through the registry; its labels removed in the copy, its pins
become filter nets) at the origin, and right of it one row: Ra, M1, Rbias, M2, M3, Rb (two segments in
one guard ring), six Cb units.  Cb is drawn as 6 x cap_mim_m3_1 28.72 x 28.72 um (the kit generator
stops at 30 um; same 10 pF by the model's area term, and the schematic draws the same six units).
Every device terminal goes up to met2 and down a met2 vertical to a horizontal met3 track of its net
below the devices; the element's terminals (IN, VB, DNW: li or met1 inside its guard ring, under its
met2 lines) are reached by a via stack to met4 and a met4 vertical (the element has no met3/met4).
LVS: the extraction is flat, so the reference is xschem's LVS netlist of the schematic with the
element's LVS netlist (from its sizing, as its builder draws it) flattened into it
(`netlist.flatten_instance`); netgen unique match and equal device counts and sizes per model.

Stop band and coupling: the fitted decade lies at -80..-110 dB, so 0.03 fF from IN to OUT alone
would set a -100 dB floor.  The first floor plan ran the IN and OUT pin tracks side by side under the
element (3 um apart, ~440 um long): after C-only extraction the slope was -12.9..-27.2 dB/dec (fails).
The track order (IN top, a stub at Ra; X ending at M1's gate, left of every OUT drop; OUT lowest, so no
other net's drop crosses it) gives -29.14..-29.84 dB/dec after extraction.  The planted fault
`faults.coupling` (IN on a met4 strip along a 60 um longer OUT track) passed LVS and failed flt_slope
after extraction (phase B's test; dropped with the cascade's layout).

## Planted faults (tests/test_filter_bench.py)
- an integer-order capacitor (cap_mim_m3_1 with |Z| equal to the element's at f_a) in place of the
  element: slope -39.98 dB/dec, fails flt_slope;
- Ra sized with the ngspice library's sheet resistance (x1.29, kit-notes): cut-off 2.93 kHz, fails
  flt_cutoff;
- an ideal R or C planted in the block's netlist is rejected (`netlist.non_kit_lines`);
- the datasheet judge fails flt_slope and flt_cutoff when the tt 27 C condition is the faulty filter;
- a MIM capacitor netlisted as `cpe_element` run through the element's own bench: phase about -90 deg over
  400 kHz-4 MHz, fails flt_elem_phase_hf.

## Not done / open
- (Phase B, the cascade's layout) R+C extraction was not part of the datasheet.  Run once by hand (`make filter-pex-rc`, about
  19 min on a loaded machine, tt 27 / hh -40 / ll 85 C): every AC row met, slope -29.76 .. -29.05 dB/dec,
  cut-off 3.537 .. 5.851 kHz, series ratio >= 1.622, bulk ratio >= 1.228, pass band -0.913 .. -0.892 dB,
  supply <= 22.36 uA.
  the element's layout on main is the one without the issue-8 limiter (elem11): the filter's layout
  reuses whatever the element's builder draws and reads its label positions, so it follows, but it
  has only been signed off with the current one.
- The element redesign (branch `elem11`, not on main yet).  The filter follows it without code
  changes: Ca from the element's datasheet (design re-sized), VB drive from the element's bench
  parameters (`benches.vb_drive`: 50 Ohm, no capacitor), the element's netlist and layout through the
  registry.  A preview by hand (elem11's schematic netlisted into /tmp, design for Ca = 9.894, VB from
  50 Ohm, AC bench at tt 27 / hh -40 / ll 85 C; not committed, not a sign-off): slope over
  400 kHz-4 MHz -28.89 .. -30.84 dB/dec (row met), cut-off 3.93 .. 6.51 kHz (**6.51 at ll 85 C fails
  flt_cutoff's 6.5 kHz**), pass band -0.84 .. -0.86 dB.  elem11's own datasheet gives its phase inside
  -49..-41 deg only up to 376 kHz, so `flt_elem_phase_hf` will fail over 400 kHz-4 MHz: the slope row's
  decade and the cut-off tolerance have to be re-decided when it lands (by the numbers above, not by
  widening the limits).
- Post-layout bulk tuning ratio drops from 1.354 (schematic) to 1.226 at hh -40 C (row >= 1.16 still
  met); not investigated.
- Lab 07 (`labs/07/`, reference `reference/lab07/`): design equations in Python, run only in the sandbox
  (`cpelab.sandbox`, as lab 01), graded by closed form and by simulating the student's values in this
  filter (in the grader's process, on numbers only); no layout part.  Labs 01 and 07 share one call runner,
  `cpelab/sandbox_calls.py`, through `cpelab.sandbox.run_calls`.
- Mismatch: fc sigma 2.5 % (30 samples) is larger than the element's Ca sigma (0.27 %).  Measured
  once by hand (30 copies of a single res_xhigh_po_0p35 L = 36.5 um, tt_mm, seed 20261216): R sigma
  1.28 %; the closed form gives fc ~ Ra^-1.5 Rb^-0.25 near the design point, so the Ra draw alone accounts
  for about 1.9 % (Rb and the element's Ca add about 0.2 and 0.4 %).  A
  wider resistor (res_xhigh_po_0p69 or wider) would reduce it; not done (no row asks for it yet).
- No output buffer (see Load).
