* Distortion of the element current at 10 kHz: sine voltage drive on IN (DC level VSER, amplitude
* Bulk: VB is fed through Rlim = 10 kOhm (current limit) and AC-grounded to RET by Cdec (1 uF, bench
* elements both; the impedance bench's "nodec" point shows the element without Cdec).
* VAMP), RET at 0 V, bulk 0 V through 10 kOhm, DNW 1.8 V.  The transient starts from the DC operating
* point; 15 periods are simulated and blocks.element.benches (thd) takes the harmonics of the last 5 from the
* current, resampled on a uniform grid.  Placeholders (filled by cpelab.bench): MODELS DUT TEMP VSER VAMP.
.include $MODELS
.include $DUT
.temp $TEMP
.option gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-9
Vin in 0 dc $VSER sin($VSER $VAMP 10k 0 0 0)
Vret ret 0 0
Vbulk vbs 0 0
Rlim vbs vb 10k
Cdec vb ret $CDEC
Vdnw dnw 0 1.8
X1 in ret vb dnw cpe_element
.control
tran 0.5u 1.5m 0 0.5u
linearize
let iin = -i(Vin)
* columns: t [s], current into IN [A]
wrdata i.dat iin
.endc
.end
