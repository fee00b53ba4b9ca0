* Element impedance under series and bulk bias, by AC voltage drive: Z = V(IN)/I(IN).
* Bulk: VB is fed through Rlim = 10 kOhm (current limit) and AC-grounded to RET by Cdec (1 uF, bench
* elements both; the impedance bench's "nodec" point shows the element without Cdec).
* The DC voltage VSER sits on IN (the gates get it through the ladder resistors; RET at 0 V).
* The bulk VB is driven from VBULK through the 10 kOhm current-limit resistor Rlim (bench element).
* DNW at 1.8 V (at least the p-well voltage).  Placeholders (filled by cpelab.bench): MODELS DUT TEMP VSER VBULK.
.include $MODELS
.include $DUT
.temp $TEMP
.option gmin=1e-15
Vin in 0 dc $VSER ac 1
Vret ret 0 0
Vbulk vbs 0 dc $VBULK
Rlim vbs vb 10k
Cdec vb ret $CDEC
Vdnw dnw 0 1.8
X1 in ret vb dnw cpe_element
.control
op
let ibulk = -i(Vbulk)
let vpw = v(vb)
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
