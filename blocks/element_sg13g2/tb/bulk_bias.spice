* SG13G2 bulk (isolated p-well) forward bias through the 10 kOhm current-limit resistor, on one
* device with the element's total gate ({NF} fingers of {WF} x {LG} um, ng = {NF}: the model
* computes the shared source/drain junction areas of an ng-finger device).  Gate and S/D at 0 V.
* Sweeps the bulk terminal 0..0.9 V; writes Vpw, the bulk current and Cgg per unit area.
{MODELS}
.temp {TEMP}
Vg g 0 dc 0 ac 1
Vset vb 0 dc 0
Rlim vb pw 10k
XM1 0 g 0 pw sg13_hv_nmos w={WTOT}u l={LG}u ng={NF} m=1
.control
let vlist = vector(10)*0.1
let vpw = vlist*0
let ib = vlist*0
let cgg = vlist*0
let k = 0
while k < length(vlist)
  alter Vset dc = vlist[k]
  op
  let vpw[k] = v(pw)
  let ib[k] = -i(Vset)*1e6
  ac lin 1 10k 10k
  let cgg[k] = -imag(i(Vg))/(2*pi*10e3)/({WTOT}*{LG})*1e15
  let k = k + 1
end
* columns: Vset, Vpw [V], Vset, I [uA], Vset, Cgg [fF/um^2]
wrdata bulk_bias.dat vpw vs vlist ib vs vlist cgg vs vlist
.endc
.end
