* SG13G2 element, bench (1): impedance with a 1 A AC current drive into IN, 100 Hz-10 MHz.
* RET at 0 V; VB through 10 kOhm with 1 uF to RET (bench elements); ISO at 1.2 V.  A 1 GOhm to RET
* The element has a DC path IN-RET through Rp, so no extra element is needed.
.include $MODELS
.temp $TEMP
.include $DUT
Iin 0 in dc 0 ac 1
Xe in 0 vb iso cpe_element_sg13g2
Rlim 0 vb 10k
Cdec vb 0 1u
Viso iso 0 dc 1.2
* initial guess for the p-well: see ztune.spice (isolbox model's spurious DC solution)
.nodeset v(vb)=0
.control
ac dec 20 100 10meg
let zm = mag(v(in))
let zp = 180/pi*cph(v(in))
wrdata zac.dat zm zp
.endc
.end
