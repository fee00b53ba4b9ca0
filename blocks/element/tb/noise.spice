* Voltage noise density at IN of the open element (current-source drive, so the output node sees Z):
* expected sqrt(4 k T Re{Z}) for a passive network.  RET at 0 V, bulk 0 V, DNW 1.8 V.
* Bulk: the VB pin is driven from a 50 Ohm source (RVB), no capacitor on VB: the current limiter is
* inside the block (Rlim, issue 8).  DECOUPLE is empty in every judged row (information only: a 1 uF
* from VB to RET).  Load at IN: LOAD (1 pF, amplifier input + routing).  FRONT: the drive node drv
* reaches IN through a 0 V probe, or through a pad (200 Ohm + 1 pF at drv, information).
* Placeholders (filled by cpelab.bench): MODELS DUT TEMP RVB DECOUPLE FRONT LOAD.
.include $MODELS
.include $DUT
.temp $TEMP
.option gmin=1e-15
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
ac dec 10 100 10meg
let zr = real(v(drv))
let zi = imag(v(drv))
wrdata z.dat zr zi
noise v(drv) Iin dec 10 100 10meg
setplot noise1
* columns: f, output noise density [V/rtHz]
wrdata vn.dat onoise_spectrum
.endc
.end
