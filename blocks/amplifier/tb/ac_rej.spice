* Static (switches held in phase 1) common-mode and supply transfer of chopper_ia with mismatch,
* one seed: the unchopped reference for the chopped CMRR/PSRR points ($TITLE).
.include $MODELS
.include $DUT
.temp $TEMP
* operating point by source stepping (see chopped.spice: gmin stepping can land on a non-physical
* state with the kit resistor model)
.option gminsteps=0
.param vdd=$VDD vcm=$VCM
VDDS vdds 0 dc {vdd} ac 0
LPD vdds vdd1 2n
RPD vdd1 AVDD 0.1
VSSS vss1 0 dc 0
RPS vss1 AVSS 0.1
IREF AVDD IREF 5u
VCM cm 0 dc {vcm} ac 1
VIP sp cm dc 0
VIN sn cm dc 0
RSP sp INP 500
RSN sn INN 500
CLP OUTP 0 5p
CLN OUTN 0 5p
VP1 PH1 0 {vdd}
VP1B PH1B 0 0
VP2 PH2 0 0
VP2B PH2B 0 {vdd}
XA AVDD AVSS IREF INP INN OUTP OUTN PH1 PH1B PH2 PH2B PH1 PH1B PH2 PH2B chopper_ia
.control
setseed $SEED
reset
ac dec 10 10 100k
let acm = mag(v(outp)-v(outn))
wrdata cm.dat acm
alter @VCM[acmag] = 0
alter @VDDS[acmag] = 1
ac dec 10 10 100k
let avdd = mag(v(outp)-v(outn))
wrdata vdd.dat avdd
.endc
.end
