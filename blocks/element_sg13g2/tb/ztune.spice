* SG13G2 element: impedance at the three tuning states, one corner and temperature per run.
* Z = V/I with a voltage drive (DC series bias + 1 V AC) on IN, RET at 0 V.  The bulk terminal VB
* is fed through Rlim = 10 kOhm and AC-grounded to RET by Cdec = 1 uF (bench elements, as for
* SKY130); the isolation tie ISO (n-well ring over nBuLay) is held at 1.2 V.
*   z00.dat  series 0 V,   bulk 0 V     (untuned: Ca, phase)
*   zs.dat   series $VS V, bulk 0 V    (series tuning)
*   zb.dat   series 0 V,   bulk $VBB V (bulk tuning); ib.dat: bulk current at $VBB V
.include $MODELS
.temp $TEMP
.include $DUT
Vin in 0 dc 0 ac 1
Xe in 0 vb iso cpe_element_sg13g2
Vbset vbs 0 dc 0
Rlim vbs vb 10k
Cdec vb 0 1u
Viso iso 0 dc 1.2
* The kit's isolbox model (cornerDIO/diodes.lib) has a second, nonphysical DC solution with the
* p-well near -8.6 V when the p-well is fed through a resistor; ngspice's default operating-point
* search lands on it.  The nodeset (an initial guess, not a circuit element) starts it at 0 V;
* benches.py rejects any operating point with the p-well outside 0..VBB.
.nodeset v(vb)=0
.control
ac dec 40 1k 100k
let zm = mag(-1/i(Vin))
let zp = 180/pi*cph(-1/i(Vin))
wrdata z00.dat zm zp
alter Vin dc = $VS
ac dec 40 1k 100k
let zm = mag(-1/i(Vin))
let zp = 180/pi*cph(-1/i(Vin))
wrdata zs.dat zm zp
alter Vin dc = 0
alter Vbset dc = $VBB
ac dec 40 1k 100k
let zm = mag(-1/i(Vin))
let zp = 180/pi*cph(-1/i(Vin))
wrdata zb.dat zm zp
op
let ib = -i(Vbset)*1e6
let vpw = v(vb)
* columns: bulk current [uA] (index), p-well voltage [V]
wrdata ib.dat ib vpw
.endc
.end
