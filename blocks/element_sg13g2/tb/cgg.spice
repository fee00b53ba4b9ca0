* SG13G2 sg13_hv_nmos gate capacitance per unit gate area, gate against tied source/drain/bulk.
* One unit finger of the ladder (W = {WF} um, L = {LG} um, ng = 1), so overlap and fringe are
* included as the ladder sees them.  Cgg = -Im(I(Vg))/(2 pi f W L), gate bias -1.0 .. +2.0 V.
{MODELS}
.temp {TEMP}
Vg g 0 dc 0 ac 1
Vb sdb 0 0
XM1 sdb g sdb sdb sg13_hv_nmos w={WF}u l={LG}u ng=1 m=1
.control
let vlist = vector(31)*0.1 - 1.0
let cgg = vlist*0
let k = 0
while k < length(vlist)
  alter Vg dc = vlist[k]
  ac lin 1 10k 10k
  let cgg[k] = -imag(i(Vg))/(2*pi*10e3)/({WF}*{LG})*1e15
  let k = k + 1
end
* columns: V(G-SDB) [V], Cgg [fF/um^2]
wrdata cgg.dat cgg vs vlist
.endc
.end
