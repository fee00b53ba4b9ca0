* Bulk (p-well) forward bias through the 10 kOhm current-limit resistor, on one device with the
* element's total gate (174 fingers of 20 x 20 um, source/drain diffusion
* about 0.29 um x W per finger side, shared between neighbours).  Gate and S/D at 0 V.
* Sweeps the bulk terminal 0..0.9 V; writes Vpw, the bulk current and Cgg per unit area.
.lib $MODELS tt
.temp 27
.param nfing=174 wf=20 lg=20
Vg g 0 dc 0 ac 1
Vset vb 0 dc 0
Rlim vb pw 10k
* m = 174 single fingers (one 20 um finger per instance: W binning is per finger)
XM1 0 g 0 pw sky130_fd_pr__nfet_g5v0d10v5 W={wf} L={lg} nf=1 m={nfing} mult={nfing}
+ ad={0.5*(nfing/2+1)/nfing*2*wf*0.29} as={0.5*wf*0.29} pd={(2*wf+0.58)} ps={(2*wf+0.58)}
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
  let cgg[k] = -imag(i(Vg))/(2*pi*10e3)/(174*20*20)*1e15
  let k = k + 1
end
* columns: Vset [V], Vpw [V], Vset [V], I [uA], Vset [V], Cgg [fF/um^2]
wrdata bulk_bias.dat vpw vs vlist ib vs vlist cgg vs vlist
.endc
.end
