* ls_1v8_3v3 alone: 1.8 V pulse in, OUT/OUTB into the switch load; corner and supplies from the runner
.include $MODELS
.include $DUT
.temp $TEMP
VDL DVDD 0 $VL
VDH AVDD 0 $VH
VIN IN 0 PULSE(0 $VL 100n 0.2n 0.2n 499.8n 1u)
X1 IN OUT OUTB DVDD 0 AVDD 0 ls_1v8_3v3
CL1 OUT 0 $CLOAD
CL2 OUTB 0 $CLOAD
* gear: trapezoidal ringing put +-4 uA of numerical noise on the supply current
.option method=gear
.control
set wr_singlescale
tran 0.5n 2.2u 0 0.1n
wrdata ls.txt v(IN) v(OUT) v(OUTB) i(VDH) i(VDL)
.endc
.end
