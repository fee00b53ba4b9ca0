* Filter distortion: sine of amplitude VAMP at FSIG on the source DC level VSER, output V(OUT).
* Bulk VB at VBULK, its pin driven by VBDRIVE (the element's row conditions, bench elements).  The transient starts from
* the DC operating point; blocks.filter.benches takes the harmonics of the last NPER_FFT periods.
* Placeholders: MODELS DUT TEMP VSER VAMP FSIG VBULK VDD VBDRIVE CL RSRC TSTOP TSTEP.
.include $MODELS
.include $DUT
.temp $TEMP
.option gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-9
Vs src 0 dc $VSER sin($VSER $VAMP $FSIG 0 0 0)
Rsrc src in $RSRC
Vdd vdd 0 $VDD
Vbulk vbs 0 dc $VBULK
$VBDRIVE
CL out 0 $CL
X1 in out vb vdd 0 frac_lpf
.control
tran $TSTEP $TSTOP 0 $TSTEP
linearize
let vo = v(out)
* columns: t [s], output [V]
wrdata o.dat vo
.endc
.end
