* Gate capacitance of nfet_g5v0d10v5 per unit gate area, gate vs tied source/drain/bulk.
* One unit finger of the ladder (W = 20 um, L = 20 um), so overlap and fringe are included
* as the ladder sees them.  Cgg = -Im(I(Vg))/(2 pi f W L), swept over the gate bias.
.lib $MODELS tt
.temp 27
Vg g 0 dc 0 ac 1
Vb sdb 0 0
XM1 sdb g sdb sdb sky130_fd_pr__nfet_g5v0d10v5 W=20 L=20 nf=1 m=1
.control
let vlist = vector(19)*0.1 - 1.0
let cgg = vlist*0
let k = 0
while k < length(vlist)
  alter Vg dc = vlist[k]
  ac lin 1 10k 10k
  let cgg[k] = -imag(i(Vg))/(2*pi*10e3)/(20*20)*1e15
  let k = k + 1
end
* columns: V(G-SDB) [V], Cgg [fF/um^2]
wrdata cgg.dat cgg vs vlist
.endc
.end
