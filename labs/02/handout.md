# Lab 02 - The element as a schematic of kit devices

## What you build
The constant-phase element of Lab 01 (Z = 1/(s^0.5 Ca), Ca = 10 nF/s^0.5, 1-100 kHz, four sections)
as an xschem schematic of SKY130 devices, `cpe_element.sch` with its symbol `cpe_element.sym`:

- capacitors: nfet_g5v0d10v5 gates (`sky130_fd_pr/nfet_g5v0d10v5.sym`), L = 20 um, in an isolated
  p-well over deep n-well;
- resistors: res_xhigh_po_0p35 (`sky130_fd_pr/res_xhigh_po_0p35.sym`), as series segments; a branch
  resistor the sizing table gives as parallel segments (R4: one 0.35 um segment would be only ~11
  squares, so its contact ends would weigh too much; chains in parallel from IN to g4 count as one
  R4) and the bulk current limiter: res_xhigh_po_1p41 (`sky130_fd_pr/res_xhigh_po_1p41.sym`).
  Dummy devices (every terminal on one net, as the course schematic draws for its layout) are
  allowed and ignored by the topology check.

Sizes: the table in `blocks/element/sizing.md` (generated from the kit's measured Cgg and
resistance per length; read how in `blocks/element/sizing.py`).  Pins, in this order: `IN RET VB DNW`.

Connections.  Rp: segments in series from IN to RET.  Cp: gate on IN.  Branch k: R_k from IN to a
gate node gk; gate capacitor with gate gk, drain and source on RET, body on the p-well net PW.
Rlim (the `lim` row of the sizing table) from VB to PW: a DC voltage on VB tunes Ca, and Rlim
limits the forward current of the p-well junctions.  Resistor body terminals on RET.  DNW is the
deep n-well tie (a pin only).

The stub in `labs/02/stub/` has the pins, Rp, Cp and branch 1.  Copy the folder, open it with the
kit's xschemrc (`xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc cpe_element.sch`) and
add branches 2, 3 and 4.

Before you draw, answer in your report:
1. A gate of nf fingers of w x 20 um: how does the kit symbol netlist `W`, `nf` and `mult`, and which
   of them multiplies the device in ngspice?  Why can C1 not be one instance with W = nf w?
   (Try it: the model has size bins.)
2. With drain, source and body tied together, what could the bulk terminal tune?
3. The bulk terminal forward-biases the p-well junctions.  What limits the current, and why does
   the limiter change the phase at the top of the band although VB is driven from 50 Ohm?
   (Hint: where does the gate current of a capacitor at 0 V return?)

Only kit devices may appear: no ideal R, C, L, switch or source in the element.

## How it is graded
`LAB_SUBMISSION=path/to/folder pytest labs/02` (or `pytest labs/02 --submission FOLDER`;
`--submission reference` grades our element).  The grader:

1. refuses, before xschem runs, any `.sch`/`.sym` in your folder that carries Tcl (`tcleval(...)`,
   `tclcommand=`, xschem commands) or a symbol path that leaves your folder and the kit's libraries;
2. netlists your schematic with xschem (headless, kit xschemrc) and accepts from the netlist only
   device instances, `.subckt`/`.ends` and comments: any other card (`.inc`, `.include`, `.lib`,
   `.temp`, `.option`, `.param`, `.control`, `.model`, ...) is refused with its line number;
3. checks `.subckt cpe_element IN RET VB DNW` and that every device is a kit nfet_g5v0d10v5 or
   res_xhigh_po_0p35 / res_xhigh_po_1p41;
4. checks the connections against the Connections paragraph above, like LVS but with sizes free:
   gate capacitors with drain and source on RET and body on the p-well net PW, the limiter Rlim
   (res_xhigh_po_1p41) from VB to PW, resistor bodies on RET, one resistor chain IN-RET and one
   IN-gk per branch, four branch gate nodes, a gate capacitor on IN, nothing on DNW.  A message names the device and the net;
5. simulates with the course benches (`blocks/element/tb/`), from an empty folder every run
   (an error in a simulator log fails the run): impedance at tt 27 C; series bias 0 and 0.7 V and
   bulk 0.9 V (VB from 50 Ohm, no capacitor on VB, 1 pF at IN) at these 5 conditions:
   <!-- grader-conditions -->tt 27 C; hh -40 C and ll 85 C (largest and smallest resistance: the
   extremes of Ca and of the phase band's position); fs -40 C and fs 85 C (lowest series and bulk
   tuning; largest bulk current hot)<!-- /grader-conditions -->.
   The spec rows are stated over all 7 corners x 3 temperatures; the reference datasheet runs all
   21.  Every figure moves monotonically with the resistor corner, the FET skew and temperature, so
   these 5 hold the extremes (on the reference, every row's worst case over the 21 is among them).
   Check your design over all 21 yourself before you hand it in;
6. judges each element row of `spec/spec.yaml`: elem_phase (worst in-band phase), elem_ca_nominal,
   elem_tune_series, elem_tune_bulk, elem_bulk_current, and elem_area as the drawn device area
   (a lower bound; the layout is Lab 03's).

A failure message names the row, the limit, the amount missed and the corner where it happened.
Each step has a time limit (xschem and every simulation run; 240 s per step, 600 s for the lab);
a step that runs past it is stopped, its tools killed, and the message names the step.
