* Filter AC response: V(OUT)/V(IN) with a 1 V AC source on the DC level VSER (series tuning of the
* element through the signal path), bulk VB from VBULK, its pin driven by VBDRIVE: the element's own row
* conditions for VB (blocks.filter.benches.vb_drive, read from the element block's bench parameters).
* Source impedance RSRC (bench: the signal source's own).  Load CL on OUT (the stated load condition).
* Supply VDD.  Placeholders (blocks.filter.benches): MODELS DUT TEMP VSER VBULK VDD VBDRIVE CL RSRC VX VY SOLVER
* (VX, VY: the probes of the internal nodes X and Y; 0 for an extracted netlist, which does not name them;
* SOLVER: a comment, or .option klu for an extracted netlist).
.include $MODELS
.include $DUT
.temp $TEMP
.option gmin=1e-15
$SOLVER
Vs src 0 dc $VSER ac 1
Rsrc src in $RSRC
Vdd vdd 0 $VDD
Vbulk vbs 0 dc $VBULK
$VBDRIVE
CL out 0 $CL
X1 in out vb vdd 0 frac_lpf
.control
op
let idd = -i(Vdd)
let vx = $VX
let vy = $VY
let vout = v(out)
* columns: supply current [A], element node, follower output, output DC [V]
wrdata dc.dat idd vx vy vout
ac dec 40 10 10meg
let hr = real(v(out)/v(src))
let hi = imag(v(out)/v(src))
* columns: f, Re H, f, Im H
wrdata h.dat hr hi
.endc
.end
