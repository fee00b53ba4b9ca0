# The one specification table of the course.  Rows are never deleted.
# brief:    the figure as the brief printed it (never edited).
# limit:    min and/or max in `unit`, as confirmed or revised once at Release 1 by hand analysis
#           (blocks/element/analysis.md).  spec/frozen.sha256 holds the hash of every row's limit as
#           recorded at Release 1; tests/test_spec_table.py fails on any change that is not one
#           reasoned `revision` entry on a row whose `brief` is unchanged.
# status:   confirmed | revised | added (row the brief implies but does not print)
# kind:     limit (pass/fail) | info (printed, not judged)
# limit_sg13g2, reason_sg13g2, condition_sg13g2: the IHP SG13G2 column (issue 14).  A row without
#           them is judged on SG13G2 with its SKY130 limit; the SKY130 fields are never changed for it.
version: 1
rows:
  - id: elem_phase
    block: element
    quantity: phase across 1-100 kHz
    brief: "-45 deg +- 4 deg"
    limit: {min: -49.0, max: -41.0}
    unit: deg
    kind: limit
    status: confirmed
    condition: "1-100 kHz; series bias 0 and 0.7 V; bulk 0 V; VB pin driven from a 50 Ohm source, no capacitor on VB (the bulk current limiter is in the block); 1 pF at IN (max(1 pF, the amplifier's measured input capacitance + 60 fF routing estimate): the amplifier's INP presents 0.53 pF on its schematic and 0.68 pF after C-only extraction, tt 27 C, blocks.element.amp_load); res_xhigh_po tc from its model card (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom 25 C); DNW 1.8 V; tt ss ff sf fs hh ll; -40/27/85 C; 50 mV drive"
    reason: "Four sections over the widened design band (830 Hz-246 kHz, 2.5 decades, covering the tuning shift and the resistor corners) reach 2.5 deg of design ripple at 0.075 mm^2 of gate; the remaining 1.5 deg covers device corners, temperature and layout parasitics."
    limit_sg13g2: {min: -49.0, max: -41.0}
    condition_sg13g2: "IHP SG13G2 (cornerMOShv/cornerRES): 1-100 kHz; series bias 0 and 0.7 V, bulk 0 and 0.9 V (VB through 10 kOhm, AC-grounded to RET by 1 uF); ISO 1.2 V; mos tt ss ff sf fs with res_typ, res_bcs (rlo) and res_wcs (rhi) with mos_tt; -40/27/85 C"
    reason_sg13g2: "Same figure.  The rppd resistor spreads +-10 % (res_bcs/res_wcs 234/286 ohm/sq) with a tempco of +170 ppm/K, and Cgg(0) of sg13_hv_nmos 1.311-1.397 fF/um^2 over corners and temperatures (tb/cgg.spice): time constants move by at most 1.16 in frequency, within the 1.22 band margin the sizing takes from these measurements, so the 2.5 deg design ripple plus corners stays inside +-4 deg."
  - id: elem_ca_nominal
    block: element
    quantity: pseudocapacitance Ca at 0 V series and bulk bias
    brief: "Ca = 10 nF/s^0.5"
    limit: {min: 8.5, max: 11.5}
    unit: nF/s^0.5
    kind: limit
    status: added
    condition: "geometric mean of 1/(|Z| w^0.5) over 1-100 kHz; 0 V series and bulk bias; VB pin driven from a 50 Ohm source, no capacitor on VB (the bulk current limiter is in the block); 1 pF at IN (max(1 pF, the amplifier's measured input capacitance + 60 fF routing estimate): the amplifier's INP presents 0.53 pF on its schematic and 0.68 pF after C-only extraction, tt 27 C, blocks.element.amp_load); res_xhigh_po tc from its model card (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom 25 C); DNW 1.8 V; tt ss ff sf fs hh ll; -40/27/85 C"
    reason: "The brief gives Ca without a tolerance.  Ca scales as R^(a-1) C^a: res_xhigh_po +-15 % (hh/ll) gives -+7.8 %, Cgg corners +-2 % give +-1 %, the ladder's own Ca ripple about +-4 %; +-15 % covers their sum."
    revision:
      limit: {min: 8.5, max: 11.8}
      date: "2026-12-16"
      reason: "The Release-1 analysis left out temperature.  res_xhigh_po has tc1 = -1.47e-3/K (ngspice library; the combined library has none, so the benches apply it): at ll and 85 C R falls to 0.85 x 0.915 = 0.778 of nominal, and Ca ~ R^-0.5 rises by 1.134.  Cgg at 0 V rises from 1.289 to 1.344-1.355 fF/um^2 between 27 and 85 C (tt/ff, cgg bench at 85 C), another x1.025 on Ca.  Together +16.3 %; the bound at hh -40 C is -11 %.  The upper limit becomes 11.8 (+18 %, the hand figure plus 1.5 % for the ladder's Ca ripple moving within the band at the corners); the lower stays 8.5."
    limit_sg13g2: {min: 8.5, max: 11.5}
    condition_sg13g2: "IHP SG13G2: geometric mean of 1/(|Z| w^0.5) over 1-100 kHz; 0 V series and bulk bias; all seven corners (tt ss ff sf fs rlo rhi) and -40/27/85 C"
    reason_sg13g2: "The Release-1 tolerance suffices on SG13G2; the SKY130 revision (res_xhigh_po temperature drift) does not apply.  Ca ~ R^-0.5 C^0.5: rppd +-10 % gives +5.4/-4.7 %, its +170 ppm/K about +-1 % over -40..85 C, Cgg(0) 1.311-1.397 fF/um^2 (tb/cgg.spice, all FET corners and temperatures, against 1.351 at tt 27 C) +-2.5 %, the ladder's Ca ripple +-4 %: +-13 % at most, inside +-15 %."
  - id: elem_tune_series
    block: element
    quantity: Ca tuning ratio, series bias 0 -> 0.7 V
    brief: ">= 1.5"
    limit: {min: 1.35}
    unit: ratio
    kind: limit
    status: revised
    condition: "Ca(0.7 V)/Ca(0 V), geometric means over 1-100 kHz; bulk 0 V; VB pin driven from a 50 Ohm source, no capacitor on VB (the bulk current limiter is in the block); 1 pF at IN (max(1 pF, the amplifier's measured input capacitance + 60 fF routing estimate): the amplifier's INP presents 0.53 pF on its schematic and 0.68 pF after C-only extraction, tt 27 C, blocks.element.amp_load); res_xhigh_po tc from its model card (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom 25 C); DNW 1.8 V; tt ss ff sf fs hh ll; -40/27/85 C"
    reason: "Scaling every ladder capacitance by k scales Ca by k^a.  The kit's nfet_g5v0d10v5 Cgg rises from 1.289 to 2.641 fF/um^2 between 0 and 0.7 V (tb/cgg.spice, tt 27 C), k = 2.05, so Ca can rise by at most 2.05^0.5 = 1.43; the brief's 1.5 would need k = 2.25, which the 5 V gate oxide does not give.  1.35 leaves room for the corner spread of k and the ladder's Ca ripple."
    limit_sg13g2: {min: 1.5}
    condition_sg13g2: "IHP SG13G2: Ca(0.7 V)/Ca(0 V), geometric means over 1-100 kHz; bulk 0 V; all seven corners and -40/27/85 C"
    reason_sg13g2: "The brief's figure holds on SG13G2.  sg13_hv_nmos Cgg rises from 1.351 to 3.636 fF/um^2 between 0 and 0.7 V (tb/cgg.spice, tt 27 C): k = 2.69, k^0.5 = 1.64; the lowest k over the FET corners and temperatures is 2.44 (ss -40 C), k^0.5 = 1.56.  The thinner thick-gate oxide and lower threshold put 0.7 V past threshold, which the SKY130 5 V device does not reach, so the SKY130 revision to 1.35 is not needed here."
  - id: elem_tune_bulk
    block: element
    quantity: Ca tuning ratio, bulk bias 0 -> 0.9 V
    brief: "measurable"
    limit: {min: 1.10}
    unit: ratio
    kind: limit
    status: revised
    condition: "Ca(0.9 V)/Ca(0 V) over 1-100 kHz; 0.9 V on the VB pin driven from a 50 Ohm source, no capacitor on VB (the bulk current limiter is in the block); 1 pF at IN (max(1 pF, the amplifier's measured input capacitance + 60 fF routing estimate): the amplifier's INP presents 0.53 pF on its schematic and 0.68 pF after C-only extraction, tt 27 C, blocks.element.amp_load); res_xhigh_po tc from its model card (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom 25 C); series bias 0 V; DNW 1.8 V; tt ss ff sf fs hh ll; -40/27/85 C"
    reason: "'Measurable' made a number: a 10 % change is more than twice the ladder's own Ca ripple (about +-4 %), so an impedance analyser sees it at every frequency of the band.  The forward-biased p-well clamps near 0.5 V through 10 kOhm, where Cgg is about 1.65x its 0 V value; k^0.5 then gives about 1.28."
    limit_sg13g2: {min: 1.10}
    condition_sg13g2: "IHP SG13G2: Ca(0.9 V)/Ca(0 V) over 1-100 kHz; bulk through 10 kOhm, AC-grounded to RET by 1 uF; series 0 V; all seven corners and -40/27/85 C"
    reason_sg13g2: "Same figure and reason as SKY130 (twice the ladder's Ca ripple).  The isolated p-well clamps at 0.66 V through 10 kOhm at 27 C (0.55 V at 85 C) where Cgg is 1.72x (1.56x at 85 C) its 0 V value (tb/bulk_bias.spice, 180 fingers): k^0.5 = 1.31 (1.25), above 1.10 with margin."
  - id: elem_bulk_current
    block: element
    quantity: bulk-bias current at 0.9 V
    brief: "(none; the brief asks to state it)"
    limit: {max: 100.0}
    unit: uA
    kind: limit
    status: added
    condition: "0.9 V on the VB pin from a 50 Ohm source, no capacitor on VB: the block's own limiter (res_xhigh_po_1p41) sets the current; 1 pF at IN (the amplifier's measured input capacitance plus routing is below 1 pF, blocks.element.amp_load); series bias 0 V; DNW 1.8 V; tt ss ff sf fs hh ll; -40/27/85 C (largest at 85 C)"
    reason: "The bulk terminal forward-biases the p-well to source/drain junctions (several mA per 20x20 um finger at 0.9 V without a resistor).  10 kOhm bounds the current by 0.9 V/10 kOhm = 90 uA and the power to 81 uW."
    limit_sg13g2: {max: 100.0}
    condition_sg13g2: "IHP SG13G2: 0.9 V at the bulk terminal through the 10 kOhm current-limit resistor; all seven corners; -40/27/85 C"
    reason_sg13g2: "Same bound: the 10 kOhm resistor limits the current to 90 uA whatever the junctions do; tb/bulk_bias.spice gives 24 uA at 27 C and 35 uA at 85 C with the element's gate area (the p-well to source/drain junctions of the ng-finger devices)."
  - id: elem_area
    block: element
    quantity: area
    brief: "<= 0.1 mm^2"
    limit: {max: 0.1}
    unit: mm^2
    kind: limit
    status: confirmed
    condition: "bounding box of the element's layout cell, guard ring included"
    reason: "Total ladder capacitance is bounded below by Ca w_low^(a-1) sin(a pi/2) = 89 pF at 1 kHz; the ladder sized under the ripple budget and band margins uses about 96 pF, 0.075 mm^2 of gate at 1.289 fF/um^2; the estimate with resistors, deep n-well ring and routing is below 0.1 mm^2."
    limit_sg13g2: {max: 0.1}
    condition_sg13g2: "IHP SG13G2: bounding box of the element's layout cell (blocks/element_sg13g2/layout), substrate guard ring included"
    reason_sg13g2: "Same figure.  Gate 0.0719 mm^2 at Cgg(0) = 1.351 fF/um^2 (the ladder needs the same total capacitance on both kits); 36 um fingers in rows with a p-tap strip between rows (latch-up rule LU.b) add about 9 %; 8.2 mm of rppd in straight 24 um segments at 1 um pitch (a bent rppd does not pass the kit's LVS, README) take a 356 x 27 um strip; NWell ring over nBuLay about 0.003 mm^2: estimate 0.097 mm^2."
  - id: amp_gain
    block: amplifier
    quantity: gain
    brief: "x100"
    limit: {min: 99.0, max: 101.0}
    unit: V/V
    kind: limit
    status: confirmed
    condition: "differential, 1 kHz, 3.3 V, tt ss ff sf fs, -40/27/85 C; source 1 kOhm"
    reason: "Gain is set by a resistor ratio; res_xhigh_po mismatch on interdigitated 2x20 um devices gives about 0.1 % sigma, so +-1 % is six sigma with loop-gain error below 0.1 %."
  - id: amp_offset
    block: amplifier
    quantity: residual input offset over Monte Carlo
    brief: "<= 20 uV"
    limit: {max: 20.0}
    unit: uV
    kind: limit
    status: confirmed
    condition: "|mean| + 3 sigma, input-referred; 30 fixed-seed Monte Carlo runs; source 1 kOhm; chopping at 10 kHz"
    reason: "Residual offset of a chopper ~ 2 f_chop R_s dq: with 10 % mismatch of 10 fC injection, 10 kHz and 1 kOhm the term is 0.02 uV; the 20 uV limit leaves room for the demodulated spike residue."
  - id: amp_offset_electrode
    block: amplifier
    quantity: residual input offset with the element as electrode
    brief: "(information)"
    limit: {}
    unit: uV
    kind: info
    status: added
    condition: "as amp_offset, source = the element (|Z| = 1.26 MOhm at 1 kHz)"
    reason: "Charge injection pumped through ~1 MOhm of source impedance scales the residual term by 1000 (tens of uV, ../shared/kit-notes.md); printed, not judged against the 1 kOhm limit."
  - id: amp_noise
    block: amplifier
    quantity: in-band input noise density
    brief: "<= 60 nV/rtHz"
    limit: {max: 60.0}
    unit: nV/rtHz
    kind: limit
    status: confirmed
    condition: "100 Hz-1 kHz after chopping; source 1 kOhm; 3.3 V; tt 27 C"
    reason: "Within 200 uA, a pfet input pair at 10 uA/side with gm/Id = 15 gives 2 x 4kT (2/3)/gm = 13 nV/rtHz; resistors and the second stage add less than that; chopping removes 1/f."
  - id: amp_noise_electrode
    block: amplifier
    quantity: in-band input noise with the element as electrode
    brief: "(information)"
    limit: {}
    unit: nV/rtHz
    kind: info
    status: added
    condition: "source = the element at 1 kHz"
    reason: "The element's own noise, 4kT Re{Z} with |Z| = 1.26 MOhm and phase -45 deg at 1 kHz, is about 120 nV/rtHz: more than the amplifier's limit, so it is printed separately."
  - id: amp_cmrr
    block: amplifier
    quantity: CMRR
    brief: ">= 80 dB"
    limit: {min: 80.0}
    unit: dB
    kind: limit
    status: confirmed
    condition: "1 kHz; worst of 30 fixed-seed Monte Carlo runs; source 1 kOhm, matched"
    reason: "Three-op-amp topology: CMRR ~ G/(resistor mismatch) = 100/1e-3 -> 100 dB before chopping; chopping moves the stage's own mismatch out of band."
  - id: amp_psrr
    block: amplifier
    quantity: PSRR at 1 kHz
    brief: ">= 80 dB"
    limit: {min: 80.0}
    unit: dB
    kind: limit
    status: confirmed
    condition: "1 kHz on VDD, input-referred; package model 2 nH + 0.1 Ohm per supply pin"
    reason: "Differential signal path with a current-source tail: supply coupling is a mismatch term (~1e-3) times the tail's output conductance ratio (~1e-2); at 1 kHz the package impedance is negligible."
  - id: amp_supply
    block: amplifier
    quantity: supply current at 3.3 V
    brief: "<= 200 uA"
    limit: {max: 200.0}
    unit: uA
    kind: limit
    status: confirmed
    condition: "3.3 V, all corners, 85 C, clock divider and level shifters included: I(AVDD) + I(DVDD) of the chopped gain bench (window mean over 1 ms, 5 mV at 1 kHz), worst over tt ss ff sf fs at 3.3 V, 85 C (the long form; the CI form has ff 85 C at 3.6 V only); judged with the clock block driving the switches (blocks.amplifier.benches.CLOCK_SOURCE = block): the boundary is the AVDD pin, so I(AVDD) includes the clock block's level shifters and non-overlap drivers; its divider runs from DVDD as an XSPICE model that draws nothing, so the long form adds the divider's DVDD current and MCLK input charge from the clock block's transistor-level runs (the largest row of blocks/clocks/datasheet.md; the CI form does not add it, < 0.3 uA); with voltage-source clocks (comparison column) the clock domain is absent and the datasheet says so"
    reason: "Budget: 2 x 20 uA input pair, 2 x 20 uA second stage, 20 uA bias, divider and shifters under 10 uA at 10 kHz; about 110 uA leaves margin at ff 85 C."
  - id: amp_zin
    block: amplifier
    quantity: differential input impedance at 1 kHz
    brief: "(information; issue 10)"
    limit: {}
    unit: MOhm
    kind: info
    status: added
    condition: "chopped transient, tt 27 C 3.3 V, 5 mV peak differential at 1 kHz; |V_in,diff| / |I_in| by lock-in; source 1 kOhm"
    reason: "The element as electrode has |Z| = 1.26 MOhm at 1 kHz; the input must load it by no more than a few percent, i.e. |Z_in| well above 50 MOhm."
  - id: amp_bandwidth
    block: amplifier
    quantity: -3 dB bandwidth, differential
    brief: "(information; issue 10)"
    limit: {}
    unit: kHz
    kind: info
    status: added
    condition: "static .ac with the switches held in phase 1 (the chopped loop has the same linear bandwidth), tt 27 C 3.3 V, 5 pF per output"
    reason: "Set by the op-amps' unity-gain frequency divided by the noise gain 100; tells a user how far above 1 kHz the gain holds."
  - id: amp_ripple
    block: amplifier
    quantity: output ripple at the chopping frequency
    brief: "(information; issue 10)"
    limit: {}
    unit: mV
    kind: info
    status: added
    condition: "10 kHz component of V_out,diff (peak), chopped transient; worst of the Monte Carlo runs and value at the nominal netlist; no ripple filter in the block"
    reason: "The op-amps' chopped offsets come out as a square wave at f_chop of about gain x offset; a later filter or the ADC's decimation removes it, so the user needs its size."
  - id: amp_gain_error
    block: amplifier
    quantity: gain error against x100
    brief: "(information; issue 10)"
    limit: {}
    unit: "%"
    kind: info
    status: added
    condition: "as amp_gain; worst over all corners, temperatures and supplies"
    reason: "The gain row's +-1 % is the limit; this prints how much of it the design uses."
  - id: amp_settling
    block: amplifier
    quantity: start-up settling time
    brief: "(information; issue 10)"
    limit: {}
    unit: us
    kind: info
    status: added
    condition: "AVDD 0 -> 3.3 V in 10 us and in 1 ms (IREF and the input common mode ramp with it), clocks running from t = 0 or starting 0.2 ms after the ramp; both outputs' chopping-period averages within 1 mV of final; worst case, counted from the end of the ramp or the clock start"
    reason: "Issue 10 asks that bias and output settle within a stated time with no stuck state."
  - id: flt_slope
    block: filter
    quantity: stop-band slope of |H|
    brief: "-30 dB/dec (order 1.5)"
    limit: {min: -32.0, max: -28.0}
    unit: dB/dec
    kind: limit
    status: added
    condition: "least-squares line of |H| (dB) against log10 f over 10-100 kHz (the top decade of the element's specified band, elem_phase 1-100 kHz; 40 points/dec); source DC 0 and 0.7 V (bulk 0 V), bulk 0.9 V (source DC 0 V); VDD 3.3 V; load 1 pF; source 50 Ohm; VB driven as the element's own rows specify (blocks.filter.benches.vb_drive); tt ss ff sf fs hh ll, -40/27/85 C"
    reason: "Issue 13 asks for -30 dB/dec.  Phase C (README.md 'Phase C'): the Sallen-Key-type section a/(s^1.5 + b s^0.5 + a) (paper 004_d95ecc5d8233f266.txt eq. 12 form) reaches its asymptote within a decade of the cut-off (error term ~1/f), so the slope is fitted inside the band where the element is specified, not above it (phase B fitted the cascade over 400 kHz-4 MHz, where the redesigned element elem11 is no longer half-order).  Tolerance, closed form (blocks/filter/design.py, fc 2.3 kHz, R2/R1 = 0.4): (1) element as Rp || CPE, ideal buffer: -29.59 dB/dec; (2) the buffer's output resistance feeds IN through R1 and C1 to OUT (floor Rout/R1, about -55 dB) in antiphase near 100 kHz and steepens the fit: -30.46 with Rout 800 Ohm (R1 = 2.5 R2 was chosen to keep this term under 1 dB/dec; R1 = R2 gave -31.0); (3) the element's own phase: elem_phase allows -45 +- 4 deg, i.e. order 0.5 +- 0.044, which moves the s^1.5 term by +- 0.9 dB/dec (elem11 measures -47.7 at tt 27 C: about -0.6); (4) corners and temperature move the cut-off against the fixed decade, under 0.3 dB/dec.  -30 +- 2 holds -29.6..-30.5 +- (0.9 + 0.3) with margin; an integer-order capacitor in place of the element gives about -40 dB/dec and fails."
  - id: flt_elem_phase_hf
    block: filter
    quantity: the element's phase over the filter's fitted decade (10-100 kHz)
    brief: "(the slope row's precondition: the element's phase rows cover 1-100 kHz only)"
    limit: {min: -49.0, max: -41.0}
    unit: deg
    kind: limit
    status: added
    condition: "the element block's own corner bench (its deck, netlist and VB drive, through the registry), series 0 and 0.7 V, bulk 0.9 V; min and max phase over the slope row's decade (10-100 kHz); the filter's corners and temperatures"
    reason: "The slope row assumes a half-order element over its fitted decade.  Phase C fits it over 10-100 kHz, inside the band elem_phase specifies, so this row repeats the element's own limits at the filter's conditions (series 0.7 V and bulk 0.9 V are the filter's tuning ends): a redesigned element that drifts inside that decade fails the filter, not silently its slope.  (Phase B fitted 400 kHz-4 MHz, above the element's band; the redesigned element (elem11) keeps -49..-41 deg only up to ~376 kHz, which is why the decade moved.)  A capacitor in place of the element gives -90 deg and fails."
  - id: flt_cutoff
    block: filter
    quantity: cut-off frequency (-3 dB)
    brief: "(the issue names a cut-off; design value 5 kHz)"
    limit: {min: 1.8, max: 3.9}
    unit: kHz
    kind: limit
    status: added
    condition: "first frequency where |H| is 3.01 dB below |H(100 Hz)| (relative cut-off); source DC 0 V, bulk 0 V; VDD 3.3 V; load 1 pF; source 50 Ohm; VB driven as the element's own rows specify (blocks.filter.benches.vb_drive); tt ss ff sf fs hh ll, -40/27/85 C"
    reason: "Phase C: designed for 2.3 kHz (relative) with the element's measured Ca and its DC resistance Rp (blocks.filter.design.sk_design); measured 2.70 kHz at tt 27 C on elem11 (2.77 on the phase-B element): the design runs 17-20 % low against the transistor-level filter (cause not isolated: the element's |Z| near the cut-off against its 1-100 kHz geometric-mean Ca, and the follower).  Relative, not absolute: the element's DC resistance Rp in series with R1 + R2 costs about 2.2 dB of pass band (flt_passband_gain judges it), so an absolute -3 dB point would sit where the response has fallen only 0.8 dB and measure the pass-band loss, not the cut-off.  Spread: a = 1/(R1 R2 C1 Ca) with Ca ~ R^-0.5 (elem_ca_nominal reason) gives fc ~ a^(2/3) ~ 1/R of res_xhigh_po: hh/ll +-15 % and the temperature coefficient (R(85)/R(27) ~ 0.87, R(-40)/R(27) ~ 1.17) span 1.345/0.74 = 1.82; measured over all corners and temperatures 1.905-3.667 kHz (ratio 1.93, elem11: its gate capacitance adds a temperature term); mismatch 1 % sigma (30 runs) adds 3 % at 3 sigma on each side: 1.85-3.78 kHz; 1.8-3.9 kHz holds that, centred on the measured spread.  R1 and R2 each sized twice too large give about 1.35 kHz and fail.  A 1.29x resistor error (ngspice library's sheet resistance, the phase-B fault) moves fc by 0.78, inside the corner spread: this row cannot catch it over corners and does not claim to."
  - id: flt_tune_series
    block: filter
    quantity: cut-off tuning ratio by series bias, source DC 0 -> 0.7 V
    brief: "(the issue asks for the cut-off to move with the element's series bias)"
    limit: {min: 1.3}
    unit: ratio
    kind: limit
    status: added
    condition: "fc(source DC 0 V)/fc(source DC 0.7 V), fc as flt_cutoff; bulk 0 V; all corners and temperatures"
    reason: "The series bias reaches the element through R1 + R2 (DC-coupled; C1 blocks DC): the divider Rp/(Rp+R1+R2) leaves about 0.56 V of the 0.7 V on the element (V(X) in the datasheet).  The element guarantees a Ca ratio of at least 1.35 at 0.7 V (elem_tune_series) and its curve is flat above 0.5 V, so about 1.30 at 0.56 V.  In this section the closed form (design.SKDesign.fc_for) turns a Ca ratio k into an fc ratio of about k (1.30 -> 1.32), not k^1.6 as in the phase-B cascade (whose limit was 1.4): 1.3 follows the element's row."
  - id: flt_tune_bulk
    block: filter
    quantity: cut-off tuning ratio by bulk bias, 0 -> 0.9 V
    brief: "(the issue asks for the cut-off to move with the element's bulk bias)"
    limit: {min: 1.10}
    unit: ratio
    kind: limit
    status: added
    condition: "fc(VB 0 V)/fc(VB 0.9 V), VB driven as the element's rows specify; source DC 0 V; all corners and temperatures"
    reason: "The element's bulk ratio is at least 1.10 (elem_tune_bulk); the SK section's closed form turns a Ca ratio of 1.10 into an fc ratio of 1.10 (phase B's cascade: 1.16).  The limit follows the element's own, so the filter row cannot pass with an element that fails its row."
  - id: flt_passband_gain
    block: filter
    quantity: pass-band gain at 100 Hz
    brief: "(the issue asks for the pass-band gain)"
    limit: {min: -2.7, max: -1.9}
    unit: dB
    kind: limit
    status: added
    condition: "|H| at 100 Hz; source DC 0 and 0.7 V, bulk 0 and 0.9 V; VDD 3.3 V; load 1 pF; source 50 Ohm; VB driven as the element's own rows specify (blocks.filter.benches.vb_drive) (DC load none); all corners and temperatures"
    reason: "Phase C: at low frequency the element is its DC resistance Rp (2.68 MOhm) in parallel with its CPE (about 4 MOhm at 100 Hz) against R1 + R2 = 724 kOhm; C1 does not pass DC.  Closed form -2.1 dB at DC, measured -2.17..-2.40 dB at 100 Hz (the body-tied follower adds under 0.1 dB).  All resistors are res_xhigh_po, so the ratio holds over corners; -2.3 +- 0.4 dB catches a follower that lost its gain or resistors twice too large (about -3.9 dB).  (Phase B's cascade: Ra alone against Rp, -0.9 dB.)"
  - id: flt_supply
    block: filter
    quantity: supply current at 3.3 V
    brief: "(the issue asks to state supply and current)"
    limit: {max: 160.0}
    unit: uA
    kind: limit
    status: added
    condition: "VDD 3.3 V; all corners; -40/27/85 C"
    reason: "Phase C: the SK section closes its loop through C1 at the buffer output, so the stop band floors at Rout/R1 (R1 = 517 kOhm): Rout below ~1 kOhm keeps the floor near -55 dB and its steepening of the 10-100 kHz fit under 1 dB/dec (closed form, flt_slope reason).  The pfet follower (W/L 80/0.5, body tied) needs gm ~ 1 mS, about 100 uA at gm/Id ~ 10, from a x10 mirror of a 10 uA reference (210 kOhm of res_xhigh_po): 110 uA nominal, +-15 % resistor corners, Vsg and the tempco move it by about +-30 %; 160 uA bounds 110 x 1.45.  (Phase B's cascade: 30 uA.)"
  - id: flt_thd
    block: filter
    quantity: THD of the output, 50 mV at 1 kHz
    brief: "(information)"
    limit: {}
    unit: "%"
    kind: info
    status: added
    condition: "50 mV amplitude at 1 kHz on source DC 0 V; 7 harmonics of the last 4 of 8 periods; tt 27 C"
    reason: "The element's own THD is 0.13 % at 50 mV (its datasheet); in the filter the element sees the drive through Ra; printed, not judged."
  - id: flt_noise
    block: filter
    quantity: output noise, 10 Hz-10 MHz
    brief: "(information)"
    limit: {}
    unit: uV rms
    kind: info
    status: added
    condition: "ngspice .noise at OUT; res_xhigh_po body noise on (noisy=1, blocks/element/README.md); source 50 Ohm; tt 27 C"
    reason: "Phase C: no output capacitor; the output noise is the resistors' (R1, R2, Rbias mirrored) and the follower's, shaped by the section, plus a flat floor above ~200 kHz where the buffer's output resistance sets the stop band (the contributions are not separated by the bench); printed, not judged.  (Phase B: kT/(Cb+CL) of the output pole, 19 uV rms.)"
  - id: flt_stopband_floor
    block: filter
    quantity: stop-band attenuation above 100 kHz (highest |H| from 100 kHz to 10 MHz)
    brief: "(information)"
    limit: {}
    unit: dB
    kind: info
    status: added
    condition: "as flt_slope (source DC 0 and 0.7 V, bulk 0.9 V; VDD 3.3 V; load 1 pF; source 50 Ohm; tt ss ff sf fs hh ll, -40/27/85 C); the highest |H| of the AC sweep (40 points/dec) from 100 kHz to 10 MHz"
    reason: "A low-pass is specified by its stop-band attenuation as well as its slope, and this section has a floor the slope row does not see: C1 couples IN through R1 into the buffer's output resistance, so above ~200 kHz |H| stops falling at about Rout/R1 (slope 0.1-1 MHz -1.4..-4.4 dB/dec, 0.4-4 MHz about 0, datasheet table).  The row states where the stop band ends for a user (e.g. an ADC's anti-alias filter): measured -55.6..-45.4 dB over all corners, temperatures and bias points (long datasheet; the highest at ll 85 C, 0 V, where the cut-off is highest), -55.5..-46.0 dB after C-only extraction (tt 27 / hh -40 / ll 85 C).  Information, not judged: the issue specifies only the slope over a decade, and a limit would set the buffer's current (Rout ~ 1/gm; a lower floor needs more than the 110 uA of flt_supply or another output stage), a choice for the course lead, not a pass.  A 1.29x resistor error moves the cut-off by 0.78 (inside flt_cutoff's corner spread, its reason) and this floor by about 2 dB (Rout/R1): neither row catches it; the sign-off's LVS does (tests/test_filter_layout.py)."
  - id: clk_f_chop
    block: clocks
    quantity: chopping frequency (PH1/PH2 repetition rate)
    brief: "10 kHz (amp_offset condition)"
    limit: {min: 9.99, max: 10.01}
    unit: kHz
    kind: limit
    status: added
    condition: "MCLK = 1.28 MHz exactly (bench source); RSTB released; PH1 rising edges counted and timed over one chop period; transistor level at tt 27 C 1.8/3.3 V, ss -40 C 1.62/3.6 V, ff 85 C 1.98/3.0 V (long form) and the validated XSPICE fast divider (CI)"
    reason: "amp_offset is specified with chopping at 10 kHz and its residual-offset term scales with f_chop. The divider is exact (MCLK / 128), so any error is a missing or extra stage or a lost toggle; +-0.1 % is far tighter than either (a lost stage gives 20 kHz) and wider than the edge-timing resolution of the bench. The master clock's own tolerance is the system's."
  - id: clk_nonoverlap
    block: clocks
    quantity: non-overlap of PH1 and PH2 at the 3.3 V outputs
    brief: "(issue 11: >= 50 ns target at every corner)"
    limit: {min: 50.0}
    unit: ns
    kind: limit
    status: added
    condition: "from one phase falling through 10 % of AVDD to the other rising through 10 % of AVDD, both transitions of a chop period; 0.5 pF per output pin (2 pF variant in the datasheet); corners as clk_f_chop"
    reason: "PH1 and PH2 drive the straight and crossed switches of the input chopper: an overlap shorts the amplifier inputs through two switches and dumps charge into the source. 50 ns covers the phase-to-phase delay spread of two level shifters (a few ns) and the switches' own turn-off time with a factor of ten; the design delivers one master period (781 ns), independent of corner, at a cost of 1.6 % of each half period."
  - id: clk_duty_error
    block: clocks
    quantity: duty-cycle error |T_PH1 - T_PH2| / T_chop
    brief: "(information implied by issue 11)"
    limit: {max: 0.1}
    unit: "%"
    kind: limit
    status: added
    condition: "high times of PH1 and PH2 at 50 % of AVDD within one chop period; corners as clk_f_chop"
    reason: "Unequal phase lengths leave a fraction (duty error) of the amplifier's un-chopped offset (a few mV for a g5v0d10v5 pair, kit-notes Avt) at the output of the demodulator: 0.1 % of 5 mV is 5 uV, a quarter of amp_offset. Both phases are 63 master periods by construction; only shifter delay differences (ns against 100 us) remain."
  - id: clk_supply
    block: clocks
    quantity: supply current of the clock domain (DVDD + AVDD + MCLK input charge)
    brief: "(amp_supply reason: divider and shifters under 10 uA at 10 kHz)"
    limit: {max: 10.0}
    unit: uA
    kind: limit
    status: added
    condition: "average over one chop period at transistor level, 0.5 pF per 3.3 V output, 1.28 MHz MCLK; tt 27 C 1.8/3.3 V, ss -40 C 1.62/3.6 V, ff 85 C 1.98/3.0 V"
    reason: "amp_supply (<= 200 uA at 3.3 V) budgets the divider and shifters under 10 uA; this row holds the clock path to that share. DVDD, AVDD and the charge the MCLK source delivers into the flip-flop clock pins are added as if all came from one supply (conservative for the 3.3 V budget)."
  - id: clk_ls_static
    block: clocks
    quantity: level-shifter static supply current (AVDD + DVDD), either output state
    brief: "(issue 11: no static current)"
    limit: {max: 100.0}
    unit: nA
    kind: limit
    status: added
    condition: "one ls_1v8_3v3, input settled high and low; tt ss ff sf fs x -40/27/85 C x DVDD 1.62/1.8/1.98 x AVDD 3.0/3.3/3.6 V (short form: the three corners of clk_f_chop); also after power-up with either supply first"
    reason: "A correctly flipped cross-coupled shifter conducts only leakage (pA to nA); a shifter that fails to flip, or a ratioed one, fights its latch and draws tens of uA (75 uA measured with undersized pull-downs). 100 nA separates the two by orders of magnitude and stays 1 % of the clk_supply budget."
  - id: clk_edge
    block: clocks
    quantity: 10-90 % edge time of PH1/PH1B/PH2/PH2B into 2 pF
    brief: "(issue 11: state the edge times into the switch load)"
    limit: {max: 10.0}
    unit: ns
    kind: limit
    status: added
    condition: "one ls_1v8_3v3 with 2 pF on OUT and OUTB (four times the assumed 0.5 pF switch gate); worst of rise and fall; corners as clk_ls_static"
    reason: "Edges must be short against the 781 ns non-overlap so that a switch is fully off well before the other phase starts; 10 ns keeps that below 2 % of the non-overlap at four times the assumed load. Faster edges are not required (charge injection is set by the switch, not by the edge)."
  - id: amp_area
    block: amplifier
    quantity: layout area
    brief: "(information; issue 12)"
    limit: {}
    unit: mm^2
    kind: info
    status: added
    condition: "bounding box of the chopper_ia layout cell (blocks/amplifier/layout.py), p-tap guard ring, n-well ring and pin stubs included"
    reason: "Issue 12 asks for areas in the datasheet; no area limit was given for the amplifier."
  - id: amp_gain_post
    block: amplifier
    quantity: gain after layout
    brief: "x100"
    limit: {min: 99.0, max: 101.0}
    unit: V/V
    kind: limit
    status: added
    condition: "amp_gain's bench and measure on the C-only extracted netlist of the layout (Magic, shared sign-off flow; R+C when run with --rc), the clock block driving the switches as in amp_gain (blocks.amplifier.postlayout); CI: tt 27 C 3.3 V, stand-in resistor model; long form: kit resistor model, tt ss ff sf fs x -40/27/85 C at 3.3 V, ff 85 C 3.6 V, ss -40 C 3.0 V"
    reason: "Issue 12: the amplifier's rows must still be met after extraction; same limit as amp_gain."
  - id: amp_offset_post
    block: amplifier
    quantity: residual input offset after layout over Monte Carlo
    brief: "<= 20 uV"
    limit: {max: 20.0}
    unit: uV
    kind: limit
    status: added
    condition: "amp_offset's bench and measure (|mean| + 3 sigma, source 1 kOhm, tt 27 C 3.3 V) on the C-only extracted netlist, the clock block driving the switches; CI: seeds 1-4 (a short Monte Carlo, as issue 12 asks); long form: seeds 1-30"
    reason: "Issue 12: post-extraction offset from a short Monte Carlo; same limit as amp_offset.  Four seeds do not make a 3-sigma estimate: the CI figure proves the extracted netlist runs and is not far off; the long form is the figure."
  - id: amp_supply_post
    block: amplifier
    quantity: supply current after layout at 3.3 V
    brief: "<= 200 uA"
    limit: {max: 200.0}
    unit: uA
    kind: limit
    status: added
    condition: "I(AVDD) + I(DVDD) (window mean) of the post-layout gain runs, worst over amp_gain_post's corners (CI: tt 27 C 3.3 V; long form up to ff 85 C 3.6 V), plus the divider's transistor-level DVDD and MCLK-input current (the largest row of blocks/clocks/datasheet.md; its XSPICE model in the bench draws nothing), as amp_supply: the extracted amplifier with the clock block driving the switches from the amplifier's AVDD pin, so the level shifters and non-overlap drivers (their schematic netlist: the clock cell is not in this layout) are in the figure"
    reason: "Issue 12: supply current after extraction; same limit as amp_supply.  Until issue 12's Release 4c the figure was the amplifier alone with voltage-source clocks; with the clock block it has the same boundary as amp_supply."
  - id: amp_cmrr_post
    block: amplifier
    quantity: CMRR after layout
    brief: ">= 80 dB"
    limit: {min: 80.0}
    unit: dB
    kind: limit
    status: added
    condition: "amp_cmrr's measure (1 kHz, 0.1 V common-mode sine, nominal gain) in the same post-layout Monte Carlo runs as amp_offset_post (C-only extracted netlist, the clock block driving the switches, source 1 kOhm matched, tt 27 C 3.3 V); worst run; a stuck run counts as failed; CI: seeds 1-4, stand-in resistor model; long form: seeds 1-30, kit resistor model"
    reason: "Issue 12 (Release 4c): CMRR must still be met after extraction; same limit as amp_cmrr.  Extraction adds unequal wiring capacitance to the two op-amps and their feedback nodes, which is exactly what turns common mode into a differential signal in this topology (README: follower-error mismatch).  Four seeds are no worst-case estimate: the CI figure proves the check runs on the extracted netlist; the long form is the figure."
  - id: amp_psrr_post
    block: amplifier
    quantity: PSRR at 1 kHz after layout
    brief: ">= 80 dB"
    limit: {min: 80.0}
    unit: dB
    kind: limit
    status: added
    condition: "amp_psrr's bench and measure (characterise.psrr: 10 mV at 1 kHz on the AVDD source through 2 nH + 0.1 Ohm, input-referred with the nominal gain, per-instance mismatch) on the C-only extracted netlist, the clock block driving the switches, tt 27 C 3.3 V; worst seed; CI: seed 1, stand-in resistor model; long form: seeds 1-10 (as the amplifier's long form with the clock block), kit resistor model; the AVSS ground-bounce figure is printed beside it"
    reason: "Issue 12 (Release 4c): PSRR must still be met after extraction; same limit as amp_psrr.  Layout adds capacitance from the supply rails and the n-well to signal nodes, a supply path the schematic does not have.  One seed in CI proves the bench runs and judges on the extracted netlist; the long form is the figure."
  - id: amp_noise_post
    block: amplifier
    quantity: in-band input noise density after layout
    brief: "<= 60 nV/rtHz"
    limit: {max: 60.0}
    unit: nV/rtHz
    kind: limit
    status: added
    condition: "100 Hz-1 kHz, source 1 kOhm, 3.3 V, tt 27 C, by the static method on the C-only extracted netlist (blocks.amplifier.postlayout.noise_figure): .noise with the switches held in phase 1, twice (characterise.noise_static: stand-in resistor with 4kT/R noise, kit resistor without); chopping leaves the amplifier devices' white floor (characterise.fet_fit: minimum of the kit-run PSD over 2-100 kHz less the source's 4kTR), to which the on-chip resistors (stand-in run minus kit run over the band) and the source's 4kTR are added.  Not the chopped transient-noise records of amp_noise (25 ms each, too slow for CI); the report prints the schematic's figure by the same method beside it"
    reason: "Issue 12 (Release 4c): noise must still be met after extraction; same limit as amp_noise.  The static method is a cheap estimate that the pre-layout long form checks against the chopped transient records (schematic, tt 27 C: devices' floor 26.8, resistors 15.0, source 4.1 -> 31.0 nV/rtHz by this method, blocks/amplifier/postlayout.md, against 30.8 from the amplifier long form's 3 x 25 ms chopped records with the clock block, README)."
  - id: selftest_area
    block: selftest
    quantity: layout area of the self-test core
    brief: "(information; issue 12)"
    limit: {}
    unit: mm^2
    kind: info
    status: added
    condition: "bounding box of the selftest_core cell (blocks/selftest/layout.py): element, amplifier, clock cell, RREF, routing channel and edge pins"
    reason: "Issue 12 asks for areas in the datasheet; no area limit was given for the core."
  - id: selftest_offset
    block: selftest
    quantity: amplifier input offset inside the extracted core, nominal
    brief: "<= 20 uV"
    limit: {max: 20.0}
    unit: uV
    kind: limit
    status: added
    condition: "|output DC / 100 - DC across the amplifier's inputs (INP probe port of the extraction view)|, one nominal run (no mismatch), tt 27 C 3.3 V (long form also hh -40 C and ll 85 C), C-only extraction of the core with the clock cell's level shifters (PEX view 'clk': only the hd divider cut out, its outputs driven by the divider's validated replay, running at t = 0); TEST at its DC level (VCM + element gate current x RREF), INN at VCM = 0.7 V; window 0.2-0.3 ms (offset run) or 1-3 ms (system run); outputs' common mode off VCM by > 0.1 V counts as a failed (infinite) offset"
    reason: "Issue 12: two clock wires swapped in the layout (demodulator mis-phased) must fail the offset check after extraction.  Same limit as amp_offset (|mean| + 3 sigma over mismatch); a nominal run has no mismatch, so a correct core lies far inside it (0.7-0.8 uV measured) and a mis-phased one far outside (tens of mV, outputs stuck)."
  - id: selftest_z_mag
    block: selftest
    quantity: self-test |Z| error against the element's own figure
    brief: "(issue 12: within a stated error)"
    limit: {max: 3.0}
    unit: "%"
    kind: limit
    status: added
    condition: "max over 1, 2.5, 4 kHz of | |Z| from the amplifier's output / |Z| of the element's own bench (tb/ztune.spice, schematic, series bias 0.7 V, bulk 0 V, kit resistor model) - 1 |; system bench (blocks/selftest/system.py): C-only extracted core, three 3 mV tones on TEST through RREF, lock-in over 1-3 ms, Z = RREF H / (1 - H), H = Vo / (G(f) Vt) with G(f) calibrated by the same tones on INN; RREF its model value at the corner; clock path: the clock cell's level shifters extracted with the core, the hd divider's validated replay on their inputs (PEX view 'clk'); CI: tt 27 C, stand-in resistor model; long form also hh -40 C and ll 85 C"
    reason: "Issue 12 asks for the element's |Z| within a stated error.  Budget: extraction of the element against its schematic bench (its own C-only Ca shift is +1.6 % at tt 27 C), the ladder's settling after the tones start (0.6 % at 1 kHz after 1 ms, measured on the schematic-level core), the stand-in resistor model in the core against the kit model in the reference (< 0.3 %), the calibration's own error (lock-in, element nonlinearity at 3 mV: < 0.1 %): 2.6 %, rounded to 3 %.  RREF's absolute value is calibrated (its model value at the corner); without it the +-15 % resistor corner spread goes straight into |Z| (README)."
  - id: selftest_z_phase
    block: selftest
    quantity: self-test phase error against the element's own figure
    brief: "(issue 12: within a stated error)"
    limit: {max: 2.0}
    unit: deg
    kind: limit
    status: added
    condition: "max over 1, 2.5, 4 kHz of |phase of Z from the amplifier's output - phase of the element's own bench|; same bench and conditions as selftest_z_mag"
    reason: "Issue 12 asks for the element's phase within a stated error.  Budget: ladder settling after 1 ms (0.4 deg at 1 kHz), extraction (< 0.5 deg), calibration residual (< 0.3 deg), lock-in and nonlinearity (< 0.1 deg): 1.3 deg, rounded to 2 deg.  Without the G(f) calibration the amplifier's own lag (3-12 deg at 1-4 kHz) fails it."
  - id: selftest_clk_nonoverlap
    block: selftest
    quantity: non-overlap of PH1 and PH2 at the amplifier's switches in the extracted core
    brief: "(issue 12: the clock-path rows met after extraction; issue 11: >= 50 ns)"
    limit: {min: 50.0}
    unit: ns
    kind: limit
    status: added
    condition: "clk_nonoverlap's definition (one phase falling through 10 % of AVDD to the other rising through 10 %; for PH1B/PH2B rising through 90 % to the other falling through 90 %), both transitions of one chop period, on the CK nets of the core's extraction with the clock cell's level shifters extracted (PEX view 'clk': only the hd divider cut out and replaced by its validated replay, running), loaded by the amplifier's switches and the core's wiring; tt 27 C 3.3 V, C-only (CI and long form; the long form adds hh -40 C and ll 85 C)"
    reason: "Issue 12 asks the clock-path rows after extraction.  Same limit as clk_nonoverlap: the shifters and the wiring now carry their extracted load instead of the 0.5 pF bench capacitor."
  - id: selftest_clk_edge
    block: selftest
    quantity: 10-90 % edge time of PH1/PH1B/PH2/PH2B at the amplifier's switches in the extracted core
    brief: "(issue 12: the clock-path rows met after extraction; issue 11: edge times into the switch load)"
    limit: {max: 10.0}
    unit: ns
    kind: limit
    status: added
    condition: "worst of rise and fall of the four phases over one chop period; same view, nets and conditions as selftest_clk_nonoverlap"
    reason: "Issue 12 asks the clock-path rows after extraction.  Same limit as clk_edge (a switch fully off well inside the non-overlap)."
  - id: selftest_clk_duty
    block: selftest
    quantity: duty-cycle error |T_PH1 - T_PH2| / T_chop at the amplifier's switches in the extracted core
    brief: "(issue 12: the clock-path rows met after extraction)"
    limit: {max: 0.1}
    unit: "%"
    kind: limit
    status: added
    condition: "time above 50 % of AVDD of PH1 and of PH2 within one chop period; same view, nets and conditions as selftest_clk_nonoverlap"
    reason: "Issue 12 asks the clock-path rows after extraction.  Same limit and reason as clk_duty_error."
