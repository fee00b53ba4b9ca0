* Monte Carlo mismatch: N copies of the element in one netlist, each with its own AC
* current drive (1 A into IN_k, Z_k = V(IN_k)), its own load at IN_k and its own bulk path (VB_k from
* its own 0 V source through 50 Ohm; the limiter is inside each copy), no capacitor on VB.  The *_mm
* model section draws every device's mismatch independently when the netlist is parsed, so the
* copies are N mismatch samples; the seed is fixed by `.option seed` (first line after the title)
* and reported.  Series bias 0 V, bulk 0 V, DNW 1.8 V.
* Placeholders (cpelab.bench): SEED MODELS DUT TEMP INSTANCES WRITES.
.option seed=$SEED
.include $MODELS
.include $DUT
.temp $TEMP
.option gmin=1e-15
Vret ret 0 0
Vdnw dnw 0 1.8
* per sample k: Iin_k 0 in_k dc 0 ac 1 / load at in_k / its own VB source (0 V, 50 Ohm) /
* X_k in_k ret vb_k dnw cpe_element (each copy has its own bulk path and limiter)
$INSTANCES
.control
ac dec 40 100 10meg
$WRITES
.endc
.end
