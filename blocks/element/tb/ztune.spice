* Element impedance under series and bulk bias, by AC voltage drive: Z = V(drv)/I(drv).
* Bulk: the VB pin is driven from a 50 Ohm source (RVB), no capacitor on VB: the current limiter is
* inside the block (Rlim, issue 8).  DECOUPLE is empty in every judged row (information only: a 1 uF
* from VB to RET).  Load at IN: LOAD (1 pF, amplifier input + routing).  FRONT: the drive node drv
* reaches IN through a 0 V probe, or through a pad (200 Ohm + 1 pF at drv, information).
* The DC voltage VSER sits on IN (the gates get it through the ladder resistors; RET at 0 V).
* The VB pin is driven from VBULK through RVB (50 Ohm); the block's own limiter feeds the p-well
* (internal net PW, read as v(x1.pw); VPW, filled by cpelab.bench.pwell_probe).
* DNW at 1.8 V (at least the p-well voltage).  Placeholders (filled by cpelab.bench): MODELS DUT TEMP VSER VBULK RVB SOLVER
* DECOUPLE FRONT LOAD.
.include $MODELS
.include $DUT
.temp $TEMP
.option gmin=1e-15
$SOLVER
Vin drv 0 dc $VSER ac 1
Vret ret 0 0
Vbulk vbs 0 dc $VBULK
Rvb vbs vb $RVB
$DECOUPLE
Vdnw dnw 0 1.8
$FRONT
$LOAD
X1 in ret vb dnw cpe_element
.control
op
let ibulk = -i(Vbulk)
let vpw = $VPW
* columns: bulk current [A], p-well voltage [V]
wrdata dc.dat ibulk vpw
ac dec 40 100 10meg
let y = -i(Vin)
let zr = real(1/y)
let zi = imag(1/y)
* columns: f, Re Z, f, Im Z [ohm]
wrdata z.dat zr zi
.endc
.end
