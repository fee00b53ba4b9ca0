* Static noise bench of chopper_ia ($TITLE): switches held in phase 1 (PH1 = PHD1 high), .noise
* from the differential source EMF (VIP; INN's leg held at the common mode through its own source
* impedance) to v(OUTP, OUTN); inoise_spectrum is input-referred to that EMF.
.include $MODELS
.include $DUT
$ELEMENTINC
.temp $TEMP
* operating point by source stepping (see chopped.spice: gmin stepping can land on a non-physical
* state with the kit resistor model)
.option gminsteps=0
.param vdd=$VDD vcm=$VCM
VDDS AVDD 0 dc {vdd}
VSSS AVSS 0 dc 0
IREF AVDD IREF 5u
VCM cm 0 dc {vcm}
VIP sp cm dc 0 ac 1
VIN sn cm dc 0
$SOURCE
CLP OUTP 0 5p
CLN OUTN 0 5p
VP1 PH1 0 {vdd}
VP1B PH1B 0 0
VP2 PH2 0 0
VP2B PH2B 0 {vdd}
XA AVDD AVSS IREF INP INN OUTP OUTN PH1 PH1B PH2 PH2B PH1 PH1B PH2 PH2B chopper_ia
.control
ac dec 20 1 10meg
let g = mag(v(outp)-v(outn))
wrdata ac.dat g
noise v(outp,outn) VIP dec 20 1 1meg
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
