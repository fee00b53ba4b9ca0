* Distortion of the element current at 10 kHz: sine voltage drive on IN (DC level VSER, amplitude
* Bulk: the VB pin is driven from a 50 Ohm source (RVB), no capacitor on VB: the current limiter is
* inside the block (Rlim, issue 8).  DECOUPLE is empty in every judged row (information only: a 1 uF
* from VB to RET).  Load at IN: LOAD (1 pF, amplifier input + routing).  FRONT: the drive node drv
* reaches IN through a 0 V probe, or through a pad (200 Ohm + 1 pF at drv, information).
* VAMP), RET at 0 V, bulk 0 V from 50 Ohm, DNW 1.8 V.  The transient starts from the DC operating
* point; 15 periods are simulated and blocks.element.benches (thd) takes the harmonics of the last 5 from the
* current, resampled on a uniform grid.  Placeholders (filled by cpelab.bench): MODELS DUT TEMP VSER VAMP RVB
* DECOUPLE FRONT LOAD.
.include $MODELS
.include $DUT
.temp $TEMP
.option gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-9
Vin drv 0 dc $VSER sin($VSER $VAMP 10k 0 0 0)
Vret ret 0 0
Vbulk vbs 0 0
Rvb vbs vb $RVB
$DECOUPLE
Vdnw dnw 0 1.8
$FRONT
$LOAD
X1 in ret vb dnw cpe_element
.control
tran 0.5u 1.5m 0 0.5u
linearize
let iin = -i(Vin)
* columns: t [s], current into IN [A]
wrdata i.dat iin
.endc
.end
