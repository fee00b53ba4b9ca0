* Chopped transient bench of chopper_ia ($TITLE).
* Supplies through a package model per pin: bond wire 2 nH + pin/bond resistance 0.1 Ohm
* (spec amp_psrr); the VDDS / VSSS sources carry a ripple or ground bounce for the PSRR runs.
* IREF: the only ideal part of the block's bias; it stands for the chip's reference current
* (5 uA, from the reference block beside the amplifier).  Clocks: voltage sources with $TEDGE edges
* and a stated non-overlap (the clock block of Release 4b replaces them).
.include $MODELS
.include $DUT
$ELEMENTINC
.temp $TEMP
* default sparse solver: with .option klu one Monte Carlo sample (seed 2, tt) stopped with
* 'timestep too small' at a clock edge; the sparse solver ran it as fast (8 s for 1.2 ms)
$OPTIONS
.param vdd=$VDD vcm=$VCM T=$TCHOP tnov=$TNOV tr=$TEDGE
* Power-up: AVDD, IREF and the input common mode ramp from 0 in the first TRAMP (benches.T_RAMP),
* so the transient starts from the unique all-off state and the amplifier powers up as on a chip.
* Why: from a DC operating point at full supply, Newton's method (from the .nodeset guess, with or
* without gmin/source stepping) can land on a non-physical solution of the kit's res_xhigh_po
* expression model (feedback nodes at 4.8 V on a 3.3 V supply, current flowing back into AVDD:
* Monte Carlo seed 10 in a 10-seed process, README 'Operating point'); a power-up cannot reach it.
VDDS vdds0 0 $VDDSRC
VDDR vdds vdds0 dc 0 $VDDRIP
LPD vdds vdd1 2n
RPD vdd1 AVDD 0.1
VSSS vsss 0 dc 0
VBNC vss1 vss2 dc 0 $VSSSRC
LPS vsss vss2 2n
RPS vss1 AVSS 0.1
IREF AVDD IREF $IREFSRC
* differential source EMF (sp - sn) on VIP/VIN; common mode vcm plus the VCMAC signal
VCM cm0 0 $VCMSRC
VCMAC cm cm0 dc 0 $CMSRC
VIP sp cm dc 0 $DMP
VIN sn cm dc 0 $DMN
$SOURCE
* load: 5 pF per output (the next stage's sampler and routing)
CLP OUTP 0 5p
CLN OUTN 0 5p
$CLOCKS
XA AVDD AVSS IREF INP INN OUTP OUTN PH1 PH1B PH2 PH2B PHD1 PHD1B PHD2 PHD2B chopper_ia
* Operating point: source stepping (gminsteps=0), not gmin stepping, plus a guess at the common
* mode.  With the kit's res_xhigh_po expression model, gmin stepping converged at some corners and
* Monte Carlo seeds to a non-physical solution (R2 string nodes at -634 V, outputs at 2.9/4.0 V
* on a 3.0 V supply, mA flowing into AVDD: sf 85 C 3.0 V, tt -40 C 3.6 V ...; README).  Source
* stepping ramps the supplies as a power-up does and lands on the physical state.
.option gminsteps=0
.nodeset v(OUTP)={vcm} v(OUTN)={vcm} v(xa.fbp)={vcm} v(xa.fbn)={vcm} v(xa.a_o1)={vcm} v(xa.b_o1)={vcm}
.control
$RUN
.endc
.end
