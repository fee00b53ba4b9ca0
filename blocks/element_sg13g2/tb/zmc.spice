* SG13G2 element Monte Carlo: one run per seed, one element copy, per-instance mismatch.
* Model sections mos_tt_mismatch + res_typ_mismatch (Bench mm=True): the kit draws agauss/gauss per
* subcircuit instance when the netlist is parsed, fixed by `.option seed`.  One copy per run: with
* 350 r3_cmc resistor instances per element, 30 copies in one matrix ran ~20x slower than 30 runs.
* Conditions as ztune.spice: RET 0 V, VB through 10 kOhm with 1 uF to RET, ISO 1.2 V; untuned state
* (mc00.dat), series $VS V (mcs.dat), bulk $VBB V (mcb.dat).
.option seed=$SEED
.include $MODELS
.temp $TEMP
.include $DUT
Vin in 0 dc 0 ac 1
Xe in 0 vb iso cpe_element_sg13g2
Vbset vbs 0 dc 0
Rlim vbs vb 10k
Cdec vb 0 1u
Viso iso 0 dc 1.2
.nodeset v(vb)=0
.control
ac dec 40 1k 100k
let zm = mag(-1/i(Vin))
let zp = 180/pi*cph(-1/i(Vin))
wrdata mc00.dat zm zp
alter Vin dc = $VS
ac dec 40 1k 100k
let zm = mag(-1/i(Vin))
let zp = 180/pi*cph(-1/i(Vin))
wrdata mcs.dat zm zp
alter Vin dc = 0
alter Vbset dc = $VBB
ac dec 40 1k 100k
let zm = mag(-1/i(Vin))
let zp = 180/pi*cph(-1/i(Vin))
wrdata mcb.dat zm zp
.endc
.end
