* Element impedance by AC current drive: 1 A (AC) into IN, RET at ground, so Z = V(IN).
* Bulk: VB is fed through Rlim = 10 kOhm (current limit) and AC-grounded to RET by Cdec (1 uF, bench
* elements both; the impedance bench's "nodec" point shows the element without Cdec).
* DC: IN settles to 0 V through Rp.  Bulk VB at 0 V through the 10 kOhm bench resistor, DNW at 1.8 V.
* Placeholders (filled by cpelab.bench): MODELS, DUT, TEMP, each written with a dollar sign.
.include $MODELS
.include $DUT
.temp $TEMP
.option gmin=1e-15
Iin 0 in dc 0 ac 1
Vret ret 0 0
Vbulk vbs 0 0
Rlim vbs vb 10k
Cdec vb ret $CDEC
Vdnw dnw 0 1.8
X1 in ret vb dnw cpe_element
.control
ac dec 40 100 10meg
let zr = real(v(in))
let zi = imag(v(in))
* columns: f, Re Z, f, Im Z [ohm]
wrdata z.dat zr zi
.endc
.end
