* Element impedance by AC current drive: 1 A (AC) into IN, RET at ground, so Z = V(drv) (drv = IN
* unless the pad is in front).
* Bulk: the VB pin is driven from a 50 Ohm source (RVB), no capacitor on VB: the current limiter is
* inside the block (Rlim, issue 8).  DECOUPLE is empty in every judged row (information only: a 1 uF
* from VB to RET).  Load at IN: LOAD (1 pF, amplifier input + routing).  FRONT: the drive node drv
* reaches IN through a 0 V probe, or through a pad (200 Ohm + 1 pF at drv, information).
* DC: IN settles to 0 V through Rp.  VB pin at 0 V (50 Ohm source), DNW at 1.8 V.
* Placeholders (filled by cpelab.bench): MODELS DUT TEMP RVB DECOUPLE FRONT LOAD SOLVER, each written with a dollar sign.
.include $MODELS
.include $DUT
.temp $TEMP
.option gmin=1e-15
$SOLVER
Iin 0 drv dc 0 ac 1
Vret ret 0 0
Vbulk vbs 0 0
Rvb vbs vb $RVB
$DECOUPLE
Vdnw dnw 0 1.8
$FRONT
$LOAD
X1 in ret vb dnw cpe_element
.control
ac dec 40 100 10meg
let zr = real(v(drv))
let zi = imag(v(drv))
* columns: f, Re Z, f, Im Z [ohm]
wrdata z.dat zr zi
.endc
.end
