* Voltage noise density at IN of the open element (current-source drive, so the output node sees Z):
* expected sqrt(4 k T Re{Z}) for a passive network.  RET at 0 V, bulk 0 V, DNW 1.8 V.
* Bulk: VB is fed through Rlim = 10 kOhm (current limit) and AC-grounded to RET by Cdec (1 uF, bench
* elements both; the impedance bench's "nodec" point shows the element without Cdec).
* Placeholders (filled by cpelab.bench): MODELS DUT TEMP.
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
ac dec 10 100 10meg
let zr = real(v(in))
let zi = imag(v(in))
wrdata z.dat zr zi
noise v(in) Iin dec 10 100 10meg
setplot noise1
* columns: f, output noise density [V/rtHz]
wrdata vn.dat onoise_spectrum
.endc
.end
