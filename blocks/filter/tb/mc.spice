* Filter Monte Carlo mismatch: N copies of the filter in one netlist, *_mm model section, every device
* instance draws its own mismatch when the netlist is parsed; seed fixed by `.option seed`.
* Each copy has its own source (1 V AC on VSER), bulk driven as the element's rows (its own copy of VBDRIVE), load CL.
* Placeholders: SEED MODELS DUT TEMP VDD INSTANCES WRITES.
.option seed=$SEED
.include $MODELS
.include $DUT
.temp $TEMP
.option gmin=1e-15
Vdd vdd 0 $VDD
$INSTANCES
.control
ac dec 40 10 10meg
$WRITES
.endc
.end
