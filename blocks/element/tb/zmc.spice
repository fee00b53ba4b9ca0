* Monte Carlo mismatch: N copies of the element in one netlist, each with its own AC
* Bulk: VB is fed through Rlim = 10 kOhm (current limit) and AC-grounded to RET by Cdec (1 uF, bench
* elements both; the impedance bench's "nodec" point shows the element without Cdec).
* current drive (1 A into IN_k, Z_k = V(IN_k)).  The *_mm model section draws every device's
* mismatch independently when the netlist is parsed, so the copies are N mismatch samples;
* the seed is fixed by `.option seed` (first line after the title) and reported.
* Series bias 0 V, bulk 0 V through 10 kOhm, DNW 1.8 V.  Placeholders (cpelab.bench): SEED MODELS DUT TEMP INSTANCES WRITES.
.option seed=$SEED
.include $MODELS
.include $DUT
.temp $TEMP
.option gmin=1e-15
Vret ret 0 0
Vbulk vbs 0 0
Rlim vbs vb 10k
Cdec vb ret $CDEC
Vdnw dnw 0 1.8
* per sample k: Iin_k 0 in_k dc 0 ac 1 / X_k in_k ret vb dnw cpe_element
$INSTANCES
.control
ac dec 40 100 10meg
$WRITES
.endc
.end
