# chop_clk: the chopper's clocks (Release 4b, issue 11)

MCLK (1.8 V) -> sky130_fd_sc_hd divider -> two registered, non-overlapping 1.8 V phases -> two drawn
1.8 -> 3.3 V level shifters -> `PH1 PH1B PH2 PH2B` at 3.3 V for the input chopper of the 4a amplifier.
Figures: `datasheet.md` (long form, generated); how to run: bottom of this file.

## Files
| file | what |
|---|---|
| `chop_div.sv` | the divider RTL: the one source of truth for the digital part |
| `synth.py` | yosys (`read_slang`, built in) maps it to hd cells with the kit's tt liberty; writes `build/clocks/synth/N7/chop_div.{v,json,spice}`. The SPICE view only instantiates the kit's hd subcircuits; benches `.include` `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` (never copied). lpflow cells are excluded. Not committed: regenerated from the RTL (one source of truth). |
| `schematic.py` | writes `ls_1v8_3v3.sch/.sym`, `chop_div.sym`, `chop_clk.sch/.sym` (committed; a test fails if they differ from the generator) |
| `block.py` | the block's declaration for the house (`cpelab.blocks`): netlist, the `ls` bench, the clock cell's sign-off flow, the datasheet entry point |
| `netlist.py` | xschem batch netlists (through `cpelab.netlist`) into `build/clocks/netlist/` (redone when any .sch/.sym of the folder is newer) |
| `models.py` | the model file of the clock benches: `cpelab.models.corner_file(corner, keep=KEEP_HD)` (the hd cells' 01v8 FETs + the g5v0d10v5 pair; the legacy special_* FETs of the flip-flops come with the corner file); a test checks identity with the full kit section |
| `tb/ls.spice` | the level-shifter deck, a `cpelab.bench.Bench` (`benches.LS`; supplies as per-condition parameters) |
| `layout.py` | layout of `ls_1v8_3v3` (see `layout/README.md`) |
| `pnr.py` | the hd divider placed and routed by OpenROAD (`flow/openroad/pnr_hd.tcl`), streamed by Magic (`flow/magic/def2gds.tcl`) |
| `clockcell.py` | the clock cell `chop_clk` (divider + two shifters), its sign-off flow and planted faults |
| `fastmodel.py` | XSPICE fast divider generated from the same gate netlist (for long system benches) |
| `benches.py` | decks and measurements: shifter, power-up, clock path, fast-vs-transistor comparison |
| `datasheet.py` | runs the short or long set, judges the `clk_*` rows of `spec/spec.yaml`, writes the datasheet |

## Decisions
- **Master clock 1.28 MHz, divide by 128.** 1.28 MHz = 128 x 10 kHz (the amp_offset row's chopping
  frequency). The non-overlap is one master period (781 ns), made synchronously: `ph1` is high for
  counter states 1..63, `ph2` for 65..127, both registered, so the gap does not depend on process,
  temperature or supply (measured 780.5-780.7 ns at the three short-form corners, transistor level),
  against a 50 ns target. Cost: 2 x 781 ns of 100 us (1.6 %) when neither path conducts. A lower MCLK
  (e.g. 320 kHz / 32) saves divider current but doubles or quadruples the dead time; the divider
  current at 1.28 MHz is already small (0.19 uA DVDD at tt 27 C; whole clock domain 0.24-0.35 uA at the
  three short-form corners, measured), so a lower MCLK buys little.
  A delay-chain non-overlap would be corner-dependent; not needed.
- **Reset.** RSTB low (asynchronous, to every dfrtp) gives counter 0 and PH1 = PH2 = 0: all chopper
  switches open. The first PH1 rises at the second MCLK rising edge after RSTB rises.
- **Duty.** Each phase is high for 63 master periods (49.22 % of the chop period, measured); the
  difference between the two phases is only the difference of the two shifters' delays (|duty error|
  below 1e-6 %, measured). Demodulator phases PHD*: not provided as separate outputs (the fast model and
  the amplifier benches can use PH* directly, or PH* delayed, by a bench parameter); see "Not done".
- **Level shifter (ls_1v8_3v3).** 01v8 input inverter on DVDD makes INB; nfet_g5v0d10v5 pull-downs
  (W 4 / L 0.5) pull the cross-coupled pfet_g5v0d10v5 latch (W 1 / L 0.5); two g5v0d10v5 inverter
  stages from each latch node drive OUT (from B) and OUTB (from A), last stage n 6/0.5, p 12/0.5, so
  OUT and OUTB see the same delay path (OUT/OUTB skew <= 0.55 ns at 0.5 pF, <= 0.99 ns at 2 pF over
  all 135 conditions). No static current by topology: in either state one pull-down is off and the
  latch side it fights is off. Measured static current per shifter: 0.04 nA at tt 27 C, at most
  2.7 nA (sf 85 C, 1.98/3.6 V). Delay <= 1.8 ns (0.5 pF) / 3.6 ns (2 pF); 10-90 % edges <= 1.4 ns
  (0.5 pF) / 5.3 ns (2 pF), worst at ss 85 C, AVDD 3.0 V.
- **Pull-down sizing, hand reasoning checked by sweep.** The pull-down, gate at DVDD (1.62 V min), must
  sink more than the latch pfet, gate-source at AVDD (3.6 V max), sources. The thick-oxide nfet's
  threshold is highest at ss -40 C, so that corner with DVDD 1.62 V and AVDD 3.6 V is the worst case.
  Swept at that corner (0.5 pF; table in `datasheet.md`): the shifter stops flipping between 1.2 and
  1.5 um; at tt 27 C it still flips down to 0.8 um. Design W = 4 um: about 2.7x the worst-case
  threshold.
  The planted fault (W = 1 um) flips at tt and does not flip at ss -40 C 1.62 V: a tt-only check would
  pass it; the short-form extreme corner catches it (and the failing shifter draws ~75 uA, which the
  static-current row also catches).
- **Defined power-up state.** With AVDD up and DVDD absent, IN and INB are both 0: both pull-downs are
  off and the latch has no input. MCA (pfet_g5v0d10v5 2/2 as MOS capacitor, gate on A, S/D/B on AVDD)
  couples node A up with AVDD, MCB (nfet 2/2, gate on B, to AVSS) holds B down, so the latch resolves to
  A high / B low = OUT low, OUTB high: the reset state (PH1 = PH2 = 0, switches open). No static current
  (capacitors). With DVDD first, the inputs are defined (divider in reset) and the latch follows them
  as AVDD rises. Measured both orders at tt (CI) and over corners x temperatures (long form). Planted
  fault: without MCA/MCB the AVDD-first power-up brought PH1 and PH2 up together (3.3 V) at tt and ss
  -40 C - the test fails it.
- **Switch load.** 0.5 pF per 3.3 V output pin (assumed until 4a measures its switch gate capacitance),
  plus a 2 pF variant on the shifter bench (edge-time row judged at 2 pF).
- **Fast model.** For long system transients the divider can be replaced by XSPICE digital primitives
  generated from the same mapped netlist: yosys reads the hd liberty with its cell functions, flattens
  and techmaps the mapped netlist into AND/OR/NOT/DFF primitives, and `fastmodel.py` writes them as
  d_and/d_or/d_inverter/d_dff between adc/dac bridges. Clock-to-output calibrated at tt 27 C 1.8 V
  (MCLK 50 % -> P1L 50 % = 0.253 ns, transistor level). The shifters stay at transistor level. The
  comparison (N = 3 divider from the same RTL, tt; 1.5 chop periods in CI, 2.5 in the datasheets) runs in CI: equal edge counts and
  every PH* edge within 0.5 ns; a planted 2 ns clock-to-output fails it. The long form also compares
  the N = 7 period at each of its three conditions (datasheet table "Agreement over corners"). The
  fast model's timing is calibrated at tt only and not re-timed per corner: over one N = 7 chop
  period the largest PH* edge difference was 0.18 ns (tt 27 C 1.8/3.3 V), 0.28 ns (ss -40 C
  1.62/3.6 V: the transistor path is later, MCLK->PH1 1.92 ns against 1.64 ns) and 0.14 ns (ff 85 C
  1.98/3.0 V), all within the 0.5 ns the system benches accept; the fast model draws no supply current.
- **Time step.** Transistor-level hd benches use a 1 ns maximum step (kit-notes): measured here, a
  5 ns step (default trtol) counted 14 instead of 12 toggles of the counter LSB over 20 us; 1 ns
  matched. `trtol=1` with 5 ns also matched but was not adopted (one documented setting).
- **Integration method.** The shifter and power-up benches use `.option method=gear`: with the
  default trapezoidal method the AVDD source current rang by +-4 uA from step to step in a settled
  state (ff -40 C), which averaged to a fake 3.7 nA of "static current"; gear gave a flat 0.02 nA.
  The chop-period benches keep the validated trapezoidal setting; their currents are charges over
  whole periods (and, for MCLK, net charge per rising edge), where the ringing cancels.
- **Cost.** One chop period of chop_clk at transistor level takes 11-13 min (load average ~16 on 8
  cores while measured): the full-period transistor benches are long form only. CI runs the fast
  divider over one period at the short corners, the transistor-level N = 3 window, the shifter at
  the short corners, and power-up.

- **Layout (issue 12's clock cell).** Hand placement by klayout.db for the shifter (16 generated
  devices, each in its own tap ring: the 3.3 V PMOS wells on AVDD, the 1.8 V PMOS well on DVDD,
  2.5 um apart), OpenROAD for the divider (25 hd cells + tap cells as a real row has them: a lone hd
  cell shows tap faults in Magic's full DRC, a tapped row shows none; no rule waived). One site of
  placement padding: without it a tap cell beside an xnor2 left nsdm 0.26 um apart, which the kit's
  KLayout deck flags (nsdm.1) and Magic does not. The divider sits in a deep n-well with an n-well
  ring and n-taps: its p-well is DVSS, apart from the substrate (AVSS) of the shifters. For the same
  reason the shifter's 1.8 V NMOS (MI1) has its body on AVSS (the substrate), source on DVSS: a
  p-tap on DVSS beside the shifters would join DVSS to AVSS through the substrate. In the benches
  DVSS = AVSS = 0 V, so no figure changes. LVS of the divider and the clock cell keeps the
  hierarchy (`flow/magic/extract_hier.tcl`): each hd cell is compared with the kit's SPICE of it and
  the top with the cells as matched subcircuits (the kit's netgen setup ignores tap and fill cells);
  the shifter alone is compared flat with exact device counts and sizes.

## Not done / not proven
- Clock cell after extraction: only the level shifter is simulated from its C-only extraction
  (datasheet section); the whole chop_clk is not simulated from its extraction (the divider's
  extraction at transistor level would need the 1 ns-step transient over a chop period).
  No R+C extraction. The stated distance to the amplifier (issue 12) waits for the amplifier layout.
- 4a switch load: the real pin capacitance is not known; 0.5 pF / 2 pF assumed.
- Demodulator phases PHD* not provided as outputs.
- No mismatch Monte Carlo on the shifters (corners only); the power-up state relies on MCA/MCB
  asymmetry, which is large against mismatch but not simulated with mismatch.
- Power-up ramps: 10 us over corners x temperatures, 100 us at tt only (long form); slower ramps
  (ms) are not simulated.
- MCLK is an ideal bench source with 0.5 ns edges; on chip it needs an input buffer (its current is
  counted as the charge the source delivers into the clock pins).

## Using the clock path in another bench (4a)
`blocks.clocks.benches.clock_includes(fast=True, vl=1.8)` returns the `.include` lines that define
`chop_clk MCLK RSTB PH1 PH1B PH2 PH2B DVDD DVSS AVDD AVSS` (XSPICE divider + transistor-level shifters;
`fast=False`: all transistor level, 1 ns maximum step). Drive MCLK with a 1.28 MHz 0/1.8 V pulse and
RSTB low then high; PH1 first rises at the second MCLK edge after RSTB. `benches.clock_deck` is a
complete example.

## How to run
```
make clocks-test          # the CI tests alone (tests/test_clocks_*.py)
make clocks-short         # short-form datasheet into build/clocks/datasheet/
make clocks               # long form: blocks/clocks/datasheet.md + plots/ (~1 h on 3 simulators)
make clocks-signoff       # the clock cell: Magic + KLayout DRC, LVS, guard-ring structure, C-only PEX
CPELAB_LONG=1 .venv/bin/python -m pytest tests/test_clocks_layout.py   # the shifter and divider alone
python -m blocks.clocks.datasheet --long --reuse   # reuse cached chop-period runs in build/clocks/results/
```
