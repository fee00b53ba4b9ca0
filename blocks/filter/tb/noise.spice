* Filter output noise: .noise at OUT against the source, source impedance RSRC (noiseless ideal
* source plus its resistor), bulk VB driven as the element's rows (VBDRIVE).  The trimmed models switch the
* res_xhigh_po body noise on (noisy=1; the kit model gives that body no thermal noise in ngspice,
* reference/element/README.md), so the resistors' 4kT/R appears.
* Placeholders: MODELS DUT TEMP VSER VBULK VDD VBDRIVE CL RSRC.
.include $MODELS
.include $DUT
.temp $TEMP
.option gmin=1e-15
Vs src 0 dc $VSER ac 1
Rsrc src in $RSRC
Vdd vdd 0 $VDD
Vbulk vbs 0 dc $VBULK
$VBDRIVE
CL out 0 $CL
X1 in out vb vdd 0 frac_lpf
.control
noise v(out) Vs dec 20 10 10meg 1
setplot noise1
* columns: f, output noise density [V/rtHz], f, input-referred [V/rtHz]
wrdata vn.dat onoise_spectrum inoise_spectrum
setplot noise2
* columns: 0, integrated output noise 10 Hz-10 MHz [V rms]
wrdata vtot.dat onoise_total
.endc
.end
