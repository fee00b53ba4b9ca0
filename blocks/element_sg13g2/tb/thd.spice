* SG13G2 element: distortion of the element current at 10 kHz.  Sine voltage drive on IN (DC level
* $VSER, amplitude $VAMP), RET at 0 V, VB 0 V through 10 kOhm with 1 uF to RET (bench elements),
* ISO 1.2 V.  15 periods from the DC operating point; benches.py takes the harmonics of the last 5
* (blocks.element.benches.thd_of, the SKY130 element's measure).
.include $MODELS
.temp $TEMP
.include $DUT
.option reltol=1e-5 abstol=1e-15 vntol=1e-9
Vin in 0 dc $VSER sin($VSER $VAMP 10k 0 0 0)
Xe in 0 vb iso cpe_element_sg13g2
Vbset vbs 0 dc 0
Rlim vbs vb 10k
Cdec vb 0 1u
Viso iso 0 dc 1.2
* initial guess for the p-well: see ztune.spice (isolbox model's spurious DC solution)
.nodeset v(vb)=0
.control
tran 0.5u 1.5m 0 0.5u
linearize
let iin = -i(Vin)
let vpw = v(vb)
* columns: t [s], current into IN [A], p-well voltage [V]
wrdata i.dat iin vpw
.endc
.end
