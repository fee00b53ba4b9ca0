# cpe_element: the tunable constant-phase element (Release 2)

Z = 1/(s^0.5 Ca), Ca = 10 nF/s^0.5 over 1-100 kHz.  Sizes: `sizing.md` (from `blocks.element.sizing`).
Measured figures: `datasheet.md` (long form, with plots in `plots/`).

## Files
| path | what |
|---|---|
| `cpe_element.sch`, `cpe_element.sym` | xschem schematic and symbol, **generated** from `element_sizing()` by `python -m blocks.element.netlists` (schematic + netlists; `blocks.element.schematic` writes the schematic alone) (do not edit by hand; `tests/test_element_schematic.py` fails when they are not what the current sizing gives) |
| `tb/zac.spice` | (1) impedance, 1 A AC current drive, 100 Hz-10 MHz |
| `tb/ztune.spice` | (2) series-bias and (3) bulk tuning, (4) corners: AC voltage drive on a DC series bias; bulk through 10 kOhm |
| `tb/zmc.spice` | (5) Monte Carlo mismatch: N copies of the element in one netlist, `*_mm` models, fixed seed |
| `tb/thd.spice` | (6) THD of the current at 10 kHz, transient |
| `tb/noise.spice` | (7) `.noise` at IN against 4kT Re{Z} |
| `tb/rtemp.spice` | res_xhigh_po R(T), for the temperature-coefficient check of the trimmed models |
| `tb/cgg.spice`, `tb/rxhigh.spice`, `tb/bulk_bias.spice` | characterisation benches used by the sizing (not this release's) |

Python (package `blocks.element`): `netlists.py` (xschem netlists of the schematic, `netlist(lvs=False|True)`),
`benches.py` (the bench declarations over `tb/` and their measure functions; run one with
`python -m cpelab.bench element series`), `verdicts.py` (element rows judged), `datasheet.py`,
`postlayout.py`, `placement.py` (layout script), `block.py` (the declaration the shared machinery
reads: cell description, benches, entry points).  Shared machinery: `cpelab/bench.py` (runner),
`cpelab/models.py` (trimmed model files), `cpelab/datasheet.py` (writer), `cpelab/signoff/` (flow).
Make: `make element-netlist`, `make element-short` (CI form), `make element` (writes this folder's datasheet).

## Topology and one deviation
Pins `IN RET VB DNW`.  Rp: res_xhigh_po_0p35 segments in series IN-RET; Cp: gate on IN.  Branch k:
R_k (segments) from IN to gk, gate capacitor Mk with gate gk, drain and source on RET, body on VB.
Resistor bodies on RET (the resistors sit on substrate outside the deep n-well; RET is also the
guard ring / substrate tie).  DNW is the deep n-well / n-well ring tie, a pin only (no device in
the schematic; benches hold it at 1.8 V, above the p-well).

Deviation from "S, D and B on the p-well terminal": with source, drain and body tied there is no
body-to-source voltage left to tune, so the bulk terminal could not change Ca.  Following Fig. 2 of
the course reference `000_7cc5fc3cb2cd4aaf.txt`, source and drain go to the return (RET) and the
body (isolated p-well) gets its own terminal VB; a DC voltage on VB then forward-biases the
p-well-to-source/drain junctions and moves the gate capacitance.

Device multiplicity: a gate capacitor of nf fingers of w x 20 um is netlisted as one finger
(W = w, nf = 1) with `mult = m = nf` (the kit symbol writes `mult=@mult m=@mult`: `m` multiplies
the device, `mult` only scales the mismatch term), so total gate area = nf w L as in the sizing.  A
single instance W = nf w with nf fingers is not usable: the combined model has no bin above
W = 1010 um (C1 is 2656 um).  Junction geometry per unit (`as ad ps pd`) is that of an nf-finger
device with shared diffusions (the kit symbol's formulas, 0.29 um diffusion) divided by nf, so
the p-well forward current sees the layout's junction area.

## Bench conditions (all benches)
- RET at 0 V.  DNW at 1.8 V.  VB is fed through Rlim = 10 kOhm (current limit: 0.9 V / 10 kOhm
  bounds the forward current to 90 uA) and AC-grounded to RET by Cdec = 1 uF; both are bench
  elements, not part of the block.  Without Cdec the 10 kOhm sits in series with the
  gate-to-body capacitance (below threshold most of Cgg is gate-to-body) and the worst in-band
  phase moves from -42.5 to -41.1 deg (tt 27 C, the impedance bench's `nodec` point, `python -m cpelab.bench element impedance`):
  in use the bulk terminal must be AC-grounded.
- Ca = geometric mean of 1/(|Z| w^0.5) over 1-100 kHz (40 points per decade).  "Worst phase" = the
  in-band phase farthest from -45 deg.
- Bench (1) uses current drive; the tuning/corner benches need a DC voltage on IN, so they use a
  voltage source (DC + 1 V AC) and Z = V/I; the two agree at 0 V (tested).

## Models
- Combined library (`libs.tech/combined`), pinned by the spec.  `cpelab.models` writes, per
  corner, a trimmed copy of a library section into `build/element/models/`: identical to the
  section except that `models_fet.spice` (2 MB) is replaced by the one FET subcircuit used
  (nfet_g5v0d10v5).  `tests/test_element_models.py` checks identical impedance (relative difference
  < 1e-9) against the full sections tt, ss and hh.  A bench then loads in well under a second.
- Corners: the library's sections are FET corners (tt ss ff sf fs, nominal R/C) and R/C corners
  (hh ll, typical FETs).  The trimmed files rebuild a section from its parameter files, which also
  allows cross corners (ss+hh, ff+ll, ss+ll, ff+hh); the long datasheet prints them as extra
  information; the spec rows are judged on the library's own sections.
- res_xhigh_po temperature: the combined model's body resistor is an expression, and ngspice
  ignores the temperature coefficients of its model card (R flat over -40..85 C).  The trimmed files
  multiply the body expression by (1 + tc1 dT + tc2 dT^2), dT = T - 27 C, with the ngspice library's
  coefficients for this device (tc1 = -1.47e-3, tc2 = 2.7e-6, instance parameters in
  `libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice`, reference 27 C).
  Checked: R(T)/R(27 C) of a 50 um segment agrees with the ngspice library's within 0.2 % at -40 and
  85 C.  Note the combined card itself states tc1 = -1.47e-3 - 5e-7 rs (-2.47e-3), which would give
  1.7 times the resistor's temperature drift; we follow the library whose coefficient ngspice applies.
- Noise: for the same reason ngspice gives that body resistor no thermal noise at all (with the
  bulk AC-grounded the element shows only 2-5 % of sqrt(4kT Re Z), see the datasheet).  The noise bench runs the kit model as is and with `noisy=1` set
  on the body resistor (trimmed file, `rnoise=True`), which gives sqrt(4kT Re Z) within 1 %.
- Mismatch: `*_mm` sections; draws happen at parse time, one per device instance, with `.option
  seed`.  The same seed reproduces every figure, another seed changes them (tested).

## Status
See `datasheet.md`.  Known open points are listed in its specification table.
