* SG13G2 element: voltage noise density at IN of the open element (1 A AC current drive, so IN sees
* Z), against sqrt(4 k T Re{Z}) of a passive network.  RET at 0 V, VB 0 V through 10 kOhm with
* 1 uF to RET (bench elements), ISO 1.2 V.
.include $MODELS
.temp $TEMP
.include $DUT
Iin 0 in dc 0 ac 1
Xe in 0 vb iso cpe_element_sg13g2
Rlim 0 vb 10k
Cdec vb 0 1u
Viso iso 0 dc 1.2
.nodeset v(vb)=0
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
